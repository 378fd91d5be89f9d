Design review
=============

The plan was read before any design work by reviewers who had no part in it and who got only the requirements and the plan. They worked concrete cases through it by calculation and reported only faults they could show. The first review gave ten findings (R1 to R10), and a second reading of the plan gave four cases (S1 to S4). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering run does not exist yet, the row names the part that will bring it, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The filter was sized for a 1 MHz crossover, but the rows judge the closed-loop -3 dB bandwidth. With C3 added to C2 the second pole fell to 2.5 MHz, and the loop gave about 2.1 MHz and 2.5 dB of peaking.
     - high
     - Size for a 1.0 MHz -3 dB bandwidth with the crossover near 0.65 MHz: R1 18 kΩ, C1 90 pF, C2 3 pF, R3 3 kΩ, C3 1 pF (C3 at most C2/3).
     - Rows bandwidth_min, bandwidth_max and peaking (``model`` bench). ``tests/test_model_loop.py`` checks the model against a hand calculation of crossover, margin and bandwidth.
   * - R2
     - A table from band to pump current assumed that Kvco follows the band. Kvco at lock follows the lock frequency (f³ and the varactor slope), so at ss the table gave 0.63 MHz and at ff 1.52 MHz.
     - high
     - No band-indexed pump current. Icp·R1 follows only the supply through the V/R reference (cp_ref), and the varactor is split into sections with staggered bias.
     - Rows bandwidth_min and bandwidth_max at the lock point of every band the search can choose. The ``vco`` bench prints Kvco along each sweep.
   * - R3
     - With bands 3.0% wide stepped at 0.7 of a band, the overlap was exactly 30% at tt and fell to about 20% at ss, where cmim grows and the varactor oxide thickens.
     - high
     - Bands at least 3.6% wide with a step of at most 0.56 of a band at tt.
     - Row band_overlap (``vco`` bench) at every corner.
   * - R4
     - The band search aimed N = 12.8 at 2.81 GHz, rounded by three sign comparisons to a band up to 0.7 of a band off, and could not tell a target outside every band.
     - high
     - Count at ratio 8 over 192 cycles, round to the nearest band against the target shifted by half a step, and check the chosen band with a fourth count (BAND_FAIL beyond 0.45 of a band).
     - ``logic`` bench: targets one count either side of each band decision, and targets above and below every band ending in BAND_FAIL. Row lock_time (model).
   * - R5
     - The lock detector counted 64-cycle windows, so a 1360 ppm error reported lock and loss of lock needed more than 1.6%.
     - high
     - Judge lock by phase. lock_sampler flags errors outside the window, lock after 512 clean cycles, loss when 4 of 16 cycles are flagged.
     - ``logic`` bench: a 1000 ppm offset either way never reports lock, and a loss of lock after lock.
   * - R6
     - Without a tail the class-C amplitude grows until the conducting device enters triode, so the core current is at least V_diff/Rp. With Rp = 450 Ω the core drew 3.5 mW at 1.26 V, and the class-C cut was at most 24%.
     - high
     - Coil of 2.9 nH (Rp about 650 Ω) and a start-up code sized from the measured class-C current.
     - Rows core_power (``vco_noise`` bench), classc_cut and classc_amplitude (``vco_startup`` bench). The fix did not hold: the first-cut core still swings until its drains bottom near ground, so core_power and classc_cut are missed and listed in ``signoff/pending``, with three recorded attempts in the design notes.
   * - R7
     - The ladder was walked to class C on the reset band. Rp falls toward the low bands, so moving to the lowest band after the search cut the amplitude to 0.55 V.
     - medium
     - Reset on band 4, recheck amp_ok for 16 cycles on the chosen band, and fall back if it drops.
     - Row classc_amplitude at the bands that hold 3.20 and 3.36 GHz (``vco_startup`` bench). ``logic`` bench case where amp_ok drops after the search.
   * - R8
     - Ratios 16 and 17 use the fourth 2/3 cell and 9 to 15 the range extension, which toggles in a few percent of cycles in lock. A bench that held each ratio, and a ten-cycle run that crossed 15/16 only sometimes, would pass a late P or extension bit.
     - medium
     - The divider bench drives the MMD at 1.79 GHz from mash111 through kit buffers with the real fb_clk-to-P delay, including 15 to 16, 16 to 15, 9 to 17 and 17 to 9, and counts every period. The ten-cycle run seeds the MASH to cross 15/16.
     - Row divider_ratios (``divider`` bench), met at tt, ss and ff. Row lock_count_tt (``loop`` bench, ten-cycle run), met at tt with ratios 13, 16, 10 and 15 inside the judged cycles. No MASH 1-1-1 output at N = 13.2 steps directly between 15 and 16, so the divider bench adds a pattern through the same kit buffers for the four changes.
   * - R9
     - A behavioural VCO at 3.3 GHz in the settling run needs 0.66 to 2.6 million time steps, and the CPU budget left out the mismatch samples, the flow and the faults.
     - medium
     - The settling run joins the behavioural VCO and dividers in one phase-domain block that emits only fb_clk. The budget counts every bench.
     - ``loop`` bench settling run. The ``loop`` bench prints the time of each of its runs, and the CI log prints the time of the whole sign-off.
   * - R10
     - The MASH was given 0.3 ps of the jitter budget, but through this filter it is 0.34 to 0.69 ps, and a 3% pump mismatch folds MASH noise into the band for another 0.7 to 0.9 ps.
     - medium
     - A constant pump offset keeps the pump on one side of zero (raised by S4 below).
     - Row jitter (model, with the measured offset and mismatch in its time-domain run), missed at ss (2.30 ps) and listed in ``signoff/pending``. Stretch rows jitter_stretch and frac_spur.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Backing up one ladder code cannot restart a class-C oscillator that has stopped. On a slow, cold part the amplitude collapses within about 1 ns, one code up is still below threshold, and the sequencer went on to band search with fb_clk stopped. The recheck had the same fault.
     - high
     - On any amp_ok drop the ladder returns to the start-up code, waits for amp_ok, then steps down only to one code above the failing one. The recheck does the same.
     - ``logic`` bench cases with an oscillator model that stops below a threshold code, in the ladder walk, in the search, after the search and in the recheck. The planted fault ``sequencer_backs_up_one_code`` restores the old rule, and the logic bench fails four cases with it.
   * - S2
     - The lock window is a delay of kit cells. At ff, 1.26 V and -40 °C a 2 ns chain is near 1.3 ns, which flags normal cycles inside the MASH wander, so a locked loop reports lock late or never.
     - medium
     - The window is taken from the reference clock rather than from a delay chain: DN is sampled at the rising edge of ref and UP at its falling edge through a 175 ps kit delay. The window runs from about -0.08 to +3.5 ns of fb lag around the 1.7 ns static error, with 0.44 to 0.61 ns of margin beyond the MASH wander at tt, ss and ff, and a 1000 ppm error still leaves it within 230 to 249 cycles.
     - Rows lock_window_margin (at least 0.2 ns beyond the static error and the wander) and lock_window_exit (a 1000 ppm error leaves the window within 500 cycles) of the project's configuration, from the ``pfd_cp`` bench at tt, ss and ff.
   * - S3
     - The chosen band has no budget for supply and temperature drift after lock. At ss the search may leave vtune near the top of its range, and a supply step of 120 mV plus temperature drift can push it past the pump's compliance.
     - medium
     - Budget drift after lock with a bench that holds the chosen band while supply and temperature cross their ranges.
     - Not built yet: the drift bench is listed in ``signoff/pending``.
   * - S4
     - A 5% pump offset is balanced by a 0.4 ns pulse, while the MASH wanders the phase by ±1.2 ns, so the error crosses zero and the UP/DN mismatch folds MASH noise into the band.
     - medium
     - The pump carries an offset sink of about 20% of Icp (20.2 to 20.4% at tt, ss and ff), which gives a static error of about 1.7 ns, and the lock window is centred on it (S2).
     - Row pump_offset_min of the project's configuration (at least 15% over the control range, from the ``pfd_cp`` bench at tt, ss and ff). The model's time-domain run includes the measured offset and mismatch (rows jitter and frac_spur).

First loop as built
-------------------

The first loop was built as schematics and run at every corner. Its netlists, benches, notes and results were then read for faults in the circuits, in the logic, the model and the measurements, and the revised plan was read once more with a describing-function model of the thick-oxide pair. Each finding below was checked against the files and the recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The class-C amplitude is not set by triode entry. The thin-oxide core swung until its drains bottomed near ground at any fixed code (2.2 to 2.7 V differential peak), drew 5.2 to 9.5 mW and cut its current by only 5 to 23% in class C.
     - high
     - A thick-oxide pair on a larger coil for a higher tank resistance, and a class-C code that each part finds for itself: the ladder walks down to the first amp_ok drop, returns to the start-up code and then holds the failing code plus a margin.
     - Rows core_power (``vco_noise``), classc_cut and classc_amplitude (``vco_startup``, inside sign-off at every corner). The ``logic`` bench walks the ladder against a core modelled on the hold runs.
   * - R12
     - Thin oxide was overstressed across the tank: 2.6 to 3.4 V gate-drain on the pair, about 2.5 V on the varactors and the off bank switches, 1.8 to 2.1 V on the divider's clock pair.
     - high
     - Thick-oxide pair, every varactor section AC-coupled and biased, bank switches and the divider's inputs kept within 1.65 V.
     - Own rows stress_thin and stress_thick (``vco`` bench, start-up and class-C codes, every corner).
   * - R13
     - The pump had no enable and ran during the band search, which pulled vtune about 85 mV below the preset and counted every band 20 to 27 MHz low.
     - high
     - An ``en`` input on ``cp`` from the logic's pump enable through a kit buffer.
     - Own row search_offset (``pfd_cp`` bench, every corner): a band-search trial with the transistor pump disabled, the filter on its preset and fb at the search ratio, read against the same filter without a pump. The trial logs the offset with the pump enabled as well.
   * - R14
     - The ``vco`` bench read each point 3 to 7.5 ns after its start, before the gate feeds and the section bias had settled, and counted a decaying point at ss as held.
     - medium
     - Settle the bias before reading (a settled start or at least 150 ns) and count a point as held only when its amplitude is steady over at least 10 ns.
     - Rows range_low, range_high and band_overlap (``vco`` bench).
   * - R15
     - The model weighted the pump's whole noise by its on-time, which overstates its flicker part by about 6 dB.
     - medium
     - Split each held state's spectrum into flicker and white parts, weighted by the square of the on-time and by the on-time.
     - ``tests/test_model_noise.py`` and ``tests/test_model_fit.py``: flat and 1/f pump spectra with a set on-time, each term of the output noise against its closed form, and N in place of 2N, which must fail. Row jitter (``model`` bench).
   * - R16
     - The agreement measures could not fail: normalised by the step or by the largest value of the run, a model with half or twice the loop gain still agreed within 3 to 17%.
     - medium
     - Normalise to the response's own change, so that a model of half or twice the gain misses 20%.
     - ``tests/test_agreement.py``: a model with half and with twice the pump current or Kvco misses both measures by more than 20% (30 to 93%), and the same model passes. Rows agreement_step and agreement_settle (``loop`` bench, every corner).
   * - R17
     - The settling run, the model and the transistors were three different loops (vtune load, divider delay and static error each taken differently).
     - medium
     - Take the vtune load from the same cells as the model's fit, the divider delay from the divider bench and the static error from ``pfd_cp``, at the corner.
     - The ``loop`` bench takes the load from an AC run of the model's filter-fit cells, the delay from the ``divider`` bench's fb delay deck and the static error from the ``pfd_cp`` bench's lock runs, all at the corner, and logs each. Rows agreement_step and agreement_settle.
   * - R18
     - The bandwidth at ss (1.39 MHz against 1.40) lay inside the method's error, because the pump currents came from one vctrl and Kvco from three points.
     - medium
     - Interpolate the swept pump currents at each lock point. Every band the search can choose gets two more VCO points beside its lock points, a band that sets an extreme has at least five, and Kvco at a lock point comes from a quadratic through the three nearest points (a least-squares quadratic through all five missed a known cubic curve by 13%).
     - ``tests/test_model_refine.py`` (the Kvco fit and the current interpolation against known curves). Rows bandwidth_min, bandwidth_max and peaking (``model`` bench, every corner).
   * - R19
     - The sequencer released preset about 12 reference cycles before the modulator's ratio reached the divider, which pulled vtune 0.28 V low at the start of acquisition.
     - medium
     - Release preset once the ratio is at the divider.
     - Logic bench case preset_waits_for_ratio and the release check in every case that closes the loop. The settling run of the ``loop`` bench starts from the logic's own release; row lock_time.
   * - R20
     - The varactors' current at twice the tank frequency returned only through C3 inside the filter, which left 0.18 V peak to peak on vtune and moved the lock point.
     - medium
     - A local cmim on the varactor side of vtune inside ``vco_core``.
     - The ``loop`` bench's ten-cycle run (lock point against the ``vco`` bench), and the range rows of the extracted core once it is drawn.
   * - R21
     - A thick-oxide pair sustains class C only from about 1.8 to 2.3 V differential peak, so with the first coil's tank resistance of 0.85 to 1.05 kΩ the core draws 2.5 to 3.9 mW even at an ideal efficiency.
     - high
     - Trade coil inductance, pair width and coarse span together for a tank resistance of about 1.5 kΩ in the bands that hold 3.20 to 3.36 GHz.
     - Row core_power at every corner, with the attempts on this architecture recorded in the design notes.
   * - R22
     - A class-C margin of two codes does not survive drift. Heating, a supply step and the band move after the walk raise the failing code by up to about 7 codes, and a part calibrated cold at high supply collapses in lock and does not restart.
     - high
     - Refer the ladder to a thick-oxide replica at a reference current, size the margin from a drift bench, and rerun start-up on a loss of amp_ok in lock.
     - Own rows drift_vtune and drift_amp (``vco_drift`` bench). ``logic`` bench case of amp_ok lost in lock.
   * - R23
     - At the ff start-up swing an off bank switch sees about 2.0 V drain-source, a varactor coupled at 0.8 about 2 V to bulk, the detector's follower 2.14 V, and a thick pair of 0.45 µm 3.26 V gate-drain.
     - high
     - Bank switches within their rating, varactor coupling about 0.5, the detector's inputs divided down, pair length at least 0.6 µm.
     - Own rows stress_thin and stress_thick (``vco`` bench).
   * - R24
     - A 100 kHz filter on vgate lags the ladder by about 12 codes during a walk of 100 to 190 ns dwells, so the walk reaches its floor without a drop and the oscillator dies afterwards.
     - high
     - Bypass the filter during start-up and the walk and engage it once the code is set. While bypassed, every time constant on the vgate path stays at or below a quarter of a dwell.
     - ``logic`` bench walk cases. Row lock_time with the walk in the model's sequence times.
   * - R25
     - At about 13 CPU-seconds a simulated nanosecond a transistor walk of 3 µs costs hours a band, far beyond the 20-minute limit of the start-up bench.
     - medium
     - On transistors hold only single codes from a settled bias, about 20 ns each, check the walk in the logic bench against a core modelled on those hold runs, and run the full transistor walk in ``make sweeps``.
     - Rows classc_cut and classc_amplitude inside sign-off at every corner.

Second core as built
--------------------

The second core was run through sign-off at every corner, and its benches, runs and the logic's walk were read for faults. The plan was then revised, and the revision was read once more against the supply, the lock-time budget and the measured cost of a full-deck VCO point (R31 to R35).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The drift bench read the band edges at the corner's table code (9 at tt) before it found the failing code at the cold end (3 at -40 °C and 1.26 V), six codes above the code a part would use there. The frequency falls by 25 to 35 MHz a code, so band 0 read below 3.36 GHz and the bench stopped with "no band holds 3.360 GHz".
     - high
     - The drift bench follows the logic's order (walk at the reset band, band search at the failing code plus the margin, recheck), every point from its own operating point, at every corner.
     - Own rows drift_vtune_low, drift_vtune_high and drift_amp at tt, ss and ff (``vco_drift`` bench). Moving the bands so that the coverage reaches past 3.20 and 3.36 GHz at both drift ends is left to the re-centring from the extracted core, and the rows stay in ``signoff/pending`` until then where they are missed.
   * - R27
     - Codes 7 to 15 of the ladder came from a string between vdd and a second replica, so half of the ladder followed the supply. At ss the start-up code sat two codes above the class-C code, drew 2.43 mA against 2.19 mA in class C (cut 9.9%), and a start from a small kick in the weakest band was never shown.
     - high
     - Every tap is referred to the thick-oxide replica, the upper string through a mirrored current, and the start-up code ties vgate to the supply.
     - Own row startup_kick (``vco_startup`` bench, a 30 fC kick at the start-up code in band 7 at vtune 0.30 V and band 0 at 0.85 V, every corner). Row classc_cut. The ladder check in ``benches/checks/ladder.py`` prints every code at every corner and crossing.
   * - R28
     - A walk dwell of 128 ns recorded the failing code one low, because a one-code step settles in 40 to 80 ns with the gate feeds and a failing tank fades over up to 95 ns.
     - medium
     - Dwells of 28 reference cycles while walking down to the failing code and in the recheck. The drift bench now measures the margin a part needs, 8 codes at tt and ss and 9 at ff, while the reset value stays at 3, because a margin of 9 leaves no class-C cut at tt; the item stands in ``signoff/pending`` (margin-reset).
     - ``logic`` bench cases ``slow_fade_walk_tt`` and ``slow_fade_walk_ss``, around a core modelled on the transistor hold runs with their settling and fade. Row lock_time. Drift rows.
   * - R29
     - The benches took the class-C code from a table (tt 9, ss 13, ff 6) while the walk in the same run found 8 at tt and 11 to 12 at ss, so core power and the range were read at codes no part would use.
     - medium
     - One class-C code per corner, used by every bench, and checked against the code the sequencer would end at.
     - Own row classc_code (``vco_startup`` bench, every corner). Row core_power.
   * - R30
     - Sign-off took 5472 of CI's 7200 s with the loop and the drift bench at tt only, because every bench simulated the VCO in long chains at reltol 1e-4 with 150 ns settles.
     - high
     - Independent short points from their own operating point at the default reltol (1e-4 only for a point that stops), vtune driven at the core's pin, only the points each bench uses, one bench module, the loop's rows first in the limits file.
     - The CPU and wall time of every bench in the CI log, against the budget of each bench.
   * - R31
     - The start-up code cannot sit five codes above the class-C code at ss. With the class-C code near 0.99 V, five codes of 50 to 61 mV put the start-up code above the 1.14 V supply.
     - high
     - The start-up code is as high as the supply allows (vgate at the supply). An upper ladder fed from a pumped thick-oxide rail of about 1.8 V is the next attempt for the cut at ss and is not built.
     - Own row startup_kick at every corner. Row classc_cut at ss, listed in ``signoff/pending`` with its attempts.
   * - R32
     - A dwell long enough for settling and fade on every step made the worst walk about 29 long dwells and the cold start at ss 20.1 to 20.6 µs.
     - high
     - Long dwells only down to the failing code and in the recheck. After the return to the start-up code the descent steps at 4 reference cycles a code, because those codes have held.
     - Row lock_time. ``logic`` bench case ``slow_core_cold_start``.
   * - R33
     - A code moves the frequency by about half a band-search step, but a drop in the recheck raised the code without counting again, so a target could lock at 0.84 V at ss with no room for drift.
     - medium
     - A drop in the recheck raises the code by one and runs the band search again.
     - ``logic`` bench cases ``recheck_raise_searches_again`` and ``recheck_raises_to_ceiling``. Drift rows.
   * - R34
     - A short point that starts with the filter engaged is read while vgate still recovers from the tank's pull, 10 to 14 MHz off, and a code near failing can fade over up to 95 ns and pass a 10 ns window as held.
     - medium
     - Each point settles with the filter bypassed and engages it before its window, a code within two of the failing code runs at least 100 ns, and stress is read inside the judged window.
     - A point of the ``vco`` bench compared with a run ten times as long at tt and ss (``doc/notes/vcobench.rst``). Rows range_low, range_high and classc_amplitude.
   * - R35
     - The CPU budget of the plan's third version took the rate of decks with ideal sources, while a full-deck point costs 72 CPU-seconds for 80 ns.
     - high
     - Budgets at the full deck's rate (vco 20, vco_startup 20, vco_drift 25, loop 40 CPU-minutes a corner), only the drift bench's decisive cases in sign-off, the static ladder as its own Thevenin equivalent in every point, checked against the full deck at every corner.
     - The full-deck check of the ``vco`` bench (100 ppm, 2%) at every corner. The CI log's CPU and wall time of each bench.

Third core as built
-------------------

The third version was run through sign-off at every corner (36 of 41 items passed), and one reviewer read it against that run's figures, the ladder, the sequencer and the loop bench, working each fix by hand (R36 to R40). R38 and R39 concern the ten-cycle run, which is not changed in this build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - A ladder step that grows with temperature cannot hold the failing code, because the steps scale about the replica at code 7 while the cold failing codes lie below it and the hot ones above. The failing code moved by about seven codes between the drift ends against a margin of three.
     - high
     - The move was split first: at 1.2 V the failing code of band 7 moved by five to six codes from -40 to 125 °C and by one to two codes from 1.26 to 1.14 V (hold points, schematic, startup notes, section Temperature offset). Every tap now gets an offset from a PTAT current against the replica's own voltage, about 1.2 mV/K, and the failing code moves by at most one code over temperature at 1.2 V. The margin's reset value is 4, from the drift bench's worst corner with the first build of the offset. That build put the offset node behind about 1.5 MΩ at the centre tap, which took the strings' mismatch current and the PTAT cell's flicker noise to every tap, and the CI run on ba0a935 lost a mismatch sample of ``pfd_cp`` and missed the jitter row. A unity-gain buffer now drives the centre tap from the offset node, with a larger PTAT cell and a vgate filter corner near 1.5 kHz (startup notes, section Offset buffer). With it the drift bench needs a margin of at most 2, and the failing code of band 7 moves by 0 to 1 code over temperature at 1.2 V (``signoff sim`` at tt, ss and ff, schematic).
     - Own rows drift_amp, drift_vtune_low and drift_vtune_high at every corner. The ``vco_drift`` bench prints the failing code at -40 and 125 °C at 1.2 V (failing_code_cold_1v2, failing_code_hot_1v2) and the margin needed. Row ref_spur_mismatch (six mismatch samples at tt) and row jitter cover the offset's spread and noise.
   * - R37
     - A start level at a fixed overdrive above the replica, sized for the cut at ss, lands above the 1.26 V of the third version at ff, where the bank switches and varactors already had no margin.
     - high
     - Code 15 takes vgate from a string of the ladder's own unit and reference current fed from the pumped rail (``gate_boost``), buffered by a thick-oxide amplifier and switched onto vgate by thick-oxide devices behind level shifters. Its step follows the reference current, so the level is 1.36 V at ss and 1.19 V at ff (ladder check, schematic). The varactor's gate-bulk voltage counts in the thin-oxide row, now held at 1.6 V, and the thick-oxide row at 3.0 V.
     - Own rows stress_thin and stress_thick at the start-up and class-C codes, every corner. Row classc_cut at every corner. ``benches/checks/ladder.py`` prints the start level, its overdrive and the largest voltage across every device of ``gate_bias`` at codes 14 and 15 with the rail at 2.0 and 2.5 V.
   * - R38
     - Presetting vtune alone cannot start the ten-cycle run in lock, because the tank's pull on vgate moves the VCO by about 3600 ppm.
     - high
     - The ten-cycle run settles the core in the same transient as the VCO points do, with the pump off, the vgate filter bypassed until 30 ns and the loop filter held at the lock point while the varactors draw charge. The run counts the VCO's cycles after the engage and trims the held level by the error over Kvco, because the whole loop ran about 380 ppm faster than the VCO point at the same vtune (tt). Then it releases the filter, places the reference from a divider edge of the same run and enables the pump, in one pass. In the .ci/run on 11d02b4 the judged cycles ran 98 to 1612 ppm from the target at tt against 3015 to 4517 before, and agreement_step read 4.50, 9.21 and 2.82% at tt, ss and ff (schematic; loop notes, section Ten-cycle run in one pass).
     - Row agreement_step. Own row ten_start_ppm. ``tests/test_loop_bench.py`` (the trim's and the placement's log lines, the start window) and ``tests/test_agreement.py``, in which a model of half or twice the loop gain fails both agreement measures.
   * - R39
     - A start within 50 ppm of the target over one reference cycle in lock lies below the modulator's own wander.
     - medium
     - The start is judged with the pump still off, as the mean frequency over the 2 ns before the pump is enabled against the target, so no modulator wander enters it. It read 31.7, 12.5 and 50.02 ppm at tt, ss and ff in the .ci/run on 11d02b4 (schematic), so ff misses by 0.02 ppm and ``signoff/pending`` lists the row with its first attempt.
     - Own row ten_start_ppm (at most 50 ppm, every corner). ``tests/test_loop_lib.py`` (the window's frequency: known answers, a factor of 2, the sign, and garbled input that must fail).
   * - R40
     - A drop in the recheck repeats the rail wait and the band search, about 7.3 µs, while the walk ran on band 4 and the bands of lower tank resistance fail at higher codes.
     - medium
     - The walk runs on band 7, the band of lowest frequency and tank resistance. At tt and 1.2 V band 7 failed one code above band 4 and two above band 0 (hold points, schematic). A per-band extra code applied by the search is not built; the startup notes give the core power of both choices.
     - Own row classc_every_band (``vco_startup`` bench): the walk's class-C code held on every band between those chosen for 3.20 and 3.36 GHz, every corner. Row lock_time, with the rail waits in the model.

Fourth version as built
-----------------------

The fourth version passed 40 of 42 items at every corner. One reading of that build, with runs at a slower and a faster crossing, found two faults between the parts (R41 and R42), and one reviewer of the revised rows found three more in the band search, the walk's floor and the walk's return (R43 to R45). R46, the range at the crossings of passives against transistors, is taken up with the drawn core and stays in ``signoff/pending`` under ``sweeps``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The margin register reset to 4 while the ``vco_drift`` bench needed 3 at tt and 2 at ss and ff, so every class-C code sat one code high. Core power read 3.13 and 3.32 mW at tt and ff against 3 mW, and the cut at ss 35.2% against 35%.
     - medium
     - The margin resets to 3. The benches' class-C codes are the walk's failing codes plus the margin, read from the RTL through ``model/control.py``, so they follow the register. The codes are 10, 12 and 7 at tt, ss and ff. Core power is 2.94, 2.58 and 3.11 mW and the cut 43.2, 39.1 and 48.1% (``vco_noise`` and ``vco_startup`` in the .ci/run on f64eefb, schematic, as in ``signoff sim``). ff still misses core_power, which ``signoff/pending`` lists with its attempts.
     - Rows core_power and classc_cut. Own rows classc_code, drift_amp, drift_vtune_low and drift_vtune_high at every corner, and the margin that the ``vco_drift`` bench prints (margin_needed_codes, 3 at tt and ff, 2 at ss). ``tests/test_control.py``.
   * - R42
     - The cold start was a sum of worst cases and allowances: the walk to the floor at every corner, a 1.5 µs start from noise that no run supported, four 208-cycle counts and the acquisition. It read 19.67 µs at ss against 20 µs, and 20.26 µs at a slower crossing.
     - high
     - Every step before the acquisition is the RTL's own cycle count (``model/control.py``, section sequencer cycles), the walk is counted at the corner's own failing code, and the start from noise is estimated from the model bench's own kick run: the envelope's growth rate and the tank's thermal noise, sqrt(kT/C). The allowances are gone. The .ci/run on f64eefb read 15.10, 15.93 and 15.11 µs at tt, ss and ff. The acquisition's tail was sized in the model (a wider loop during acquisition and a preset trimmed from the check count) and is not built (model notes, section Cold start).
     - Row lock_time at every corner, with each part printed as a figure and the run behind it in the log. The ``logic`` bench case cold_start_cycles measures each step's cycles on the RTL and fails where they differ from the model's. ``tests/test_model_coldstart.py`` and ``tests/test_model_lock.py``.
   * - R43
     - The search's half step was 51 sixteenths of a count (33.2 MHz), half of a 2% band step, while the built bands lay 33 to 46 MHz apart. At tt and N = 12.8 the search could return band 3, 35.7 MHz from the target. The model and the benches searched without the count's rounding and never saw it.
     - high
     - The half step is 24 sixteenths, half the narrowest band step at the preset that the ``vco`` bench measures (32.5 MHz, bands 5 and 6 at ff), and the acceptance is 71 sixteenths, 0.45 of band 7's narrowest span (103.9 MHz at ff). Every bench that runs a search, and the model, runs the logic's search through ``control.search_outcomes``, which reads each count with both roundings and judges every band that either returns.
     - Own rows search_half_step and search_accept (``vco`` bench) at every corner. The ``logic`` bench case band_search_tt_presets sweeps the counter's phase over 12 steps at N = 12.8 and 13.44 on the presets of a ``vco`` bench run and compares each band with ``control.search_outcomes``. Row lock_time at the midpoints between bands. The drift rows with the logic's search.
   * - R44
     - A floor that holds became the class-C code with no margin, so a part failing one code below a raised floor got a margin of 1 and could lose amp_ok hot.
     - high
     - A floor reached without a drop counts as a failing code one below the floor in the RTL, ``control.classc_code``, the benches and the model, so the class-C code is the floor minus one plus the margin.
     - The ``logic`` bench case walk_raised_floor. The ``vco_drift`` bench's floor case at every corner, with the floor one code above the cold end's failing code (floor_case_lost).
   * - R45
     - A drop in the walk cleared the rail's ready flag while the rail was still on, so the ladder held the failing code for a 32-cycle rail wait before it returned, and the model charged the return as a 30 fC kick.
     - medium
     - While ``boost_en`` is high the return goes to the start-up code at once and waits only for amp_ok. A drop after the class-C code is set, or a loss of amp_ok in acquisition or lock, keeps the 32-cycle wait. The model charges each return with the start from noise and the gate's step.
     - The ``logic`` bench cases no_rail_wait_after_walk_drop, amp_drop_in_recheck and amp_lost_in_lock, which check the wait or its absence. Row lock_time.
