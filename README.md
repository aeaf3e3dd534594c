# ERDOC

ERDOC is a chopper-stabilized threshold comparator for the IHP SG13G2 process (sg13_lv devices). It is the trip detector of a thermopile or bridge readout: it decides every 5 us whether the differential input is above a threshold set by an 8-bit code in 10 uV steps (zero at code 0), with a residual offset of 100 uV or less without trim and an input noise of 30 nV/rtHz or less, from 1.14 V to 1.26 V and -40 C to 85 C. In window mode it compares the input with a high and a low threshold on alternate periods, and reports an input above the high one on TRIP and one below the low one on TRIP_LOW. The input chopper and the output demodulator move the offset and 1/f noise of the preamplifier and the transconductor to 200 kHz, where they cancel over each integration window. Only the latch sits outside the chopper, and its offset is divided by the gain to the end of the window.

```
               chop_a/chop_b               demod                  int_reset       strobe
                    |                        |                        |              |
 INP/INN --> [chopper_in] --> [preamp] --> [gm] --> [demod] --> [integrator] --> [latch] --> DEC
                                 ^ (1/8)
 code -> [dac] -> [chopper_aux] -+
            |<------------ erdoc_core ------------------->|
                               x8.8      gm2 + CMFB               2 x 6 pF         StrongARM + SR
 IBIAS ---> [bias] ---> VBP, VCN, VCM          IBIAS ---> [dac]
 CLK, RST_N, COUNT[2:0], WINDOW,
 THRESHOLD_HIGH[7:0], THRESHOLD_LOW[7:0] ---> [erdoc_seq] ---> chop ---> [phases] ---> chop_a, chop_b
                                                  |      ---> demod, int_reset, strobe, dac_code[7:0] (standard-cell buffers)
                                                  +--> TRIP, TRIP_LOW, DECISION
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the timing, every row of the specification with its minimum, typical and maximum over the corners and mismatch samples, the block parameters of the model and the main curves.

The analog blocks are hand-written SPICE on the PDK's devices, one block a file in `spice/`. Every analog block is drawn, one klayout.db script a block in `layout/`, and simulated from its extracted layout. The blocks of the signal path up to the integrating capacitors and the threshold chopper are placed and wired as one cell, erdoc_core. The integrator, the latch, the bias and the threshold DAC are cells of their own. The threshold enters through a second input pair of the preamplifier, an eighth of the first, whose gates the DAC drives through a chopper of their own, so that the threshold is chopped exactly as the input is. Only the kit's standard cells stay schematic. The sequencer is synthesisable SystemVerilog in `rtl/`. In the benches it runs inside ngspice through d_cosim and Icarus, and drives the analog blocks through the PDK's standard-cell buffers at transistor level.

## Results

The figures are from `.ci/run` of commit 9e7d68f in a clean clone with an empty HOME and `../shared` beside it, which runs `signoff run` on every configuration in `signoff/`. Every configuration ended SIGNOFF PASS, faults included, in 5827 s with nothing else running. The window rows are not in that run (`signoff/pending`, window_rows): their figures are from `signoff sim` of the same deck at each corner on commit 4c9d829. Every analog block (erdoc_core, integrator, latch, bias and dac) is simulated from its netlist as Magic extracts it from the layout, with capacitance only, in every row. Only the kit's standard-cell drivers are schematics, with estimated wire loads on the nets between blocks in `spice/erdoc.sp`. signoff's tables for `signoff/erdoc.toml`, a configuration of kind models, say "on the schematic" for these rows, while each run folder's `cells.spice` holds the blocks as Magic extracted them. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Mismatch samples are the configuration's fixed-seed draws. Every row is judged with the threshold code at 0 except the threshold rows.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, function (wrong or missing trips) | decide | 0 | 0 of 12 | 0 of 12 | 0 of 12 | met |
| noise at 200 kHz (.noise estimate, static path) | noise | 30 nV/rtHz | 12.36 | 9.98 | 14.81 | met |
| offset, worst magnitude over 20 samples (1 uV resolution) | offset | 100 uV | 6.05 | 4.79 | 6.78 | met |
| step latency, COUNT = 1, worst of eight steps | step | 12 us | 7.27 | 7.27 | 7.27 | met |
| supply_shift, worst over 5 samples (1 uV resolution) | supply | 20 uV | 1.01 | 0.15 | 1.12 | met |
| supply_current at 1.2 V and 27 C | idd | 90 uA | 57.65 | 57.57 | 57.55 | met |
| cmfb_stability, phase margin | cmfb | 60 deg min | 87.1 | 86.7 | 87.1 | met |
| window_function (project row, outside CI), WINDOW = 1, wrong or missing TRIP and TRIP_LOW | window | 0 | 0 | 0 | 0 | met outside CI (signoff/pending) |
| window_step (project row, outside CI), WINDOW = 1, COUNT = 1, worst of both outputs | window | 12.5 us | 12.27 | 12.27 | 12.27 | met outside CI (signoff/pending) |
| sequencer_reset, unknown outputs after reset | sequencer | 0 | 0 | | | met |
| chopper_gap_into_b, chopper_gap_into_a (project rows) | decide | 0.5 ns to 5 ns | 1.16, 1.25 | 1.32, 1.44 | 1.04, 1.11 | met |
| threshold_gain (project row), codes -128 and +127, 5 samples | threshold | 0.98 to 1.02 | 0.989 to 1.007 | 0.984 to 1.004 | 0.993 to 1.009 | met |
| core_noise, drawn core alone | core_noise | 30 nV/rtHz | 12.35 | 9.97 | 14.80 | met |
| gm_output_capacitance (project row, drawn core) | core_nodes | 50 fF | 43.6 | 43.9 | 43.5 | met |
| reset_residual (project row, drawn integrator) | integrator_reset | 600 uV | 0.22 | 0.19 | 0.25 | met |
| latch_offset (project row, drawn latch) | latch_offset | 100 uV | 16.6 | 14.6 | 24.4 | met |
| preamp_tail_current (project row, drawn bias) | bias_tail | 32.2 uA to 35.6 uA | 33.3 | 33.2 | 33.3 | met |
| dac_dnl (project row, drawn DAC), 5 samples | dac | 0.5 LSB | 0.058 to 0.351 | | | met |
| dac_common_mode (project row, drawn DAC), every code | dac | 20 mV | 1.13 | 1.03 | 1.27 | met |
| offset_stretch | offset | 30 uV | 6.05 | 4.79 | 6.78 | met |
| noise_stretch | noise | 15 nV/rtHz | 12.36 | 9.98 | 14.81 | met |
| model_agreement, worst of 5 samples (model against transistors) | model | 10 uV | 3.11 | | | met |
| model_threshold_agreement (project row), codes -128 and +127, worst of 5 samples | model | 10 uV | 3.53 | | | met |
| sequencer_bench, failed checks around the model | sequencer | 0 | 0 | | | met |
| flow_slack_slow, flow_slack_fast (5% derate, worst setup or hold) | flow | 0 ns min | 0.321, 0.115 | | | met |
| flow_violations (routing DRC and antenna) | flow | 0 | 0 | | | met |
| model_statistics (stretch), model trip sigma | model | 33 uV | 1.86 | | | met |
| model_drift (stretch), 2 mV input device shift | model | 20 uV | 4.89 | | | met |

The noise row reads 14.81 nV/rtHz at ff_hot with the threshold pair in place (14.55 before it, run of e1734d2), so the stretch row is met at every corner. It was 17.64 before the preamplifier pair, the preamplifier current, the transconductor current and the chopper switches were resized (`doc/notes.rst`, Stretch noise row). The preamplifier pair's channel and induced gate noise is the larger part, and only the pair's current lowers it, which the 50 uA supply budget does not allow. The threshold pair and the DAC add 8.5 uA to the supply current (57.65 uA against 49.1 uA at tt), inside the 12 uA that they may add.

The supply_current corners differ only in process and passives, because the row holds 1.2 V and 27 C. The standard-cell drivers take a further 0.13 uA from DVDD at tt (idd bench), where the co-simulated sequencer draws no current. The routed sequencer draws 9.4 uW at 3.2 MHz in window mode, about 7.9 uA at 1.2 V, from the power report of the flow bench at the typical Liberty corner (`flow/run.sh` on the window-mode sequencer), with switching activity set by hand in `flow/report.tcl`. It drew 4.6 uW before the window mode, with dac_code held. The step bench times steps that arrive at ticks 4, 12, 9.25 and 9.75 in both polarities. The worst comes from the steps at tick 9.75, just after mid-window, which leave that window on the old side and trip a period later. The latency is the same at every corner because TRIP moves on a clock edge.

Each trip point comes from a search of five or seven windows: one at the centre (code x 10 uV) and a probe 8 uV to the side where the centre's decision puts the trip point. Where the two decide apart, three bisection steps split the 8 uV between them; where they decide alike, five bisection steps split 16 uV on each side of the zero crossing that the first two predict. Either way the trip point is known to 1 uV and printed as the middle of its last 1 uV step; a supply shift reads near 0 when both ends of the supply fall in the same step. The same offset runs print the terms behind the offset of each sample: the integrator voltage at zero input from the first window, and G and A1 as the slopes of the integrator and preamplifier voltages against the input over the windows. The figures below were read from each sample's post.log of the clean-clone CI run of 1bb4061. The offset before the latch against Vc is a least-squares slope over each corner's samples; it read -1.6, -2.3 and -1.3 uV/mV in the run of e1734d2, before the threshold pair, and at a 3-sigma Vc of about 0.7 mV it still leaves under 3 uV.

| figure (20 samples each) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain G to the end of the window | 261 to 274 | 380 to 401 | 198 to 207 |
| preamplifier gain A1 | 8.58 to 8.83 | 11.60 to 11.99 | 6.68 to 6.86 |
| gm2 from G, A1 and the nominal 6 pF | 41.7 to 42.6 uS | 44.9 to 45.9 uS | 40.6 to 41.4 uS |
| chopped offset Vc, sigma | 0.22 mV | 0.20 mV | 0.25 mV |
| peak ripple on the capacitors | 30.0 mV | 39.2 mV | 26.0 mV |
| offset before the latch against Vc | -3.2 uV/mV | -4.1 uV/mV | -2.4 uV/mV |
| latch term referred to the input, sigma | 2.3 uV | 1.5 uV | 3.8 uV |

The chopper's break-before-make gap holds the preamplifier gates on their sampled kT/C noise for about 1.4 ns at each of the two swaps of the 4.375 us window. With about 0.6 pF a gate at 85 C, that is 128 uV rms across the pair, which adds about 0.18 nV/rtHz to the .noise estimate (0.25 nV/rtHz with the earlier pair of half the area). The estimate above does not include it, because .noise sees no switching.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. In the run of 1bb4061 every configuration but `signoff/erdoc.toml` ended SIGNOFF PASS, and that one ended SIGNOFF FAIL only for the ff_hot decide run that timed out on the shared machine, as above; it is not signed off until a whole run passes. `signoff/pending` still lists two block targets of `make crossings` for the transconductor, which gate nothing there.

## Model

`model/erdoc_model.sv` is a real-number model driven by the sequencer's outputs. It has the chopped preamplifier (A1 and its offset), the transconductor (gm2 and its offset), the integrating capacitors with the leak of the gm output resistance, the charge that the gm output nodes carry across each demodulator swap, the latch offset, the latch's sampling delay, and a seeded noise draw for each window from the .noise density. Its parameters come from the model bench (`scripts/erdoc_model_bench.py`). On each mismatch sample that bench runs `benches/model/blocks.sp`, the comparator with sources in place of the sequencer and the same kit devices in the same order, so it draws the same mismatch. The bench takes the preamplifier gain and offset from operating points in both phases, gm2, the chopped offset Vc, tau and Cp from two integrator ramps with a swap in a fixed phase, and the latch offset from a slow ramp under fast strobes. `benches/model/latch_delay.sp` measures the latch delay: plate ramps cross zero 0.5 ns later at each strobe, rising and falling, and the decision turns where the crossing passes the instant at which the latch samples its inputs. The bench never uses the integrator voltage at zero input or the trip search. It then bisects the model in Icarus and the transistor comparator with the offset search, and fails if the two decks' preamplifier outputs at zero input differ by more than 0.1 mV.

| sample at tt (run of e1734d2) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| model against transistor trip error, uV | 0.55 | 0.72 | 0.12 | 0.41 | 0.44 |

The transistor trip points are known to 1 uV. Without mismatch the model bench prints the trip sigma from the input pairs' threshold matching (kit coefficient, pair areas from `spice/`), 1.95 uV.

The model's drift for a 2 mV shift of the INP-side preamplifier pair and the transistors' drift for the same shift, a 2 mV source at the gates of the 24 units of that side in the extracted core, come from the same run and draw (the model bench without mismatch):

| 2 mV shift, tt, run of e1734d2 | trip point moves by |
|---|---|
| transistors (1 uV resolution) | -8 uV |
| of which the integrator voltage 3 ns before the strobe | -3.71 uV |
| of which the rest, up to the latch's decision | -4.29 uV |
| model | -5.27 uV |
| model without the latch delay | -3.26 uV |

The model used to hold the integrator voltage at the strobe's edge, and read 3.9 uV against the transistors' 9 uV in the run of 10b8a80. The term that it missed is the latch's sampling delay. The capacitors go on integrating after the strobe, and with a chopped offset the last A phase makes them slew, so the latch compares them 3.97 ns later (latch delay deck) at a different voltage. The model now samples them after that delay, which brings it from -3.26 uV to -5.27 uV. Of the 2.7 uV still between the two, about 2.0 uV lie before the strobe. There the transistors' integrator voltage 3 ns before the strobe moves -3.71 uV, in proportion to the shift, where the model's leak and charge sharing give about -1.7 uV at the same instant. Offset searches on the shifted netlist with 0.5 mV, 1 mV and 2 mV, with the core extracted and the other blocks as schematics, gave -0.95, -1.89 and -3.78 uV there (run outside the project's benches). The other 0.8 uV lie after it, as if the latch sampled about 1 ns later than the deck measures with its plates driven through 1 kOhm. The term behind the part before the strobe was not found. Design review D1 records the case.

The threshold enters the model as a shift of the input, V(INP) - V(INN) - vth(code), with vth a straight line from code 0 to each end code: vth_neg at code -128 and vth_pos at code +127. The model holds the code that the sequencer registered, so it changes only where the sequencer's DAC code changes, and a window integrated with an unknown code has no decision. The model bench reads the preamplifier output at zero input with codes -128 and +127 in both phases of `benches/model/blocks.sp`, on the same draw as the transistors, and refers each phase to the input by that phase's gain (design review T2); the transistors' trip points at the two end codes come from the threshold search on the same sample. The row model_threshold_agreement judges the difference of the two end codes' trip points, model against transistors, on 5 samples at tt. `make codes` runs the model at all 256 codes on the plusargs of a model bench run.

`make transfer` uses the model for a record too long for the transistors: its transfer curve over 1,000 noisy windows at each of 41 input levels, recorded in the datasheet. The model holds no latch noise, because ngspice gives no device noise in a transient; the datasheet gives a hand estimate of its size.

The sequencer testbench around the model (`tests/seq/tb_erdoc_seq_model.sv`) checks the timing table, every COUNT from 0 to 7, steady and alternating inputs, steps at six points of a window and resets at seven points of a period, in single mode and in window mode. In window mode it adds inputs above, inside and below the window at every COUNT, steps of both outputs at six points of a period of either threshold, WINDOW toggled at six points of a period, a low threshold above the high one, and resets inside a period. The testbench of the sequencer alone (`tests/seq/tb_erdoc_seq.sv`) checks the event table, the loading of the codes and the mode, and each threshold's debounce against a reference over a pattern of decisions. `make window-transfer` records the window mode's transfer of both outputs on the model, 1,000 noisy periods at each of 41 levels around each threshold. `flow/run.sh` takes the sequencer through the stock OpenROAD flow (IHP platform) at slow and fast Liberty corners and times the routed design with a 5% derate.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| gm_dummy_on_output (`signoff/core.toml`) | a transconductor pair dummy tied to OUTN | gm_output_capacitance, 89.1 fF to 91.5 fF |
| preamp_load_length | preamplifier load segments drawn 3.65 um long, so A1 falls below 1 | noise, 64.9 nV/rtHz at ff_hot (DAC schematic, before the DAC was drawn) |
| bias_diode_width | the VBP diode drawn 0.8 um wide, in the layout and the schematic | supply_current, 163.7 uA to 185.4 uA |
| debounce_count_lsb_forced | an even COUNT needs one agreeing decision more | sequencer_bench, 698 failed checks |
| window_debounce_shared | the two thresholds of the window mode share one run counter | sequencer_bench, 41,528 failed checks (the patch applied to a copy, both sequencer testbenches run by hand) |
| dac_msb_group (`signoff/dac.toml`) | bit 7 of the DAC one group of eight units short, in the layout and the schematic | dac_dnl, 8.16 to 8.45 LSB over the 5 samples (signoff run of signoff/dac.toml on the drawn DAC) |
| dac_tap_slip (`signoff/dac.toml`) | bit 0 of the DAC on the 1/4 taps of Rd, the taps of bit 1, in the layout and the schematic | dac_dnl, 1.06 to 1.35 LSB over the 5 samples (same run) |

The figures come from the fault check of the same run, which plants every patch in a copy of the project, draws the copy's layout again where the patch changes it, and sees the row fail.

## Layout

Each analog block is drawn from the kit's PCells by a short klayout.db script in `layout/`, all of them through the drawing conventions of `layout/conventions.py` (layers, wires, vias, PCell calls, the strip and gate coordinates of a transistor, port labels). The wiring is straight segments and vias between named points. `make layout` writes each GDS under `build/gds/`. erdoc_core places and wires its four blocks, each drawn by its own script. The GDS of erdoc_core from the split scripts was shown equal to that of the single script before them, with an empty XOR on every layer and the same labels (`scripts/gds_compare.py`, commit 12c61d0 against b74100d), before the blocks were resized for noise.

| cell | size | area (signoff) | wiring | configuration and its row |
|---|---|---|---|---|
| erdoc_core | 118.7 um x 102.7 um | 12189 um2 | 625 fF | `signoff/core.toml`: core_noise, gm_output_capacitance |
| integrator | 133.5 um x 74.3 um | 9923 um2 | 89 fF | `signoff/integrator.toml`: reset_residual |
| latch | 21.0 um x 51.2 um | 1076 um2 | 75 fF | `signoff/latch.toml`: latch_offset |
| bias | 78.5 um x 62.9 um | 4938 um2 | 359 fF | `signoff/bias.toml`: preamp_tail_current |
| dac | 265.0 um x 172.3 um | 45667 um2 | 2914 fF | `signoff/dac.toml`: dac_dnl, dac_common_mode |

Each configuration is of kind analog and checks zero DRC errors in the kit's KLayout deck and an LVS match (Magic and Netgen: 50 devices and 14 ports for erdoc_core, 12 and 5 for the integrator, 35 and 6 for the latch, 30 and 6 for the bias), and judges its rows on the extracted netlist at the three corners. The integrator, latch and bias configurations include `signoff/blocks.limits.toml`, a copy of the locked kit and corners. Each block's row was chosen so that a slip in the drawing moves it: an RST line drawn over the CAPP strips moved the reset residual from 0.22 uV to 8.1 uV at tt, 2 um more of out_p wire moved the latch offset from 26 uV to 130 uV at ff_hot (with the bench's earlier 3 pF plates), and the VBP diode drawn 0.8 um wide moved the tail current from 33.6 uA to 268 uA at tt (runs of the block configurations on temporary copies of the scripts, not kept). The reset_residual row only fails on larger slips than the first, because its 600 uV limit comes from the offset budget.

| block | size | matching |
|---|---|---|
| chopper_in | 12.3 um x 20.1 um | P and N halves are mirror images. The two phases share the output strips, and the input risers swap columns at the axis so that each input sees both clock trunks alike |
| preamp | 44.5 um x 97.8 um | each input pair device is 32 fingers of 15 um (l = 0.5 um) in two rows of a common-centroid array, with a dummy at each row end. The threshold pair, four 15 um fingers a device, sits in the middle of both rows in a diffusion of its own, so that the ratio of the two pairs is set by matching. Both pairs share one well on VDD. The tails are one row of 16.95 um fingers (l = 2 um), eight for the input pair and one for the threshold pair. Each load is four straight rppd segments of 36.5 um in the order PNNPPNNP, with a dummy at each end, joined in metal |
| chopper_aux | 12.3 um x 9.3 um | the input chopper's arrangement with 0.9 um switches, beside the input chopper |
| gm | 36.4 um x 48.8 um | the pair is 12 fingers of 7.5 um by 2.5 um, ABBAAB over BAABBA, with end dummies and a well tie column at each end. Each sense pair is ABBA with end dummies in its own well. The sinks and diodes share one row (dummy, CDDC, PNNP, dummy), the sink fingers twice as wide as the diode's |
| demod | 11.9 um x 12.8 um | P and N halves are mirror images, each gm output sees one shared strip per row, and the outputs leave on twisted risers |
| integrator | 133.5 um x 74.3 um | eight cap_cmim units of 31.57 um, ABBA over BAAB, CAPP on A and CAPN on B, every unit on the array's edge so that no dummies are needed. The reset switch sits on the axis in the channel between the rows, and each plate's bus, drops and strap are the mirror of the other's |
| latch | 21.0 um x 51.2 um | the input pair is a cross-quad of 10 um by 1 um fingers with a dummy at each row end in its own diffusion. The cross-coupled pairs, resets and output inverters are mirrored about the axis, and the nets that cross the axis cross twisted. The strobe chain, SR latch and output inverter sit in a band below |
| bias | 78.5 um x 62.9 um | the reference sink and its VBP copy are eight times the size of the other mirror devices, so that the DAC's copy of IBIAS matches it: their 8 um by 8 um top fingers stand in two common-centroid rows, ABBAABBA over BAABBAAB, and their 8 um by 32 um bottoms cross-coupled, RV over VR. The PMOS mirror row is interdigitated with a dummy at each end (N D M M D N), the VCN leg stands in one row, and the VCM resistor is 20 straight rppd segments of 19.2 um in series, with a dummy at each end |
| dac | 265.0 um x 172.3 um | the 51 PMOS groups (8 um by 20 um, eight units each: 31 for bits 7 to 3, one each for bits 2 to 0 on taps of Rd, one extra, 16 for the mirror's reference) stand in one array of 4 by 14 inside a ring of dummies, every net placed point-symmetrically about the centre, so the reference and each bit share one centroid; the five single groups take the cells nearest the centre. A gate_a column runs over every array column. The cascodes are one row, interleaved by bit with dummies at the ends. The two Rd are eight straight rppd segments each in the order PNNPPNNP twice with a dummy at each end. The copy of the reference sink is drawn in two rows with its replica at their centre. The code lines run on the outermost buses, away from the outputs and the mirror gates |

![erdoc_core](doc/erdoc_core_layout.png)
![integrator](doc/integrator_layout.png)
![latch](doc/latch_layout.png)
![bias](doc/bias_layout.png)
![dac](doc/dac_layout.png)

The pictures are made from the GDS by `make picture` (`scripts/layout_png.py`).

The planted layout fault of `signoff/core.toml`, `tests/faults/gm_dummy_on_output.patch`, ties a pair dummy to OUTN. LVS drops it as a shorted dummy and DRC finds nothing, but the gm_output_capacitance row reads 89.1 fF to 91.5 fF, and the fault check of every CI run plants it and sees the row fail.

The blocks were run at the crossings of the specification's ranges before they were resized (`make crossings`, recorded in `doc/crossings.rst`). Every block worked there and the whole comparator decided every window. The transconductor's block bench was run at the eight crossings again after the resize: its gm2 is 43.1 uS to 61.4 uS and its output resistance 3.09 MOhm to 4.15 MOhm, both outside the targets written for the earlier size, and both stand in `signoff/pending` with the reason. The time constant of the output resistance with the plates, which the offset budget depends on, is the same as before.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.14 V to 1.26 V, and ground |
| DVDD | supply | sequencer and driver supply, at the same voltage as VDD |
| INP, INN | input | sensor input, common mode 0.3 V |
| THRESHOLD_HIGH[7:0] | input | two's complement threshold code: TRIP compares V(INP) - V(INN) with code * 10 uV, -1.28 mV to +1.27 mV |
| THRESHOLD_LOW[7:0] | input | two's complement low threshold code of the window mode: TRIP_LOW compares V(INP) - V(INN) with code * 10 uV |
| WINDOW | input | 1 for window mode, where the two thresholds take alternate periods; 0 for a single threshold |
| IBIAS | input | 2 uA reference current from the bench, sunk by a diode-connected NMOS |
| CLK | input | 3.2 MHz clock |
| RST_N | input | asynchronous sequencer reset, active low |
| COUNT[2:0] | input | debounce count; TRIP changes after COUNT agreeing decisions in a row (0 acts as 1) |
| TRIP | output | 1 once enough decisions say V(INP) - V(INN) is above the high threshold, 0 once enough say the opposite |
| TRIP_LOW | output | window mode: 1 once enough decisions of the low threshold say V(INP) - V(INN) is below it, 0 once enough say the opposite; 0 in single mode |
| DECISION | output | the latest registered decision, of either threshold: 1 when the input was above the threshold of the window just decided |

The drawn core has these ports, labelled in its top cell.

| port | description |
|---|---|
| INP, INN | input, to the input chopper |
| DACP, DACN | threshold DAC outputs, to the threshold chopper |
| CAPP, CAPN | integrating capacitor nodes, the demodulator outputs and the CMFB sense inputs |
| CHA, CHB | input chopper phases from `spice/phases.sp` |
| DEM | demodulator phase |
| VBP, VCN, VCM | tail gate, cascode gate and common-mode reference from the bias |
| CMO, SG | CMFB output and sink gates, joined outside the core in `spice/erdoc.sp` so that the cmfb bench can open the loop |
| VDD, VSS | supply rails on Metal5 |

The other drawn cells have the ports of their subcircuits in `spice/`, each labelled on Metal3 in its top cell.

| cell | ports |
|---|---|
| integrator | CAPP, CAPN (plates), RST (reset, high shorts the plates), VDD, VSS |
| latch | INP, INN (the plates), STROBE, DOUT (high when INP > INN at the strobe), VDD, VSS |
| bias | IBIAS (2 uA into a diode-connected NMOS), VBP, VCN, VCM, VDD, VSS |
| dac | IBIAS (gate of the bias block's reference sink), D7 to D0 (code, D7 the MSB), OUTP, OUTN, VDD, VSS |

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

The sequencer loads THRESHOLD_HIGH (THRESHOLD_LOW for a low window of the window mode) into dac_code at every falling clock edge while it is in reset (RST_N low, and up to the second rising edge after RST_N rises) and again at tick 0.5 of every period, where int_reset rises. A new code therefore takes effect from the next rise of int_reset and never changes inside a window, and the first window after reset already uses the code present at the last falling edge of the reset, 1.5 ticks (469 ns) before the window opens. The DAC settles within that time. dac_code is unknown from power-up until the first falling clock edge, so the clock must run during reset for it to be defined while RST_N is low.

| bit | drives | threshold weight at the input |
|---|---|---|
| dac_code[7] | DAC D7, MSB and sign of the two's complement code | -1.28 mV |
| dac_code[6] | D6 | +640 uV |
| dac_code[5] | D5 | +320 uV |
| dac_code[4] | D4 | +160 uV |
| dac_code[3] | D3 | +80 uV |
| dac_code[2] | D2 | +40 uV |
| dac_code[1] | D1 | +20 uV |
| dac_code[0] | D0, LSB | +10 uV |

Each bit reaches the DAC through an sg13g2_buf_1 in `spice/erdoc.sp`. At the DAC outputs each weight is eight times larger (80 uV a code), because the threshold pair has an eighth of the input pair's gain.

In reset the sequencer holds phase A with int_reset high, strobe low and TRIP, TRIP_LOW and DECISION at 0. The first active clock edge after the release opens a window, so the first registered decision always follows a complete window.

### Window mode

WINDOW and THRESHOLD_LOW are loaded with THRESHOLD_HIGH, at every falling clock edge in reset and at tick 0.5 of every period, and apply from the window that opens next. With WINDOW = 1 the first window after reset uses THRESHOLD_HIGH, and the windows then alternate between THRESHOLD_LOW and THRESHOLD_HIGH. dac_code carries the code of each window. Every decision is registered at tick 1 and goes to the debounce of the threshold that its window used, so each threshold counts a run of agreeing decisions of its own windows, and the other threshold's windows in between neither break nor extend it.

| output | set | cleared |
|---|---|---|
| TRIP | COUNT agreeing decisions above THRESHOLD_HIGH | COUNT agreeing decisions below it |
| TRIP_LOW | COUNT agreeing decisions below THRESHOLD_LOW | COUNT agreeing decisions above it, or the decision of a single-mode window |
| DECISION | the latest decision above its window's threshold | the latest decision below it |

With COUNT = 1 an output follows each decision of its own threshold, one period in two. The slowest step arrives just after mid-window in a period of its own threshold. That window stays on the old side, the next period belongs to the other threshold, and the step is decided at tick 1 after the window that follows, 39.25 ticks (12.27 us) after a step at tick 9.75. This is one period more than in single mode (7.27 us) and above the 12 us of the specification's step row, which is judged with WINDOW = 0.

Changes of mode take effect at the tick 0.5 load like a code.

- WINDOW set to 1 while running: the first window after the load uses THRESHOLD_HIGH. TRIP keeps its value and its run, and TRIP_LOW starts from 0 with no run.
- WINDOW cleared while running: the decision at the next tick 1, of the last window in window mode, still goes to its own threshold. The decision of the first single-mode window, one period later, clears TRIP_LOW and its run. TRIP keeps its value and its run. TRIP_LOW can therefore stay high for one period after the load, and for up to two periods after WINDOW falls.
- THRESHOLD_LOW above THRESHOLD_HIGH: the two outputs stay independent, so an input between the two thresholds sets both TRIP and TRIP_LOW.

The window bench (`benches/window.sp`) runs the whole comparator with WINDOW = 1 and thresholds of +200 uV and -200 uV. The input is held inside, above and below the window in turn, and steps of 400 uV cross each threshold at ticks 4, 9.75 and 12 of periods of either threshold. window_function counts wrong TRIP and TRIP_LOW reads, and window_step holds the worst latency of either output to 12.5 us, so a decision one period late (about 17.3 us) fails. The bench and its two rows are in `benches/window/window.toml`, outside `signoff/`, so CI does not run them: in signoff/erdoc.toml their three long runs started after every other run and took `.ci/run` past CI's 7200 s (`doc/notes.rst`). They stand open in `signoff/pending` as window_rows. `make window-rows` runs them at every corner; the figures in the table above are from `signoff sim signoff/erdoc.toml window` at each corner on commit 4c9d829, with the same deck.

## Use

`make` runs the decide bench at the typical corner and prints its decisions. `make test` runs what CI runs: the measurement tests, the sequencer testbench and `signoff run` on each configuration in `signoff/`, with signoff/erdoc.toml started first and the block configurations run beside it. `make BENCH` runs one bench (decide, noise, offset, step, supply, idd, cmfb, threshold, window, core_noise) at `CORNER` (default tt); the window bench runs from `benches/window/window.toml`, and `make window-rows` runs it at every corner. `make layout` draws every block, `make picture` renews their pictures, `make crossings` runs the block benches and the decide bench at the crossings, and `make flow` runs the flow bench's script alone. Outside CI, `make datasheet-runs` runs the datasheet's benches (`benches/datasheet/datasheet.toml`: waveform, noise density, supply current, the source-resistance sweeps of the trip point and of the threshold's gain, and the trip point at nine codes) and the DAC bench on 5 samples for the DNL curve. `make transfer` runs the model bench at tt and then the model's transfer curve, 1,000 noisy windows at each of 41 levels, `make codes` the model's trip point at all 256 threshold codes from the same run's parameters, and `make window-transfer` the window mode's transfer of both outputs. `make plots` draws the curves into `doc/`, with the trip-point histogram from the offset row of a full signoff run (`SIGNOFF_RUN`, default `build/signoff`). `make datasheet-table SIGNOFF_RUN=... RUN="..."` writes the datasheet's table of rows from that run's values. The plots and the table are generated files, committed with their scripts (`scripts/datasheet_plots.py`, `scripts/datasheet_table.py`). `python3 scripts/gds_compare.py A.gds B.gds` compares two layouts layer by layer and label by label.

The project needs ngspice 45 with d_cosim, Icarus Verilog, KLayout with the kit's PCells (`KLAYOUT_PATH` is set by the Makefile from `PDK_ROOT`) and its Python module, OpenROAD-flow-scripts with its IHP platform (`FLOW_HOME`), OpenROAD and Yosys, Python 3 with pytest and matplotlib, and `signoff`, the sign-off tool that judges every row of the specification and runs DRC, LVS and extraction for the drawn blocks. `.ci/run` installs pytest, matplotlib and klayout and checks for the others.

## Run time

Clean-clone `.ci/run` timed under `time`, with `../shared` beside the clone, an empty HOME and nothing else running:

| commit | cores | wall | user CPU | system CPU |
|---|---|---|---|---|
| af13b19 | 8 (2.0 GHz Xeon) | 156.5 min (9389 s) | 1115.5 min | 4.9 min |
| 374bf50 | 8 (2.0 GHz Xeon) | 115.7 min (6942 s), SIGNOFF FAIL in signoff/erdoc.toml (below) | 847.6 min | 4.1 min |
| 7b4a780 | 8 (2.0 GHz Xeon) | 81.5 min (4890 s), SIGNOFF FAIL in signoff/erdoc.toml (below) | 582.1 min | 3.2 min |
| 65398b0 | 8 (2.0 GHz Xeon) | 91.1 min (5464 s) | 657.3 min | 3.7 min |
| any, restricted to 2 cores | 2 | not run | not run | not run |

The run of 374bf50 is the first with trapezoidal integration and a 40 ns maximum step in the trip-point searches and the supply-current bench, trapezoidal integration with KLU in the DAC bench, and the block configurations run beside signoff/erdoc.toml (`doc/notes.rst`, Run time). Every configuration but signoff/erdoc.toml ended SIGNOFF PASS; that one failed on one offset run (tt, sample 20) that stopped on "timestep too small", and every other row, run and planted fault passed. One ngspice run of about 5 minutes shared the cores with it for about 6 minutes. Commit 367a44d added xmu 0.4 to the trapezoidal rule against that stop, and c9c6f78 took it out again, because it moved the trip points at nominal by up to 1 uV. The clean-clone run of d7cd6f1, with the settings of 374bf50, stopped at the same run and was ended there. Commit 226dde5 put the offset bench back on gear and the 10 ns cap; no whole run of that was made. Commit 7b4a780 puts it on trapezoidal integration again, with the search pausing its transient once a window, and cuts the search: its first window is the first after the reset, and an 8 uV probe ends it after five windows where the centre and the probe hold the trip point, as they did on all 60 offset samples (`doc/notes.rst`, Run time). Its run failed only on the model bench, whose ngspice output was block-buffered and split a record; that is fixed in the commit after it. The clean-clone run of 65398b0, with that fix, passed every configuration in 91.1 minutes (5464 s) and 661.0 CPU minutes; the machine ran slower that hour than for the run of 7b4a780. The speed of this machine changes with the hour by up to about 1.4 times for the same deck, so the wall times of the table compare only roughly.

The threshold pair and the drawn DAC make every period of the whole comparator dearer. The decide deck at tt, 67 us with every analog block extracted, took 302 s in `signoff sim` on commit 678454b, alone on the machine, against 118 s for e1734d2; with KLU (below) the deck at ff_hot took 348 s alone on commit 481da3f. The clean-clone `.ci/run` of 3115e8e, with the DAC drawn as 623 separate transistors, did not finish within CI's 7200 s; the one of 678454b, with the DAC's 51 groups, ran about 265 s for each offset run on each of the 8 cores and was stopped in the offset row, as the whole run would have come near 105 minutes. signoff/erdoc.toml now has ngspice factor with KLU, which took 17% to 19% off a threshold or a supply run at tt (`doc/notes.rst`). The CI run of 991d0c3, the first with KLU, ended after 5493 s (91.6 minutes), failed on the noise analyses that KLU cannot run and one offset search, both since fixed (`doc/notes.rst`). The clean-clone run of 1bb4061 took 9228 s, but for most of it a second CI clone and datasheet runs shared the 8 cores, so that figure does not measure the design; the search's seventh window adds about an eighth to each trip-point run. The CI run of ca078c0, the threshold design, passed every configuration in 5994 s (99.9 minutes). The clean-clone `.ci/run` of 2b0288f, which also ran the window bench in signoff/erdoc.toml, was stopped at 6612 s with its three window runs still going: signoff starts the runs in the order of their rows, the window rows came last, and the whole would have passed CI's 7200 s (`doc/notes.rst`). With the window rows outside CI, the clean-clone `.ci/run` of 9e7d68f with `../shared` beside it passed in 5827 s (97.1 minutes) on the 8 cores with nothing else running: 593 s for the bias, core and DAC configurations, about 82 minutes for signoff/erdoc.toml, of which the offset row's 60 runs (200 s to 310 s each), the supply row's 15 (about 600 s), the threshold row's 15 (400 s to 610 s) and the model bench's runs (about 1,340 s a sample and 1,625 s without mismatch, each a chain of runs) are most, and 256 s for its faults. That is three times the 30 minutes aimed at. The clean-clone `.ci/run` of af13b19, whose design is that of 9e7d68f, passed every configuration in the time of the table above: its offset runs took 315 s to 439 s each and its supply runs 676 s to 798 s, against 200 s to 310 s and about 600 s in the run of 9e7d68f. That run is past CI's 7200 s, and its CPU time is nearly six times the 195 CPU minutes within which the whole run must stay to pass on 2 cores (signoff/pending, ci_cpu_minutes). A run without `../shared` has not been made on this design. The figures below are those of the runs before the threshold design.

One period of the whole comparator with every analog block extracted costs about 8.7 s of CPU at tt. This is the difference between the decide deck of the CI run of e1734d2 at tt run to 67 us and to 11 us (118.2 s and 20.6 s of user time for 11.2 periods), with the two runs alone on the 8 cores. The clean-clone `.ci/run` of commit e1734d2 took 27.3 minutes of wall time (1637 s) on 8 cores, with nothing else running, and 175 CPU minutes. Commit ee9ac0c, which changes only documents, plots and tools outside the rows, passed a clean-clone `.ci/run` without `../shared` in 22.8 minutes (1369 s, 138 CPU minutes) and with it in 24.6 minutes (1477 s, 146 CPU minutes), each with nothing else running and with the same values as e1734d2; without `../shared` signoff's lock check has nothing to compare and reads N/A. The run before e1734d2, of commit 2e110ac, took 21.9 minutes; it failed only its bias fault, whose build stopped at once (`doc/notes.rst`). The offset row's 60 runs of about 6 periods each and the supply_shift row's 15 runs of about 12 periods take most of the time, and the fault check of `signoff/erdoc.toml` took 108 s. The block configurations (DRC, LVS, extraction and their rows) take under two minutes together.

Earlier runs, recorded when they were made: 20.9 minutes for commit 43968e2 with the core alone drawn, 31.0 minutes for 10b8a80, and 50.6 and then 43.6 minutes before the trip-point search was cut to the five windows that its bracket needs and ngspice was kept from tightening its time-step control for the co-simulated sequencer (`doc/notes.rst`).
