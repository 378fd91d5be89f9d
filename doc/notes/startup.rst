Start-up, class-C hold and drift benches
========================================

The transistor start-up bench no longer runs the walk. A walk with the logic co-simulated costs about 13 CPU-seconds a simulated nanosecond, because the XSPICE devices lower ``trtol`` to 1 and the kit's varactor needs ``reltol=1e-4``, and a walk at the product dwell lasts about 3 µs a band. The ``vco_startup`` bench instead runs short hold runs of single codes, without XSPICE, at about 2 to 2.5 CPU-seconds a nanosecond. The walk itself is checked in the ``logic`` bench and the model, and on transistors with ``make sweeps``.

Hold runs
---------

Every hold run starts at the start-up code from the transient's own operating point. A 1 mA pulse of 20 ps on the tank stands in for device noise. The oscillation builds and the bias settles for ``T_BUILD`` (12 ns), then the ladder bits step to the code under test, and ``gate_bias`` follows with ``bypass`` held high, as during the product's walk. After a settle of 8 ns the code is judged over ``T_JUDGE`` (10 ns). A code whose amplitude or ``vgate`` still moves, without having lost ``amp_ok``, is run again with a settle of 50 ns and then 120 ns (``SETTLES`` in ``benches/hold_lib.py``).

The deck holds the real blocks between the core and the detector: the coil model, ``vco_core``, ``gate_bias`` fed from the ``bias`` cell's ``ib_gate``, ``div2`` biased from ``ib_div2``, ``peak_det``, and the ``comparator`` clocked at 125 MHz through a kit ``sg13g2_buf_4``. The logic's bits come from 1 kΩ sources, like the kit buffers that drive them in the product.

A code is held when the window holds whole cycles, ``amp_ok`` stays high at every point, the differential amplitude at its end is above 0.8 V, and the amplitude over the window's last fifth is within 5% of that over its first fifth. A code that cannot sustain class C loses a few percent of its amplitude a nanosecond, so it fails the 5% test well within 10 ns. The bench stops with an error, rather than judging, when ``vgate`` still moves by more than 5 mV inside the window, because a bias that has not settled would read as a failing code. This check applies after the longest settle.

Zero crossings count only after the signal has gone below -20 mV, so that solver noise around zero before the kick or after a collapse is not read as cycles.

Start-up bench
--------------

You run it inside sign-off as any other bench, or by hand:

.. code-block:: sh

   signoff sim signoff/jiafrac.toml vco_startup --corner tt

The bench first finds the bands that hold 3.20 and 3.36 GHz. It starts at the band given for each target in ``FIRST_BANDS`` and measures the band's frequency at vtune 0.30 and 0.85 V at the tuning bench's class-C code, moving one band at a time until the target lies between them. With a correct table this costs two short runs a target.

In each band the failing code is found by bisection between code 13 and the floor (code 0). The walk steps down from the start-up code until ``amp_ok`` drops, so the failing code is the highest code that does not hold. The class-C code is the failing code plus ``CLASSC_MARGIN`` (3, set by the lead from the drift bench), or the floor when every code holds. A final run per band holds the start-up code for 20 ns after the build-up, then the class-C code for 20 ns. Current and amplitude are averaged over the last 12 ns of each hold.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``current_cut_pct``
     - core current saved by the class-C code against the start-up code, the smaller of the two bands
   * - ``amplitude_diff_v``
     - differential peak at the class-C code, the smaller of the two bands (0 when the code is not held)
   * - ``failing_code_bandN``, ``classc_code_bandN``
     - failing code (-1 when every code holds) and class-C code of band N
   * - ``cpu_seconds``, ``wall_seconds``
     - ngspice CPU time and elapsed time of the bench

Drift bench
-----------

``vco_drift`` calibrates at one end of temperature and supply and holds the result while both cross to the other end. The ends are -40 °C at 1.26 V and 125 °C at 1.14 V, with the corner's process and passives. ngspice holds the temperature fixed within an analysis, so the crossing is made in three quasi-static steps (the two ends and 42.5 °C at 1.20 V). For each step the bench writes its own header from ``$SIGNOFF_HEADER`` with the ``.temp`` and ``.param vdd`` lines replaced, and runs fresh hold runs there.

At the calibration end the bench finds the bands that hold each target and the failing code in each, exactly as the start-up bench does. At each step it then runs the calibrated band and class-C code at vtune 0.30, 0.575 and 0.85 V. The step counts as lost when ``amp_ok`` drops in any of the three runs after the step has settled, or when the 0.575 V run is not held. Otherwise the lock-point vtune for the target is interpolated between the three frequencies, and extended from the end segment when the target lies outside them. At the other end the failing code in the calibrated band is searched too, which gives the margin needed.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``drift_vtune_min_v``, ``drift_vtune_max_v``
     - lowest and highest lock-point vtune over every step that held
   * - ``drift_amp_lost``
     - steps where ``amp_ok`` was lost
   * - ``margin_needed_codes``
     - least margin above the calibration end's failing code that holds at the other end, the largest over both directions and targets (at least 1)

Runs are shared between the directions when their band, code, vtune and step agree.

Start-up walk
-------------

``make sweeps CORNER=tt`` runs the product's walk on transistors with the logic in ``d_cosim`` at the product dwell of 16 reference cycles, in each band of ``FIRST_BANDS``. It writes ``doc/sweeps/startup_walk_tt.txt``, with a failure line for any band that failed, and that file is committed. Expect several hours a band.

Runs
----

Every run below was made by hand with the ``SIGNOFF_*`` variables set as sign-off sets them, single-threaded ngspice and at most three processes at once. Unless stated, it is at tt (27 °C, 1.2 V, ``/tmp/hdr/tt.spice``).

Three netlists were used. The *stub* netlist holds the first-round cells (48/0.26 µm thin-oxide pair, 2.9 nH coil) with scratch wrappers for the new ports of ``bias`` and ``gate_bias``. The *hybrid* netlist holds the first-round core with the second-round ``bias``, ``div2`` and ``peak_det`` from ``build/spice``. In both, ``gate_bias`` is a scratch stand-in in which an ideal behavioural source gives the first-round ladder's tap voltage, (5 + code)/30 of vdd, through 100 Ω. These are exploration netlists, not sign-off ones, and their figures show only that the benches work. The *tree* netlist holds the six cells as they stood in ``build/spice``.

Start-up bench, stub netlist, tt:

.. list-table::
   :header-rows: 1

   * - Band (target)
     - Failing code
     - Class-C code
     - Start-up mA / V
     - Class-C mA / V
     - Cut
   * - 4 (3.20 GHz)
     - 1
     - 4
     - 8.46 / 2.67
     - 6.31 / 2.19
     - 25.4%
   * - 1 (3.36 GHz)
     - 0
     - 3
     - 7.93 / 2.70
     - 5.62 / 2.20
     - 29.2%

This gives ``current_cut_pct`` = 25.4 (against 35) and ``amplitude_diff_v`` = 2.19. The run took 1006 CPU-seconds and 596 s of wall time. Codes 1 and 0 failed only after the 50 ns settle, where their amplitude still fell by 5% in 10 ns. This run predates the 120 ns settle.

Drift bench, hybrid netlist, tt (76 hold runs, about 2670 process-seconds and 15 minutes of wall time, against a budget of 10 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Target
     - Band
     - Failing / class-C code
     - Failing code at the other end
     - Steps held (cal, middle, other)
   * - -40 °C, 1.26 V
     - 3.20 GHz
     - 3
     - -1 / 0
     - 13 (no code holds)
     - held (vtune 0.375 V), lost, lost
   * - -40 °C, 1.26 V
     - 3.36 GHz
     - 0
     - -1 / 0
     - 13 (no code holds)
     - held (vtune 0.287 V), lost, lost
   * - 125 °C, 1.14 V
     - 3.20 GHz
     - 4
     - 3 / 6
     - 13 (no code holds)
     - held (vtune 0.526 V), held (0.628 V), lost
   * - 125 °C, 1.14 V
     - 3.36 GHz
     - 1
     - 2 / 5
     - 13 (no code holds)
     - lost, lost, lost

The figures were ``drift_vtune_min_v`` = 0.287, ``drift_vtune_max_v`` = 0.628, ``drift_amp_lost`` = 8 and ``margin_needed_codes`` = 15, which means that no margin holds. In every "no code holds" case the run at code 13 oscillated at 1.86 to 1.96 GHz with about 2.9 V of differential peak, far below every band. The hybrid netlist pairs the first-round core with the second-round ``div2`` and ``peak_det``, so this says nothing yet about the new core. The first drift run stopped at the first such case, and the bench now reads it as a band where no code holds. The bench was then rerun in the same folder by a scratch wrapper that reused the finished hold runs, so the figures above come from that rerun. Since then a run below 2.8 GHz counts as lost with its frequency in the reason.

Start-up bench, tree netlist, tt. It holds the second-round core (60/0.6 µm thick-oxide pair, 8 nH coil), ``gate_bias``, ``bias``, ``div2`` and ``peak_det`` as they stood in ``build/spice`` at 04:37 UTC. At the class-C guess code 6 band 0 spans 3.177 to 3.296 GHz and band 2 spans 3.101 to 3.212 GHz, so no band holds 3.36 GHz at tt and the bench goes on in band 0 with ``targets_missed`` = 1. The start-up code gives 2.27 V of differential peak at 3.6 mA. After the step from code 14 to code 6 ``vgate`` falls at about 13 mV/ns and then settles with a tail of about 15 ns, still moving by 10 mV in the 10 ns window that follows a 50 ns settle, with the core current falling from 3.6 to 2.2 mA. After a step to code 3 it still moved by 47 mV in that window, so the bench stopped with an error, and the 120 ns settle was added.

The bench was then rerun in the same folder with a scratch wrapper that reused the finished runs, settled for 8, 50 and 120 ns, and let ``vgate`` move by up to 15 mV in the window instead of 5 mV. Code 6 was read as held after 50 ns on that looser check.

.. list-table::
   :header-rows: 1

   * - Band (target)
     - Failing code
     - Class-C code
     - Start-up mA / V
     - Class-C mA / V
     - Cut
   * - 2 (3.20 GHz)
     - 5
     - 8
     - 3.56 / 2.27
     - 2.42 / 2.02
     - 32.1%
   * - 0 (3.36 GHz, not reached)
     - 5
     - 8
     - 3.53 / 2.28
     - 2.41 / 2.05
     - 31.7%

This gives ``current_cut_pct`` = 31.7 (against 35) and ``amplitude_diff_v`` = 2.02. Code 5 collapsed in band 2 and fell from 1.59 to 1.13 V in band 0 after 120 ns. The hold runs of all four attempts took about 1870 process-seconds, of which the last attempt took 1074 CPU-seconds and 551 s of wall time. A clean run of this netlist therefore needs about 30 CPU-minutes, over the 20-minute budget, because most codes need the 120 ns settle.

The same wrapper at ss (125 °C, 1.14 V, ``/tmp/hdr/ss.spice``, tree netlist) found 3.20 GHz in band 2 and 3.36 GHz in band 0. In both bands code 8 collapsed and code 9 held, so the class-C code is 11. The start-up code gave 2.42 and 2.41 mA at 1.78 and 1.81 V, and code 11 gave 1.98 and 1.99 mA at 1.62 and 1.68 V (bands 2 and 0). This gives ``current_cut_pct`` = 17.1 and ``amplitude_diff_v`` = 1.62, in 1628 CPU-seconds and 818 s of wall time.

Not run with that wrapper and the tree netlist: ``vco_drift``, ``vco_startup`` at ff, ``signoff sim`` of either bench, and ``make sweeps``. A walk at the product dwell simulates about 4.3 µs a band, which at 13 CPU-seconds a nanosecond is about 15 hours a band.

Design failures
---------------

- Stub ``gate_bias`` with the first-round ladder. Cause: the unbuffered resistor ladder and its output capacitance moved ``vgate`` by 10 to 37 mV inside the judging window. Fix: the scratch stub drives ``vgate`` from an ideal source, and the bench stops with an error instead of judging while ``vgate`` moves by more than 5 mV.
- Slow gate feeds. Cause: the first core's 18 kΩ gate feeds and 1 pF DC blocks (about 18 ns) left weak codes losing 5% of their amplitude in the 10 ns window after an 8 ns settle, although they were only settling. Fix: a code that drifts without losing ``amp_ok`` or floor is run again with a 50 ns settle before it is judged.
- Noise read as cycles. Cause: solver noise around zero before the kick gave crossings two points apart. Fix: a rising crossing counts only after the signal has gone below -20 mV.
- Second-round ``gate_bias`` (tree netlist with the first core, tt). Cause: after a step from code 14 to code 13 ``vgate`` fell at about 1.6 mV/ns and still moved by 15 mV in the window (hold run of band 3, code 13). Fix: the unsettled run is now rerun with the 50 ns settle, and the bench stops with an error when ``vgate`` still moves then.
- Tank ripple read as a moving bias (second core, CI run on b60a4db). Cause: with the filter bypassed, ``vgate`` carries about 9 mV peak to peak at the tank frequency from the two gate feeds, and the guard compared two single samples of it, so every corner stopped with "vgate still moves by 5.6 to 8.7 mV". The mean of ``vgate`` in band 4, code 6 at tt moved by about 1 mV over the last 20 ns of the 120 ns settle. Fix: the guard compares the means over the first and last fifth of the judging window (tests: a settled ``vgate`` with 9 mV of ripple holds, a 1 mV/ns ramp in either direction under the same ripple stops, 0.5 mV/ns holds). ``signoff sim signoff/jiafrac.toml vco_startup --corner tt`` then finished in 1066 s of wall time and 2087 CPU-seconds: failing code 5, class-C code 8 in bands 0 and 4, cut 31.7 and 32.7%, class-C amplitude 2.05 and 1.99 V. With the same guard, ``signoff sim signoff/jiafrac.toml vco_startup --corner ss`` (f4aae0f with the vco bench change of f6dd944, which the start-up bench does not use) finished in 1005 s of wall time and 1944 CPU-seconds: 3.20 GHz in band 4 and 3.36 GHz in band 0, failing codes 9 and 8, class-C codes 12 and 11, cut 9.9 and 17.1%, class-C amplitude 1.66 and 1.68 V.
- A lost tank read as a moving bias (second core, ``signoff sim signoff/jiafrac.toml vco_startup --corner ff`` on f6dd944). Cause: in band 1 at code 1 the tank stopped about 95 ns after the step, and ``vgate``, no longer pulled by the tank's rectified swing, climbed back by 5.1 mV over the judging window of the 120 ns settle, so the guard stopped the bench although the code was plainly lost. Fix: the guard applies only to an oscillation that is still live; a window with too few cycles, a wrong mode, amp_ok low or an amplitude below the floor is lost whatever ``vgate`` does (test: a stopped tank under a 1 mV/ns ramp of either sign is lost, a live one under the same ramp stops the bench).
- Time points printed alike (the same ff run, once the guard was moved). Cause: the final run of band 1 took two time points about 1 fs apart at the ladder step at 128 ns, and wrdata, which prints nine significant digits by default, wrote both as 1.28000000e-07, so the reader refused the wave as not rising. Fix: every deck that writes a wave for a reader that needs a rising time column sets ``numdgt=12`` (hold, tuning, noise, pump, loop, divider and block-check decks).
- Drift bench finds no band for 3.36 GHz at the cold end (second core, CI run on 4bff497, tt). At -40 °C and 1.26 V the bench picked band 2 for 3.20 GHz (failing code 3) and then stopped with "no band holds 3.360 GHz" after about 37 minutes, so the drift rows have no figure at tt. Cause: not traced yet. At the nominal tt point band 0 reaches 3.435 GHz at 0.85 V (vco bench, same run), so the range itself is not the first suspect; the drift bench's choice of bands to probe at that end is. Fix: none yet; the drift rows stay in ``signoff/pending``.

Gate bias
---------

``gate_bias`` turns the 4-bit ladder code into vgate. Every tap is referred to a thick-oxide replica of the pair (``Mrep``, sg13_hv_nmos at L 0.6 µm in four 0.5 µm fingers), which carries all of ``iref`` from the ``bias`` cell. The replica's V_GS is code 7. One replica finger (``Msink``) draws a quarter of ``iref`` down a lower string of seven 70 kΩ rhigh units, which gives codes 6 to 0. A second finger (``Mcopy``) sets the same current in a PMOS mirror, and its copy (``Mps``) drives that current from tap 14 down an upper string of seven equal units into the replica, which gives codes 8 to 14. A code therefore sits a whole number of I·R steps from the replica at every corner, and no tap takes its voltage from vdd. Code 15 is the start-up code. It takes the buffer input to vdd and ties ``vbuf`` to vdd through ``Mup``, so it sits at the supply at every corner, which is as high as a supply-fed ladder can go.

The unity-gain buffer has an NMOS input pair on half of ``iref`` and a PMOS output whose pull-down is driven by a floating class-AB control (``Mfp``, ``Mfn`` and their two bias stacks), so a step down is not limited by a fixed pull-down current. The output stage is unchanged: ``Rf``, ``Cf`` on ``vfilt``, the bypass, engage and precharge switches and the bypass inverter keep their sizes and net names.

You check the cell with the ladder check. It runs ``gate_bias`` fed from the ``bias`` cell, with the core's gate network as its load (``vco_core`` with its tank nodes held at the supply, so it cannot oscillate), and the ladder bits and ``bypass`` driven through 1 kΩ:

.. code-block:: sh

   python3 benches/checks/ladder.py            # every corner
   python3 benches/checks/ladder.py tt ss ff   # some of them

For each corner it prints the operating-point vgate of every code, the replica's V_GS, the step per code, the largest current that the cell draws from vdd (its own supply pin and ``iref``), the number of codes above the second core's class-C voltage (0.840 V at tt, 0.990 V at ss and 0.663 V at ff, the bench codes 9, 13 and 6 on the second core's ladder), and the slowest step of a walk with the filter bypassed. The walk holds every code for one 128 ns dwell, from code 15 down to code 0 and back up, so every one-code step is seen in both directions. A step has settled once vgate stays within a tenth of the step of the target code's operating point. The check fails a corner that draws more than 10 µA, has a step that does not rise with the code, or has a step slower than a quarter of the dwell (32 ns).

The figures below come from that check on the schematic of this cell (``python3 benches/checks/ladder.py``, all seven corners, 172 CPU-seconds in two processes). Corners without a temperature or supply are at their sign-off values (tt 27 °C and 1.2 V, ss 125 °C and 1.14 V, ff -40 °C and 1.26 V).

.. list-table:: vgate in volts by ladder code
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
     - tt, -40 °C, 1.26 V
     - tt, 125 °C, 1.14 V
   * - 0
     - 0.451
     - 0.426
     - 0.452
     - 0.553
     - 0.369
     - 0.488
     - 0.391
   * - 1
     - 0.486
     - 0.466
     - 0.483
     - 0.584
     - 0.404
     - 0.521
     - 0.429
   * - 2
     - 0.522
     - 0.505
     - 0.513
     - 0.614
     - 0.439
     - 0.554
     - 0.467
   * - 3
     - 0.557
     - 0.545
     - 0.544
     - 0.645
     - 0.474
     - 0.587
     - 0.505
   * - 4
     - 0.593
     - 0.585
     - 0.575
     - 0.676
     - 0.509
     - 0.620
     - 0.544
   * - 5
     - 0.628
     - 0.625
     - 0.606
     - 0.707
     - 0.544
     - 0.653
     - 0.582
   * - 6
     - 0.664
     - 0.665
     - 0.637
     - 0.738
     - 0.578
     - 0.686
     - 0.620
   * - 7
     - 0.699
     - 0.705
     - 0.668
     - 0.769
     - 0.613
     - 0.719
     - 0.659
   * - 8
     - 0.740
     - 0.747
     - 0.706
     - 0.801
     - 0.654
     - 0.758
     - 0.701
   * - 9
     - 0.780
     - 0.790
     - 0.743
     - 0.833
     - 0.694
     - 0.797
     - 0.744
   * - 10
     - 0.820
     - 0.833
     - 0.781
     - 0.865
     - 0.735
     - 0.836
     - 0.787
   * - 11
     - 0.860
     - 0.876
     - 0.819
     - 0.897
     - 0.775
     - 0.875
     - 0.830
   * - 12
     - 0.901
     - 0.919
     - 0.857
     - 0.930
     - 0.816
     - 0.914
     - 0.873
   * - 13
     - 0.941
     - 0.961
     - 0.894
     - 0.962
     - 0.856
     - 0.952
     - 0.915
   * - 14
     - 0.981
     - 1.005
     - 0.932
     - 0.994
     - 0.896
     - 0.991
     - 0.958
   * - 15
     - 1.200
     - 1.140
     - 1.260
     - 1.140
     - 1.139
     - 1.260
     - 1.139

.. list-table:: Replica, steps, current and settling
   :header-rows: 1

   * - Corner
     - Replica V_GS, V
     - Step, codes 0 to 7, mV
     - Step, codes 7 to 14, mV
     - Supply, µA
     - Codes above the class-C voltage
     - Slowest step down, ns
     - Slowest step up, ns
   * - tt
     - 0.700
     - 35.4 to 35.5
     - 40.2 to 40.2
     - 5.18
     - 5
     - 73
     - 75
   * - ss
     - 0.704
     - 39.6 to 39.9
     - 42.8 to 43.1
     - 5.77
     - 2
     - 79
     - over 128
   * - ff
     - 0.671
     - 30.8 to 30.9
     - 37.7 to 37.8
     - 5.41
     - 9
     - 62
     - 55
   * - ss, -40 °C
     - 0.764
     - 30.7 to 30.8
     - 32.2 to 32.2
     - 2.98
     - —
     - over 128
     - over 128
   * - ff, 125 °C, 1.14 V
     - 0.621
     - 34.7 to 34.9
     - 40.4 to 40.5
     - 8.84
     - —
     - 64
     - 73
   * - tt, -40 °C, 1.26 V
     - 0.719
     - 33.0 to 33.1
     - 38.8 to 38.8
     - 4.23
     - —
     - 66
     - 76
   * - tt, 125 °C, 1.14 V
     - 0.662
     - 38.1 to 38.3
     - 42.8 to 42.8
     - 7.06
     - —
     - 71
     - 86

The cell stays within 10 µA at every corner and crossing, with 8.84 µA at ff, 125 °C and 1.14 V, where the second core's cell drew 14.1 µA. Every internal current is a mirror of ``iref``, so the cell follows the bias cell's 1.6-fold rise from tt to that crossing. The replica and the strings move together, so a code keeps its place relative to the replica to within the mirror ratios (the upper steps are 5 to 22% larger than the lower ones, because ``Mcopy`` carries more than ``Msink``, 0.574 against 0.499 µA at tt, with its drain near 0.85 V instead of 0.45 V).

At ss the top referred code (14) sits at 1.005 V and code 15 at 1.140 V, so two codes lie above the class-C voltage of 0.99 V. ``Mps`` then has 0.135 V across it, and the steps up near the top are already the slowest at ss, so this form of the ladder cannot reach higher. The next attempt is the one in the architecture: an upper ladder fed from a small thick-oxide rail of about 1.8 V, pumped from ``ref_clk`` and filtered, which gives the start-up code room above vdd.

No corner meets the 32 ns. The median step down, the direction of the walk, takes 44 ns at tt and 52 ns at ss, and the median step up 45 and 69 ns. Where every step completes, the slowest step of a corner takes 62 to 86 ns, and at ss the step up from code 12 to 13 takes 119 ns. Two cases do not settle within the dwell at all: the step up from code 13 to 14 at ss, where the buffer input sits at 1.0 V on a 1.14 V supply, so the tail sits at 0.69 V and ``stage1`` cannot fall far enough to drive ``Mout`` hard, and every step among codes 0 to 3 at ss and -40 °C (0.55 to 0.65 V), where the buffer's output devices idle at 0.10 µA against 0.28 µA at tt. The second case is not traced further. The output stage sets a floor of its own. With an ideal step on ``vbuf`` the bypass switch (1 to 3 kΩ) against the core's gate feeds and ``Cf``'s precharge leaves vgate 13 ns (ff), 20 ns (tt) and 26 ns (ss) from a tenth of a 34 mV step (scratch deck of the unchanged output stage and ``vco_core`` with its tank held, schematic). The second core's cell in the same check took a median of 43 ns at tt and 49 ns at ss for a step down, and it too had steps that did not settle within the dwell.

Start-up from a small kick
~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck held the ladder at code 15 from the transient's operating point, with the filter bypassed, and kicked the tank with about 30 fC (1 mA for 20 ps with 10 ps edges, at 0.5 ns). It is the hold deck of ``benches/hold_lib.py`` (``vco_core``, ``spice/coil.spice``, ``div2``, ``peak_det``, ``bias``, this ``gate_bias`` and the clocked comparator), schematic, run for 100 ns at the default reltol. Times count from the start of the run.

.. list-table:: Start-up at code 15 from a 30 fC kick
   :header-rows: 1

   * - Corner, band, vtune
     - vgate, V
     - Differential peak above 0.8 V by
     - Amplitude after 100 ns, V diff peak
     - Tank current, mA
     - Frequency, GHz
   * - tt, band 7, 0.30 V
     - 1.199
     - 2 ns
     - 2.33
     - 4.34
     - 2.873
   * - tt, band 0, 0.85 V
     - 1.199
     - 2 ns
     - 2.38
     - 3.99
     - 3.213
   * - ss, band 7, 0.30 V
     - 1.139
     - 3 ns
     - 1.82
     - 2.91
     - 2.919
   * - ss, band 0, 0.85 V
     - 1.140
     - 2 ns
     - 1.95
     - 2.80
     - 3.330
   * - ff, band 7, 0.30 V
     - 1.258
     - 2 ns
     - 2.75
     - 5.64
     - 2.828
   * - ff, band 0, 0.85 V
     - 1.259
     - 2 ns
     - 2.75
     - 4.94
     - 3.100

The tank starts within 3 ns of the kick in every case, and ``amp_ok`` is high at every comparator decision after it. Note that ``amp_ok`` also starts high from the operating point, so these runs do not show when the comparator first decides. At ss the start-up code draws 2.91 mA in band 7 and 2.80 mA in band 0. The single points of the architecture, third version, Budgets row "Class-C step" (band 4, vtune 0.55 V) drew 2.40 mA at the second core's code 14 and 2.91 mA with vgate forced to vdd. At ff the start-up code is 0.12 V higher than the second core's code 14, and the off bank switches of band 0 at vtune 0.85 V see up to 1.61 V from gate to drain (largest over the last 20 ns of the run) against the 1.65 V rating, so the ``vco`` bench's stress rows at the start-up code have about 40 mV of margin at ff.
