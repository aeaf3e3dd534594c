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

Every figure below is from `signoff run signoff/erdoc.toml` on the schematic netlists, with estimated wire loads and no layout. The bench and corner are named beside each figure. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Samples are the configuration's fixed-seed mismatch draws.

RESULTS_TABLE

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

RUN_COST
