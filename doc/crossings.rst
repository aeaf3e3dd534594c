Crossings
=========

The locked corners pair slow devices with cold, low supply and high-value passives, and fast devices with hot, high supply and low-value passives. The blocks were also run once at the crossings that the specification's ranges allow, outside CI. Each block has a short bench in ``benches/blocks/``, loaded by its next stage, and the whole comparator runs its decide bench. ``make crossings`` runs them all through ``benches/blocks/crossings.toml``, which defines the corners below and holds the blocks to the design targets listed under the table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.26 V
     - 85 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

Results after the resize for noise
----------------------------------

The preamplifier pair, the preamplifier and transconductor currents, the chopper switches and the plates were resized for the stretch noise row, and the integrator, latch and bias were drawn. ``make crossings`` was run again on commit e1734d2. Its latch bench stopped with "timestep too small" at ss_hot on the plate node, and it was run again with trtol 1 (the only change to that bench), which every corner passed. The block benches simulate the schematics from ``spice/``, and the decide bench the whole comparator with every analog block extracted. No mismatch was drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - VCM (V)
     - 0.3 to 0.5
     - 0.415
     - 0.445
     - 0.383
     - 0.380
     - 0.455
     - 0.377
     - 0.367
     - 0.466
   * - static supply current (uA)
     - 90 at most
     - 48.9
     - 47.9
     - 49.5
     - 49.1
     - 48.7
     - 49.0
     - 47.9
     - 49.5
   * - preamplifier gain A1
     - 5 to 12
     - 8.33
     - 11.42
     - 6.37
     - 6.32
     - 7.77
     - 9.39
     - 9.48
     - 7.53
   * - preamplifier output common mode (V)
     - 0.2 to 0.45
     - 0.299
     - 0.319
     - 0.275
     - 0.272
     - 0.331
     - 0.266
     - 0.261
     - 0.335
   * - preamplifier tail source to drain (V)
     - 0.2 at least
     - 0.565
     - 0.408
     - 0.729
     - 0.609
     - 0.511
     - 0.622
     - 0.408
     - 0.728
   * - gm2, plates together (uS)
     - 15 to 40
     - 50.3
     - 59.4
     - 44.7
     - 44.3
     - 43.1
     - 61.4
     - 59.9
     - 44.6
   * - gm output resistance, plates within 0.1 V (MOhm)
     - 10 at least
     - 3.78
     - 3.43
     - 3.58
     - 3.35
     - 4.15
     - 3.09
     - 3.31
     - 3.09
   * - input chopper on-resistance (kOhm)
     - 1.5 at most
     - 0.33
     - 0.50
     - 0.28
     - 0.36
     - 0.49
     - 0.25
     - 0.50
     - 0.28
   * - demodulator on-resistance, worst plate (kOhm)
     - 100 at most
     - 9.1
     - 93.6
     - 3.5
     - 4.8
     - 19.8
     - 5.0
     - 93.6
     - 3.5
   * - latch, wrong decisions at +-0.1 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decide, wrong or missing trips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chopper gap into phase B (ns)
     - 0.5 to 5
     - 1.15
     - 1.31
     - 1.03
     - 1.18
     - 1.57
     - 0.84
     - 1.31
     - 1.03
   * - chopper gap into phase A (ns)
     - 0.5 to 5
     - 1.22
     - 1.39
     - 1.09
     - 1.24
     - 1.65
     - 0.90
     - 1.39
     - 1.09

Every block works at every crossing, the integrator's reset leaves no difference, and the whole comparator decides every window correctly. The two transconductor targets are missed at every corner, because they were written for the earlier size: 1.1 uA a device into 3 pF plates. The transconductor now runs 2.2 uA a device into 6 pF, so its gm2 is about twice the old one while the gain to the window's end is the same, and its output resistance is about half while the time constant with the plates, 6 pF x 3.09 MOhm = 18.5 us at worst, is the one that the earlier design had (3 pF x 6.26 MOhm = 18.8 us). The offset bench of the clean-clone ``.ci/run`` of e1734d2 measures the terms that follow Vc at -1.3 uV/mV to -2.3 uV/mV. Both targets stand in ``signoff/pending`` with their figures.

Results before the resize
-------------------------

The figures come from one ``make crossings`` of commit 6bf1707 (5 min 20 s of wall time, 41 CPU minutes on 8 cores). The block benches simulate the schematics of the blocks from ``spice/``. The decide bench simulates the whole comparator with the drawn core extracted and the other blocks as schematics, with trtol kept at 7 as in ``signoff/erdoc.toml`` and reltol 1e-4 for every bench. No mismatch was drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - VCM (V)
     - 0.3 to 0.5
     - 0.410
     - 0.440
     - 0.378
     - 0.374
     - 0.450
     - 0.371
     - 0.361
     - 0.460
   * - VBP (V)
     -
     - 0.762
     - 0.632
     - 0.902
     - 0.783
     - 0.684
     - 0.847
     - 0.632
     - 0.902
   * - static supply current (uA)
     - 90 at most
     - 42.9
     - 42.0
     - 43.5
     - 43.1
     - 42.7
     - 43.0
     - 42.1
     - 43.4
   * - preamplifier gain A1
     - 5 to 12
     - 7.98
     - 10.82
     - 6.15
     - 6.11
     - 7.47
     - 8.93
     - 9.01
     - 7.21
   * - preamplifier output common mode (V)
     - 0.2 to 0.45
     - 0.300
     - 0.320
     - 0.276
     - 0.273
     - 0.332
     - 0.267
     - 0.262
     - 0.336
   * - preamplifier tail source to drain (V)
     - 0.2 at least
     - 0.575
     - 0.422
     - 0.735
     - 0.615
     - 0.519
     - 0.635
     - 0.423
     - 0.734
   * - gm2, plates together (uS)
     - 15 to 40
     - 27.1
     - 32.3
     - 23.9
     - 23.7
     - 23.0
     - 33.3
     - 32.5
     - 23.8
   * - gm output resistance, plates within 0.1 V (MOhm)
     - 10 at least
     - 7.86
     - 7.03
     - 7.35
     - 6.84
     - 8.57
     - 6.43
     - 6.80
     - 6.26
   * - gm output resistance, plates within 0.3 V (MOhm)
     -
     - 1.15
     - 2.02
     - 1.37
     - 0.84
     - 1.17
     - 0.76
     - 3.31
     - 0.66
   * - input chopper on-resistance (kOhm)
     - 1.5 at most
     - 0.73
     - 1.13
     - 0.60
     - 0.77
     - 1.08
     - 0.53
     - 1.13
     - 0.60
   * - demodulator on-resistance, worst plate (kOhm)
     - 100 at most
     - 9.1
     - 93.6
     - 3.5
     - 4.8
     - 19.8
     - 5.0
     - 93.6
     - 3.5
   * - latch, wrong decisions at +-0.1 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - integrator reset to 1 uV (ns)
     -
     - 62
     - 78
     - 55
     - 68
     - 114
     - 33
     - 64
     - 67
   * - decide, wrong or missing trips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chopper gap into phase B (ns)
     - 0.5 to 5
     - 1.15
     - 1.31
     - 1.04
     - 1.18
     - 1.57
     - 0.84
     - 1.31
     - 1.04
   * - chopper gap into phase A (ns)
     - 0.5 to 5
     - 1.22
     - 1.39
     - 1.09
     - 1.24
     - 1.65
     - 0.89
     - 1.39
     - 1.09

Every block works at every crossing, and the whole comparator decides every window correctly. The integrator reset leaves no difference at all without mismatch, so the reset time to 1 uV is the figure that shows margin: the reset is 469 ns long.

One target is missed at every corner, the crossings included: the transconductor output resistance is 6.3 MOhm to 8.6 MOhm with the plates up to 0.1 V apart, where the plan asked for 10 MOhm a node. The plan wanted 10 MOhm so that the second-order leak term, Vc·Tw²/(32τ²), stays under 2 uV. With 6.3 MOhm and 3 pF, τ is 19 us and the term is 1.7 uV for each mV of chopped offset. The offset bench of the clean-clone ``.ci/run`` of commit e4cda40 measures the whole of the terms that follow Vc at -1.0 uV/mV to -2.2 uV/mV, so a 3-sigma Vc of 1.0 mV leaves about 2 uV, inside the 5 uV that the offset budget gives these terms. The miss stands in ``signoff/pending`` with its figure.

The bench holds the plate difference and lets the common-mode feedback set the common mode, as in operation. With the plates 0.3 V apart, the common mode rises by 50 mV, so the plates reach 0.32 V and 0.62 V at tt rather than 0.25 V and 0.55 V, and the output resistance falls to about 1 MOhm on the high plate, where the input pair leaves saturation. The largest ripple that the offset runs of the same commit show is 84.5 mV, inside that range.

The demodulator's on-resistance reaches 94 kOhm at the 0.55 V plate at ss_cold and ss_cold_bcs, where its PMOS switch is barely on. With 31 fF on the gm output node that is a time constant of 3 ns, against the 1.1 us of the shortest phase.
