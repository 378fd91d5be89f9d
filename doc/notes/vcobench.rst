VCO tuning bench
================

The ``vco`` bench runs every band and vtune as its own short transient, called a point. A point holds the core on its coil with the real ``bias``, ``div2`` and ``peak_det`` cells and the output stage of ``gate_bias``, starts from its own operating point at its final ladder code, kicks the tank, settles with the vgate filter bypassed, engages the filter and is read over a 10 ns window. The bench runs the 8 bands at vtune 0.30, 0.575 and 0.85 V at the corner's class-C code, four stress points at the start-up code and one full-deck check, at most four ngspice processes at once. ``benches/vco_point.py`` holds the points, and the ``model`` and ``pfd_cp`` benches reach them through ``vco_lib.tuning_table``.

Operating points
----------------

vtune comes from a DC source at the core's pin, so no loop filter settles within the point. The band bits come from sources behind 1 kohm, like the kit buffers that drive them in the product, and so does ``bypass``, which is asserted at the operating point and released with a 50 ps edge at the engage time. The ports carry the wire estimates of the earlier chain deck (20 fF on each tank node, 10 fF on the centre tap, 5 fF on vgate and the bias lines) and the divider and detector outputs carry their next-stage estimates. The supplies of the tank and of the core are measured apart.

A 25 mA pulse of 60 ps across the tank (1.5 pC) sets a class-C point near the amplitude that the start-up code leaves behind, which class C alone would not build up. ``Point(kick=vco_point.STARTUP_KICK)`` gives the 30 fC kick of a start-up run instead. The kick is a test stimulus at the tank, and no ideal source stands in for a block.

Every point runs in its own folder under the bench's run folder, named after its code, band, vtune and settle (``c9_b0_v850_s30``), with the kit's ``.spiceinit`` copied whole. The deck uses ``method=trap``, a 5 ps step limit, ``set num_threads=1`` and ``numdgt=12`` at ngspice's default reltol (1e-3, which the kit's ``.spiceinit`` leaves alone). The bench reaps each process itself and prints its CPU seconds.

Ladder equivalent
-----------------

The static ladder of ``gate_bias`` holds most of the cell's devices but does not move while a point runs, so each point sees it as a Thevenin equivalent taken from its own transistors at the point's code and corner, in the same bench run. The bench splits the ``gate_bias`` subcircuit of ``SIGNOFF_NETLIST`` by nets, never by device names. A device whose nets all lie in {vbuf, vgate, vfilt, vpre, bypass, bypassb, vdd, vss} belongs to the output stage (the filter resistor and capacitor, the bypass, engage and precharge switches, the bypass inverter and the wire capacitors on vbuf and vgate). Every other device belongs to the ladder, including any device that touches both vbuf and a ladder net. The two halves are written to ``gate_split.spice`` in the run folder as ``gate_bias_ladder`` and ``gate_bias_output``, each with ``vbuf`` as an extra port. A netlist without ``gate_bias``, without ``vbuf`` on both sides, or with an inner net shared by both halves fails the bench.

For each code the bench runs a DC deck in ``ladder_c<code>/``: the bias cell feeds ``iref`` as in a point, the ladder half sits at the code's bits, and a test current into vbuf is swept from -1 to +1 µA in nine steps. vbuf at zero current gives Vth, the slope of a straight line through the sweep gives Rth, and the voltage of ``iref`` at zero current is kept. A point then drives vbuf from Vth behind Rth into the copied output stage, and holds the bias cell's gate-bias output at the kept ``iref`` voltage, so the bias cell sees its load. A sweep that is short, garbled, not rising through zero current, of non-positive slope, or bent by more than a quarter of the line's span fails the bench. The sweep stays within ±1 µA because the second core's buffer changed its output resistance from 0.9 to 2.6 kohm over ±2 µA at tt.

Away from the start-up code the start level, its decode and its level shifters in the ``vboost`` domain do not move either. For each class-C code the bench runs two operating points of the output stage alone, behind the ladder's equivalent and with ``vboost`` at vdd, one with ``bypass`` high and one with it low (``output_c<code>/``). A start-path net (``start*`` or ``shift*``) that moves by no more than 1 mV between them is still. Every device whose nets are all still, or are the ladder bits, ``iref``, ``vboost`` or a supply, is left out of the point's output stage (``gate_bias_output_c<code>`` in ``output_c<code>/quiet.spice``), and a still net that a remaining device touches is held at its level by a source. The filter's own nets are never taken as still. On the current cells this leaves out 46 of the 66 devices and holds ``start15b``, ``shift_onb``, ``start_n4`` and ``start_out``, which takes about a fifth off a point's CPU time and moved a hold point at tt by 9 ppm. The start-up code keeps the whole output stage.

Timing
------

.. list-table:: Point timing
   :header-rows: 1

   * - Phase
     - Time
   * - operating point at the final code, bypass asserted, vbuf held
     - 0
   * - kick across the tank
     - 20 ps
   * - settle aids released at a class-C code (switches open at 21 ns, gate servo off by 22 ns)
     - 20 ns
   * - vbuf hold released
     - 22 ns at a class-C code, settle minus 20 ns at the start-up code
   * - filter engaged (bypass released, 50 ps edge)
     - settle, 30 ns for class-C points and 40 ns for start-up stress points
   * - read window
     - from 2 ns after the engage, 10 ns long
   * - end of a code within two codes of the failing code
     - 100 ns at least, read again over its last 10 ns

After the kick the pair's gate nodes need charge through their rhigh feeds, and that charge comes from vgate. Through a ladder output of 20 kohm (the second core at ss, class-C code 13) an 80 ns point without the hold read 655 ppm above a run of 812 ns, and 0.35% low in amplitude. vbuf is therefore held at the ladder's own Vth through a 10 ohm switch until 20 ns before the engage, in the full deck as well (at ``xgate.vbuf``). The held level is the ladder's output at zero current, so the point ends in the state it would reach without the hold, only sooner. The last 20 ns before the engage run on the ladder's own output.

A point is held only when the amplitude of the second 5 ns half of its window lies within 1% of the first half and above 0.6 V differential peak, and its frequency moves by no more than 500 ppm between the halves. Otherwise it is printed as decaying, growing, unsettled or dead and is left out of every figure. A point can ask for several windows (``Point(ends=...)``), each after the engage, and it is held only when every window is. A point given the failing code (``Point(failing=...)``) that lies within two codes of it runs to at least 100 ns and is read at the end as well, because a failing tank fades over up to 95 ns.

Settle aids
-----------

The tank settles within a few nanoseconds of the kick, but the mean levels of the nodes behind it do not. When the swing builds up, the charge on the pair's gates and on the varactor gates stays where it was, and because their capacitance is not linear, their mean voltages move away from their feeds. The gates then return to vgate through their rhigh feeds with a time constant of about 27 ns, and the varactor bias string (``vbiasc``, ``vbiasa``, ``vbiasb``, ``vbank``) takes the varactors' charge and returns to its operating point through its own resistors. Both pull the frequency. In scratch runs with the gates preset 12 and 18 mV above vgate the gates pulled it by roughly 140 ppm a millivolt. A scratch run of the cold hold point of the drift bench at tt (band 1, code 9, vtune 0.575 V, -40 °C, 1.26 V, read in 10 ns windows with the filter still bypassed) lay 1147, 697, 396, 177 and 53 ppm above its window at 200 ns at 40, 50, 60, 70 and 80 ns, falling towards about 275 ppm below it. The 80 ns settle of earlier versions was therefore still in that tail when it engaged.

At every class-C point the bench therefore steers both towards the state they settle to, and lets go before the engage:

- Each gate of the pair (``xvco.gate1``, ``xvco.gate2``) gets a current of 0.5 mS times the difference between its own mean and vgate. The mean comes from a unit-gain copy of the gate through a 1 kohm, 1 pF low-pass, which passes 0.8% of the swing. The current ramps to zero from 20 to 22 ns.
- Each node of the bias string sits behind a 1 kohm switch on a 1 nF capacitor, which charges to the node's operating point and holds it there until the switch opens at 21 ns.

The gates' final mean is vgate exactly, because their feeds carry no DC current, and the string's is its operating point, so the aids change where a point starts its last stretch, not where it ends. The bench fails when the core lacks any of the six nets. Start-up stress points and bypassed walk points run without the aids. The vbuf hold lasts until the aids are off. Released at 10 ns, while the servo still ran, the whole cell's buffer carried the gate feeds' current differently from its Thevenin equivalent, and the full-deck check at ff read 99.3 ppm apart against its 100 ppm. Held to 22 ns, the same pair read 19.3 ppm apart (scratch runs of the bench's ff decks).

With the aids the filter engages at 30 ns and the window is read from 32 to 42 ns. The table compares that window with later windows of the same aided deck run to 200 ns, and with the 92 ns point of the .ci/run on 1253154 (settle 80 ns, no aids). These were scratch runs of the benches' own decks on the current schematic cells, with the vbuf hold released at 10 ns. Holding it to 22 ns, as the bench now does, moved the ff point by 4 ppm.

.. list-table:: Aided 42 ns point against later windows of the same run, and the 92 ns point
   :header-rows: 1

   * - Point
     - 42 ns point against the 92 ns point
     - Later windows (52 to 200 ns) against the 42 ns point
   * - vco ff, code 8, band 0, 0.85 V
     - -67 ppm
     - -126 to +75 ppm
   * - vco tt, code 11, band 7, 0.30 V
     - -116 ppm
     - +28 to +67 ppm
   * - drift hot (125 °C, 1.14 V), code 7, band 1, 0.575 V
     - -41 ppm
     - -60 to +81 ppm
   * - drift cold (-40 °C, 1.26 V), code 9, band 1, 0.575 V
     - -227 ppm
     - -32 to +76 ppm

After the engage every run moves by up to about 130 ppm over the next 170 ns, because the engage itself steps vgate by about 2 mV, which the filter then holds. The 92 ns points read 41 to 227 ppm above the aided ones, which is the gate tail they had not finished. Amplitudes agree within 0.2%.

Stopped points
--------------

A point whose log says "Timestep too small", or whose wave ends before its stop, runs once more alone in its own folder at reltol 1e-4 (``retry.spice``), and the bench fails when it stops again. The CPU seconds of both runs are counted. No point stopped in the runs below. Note that the default reltol reads about 400 ppm low against 1e-4: tt, code 9, band 0, vtune 0.85 V, settle 150 ns without the hold read 3.425875 GHz in 70.6 CPU-s at the default and 3.427189 GHz in 154.7 CPU-s at 1e-4.

Device stress
-------------

The bench reads the subcircuits of the netlist and follows the instances ``xvco``, ``xdiv`` and ``xpeak`` down to every kit MOS device, including devices inside nested cells. It saves the node voltage of every terminal and takes, over each point's read window, the largest voltage across the terminal pairs that the kit's model cards limit. Thin-oxide devices (``sg13_lv_nmos``, ``sg13_lv_pmos``) give ``stress_thin_v`` over all six pairs, a varactor's gate-bulk included, held at 1.6 V. Thick-oxide devices (``sg13_hv_nmos``, ``sg13_hv_pmos``) give ``stress_thick_v`` over gate-source, gate-drain, drain-source and gate-bulk, held at 3.0 V. Every device of the three cells is counted, not only those tied to the tank, so the figure is the worst of a superset. The thick-oxide drain-bulk and source-bulk voltages are printed apart as ``stress_thick_bulk_v``, because the cards' 1.6 V for them cannot be met by their own 3.0 V drain-source with the bulk at ground. A netlist with no thick-oxide device on the tank gives ``stress_thick_v = 0`` and says so.

The class-C code is read at every tuning point. The start-up code runs at bands 0 and 7, each at vtune 0.30 and 0.85 V, because the lowest and the highest band at the ends of vtune swing most. The bench prints the device, the terminal pair, the band and the vtune that set each worst, for each code.

Full-deck check
---------------

At every corner the bench runs band 0 at vtune 0.85 V and the class-C code once more with the whole ``gate_bias`` cell and its ladder bits in place of the equivalent and the reduced output stage, with the same timing, hold and aids, and compares it with the same tuning point on the equivalent. The bench fails when the frequencies differ by more than 100 ppm or the amplitudes by more than 2%, or when either point is not held. It prints the differences as ``full_deck_ppm`` and ``full_deck_amplitude_pct``.

Without the hold the two decks did not agree within a short point. The whole cell's buffer rang back past its level after the kick, while the equivalent recovered smoothly, so at tt a 60 ns point read 276 ppm apart on the two decks, and their readings with the filter still bypassed were 54 ppm apart only 120 ns after the kick. With the hold the 80 ns points read 13 ppm apart. With the reduced output stage, the aids and the 42 ns points the ``signoff sim`` runs of the vco bench read 15.8, -1.4 and 19.3 ppm apart at tt, ss and ff (the .ci/run on 1253154 read 14.0, -5.2 and 39.9 with 92 ns points).

Class-C code
------------

``vco_lib.classc_code(corner)`` returns the class-C code of tt, ss or ff, and of ``SIGNOFF_CORNER`` when no corner is given (tt when it is not set). The codes (tt 11, ss 13, ff 8) are the failing code of the walk on band 7 plus the margin of 4, from the ``vco_startup`` and ``vco_drift`` benches on the ladder with its temperature offset. ``CLASS_C_CODE`` stays as the tt value for older callers, and ``STARTUP_CODE`` is 15.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - range_low_ghz, range_high_ghz
     - ends of the contiguous coverage around 3.28 GHz, held points only
   * - overlap_min_pct
     - smallest overlap of two bands adjacent in frequency, as a share of the narrower
   * - kvco_min_mhz_v, kvco_max_mhz_v, kvco_lock_min_mhz_v, kvco_lock_max_mhz_v
     - slope between adjacent vtunes of a band, and of those segments that touch 3.20 to 3.36 GHz
   * - core_mw_min, core_mw_max, core_ma_max
     - core and tank power at vdd over whole cycles of each window
   * - amplitude_min_v, amplitude_max_v
     - differential peak over the second half of each window
   * - stress_thin_v, stress_thick_v
     - largest terminal pair of any thin-oxide and thick-oxide device, both codes
   * - full_deck_ppm, full_deck_amplitude_pct
     - equivalent against the whole ``gate_bias`` at band 0, vtune 0.85 V
   * - dead_points
     - tuning points not held
   * - cpu_seconds, wall_seconds
     - the bench's CPU and wall time, also printed as a line for the CI log

Runs
----

Every run below is a schematic run of the ``vco`` bench at the class-C code of its corner, on a machine that other benches shared (load 4 to 6 on 8 cores). The runs by hand used ``benches/vco.py`` with the second core's cells as committed on 41987ad. The ``signoff sim`` runs used the netlist of that moment, whose ``gate_bias`` was being redesigned (mirrored upper string, tt code 9 at 0.780 V against 0.840 V before), so its figures belong to an unfinished ladder.

.. list-table:: Bench runs (schematic)
   :header-rows: 1

   * - Run
     - CPU-s, wall s
     - CPU-s a point: class C, start-up, full deck
     - range_low, range_high, GHz
     - overlap_min_pct
     - stress_thin_v, stress_thick_v
     - full_deck_ppm
   * - by hand, tt, second core
     - 905, 238
     - 31.3 (27 to 36), 20.3, 71.6
     - 3.026, 3.426
     - 67.37
     - 1.331, 2.406
     - -12.8
   * - by hand, ss, second core
     - 823, 215
     - 29.1 (27 to 32), 15.5, 60.5
     - 2.972, 3.408
     - 66.79
     - 1.173, 2.034
     - +7.5
   * - by hand, ff, second core
     - 988, 258
     - 33.7 (28 to 44), 23.8, 83.5
     - 3.094, 3.460
     - 68.32
     - 1.545, 2.830
     - -0.6
   * - ``signoff sim signoff/jiafrac.toml vco --corner tt``, ladder under redesign
     - 1021, 268
     - 35.5 (30 to 44), 19.4, 88.7
     - 3.054, 3.466
     - 68.31
     - 1.291, 2.411
     - -39.5
   * - ``signoff sim``, ss, ladder under redesign
     - 951, 245
     - 33.4 (27 to 40), 16.1, 83.8
     - 2.983, 3.424
     - 67.13
     - 1.175, 2.027
     - -13.2
   * - ``signoff sim``, ff, ladder under redesign
     - 1155, 297
     - 40.1 (32 to 49), 23.2, 96.5
     - 3.108, 3.479
     - 68.88
     - 1.452, 2.829
     - -37.1

Every point held, no point stopped, and every amplitude differed by less than 0.01% between the full deck and the equivalent. The plan gives the bench 20 CPU-minutes a corner, and these runs took 13.7 to 19.3.

Points against the chains
-------------------------

The chain bench that came before ran each corner as long transients through staircases of band and vtune at reltol 1e-4, with the filter engaged from the start. On the same cells its sign-off run (CI on 4bff497) gave range_low 3.035, 2.976 and 3.106 GHz and range_high 3.435, 3.412 and 3.474 GHz at tt, ss and ff, so the points read 4 to 14 MHz lower. Two things make up the difference, both measured at tt, code 9, band 0, vtune 0.85 V on the equivalent deck. A chain-like deck (filter engaged from the operating point, read at 140 to 150 ns) read 3.435649 GHz at reltol 1e-4, the chain's figure, with vgate at 0.8271 V, 13.2 mV below the ladder's 0.8403 V, because the tank's pull on vgate recovers only through the engaged filter. At the default reltol the same deck read 3.434208 GHz. The point, settled with the filter bypassed, read 3.426101 GHz with vgate at 0.8398 V. Of the 9.5 MHz, 1.4 MHz is the reltol and 8.1 MHz is the sag of vgate that the chains read. The chains therefore read the top of each band high, as the third design review found for short points started with the filter engaged. The overlap and the stress moved by less than 1% (overlap 67.37, 66.79 and 68.32% against 67.6, 67.3 and 68.3%, thick-oxide stress 2.406, 2.034 and 2.830 V against 2.411, 2.026 and 2.832 V).

VCO bench cuts
--------------

The three VCO benches spend their time as the table shows, in CPU-seconds of ngspice at tt in the CI run on f64eefb (schematic). The noise bench prints no CPU time a run, so its share is estimated from the file times of its runs.

.. list-table:: Where the time goes at tt
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s
   * - ``vco``
     - 24 class-C points, 4 start-up points, full-deck check, rail
     - 499, 157, 67, 154
   * - ``vco_startup``
     - 2 start-up cases, 2 walk points, 6 engaged points, 2 start-up code points, rail, ladder sweeps
     - 87, 108, 153, 72, 190, 18
   * - ``vco_noise``
     - reference and kicked runs, everything else (estimate)
     - about 225, about 30

Every point of the tuning bench is read by a row, so that bench is unchanged. The start-up bench now finds the ladder's equivalent and the quiet output stage of a code the first time a hold point asks for it, instead of for all 16 codes before the first point. In ``signoff sim signoff/jiafrac.toml vco_startup --corner tt`` it swept codes 15, 7, 8 and 10 in 4 CPU-s instead of 18, and printed every figure of the CI run unchanged. The codes swept follow the walk, so ss and ff sweep their own codes. No figure changes at any corner, because an equivalent is the same DC sweep and pair of operating points whenever it runs.

The rail run that both benches start for the start-up code was 600 ns long, set in ``benches/vco_point.py``, and its level settles well before that, so it now stops at 400 ns. A run of the same rail deck by hand at tt (ngspice, one thread, 10 ps step) stopped at 400 ns and read vboost at 2.221506 V over its last 100 ns, the level of the 600 ns run to within 1 µV, in 103 CPU-s. The CI waves of the 600 ns runs give the 400 ns level within 0.01 mV at ss and ff as well. The 200 ns taken off is 25 reference periods, so the read window keeps its phase against the pump's clock. A 96 ns window read 0.04 to 0.10 mV lower through the pump's ripple. With the 400 ns run, ``signoff sim signoff/jiafrac.toml vco_startup --corner tt`` printed every figure of the CI run unchanged, the rail at 2.2215 V, and the rail took 90 CPU-s against 190 there (beside other bench runs in both). A 25 ps step limit took the 400 ns run to 54 CPU-s but moved the level by -0.12 mV, and a 50 ps limit to 32 CPU-s and -0.33 mV.

The noise bench spends most of its time in the reference and kicked runs, which carry the whole ``gate_bias``. The noise measurement was run by hand at tt (``vco_noise_lib.measure`` on the CI cells, one thread) with those two runs on the ladder's Thevenin equivalent and the quiet output stage of code 10, as the tuning points use them. It took 107 CPU-s against 192 CPU-s for the unchanged measurement on the same machine. pn_1mhz_dbc read -111.870 dBc/Hz in both, core_mw 2.9341 against 2.9353 mW, isf_rms 0.41277 against 0.41261, and the carrier moved by 42 ppm. The bench keeps the whole cell, because these runs are set in ``benches/vco_noise_lib.py``.
