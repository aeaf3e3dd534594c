# ERDOC

ERDOC is a chopper-stabilized threshold comparator for the IHP SG13G2 process (sg13_lv devices). It is the trip detector of a thermopile or bridge readout: it decides every 5 us whether the differential input is above zero, with a residual offset of 100 uV or less without trim and an input noise of 30 nV/rtHz or less, from 1.14 V to 1.26 V and -40 C to 85 C. The input chopper and the output demodulator move the offset and 1/f noise of the preamplifier and the transconductor to 200 kHz, where they cancel over each integration window. Only the latch sits outside the chopper, and its offset is divided by the gain to the end of the window.

```
               chop_a/chop_b               demod                  int_reset       strobe
                    |                        |                        |              |
 INP/INN --> [chopper_in] --> [preamp] --> [gm] --> [demod] --> [integrator] --> [latch] --> DEC
                               x7.9      gm2 + CMFB               2 x 3 pF         StrongARM + SR
 IBIAS ---> [bias] ---> VBP, VCN, VCM
 CLK, RST_N, COUNT[2:0] ---> [erdoc_seq] ---> chop ---> [phases] ---> chop_a, chop_b
                                 |        ---> demod, int_reset, strobe (standard-cell buffers)
                                 +--> TRIP, DECISION
```

The analog blocks are hand-written SPICE on the PDK's devices, one block a file in `spice/`. The sequencer is synthesisable SystemVerilog in `rtl/`. In the benches it runs inside ngspice through d_cosim and Icarus, and drives the analog blocks through the PDK's standard-cell buffers at transistor level.

## Results

The figures are from `signoff run signoff/erdoc.toml` of commit 125bc45 in a clean clone (commit 8c8e976 gave the same figures), through `.ci/run`. Every block was simulated from its SPICE schematic with estimated wire loads and no layout. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Mismatch samples are the configuration's fixed-seed draws.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, function (wrong or missing trips) | decide | 0 | 0 of 12 | 0 of 12 | 0 of 12 | met |
| noise at 200 kHz (.noise estimate, static path) | noise | 30 nV/rtHz | 14.5 | 11.8 | 17.7 | met |
| offset, worst magnitude over 20 samples | offset | 100 uV | 3.98 | 3.08 | 6.45 | met |
| step latency, COUNT = 1 | step | 12 us | 6.56 | 6.56 | 6.56 | met |
| supply_shift, worst over 5 samples | supply | 20 uV | 0.35 | 1.17 | 0.49 | met |
| supply_current at 1.2 V and 27 C | idd | 90 uA | 43.1 | 42.8 | 43.2 | met |
| cmfb_stability, phase margin | cmfb | 60 deg min | 87.9 | 88.0 | 87.7 | met |
| sequencer_reset, unknown outputs after reset | sequencer | 0 | 0 | | | met |
| chopper_gap_into_b, chopper_gap_into_a (project rows) | decide | 0.5 ns to 5 ns | 1.15, 1.21 | 1.30, 1.38 | 1.03, 1.08 | met |
| offset_stretch | offset | 30 uV | 3.98 | 3.08 | 6.45 | met |
| noise_stretch | noise | 15 nV/rtHz | 14.5 | 11.8 | 17.7 | missed at ff_hot |
| model_agreement, sequencer_bench, flow rows | | | | | | not built |

The supply_current corners differ only in process and passives, because the row holds 1.2 V and 27 C. The sequencer and drivers take a further 0.10 uA to 0.15 uA from DVDD (idd bench). The step latency is the same at every corner because TRIP moves on a clock edge.

The same offset runs print the terms behind the offset of each sample.

| figure (20 samples each) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain G to the end of the window | 248 to 273 | 362 to 403 | 185 to 202 |
| preamplifier gain A1 | 7.7 to 8.1 | 10.5 to 11.0 | 6.0 to 6.2 |
| gm2 from G, A1 and the nominal 3 pF | 22.0 to 23.0 uS | 23.7 to 25.1 uS | 21.3 to 22.2 uS |
| chopped offset Vc, sigma | 0.27 mV | 0.25 mV | 0.30 mV |
| peak ripple on the capacitors | 36.8 mV | 58.8 mV | 30.3 mV |
| offset before the latch against Vc | -2.1 uV/mV | -2.5 uV/mV | -2.0 uV/mV |
| latch term referred to the input, sigma | 1.8 uV | 1.3 uV | 2.9 uV |

The chopper's break-before-make gap in the whole comparator is 1.15 ns to 1.21 ns at tt, 1.30 ns to 1.38 ns at ss_cold and 1.03 ns to 1.08 ns at ff_hot (decide bench). While both chopper phases are open, the preamplifier gates hold their sampled kT/C noise. With 0.3 pF a gate at 85 C, that is 181 uV rms, weighted by 1.4 ns of the 4.375 us window at each of the two swaps. It adds about 0.25 nV/rtHz to the .noise estimate, which the estimate above does not include because .noise sees no switching.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The rows that are not met yet, and the parts of the design that are not built yet, are listed in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.14 V to 1.26 V, and ground |
| DVDD | supply | sequencer and driver supply, at the same voltage as VDD |
| INP, INN | input | sensor input, common mode 0.3 V |
| IBIAS | input | 2 uA reference current from the bench, sunk by a diode-connected NMOS |
| CLK | input | 3.2 MHz clock |
| RST_N | input | asynchronous sequencer reset, active low |
| COUNT[2:0] | input | debounce count; TRIP changes after COUNT agreeing decisions in a row (0 acts as 1) |
| TRIP | output | 1 once enough decisions say INP > INN, 0 once enough say the opposite |
| DECISION | output | the latest registered decision |

## Timing

A period is 16 ticks of the 3.2 MHz clock (5 us). Half-tick events use the falling clock edge.

| tick | event |
|---|---|
| 0.0 | strobe rises and the latch decides on the window that has just closed |
| 0.5 | int_reset rises |
| 1.0 | strobe falls, the decision is registered, the debounce counter and TRIP are updated |
| 2.0 | int_reset falls and the window opens in phase A |
| 5.5 | chop and demod rise (phase B) |
| 12.5 | chop and demod fall (phase A) |
| 16.0 | the window closes |

The chopper phases chop_a and chop_b are made from chop by a break-before-make gate of standard cells (`spice/phases.sp`), so the preamplifier inputs float for about 1 ns at each swap.

In reset the sequencer holds phase A with int_reset high, strobe low and TRIP and DECISION at 0. The first active clock edge after the release opens a window, so the first registered decision always follows a complete window.

## Use

`make` runs the decide bench at the typical corner and prints its decisions. `make test` runs what CI runs: the measurement tests, the sequencer testbench and `signoff run signoff/erdoc.toml`. `make BENCH` runs one bench (decide, noise, offset, step, supply, idd, cmfb) at `CORNER` (default tt).

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off tool that judges every row of the specification. `.ci/run` installs pytest and checks for the others.

## Run time

One period of the whole comparator costs about 17 s of CPU at tt. This is the difference between the decide deck run to 67 us and to 11 us (230 s and 35 s of user time for 11.2 periods), measured with six other simulations sharing the 8 cores. The `.ci/run` of commits 8c8e976 and 125bc45 took 30 minutes of wall time on 8 cores (227 CPU minutes), with nothing else running. Earlier runs of the same configuration took 36 and 39 minutes while other simulations shared the cores. The offset row's 60 runs of 13 periods each take most of it.
