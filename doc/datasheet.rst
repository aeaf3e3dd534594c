ERDOC datasheet
===============

ERDOC is a chopper-stabilized threshold comparator on IHP SG13G2 (sg13_lv devices). It decides every 5 us whether its differential input is above a threshold that an 8-bit code sets in 10 uV steps (zero at code 0), and it is meant as the trip detector of a thermopile or bridge readout. The specification asks for a residual offset of 100 uV or less without trim and an input noise of 30 nV/rtHz or less, from 1.14 V to 1.26 V and -40 C to 85 C. This datasheet collects the figures of the project's runs. Each figure names its run and the netlist that it was simulated on. Only ``SIGNOFF PASS`` on the last line of ``signoff run`` is signed off. This file holds no verdict of its own.

Netlists
--------

The tables and curves name their netlist with these short names.

============================  ==========================================================================================
name                          what was simulated
============================  ==========================================================================================
circuit                       the whole comparator in ngspice: every analog block (erdoc_core, integrator, latch, bias
                              and dac) extracted from its layout by Magic with capacitance only; the kit's standard-cell
                              drivers from their SPICE schematics; the sequencer (``rtl/erdoc_seq.sv``) co-simulated in
                              Icarus through d_cosim
core bench                    the extracted erdoc_core with the integrator, latch and bias from their schematics
extracted core                the extracted erdoc_core alone, with its output nodes held
integrator bench              the extracted integrator, its reset driven through the comparator's buffer, loaded by the
                              latch's schematic
latch bench                   the extracted latch on two 6 pF kit capacitors, strobed through the comparator's buffer
bias bench                    the extracted bias, loaded by copies of the tails, cascodes and CMFB pairs that it drives
dac bench                     the extracted dac with the bias block's schematic, code bits through the comparator's
                              drivers, loaded by a threshold chopper and pair, reference current from a voltage over rppd
model                         ``model/erdoc_model.sv`` in Icarus, with parameters from block simulations of the circuit
model against circuit         the model's trip point against the circuit's trip point, on the same mismatch draw
model and RTL                 the model driven by ``rtl/erdoc_seq.sv`` in Icarus
RTL                           ``rtl/erdoc_seq.sv`` alone in Icarus
routed RTL                    the sequencer after the kit's stock OpenROAD flow (IHP platform), timed with a 5% derate
============================  ==========================================================================================

Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Mismatch samples are the fixed-seed draws of ``signoff/erdoc.toml``.

Ports
-----

==========  ==========  =========================================================================================
port        direction   description
==========  ==========  =========================================================================================
VDD, VSS    supply      analog supply, 1.14 V to 1.26 V, and ground
DVDD        supply      sequencer and driver supply, at the same voltage as VDD
INP, INN    input       sensor input, common mode 0.3 V
THRESHOLD   input       THRESHOLD_HIGH[7:0], two's complement threshold code: TRIP compares V(INP) - V(INN) with
                        code x 10 uV, -1.28 mV to +1.27 mV
THRESHOLD   input       THRESHOLD_LOW[7:0], two's complement low threshold code of the window mode: TRIP_LOW
                        compares V(INP) - V(INN) with code x 10 uV
WINDOW      input       1 for window mode, where the two thresholds take alternate periods, 0 for one threshold
IBIAS       input       2 uA reference current, sunk by a diode-connected NMOS
CLK         input       3.2 MHz clock
RST_N       input       asynchronous sequencer reset, active low
COUNT[2:0]  input       debounce count: TRIP changes after COUNT agreeing decisions in a row (0 acts as 1)
TRIP        output      1 once enough decisions say the input is above the high threshold, 0 once enough say the
                        opposite
TRIP_LOW    output      window mode: 1 once enough decisions of the low threshold say the input is below it, 0 once
                        enough say the opposite, 0 in single mode
DECISION    output      the latest registered decision, of either threshold: 1 when the input was above the threshold
                        of the window just decided
==========  ==========  =========================================================================================

Timing
------

A period is 16 ticks of the 3.2 MHz clock, 5 us. Half-tick events use the falling clock edge.

======  ==============================================================================
tick    event
======  ==============================================================================
0.0     strobe rises, and the latch decides on the window that has just closed
0.5     int_reset rises
1.0     strobe falls, the decision is registered, the debounce counter and TRIP update
2.0     int_reset falls, and the window opens in phase A
5.5     chop and demod rise (phase B)
12.5    chop and demod fall (phase A)
16.0    the window closes
======  ==============================================================================

The integration window is 14 ticks, 4.375 us, in the order A, B, A (3.5, 7 and 3.5 ticks). The chopper phases chop_a and chop_b are made from chop by a break-before-make gate of standard cells, with gaps of 1.04 ns to 1.43 ns over the corners (the chopper_gap rows below). In reset the sequencer holds phase A with int_reset high, strobe low, and TRIP and DECISION at 0. The first registered decision after the release follows a complete window. With COUNT = 1, an input step is decided within 7.27 us at every corner (the step row). A step that arrives just after mid-window leaves that window on the old side and trips one period later.

Window mode
-----------

With WINDOW = 1 the first window after reset uses THRESHOLD_HIGH and the windows then alternate between THRESHOLD_LOW and THRESHOLD_HIGH. WINDOW and THRESHOLD_LOW are loaded with THRESHOLD_HIGH, at every falling clock edge in reset and at tick 0.5, and apply from the next window. Each threshold's decisions are debounced on their own with COUNT: TRIP is set by COUNT agreeing decisions above THRESHOLD_HIGH and TRIP_LOW by COUNT agreeing decisions below THRESHOLD_LOW. Each output therefore moves one period in two at most, and the window mode is one period slower than the single mode.

=====================================================  ==========  ==========================================
figure                                                 value       run
=====================================================  ==========  ==========================================
specification's step limit, judged with WINDOW = 0     12 us       step row
step latency, WINDOW = 0, COUNT = 1, worst             7.27 us     step row, every corner
step latency, WINDOW = 1, COUNT = 1, worst             12.27 us    window_step row, every corner
window_step limit                                      12.5 us     project row
=====================================================  ==========  ==========================================

The window_step figure is the worst over the three corners (12.268 us at tt, 12.267 us at ss_cold and ff_hot) of ``signoff sim signoff/erdoc.toml window --corner C`` on commit 4c9d829, the three runs together with nothing else on the 8 cores; the same runs count 0 wrong or missing TRIP and TRIP_LOW outputs in window_function at each corner. The window rows are not run by CI, because their runs took the whole CI run past its time; they stand open in signoff/pending, and ``make window-rows`` runs the same deck from benches/window/window.toml.

The window mode's worst latency is above the specification's 12 us step limit, which holds for the single mode only. The slowest step arrives just after mid-window in a period of its own threshold: that window stays on the old side, the next period belongs to the other threshold, and the step is decided after the window that follows, 39.25 ticks after a step at tick 9.75.

When WINDOW is cleared while the comparator runs, the decision of the first single-mode window clears TRIP_LOW, one period after the load. TRIP keeps its value and its run of agreeing decisions across every change of mode. A THRESHOLD_LOW above THRESHOLD_HIGH is allowed, and an input between the two then sets both outputs.

Threshold
---------

The threshold enters through a second input pair of the preamplifier, an eighth of the first at the same current density and length, whose output current subtracts from the first's in the shared loads. A current-steering DAC drives its gates through a chopper of its own on the same phases as the input chopper, so the threshold is chopped exactly as the input is and the DAC's own offset and 1/f noise are chopped away with the preamplifier's. The DAC steers groups of eight copies of IBIAS/128 into one of two 2.55 kOhm rppd resistors, every group always into one side, so the outputs' common mode stays at 0.3 V at every code. Bits 7 to 3 are 16 to 1 groups at the top of the resistors, and bits 2 to 0 are one group each on taps at 1/2, 1/4 and 1/8 of them. A code step moves the DAC output by 80 uV and the trip point by 10 uV.

The sequencer loads THRESHOLD_HIGH into dac_code at every falling clock edge while it is in reset, and again at tick 0.5 of every period, where int_reset rises. A new code therefore takes effect from the next rise of int_reset and never changes inside a window, and the first window after reset already uses the code. The DAC settles within the 1.5 ticks (469 ns) before the window opens. dac_code is unknown from power-up until the first falling clock edge, so the clock must run during reset.

=============  ===========================================  ======================
bit            drives                                       weight at the input
=============  ===========================================  ======================
dac_code[7]    DAC D7, MSB and sign                         -1.28 mV
dac_code[6]    D6                                           +640 uV
dac_code[5]    D5                                           +320 uV
dac_code[4]    D4                                           +160 uV
dac_code[3]    D3                                           +80 uV
dac_code[2]    D2                                           +40 uV
dac_code[1]    D1                                           +20 uV
dac_code[0]    D0, LSB                                      +10 uV
=============  ===========================================  ======================

The threshold's gain follows the DAC's unit current times the rppd sheet resistance of its resistors. A readout chip makes IBIAS as a bandgap voltage over an rppd resistor, where both cancel, so the threshold rows draw the reference current from a fixed voltage over a kit rppd resistor at the corner, 2 uA at tt. With a fixed 2 uA the threshold and the DAC's common mode move with the sheet resistance, by up to 10 % at the resistor corners. The threshold is judged with 1 kOhm on each input. A larger source resistance lowers the gain from the input but not that from the DAC, so the threshold referred to the input rises with it (Curves).

Rows of the specification
-------------------------

Every ``[[spec]]`` row of the configurations in ``signoff/``, with its limit, is listed in the table. The minimum and maximum are taken over all corners and mismatch samples that the row runs. The typical value is the value at tt, or the median of the tt samples where the row runs samples. Offset and supply shift are magnitudes, each known to 1 uV: a trip point is printed as the middle of its last 1 uV step. In that run every configuration ends ``SIGNOFF PASS``, and every row is met, the stretch rows too. Stretch rows gate nothing.

.. begin table, generated by scripts/datasheet_table.py (make datasheet-table); do not edit by hand

Made from the spec/values.csv of the clean-clone .ci/run of 9e7d68f (5827 s, ../shared beside it).

==========================  ============  =======  ======  ======  =======  =========================================  =====================
row                         limit         min      typ     max     unit     values                                     netlist
==========================  ============  =======  ======  ======  =======  =========================================  =====================
noise                       30 max        9.983    12.36   14.81   nV/rtHz  3 at tt, ss_cold, ff_hot                   circuit
offset                      100 max       0.1121   2.156   6.782   uV       20 samples at each of tt, ss_cold, ff_hot  circuit
step                        12 max        7.267    7.268   7.268   us       3 at tt, ss_cold, ff_hot                   circuit
supply_shift                20 max        0.01366  0.1305  1.118   uV       5 samples at each of tt, ss_cold, ff_hot   circuit
supply_current              90 max        57.55    57.65   57.65   uA       3 at tt, ss_cold, ff_hot                   circuit
model_agreement             10 max        0.7866   1.164   3.105   uV       5 samples at tt                            model against circuit
function_typical            0 max         0        0       0       count    1 at tt                                    circuit
function                    0 max         0        0       0       count    3 at tt, ss_cold, ff_hot                   circuit
cmfb_stability              60 min        86.69    87.07   87.14   deg      3 at tt, ss_cold, ff_hot                   circuit
sequencer_bench             0 max         0        0       0       count    1 run, no analog corner                    model and RTL
sequencer_reset             0 max         0        0       0       count    1 run, no analog corner                    RTL
flow_slack_slow             0 min         0.3207   0.3207  0.3207  ns       1 run, no analog corner                    routed RTL
flow_slack_fast             0 min         0.1145   0.1145  0.1145  ns       1 run, no analog corner                    routed RTL
flow_violations             0 max         0        0       0       count    1 run, no analog corner                    routed RTL
offset_stretch (stretch)    30 max        0.1121   2.156   6.782   uV       20 samples at each of tt, ss_cold, ff_hot  circuit
noise_stretch (stretch)     15 max        9.983    12.36   14.81   nV/rtHz  3 at tt, ss_cold, ff_hot                   circuit
model_statistics (stretch)  33 max        1.861    1.861   1.861   uV       1 at tt                                    model
model_drift (stretch)       20 max        4.893    4.893   4.893   uV       1 at tt                                    model
chopper_gap_into_b          0.5 to 5      1.036    1.157   1.325   ns       3 at tt, ss_cold, ff_hot                   circuit
chopper_gap_into_a          0.5 to 5      1.114    1.252   1.437   ns       3 at tt, ss_cold, ff_hot                   circuit
threshold_gain              0.98 to 1.02  0.9836   0.9947  1.009   ratio    5 samples at each of tt, ss_cold, ff_hot   circuit
model_threshold_agreement   10 max        1.17     1.51    3.529   uV       5 samples at tt                            model against circuit
core_noise                  30 max        9.967    12.35   14.8    nV/rtHz  3 at tt, ss_cold, ff_hot                   core bench
gm_output_capacitance       50 max        43.53    43.58   43.93   fF       3 at tt, ss_cold, ff_hot                   extracted core
reset_residual              600 max       0.1865   0.215   0.2497  uV       3 at tt, ss_cold, ff_hot                   integrator bench
latch_offset                100 max       14.65    16.6    24.41   uV       3 at tt, ss_cold, ff_hot                   latch bench
preamp_tail_current         32.2 to 35.6  33.17    33.28   33.3    uA       3 at tt, ss_cold, ff_hot                   bias bench
dac_dnl                     0.5 max       0.05759  0.139   0.3511  LSB      5 samples at tt                            dac bench
dac_common_mode             20 max        1.026    1.127   1.268   mV       3 at tt, ss_cold, ff_hot                   dac bench
==========================  ============  =======  ======  ======  =======  =========================================  =====================

.. end table

The supply_current row is held at 1.2 V and 27 C, so its corners differ only in process and passives. The standard-cell drivers take a further 0.10 uA to 0.15 uA from DVDD (idd bench). The co-simulated sequencer draws no current in ngspice. The routed sequencer draws 9.4 uW at 3.2 MHz in window mode, about 7.9 uA at 1.2 V. This figure is from the flow bench's power report at the typical Liberty corner (``flow/run.sh`` on the window-mode sequencer), with switching activity set by hand in ``flow/report.tcl``, where dac_code changes every period.

The noise row is the .noise estimate of the static path in phase A at 200 kHz, the chopping frequency, through 1 kOhm on each input with the resistors' own noise off, so it is the comparator's own. The chopper's break-before-make gap holds the preamplifier gates on their sampled kT/C noise for about 1.4 ns at each swap. This adds about 0.25 nV/rtHz, which .noise does not see (README, Results).

Curves
------

The DNL curve comes from ``signoff sim signoff/dac.toml dac --corner tt --samples 5`` on commit 1bb4061 (the DAC of 51 groups with taps, extracted), and the transfer curve from the model bench of the same commit. The integrator waveform, the noise density, the supply current and the source-resistance curves come from ``make datasheet-runs`` on commit e1734d2, before the threshold pair and the DAC were added, and were not run again on this design; the trip-point histogram is of the same commit's CI run. The curves of the trip point against the code and of the threshold's gain against source resistance come from the datasheet benches of commit 481da3f, every block extracted. All are drawn by ``make plots`` (``scripts/datasheet_plots.py``). The circuit is the netlist of every curve except the transfer curve.

Integrator voltage over one period
    At +200 uV and -200 uV, tt, nominal (no mismatch), through 1 kOhm on each input. The differential capacitor voltage is 52.01 mV at the window's end at +200 uV and -52.01 mV at -200 uV, so the gain to the window's end is 260.0.

    .. image:: datasheet_wave.png

Trip point over the mismatch samples
    The signed trip point of each of the 20 samples at each corner, from the offset row of the clean-clone ``.ci/run`` of e1734d2, circuit. The values are known to 1 uV, so the bins run between whole uV. The trip points lie from -3.5 uV to 4.5 uV at tt (standard deviation 2.1 uV), -2.5 uV to 4.5 uV at ss_cold (1.6 uV) and -6.5 uV to 8.5 uV at ff_hot (3.7 uV), each read from the sample's post.log.

    .. image:: datasheet_offset.png

Noise density against frequency
    The .noise estimate of the static path in phase A (not chopped), through 1 kOhm on each input with the resistors' own noise off, at the three corners. At 1 kHz it is 69.0, 60.1 and 75.6 nV/rtHz (tt, ss_cold, ff_hot), and at 200 kHz 11.90, 9.46 and 14.55 nV/rtHz. The chopper moves the input to 200 kHz, so the comparator sees the flat part of the curve. The 1/f part below it becomes ripple that cancels over the window.

    .. image:: datasheet_noise.png

Supply current against supply
    The analog supply current at 27 C over 1.14 V to 1.26 V at the three process corners: 48.45 uA to 49.44 uA.

    .. image:: datasheet_idd.png

Trip point and gain against source resistance
    The trip point and the gain to the window's end at tt, nominal, with 1 kOhm to 100 kOhm in series with each input, the same on both (a thermopile's range). The trip point is -0.5 uV at every source resistance, known to 1 uV. The gain falls from 260.0 at 1 kOhm to 254.5 at 10 kOhm, 241.8 at 30 kOhm and 193.0 at 100 kOhm. The preamplifier gain A1 that the same runs read at the end of each window stays within 4 % (8.32 to 8.03), so the loss comes from the time the source resistance takes to recharge the pair's gates after each chopper swap. The pair's gate area was doubled for noise, and the fall at 100 kOhm went from 12 % (earlier pair, commit 837c5ea) to 26 %. The source resistors add their own thermal noise, 4kTR for the two in series: at 27 C, 2 x 6.3 kOhm give 14.5 nV/rtHz, more than the comparator's own 11.9 nV/rtHz at tt.

    .. image:: datasheet_source.png

Transfer curve of the model
    The share of windows decided high at 41 input levels, 1 uV apart, around the model's trip point, 1,000 windows a level with the model's noise on. The parameters come from the model bench at tt without mismatch (``signoff sim signoff/erdoc.toml model --corner tt`` on commit 1bb4061, its nominal run), and the model then ran in Icarus with the arguments of ``make transfer`` and seed 1. The curve is too long a record for the circuit. Half the windows decide high at -0.15 uV, against the model's noise-free trip point of 0.19 uV. Half the span from 15.9 % to 84.1 % high is 4.59 uV. The per-window noise that the model draws is 13.63 nV/rtHz / sqrt(2 x 4.375 us) = 4.61 uV. Its density is the comparator's 12.36 nV/rtHz and the 5.76 nV/rtHz of the two 1 kOhm source resistors of the model bench, in quadrature. The latch noise is not in the model (see Model).

    .. image:: datasheet_transfer.png

Window mode of the model
    The share of noisy periods with TRIP high around the high threshold and with TRIP_LOW high around the low one, with WINDOW = 1, codes +20 and -20 (+200 uV and -200 uV) and COUNT = 1: 41 input levels 1 uV apart around each threshold, 1,000 periods a level. The parameters come from the model bench's run without mismatch at tt in the clean-clone ``.ci/run`` of 9e7d68f, and the model ran in Icarus with the arguments of ``make window-transfer`` and seed 1 (``scripts/model_window.py``). TRIP is high in half the periods at 199.11 uV and TRIP_LOW at -198.75 uV, with half the span from 15.9 % to 84.1 % of 4.87 uV and 4.46 uV. Neither output was high in any period around the other output's threshold. This is the model only; the window mode's circuit figures are the window rows.

    .. image:: datasheet_window.png

DNL of the DAC
    The DAC bench on its five mismatch samples at tt (``signoff sim signoff/dac.toml dac --corner tt --samples 5`` on commit 1bb4061), extracted DAC, against the end-point line of each sample. The worst step is the major carry from code -1 to 0, where every bit changes: -0.35 to +0.10 LSB over the samples. Elsewhere the steps stay within 0.14 LSB, the largest at the carries into bit 6. Without mismatch every step is within 0.005 LSB, and the end-point LSB is 80.07 uV at the DAC outputs, 0.09 % above the nominal 80 uV.

    .. image:: datasheet_dnl.png

Trip point against the code
    The trip point less code x 10 uV at tt without mismatch, the reference current from a voltage over rppd as in the threshold bench. Transistors (``code`` bench of ``benches/datasheet/datasheet.toml``, every block extracted, commit 481da3f): 7.5, 0.6, 0.5, -0.1 and -6.3 uV at codes -128, -64, 0, +64 and +127. Model (``scripts/model_codes.py`` on the nominal model bench run of 1bb4061, the arguments of ``make codes``): a straight line from 8.0 uV at -128 to -7.4 uV at +127. The transistors' error is odd in the code and bows: it stays within 0.6 uV out to +-64 codes and grows to about 7 uV at the end codes, a compression of about 0.55 % at full scale, where the threshold pair carries the largest signal. The model holds one threshold gain from the end codes, so it meets the transistors within 1.1 uV at the ends and lies 3.5 uV and 3.6 uV from them at -64 and +64.

    .. image:: datasheet_threshold.png

Threshold gain against source resistance
    The threshold's gain between the end codes, (trip(+127) - trip(-128)) / 2.55 mV, and the gain from the input to the window's end relative to its 1 kOhm value, at tt without mismatch, with 1 kOhm to 100 kOhm in series with each input, the same on both (``threshold_source`` bench of ``benches/datasheet/datasheet.toml``, search of 64 uV a side in seven steps, every block extracted, commit 481da3f). The threshold gain is 0.995, 0.996, 1.003, 1.022 and 1.109 at 1, 3, 10, 30 and 100 kOhm, while the gain from the input falls to 0.98, 0.94 and 0.84 of its 1 kOhm value (267.7) at 10, 30 and 100 kOhm. A threshold referred to the input rises with the source resistance because the input recharges the pair's gates through it at each swap, while the DAC drives its pair through its own 2.56 kOhm alone. Up to 10 kOhm a side the threshold stays within 0.3 % of its 1 kOhm gain; the threshold rows are judged at 1 kOhm.

    .. image:: datasheet_threshold_source.png

Layouts of the drawn blocks
    erdoc_core (104.9 um by 103.5 um, 10848 um2), the integrator (133.5 um by 74.3 um, 9923 um2), the latch (21.0 um by 51.2 um, 1076 um2) and the bias (45.5 um by 21.9 um, 997 um2), each drawn by its script in ``layout/`` and pictured by ``make picture``. The areas are signoff's, from the clean-clone ``.ci/run`` of e1734d2. The README's Layout section gives the matching of each block.

    .. image:: erdoc_core_layout.png
    .. image:: integrator_layout.png
    .. image:: latch_layout.png
    .. image:: bias_layout.png

Model
-----

``model/erdoc_model.sv`` is a real-number model driven by the sequencer's outputs. It holds the input as the chopper samples it and models the chopped preamplifier (A1 and its offset), the transconductor (gm2 and its offset), the integrating capacitors with the leak of the gm output resistance, and the charge that the gm output nodes carry across each demodulator swap. It also holds the latch offset at the capacitors and a seeded noise draw each window from the .noise density. The model bench (``scripts/erdoc_model_bench.py``) takes every parameter from block simulations of the circuit on the same mismatch draw. It never uses the integrator voltage at zero input or the trip search.

The latch delay is the time from the strobe's edge at the latch's buffer to the instant at which the latch samples the capacitors, which go on integrating until then. ``benches/model/latch_delay.sp`` measures it on the latch alone: plate ramps through 1 kOhm, rising and falling, cross zero 0.5 ns later at each strobe, and the decision turns where the crossing passes that instant.

The parameters at tt without mismatch, from the model bench of the clean-clone ``.ci/run`` of e1734d2:

=========================================  ==============  ============================================================
parameter                                  value           from
=========================================  ==============  ============================================================
preamplifier gain A1                       8.33            operating points in phase A and B at 0 and +-1 mV
transconductor gm2                         47.9 uS         two integrator ramps at +-0.8 mV, nominal 6 pF
chopped offset Vc                          -0.008 uV       the same ramps
integrator leak tau                        25.5 us         the same ramps
charge-sharing capacitance Cp              57.5 fF         the step of each ramp at its demodulator swap
latch offset, at the capacitors            0.008 mV        a slow ramp under strobes every 200 ns
latch delay                                3.97 ns         plate ramps swept past the strobe, 0.64 ns steps
input noise density                        13.2 nV/rtHz    .noise at zero input, with the noise of 1 kOhm on each input
gain to the window's end                   262.8           the model (the circuit: 256.9)
trip point                                 0.03 uV         the model (the circuit: 0.5 uV, known to 1 uV)
=========================================  ==============  ============================================================

On the five mismatch samples of the model_agreement row, from the same run:

======  ======  ========  ========  ===============  ===========  ==================  ======================  ==========
sample  A1      gm2 (uS)  Vc (mV)   latch (mV)       delay (ns)   model trip (uV)     circuit trip (uV)       difference
======  ======  ========  ========  ===============  ===========  ==================  ======================  ==========
1       8.42    48.20     -0.249    0.347            3.73         1.95                2.5                     0.55
2       8.18    47.10     -0.136    0.364            3.98         1.78                2.5                     0.72
3       8.36    47.97     -0.055    -0.466           3.97         -1.62               -1.5                    0.12
4       8.37    48.02     0.268     -0.060           3.72         -0.91               -0.5                    0.41
5       8.31    47.79     0.065     0.061            3.98         0.06                0.5                     0.44
======  ======  ========  ========  ===============  ===========  ==================  ======================  ==========

The circuit's trip points are known to 1 uV, so differences of up to 0.5 uV are inside its resolution. The latch delay deck draws the latch's mismatch on its own devices, not on the comparator's draw, and its 0.64 ns steps make the delays of the samples differ by about that much. Without mismatch the bench gives the trip sigma from the input pairs' threshold matching (the kit's coefficient and the pair areas in ``spice/``), 1.95 uV (model_statistics). For a 2 mV threshold shift of the INP-side preamplifier pair, a 2 mV source at the gates of that side's 24 units in the extracted core, the model's trip point moves by 5.27 uV (model_drift) and the circuit's by 8 uV (1 uV resolution), of which 3.71 uV come before the strobe. Without the latch delay the model moves by 3.26 uV. The README's Model section gives the analysis.

Limits of the model, as it stands:

- The latch noise parameter is 0. ngspice has no device noise in a transient, and the bench does not measure the latch's noise. A hand estimate puts it at about 60 uV rms at the capacitors, from the integration phase alone: 4kT·gamma/(gm·T) for the latch's input pair in weak inversion, about 7 uA a side for about 15 ns of integration. Those two figures were read from a transient of the latch alone at tt, run outside the project's benches and not committed. Referred through the gain of 260, that is about 0.2 uV at the input, under 0.1 % of the 4.47 uV window noise in quadrature.
- The chop level of the block deck (``benches/model/blocks.sp``) is written for 1.2 V. The model bench runs at tt only, as its rows do.
- The model runs the sequencer's timing as Icarus runs ``rtl/erdoc_seq.sv``. Its latency is that of the RTL, not of the routed netlist.
- With a chopped offset the model's integrator voltage before the strobe moves about half as much as the circuit's: for the 2 mV shift above, -1.7 uV against -3.71 uV 3 ns before the strobe. The term behind it was not found. On the mismatch samples, whose chopped offsets are under 0.3 mV, it stays under 0.3 uV.

Application notes
-----------------

- Source resistance: up to 100 kOhm, the same on both inputs, leaves the trip point within one 1 uV step of its 1 kOhm value at tt, and the gain falls by 26 % (Curves). Both inputs draw the same small current (gate leakage of the input pair and of the input chopper's switches, and the charge of each swap), which grows with temperature and at the fast corner, so unequal source resistances move the trip point. The project's runs do not cover that case. The source's own thermal noise adds to the input noise and widens the transfer curve.
- Debounce: COUNT sets how many agreeing decisions move TRIP. Each added count adds one 5 us period to the latency, two in window mode, where each threshold decides every other period, and a wrong trip from noise then needs COUNT wrong decisions of that threshold in a row.
- Near the threshold a single decision follows the transfer curve: an input one sigma, about 4.6 uV, above the trip point is decided high in about 84 % of windows (model, tt, transfer curve).
- Supply: VDD and DVDD are specified together from 1.14 V to 1.26 V. The trip point moves by at most 1 uV over that range (supply_shift).
