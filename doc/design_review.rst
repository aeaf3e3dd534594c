Design review
=============

The plan was reviewed before any circuit existed, a second review followed the first circuit, and a third came before the core was drawn. The tables keep each finding, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from the clean-clone ``.ci/run`` of commit e4cda40, with the drawn core extracted and the other blocks as schematics, and name the bench, corner and samples.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With a plain A, B window the ripple is G·Vc/2. No G fitted both the swing at ss_cold and the latch term at ff_hot.
     - high
     - A, B, A window of 3.5, 7 and 3.5 ticks, so the ripple peaks at G·Vc/4.
     - Offset bench, 20 samples at each corner, prints Vc and the peak ripple of every sample. Largest ripple 84.5 mV at ss_cold sample 12 (Vc = 0.89 mV, G = 358), against the 0.3 V swing.
   * - 2
     - Charge shared by the gm output nodes at the demodulator swap leaves -Vc·Cp/C at the input, adding linearly to the leak residual.
     - high
     - A, B, A window, CMFB sensing the capacitor side, Cp at most 50 fF, Rout at least 10 MOhm.
     - Offset bench, all 60 samples. The offset before the latch follows Vc at -1.4 uV/mV (tt), -2.2 uV/mV (ss_cold) and -1.0 uV/mV (ff_hot), a least-squares fit over each corner's samples. The sample with the largest Vc at ss_cold (sample 12, Vc = 0.89 mV) has -2.28 uV before the latch. A 3-sigma Vc of 1.0 mV therefore leaves about 2 uV, inside the 5 uV budget. The core_nodes bench of ``signoff/core.toml`` measures 31.4 fF to 32.0 fF on each gm output node of the extracted core, and its gm_output_capacitance row holds them to 50 fF. The gm output resistance is 6.3 MOhm to 8.6 MOhm, below the 10 MOhm asked for (``doc/crossings.rst``), which the fit above already contains.
   * - 3
     - The gain budget assumed gm/Id of 30 to 32 /V, so G was overstated.
     - medium
     - gm/Id of 25 /V at 27 C and 21 /V at 85 C, A1 about 7.5, gm2 27 uS at 1.1 uA a device.
     - Offset bench prints G and A1 on every sample, and gm2 derived from them with the nominal 3 pF. G is 247 to 272 at tt, 358 to 397 at ss_cold and 185 to 201 at ff_hot. A1 is 7.8 to 8.2, 10.5 to 11.1 and 6.0 to 6.3. gm2 is 21.7 to 22.9 uS at tt. The gm block bench of ``make crossings`` measures gm2 directly: 27.1 uS at tt, 23.0 uS to 33.3 uS over the crossings. The model bench measures gm2 from two integrator ramps in a fixed phase with the nominal 3 pF: 25.3 uS at tt without mismatch, with A1 7.98 (run of 10b8a80).
   * - 4
     - The model agreement row ran at nominal, where any model trips near zero.
     - medium
     - The locked row takes 5 mismatch samples at typical.
     - Closed by the model_agreement row on 5 mismatch samples at tt. The transistor trip points of those samples lie between -1.5 uV and 0.5 uV, and the model differs from them by 0.02 uV to 1.47 uV (run of 10b8a80).
   * - 5
     - CI time of about 1,050 whole-circuit periods at up to 20 s a period.
     - medium
     - Trip search by bisection inside one transient (stop, alter, resume), and the cost of a period measured and recorded.
     - The cost of one period and the wall time of CI are recorded in the README.
   * - 6
     - The 15 nV/rtHz stretch noise row was missed at ff_hot with a 20 uA preamplifier and 2.5 kOhm switches.
     - low
     - Preamplifier at 30 uA, switches of 1.5 kOhm or less.
     - Met after the resize of the fourth review's N1. The noise_stretch row reads 11.9, 9.5 and 14.5 nV/rtHz at tt, ss_cold and ff_hot (noise bench, every analog block extracted, run of e1734d2). It read 17.6 nV/rtHz at ff_hot before (run of e4cda40).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An undefined reset state lets the first strobe after reset register a decision from a window that never ran, so TRIP can be wrongly high for one period.
     - medium
     - The reset state is defined for every output (phase A, int_reset high, strobe low, TRIP and DECISION low), and the tick counter resets to tick 1, so the first edge after release opens a complete window before the first strobe.
     - The sequencer testbench checks every output in reset and after release, and that the first strobe comes 14 ticks after the window opens. It runs in the sequencer bench behind the sequencer_reset row, whose run fails when any check of the testbench fails.
   * - R2
     - Half-tick gaps of the input chopper hold kT/C noise on the preamplifier gates for 1/28 of the window each, which roughly doubles the input noise. The static .noise estimate does not show it.
     - high
     - The sequencer makes one chop phase, and a break-before-make gate of standard cells makes chop_a and chop_b with a gap of 1.0 to 1.4 ns. The demodulator edges stay at ticks 5.5 and 12.5.
     - The decide bench prints both gaps in the whole circuit (1.03 ns to 1.38 ns over the corners, 0.84 ns to 1.64 ns over the crossings), and the rows chopper_gap_into_a and chopper_gap_into_b hold them between 0.5 ns and 5 ns. With a 1.4 ns gap the held noise is about 0.25 nV/rtHz at 85 C, which the README states beside the .noise estimate.
   * - R3
     - A model whose parameters are measured in the whole circuit agrees with the transistors by algebra, so a missing term such as chopper charge injection would pass.
     - medium
     - The model must take each block's parameters from block simulations on the same mismatch draw, without the integrator voltage at zero input or the trip search, and is compared with the input at which the transistor comparator's decision changes.
     - Built that way. The model bench takes A1, the offsets, gm2, tau, Cp and the latch offset from operating points and ramps of the blocks in ``benches/model/blocks.sp``, on the same draw as its transistor search, and agrees within 1.47 uV on 5 samples (run of 10b8a80). The model leaves out chopper charge injection. On four of the five samples the transistors' trip point lies 0.02 uV to 1.47 uV below the model's, and on the fifth 0.30 uV above it, against the 1 uV resolution of the search.

Cases of the third review
-------------------------

The first circuit and its benches were reviewed once more before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The step bench timed steps arriving at ticks 4 and 12 only. A step just after mid-window (tick 9) leaves that window's integral near zero, so it can be decided the old way and trips a period later, which the bench never showed.
     - medium
     - The step bench adds arrivals at ticks 9.25 and 9.75 in both polarities, and step.latency_us is the worst over all eight steps.
     - Step bench, step row at every corner: 7.27 us from the steps at tick 9.75, which trip a period later, against 12 us. The steps at tick 9.25 carry an equivalent of about -7 uV over the window and were decided at once (2.42 us at tt).
   * - S2
     - The cmfb bench built the common-mode loop from the four blocks one by one. Once the core is drawn it would not see the loop's own wiring.
     - low
     - The core brings the gm's CMO and sink-gate (SG) nodes out as two ports, which erdoc.sp joins. The cmfb bench opens the loop between these ports of erdoc_core itself.
     - cmfb bench, the cmfb_stability row at every corner: 88.1, 88.3 and 87.8 degrees at tt, ss_cold and ff_hot on the extracted core, against 87.9 degrees at tt with the loop built from the blocks.

Cases of the fourth review
--------------------------

Case D1 comes from a review of the landed comparator, and D2 from its datasheet. The other cases came out of the resize for the stretch noise row and of drawing the integrator, latch and bias. Figures come from the clean-clone ``.ci/run`` of commit e1734d2 unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - For a 2 mV threshold shift of the INP-side preamplifier pair the model's trip point moved 3.9 uV and the transistors' 9 uV (run of 10b8a80), so the model_drift figure did not describe the circuit. The model held the integrator voltage at the strobe's edge, while the latch samples the capacitors a few ns later and they still slew with the offset current of the last A phase.
     - medium
     - The latch delay is measured on the extracted latch (``benches/model/latch_delay.sp``, 3.97 ns at tt) and the model samples the capacitors that long after the strobe. The model bench prints both drifts from the same run and draw, and splits the transistors' drift at 3 ns before the strobe. The part before the strobe, about twice the model's leak and charge-sharing terms, is not explained.
     - Model bench without mismatch, every CI run: model -5.27 uV (-3.26 uV without the delay), transistors -8 uV, of which -3.71 uV before the strobe. The model_drift stretch row holds the model's figure to 20 uV.
   * - D2
     - Unequal source resistances turn the inputs' equal leakage and swap charge into an input voltage; N6's runs had equal ones.
     - medium
     - None. The datasheet limits its source-resistance note to equal resistances.
     - Not run by the project's benches.
   * - N1
     - The noise_stretch row read 17.6 nV/rtHz at ff_hot. By device, input-referred: preamplifier pair 9.64 nV/rtHz a device (channel and induced gate 8.2, 1/f 5.0), transconductor pair 5.28, sinks 3.71, chopper switches 3.49, rppd loads 8 x 1.49. The threshold DAC's auxiliary pair will add about 0.7 nV/rtHz.
     - low
     - Preamplifier pair of twice the area at 34 uA, transconductor at twice its current into twice the capacitance with the same gain, chopper switches twice as wide. Supply 49.1 uA against the 50 uA kept free for the DAC's 12 uA. The aim of 14 nV/rtHz at ff_hot is missed by 0.55 nV/rtHz (``doc/notes.rst``).
     - noise_stretch row: 11.9, 9.5, 14.5 nV/rtHz; supply_current row 48.8 uA to 49.2 uA.
   * - N2
     - Twice the transconductor current through a 60 um pair put 52.8 fF on each gm output node at ss_cold, over the 50 fF of the offset budget's charge-sharing term (core_nodes bench, extracted core, before the pair was narrowed).
     - medium
     - The pair is 45 um. With the plates now 6 pF, Cp/C is 0.73 %, against 1.05 % with 31.4 fF on 3 pF before.
     - gm_output_capacitance row: 43.4 fF to 43.7 fF.
   * - N3
     - The drawn integrator couples 26.8 fF between its plates, so each side acts as 6.08 pF for a differential signal and the gain G falls by 1.4%.
     - low
     - None. G stays inside its window (248 to 267 at tt, 185 to 197 at ff_hot, offset bench).
     - Offset bench, G of every sample.
   * - N4
     - The first complete drawing of the latch had a systematic offset of -157 uV at tt from wiring that was mirrored only near the devices, where Magic's coupling reaches several micrometres. Divided by G it is under 1 uV at the input, but a larger slip of the same kind would add to every sample's latch term.
     - low
     - Every net that the regeneration sees is mirrored over that range, and the crossings are twisted.
     - latch_offset row of ``signoff/latch.toml``: 16.6, 14.6 and 24.4 uV, limit 100 uV. A slip of 2 um more wire on out_p moved it from 26 uV to 130 uV at ff_hot (run of the block configuration on a temporary copy, not kept, with the bench's earlier 3 pF plates).
   * - N5
     - The VCM resistor drawn as 20 straight segments adds the contact resistance of 40 ends, about 2.8 kOhm, so VCM rises from 0.408 V to 0.415 V at tt.
     - low
     - None. The CMFB holds the plates at VCM, which stays inside the 0.25 V to 0.55 V range at every corner.
     - bias_tail bench of ``signoff/bias.toml`` prints VCM at every corner: 0.415 V, 0.445 V and 0.383 V.
   * - N6
     - The preamplifier pair of twice the gate area takes longer to recharge through the source resistance after each chopper swap. The gain to the window's end at 100 kOhm a side falls by 26 % (260.0 to 193.0), where it fell by 12 % with the earlier pair, and a threshold referred to the input (design review T6) rises by as much.
     - medium
     - None in this design. The trip point stays at -0.5 uV from 1 kOhm to 100 kOhm. The datasheet gives the gain against source resistance, and the threshold rows are to be judged at 1 kOhm a side, with the threshold's own curve in the datasheet.
     - Source-resistance curve of ``make datasheet-runs`` on commit e1734d2.
   * - N7
     - The fault check draws the patched copies of the project side by side. The kit's PCell library writes fixed file names into the temporary folder as it loads, so one KLayout run deleted a file that another was loading, and the bias fault's build failed (clean-clone ``.ci/run`` of 2e110ac).
     - medium
     - Each KLayout run of the Makefile has a temporary folder of its own under ``build/tmp/``.
     - The fault check of every CI run draws erdoc_core and the bias at once.


Cases of the threshold DAC
--------------------------

Cases T1 to T6 come from the review of the plan's threshold DAC and window mode (``design-review.md``). Cases T7 to T11 came out of building the DAC, and T12 to T14 out of building the window mode. Figures come from the clean-clone ``.ci/run`` of commit 1bb4061, with the DAC of 51 groups of eight units and bits 2 to 0 on taps of Rd (``doc/notes.rst``, Drawn DAC), unless a case names another run. Earlier runs, named where they are cited, had a DAC of 384 separate units.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A plain l = 2 um PMOS copy of VBP with its drain near 0.3 V carries 4 % to 6 % more current than its diode, and a bench reference scaled by the sheet resistance alone leaves out the rppd's temperature coefficient, so the threshold gain was off by 4 % to 6 % before mismatch. The IBIAS copies added about 1.7 % sigma.
     - high
     - The DAC's current groups are cascoded and fed from IBIAS through a mirror of their own, and the NMOS copy of the reference sink has its drain held at V(IBIAS) by a cascode biased from a replica of the sink. The reference sink and its copy are 512 um2 a half (T10). The threshold bench draws its reference current from a fixed voltage over a kit rppd resistor at the corner, 2 uA at tt, and the gain is judged between the end codes with the offset row holding code 0.
     - threshold_gain row at codes -128 and +127, every corner, 5 samples: 0.990 to 1.007 (tt), 0.984 to 1.004 (ss_cold) and 0.993 to 1.009 (ff_hot), limit 0.98 to 1.02.
   * - T2
     - A threshold term measured in a DAC deck of its own would draw other mismatch than the transistors, about 31 uV sigma at code -128 against the 10 uV agreement.
     - medium
     - ``benches/model/blocks.sp`` reads the preamplifier output at zero input with codes -128 and +127 in both phases on the same draw as the transistors, and each phase is referred to the input by its own gain.
     - model_threshold_agreement row, 5 samples at tt: 1.55 to 3.90 uV, limit 10 uV.
   * - T3
     - With codes registered only at tick 0.5, which reset skips, the first window after reset ignored the code (THRESHOLD_HIGH = +100 and +0.5 mV in made TRIP rise for one period).
     - medium
     - The sequencer loads the code at every falling clock edge while it is in reset and again where int_reset rises.
     - Sequencer testbenches: reset released with codes of +-100, +127 and -128 and the input inside and beyond the threshold, and code changes at seven points of a period. The planted RTL of the plan's loading rule failed them with 3 wrong trips and 74 unknown outputs (a copy, not kept).
   * - T4
     - A window_step limit of 17.5 us would pass a window mode that decides a period late (17.27 us). The worst correct latency, 12.27 us, is also above the specification's 12 us step limit.
     - medium
     - window_step is held to 12.5 us. The specification's step row stays judged with WINDOW = 0, and the datasheet prints the window mode's latency beside the 12 us limit.
     - window_step row at every corner, steps at ticks 4, 9.75 and 12 of periods of either threshold: 12.268 us at tt and 12.267 us at ss_cold and ff_hot, worst of both outputs over the 8 steps (``signoff sim signoff/erdoc.toml window`` at each corner on commit 4c9d829; the bench and rows now stand outside CI, in benches/window/window.toml, see signoff/pending). The sequencer testbench around the model times 48 window-mode steps at six ticks of either threshold's periods (worst 12.266 us, at tick 9.75 in a period of its own threshold) and checks that the worst lies above the single mode's 7.266 us. A sequencer copy that decided every window-mode step a period late would read about 17.3 us.
   * - T5
     - The DAC resistors' return node must sink about 4 uA at 0.3 V, and no node of the comparator can.
     - low
     - Every group always flows into one of the two Rd, so the 4.375 uA through the return resistor (66.8 kOhm) is constant and holds the common mode at 0.3 V at every code, from the groups' own current. The common mode follows IBIAS times the rppd sheet, like every level of the comparator: with a fixed 2 uA it was 25 mV and 28 mV off at ss_cold and ff_hot (DAC bench, schematic of the unit design, which had the same resistor and current ratios).
     - dac_common_mode row at every code and corner, with the bench reference from a voltage over rppd: 1.03 to 1.27 mV over tt, ss_cold and ff_hot, limit 20 mV (signoff run of signoff/dac.toml on the drawn group design).
   * - T6
     - The input recharges the pair's gate capacitance through the source resistance at each swap, while the DAC drives its pair through Rd alone, so a threshold referred to the input rises with the source resistance.
     - medium
     - None in the circuit. The threshold rows are judged at 1 kOhm a side.
     - Datasheet curve of the threshold's gain against source resistance, 1 kOhm to 100 kOhm a side (threshold_source bench at tt, commit 481da3f): 0.995, 0.996, 1.003, 1.022 and 1.109 at 1, 3, 10, 30 and 100 kOhm.
   * - T7
     - The threshold pair's current and the smaller loads cost 11 % of A1 and raised the noise at ff_hot to 15.89 nV/rtHz (core_noise bench, schematic core), over the 15 nV/rtHz of the stretch row.
     - medium
     - The loads keep the resistance they had for the input pair alone, so A1 holds and the preamplifier output common mode rises from 0.3 V to 0.34 V (0.32 V to 0.36 V over the corners). The wells of both pairs are on VDD, which lifts their sources and gives their drains room at ff_hot. The transconductor tail keeps 0.287 V at ss_cold against 0.12 V needed.
     - noise_stretch row: 12.36, 9.98 and 14.81 nV/rtHz (tt, ss_cold, ff_hot), and 12.35, 9.97 and 14.80 on the drawn core alone (core_noise). It read 14.55 nV/rtHz at ff_hot before the threshold pair (run of e1734d2).
   * - T8
     - The trip-point search set each input with ``alter`` as 0.3 V plus half the signal, and ``alter`` takes text of six digits, so inputs differed from those recorded by up to 0.5 uV a side.
     - low
     - Each input is the common mode plus a series source of half the signal, whose value alone is altered.
     - Offset, supply and threshold benches: the recorded inputs are those applied. Threshold bench at tt on the schematic before the fix ran its last step at the input of the one before.
   * - T9
     - A bracket of 16 uV around zero holds neither a threshold code's trip point nor an offset anywhere inside its 100 uV limit.
     - medium
     - The search centres on code * 10 uV and runs a probe 8 uV to the side where the centre's decision puts the trip point. Where the two decide apart, it bisects the 8 uV between them in three steps; where they decide alike, it predicts the integrator's zero crossing from the two and bisects 16 uV on each side of it in five steps, and fails when the five steps decide alike. The first bracket, 8 uV a side in four steps, failed at ff_hot on one of the 60 offset samples of the group DAC, whose share after the window's end reached 8.3 uV (``doc/notes.rst``).
     - Measurement tests (trip points 95 uV off zero are found, a latch term of 20 uV fails beyond the probe), and every offset, supply and threshold run.
   * - T10
     - The threshold gain spread 1.5 % to 2.2 % sigma over the corners (threshold bench, 5 samples a corner, DAC schematic): 0.966 to 1.026, five of 15 outside 2 %. The DAC copied IBIAS through a copy of the bias block's reference sink of 8 um2 and 16 um2 halves, about 1.7 % sigma each.
     - high
     - The reference sink, its VBP copy and the DAC's copy are eight times wider and longer. The remaining spread comes mostly from the ratio of the two preamplifier tails, one 16.95 um finger at l = 2 um against eight: the gain of the threshold pair against the input pair, read at zero input on 6 samples at tt, spread 8.01 to 8.16 (outside the project's benches, not kept).
     - threshold_gain row: 0.984 to 1.009 over the 15 samples, limit 0.98 to 1.02.
   * - T11
     - The threshold is not a straight line of the code: the transistors' trip point less code x 10 uV is 7.5, 0.6, 0.5, -0.1 and -6.3 uV at codes -128, -64, 0, +64 and +127 (tt, no mismatch), a compression of about 0.55 % at full scale. The model holds one threshold gain from the end codes, so at +-64 it lies 3.5 uV and 3.6 uV from the transistors, where model_threshold_agreement, judged at the end codes, does not look.
     - low
     - None yet. The error stays inside the 10 uV of the agreement row and inside one LSB of the code.
     - Datasheet curve of the trip point against the code (``code`` bench at five codes on commit 481da3f, and ``make codes``).
   * - T12
     - The two thresholds' debounce runs cannot be told apart at COUNT = 1, where an output follows every decision of its own threshold, so the whole-comparator window bench would pass a sequencer whose thresholds shared one run counter.
     - medium
     - The runs are kept apart in ``rtl/erdoc_seq.sv``, and the sequencer testbenches judge them at every COUNT from 0 to 7, with each threshold's windows on opposite sides so that a shared run would see alternating decisions.
     - Planted fault window_debounce_shared (one run counter for both thresholds): sequencer_bench reads 41,528 failed checks on the patched copy (both sequencer testbenches run by hand on the patch).
   * - T13
     - The codes and the mode have no asynchronous reset, because they must take the inputs in reset. After a reset asserted in a low window, dac_code keeps THRESHOLD_LOW until the next falling clock edge, at most half a tick, and a reset asserted on that edge races it in simulation.
     - low
     - None. int_reset is high from the moment of the reset, so no window integrates the stale code, and every falling edge in reset loads THRESHOLD_HIGH.
     - Sequencer testbench around the model: resets in window mode at ticks 1.4 and 3.1 and six other points of a period, clear of the falling edge.
   * - T14
     - In window mode DECISION alternates between the two thresholds, and no output tells which threshold a decision belongs to.
     - low
     - None in the logic. DECISION is documented as the latest decision of either threshold (README, Ports and Timing), and TRIP and TRIP_LOW are the window mode's outputs.
     - Sequencer testbenches check DECISION at every registered decision in both modes.

Cases of the simulation-cost and macro review
---------------------------------------------

Cases M1 to M5 come from the review of the plan's last section, simulation cost and the analog macro (``design-review.md``). The macro is not built: M3 to M5 stand open with it in ``signoff/pending`` (analog_macro).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - 240 CPU minutes is the 2-core break-even, not a budget: with the build, the block configurations' serial work and the tail of the last runs, a whole ``.ci/run`` needs 195 CPU minutes or less to finish in 120 minutes on 2 cores.
     - high
     - Open. The levers of M2 and block configurations run beside signoff/erdoc.toml brought the clean-clone run of 7b4a780 to 4890 s and 585.3 CPU minutes on 8 cores, far from 195 CPU minutes (``doc/notes.rst``, Run time).
     - README, Run time: wall and CPU minutes of each clean-clone run. No run restricted to 2 cores has been made. ``signoff/pending``, ci_cpu_minutes.
   * - M2
     - Settings alone reach less than half of the cut, and removing fixture devices before the comparator moves every later mismatch draw.
     - high
     - Built: trapezoidal integration and a 40 ns maximum step in every trip-point search (offset, supply, threshold, the model bench's and the datasheet's) and the supply-current bench, and trapezoidal integration with KLU in the DAC bench; the step, decide and window benches keep gear and the 10 ns cap. The search pauses its transient once a window, after which the offset run that had stopped on "timestep too small" ended; why the pauses mattered was not found. The search's first window is the first after the reset, and an 8 uV probe ends it after five windows where the centre and the probe hold the trip point. Not built: fewer extracted devices, the model bench's chains, the fixture's static pins.
     - ``doc/notes.rst``, Run time: the side-by-side CPU figures, and equivalence at nominal at every corner (integrator voltage at zero input within 0.1 uV at the input, trip points within 1 uV but where a window fell within 0.1 uV of the latch's balance), and on the 60 offset samples of the CI run of 7b4a780 against those of af13b19 (gear): 56 within 1 uV, four moved by 1.02 to 1.51 uV, a miss of the 1 uV.
   * - M3
     - Benches that build their own block netlists lose the extraction in the macro (cmfb loop, latch delay deck).
     - medium
     - Not built.
     - None yet (analog_macro).
   * - M4
     - IBIAS is a current mirror split across two blocks, and a VSS drop between their sinks moves the threshold gain, which no row sees with ideal rails.
     - medium
     - Not built.
     - None yet (analog_macro).
   * - M5
     - The planted faults and the model bench point at the block hierarchy, whose nets flattening renames.
     - low
     - Not built.
     - None yet (analog_macro).
