Design notes
============

Each entry is a failure met while the circuit, its benches and the drawn blocks were built, with its cause and the fix.
Figures name the bench and corner that showed them. Block benches (bias, gm, latch, demodulator and noise benches of one block) were run while each block was designed and are not kept in the project. The offset, noise, supply and decide benches are those in benches/, run through signoff.

Bias
----

VCM came out at 0.206 V (bias bench, tt).
  The rppd length had been halved in the hand calculation, so the resistor was 100 kOhm.
  The resistor is now 384 um long, and VCM is 0.408 V at tt.

Transconductor
--------------

Output resistance at 0.25 V was 7.9 MOhm (gm bench, tt).
  The sink drain sat at 0.19 V, so the cascode dropped out of saturation at the bottom of the range.
  The triode device that sets VCN was widened from 1 um to 2 um, which puts the sink drain at 0.13 V and the output resistance at 12.2 MOhm.

The input pair lost saturation at ff_hot (gm bench).
  With its body tied to its source, the pair's source sat at only 0.52 V, so the output resistance at 0.4 V fell to about 1 MOhm and the drain current reversed at 0.55 V.
  The pair now sits in a well tied to VDD. The body effect lifts its source by about 80 mV, and with l = 2.5 um the output resistance is 12 MOhm at 0.4 V.

gm2 was 30.8 uS with a 60 um pair (gm bench, tt), which put G near 348.
  The pair width was halved to 30 um, which gives 27.0 uS and cuts the output node from 43 fF to 27 fF.

Preamplifier
------------

Noise at 200 kHz was 18.6 nV/rtHz at ff_hot with a 200 um by 0.3 um pair (block noise bench).
  The pair's 1/f noise still counted at the chopping frequency.
  The pair is now 240 um by 0.5 um, which gives 17.0 nV/rtHz at ff_hot.

Stretch noise row
-----------------

The noise_stretch row read 17.64 nV/rtHz at ff_hot against 15 (noise bench, extracted core, clean-clone run of 837c5ea).
  A breakdown of the .noise run by device (ngspice ``noise`` with one point a summary, input-referred, run outside the project's benches and not committed) gave, at ff_hot: each preamplifier pair device 9.64 nV/rtHz (channel 6.9, induced gate 4.5, 1/f 5.0), each transconductor pair device 5.28, each transconductor sink 3.71, each input chopper NMOS switch 3.49 and each rppd load segment 1.49. Nothing outside the core added more than 0.05.
  The channel and induced gate terms of the pair did not move when the pair was made wider, so the pair already runs near its largest gm/Id, and only its current lowers them. The 1/f term falls with the pair's area, and the transconductor's share falls as its gm grows against a capacitance that grows with it.
  Attempt 1: the pair is 480 um by 0.5 um (twice the area), the preamplifier runs 34 uA (tail 135.6 um, loads 34.1 um a segment for the same 0.3 V output), the transconductor runs 2.2 uA a device with a 45 um pair, 12 um sinks, 8 um cascodes and 6 pF plates, so its gain to the window's end stays the same, and the chopper switches are 3.6 um. The noise bench reads 11.90, 9.46 and 14.55 nV/rtHz at tt, ss_cold and ff_hot (clean-clone ``.ci/run`` of commit e1734d2, every analog block extracted), so the row is met at every corner. The supply current is 49.1 uA (idd bench, tt).
  The aim of 14 nV/rtHz at ff_hot is missed by 0.55 nV/rtHz. The pair's channel and induced gate terms are 117 of the 212 nV2/Hz left, and they fall only with the pair's current. Schematic runs of the noise bench (run outside the project's benches, not committed) give 14.32 nV/rtHz with the preamplifier at 35 uA, which takes the supply current above 50 uA, 14.27 with a 600 um by 0.7 um pair, whose gate capacitance lowers the gain from a high source resistance, and 14.10 with 35 uA and a transconductor at 2.6 uA a device (51 uA in all).

Latch
-----

Decisions of 0.1 mV were inverted at 0.25 V input common mode (latch bench, every corner).
  The first version hung a NOR SR latch directly on the StrongARM outputs, whose gate capacitance depended on the stored state. That load difference outweighed 0.1 mV.
  Inverters now buffer both outputs into a NAND SR latch, so each regenerating node sees the same load whatever the latch holds.

The latch offset sigma was 3.96 mV at tt and 7.17 mV at ff_hot over 20 samples (latch offset bench), against 2.5 mV. In the whole comparator the latch term reached 74 uV at ff_hot (offset bench, 20 samples).
  A 6 um tail at minimum length held the tail node within 0.1 V of VDD, so the input pair ran in strong inversion with a gain of only 3 to 5 before regeneration. The reset devices, the cross-coupled pairs and the output inverters were then barely divided down. At ff_hot the higher overdrive lowered that gain further, which doubled the offset.
  The tail is now a 1 um by 1 um current limiter, so the 40 um2 input pair works near weak inversion with a gain of 6.4 to 10.5. The resets, cross-coupled devices and output inverters were enlarged, and three long-channel inverters turn the tail on about 0.5 ns after the resets release. The sigma is now 0.68 mV at tt and 0.76 mV at ff_hot over 20 samples, and 0.45 mV at ss_cold over 10. Resolution of 0.1 mV takes 16 ns to 24 ns, within the 250 ns before the decision is registered.

Mismatch samples of the latch stopped with "timestep too small" at the strobe buffer (latch offset bench).
  The bench drove the strobe buffer with 0.2 ns edges. With 1 ns edges, as the sequencer's bridge gives, every sample runs.

The drawn latch had a systematic offset of -157 uV at tt (latch_offset bench, extracted latch, no mismatch), against 100 uV for the block.
  Magic's sideways coupling reaches several micrometres, so a wire that ran 3.5 um from the input channel on one side only took 14 aF less substrate capacitance than its mirror twin. At tt and 0.25 V the offset moves by about -1.1 mV per fF of load on diff_p, -0.5 mV/fF on out_p, and about -4 mV/fF of tail_gate or strobe_b coupling into out_p.
  The strobe_b track was moved, the output crossing twisted, the tail device centred, the lower row's drain crossing moved out of the row, and the tail_gate route turned low in the logic band. The offset is 16.6, 14.6 and 24.4 uV at tt, ss_cold and ff_hot.

The latch bench found no operating point at ss_cold while the pair dummies shared the pair's diffusion with every terminal on the tail.
  The tail is a high-impedance node, and gmin and source stepping could not bring it up. Dummies with their gates on VDD would have been counted by LVS, which drops only fully shorted devices.
  The dummies now stand in their own diffusion, 0.3 um away, with every terminal on VDD.

The latch bench stopped with "timestep too small" at ff_hot just after a decision.
  The kit's cap_cmim holds a 55 mOhm series resistance, and the plate node stalled the step. A 2 ns step limit did not help.
  ``signoff/latch.toml`` runs with trtol=1, which let every corner and the slip run through with the same figures.

Demodulator
-----------

The switch resistance at 0.55 V and ss_cold was 268 kOhm with 0.3 um PMOS switches.
  The PMOS switches were widened to 1.5 um, which brings it to 99 kOhm and adds 3.8 fF to each gm output node. The time constant with the node capacitance is still only a few ns, so the current-mode path is unaffected.

Sequencer and drivers
---------------------

Yosys merged the chop and demod registers into one flop.
  Both registers have the same logic. They now stand in separate always_ff blocks, each marked keep, so the two outputs keep their own flops.

Icarus 13 reports any concatenation as unknown inside $isunknown.
  The testbench gathers the outputs into one vector before it tests them.

A cross-coupled break-before-make gate of standard cells left the operating point unsolved at ss_cold.
  The chopper phases now come from an open-loop delay chain of three dlygate4sd3 cells and two NOR gates. The gap is 1.0 ns to 1.4 ns over the corners.

Icarus 13 reads a garbled real plusarg as 0 (a short probe of ``$value$plusargs``, not kept).
  ``$value$plusargs`` with ``%f`` prints a warning and returns true with 0.0 for text that is no number, so the model's trip search would have run ``+code=abc`` at code 0 and printed a plausible trip point.
  tb_model_trip now reads every real plusarg as text, which must scan as exactly one number, and stops with ``$fatal`` otherwise. The code is read the same way, so the float format of the model bench's other plusargs (``+code=1.270000000e+02``) is accepted, and it must be an integer from -128 to 127.

Benches
-------

The first supply bench changed the supply with alterparam and reset between two transients. After the reset the second transient stopped at its first step with "too many iterations without convergence" in every sample, and the control loop then ran until the 30 minute limit (signoff run, supply_shift row).
  The co-simulated sequencer cannot restart from time zero. Both searches now run in one transient, and the supply ramps from 1.14 V to 1.26 V in 1 us between them. The bench records the supply of every window, and the measurement fails when a window ran at the wrong one.

The noise bench indexed a one-point noise spectrum as a vector, which ngspice refuses for a scalar (signoff run, noise row).
  The bench reads the spectra as scalars.

A comparison written with ">" inside a .control block was read as an output redirection.
  ngspice writes the vector to a file named by the right-hand side, so every decision read as the supply voltage. The benches use gt, le and eq.

The first whole run of ``signoff/erdoc.toml`` with the core extracted took 50.6 minutes of wall time on 8 cores (379 CPU minutes, with other simulations on the cores part of the time), against the 45 minutes that CI may take.
  The extracted core has 152 devices (every finger and dummy on its own) and 267 wiring capacitors, so a period costs more than on the schematic. The trip-point search also spent nine bisection steps on a 512 uV bracket, where the largest latch term over the 60 offset samples was 8.5 uV.
  The search then bracketed 64 uV on each side of the predicted trip point and took seven steps, which kept the 1 uV resolution and saved two periods of each offset run and four of each supply run (an offset run at tt went from 221 s to 185 s of CPU with the same trip point). KLU in place of the default solver and a 40 ns time step limit saved 1% and 5% and were left out.
  A whole clean-clone ``.ci/run`` then took 43.6 minutes on 8 cores (328 CPU minutes), against the 30 that CI aims at. On the machine of the next runs the same offset run at tt took 305 s of CPU in place of 185 s, with three runs on the cores, so by that ratio CI would take about 70 minutes there. The offset bench alone takes about three quarters of the CPU.
  The log of every transient says "Reducing trtol to 1 for xspice 'A' devices": the co-simulated sequencer is an XSPICE device, and ngspice then tightens the time-step control of the whole circuit sevenfold. ``set xtrtol=7`` in the configuration's spice init keeps the default; one offset run at tt (the first mismatch sample, ngspice alone on a core) went from 305 s to 197 s of CPU, and the integrator voltage at zero input moved by 0.4 uV, 1.6 nV at the input. reltol 5e-4 in place of 1e-4 saved 29% more on a short run of the same deck and moved that voltage by 0.1 uV; the kit's notes name reltol 1e-4 against "timestep too small", so every bench was run with both changes at tt, ss_cold and ff_hot (signoff sim, two mismatch samples for offset and supply) before they were kept: no run stopped, and every figure stayed within the search's 1 uV resolution, 0.05 ns on the chopper gaps and 0.01 us on the step latency of the runs before.
  The search no longer spends a settling window and a +100 uV probe window before it bisects: it bisects from the first window on, in 16 uV on each side of zero with five steps, which still gives 1 uV resolution and holds the largest offset with twice the room. The gain now comes from the slope of the integrator voltage against the input over the five windows. A trip point outside the bracket makes every step decide alike, and the measurement fails on it.
  With the three changes the clean-clone ``.ci/run`` of commit e4cda40 took 22.8 minutes on 8 cores (about 170 CPU minutes).

A clean-clone ``.ci/run`` of the drawn core that shared the 8 cores with a second one gave no step figure: ngspice had not finished the step bench after its 10 minutes (signoff run, step row at every corner).
  With the arrivals at ticks 9.25 and 9.75 the bench runs 28 periods, about 8 minutes alone, and twice that on shared cores.
  The step bench may now take 30 minutes, which leaves room on a machine with fewer cores.

The trip-point search set each input as 0.3 V plus half the signal with ``alter``, which takes its value as text of six significant digits (threshold bench at tt, schematic: the last bisection step ran at the input of the one before).
  Half a microvolt on 0.3 V needs seven digits, so an input differed from the one recorded by up to 0.5 uV a side, and the bracket of the search around zero was rounded the same way.
  Each input is now the common mode plus a series source of its own half of the signal, whose value alone is altered.

The threshold row needs a search centred on code * 10 uV, and the offset row one that can find a trip point anywhere inside its 100 uV limit, where a fixed bracket of 16 uV would hold only today's offsets.
  The search now runs its first window at the centre and a second 32 uV towards the trip point, and the line through the two integrator voltages predicts where the integrator crosses zero. Four bisection steps in 8 uV on each side of that point hold the latch's share of the trip point, which stayed under 5 uV over the 60 offset samples of the run of e1734d2, and give 1 uV resolution in six windows.
  The measurement fails when the four bisection steps all decide alike, whatever the first two windows decided.

The model bench's shifted search stopped at 26 us with a time step too small and "trouble with node ibias" (model bench without mismatch, extracted core, integrator, latch and bias, DAC schematic).
  The bench's ideal 2 uA source drove the pin with nothing on it but the gates of the reference sink and of the DAC's copy, which had grown eightfold. The same deck with 50 fF on ibias ran through.
  The fixture puts a 50 fF pad capacitance on ibias, as on the inputs.

Drawn blocks
------------

The layout was split into one klayout.db script a block with the drawing conventions in ``layout/conventions.py``. The GDS of erdoc_core from the split scripts (commit 12c61d0) equals the GDS of the single script of commit b74100d: the XOR of every layer is empty and the labels are the same (``scripts/gds_compare.py``).

With the transconductor's pair at 60 um, each gm output node held 52.8 fF at ss_cold against 50 fF (core_nodes bench, extracted core).
  The pair drains and their gate-drain overlap grow with the width.
  The pair is 45 um, six fingers of 7.5 um. The nodes hold 43.6 fF to 43.9 fF.

The transconductor failed LVS after its sinks were drawn 6 um tall: SG was joined to the cmtn tail (block LVS).
  The SG via stack at the middle of the sinks' gate bar now stood under the Metal2 strap that carries cmtn across the block.
  SG leaves from the far end of its bar, clear of the strap.

The taller transconductor pair rows failed LU.a, the largest distance from P+ in a well to a well tie (block DRC).
  The only tie row stood above the tail, more than 20 um from the lower row's fingers.
  A tie column stands at each end of the pair rows and joins the tie row.

The preamplifier failed the 5 nm grid rule on its tail with a 136 um, 12-finger device (core DRC).
  Each finger was 11.333 um.
  The tail is 135.6 um, 11.3 um a finger.

The bias's riser vias left 0.06 um Metal2 notches and too little Metal1 space beside the strip vias on the same track (M1.b, M2.b, block DRC).
  The via pads stand vertically by default.
  The pads of those vias lie along the track.

A first current band of 30 uA to 38 uA for the bias row passed a finger lost in the self-cascode copies, which moves the preamplifier tail copy by -6.5 % and +7 % (bias bench, schematic).
  The band is 32.2 uA to 35.6 uA, 5 % about the 33.9 uA that the tail's width and the unit density give.

The integrator's switch gate contact failed M1.d (block DRC).
  The contact and via pads covered only 0.061 um2 of Metal1.
  A 0.28 um by 0.36 um Metal1 pad covers them.

The first figures of the integrator's row came from a variant of the layout.
  A trial script had written ``build/gds/integrator.gds`` itself, so make saw the GDS newer than the real script and did not draw it again.
  The GDS is deleted before make after such a trial.

Drawn core
----------

The blocks of the core were first drawn and checked one at a time, each in a scratch signoff configuration of kind analog with its own DRC, LVS and extraction, and then placed and wired in ``layout/erdoc_core.py``.

The preamplifier load segments failed Sal.b, pSD.b, EXTB.b and EXTB.c with a 0.6 um gap between them (block DRC).
  Each segment's salicide block, implant and extraction block leave a notch narrower than the rules between neighbours for any gap from 0.4 um to 0.82 um.
  The segments now stand 0.3 um apart, so those layers merge, on a 2.3 um pitch.

The first transconductor layout put 29.7 fF and 30.0 fF on its output nodes (block extraction, tt), against about 30 fF allowed for the block.
  Long, closely spaced OUTP and OUTN lines ran down 21 um to cascodes placed low in the block, with 3.3 fF of coupling between them.
  Each output now joins its two pair rows inside the pair, the cascodes sit just under the pair well, and the tail line runs between the two outputs. The nodes are 27.5 fF in the block and 31.4 fF in the whole core (core_nodes bench, tt).

Both switch blocks failed NBL.a at their well ties, drawn 1 um by 0.5 um (block DRC).
  The tie's nBuLay came out 1.48 um by 0.98 um, and the 1 um minimum applies both ways.
  The ties are drawn 1 um by 0.6 um.

The chopper's input risers coupled 188 aF from CHA into INN and 139 aF into INP (block extraction).
  The two risers ran side by side at different distances from the clock trunk, and Magic's sideways coupling reaches 8 um.
  The risers now swap columns at the block's axis, so each input has half a riser in each column: 169 aF and 164 aF. The clock trunks also run from edge to edge, which removed a 1.6 aF difference left by pad stubs at one end.

The core failed V3.a and V4.a where the preamplifier-to-transconductor route landed (core DRC).
  Two via stacks 0.15 um apart, one for the route and one for the gm input pad, merged into cuts that were not square.
  The route now ends with a short Metal4 leg, so its Via4 and the pad's Via3 lie on different layers.

Planted faults
--------------

The first planted layout fault drew the preamplifier load segments 3.85 um long instead of 38.5 um, and LVS caught it (core.toml, lvs).
  LVS merges the series segments and compares their total length, so a resistor of the wrong length is no fault that only the extracted core shows.
  The planted fault now ties a transconductor pair dummy to OUTN. LVS drops it as a shorted dummy, and the gm_output_capacitance row on the extracted core catches the 30 fF that it adds.

The first version of that fault left the dummy above it floating, and the extracted core had no operating point ("timestep too small", core_nodes bench).
  A dummy with every terminal on a net that nothing else drives leaves that net without a DC path.
  The upper dummy keeps its strap to the well tie row in the patch.

Model bench
-----------

The first attempt to explain the model's drift measured the blocks again on the netlist with the 2 mV shift, and its latch ramp never rose through the strobes ("1 strobes in the latch ramp", model bench, tt).
  The block deck places the latch ramp from Vc and the gain that it reads from two chords of the transconductor ramps. With 2 mV of chopped offset those ramps reach 350 mV, where the leak bends them, and the estimate of Vc was 27 uV off, more than the slow ramp's whole rise.
  That measurement was dropped. The bench now prints the transistors' drift split into the integrator voltage 3 ns before the strobe and the rest, and measures the latch delay in a deck of its own.

The latch delay deck found three zero crossings of the plate difference within 60 ns of a strobe (model bench, tt).
  The latch's kickback disturbs the plates once the strobe arrives.
  The crossing is taken from a line through the 30 ns of ramp before each strobe.

The latch delay deck stopped with "timestep too small" on the plate node in the run without mismatch, while the five samples ran (clean-clone ``.ci/run`` of 2e110ac, model bench, tt).
  The extracted plates meet the same stall as the latch's own bench after a decision.
  The deck runs with trtol 1, as ``signoff/latch.toml`` does. It then reads 3.974 ns on the extracted latch, the same as without it on the latch's schematic.

The bias fault's build failed in the same run with "No such file or directory: '/tmp/bondpad_code_pre.py'" (fault check of ``signoff/erdoc.toml``).
  The kit's PCell library preprocesses its modules into fixed file names in the temporary folder and deletes them after loading. The fault check drew erdoc_core and the bias in two copies of the project at once, and one KLayout run deleted the file that the other was loading.
  Every KLayout run of the Makefile gets a temporary folder of its own under ``build/tmp/``.

The first latch ramp of the model bench failed on two of five samples at tt ("the latch ramp does not rise through the strobes").
  The fast descent to -2 mV overshoots by about 0.2 mV before the slow ramp turns it, so the first three strobes see falling voltages.
  The latch offset is now read from the lowest strobe on, and a decision of 1 before that point fails the bench.

The clean-clone .ci/run of 31251ad failed the model rows ("erdoc_seq.vvp: Unable to open", model bench, every run), and the spec check then waited 24 minutes for the bench's 30-minute time-out.
  The bench wrote the project's absolute path into the d_cosim arguments, and ngspice lowercases them, so a clone under a path with capitals could not find the sequencer.
  The bench now reaches the project through a lowercase link in its run folder, as signoff does for the deck benches. It was then run under a path with capitals (signoff sim, two samples and the nominal run at tt).

Threshold pair
--------------

The threshold enters through a second PMOS pair of the preamplifier, an eighth of the input pair at the same current density and length (60 um by 0.5 um a device on a 16.95 um tail gated by VBP), with a chopper of its own on CHA and CHB between DACP, DACN and its gates.
Its drains are crossed against the input pair, so the preamplifier output follows (INP - INN) - (AUXP - AUXN)/8. The ratio of the two gains is 7.9998 at tt, ss_cold and ff_hot (preamp block bench, schematic).

The stretch noise row rose to 15.89 nV/rtHz at ff_hot with the pair added as planned (core_noise bench, schematic core with the DAC stood in by two 2.5 kOhm rppd resistors, loads of 30.3 um a segment for a 0.3 V output common mode, pair bodies on their own tails). tt and ss_cold read 12.92 and 10.23.
  The threshold pair adds an eighth of the input pair's noise power, and the shorter loads lowered A1 by 11 %, which raised the transconductor's share. At ff_hot the input pair devices gave 8.5 nV/rtHz each, the threshold pair devices 3.0, the transconductor pair devices 4.0, its sinks 2.8, the input chopper's NMOS switches 2.4 and the load segments 1.4 (``noise`` with one point a summary on the bench's run deck, run outside the project's benches).
  Attempt 1: the loads keep the 34.1 um segments of the input pair alone, so the output common mode rises to about 0.32 V and A1 is held. The bench read 12.70, 10.13 and 15.52 nV/rtHz at tt, ss_cold and ff_hot (schematic core). The gain to the plates at ff_hot was still 4.7 % below the design without the threshold pair, because the pair's drains then sat only 0.21 V below its sources and its output resistance loaded the rppd loads.
  Attempt 2: the wells of both pairs are tied to VDD in place of the input pair's tail. The body effect lifts the sources by about 90 mV, which gives the drains 0.32 V at ff_hot, and the tail keeps 0.38 V of headroom at ss_cold against the 0.2 V needed. The bench read 12.40, 10.00 and 14.89 nV/rtHz (schematic core).
  Attempt 3: the load segments are 36.5 um, which puts the output common mode at 0.342, 0.363 and 0.316 V at tt, ss_cold and ff_hot and A1 at 8.78, 11.83 and 6.86 (preamp block bench, schematic). The transconductor tail then keeps 0.287 V source to drain at ss_cold, against a saturation voltage of 0.12 V (chain fixture, schematic). The extracted core reads 12.30, 9.96 and 14.70 nV/rtHz (``signoff run signoff/core.toml``), and the whole comparator's noise bench 12.31, 9.97 and 14.71 nV/rtHz with the core, integrator, latch and bias extracted and the DAC's schematic (``signoff sim`` of the noise bench at each corner). The row is met at every corner.
  The gain to the plates at 200 kHz is now 5.4 %, 3.4 % and 7.7 % above the design without the threshold pair at tt, ss_cold and ff_hot (core_noise bench, schematic), so the ripple of the chopped offset at ss_cold grows by the same ratio.

The supply current of the drawn core is 42.8 uA at tt, of which the threshold tail carries 4.0 uA (operating point of the extracted core in the core fixture, run outside the project's benches).

The threshold tail's current sets the threshold's gain, and its own mismatch is not divided down. With gm/Id of 15 /V and 33.9 um2 of gate, the kit's PMOS matching gives a sigma of about 0.56 % for the ratio of the two tails, 1.7 % at 3 sigma. This is an estimate from the operating point at tt and has not been simulated with mismatch.

Drawn threshold pair
--------------------

The threshold pair sits in the middle of both rows of the input pair's common-centroid array, as a diffusion of its own with a 0.3 um gap on each side, because its sources are on tail_aux. Both pairs were refingered to 15 um (32 fingers a device for the input pair, four for the threshold pair) so that each threshold device is two units of the input pair's. Both tails stand in one row of 16.95 um fingers, with the threshold tail's finger abutted on the left of the eight of the input pair's tail.

The preamplifier failed LVS with two tail nets once its wells went to VDD (block LVS).
  The well tie columns had carried the tail between the two pair rows, and they now join VDD.
  A Metal3 strap at each end of the rows joins the two tail tracks.

The core failed M4.b beside the threshold pair's ports (core DRC).
  The ports stood 1 um right of the input pair's, under the Metal4 drop of the preamplifier's VSS pad.
  The threshold ports stand 1 um left of the block's edge, where the tracks from the threshold chopper arrive.

The transconductor, the demodulator and the input chopper keep their geometry in the core: every drawn layer of their cells in the new GDS equals the blocks drawn from the scripts before the threshold pair (``scripts/gds_compare.py``, which differs only in the pin shapes and labels that a block drawn alone carries). The transconductor and demodulator are placed 12 um further right to make room for the wider preamplifier.

Bias reference sink
-------------------

The threshold gain reached -3.4% and +2.4% against 2% (threshold bench, 5 samples at each corner), and the DAC's full scale spread 1.54% sigma (dac bench, tt, 5 samples, schematic).
  The DAC copies IBIAS through a copy of the reference sink, whose halves were 16 um2 (xmref_c, 8 um by 1 um) and 8 um2 (xmref, 2 um by 4 um). At a gm/Id of about 12 /V each sink gave about 1.7% sigma of current, against a mismatch budget of 1.2% at 3 sigma for the whole threshold.
  Both halves of the reference sink and of its copy for the VBP diode are now 8 times wider and 8 times longer (64 um by 8 um over 16 um by 32 um, 512 um2 each), which brings the threshold sigma of each half from 0.98 mV and 1.38 mV to 0.17 mV. The DAC's copy must take the same geometry for the gain spread to fall.

V(IBIAS) fell by 48 mV to 77 mV with the larger sink (bias_tail bench, schematic): 0.374 V to 0.312 V at tt, 0.433 V to 0.356 V at ss_cold and 0.318 V to 0.270 V at ff_hot.
  The short channels of the former sink have a higher threshold than the long ones at the same W/L. Each half alone, diode-connected at 2 uA, needs 45 mV to 76 mV less gate voltage at l = 8 um and l = 32 um than at l = 1 um and l = 4 um (schematic, tt, ss_cold and ff_hot).
  The bias needs no change, because IBIAS is driven by a current. VBP and VCN move by 0.5% or less. Every current gated by VBP falls by 0.3% to 1.4% (preamplifier tail 33.60 uA to 33.28 uA at tt, 33.75 uA to 33.30 uA at ff_hot), and VCM with it (0.415 V to 0.411 V at tt), because the VBP copy's drain sits 0.3 V to 0.6 V above the reference's, which raised the current of the l = 1 um top half and barely moves that of the l = 8 um one.
  Every circuit that holds a node at V(IBIAS) must be built from the new geometry, for example the DAC's replica of the reference sink.

Threshold DAC
-------------

The first DAC's full scale was 2.2% high at tt and 4.3% high at ff_hot before any mismatch (operating points of the DAC with the bias block and a fixed 2 uA, schematic).
  Its copy of the bias block's reference sink had its drain on the PMOS mirror's cascode gate, 0.23 V above V(IBIAS) at tt, 0.02 V at ss_cold and 0.45 V at ff_hot, and the copy carried about 9.6% per volt more than the reference.
  An NMOS cascode now holds the copy's drain, its gate one gate voltage above an eighth-size diode replica of the reference sink, so the drain stays within 25 mV of V(IBIAS) at every corner with the 512 um2 halves. The full scale moves 0.035% from 1.14 V to 1.26 V at tt.

The NMOS cascode had too little headroom at ss_cold (operating points, schematic).
  The self-biased PMOS mirror's resistor lies in the same branch, and with a 0.2 V drop the stack of the PMOS gate voltage, the resistor drop and V(IBIAS) (0.43 V with the earlier sink) left too little.
  The mirror's cascodes are wide, so their gate voltage lies only 30 mV to 60 mV under that of the long mirror devices, and the resistor now drops 70 mV. That leaves 0.11 V to 0.17 V across the mirror devices and 0.21 V across the NMOS cascode at ss_cold.

An operating point for every code needed gmin stepping each time and took 0.4 s a code (dac bench).
  A transient whose maximum step followed its 2 ns print step took as long.
  The bench counts through the codes in one transient at 1 us a code with a 50 ns print step, about a minute a run.

A second transient at a fixed 2 uA stopped with a time step too small at node ibias on a code edge, on one mismatch sample of the fault run (dac bench).
  The fixed reference is read at one operating point at code 0 instead, which is enough because the common mode does not move with the code: every unit always flows into one of the two Rd.

Drawn DAC
---------

The first layout had 517 pSD.b errors (KLayout deck, signoff drc).
  The kit's PMOS PCell draws pSD 0.18 um past its Activ. Units 0.4 um apart and row devices 0.6 um apart left pSD gaps of 0.04 um and 0.24 um, under the 0.31 um rule.
  Units and row devices now stand 0.3 um apart, so their pSD merges.

The same run reported M2.b in the cascode channel.
  Via pads 0.29 um tall sat on 0.24 um tracks, and two pads of one net less than 0.21 um apart left a notch between them.
  Every via pad is now as wide as the wire it sits on. Metal2 pads run along the horizontal tracks and Metal1 and Metal3 pads along the vertical wires.

LVS of the first layout counted three rppd against four in the schematic, after series and parallel ones were merged, and the net common was split (signoff lvs).
  Common joins the tops of the last Rd segments to the bottom of the first Rcm segment, so it sits in two channels of one row. Buses were given to nets counted once per row, so common got no bus and the Rcm end stayed open.
  Nets are now counted per channel.

The first extraction coupled 3.3 fF from D0 into OUTP (signoff extract, build/extracted/dac.spice).
  The Metal3 buses stood in port order, so the D0 bus ran beside the OUTP bus for most of the block's height.
  The buses nearest the rows now carry IBIAS, VSS, OUTP, OUTN, VDD and the two mirror gates, and the code lines run furthest out. The coupling from any code line into OUTP or OUTN is now below 0.02 fF.

The first signoff run on the extracted netlist gave 0.143 LSB of DNL at tt without mismatch (dac bench), where the schematic gives 0.006 LSB.
  The error changed sign between odd and even codes, and its size grew with the output, as if the whole scale moved at every step of bit 0. The d0_b track ran beside the gate_a track in the gate channel of the PMOS inverters, which also held the gate of xmlevel_p, and coupled 2.9 fF into gate_a. Each step kicked gate_a, which carries the gate capacitance of every unit and had not settled when the bench read the code 980 ns later.
  xmlevel_p now stands at the end of the cascode row, so gate_a shares no channel with a code line. No code line now couples more than 0.2 fF into gate_a, gate_b, IBIAS or the sink nodes, and the DNL at tt without mismatch is 0.006 LSB (dac bench, extracted netlist).

The bit 7 fault of the unit design removed one unit from the schematic and from the drawing. The unit's cell was then a dummy inside a row, which broke that row's gate line, so the gate_a line was joined to Metal3 columns at both sides of the array. The group array below has dummies inside rows by design, and every array column now has its own gate_a column.

The clean-clone ``.ci/run`` of 3115e8e did not finish within its 7200 s: the configuration signoff/erdoc.toml alone ran past 91 minutes without reaching the threshold bench.
  The DAC was drawn as 384 separate w = 1 um units and 116 dummies, 623 transistors in the extracted netlist against about 300 in the rest of the comparator, and every period of the whole comparator cost about twice as much.
  Narrower or wider current devices beside the units were no way out: at 15.6 nA a w = 1 um PMOS at l = 20 um carries 18% more current per width than a w = 8 um one (operating points of single devices at tt), which would put a systematic error of the size of an LSB into the steps of mixed widths.
  The DAC now has one w = 8 um, l = 20 um device for each group of eight units, the same area as the eight units and so the same mismatch, and every current device has that one width. Bits 7 to 3 are 16, 8, 4, 2 and 1 groups at the top of Rd. Bits 2, 1 and 0 are one group each on taps of Rd at 1/2, 1/4 and 1/8 of its resistance, and the extra group that brings code 0 to 0 V sits on OUTN's 1/8 tap. Each Rd is eight equal segments. The groups draw 4.375 uA instead of 4 uA, and Rcm is 66.8 kOhm instead of 73.7 kOhm so the common mode stays at 0.3 V.
  The extracted DAC has 196 transistors and 1489 capacitors. signoff run of signoff/dac.toml on the drawn DAC: dac_dnl 0.058 to 0.351 LSB over the 5 samples at tt (0.003 to 0.010 LSB at the three corners without mismatch), dac_common_mode 1.03 to 1.27 mV, area 45,667 um2, both planted faults caught. The decide deck at tt took 302 s in signoff sim against 118 s for e1734d2 before the threshold pair and the DAC.

The clean-clone ``.ci/run`` of 678454b, the group design, ran signoff/erdoc.toml at about 265 s a run of the offset row on each of the 8 cores, which put the whole run near 105 minutes, too close to CI's 7200 s; it was stopped in the offset row.
  The decide deck at tt took 294 s with the DAC as two resistors, 338 s with its schematic and 479 s with its extracted netlist, three runs side by side with the project's ngspice settings. The 1489 coupling capacitors of the extracted DAC, nearly one between every two of its 55 routed nets, raised the matrix factor time from 17.6 s to 76.3 s; its 196 transistors raised the load time from 255 s to 367 s.
  signoff/erdoc.toml now has ngspice factor with KLU. On the same netlists at tt, side by side: decide deck 410 s against 498 s with the same records; threshold bench sample 1, 379 s against 457 s; supply bench sample 1, 393 s against 482 s. The trip-point searches made the same decisions, their predicted inputs differed by 0.02 nV at most, and the integrator voltages by at most 0.07 uV (0.3 nV referred to the input).


The CI run of 991d0c3 failed signoff/erdoc.toml in 5493 s, for two reasons.
  ngspice's noise analysis does not run on KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and the KLU option of the configuration applies to every deck. So the noise bench and the noise point of the model bench gave no value, and so did the preamp_load_length fault, which needs the noise row to pass first. The side-by-side runs before the change had run only the transients of the decide, threshold and supply benches.
  The noise bench, the model bench's blocks deck and the datasheet's noise-density deck now set ``option sparse`` in their control block before the noise analysis. The transients still factor with KLU. signoff sim of the noise bench at tt: 12.36 nV/rtHz.
  The offset search at ff_hot, sample 5 decided 1 in every bisection step. Its windows showed the trip point 8.3 uV or more below the input that the first two windows predicted. That share of the trip point lies after the window's end: the latch and the plates' slew until it samples them. The bracket of 8 uV a side, sized for under 5 uV, could not hold it. The search now has a bracket of 16 uV a side and five steps (seven windows, 1 uV resolution). On the same sample it finds -4.8 uV with a latch term of -7.5 uV. The five ff_hot samples have latch terms from -7.5 to 5.5 uV (signoff sim of the offset bench at ff_hot, 5 samples). The supply and threshold benches time their switches by the search's window count, which now stands in the fixture.

The clean-clone ``.ci/run`` of 1bb4061 ended SIGNOFF FAIL in signoff/erdoc.toml after 9228 s: its decide run at ff_hot passed the bench's 20-minute time-out and gave no value for function, chopper_gap_into_a and chopper_gap_into_b at ff_hot.
  A second CI clone and datasheet runs were started beside it, so up to 26 ngspice runs shared the 8 cores. The same deck alone took 348 s on the same netlists and met all three rows. Every other row and check of that run passed.
  CI and the benches that feed its figures now run alone on the machine. The time-out stays as it is.

Window mode
-----------

The first run of the window bench at tt gave no value for either row (signoff sim, 1157 s).
  The deck read the input as ``v(inp_source,inn_source)`` in ``meas``, which ngspice's control language does not take ("no such vector"), so every window record and every step arrival lacked its input. The TRIP and TRIP_LOW reads of that run were as planned, each output moving at tick 1 of the period that the plan gives. The deck now forms the input as a vector, ``let applied = v(inp_source) - v(inn_source)``, and measures that.

The flow script's power report stopped on the first run with the window-mode sequencer ("no activity for register agree_high[0]").
  The report gives every register its switching activity by name and fails on a register that it does not know. The new registers now have theirs, for window mode, in which dac_code and the threshold select change every period.

The clean-clone ``.ci/run`` of 2b0288f, with the window bench in signoff/erdoc.toml, was stopped at 6612 s, before its window runs ended.
  signoff starts a configuration's runs in the order of the rows that need them, the locked rows first, eight at a time. The window rows came last, so their three runs of 39 periods (about 1,000 s each) began at 5858 s, 6181 s and 6227 s, when the threshold bench and the model bench's run without mismatch ended, and ran with five cores idle. The comment in signoff/erdoc.toml that put the longest benches first had assumed the order of the benches, which signoff does not use. The fault runs and two more configurations follow, so the whole would have passed CI's 7200 s. Every row and check that had ended by then had passed.
  A longer time step was tried on a 30 us cut of the window deck at tt: tran 50n in place of 10n took 143 s against 158 s, with the same TRIP and TRIP_LOW reads, too little to move the run into CI's time.
  The window bench and its two rows now stand in benches/window/window.toml, outside signoff/, with the same deck and rows (``make window-rows``), and window_rows stands in signoff/pending with the figures of the runs at each corner on 4c9d829. The rows come back into CI once the whole run has room for them.

Run time
--------

The clean-clone ``.ci/run`` of af13b19 passed every configuration but took 9389 s, past CI's 7200 s, and 1120 CPU minutes (README, Run time).
  The design is that of 9e7d68f, whose run took 5827 s. On this machine (8 cores at 2.0 GHz) the offset runs took 315 s to 439 s each against 200 s to 310 s, and the supply runs 676 s to 798 s against about 600 s. At 1120 CPU minutes on 8 cores no order of the runs ends in under 140 minutes.
  The whole run must come to 195 CPU minutes, by the levers of the simulation-cost review, with rows, samples, corners and extraction kept. It stands open in signoff/pending as ci_cpu_minutes. The first levers, below, brought the clean-clone run of 374bf50 to 6942 s, inside CI's 7200 s, and 851.7 CPU minutes, not to that figure; one of its runs stopped (below).

The first lever of the simulation-cost review: trapezoidal integration and a 40 ns maximum step in the trip-point searches and the supply-current bench.
  ngspice caps every step at the print step when a transient has no maximum step, so ``tran 10n`` held the step at 10 ns. The search (``benches/common/search.sp``, run by the offset, supply and threshold benches and by the model bench's two searches) and ``benches/idd.sp`` were given ``tran 10n T 0 40n``, and signoff/erdoc.toml chooses ``method=trap`` in place of gear, with reltol 5e-4, trtol 7 and KLU as before. The offset bench went back to gear and 10 ns later (below).
  CPU seconds of the offset deck at nominal (``signoff sim signoff/erdoc.toml offset --samples 0`` on c07ff04 with only these settings changed, nine runs side by side on the 8 cores), at tt, ss_cold and ff_hot: gear with the 10 ns cap 353, 312 and 352; trapezoidal with the 10 ns cap 234, 267 and 253; trapezoidal with 40 ns 200, 216 and 217, about 38% less than gear. Two more were run and not kept: an 80 ns cap (225, 215 and 210 s, no faster) and reltol 1e-3 with 40 ns (179, 189 and 195 s), which was not kept because the kit's MOS models are known to stop with "timestep too small", which gear with reltol 1e-4 helped. Trapezoidal integration departs from that record too; none of the 45 runs with it made before the CI run below stopped.
  Equivalence at nominal, trapezoidal with 40 ns against gear with 10 ns: the integrator voltage at zero input moved by 0.23 uV, 0.41 uV and 0.16 uV at the plates, under 1.1 nV at the input at each corner; the trip points were 0.4934 uV against 0.4929 uV at tt and -0.4981 uV against -0.4986 uV at ss_cold. At ff_hot the run's post stopped on "decisions are not monotonic in the input": the centre window (0 V) decided 0 and the predicted one (-53 nV) decided 1, 53 nV apart and far below the 1 uV resolution, where gear had decided 1 in both. The later windows of the two runs had the same inputs within 1 nV and the same decisions, so the bisection brackets the trip point between -1.05 uV and -0.05 uV in both, as gear's -0.55 uV. Only a run whose trip point lies within a few tens of nV of its centre can meet this; none of the 59 offset samples of the CI run of 374bf50 that ended did.
  On mismatch samples, against the clean-clone CI run of af13b19 (gear, same draws): the supply and threshold benches on samples 1 and 2 at each corner (``--samples 2``) gave every trip point within 1.0 uV (the largest difference 0.999 uV, one bisection step), the gains within 0.02% and the threshold gain within 0.0004. The supply-current bench gave 57.650, 57.571 and 57.549 uA against 57.646, 57.568 and 57.545 uA. The model bench at tt without mismatch gave model_statistics 1.8611 uV against 1.8611 uV and model_drift 4.8928 uV against 4.8927 uV, and its transistor trip points at codes 0, -128 and +127 were 0.4934, -1272.47 and 1263.68 uV against 0.4929, -1272.47 and 1263.68 uV. CPU seconds with 15 to 17 runs sharing the cores: supply and threshold 449 to 490 against 676 to 798 s of wall time in that CI run.
  The step, decide and window benches keep gear and the 10 ns cap (``option method=gear`` before their transient). With the new settings the step bench at ss_cold decided the step that arrives at tick 9.25 a period later (latency 7.424 us against 7.268 us): that step's window ends within a few uV of balance, and trapezoidal integration, not the 40 ns cap, moved it (gear with 40 ns gave 7.268 us). The decide bench's chopper gaps moved by up to 0.050 ns (1.0865 ns against 1.0363 ns into phase b at ff_hot). The window bench has steps at tick 9.75 like the step bench. The step and decide runs took about 90 of the 1120 CPU minutes of the af13b19 run, so keeping their settings costs little.
  The dac configuration's bench (``signoff/dac.toml``) now runs with trapezoidal integration and KLU at its own reltol 1e-4: 241 s of CPU at tt without mismatch against 353 s (gear with KLU 296 s), and the DNL of its five samples within 0.0004 LSB of the af13b19 run (0.0574 to 0.3510 LSB against 0.0576 to 0.3511), the INL within 0.004 LSB and the common mode within 0.001 mV. A code of 0.5 us in place of 1 us was tried and not kept: the run cost as much, since the code edges, not the time between them, set it.
  The speed of this machine changes with the hour: the trapezoidal offset deck at ss_cold without mismatch took 216 s of CPU in the runs above and 299 s two hours later, each time with nine runs on the 8 cores, the second beside the clean-clone CI run. Figures of one lever are therefore compared only between runs made side by side.
  The clean-clone ``.ci/run`` of 374bf50 took 115.7 minutes (847.6 user and 4.1 system CPU minutes) and ended SIGNOFF FAIL in signoff/erdoc.toml: one offset run (tt, sample 20) stopped on "Timestep too small; time = 4.10287e-05, timestep = 5e-20: trouble with node ibias", about 10 ns after the strobe of its last window. Every other row, run and fault of that run passed. The same deck, run again in a copy of its folder beside two other runs, ended without a stop and gave the same records to the last digit, so the stop does not follow from the deck alone; it came once in about 100 trapezoidal runs of that CI and none of the 45 before it.
  Trapezoidal integration rings on stiff nodes, which gear damps. xmu 0.4, which mixes a little backward Euler into the trapezoidal rule, was tried and not kept. On that sample it ran in 168 s against 170 s and 255 s with gear (three runs side by side), with the trip point 0.003 uV and the integrator voltage at zero input 2.6 nV at the input from the trapezoidal run's. But at nominal it moved the latch's decisions: at tt a window closed at +267 uV on the plates decided 0 where trapezoidal integration and gear decided 1, and the trip points came to 1.486 uV at tt and 0.504 uV at ss_cold against gear's 0.493 uV and -0.499 uV, one bisection step (up to 1.003 uV) away, at the edge of the 1 uV that the review allows. At ff_hot its post stopped on the same sub-resolution conflict as trapezoidal integration's. A clean-clone run of the commit with xmu (367a44d) was started and stopped when this was found.
  The clean-clone ``.ci/run`` of d7cd6f1 (the settings of 374bf50) stopped at the same run, at the same time point, and was ended there. So in CI the stop follows from the deck, while the same deck run by hand ended without it twice: once with a copy of signoff's .spiceinit in its folder, once with signoff's environment for ngspice (SPICE_USERINIT_DIR, PDK, OMP_NUM_THREADS, TMPDIR, ``stdbuf -oL``). Four variants run by hand with that environment ended too: xmu 0.49, xmu 0.45, a 1 pF IBIAS pad and a 35 ns cap. What differs in CI was not found.
  The offset bench therefore keeps gear and the 10 ns cap as before 374bf50 (``option method=gear`` and ``let cap = 10e-9`` in ``benches/offset.sp``; the search takes its maximum step from the bench). Its 60 runs cost about a third more than with trapezoidal integration; the supply, threshold and supply-current benches and the model bench's threshold searches keep the new settings, with which they passed in the run of 374bf50. Not fixed: the cause of the stop.
  ``make signoff`` (run by ``make test``) starts signoff/erdoc.toml first and runs the block configurations beside it, whose DRC, LVS and last runs used to leave cores idle for about 17 minutes; its output follows theirs.

The offset run at tt, sample 20, that stopped on "timestep too small" with trapezoidal integration in the CI runs of 374bf50 and d7cd6f1 stops the same way under ``signoff sim signoff/erdoc.toml offset --corner tt --samples 20`` (the search of that time, trapezoidal integration and the 40 ns cap), and by hand in a copy of its run folder with signoff's environment. The other 19 samples ended.
  Its last time points show trapezoidal integration ringing from point to point after the last strobe: the latch's output (dout) and DEC alternate in sign at each step, about 20 uV and 4 uV, decaying by about 1% a step, and the step collapses about 10 ns after the strobe. A 1 pF or 200 fF IBIAS pad in place of 50 fF stopped at the same time point. ``option method=gear`` given at the pauses around the strobe changed nothing: ngspice takes the integration method when the transient starts, not on resume. xmu 0.45 ended this run, but with it the supply run at ss_cold without mismatch stopped at a phase swap 3 ns after a pause of the transient (node xdut.xphases.chop_d2).
  Both stops came a few nanoseconds after the search paused its transient, 3 ns before the strobe or before a phase swap, to read the plates. The search now pauses once a window, 1.25 ticks after the strobe, to read the decision and set the next input, and reads the plates, the preamplifier and the supply 3 ns before each swap and the strobe between the time points around them (``meas ... find ... at``). With it, plain trapezoidal integration ran sample 20 and the other 19 samples at tt to the end, and the supply run at ss_cold. Why the pauses mattered was not found; this is what was run, not a proof that no run can stop.
  The offset bench therefore runs trapezoidal integration with the 40 ns cap again, as the supply and threshold benches do.

The search's first window is the first window after the reset, and its probe is 8 uV, after which it ends in five windows where the centre and the probe decide apart (second and third levers of the simulation-cost review, design review M2).
  Before, the transient ran the first window after the reset at zero input and started the search with the next one. That window runs at the first centre from the operating point on: on the offset deck at tt its integrator voltage at zero input was 2.30 uV on the plates against 3.44 uV for the window after it in the same run, 4 nV at the input.
  The probe was 32 uV towards the side of the centre's integrator voltage, and five bisection steps followed in 16 uV on each side of the zero crossing that the two predict. It is now 8 uV (search_span/2) towards the side of the centre's decision. Where the two decide apart they hold the trip point, and three steps split the 8 uV to the same 1 uV; where they decide alike the search goes on as before. A search that ends after five windows leaves the rest of its grid unused; the last search of a run ends the transient. All 20 offset samples at tt took five windows.
  Equivalence at nominal (``signoff sim ... --samples 0``, side by side) against the settings of d3894f8 (offset: gear and the 10 ns cap; supply and threshold: trapezoidal integration and the 40 ns cap, the search of that commit). Offset trip points 0.5, 0.5 and 0.5 uV at tt, ss_cold and ff_hot against 0.4929, -0.4986 and -0.5523 uV; integrator voltage at zero input 5.5 nV, 2.4 nV and 13 nV apart at the input. Supply: 0.5 and 0.5 uV at tt against 0.4942 and 0.4923 uV, 0.5 and 0.5 uV at ss_cold against -0.4981 and 0.5018 uV; at ff_hot -0.5 and 0.5 uV, where the run of d3894f8's search stopped on "decisions are not monotonic in the input" (1 at -53 nV, 0 at 0 V). Threshold: -1272.5 and 1263.5 uV at tt against -1272.5 and 1263.7 uV (gain 0.99451 against 0.99457), -1265.9 and 1257.2 uV at ss_cold against the same, -1276.5 and 1267.5 uV at ff_hot against -1277.3 and 1266.4 uV (gain 0.99765 against 0.99754).
  Two of these differ by more than the 1 uV of the review, by 1.05 uV (offset at ff_hot) and 1.1 uV (code +127 at ff_hot), and both are windows within 0.1 uV of the latch's balance. At code +127 the integrator's zero crossing read 1266.92 to 1266.93 uV in every window of both runs. The earlier search decided 1 at 1266.93 uV, where the plates closed at 0.0 mV, so its last step is 1265.93 to 1266.93 uV; the new one decided 0 at 1267.00 uV, where they closed at +17.6 uV, so its last step is 1267 to 1268 uV. The trip point lies within 0.07 uV of both cells' shared edge, and which side a window at the edge falls on follows the integration method and the time points. At ff_hot without mismatch the offset's trip point lies within tens of nV of 0 V in the same way (gear decided 1 at 0 V, trapezoidal integration 0).
  On mismatch samples: the 20 offset samples at tt (``--samples 20``) against the same samples with the search of d3894f8, trapezoidal integration and the 40 ns cap, of which 19 ended (sample 20 stopped): every trip point within 0.97 uV (largest 1.5 against 0.535 uV at sample 14), all on the new grid of half microvolts. Against the clean-clone CI run of 226dde5 (gear), sample 20: 4.5 against 3.87 uV.
  CPU, side by side, the offset deck at tt without mismatch: 4422 time points and 159.6 s of analysis against 7104 and 251.8 s with the search of d3894f8 and trapezoidal integration. Gear with the 10 ns cap, the offset bench's setting in d3894f8, took 398.6 s against 211.1 s for trapezoidal integration on the same deck side by side, and gear with a 40 ns cap 338.4 s. The 20 samples at tt ran 166 s each on average (7 at a time) against 254 s (8 at a time) with the search of d3894f8 and trapezoidal integration.

The clean-clone ``.ci/run`` of 7b4a780 took 81.5 minutes (582.1 user and 3.2 system CPU minutes) and ended SIGNOFF FAIL in signoff/erdoc.toml: the model bench gave no value on 4 of its 5 samples, on "record {'window': 3.0, 'input12:': 'condition', ...} lacks input".
  The model bench runs its decks itself, with ngspice's output into a file. The deck's echo lines went into stdout's block buffer, while ngspice wrote its "condition met: stop" messages unbuffered, so a record that straddled a flush of the buffer was split by two of those messages. The search's new meas lines moved the flushes onto records. signoff runs its own decks line-buffered (``stdbuf -oL``), which the offset, supply and threshold runs of the same CI read without a fault. The model bench now runs ngspice the same way. Every other row, run and the 4 faults of that run passed; all 60 offset runs took five windows, the largest offset 7.5 uV.
  Its 60 offset runs, against the same draws in the clean-clone CI run of af13b19 (gear and the 10 ns cap, the search of that time): 56 trip points within 1 uV. Four moved by more: ss_cold samples 20, 5 and 19 by -1.51, +1.29 and +1.28 uV, and ff_hot sample 9 by +1.02 uV. The means of the differences are +0.18, +0.16 and -0.08 uV at tt, ss_cold and ff_hot, and their spreads 0.48, 0.74 and 0.64 uV, against 0.41 uV for two independent 1 uV steps. At ss_cold sample 20 the integrator's zero crossing read 0.51 and 0.54 uV in the two runs; gear decided 0 at 2.51 uV and trapezoidal integration 1 at 2.0 uV, so the share of the trip point after the window's end, decided in the nanoseconds after the strobe, moved by at least 0.5 uV between the two integration methods. This misses the review's 1 uV on 4 of 60 samples; no row moves near its limit (offset at most 7.5 uV against 100 and 30).
  The clean-clone ``.ci/run`` of 65398b0, with the model bench line-buffered, took 91.1 minutes (5464 s; 657.3 user and 3.7 system CPU minutes): every configuration SIGNOFF PASS.
