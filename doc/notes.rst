Design notes
============

Each entry is a failure met while the circuit, its benches and the drawn core were built, with its cause and the fix.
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

The first latch ramp of the model bench failed on two of five samples at tt ("the latch ramp does not rise through the strobes").
  The fast descent to -2 mV overshoots by about 0.2 mV before the slow ramp turns it, so the first three strobes see falling voltages.
  The latch offset is now read from the lowest strobe on, and a decision of 1 before that point fails the bench.

The clean-clone .ci/run of 31251ad failed the model rows ("erdoc_seq.vvp: Unable to open", model bench, every run), and the spec check then waited 24 minutes for the bench's 30-minute time-out.
  The bench wrote the project's absolute path into the d_cosim arguments, and ngspice lowercases them, so a clone under a path with capitals could not find the sequencer.
  The bench now reaches the project through a lowercase link in its run folder, as signoff does for the deck benches. It was then run under a path with capitals (signoff sim, two samples and the nominal run at tt).
