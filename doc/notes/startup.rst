Start-up, class-C hold and drift benches
========================================

The ``vco_startup`` and ``vco_drift`` benches check on transistors that the core starts from a small kick, where the sequencer's walk puts the class-C code, and whether the chosen code and band hold while temperature and supply drift. Neither bench runs the walk itself. With the logic co-simulated a walk costs about 13 CPU-seconds a simulated nanosecond and lasts about 3.3 µs a band, so both benches follow the sequencer's rules over short points instead, one transient a point. The walk itself is checked in the ``logic`` bench and the model, and on transistors with ``make sweeps``.

Hold points
-----------

Every point is one transient from its own operating point at its final ladder code, at the bench's temperature and supply. The deck holds the coil model, ``vco_core``, ``div2`` and ``peak_det`` on the tank, the ``bias`` cell, the output stage of ``gate_bias``, and the ``comparator`` clocked at 125 MHz through a kit ``sg13g2_buf_4``, so every point sees ``amp_ok``. The static ladder enters as its Thevenin equivalent at the point's code, taken from its own DC sweep in the same bench run, and vtune is driven at the core's pin, as in the VCO tuning bench (VCO tuning bench notes, sections Ladder equivalent and Timing). A 1.5 pC pulse across the tank starts it near the amplitude that the start-up code leaves behind. ``vbuf`` is held at the ladder's own level through a 10 Ω switch for the first part of the run, so that the pair's gate feeds recharge quickly after the kick. The comparator's SR latch has no defined state in the operating point, so the deck resets it there with an ``.ic`` on its two nodes. ``benches/hold_lib.py`` builds, runs and judges the points, at most four ngspice processes at once.

.. list-table:: Kinds of point
   :header-rows: 1

   * - Kind
     - vgate filter
     - vbuf held until
     - Windows end at
     - Used for
   * - Walk
     - bypassed throughout
     - 20 ns
     - 40, 70 and 100 ns
     - walk codes on the reset band
   * - Engaged
     - bypassed with the settle aids until 20 ns, engaged at 30 ns
     - 10 ns
     - 42 ns, and 100 ns within two codes of the failing code
     - band search, recheck, class-C figures, drift lock points and margin
   * - Start-up code
     - bypassed throughout
     - 20 ns
     - 40 ns
     - start-up current of the cut
   * - Start-up case
     - bypassed throughout
     - not held
     - none, the run stops at ``amp_ok`` or at 1.5 µs
     - start from a 30 fC kick, and the envelope's growth rate

Walk points stay bypassed, as during the product's walk. Engaged points settle bypassed and engage the filter before their window, as in the product after the walk, because a running tank pulls vgate by about 20 mV, which the engaged filter takes about 8 µs to follow. A failing tank can fade over up to 95 ns, so every walk point, and every engaged point within two codes of the failing code, is read until 100 ns.

A point holds when each of its 10 ns windows holds whole cycles above 2.8 GHz, ``amp_ok`` stays high at every sample, and the differential amplitude over the window's last fifth is above 0.8 V and within 5% of that over its first fifth. Zero crossings count only after the signal has gone below -20 mV, so that solver noise around zero is not read as cycles. While the tank still oscillates, the bench stops with an error when the mean of ``vgate`` over the window's last fifth lies more than 5 mV from that over its first fifth, because a bias that has not settled would be read as a failing code. A point that stops with "timestep too small", or whose wave ends short, runs once more at reltol 1e-4, and a second stop fails the bench.

A start-up case ends at the first rise of ``amp_ok`` through an ngspice ``stop when``, which in batch mode keeps the data up to the stop. Its figure is the time from the operating point to that rise. A case that reaches 1.5 µs without ``amp_ok`` is a start-up failure.

The same case gives the growth rate of the tank's envelope at the start-up code, the figure from which a start from noise is estimated (the design review, R42). ``hold_lib.growth_rate`` takes half the peak-to-peak differential swing of each whole cycle and fits a straight line to its logarithm against time, over the cycles from 0.05 V up to the first cycle above 0.4 V, well below the limiting swing of about 2.2 V. At least four cycles must lie in that window. The kick itself leaves the tank at 0.056 to 0.081 V in its first cycle, above the window's lower end, and that swing decays over the first 2 ns while the pumped rail lifts vgate, so the tank grows only later (the fit window opens at 57 ns in band 0 and 64 ns in band 7 at tt, section Runs at margin 3). The window therefore opens at the last cycle that rises through 0.05 V, and never before the smallest swing ahead of 0.4 V, so the kick's decay is left out of the fit. A case that reaches ``amp_ok`` without a window to fit, or with a fit that does not grow, fails the bench. A case without ``amp_ok`` has no growth rate and counts as a start-up failure.

Start-up bench
--------------

You run it inside sign-off as any other bench, or by hand:

.. code-block:: sh

   signoff sim signoff/jiafrac.toml vco_startup --corner tt

The bench follows the sequencer from reset:

#. Start from a kick. The start-up code is kicked with 30 fC in band 7 (most bank capacitance, lowest tank resistance) at vtune 0.30 V and in band 0 at 0.85 V. The pumped rail is enabled at the start of the run and settles from its operating point while the tank starts.
#. Walk. On the reset band 7 at the preset vtune of 0.575 V, the failing code is the highest code below the start-up code that does not hold. The bench first tries the corner's entry in ``vco_lib.FAILING_CODES`` and the code above it, then steps away from them by 1, 2 and 4 codes while every code has held or every one has failed, and bisects. This relies on the walk's own order, in which every code above the failing code has held, and a code that holds below one that fails stops the bench. A walk that holds down to the floor (code 0) counts as failing at the floor minus one, as the logic counts it, so a strong part keeps its margin. The class-C code is ``control.classc_code`` of the failing code: the failing code plus the margin register's reset value (3), at most the start-up code.
#. Band search, for 3.20 and 3.36 GHz (N = 12.8 and 13.44). At the class-C code each trial band is an engaged point at the preset vtune, and the bench runs ``control.search_outcomes`` on those frequencies, which is the logic's ``band_search`` with its own half step, acceptance and target. The target is N in sixteenths of a count with the logic's truncation, and one count is 10.42 MHz at the VCO. A count can read either rounding of its 192-cycle window, depending on the counter's phase, so the search is followed down both readings wherever they decide differently, and it can return two bands for one target. Each band is simulated once at a code however often the search reads it. A target that ends in BAND_FAIL or NO_START fails the bench, because both targets lie inside the lock range.
#. Recheck. The point of each returned band at the class-C code stands for the recheck. A trial band or a returned band that does not hold, on either reading's path, is a drop, since ``amp_ok`` would fall in the search or in the recheck at some counter phase. The sequencer then returns to the start-up code, comes down one code higher and searches again, and a drop at the start-up code ends in NO_START. The bench prints the code that the sequencer ends at and the bands it returns for each target.
#. Cut and amplitude. On each returned band the start-up code runs bypassed, and its core current is compared with that of the recheck point at the class-C code (filter engaged). The worst band gives the rows. The pumped rail runs at the start-up code: it is held at its own settled level, taken from a run of the rail and the whole gate bias at the corner, until the point's hold ends, and is then left to the running pump.
#. Every band. The walk's class-C code is held, engaged at the preset vtune, on every band from the lowest to the highest band returned for 3.20 and 3.36 GHz, and ``band_drops`` counts the bands that lose it (own row classc_every_band).
#. Stepped walk. Beside the holds, the walk also runs as the logic steps it, in one transient on the whole ``gate_bias`` with the pumped rail on. The ladder and band bits pass through ``sg13g2_buf_1`` cells as the top level buffers them, vtune sits at the loop filter's preset tap (0.48 of vdd) and the comparator is clocked by the reference. The run starts one code above the corner's entry in ``vco_lib.FAILING_CODES``, settled from its own operating point as a class-C point is, steps down one code every 28 reference cycles from 64 ns and stops once amp_ok falls. Its failing code is the one that ``control.walk_failing_code`` reads from amp_ok at the pin 0.1 ns before each reference edge, through the logic's two synchronizer flops. The ``logic`` bench case walk_drop_phase holds that function to the RTL with amp_ok falling on both sides of a step. A start code that is not steady over the 10 ns before the first step, or a drop marked at the start code, starts the walk two codes higher. The stepped walk's class-C code is one of the codes that the classc_code row holds the table to.
#. Band changes. At the stepped walk's class-C code the search's first two band changes run under a running tank, on the ladder's equivalent at that code: band 7 to band 3 (the first trial) and band 3 to band 5 (the second trial after a count above the target). Each starts settled on its first band with the vgate filter engaged at 30 ns, and the band bits change through the kit buffers at the first reference edge from 50 ns. The tank holds a change when amp_ok is high before every reference edge after it and the window from 150 to 160 ns after it is held at or above the detector's trip of 0.8 V. ``band_change_drops`` counts the changes that do not hold (own row band_change). The changes start at the table's class-C code beside the walk, and run again at the walk's code where the two differ.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``startup_failures``
     - start-up cases without ``amp_ok`` within 1.5 µs (row ``startup_kick``)
   * - ``startup_ns_bandN``
     - time to ``amp_ok`` of the case in band N
   * - ``growth_per_ns_bandN``, ``growth_per_ns``
     - growth rate of the envelope after the kick in band N, in e-folds a nanosecond, and the smaller of the two
   * - ``failing_code``, ``walk_classc_code``
     - failing code of band 7 (the floor minus one when every code holds) and the class-C code of the walk
   * - ``band_drops``
     - bands from the lowest to the highest returned for 3.20 and 3.36 GHz that lose the walk's class-C code (row ``classc_every_band``)
   * - ``band_3pNN``, ``band_3pNN_other``, ``classc_code_3pNN``, ``raises_3pNN``
     - band the search returns (the second only where the two readings of a count part), code the sequencer ends at, and raises after a drop, for 3.20 and 3.36 GHz
   * - ``sequencer_stops``
     - targets that end in BAND_FAIL or NO_START, each of which also fails the bench
   * - ``stepped_failing_code``, ``stepped_classc_code``
     - failing code of the walk stepped under a running tank, as the logic marks it, and its class-C code
   * - ``classc_code_error``
     - largest difference between the corner's entry in ``vco_lib.CLASSC_CODES`` and the codes the sequencer ends at, the stepped walk's included (row ``classc_code``)
   * - ``band_change_v_AtoB``, ``band_change_dip_v_AtoB``
     - amplitude over the window 150 to 160 ns after the change from band A to band B (0 where no whole cycle is left), and the lowest cycle amplitude in the 60 ns after it
   * - ``band_change_drops``
     - band changes after which amp_ok falls or the tank does not hold at or above 0.8 V (row ``band_change``)
   * - ``current_cut_pct``, ``amplitude_diff_v``
     - core current saved by the class-C code against the start-up code, and the class-C amplitude (0 when not held), the worst returned band (rows ``classc_cut`` and ``classc_amplitude``)
   * - ``startup_ma_bandN``, ``classc_ma_bandN``, ``startup_amplitude_v_bandN``, ``classc_amplitude_v_bandN``, ``current_cut_pct_bandN``
     - the same for each returned band
   * - ``cpu_seconds``, ``wall_seconds``
     - ngspice CPU time and elapsed time of the bench

In ``signoff sim`` of ``vco_startup`` on the schematic the stepped walk marks failing codes 7, 9 and 4 at tt, ss and ff, the codes of the hold runs, with amp_ok falling 57, 73 and 72 ns after the step into the failing code. At each step the ladder's buffer undershoots the new level by about a code for some tens of nanoseconds (vgate 0.696 V against 0.728 V settled after a step from code 9 to code 8 at tt, in a scratch run of the whole ``gate_bias``). The stepped walk and the two band changes took 11.6 to 13.1 CPU-minutes a corner in those runs, which ran the three corners at once on 8 cores.

Every other bench takes its class-C code from ``vco_lib.CLASSC_CODES``, which is ``control.classc_code`` of each corner's entry in ``vco_lib.FAILING_CODES``, so the ``classc_code`` row keeps that table on the codes the sequencer ends at. The margin, floor, start-up code, half step and acceptance are read from the RTL's parameter defaults through ``model/control.py``, and no bench holds a copy of them.

Drift bench
-----------

``vco_drift`` calibrates a part at one end of temperature and supply in the logic's order and holds the result while both cross to the other end. The ends are -40 °C at 1.26 V (cold) and 125 °C at 1.14 V (hot), with the corner's process and passives. For each end the bench writes its own header from ``$SIGNOFF_HEADER`` with the ``.temp`` and ``.param vdd`` lines replaced and takes the ladder's Thevenin equivalents there, so every point runs from its own operating point at that end.

At each end the bench runs the start-up bench's walk on band 7, and then the logic's band search, with both readings of each count, and the recheck at the class-C code of that walk for each target. The first walk probes move the corner's entry in ``vco_lib.FAILING_CODES`` with the supply, by 50 codes a volt. Each band that a calibration (end and target) returns is then crossed once to the other end with band and code held, so a target whose count parts the search is judged in both bands. A calibration that ends in BAND_FAIL or NO_START fails the bench. At both ends the bench reads engaged points at the preset vtune and at the end of vtune on the target's side, since the frequency rises with vtune, and interpolates the lock-point vtune for the target between them, extending the segment when the target lies beyond. A point that does not hold, or loses ``amp_ok``, is counted as lost, and that end gives no lock point. At the other end the bench also finds the lowest code that holds in the calibrated band, from the crossing's own preset point and with the other end's walk as the first guess. The margin needed is that code less the calibration end's failing code.

The bench also runs the walk at the cold end once more with the floor one code above that end's failing code, as a part with a raised floor register would. Such a walk holds down to the floor, so it counts as failing at the floor minus one, which is the cold end's own failing code, and the class-C code keeps the full margin. The floor itself held in the cold walk, so the walk reads no new point, and its search and crossing are those of the cold calibration unless its code differs. Its part must hold at the hot end, and the points it loses there count in ``drift_amp_lost``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``drift_vtune_min_v``, ``drift_vtune_max_v``
     - lowest and highest lock-point vtune over both ends of every calibration that held (rows ``drift_vtune_low`` and ``drift_vtune_high``)
   * - ``drift_amp_lost``
     - points that lost ``amp_ok`` or did not hold the code (row ``drift_amp``)
   * - ``margin_needed_codes``
     - the largest margin needed over both ends and targets
   * - ``failing_code_END``
     - failing code of band 7 at each end
   * - ``failing_code_cold_1v2``, ``failing_code_hot_1v2``, ``failing_code_temperature_move``
     - failing code of band 7 at -40 and 125 °C at 1.2 V, and its move between them, which is the temperature part of the drift
   * - ``band_END_3pNN``, ``band_END_3pNN_other``, ``classc_code_END_3pNN``, ``raises_END_3pNN``, ``margin_needed_END_3pNN``
     - calibration found at each end for each target (the second band only where the search returns two), and the largest margin it needs at the other end
   * - ``vtune_END_3pNN_stepK``, ``lost_END_3pNN_stepK``
     - lock-point vtune, or points lost, at the calibration end (step 0) and the other end, with ``_bandB`` before ``_stepK`` where the search returns two bands
   * - ``floor_case_floor``, ``floor_case_failing_code``, ``floor_case_classc_code``, ``floor_case_lost``
     - floor of the second cold walk, the failing code it counts, its class-C code, and the points its part loses in the crossing

The full scan runs outside sign-off. It adds a step at 42.5 °C and 1.20 V between the ends, shared by both directions, and writes ``doc/sweeps/drift_CORNER.txt`` with every point and any failure:

.. code-block:: sh

   make sweeps-drift CORNER=tt

Start-up walk
-------------

``make sweeps CORNER=tt`` runs the product's walk on transistors with the logic in ``d_cosim``, on the reset band 7 with the RTL's dwell and descent unless ``--bands``, ``--dwell`` or ``--descent`` say otherwise. It writes ``doc/sweeps/startup_walk_tt.txt``, with a failure line for any band that failed, and that file is committed. Expect several hours a band.

Runs at margin 3
----------------

The runs below are ``signoff sim signoff/jiafrac.toml BENCH --corner C`` on the schematic cells in ``build/spice``, with the margin register at 3, ``vco_lib.FAILING_CODES`` of 7, 9 and 4 at tt, ss and ff, and the search's half step and acceptance at 24 and 71 sixteenths of a count. Other benches ran on the machine at the same time.

.. list-table:: ``vco_startup``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Failing code of band 7, class-C code
     - 7, 10
     - 9, 12
     - 4, 7
   * - Bands returned, 3.20 GHz
     - 5
     - 3 or 4
     - 6 or 7
   * - Bands returned, 3.36 GHz
     - 1
     - 0
     - 2
   * - ``band_drops``, ``classc_code_error``, ``startup_failures``
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ``current_cut_pct`` (at least 35)
     - 43.21
     - 39.13
     - 48.14
   * - ``amplitude_diff_v`` (at least 0.6)
     - 2.009
     - 1.696
     - 2.172
   * - Time to ``amp_ok``, band 7 at 0.30 V and band 0 at 0.85 V, ns
     - 76.5, 68.5
     - 116.8, 100.8
     - 44.5, 44.4
   * - Growth after the kick, band 7 and band 0, e-folds a ns
     - 1.045, 1.155
     - 0.714, 0.806
     - 1.252, 1.561
   * - CPU-minutes and minutes of wall time
     - 11.7 and 7.4
     - 11.9 and 7.7
     - 12.3 and 8.0

Every search and recheck held at the walk's class-C code, so the sequencer ended there at every corner. Where a target's count reads on both sides of the half step the bench ran the start-up code on both bands, and the worst band gives the cut and amplitude (band 1 at tt, band 0 at ss and band 2 at ff). The growth fits took 5 to 9 cycles from about 0.05 to 0.4 V, and no point of them lay more than 1.3% off the fitted exponential. The kick's own swing read 0.056 to 0.081 V in its first cycle, above the window's lower end, and decayed before the tank grew. A tt run with the earlier half step of 51 and acceptance of 82 returned band 4 for 3.20 GHz and band 0 or 1 for 3.36 GHz, with the same walk, a cut of 43.14% and an amplitude of 2.019 V, in 10.7 CPU-minutes.

.. list-table:: ``vco_drift``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Failing code of band 7, cold and hot end
     - 5, 7
     - 7, 9
     - 4, 6
   * - Failing code of band 7 at 1.2 V, -40 and 125 °C
     - 6, 7
     - 7, 8
     - 5, 5
   * - Cold calibration at the class-C code, bands for 3.20 and 3.36 GHz
     - 5 or 6, and 1, at code 8
     - 4, and 0 or 1, at code 10
     - 6 or 7, and 2, at code 7
   * - Hot calibration at the class-C code, bands for 3.20 and 3.36 GHz
     - 4 or 5, and 0, at code 10
     - 3 or 4, and 0, at code 12
     - 5, and 0 or 1, at code 9
   * - ``drift_vtune_min_v`` (at least 0.30), ``drift_vtune_max_v`` (at most 0.85)
     - 0.512, 0.742
     - 0.457, 0.782
     - 0.457, 0.726
   * - ``drift_amp_lost`` (0)
     - 0
     - 0
     - 0
   * - ``margin_needed_codes``
     - 3
     - 2
     - 3
   * - Floor case: floor, failing code counted, class-C code, points lost at the hot end
     - 6, 5, 8, 0
     - 8, 7, 10, 0
     - 5, 4, 7, 0
   * - Hold points, CPU-minutes and minutes of wall time
     - 46, 41.0 and 13.7
     - 52, 45.9 and 15.6
     - 53, 44.7 and 14.4

Every calibration held at both ends, and every search ended in acquisition. A part calibrated cold needs the full margin of 3 at the hot end at tt and ff, for 3.20 GHz in both returned bands, and 2 at ss. The floor case read no point of its own at any corner, because its code is the cold calibration's. The search returned two bands for one target at each end at every corner, and each such band's crossing added three or four hold points at tt, so the bench took 41.0 to 45.9 CPU-minutes against 31.7 to 37.2 a corner in the .ci/run on 47f1f1a, which returned one band a target. The machine carried other bench runs throughout, and a hold point took 25 to 94 CPU-seconds.

Earlier runs
------------

Every run below is ``signoff sim signoff/jiafrac.toml BENCH --corner C`` on the schematic cells in ``build/spice``, with the ``gate_bias`` of commit 07589f4 (every tap on the replica, code 15 at the supply), start-up code 15, margin 3 and ``vco_lib.CLASSC_CODES`` of 9, 13 and 5 at tt, ss and ff. The machine was shared with other benches throughout, so a point took 35 to 65 CPU-seconds.

.. list-table:: ``vco_startup``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Time to ``amp_ok``, band 7 at 0.30 V, ns
     - 4.5
     - 12.8
     - 4.4
   * - Time to ``amp_ok``, band 0 at 0.85 V, ns
     - 4.5
     - 4.9
     - 4.4
   * - Failing code, band 4
     - 6
     - 10
     - 2
   * - Sequencer's code and band, 3.20 GHz
     - 9, band 4
     - 13, band 3
     - 5, band 6
   * - Sequencer's code and band, 3.36 GHz
     - 9, band 1
     - 13, band 0
     - 5, band 1
   * - Start-up code, mA and V diff peak
     - 4.14 and 2.32, 4.07 and 2.34
     - 2.92 and 1.87, 2.89 and 1.91
     - 5.26 and 2.72, 5.15 and 2.73
   * - Class-C code, mA and V diff peak
     - 2.39 and 1.97, 2.38 and 2.03
     - 2.22 and 1.69, 2.22 and 1.75
     - 2.49 and 2.16, 2.49 and 2.23
   * - ``current_cut_pct`` (at least 35)
     - 41.6
     - 23.2
     - 51.6
   * - ``amplitude_diff_v`` (at least 0.6)
     - 1.97
     - 1.69
     - 2.16
   * - ``startup_failures``, ``classc_code_error``
     - 0, 0
     - 0, 0
     - 0, 0
   * - CPU-minutes and minutes of wall time
     - 6.5 and 3.7
     - 5.3 and 3.4
     - 6.3 and 3.6

The currents and amplitudes are given for the 3.20 GHz band first. No drop came in a search or a recheck, so the sequencer ended at the walk's code at every corner. The cut misses 35% at ss, where the start-up code at the 1.14 V supply draws only 2.9 mA against 2.2 mA at code 13. In a scratch run of the band 7 case at ff the tank swung 2.3 V diff peak 1 ns after the 30 fC kick, so ``amp_ok`` came at the comparator's first rising clock edge, 4.4 to 4.5 ns into the run, in every case but band 7 at ss, where it came one edge later.

.. list-table:: ``vco_drift``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Failing code, band 4, cold and hot end
     - 3, 9
     - 3, 10
     - 2, 9
   * - Cold calibration, 3.20 GHz and 3.36 GHz: band at code
     - 5 and 1 at 6
     - 4 and 1 at 6
     - 6 and 1 at 5
   * - Lock vtune at the cold end, V
     - 0.597, 0.575
     - 0.510, 0.596
     - 0.533, 0.428
   * - At the hot end
     - lost, lost
     - lost, lost
     - lost, lost
   * - Hot calibration, 3.20 GHz and 3.36 GHz: band at code
     - 4 and 0 at 12
     - 3 and 0 at 13
     - 4 and 0 at 12
   * - Lock vtune at the hot end, V
     - 0.566, 0.532
     - 0.529, 0.602
     - 0.446, 0.493
   * - Lock vtune at the cold end, V
     - 1.077, 1.030
     - 1.001, 1.086
     - 0.979, 1.029
   * - ``drift_vtune_min_v`` (at least 0.30), ``drift_vtune_max_v`` (at most 0.85)
     - 0.532, 1.077
     - 0.510, 1.086
     - 0.428, 1.029
   * - ``drift_amp_lost`` (0)
     - 2
     - 2
     - 2
   * - Lowest code held at the hot end after a cold calibration, 3.20 and 3.36 GHz
     - 11, 10
     - 11, 10
     - 11, 10
   * - ``margin_needed_codes``
     - 8
     - 8
     - 9
   * - CPU-minutes and minutes of wall time
     - 23.8 and 7.0
     - 25.7 and 8.6
     - 22.7 and 7.1

A part calibrated cold loses its code at the hot end in both bands, because the failing code of band 4 rises by 6 to 7 codes from -40 °C and 1.26 V to 125 °C and 1.14 V. A part calibrated hot keeps its code at the cold end, where a code two lower still holds, but the frequency falls with the code (band 4 at the cold end, tt, 0.575 V: 3.234 GHz at code 6 and 3.099 GHz at code 12), so its lock point lies near 1.0 V. No margin meets both rows: the cold calibration needs 8 codes at tt and ss and 9 at ff, and any margin raises the hot calibration's code further. The ladder's taps follow the replica's threshold, but the code that a hot part needs still moves by about six codes, so the drift rows wait for the ladder's tracking and the re-centring of the bands.

The margin stays 3. With 9 in ``benches/logic/cases.py`` and in the margin register's reset value in ``rtl/registers.sv``, ``signoff sim signoff/jiafrac.toml logic`` failed 5 of its 24 cases (cold_start, slow_fade_walk_ss, slow_fade_walk_tt, recheck_raise_searches_again and slow_core_cold_start). Note that ``rtl/jiafrac_ctrl.sv`` sets the register's reset value from its own parameter, which is still 3. A margin of 9 would also put the class-C code at the start-up code at tt and ss (failing codes 6 and 10).

For each bench one point was run once more, ten times as long, at tt on the same cells (a scratch run of the bench's own deck, two processes at once). The start-up bench's class-C point in band 4 at code 9, engaged at 80 ns and read from 82 to 92 ns, gave 3.222570 GHz, 1.9749 V and 2.3881 mA in 50 CPU-seconds. Run to 920 ns and read from 910 to 920 ns, the same deck gave 3.221334 GHz, 1.9777 V and 2.3970 mA in 438 CPU-seconds, so the short point reads 384 ppm high, 0.14% low in amplitude and 0.37% low in current, and both held. vgate was still rising there, by 1.9 mV from 92 to 920 ns, as the engaged filter follows the tank's pull. Those points had no settle aids. The gate tail that the aids now remove is the larger part of that difference (VCO tuning bench notes, section Settle aids).

The drift bench's walk point one code above the failing code at the hot end (tt at 125 °C and 1.14 V, band 4, code 10, bypassed) held at 40, 70 and 100 ns and read 3.255320 GHz, 1.139 V and 1.366 mA at 100 ns in 40 CPU-seconds. Run to 1000 ns it held in every window and settled from about 300 ns on at 3.253805 GHz, 1.220 V and 1.456 mA, in 333 CPU-seconds, with vgate steady at 0.787 V throughout. Its amplitude was 1.099 V at 40 and 70 ns. A code this near the edge therefore builds its amplitude for about 250 ns after the kick, and a 100 ns point reads it 6.6% low and 465 ppm high, while its verdict agrees with the long run.

Design failures
---------------

- Stub ``gate_bias`` with the first-round ladder. Cause: the unbuffered resistor ladder and its output capacitance moved ``vgate`` by 10 to 37 mV inside the judging window. Fix: the scratch stub drives ``vgate`` from an ideal source, and the bench stops with an error instead of judging while ``vgate`` moves by more than 5 mV.
- Slow gate feeds. Cause: the first core's 18 kΩ gate feeds and 1 pF DC blocks (about 18 ns) left weak codes losing 5% of their amplitude in the 10 ns window after an 8 ns settle, although they were only settling. Fix: a code that drifts without losing ``amp_ok`` or floor is run again with a 50 ns settle before it is judged.
- Noise read as cycles. Cause: solver noise around zero before the kick gave crossings two points apart. Fix: a rising crossing counts only after the signal has gone below -20 mV.
- Second-round ``gate_bias`` (tree netlist with the first core, tt). Cause: after a step from code 14 to code 13 ``vgate`` fell at about 1.6 mV/ns and still moved by 15 mV in the window (hold run of band 3, code 13). Fix: the unsettled run is now rerun with the 50 ns settle, and the bench stops with an error when ``vgate`` still moves then.
- Tank ripple read as a moving bias (second core, CI run on b60a4db). Cause: with the filter bypassed, ``vgate`` carries about 9 mV peak to peak at the tank frequency from the two gate feeds, and the guard compared two single samples of it, so every corner stopped with "vgate still moves by 5.6 to 8.7 mV". The mean of ``vgate`` in band 4, code 6 at tt moved by about 1 mV over the last 20 ns of the 120 ns settle. Fix: the guard compares the means over the first and last fifth of the judging window (tests: a settled ``vgate`` with 9 mV of ripple holds, a 1 mV/ns ramp in either direction under the same ripple stops, 0.5 mV/ns holds). ``signoff sim signoff/jiafrac.toml vco_startup --corner tt`` then finished in 1066 s of wall time and 2087 CPU-seconds: failing code 5, class-C code 8 in bands 0 and 4, cut 31.7 and 32.7%, class-C amplitude 2.05 and 1.99 V. With the same guard, ``signoff sim signoff/jiafrac.toml vco_startup --corner ss`` (f4aae0f with the vco bench change of f6dd944, which the start-up bench does not use) finished in 1005 s of wall time and 1944 CPU-seconds: 3.20 GHz in band 4 and 3.36 GHz in band 0, failing codes 9 and 8, class-C codes 12 and 11, cut 9.9 and 17.1%, class-C amplitude 1.66 and 1.68 V.
- A lost tank read as a moving bias (second core, ``signoff sim signoff/jiafrac.toml vco_startup --corner ff`` on f6dd944). Cause: in band 1 at code 1 the tank stopped about 95 ns after the step, and ``vgate``, no longer pulled by the tank's rectified swing, climbed back by 5.1 mV over the judging window of the 120 ns settle, so the guard stopped the bench although the code was plainly lost. Fix: the guard applies only to an oscillation that is still live; a window with too few cycles, a wrong mode, amp_ok low or an amplitude below the floor is lost whatever ``vgate`` does (test: a stopped tank under a 1 mV/ns ramp of either sign is lost, a live one under the same ramp stops the bench).
- Time points printed alike (the same ff run, once the guard was moved). Cause: the final run of band 1 took two time points about 1 fs apart at the ladder step at 128 ns, and wrdata, which prints nine significant digits by default, wrote both as 1.28000000e-07, so the reader refused the wave as not rising. Fix: every deck that writes a wave for a reader that needs a rising time column sets ``numdgt=12`` (hold, tuning, noise, pump, loop, divider and block-check decks).
- Drift bench finds no band for 3.36 GHz at the cold end (second core, CI run on 4bff497, tt). At -40 °C and 1.26 V the bench picked band 2 for 3.20 GHz (failing code 3) and then stopped with "no band holds 3.360 GHz" after about 37 minutes, so the drift rows had no figure at tt. Cause: the bench read the band edges at the corner's table code (9 at tt) before it found the failing code at that end, six codes above the code a part would use there, and the frequency falls by 25 to 35 MHz a code (the design review, third round, R26). Fix: the bench follows the logic's order, walk first and band search at the failing code plus the margin. In the runs above the tt calibration at that end found 3.36 GHz in band 1 at code 6 (3.360 GHz at 0.575 V).
- Staircase hold runs (second core). Cause: every hold run started at the start-up code and stepped to the code under test at 12 ns, so most codes needed the 50 and 120 ns settles, and the start-up bench needed about 30 CPU-minutes a corner (the design review, third round, R30). Fix: every point runs from its own operating point at its final code on the ladder's Thevenin equivalent, read at several windows of one transient, and the retries with longer settles are gone.
- Comparator latch out of the operating point (``vco_startup`` at ff, first run of the new bench). Cause: the SR latch has no defined state in the operating point. At tt ``amp_ok`` came out at 0.8 V with the clock low, or at 1.2 V with it high, and settled within about 2 ns. At ff it was high 4 ns into the run, before the comparator's first rising clock edge, while the tank was already at full swing, so a start could not be told from the latch's own state. Fix: the deck resets the latch in the operating point with an ``.ic`` on its ``q`` and ``qb`` nodes, and a start-up case whose ``amp_ok`` is high at the first sample fails the bench (tests: a rise at 4.4 ns is read at 4.4 ns, a high first sample fails).

Gate bias
---------

``gate_bias`` turns the 4-bit ladder code into vgate. Every tap is referred to a thick-oxide replica of the pair (``Mrep``, sg13_hv_nmos at L 0.6 µm in four 0.5 µm fingers), which carries all of ``iref`` from the ``bias`` cell. The replica's V_GS is code 7. One replica finger (``Msink``) draws a quarter of ``iref`` down a lower string of seven 70 kΩ rhigh units, which gives codes 6 to 0. A second finger (``Mcopy``) sets the same current in a PMOS mirror, and its copy (``Mps``) drives that current from tap 14 down an upper string of seven equal units into the replica, which gives codes 8 to 14. A code therefore sits a whole number of I·R steps from the replica at every corner, and no tap takes its voltage from vdd. Code 15 is the start-up code. It takes vgate to the start level from the pumped rail (the VCO notes, section Start level), and the ladder's own code-15 path through ``Mup`` is removed. The replica no longer sits at code 7 itself: code 7 is the node ``tap7``, which carries the temperature offset (section Temperature offset).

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

Temperature offset
------------------

The sustain gate voltage of the class-C core rises with temperature, while a replica-referred tap at a fixed code falls (about -0.4 mV/K at tt). Without correction the walk's failing code moves by five to six codes from -40 to 125 °C. Every tap therefore rides on an offset that is close to zero at 27 °C and rises by about 1.2 to 1.3 mV/K. The offset is placed between the replica and the centre of the ladder, so ``iref`` is still the replica's own V_GS and every mirror gated from it (``Msink``, ``Mcopy``, the start-level copy) is unaffected.

Code 7 is its own node, ``tap7``, driven by a unity-gain buffer (``Mot``, ``Mo1`` to ``Mo4``) from the offset node ``tofs``, and ``tofs`` is joined to ``iref`` by ``Rof``. A ΔV_GS cell (``Mna``, ``Mnb``, ``Rset``, with the mirror ``Mpa`` and ``Mpb``) makes a PTAT current, which ``Mpo`` copies twelve times into ``tofs``. ``Rdn`` takes from ``tofs`` a current set by the replica voltage. Near 27 °C the two currents are equal and no current flows in ``Rof``. When it is hotter, the PTAT current is larger and ``tofs`` rises above ``iref``. When it is colder, ``tofs`` falls below ``iref``. Every resistor is rhigh of the same 0.5 µm width, so the offset follows the PTAT drop on ``Rset`` rather than the sheet resistance. ``Rdn`` compares against the replica voltage instead of a copy of ``iref``. Because the replica falls by 0.32 mV/K, this adds to the slope. The buffer takes the difference between the upper string's current (``Mps``) and the lower string's (``Msink``), which flowed into ``tap7`` and from there through its megohms in the first build of the offset (section Offset buffer).

.. list-table:: Offset devices
   :header-rows: 1

   * - Device
     - Size
     - Nets
     - Purpose
   * - ``Rof``
     - rhigh 0.5/2420 µm, 7.7 MΩ
     - ``iref``, ``tofs``
     - carries the offset, a small current next to the replica's
   * - ``Rdn``
     - rhigh 0.5/3055 µm, 9.5 MΩ
     - ``tofs``, vss
     - offset near zero at 27 °C
   * - ``Rset``
     - rhigh 0.5/3034 µm, 9.5 MΩ
     - ``ptats``, vss
     - sets the PTAT current, tuned with ``Rdn`` for the slope at tt
   * - ``Cof``
     - cap_cmim 26 × 26 µm, 1 pF
     - ``tofs``, vss
     - filters the offset node
   * - ``Mpa``, ``Mpb``
     - lv PMOS 4/8 µm, 4 fingers
     - ``ptatp``, ``ptatn``
     - mirror of the PTAT cell, 32 µm² for matching
   * - ``Mpo``
     - lv PMOS 48/8 µm, 48 fingers
     - ``tofs``
     - twelve copies of ``Mpa``
   * - ``Mna``, ``Mnb``
     - hv NMOS 4/4 µm in 4 fingers, and 32/4 µm in 32 fingers
     - ``ptatn``, ``ptatp``, ``ptats``
     - weak inversion
   * - ``Mst``
     - hv NMOS 0.5/1 µm
     - ``ptatp``, gate ``iref``, ``ptatn``
     - start-up. It conducts only while ``ptatn`` is low, so it is off once the loop runs.
   * - ``Mot``
     - hv NMOS 1/0.6 µm, 2 fingers
     - tail, gate ``iref``
     - two replica fingers, half of ``iref``
   * - ``Mo1``, ``Mo2``
     - lv NMOS 4/2 µm, 2 fingers
     - ``tofs``, ``tap7``
     - input pair, ``Mo2`` diode-connected as the output
   * - ``Mo3``, ``Mo4``
     - lv PMOS 2/4 µm
     - ``bo1``, ``tap7``
     - mirror load
   * - ``Cbuf``
     - cap_cmim 26 × 26 µm, 1 pF
     - ``tap7``, vss
     - holds ``tap7`` while the selector switches, and is the buffer's output pole

The PTAT drop on ``Rset`` at tt and 1.2 V is 42.5, 54.8 and 75.4 mV at -40, 27 and 125 °C (DC deck of ``bias`` and ``gate_bias``, the cell with its offset buffer).

Failing code before the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The split was measured on the ``gate_bias`` of 522cf9d, using a scratch script (``split.py``) that runs walk points of ``benches/hold_lib.py`` (filter bypassed, vtune 0.575 V, ladder as its Thevenin equivalent) and searches with ``vco_startup.walk_failing``. The corner headers come from ``startup_walk.header_text``, with the temperature and supply replaced by ``corner.rewrite_header``. These are schematic hold points. The failing code is the highest code that does not hold.

.. list-table:: Failing code on band 7, schematic, hold points
   :header-rows: 1

   * - Corner
     - -40 °C, 1.2 V
     - 125 °C, 1.2 V
     - 27 °C, 1.14 V
     - 27 °C, 1.26 V
   * - tt
     - 4
     - 9
     - 7
     - 6
   * - ss
     - 4
     - 10
     - 8
     - 7
   * - ff
     - 3
     - 9
     - 7
     - 5

At one supply, temperature moves the failing code by five codes at tt and six at ss and ff. At 27 °C, supply moves it by one code at tt and ss and two at ff. At tt and 27 °C, 1.2 V, band 7 fails at code 7.

.. list-table:: Failing code by band at tt, 1.2 V, schematic, hold points
   :header-rows: 1

   * - Band
     - -40 °C
     - 27 °C
     - 125 °C
   * - 7
     - 4
     - 7
     - 9
   * - 4
     - 3
     - 6
     - 9
   * - 0
     - 2
     - 5
     - 8

Band 7 fails one code above band 4 and two codes above band 0 at -40 and 27 °C. At 125 °C it fails at the same code as band 4 and one code above band 0. A walk on band 7 therefore covers the bands of higher tank resistance without a per-band extra code.

Offset and taps
~~~~~~~~~~~~~~~

The figures below come from a DC deck of ``bias`` and the ``gate_bias`` schematic at each code. The offset is ``tap7`` less ``iref``.

.. list-table:: Offset, mV
   :header-rows: 1

   * - Corner
     - -40 °C, 1.2 V
     - 27 °C, 1.2 V
     - 125 °C, 1.2 V
     - Slope, mV/K
     - 27 °C, 1.14 V and 1.26 V
   * - tt
     - -79.8
     - 2.3
     - 122.3
     - 1.23
     - -17.2, 22.1
   * - ss
     - -133.9
     - -47.1
     - 73.4
     - 1.26
     - -67.0, -26.7
   * - ff
     - -30.8
     - 48.7
     - 177.4
     - 1.26
     - 30.5, 67.2

The offset at 27 °C moves with the process by -47 to +49 mV, because the replica moves while the PTAT drop does not. The calibration absorbs this shift, and only the slope matters for drift. Note that the offset also rises with the supply by about 0.33 mV per mV. The cause is the current that the upper string's ``Mps`` feeds into ``tap7`` in excess of what ``Msink`` draws from the lower string. This difference grows with vdd because ``Mps`` has only 0.1 to 0.2 V across it, and it now flows into the roughly 1.7 MΩ at ``tap7`` instead of into the replica. Without the offset, the replica node moved by 4 to 5 mV over the same 0.12 V.

``python3 benches/checks/ladder.py --no-walk`` passed at every corner with this offset. It ran on the schematic as it stood at that time, including the output-stage changes in progress (start level from ``vboost``). Codes 0 to 14 below are from that run.

.. list-table:: vgate in volts at codes 0, 7 and 14, smallest step, and supply current
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 7
     - Code 14
     - Smallest step, mV
     - Supply, µA (before)
   * - tt
     - 0.458
     - 0.700
     - 0.974
     - 34.5
     - 5.31 (5.18)
   * - ss
     - 0.471
     - 0.750
     - 1.036
     - 39.7
     - 6.09 (5.77)
   * - ff
     - 0.451
     - 0.656
     - 0.909
     - 29.3
     - 5.31 (5.41)
   * - ss, -40 °C
     - 0.417
     - 0.612
     - 0.839
     - 27.7
     - 3.05 (2.98)
   * - ff, 125 °C, 1.14 V
     - 0.508
     - 0.759
     - 1.018
     - 35.8
     - 9.23 (8.84)
   * - tt, -40 °C, 1.26 V
     - 0.445
     - 0.661
     - 0.925
     - 30.8
     - 4.19 (4.23)
   * - tt, 125 °C, 1.14 V
     - 0.480
     - 0.751
     - 1.029
     - 38.6
     - 7.39 (7.06)

The supply figures include the output stage that was being changed at the same time, so part of each change from the earlier figures is not the offset's. With the bias cell alone, the offset draws 0.20 µA at tt and 0.48 µA at ff, 125 °C, 1.14 V. With ``vboost`` held at vdd, the check read 9.33 µA at ff, 125 °C, 1.14 V. Every tap still rises with the code. In the DC deck the buffer follows the taps to within 10 mV at both ends. The lowest tap is 0.41 V (ss, -40 °C), and the highest is 1.04 V on a 1.14 V supply (ss and tt at 125 °C). The walk's step settling was not run with the offset.

Failing code with the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Failing code on band 7 at 1.2 V, schematic, hold points
   :header-rows: 1

   * - Corner
     - Before, -40 °C
     - Before, 125 °C
     - With offset, -40 °C
     - With offset, 125 °C
   * - tt
     - 4
     - 9
     - 6
     - 7
   * - ss
     - 4
     - 10
     - 8
     - 8
   * - ff
     - 3
     - 9
     - 4
     - 5

From -40 to 125 °C the failing code now moves by at most one code at every corner. At the tt drift ends it is 5 at -40 °C, 1.26 V and 8 at 125 °C, 1.14 V. A part calibrated at the cold end needs code 9 at the hot end, so the margin must be at least 4 at tt. At 27 °C, ff's supply part is one code larger than tt's, so ff probably needs 5. The ss and ff drift ends were not run. A margin of 5 is proposed for ``vco_drift`` to confirm. The offset's own supply term adds about one code to the supply part, so that term is the next item to reduce.

Design notes
~~~~~~~~~~~~

- Start-up current read as PTAT current. In the first version the ΔV_GS pair was thin-oxide, and an hv start-up device gated from ``iref`` had about 0.5 V of V_GS at 125 °C. It leaked into the loop, which bent the offset's slope from 1.03 mV/K below 27 °C to 1.86 mV/K above it. Fix: make the pair thick-oxide. ``ptatn`` then sits 0.42 to 0.63 V above vss, so ``Mst`` has at most about 0.22 V of V_GS while the loop runs. With the final sizes the slope at tt is 1.22 mV/K on both sides of 27 °C.
- Start-up device gated from a tap. A thin-oxide start-up device with its gate at ``tap0`` fed the loop more as the offset raised ``tap0``, and the loop ran away (offset 456 mV at tt, taps crowded against vdd). Fix: gate the start-up device from ``iref``, which does not move with the offset.
- Cell current over 10 µA. With ``Mpo`` at 16 fingers (``Rof`` 5.25 MΩ, ``Rdn`` 1.75 MΩ, slope 1.31 to 1.35 mV/K) the failing code at 1.2 V was 7 and 7 at tt, 9 and 8 at ss, and 4 and 5 at ff (-40 and 125 °C). However, the ladder check read 10.08 µA at ff, 125 °C, 1.14 V with ``vboost`` at vdd, together with the output-stage changes in progress. Fix: use 12 fingers with the resistors resized, which lowers the slope to 1.23 to 1.26 mV/K.

Offset buffer
~~~~~~~~~~~~~

The first build of the offset joined ``tap7`` to ``iref`` through ``Rof`` (7.7 MΩ) with ``Rdn`` (2.2 MΩ) to vss, so ``tap7`` sat behind about 1.5 MΩ. Two faults followed from that, both found in the CI run on ba0a935 and neither seen in a ``signoff sim`` before it:

- Mismatch. In the ``pfd_cp`` bench's mismatch sample 3 at tt, the ladder's equivalent at code 11 was 0.648 V against 0.857 V without mismatch, and the VCO point at code 11 did not start (ref_spur_mismatch gave no value). The difference between the upper string's current (``Mps``, mirrored through ``Mcopy``) and the lower string's (``Msink``), each a single 0.5/0.6 µm thick-oxide finger, flowed into ``tap7``, and so did the error of the PTAT current. A scratch DC deck of ``bias`` and ``gate_bias`` at tt, 27 °C, code 11, with the kit's mismatch models and seeds 1 to 20, read ``tap7`` less ``iref`` with a standard deviation of 117 mV. Before the offset, ``tap7`` was the replica itself, whose 1/g_m took this difference.
- Noise. The PTAT cell's flicker noise reached ``tap7`` with a gain of about seven, the ratio of the offset's slope to the ΔV_GS slope, and through the 1.5 MΩ. In the ``model`` bench at ff (``signoff sim`` on ba0a935), vgate's noise was 3.7 µV/√Hz at 10 kHz, the VCO part of the jitter was 2.71 ps of 2.97 ps, and 10 kHz to 300 kHz gave most of it. The same DC deck's noise analysis at code 7 read 5.4 µV/√Hz at 10 kHz against 0.43 µV/√Hz for the cell of 522cf9d, which had no offset.

Three changes followed, each measured with the same scratch decks (tt, 1.2 V, 27 °C unless stated):

- ``tap7`` is the output of a unity-gain five-transistor buffer (``Mot``, ``Mo1`` to ``Mo4``, 1.05 µA of tail at tt) whose input is the offset node ``tofs``. The buffer takes the strings' difference at about 70 kΩ. ``Rof`` is back at 7.7 MΩ, so the offset current stays small next to the replica's.
- The PTAT cell is four times wider and twice as long (``Mpa``, ``Mpb``, ``Mpo`` at L 8 µm, ``Mna``, ``Mnb`` at L 4 µm), and ``Rset`` and ``Rdn`` were tuned together so that the offset at tt matches the first build's at -40 and 125 °C. The standard deviation over seeds 1 to 20 is 13 mV at code 11 (28 mV with the first build's PTAT sizes behind the buffer, 22 mV with a tail of a quarter of ``iref``).
- ``Rf`` of the vgate filter is nine times longer (about 40 MΩ), which puts the filter's corner near 1.5 kHz. The noise at vgate is then 0.55 µV/√Hz at 10 kHz and 0.013 µV/√Hz at 100 kHz at code 7, and 0.59 and 0.015 µV/√Hz at code 11, against 0.43 and 0.051, and 1.50 and 0.109 µV/√Hz for the cell of 522cf9d. The filter carries no DC current, but leakage at the filter's switches gives vgate up to 4.4 mV against ``vbuf`` at 125 °C (0.5 mV before), about a tenth of a code.

The offset also no longer rises with the supply as much: at 27 °C it moves by 5.6 mV from 1.14 to 1.26 V at tt (39 mV in the first build), because the strings' difference no longer flows into it.

.. list-table:: Offset of the buffered cell, mV, scratch DC deck, MOS corner with typical resistors
   :header-rows: 1

   * - Corner
     - -40 °C, 1.2 V
     - 27 °C, 1.2 V
     - 125 °C, 1.2 V
     - Slope, mV/K
     - 27 °C, 1.14 V and 1.26 V
   * - tt
     - -80.0
     - -8.5
     - 122.5
     - 1.23
     - -11.4, -5.8
   * - ss
     - -107.9
     - -37.0
     - 81.1
     - 1.15
     - -39.8, -34.3
   * - ff
     - -51.3
     - 21.1
     - 183.4
     - 1.42
     - 18.0, 24.0

With the same deck the first build read slopes of 1.35 and 1.07 mV/K at ss and ff, so the buffered cell corrects a little less at ss and a little more at ff. The ``vco_startup`` and ``vco_drift`` benches judge the result (see the failing codes and margins in the README).

With the buffered cell, ``signoff sim`` on the schematic at each corner gave these failing codes of band 7 at 1.2 V and -40 / 125 °C: tt 6 / 7, ss 8 / 8, ff 5 / 5 (``vco_drift``). A part calibrated at either drift end needs a margin of at most 2 at the other end at every corner, against 3 to 4 with the first build, because the offset no longer follows the supply. The walk's failing code at the bench corners is 7 (tt), 9 (ss) and 4 (ff), so the class-C codes are 11, 13 and 8 (``vco_startup``); ff moved up by one code from 7.

A first attempt scaled the first build's resistors down ten times with ten times wider PTAT devices, without a buffer. It read 37 mV of standard deviation and 1.98 µV/√Hz at 10 kHz, and the ladder check gave 11.4 µA at ff, 125 °C, 1.14 V against the 10 µA budget, and a start level at ss, -40 °C 33 mV lower and 78 ns slower, because the offset's current through the smaller ``Rof`` took 13% of the replica's current at the temperature ends. It was not kept.
