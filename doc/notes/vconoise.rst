VCO phase noise bench
=====================

The phase noise is an estimate by the impulse sensitivity function (ISF) method, because ngspice has no periodic noise analysis and its devices are silent in a transient. The bench builds its own deck of the core, the coil, ``gate_bias`` and the ``bias`` cell that feeds it, with ``div2`` biased from the bias cell's ``ib_div2`` and ``peak_det`` on the tank. The ladder holds the corner's class-C code (``classc_code`` of ``benches/vco_lib.py``, or ``CLASS_C_CODE`` where that function is missing) with ``bypass`` low, so the vgate filter is engaged and the transient starts from its own operating point with the gate bias settled. The bench finds the band that holds 3.30 GHz at 0.575 V of vtune, kicks outp 20 times with ±20 fC in a transient and reads each kick's phase shift against a kick-free reference run about six cycles later. The pair's drain noise comes from .noise on a copy of the pair device (thin or thick oxide, as the core has it) held at 64 bias points of one cycle. The coil's noise comes from .noise on the coil model, and the remaining tank loss is found from the pair's fundamental current and given the thermal noise of a resistor. Both sides are counted alike, because outn matches outp half a cycle later within a few millivolts. The core power (``core_mw``) is the mean tank and core current of the same reference run times vdd.

The first version planned the kick instants from the band-search frequency and compared two runs kicked with opposite signs. The kicked runs ran 0.1 to 0.3% slower than the band search, which is taken at 50 steps a cycle early in the settling, so the kick phases covered only 0.65 of a cycle at tt after a change of the core. The fit then filled the gap with an ISF of rms 1.07 and gave -107 dBc/Hz. The kicks are now placed on the crossings of a kick-free reference run, which steps them exactly 1/20 of a cycle apart, and the fit refuses phases with a gap wider than π/6. The kick signs alternate, so a phase error common to every kick (a breakpoint, a slow drift) moves only the 10th harmonic, which the six-harmonic fit leaves out.

The ISF holds the phase only for six cycles after a kick. The pair's gates and the varactor sections' bias nodes settle through rhigh feeds with time constants of about 20 and 50 ns, so their low-frequency noise changes the frequency rather than the phase, and the kicks do not see it. The bench therefore also measures the frequency gain of vgate and of each varactor bias node, from steps of 20 mV on sources that hold each node at its operating point in short runs at 50 steps a cycle, and their common-mode noise from .noise at the DC operating point. A core whose sections are biased from several nodes gets one gain and one noise table for each (``var0``, ``var1`` and so on), and the bench prints the part of each at 1 MHz. The sensing window holds enough cycles for a band down to 2.8 GHz, so the band walk of a new core does not stop on a slow band. A sensing run whose tank ends below 0.6 V differential peak, or falls to less than half its amplitude over the window, is refused, because a code too weak for class C still rings through the window after the start pulse and would give a frequency. The reference run of the kicks is held to the same floor over its last four cycles. The gains are taken 5 to 13 cycles after start-up and moved by about 3% when that window was shortened by one cycle.

With the first gate bias (a plain ladder from vdd with 1 pF on vgate) this frequency modulation set the total: -107.7 dBc/Hz at tt and -102.5 dBc/Hz at ss, against -120.7 dBc/Hz from the ISF alone at ss. A one-off .noise run on that ss deck split the gate common-mode noise at 1 MHz into about 70% from the ladder resistors, 18% from its tap switches and 16% from the core's gate feeds R1 and R2, because the 1 pF left a corner of a few MHz. The gate bias below filters vgate near 10 kHz once engaged.

The kit's NQS varactor (rfmode=1) stopped one of the bias-node sensitivity runs with "timestep too small" at the default reltol. When any of the runs stops, all of them are rerun at reltol 1e-4, because the gains are differences between them.

The first .noise runs on the pair device stopped with "ac input not found", because the noise input source had no AC value. The gate source now carries ac 1. A .noise run over several frequencies leaves the integrated noise plot current, so the spectrum is printed after setplot noise1.

The table gives the bench on the schematic with the thick-oxide core (60/0.6 µm pair, 8 nH coil) and this gate bias. The tt and ff rows are ``signoff sim signoff/jiafrac.toml vco_noise`` at the code of ``CLASSC_CODES`` in ``benches/vco_lib.py`` (6 at every corner). At ss, code 6 does not hold class C in band 4, and that run stops with "does not hold class C". The ss rows are the same measure run by hand (``vco_noise_lib.measure`` with the ss corner header and the same cells) at the codes given. Code 9 does not hold class C at ss either, so code 12 would be the failing code plus the sequencer's margin of 3.

.. list-table:: vco_noise with the thick-oxide core (schematic)
   :header-rows: 1

   * - Corner, code (vgate)
     - pn_1mhz_dbc
     - ISF part
     - vgate part
     - largest varactor part
     - core_mw
   * - tt, 6 (0.696 V)
     - -110.92
     - -118.74
     - -113.52
     - -117.78
     - 2.203
   * - ss, 10 (0.864 V)
     - -110.30
     - -117.25
     - -114.31
     - -115.54
     - 1.943
   * - ss, 12 (0.953 V)
     - -111.02
     - -117.24
     - -115.37
     - -116.29
     - 2.458
   * - ff, 6 (0.662 V)
     - -112.82
     - -119.28
     - -115.35
     - -120.45
     - 3.373

The vgate part no longer sets the total. A one-off .noise run on the ss deck of this core at code 10, outside the bench, split the gate common-mode noise at 1 MHz into about 70% from the core's gate feeds R1 and R2, 15% from the engage switch of the gate bias and 14% from Rf. The largest varactor part comes from the resistors of the core's section bias divider.

Gate bias
---------

This section describes the second core's ``gate_bias``, on which the runs of this file were made. The cell was then redrawn with every tap referred to the replica and code 15 at the supply, and its code map, current and settling are in the gate bias section of the start-up notes.

``gate_bias`` turns the 4-bit ladder code into vgate, the DC level of the pair's gates. Its taps are referred to a thick-oxide replica of the pair (sg13_hv_nmos, L 0.6 µm), so every code follows the pair's threshold and mobility over temperature and supply. The bias cell sources about 2 µA into ``iref``. Half of it runs the replica Mrep, whose gate-source voltage is tap 6, and the other half flows down six 45 kΩ rhigh units into a copy of the replica (Msink), which puts taps 0 to 5 about 50 mV apart below the replica's V_GS. Taps 7 to 15 lie on ten equal units from vdd down to a second replica (Mrep2), because a current source cannot feed a tap within 0.1 V of vdd at 1.14 V. A tree of transmission gates picks the tap, and a unity-gain buffer drives vgate. The buffer has an NMOS input pair on a 3 µA tail, a PMOS output device and a pull-down mirrored from the replica (2.7 µA at rest), whose gate is lifted through 0.2 pF when the first stage swings, so a step down is not slew limited.

The buffer reaches vgate through a 4 MΩ rhigh resistor (Rf) into a 2 pF cap_cmim (Cf). Cf alone puts the corner near 20 kHz, and the core's gate capacitance through its feeds lowers it further. While ``bypass`` is high, a transmission gate shorts Rf, and Cf is taken off vgate and charged from the buffer through 15 kΩ (a 30 ns time constant), so a code step sees only the core's load. When ``bypass`` falls, Cf joins vgate at the voltage that it already holds, and the noise of the ladder, the buffer and the bias cell is filtered from then on. ``bypass`` is inverted inside the cell.

.. list-table:: Ports of gate_bias
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ladder3 to ladder0
     - in
     - ladder code, ladder3 the most significant bit
   * - bypass
     - in
     - high: filter bypassed (start-up and the class-C walk); low: filter engaged
   * - iref
     - in
     - reference current from ``ib_gate`` of ``bias``; the node sits at the replica's V_GS (tap 6)
   * - vgate
     - out
     - gate bias of the pair
   * - vdd, vss
     - supply
     -

The codes below are vgate with the filter engaged, the bias cell feeding ``iref``, and every code set in turn (scratch deck of gate_bias and bias on the schematic, with the core replaced by two 18 kΩ feeds into 1.3 pF each and the ladder bits driven from sources through 1 kΩ). Codes 13 to 15 approach the buffer's top at the low supply, where the output stays below the tap.

.. list-table:: vgate in volts by ladder code
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
   * - 0
     - 0.372
     - 0.340
     - 0.385
     - 0.465
     - 0.309
   * - 1
     - 0.426
     - 0.401
     - 0.431
     - 0.513
     - 0.362
   * - 2
     - 0.480
     - 0.462
     - 0.477
     - 0.561
     - 0.415
   * - 3
     - 0.534
     - 0.523
     - 0.524
     - 0.609
     - 0.467
   * - 4
     - 0.588
     - 0.585
     - 0.570
     - 0.657
     - 0.520
   * - 5
     - 0.642
     - 0.646
     - 0.616
     - 0.706
     - 0.573
   * - 6
     - 0.696
     - 0.707
     - 0.663
     - 0.754
     - 0.626
   * - 7
     - 0.738
     - 0.723
     - 0.728
     - 0.781
     - 0.669
   * - 8
     - 0.789
     - 0.769
     - 0.787
     - 0.821
     - 0.721
   * - 9
     - 0.840
     - 0.815
     - 0.846
     - 0.861
     - 0.774
   * - 10
     - 0.891
     - 0.861
     - 0.905
     - 0.900
     - 0.826
   * - 11
     - 0.943
     - 0.907
     - 0.964
     - 0.940
     - 0.878
   * - 12
     - 0.994
     - 0.951
     - 1.023
     - 0.979
     - 0.929
   * - 13
     - 1.042
     - 0.990
     - 1.082
     - 1.014
     - 0.977
   * - 14
     - 1.079
     - 1.018
     - 1.136
     - 1.037
     - 1.013
   * - 15
     - 1.100
     - 1.034
     - 1.169
     - 1.048
     - 1.032

.. list-table:: Currents of the bias cell's new output and of gate_bias (same scratch deck, code 6)
   :header-rows: 1

   * - Corner
     - ib_gate, µA
     - ib_div2, µA
     - gate_bias supply, µA
     - gate_bias with iref, µA
   * - tt
     - 2.12
     - 49.0
     - 6.2
     - 8.3
   * - ss
     - 2.41
     - 56.4
     - 7.2
     - 9.6
   * - ff
     - 2.09
     - 46.9
     - 5.8
     - 7.9
   * - ss, -40 °C
     - 1.31
     - 30.9
     - 3.5
     - 4.8
   * - ff, 125 °C, 1.14 V
     - 3.44
     - 78.3
     - 10.6
     - 14.1

The cell stays within 10 µA at tt, ss and ff. The crossing at ff, 125 °C and 1.14 V draws more, because the constant-gm bias cell gives 3.4 µA there and the tail and pull-down follow the reference.

While bypassed, the precharge of Cf has a time constant of 30 ns. A one-code step in the class-C range brings vgate within 10% of its final value in 15 to 43 ns at tt, 22 to 52 ns at ss and 27 to 36 ns at ff (scratch deck as above, steps 8 to 7, 7 to 8 and 3 to 4, bypass high). Where the tree does not glitch (3 to 4), vgate settles in 15 ns at tt and 22 ns at ss. The slowest is 8 to 7, where every bit changes and the tree passes other taps for a moment, so that step at tt and ss is not within the quarter dwell of 32 ns. The core's gates follow through its own feeds (about 23 ns with the estimated load) and settle within 10% in 40 to 80 ns. A return from code 4 to the start-up code (14) takes about 145 ns at tt and 170 ns at ss, limited by the buffer's swing near vdd. Engaging the filter one dwell after the last step of a walk (codes 8 to 3, 128 ns a code) moved vgate by 2 mV at ss.

At ss and code 3, the noise on vgate at 1 MHz is 127 nV/√Hz with the filter bypassed and 8.3 nV/√Hz engaged (scratch deck above, .noise from the supply). With the filter engaged, vgate settles about 7 mV (an eighth of a code) above its bypassed level at ss, from leakage at 125 °C through Rf. At tt and ff the two levels agree within 0.1 mV.

Design notes
------------

- The first buffer had an NMOS output stage. It held vgate near 0.5 V for every code above 5, because the first stage, sitting on the input pair's tail, could not go low enough to turn the NMOS off. The output is now a PMOS with a mirrored pull-down.
- With Cf kept on vgate while bypassed, a one-code step took 150 to 230 ns and rang, because the output pole at 2 pF fell below the loop's crossover at a few µA. Cf is now off vgate while bypassed and charged through 15 kΩ.
- A 16/1 µm output device and a 1 µA tail left the first stage slew limited, and one-code steps took about 110 ns. A 4/0.5 µm output, a 3 µA tail and a 38 fF Miller capacitor brought them to 15 to 52 ns.
- Without the coupling capacitor on the pull-down's gate, a step of five codes down was still 60 mV short after 300 ns at tt.
- A ladder fed from the top by the reference current would need tap 15 at vdd at ss, which starves the whole ladder. The start-up taps now hang from vdd.
- A first run of the bench with the new gate bias on the first core (thin-oxide pair, code 1, ss) split the gate common-mode noise at 1 MHz into 38% from the core's gate feeds R1 and R2, 19% from Rf at 800 kΩ, 11% from Msink and the rest from the bias cell and the switches. Rf was raised to 4 MΩ.
- A first run of the bench on the thick-oxide core at ss and code 8 read its frequency gains from a tank that was dying out after the start pulse, and then stopped with "the runs drifted apart by more than a quarter cycle" on a reference run with no oscillation left. The sensing runs and the reference run now check the amplitude and say that the code does not hold class C.

Kick runs on the ladder's equivalent
------------------------------------

The reference and kicked runs carry the ladder of ``gate_bias`` as its Thevenin equivalent at the corner's class-C code and the output stage without its still devices, the same reduction that the tuning points of the ``vco`` bench use. The bench asks ``vco_point.PointBench`` for both (one DC sweep and two operating points, about 1 CPU-second) just before the kicks, and the bias cell's ``ib_gate`` drives the held ``iref`` net as in the tuning points. A kick run without an equivalent and a quiet output stage at its code fails instead of falling back to the whole cell. The bias-noise run and the sensing runs keep the whole cell, because they need the gate bias's own noise and operating point. The equivalent is checked against the whole cell at every corner by the ``vco`` bench (``full_deck_ppm``).

The kick runs set most of the bench's cost. At tt the bench took 107 and 122 CPU-seconds in two runs with the equivalent (``signoff sim`` on the schematic, beside other runs), against 257 in the CI run on commit f64eefb with the whole cell, where eight benches shared the cores. Every figure moved by less than its last printed digit or two.

.. list-table:: vco_noise at tt on the schematic, whole cell (CI run on f64eefb) and equivalent (signoff sim)
   :header-rows: 1

   * - Figure
     - Whole cell
     - Equivalent
   * - pn_1mhz_dbc
     - -111.87
     - -111.87
   * - core_mw
     - 2.935
     - 2.934
   * - isf_rms
     - 0.4126
     - 0.4128
   * - isf_dc
     - -0.0104
     - -0.0105
   * - freq_ghz
     - 3.3121
     - 3.3122
   * - flicker_corner_khz
     - 197.2
     - 197.0
   * - tank_rp_diff_ohm
     - 1240.6
     - 1240.8

The ``model`` bench repeats the estimate in its band and printed ``vco_pn_1mhz_dbc`` -111.87 at tt with the change. The ss and ff corners were not run with the equivalent. There the ``vco`` bench's full-deck check read 7.3 and 21.3 ppm in the CI run on f64eefb, and the kick plan follows the reference run's own crossings, so a shift of that size does not move the kick phases.
