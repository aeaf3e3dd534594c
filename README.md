# ERDOC

ERDOC is a chopper-stabilized threshold comparator for the IHP SG13G2 process (sg13_lv devices). It is the trip detector of a thermopile or bridge readout: it decides every 5 us whether the differential input is above zero, with a residual offset of 100 uV or less without trim and an input noise of 30 nV/rtHz or less, from 1.14 V to 1.26 V and -40 C to 85 C. The input chopper and the output demodulator move the offset and 1/f noise of the preamplifier and the transconductor to 200 kHz, where they cancel over each integration window. Only the latch sits outside the chopper, and its offset is divided by the gain to the end of the window.

```
               chop_a/chop_b               demod                  int_reset       strobe
                    |                        |                        |              |
 INP/INN --> [chopper_in] --> [preamp] --> [gm] --> [demod] --> [integrator] --> [latch] --> DEC
            |<------------ erdoc_core, drawn ------------->|
                               x7.9      gm2 + CMFB               2 x 3 pF         StrongARM + SR
 IBIAS ---> [bias] ---> VBP, VCN, VCM
 CLK, RST_N, COUNT[2:0] ---> [erdoc_seq] ---> chop ---> [phases] ---> chop_a, chop_b
                                 |        ---> demod, int_reset, strobe (standard-cell buffers)
                                 +--> TRIP, DECISION
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the timing, every row of the specification with its minimum, typical and maximum over the corners and mismatch samples, the block parameters of the model and the main curves.

The analog blocks are hand-written SPICE on the PDK's devices, one block a file in `spice/`. The four blocks of the signal path up to the integrating capacitors form the drawn core, erdoc_core, whose layout is made by one klayout.db script in `layout/`. The sequencer is synthesisable SystemVerilog in `rtl/`. In the benches it runs inside ngspice through d_cosim and Icarus, and drives the analog blocks through the PDK's standard-cell buffers at transistor level.

## Results

The figures are from `.ci/run` of commit 10b8a80 in a clean clone with an empty HOME and `../shared` beside it, which runs `signoff run` on `signoff/core.toml` and `signoff/erdoc.toml`. The drawn core (input chopper, preamplifier, transconductor and demodulator) is simulated from its extracted netlist (Magic, capacitance only) in every row. The integrator, latch, bias and standard-cell drivers are simulated from their SPICE schematics with estimated wire loads. signoff's tables for `signoff/erdoc.toml` say "on the schematic" for these rows, while each run folder's `cells.spice` holds the core as Magic extracted it. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Mismatch samples are the configuration's fixed-seed draws.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, function (wrong or missing trips) | decide | 0 | 0 of 12 | 0 of 12 | 0 of 12 | met |
| noise at 200 kHz (.noise estimate, static path) | noise | 30 nV/rtHz | 14.5 | 11.8 | 17.6 | met |
| offset, worst magnitude over 20 samples (1 uV resolution) | offset | 100 uV | 6.5 | 5.5 | 8.5 | met |
| step latency, COUNT = 1, worst of eight steps | step | 12 us | 7.27 | 7.27 | 7.27 | met |
| supply_shift, worst over 5 samples (1 uV resolution) | supply | 20 uV | 0 | 0 | 1 | met |
| supply_current at 1.2 V and 27 C | idd | 90 uA | 43.1 | 42.8 | 43.2 | met |
| cmfb_stability, phase margin | cmfb | 60 deg min | 88.1 | 88.3 | 87.8 | met |
| sequencer_reset, unknown outputs after reset | sequencer | 0 | 0 | | | met |
| chopper_gap_into_b, chopper_gap_into_a (project rows) | decide | 0.5 ns to 5 ns | 1.16, 1.25 | 1.33, 1.43 | 1.04, 1.11 | met |
| core_noise, drawn core alone | core_noise | 30 nV/rtHz | 14.5 | 11.8 | 17.6 | met |
| gm_output_capacitance (project row, drawn core) | core_nodes | 50 fF | 31.4 | 31.5 | 32.0 | met |
| offset_stretch | offset | 30 uV | 6.5 | 5.5 | 8.5 | met |
| noise_stretch | noise | 15 nV/rtHz | 14.5 | 11.8 | 17.6 | missed at ff_hot |
| model_agreement, worst of 5 samples (model against transistors) | model | 10 uV | 1.47 | | | met |
| sequencer_bench, failed checks around the model | sequencer | 0 | 0 | | | met |
| flow_slack_slow, flow_slack_fast (5% derate, worst setup or hold) | flow | 0 ns min | 0.335, 0.111 | | | met |
| flow_violations (routing DRC and antenna) | flow | 0 | 0 | | | met |
| model_statistics (stretch), model trip sigma | model | 33 uV | 1.95 | | | met |
| model_drift (stretch), 2 mV input device shift | model | 20 uV | 3.94 | | | met |

The supply_current corners differ only in process and passives, because the row holds 1.2 V and 27 C. The standard-cell drivers take a further 0.10 uA to 0.15 uA from DVDD (idd bench), where the co-simulated sequencer draws no current. The routed sequencer draws 4.6 uW at 3.2 MHz, about 3.9 uA at 1.2 V, from the power report of the flow bench at the typical Liberty corner, with switching activity set by hand in `flow/report.tcl`. The step bench times steps that arrive at ticks 4, 12, 9.25 and 9.75 in both polarities. The worst comes from the steps at tick 9.75, just after mid-window, which leave that window on the old side and trip a period later. The latency is the same at every corner because TRIP moves on a clock edge.

Each trip point comes from a bisection of five windows in 16 uV on each side of zero, so it is known to 1 uV and printed as the middle of its last 1 uV step, and a supply shift reads 0 when both ends of the supply fall in the same step. The same offset runs print the terms behind the offset of each sample: the integrator voltage at zero input from the first window, and G and A1 as the slopes of the integrator and preamplifier voltages against the input over the five windows.

| figure (20 samples each) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain G to the end of the window | 247 to 272 | 358 to 397 | 185 to 201 |
| preamplifier gain A1 | 7.8 to 8.2 | 10.5 to 11.1 | 6.0 to 6.3 |
| gm2 from G, A1 and the nominal 3 pF | 21.7 to 22.9 uS | 23.1 to 24.6 uS | 21.1 to 22.0 uS |
| chopped offset Vc, sigma | 0.32 mV | 0.30 mV | 0.34 mV |
| peak ripple on the capacitors | 61.4 mV | 84.5 mV | 49.4 mV |
| offset before the latch against Vc | -1.4 uV/mV | -2.2 uV/mV | -1.0 uV/mV |
| latch term referred to the input, sigma | 2.0 uV | 1.4 uV | 3.3 uV |

The chopper's break-before-make gap holds the preamplifier gates on their sampled kT/C noise for about 1.4 ns at each of the two swaps of the 4.375 us window. With 0.3 pF a gate at 85 C, that is 181 uV rms, which adds about 0.25 nV/rtHz to the .noise estimate. The estimate above does not include it, because .noise sees no switching.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Both `signoff/core.toml` and `signoff/erdoc.toml` end SIGNOFF PASS in that run. `signoff/pending` still lists the stretch noise row and the transconductor output-resistance target of `make crossings`, which gate nothing there. The clean-clone `.ci/run` of commit 837c5ea gave the same figures; the datasheet's table is made from its values.

## Model

`model/erdoc_model.sv` is a real-number model driven by the sequencer's outputs. It has the chopped preamplifier (A1 and its offset), the transconductor (gm2 and its offset), the integrating capacitors with the leak of the gm output resistance, the charge that the gm output nodes carry across each demodulator swap, the latch offset, and a seeded noise draw for each window from the .noise density. Its parameters come from the model bench (`scripts/erdoc_model_bench.py`). On each mismatch sample that bench runs `benches/model/blocks.sp`, the comparator with sources in place of the sequencer and the same kit devices in the same order, so it draws the same mismatch. The bench takes the preamplifier gain and offset from operating points in both phases, gm2, the chopped offset Vc, tau and Cp from two integrator ramps with a swap in a fixed phase, and the latch offset from a slow ramp under fast strobes. It never uses the integrator voltage at zero input or the trip search. It then bisects the model in Icarus and the transistor comparator with the offset search, and fails if the two decks' preamplifier outputs at zero input differ by more than 0.1 mV.

| sample at tt (run of 10b8a80) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| model against transistor trip error, uV | 0.02 | 1.05 | 0.88 | 1.47 | 0.30 |

The transistor trip points are known to 1 uV. Without mismatch the model bench prints the trip sigma from the input pairs' threshold matching (kit coefficient, pair areas from `spice/`), 1.95 uV, and the model's drift for a 2 mV shift of the INP-side preamplifier pair, 3.9 uV. The same shift on the transistors, drawn as a 2 mV source at the gates of the 24 units of that side in the extracted core, moves the trip point by 9 uV (1 uV resolution).

`make transfer` uses the model for a record too long for the transistors: its transfer curve over 1,000 noisy windows at each of 41 input levels, recorded in the datasheet. The model holds no latch noise, because ngspice gives no device noise in a transient; the datasheet gives a hand estimate of its size.

The sequencer testbench around the model (`tests/seq/tb_erdoc_seq_model.sv`) checks the timing table, every COUNT from 0 to 7, steady and alternating inputs, steps at six points of a window and resets at seven points of a period. `flow/run.sh` takes the sequencer through the stock OpenROAD flow (IHP platform) at slow and fast Liberty corners and times the routed design with a 5% derate.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| gm_dummy_on_output (`signoff/core.toml`) | a transconductor pair dummy tied to OUTN | gm_output_capacitance, 63.3 fF |
| preamp_load_length | preamplifier load segments drawn 3.85 um long, so A1 falls below 1 | noise, 61.6 to 108.9 nV/rtHz |
| bias_diode_width | the VBP diode drawn 0.8 um wide | supply_current, 159.5 uA at tt |
| debounce_count_lsb_forced | an even COUNT needs one agreeing decision more | sequencer_bench, 698 failed checks |

The figures of the three new faults come from `signoff sim` on patched copies. The fault check of each CI run plants every patch and sees its row fail.

## Drawn core

`layout/erdoc_core.py` draws the core, erdoc_core, from the kit's PCells with klayout.db (`make layout` writes `build/gds/erdoc_core.gds`). It is one script: a few drawing conventions, a function for each block and the wiring between them, all as straight segments and vias between named points. The core is 104.9 um by 86.6 um (erdoc_core.area_um2 = 9076 um2) and holds 418 fF of wiring. Its ports are labelled on Metal3 at the block pads and on Metal5 for the supply rails.

![drawn core](doc/erdoc_core_layout.png)

The picture is made from the GDS by `make picture` (`scripts/layout_png.py`).

| block | size | matching |
|---|---|---|
| chopper_in | 12.4 um x 13.0 um | P and N halves are mirror images. The two phases share the output strips, and the input risers swap columns at the axis so that each input sees both clock trunks alike |
| preamp | 31.8 um x 81.6 um | each pair device is 12 units of two 10 um fingers (l = 0.5 um) in two rows, ABBAABBAABBA over BAABBAABBAAB, with a dummy at each row end, in its own well tied to the tail. Each load is four straight rppd segments of 38.5 um in the order PNNPPNNP, with a dummy at each end, joined in metal |
| gm | 37.3 um x 43.3 um | the pair is 12 fingers of 5 um by 2.5 um, ABBAAB over BAABBA, with end dummies. Each sense pair is ABBA with end dummies in its own well. The sinks and diodes share one row (dummy, CDDC, PNNP, dummy) |
| demod | 12.0 um x 13.0 um | P and N halves are mirror images, each gm output sees one shared strip per row, and the outputs leave on twisted risers |

`signoff/core.toml` judges the core alone: zero DRC errors in the kit's KLayout deck, an LVS match (Magic and Netgen, 50 devices and 14 ports), and two rows on the extracted netlist. core_noise is the input-referred noise in phase A with the integrator, latch and bias from `spice/`. gm_output_capacitance holds each transconductor output node to the 50 fF that the offset budget allows for the charge it carries across a demodulator swap. The planted layout fault, `tests/faults/gm_dummy_on_output.patch`, ties a pair dummy to OUTN. LVS drops it as a shorted dummy and DRC finds nothing, but the gm_output_capacitance row reads 63.3 fF at tt (`signoff sim signoff/core.toml core_nodes` on a copy with the patch applied), and the fault check of every CI run plants it and sees the row fail.

The blocks were also run at the crossings of the specification's ranges (`make crossings`, recorded in `doc/crossings.rst`). Every block works there and the whole comparator decides every window. The transconductor's output resistance, 6.3 MOhm to 8.6 MOhm, misses the plan's 10 MOhm at every corner and stands in `signoff/pending`. The offset runs show the terms that it feeds inside their budget.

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

The drawn core has these ports, labelled in its top cell.

| port | description |
|---|---|
| INP, INN | input, to the input chopper |
| CAPP, CAPN | integrating capacitor nodes, the demodulator outputs and the CMFB sense inputs |
| CHA, CHB | input chopper phases from `spice/phases.sp` |
| DEM | demodulator phase |
| VBP, VCN, VCM | tail gate, cascode gate and common-mode reference from the bias |
| CMO, SG | CMFB output and sink gates, joined outside the core in `spice/erdoc.sp` so that the cmfb bench can open the loop |
| VDD, VSS | supply rails on Metal5 |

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

`make` runs the decide bench at the typical corner and prints its decisions. `make test` runs what CI runs: the measurement tests, the sequencer testbench and `signoff run` on each configuration in `signoff/`. `make BENCH` runs one bench (decide, noise, offset, step, supply, idd, cmfb, core_noise) at `CORNER` (default tt). `make layout` draws the core, `make picture` renews its picture, `make crossings` runs the block benches and the decide bench at the crossings, and `make flow` runs the flow bench's script alone. Outside CI, `make datasheet-runs` runs the datasheet's benches (`benches/datasheet/datasheet.toml`, about 10 to 15 minutes on two cores). `make transfer` runs the model bench at tt and then the model's transfer curve, 1,000 noisy windows at each of 41 levels (about 3 minutes). `make plots` draws the curves into `doc/`, with the trip-point histogram from the offset row of a full signoff run (`SIGNOFF_RUN`, default `build/signoff`). `make datasheet-table SIGNOFF_RUN=... RUN="..."` writes the datasheet's table of rows from that run's values. The plots and the table are generated files, committed with their scripts (`scripts/datasheet_plots.py`, `scripts/datasheet_table.py`).

The project needs ngspice 45 with d_cosim, Icarus Verilog, KLayout with the kit's PCells (`KLAYOUT_PATH` is set by the Makefile from `PDK_ROOT`), OpenROAD-flow-scripts with its IHP platform (`FLOW_HOME`), OpenROAD and Yosys, Python 3 with pytest and matplotlib, and `signoff`, the sign-off tool that judges every row of the specification and runs DRC, LVS and extraction for the drawn core. `.ci/run` installs pytest and matplotlib and checks for the others.

## Run time

One period of the whole comparator with the core extracted costs about 12 s of CPU at tt. This is the difference between the decide deck of that CI run at tt run to 67 us and to 11 us (160 s and 27 s of user time for 11.2 periods), with the two runs alone on the 8 cores. The `.ci/run` of commit 10b8a80 in a clean clone took 31.0 minutes of wall time on 8 cores, with nothing else running, against 22.8 minutes for commit e4cda40 before the model bench, the flow and the three new faults. The CI of the landing that followed took 39.2 minutes (2351 s). A clean-clone `.ci/run` of commit 837c5ea, whose circuits, benches and configurations are those of 10b8a80, took 18.0 minutes later the same day on this machine, with one model bench run beside it for part of the time; its `signoff/erdoc.toml` spec group took 964 s and its fault check 85 s. The runs were not timed per deck, so what made the machine faster that day is not known. The clean-clone `.ci/run` of commit 43968e2, which adds the datasheet, took 20.9 minutes (1253 s) with `../shared` beside it and 20.7 minutes (1244 s) without it, each with nothing else running, both with the same values as 837c5ea. Without `../shared`, signoff's lock check has nothing to compare and reads N/A. `signoff/core.toml` (DRC, LVS, extraction, its two rows and the planted fault) takes under half a minute of it, and the fault check of `signoff/erdoc.toml` 2.6 minutes. The offset row's 60 runs of about 6 periods each and the supply_shift row's 15 runs of about 12 periods take most of it. Earlier runs took 50.6 and then 43.6 minutes, on a machine where one offset run cost 185 s of CPU against 305 s for the same deck on this one, before the trip-point search was cut to the five windows that its bracket needs and ngspice was kept from tightening its time-step control for the co-simulated sequencer (`doc/notes.rst`).
