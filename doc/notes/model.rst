Loop model
==========

The model fits its parameters at each corner from its own decks of the pfd (reset pulse), the loop_filter loaded by the VCO varactors (R1, C1, C2, R3 and C3 by a least-squares fit of the AC response, and the preset voltage), the cp with cp_ref (.noise in each held pump state), and from the pump bench's current sweep and the VCO bench's tuning sweep. The free-running VCO phase noise comes from the VCO noise bench's own estimate (impulse sensitivity and .noise) in the band that holds N at the corner, and is printed as vco_pn_1mhz_dbc. One input is an allowance and is printed apart from the fitted values: the dividers, PFD and buffers carry no device noise in the model, so the jitter includes the plan's allowance of 0.3 ps for them. The cold start takes the sequencer's own cycles, a kick run of the bench's own and one recorded block figure (section Cold start). A development run with plan values (python3 -m model.bench --plan all) takes the VCO at the specification's limit of -106 dBc/Hz at 1 MHz with a 1/f³ corner assumed at 300 kHz, and prints its figures in a form that no bench reads.

The fractional spur is the largest line in the spectrum of the VCO phase from a run of 32768 reference cycles with the MASH, the fitted offset and mismatch. Each peak is measured as a phase modulation sideband over its window's main lobe. When no discrete line stands out (frac_spur_above_floor_db is then only a few dB), the figure is the level that a line hidden in the noise could have, so it bounds every spur from above.

The fb edge search in the time-domain loop did not converge in long runs. The VCO phase was kept as an absolute count that reached about a million cycles, so double precision could not resolve the 1e-10 cycle tolerance. The phase is now kept relative to the current fb cycle.

The first pump deck gave no noise, because ngspice aborts .noise when the input source has no AC value. The UP control source now carries AC 1. The gain to the output is not used, only the output density.

The exact sampled loop gain differed from the continuous gain with a half-period delay by up to 7° at 5 MHz. Charge delivered as an impulse at the ref edge reaches the integral path of the filter without delay and the proportional path half a period late, so the continuous form is only an approximation. The two agree within about 1° at crossover. Crossover, margin, bandwidth and peaking are now taken from the sampled model, and the test compares the two forms below 2 MHz only.

A full VCO sweep of 8 bands at 6 control voltages would have taken 20 minutes or more at tt, because one point of the VCO tuning deck took 29 s in the first trials. The bench now measures each band at the preset voltage, walking out from band 4 until the bands bracket 3.20 to 3.36 GHz by one count, adds any band that the logic's search tries beyond them, and then sweeps only the bands that the search can return at 0.30 and 0.85 V. Kvco at a lock point comes from the quadratic through these three points. The fitted tt run measured 13 points, and its block simulations took about 200 s.

With the plan's pump offset of 5% of Icp, the time-domain run showed the phase error wandering from -0.69 to 1.49 ns around a static error of 0.4 ns, so the pump changed sides in many cycles and UP/DN mismatch could fold MASH noise into the band. The pump now carries an offset above 15% of Icp, which places the static error near 1.5 ns at tt.

With the pump as first drawn, its own noise was the largest jitter term: 1.44 ps of 1.67 ps in the tt run of the model bench, whose VCO noise estimate gave -107.6 dBc/Hz at 1 MHz. At ss the pump gave 1.95 ps of 2.30 ps, which misses the specification's 2.0 ps, and the VCO noise estimate gave -102.5 dBc/Hz at 1 MHz and 1.02 ps. The UP and DN sources are each noisier when on than the offset source, and UP is on for the static error plus the reset pulse, about 23% of the cycle. Their flicker noise sets the in-band floor near -93 dBc/Hz at the VCO. This is open.

With the first VCO that covered the range, the fitted tt run gave a largest bandwidth of 1.77 MHz, above the specification's 1.4 MHz, and a phase margin down to 53°. Kvco at the lock points was near 300 MHz/V against the plan's 220 MHz/V, and 444 MHz/V at ss. The VCO was then reworked. With the reworked VCO the bandwidth lies within 1.09 to 1.17 MHz at tt, 1.25 to 1.39 MHz at ss and 1.03 to 1.13 MHz at ff, with Kvco of 206 to 257 MHz/V at the worst lock points at tt and ff and up to 317 MHz/V at ss. The ss maximum is within 1% of the row, so Kvco at ss has almost no margin left.

With the first VCO, band 7 stayed above 3.20 GHz at 0.30 V at ff, so the bench stopped with no figures, as it must when a band that the search can return has no lock point. The reworked VCO covers the range there.

The VCO sweep reruns points at a tighter tolerance at some corners, and the VCO noise estimate takes about 6 minutes, so the bench took 9.7 minutes at tt, 7.7 at ss and 12.5 at ff, which is over its budget of 10 CPU-minutes at ff. The VCO points are already cut to about 13 a corner.

Cold start
----------

Row lock_time is the time from the release of reset to the first reference cycle after which the VCO's frequency, averaged over 32 cycles, stays within 50 ppm of the target. The bench adds it up from seven parts, prints each as a figure and names in its log the run that gives it.

.. list-table:: Parts of the cold start
   :header-rows: 1

   * - Figure
     - Part
     - Source
   * - ``lock_startup_us``
     - reset synchronizer, IDLE, the 32-cycle rail wait and amp_ok through its synchronizer
     - RTL cycles, ``control.startup_cycles()``
   * - ``lock_noise_start_us``
     - the tank's start from its own noise, where it outlasts the rail wait
     - estimate from the bench's kick run
   * - ``lock_walk_us``
     - the walk down to the corner's failing code, the return and the descent to the class-C code
     - RTL cycles, ``control.walk_cycles()`` at the code of ``vco_lib.FAILING_CODES``
   * - ``lock_walk_returns_us``
     - the start from noise and the gate's step at each return to the start-up code
     - estimate from the kick run, and 119 ns from ``benches/checks/ladder.py`` (ss, code 12 to 13, schematic)
   * - ``lock_search_us``
     - three trials and the check count, each with its settling, window and counter hand-over
     - RTL cycles, ``control.search_cycles()``
   * - ``lock_recheck_us``
     - the amp_ok recheck on the chosen band
     - RTL cycles, ``control.recheck_cycles()``
   * - ``lock_acquisition_us``
     - from the release of the preset to 50 ppm, the worst target and band
     - model, the time-domain loop with the MASH, from two phases of the reference

Each RTL part is the control functions' cycles times the reference period. The walk is counted at the failing code that the ``classc_code`` row holds to the ``vco_startup`` bench's walk at the same corner (7, 9 and 4 at tt, ss and ff), so a corner that fails lower walks longer. If you change the core or the ladder, update that table with the bench's walk.

Start from noise
~~~~~~~~~~~~~~~~

No run here starts the tank from device noise, so the bench runs the start-up case of the ``vco_startup`` bench itself at its corner: band 7 at vtune 0.575 V and the start-up code, a 30 fC kick, the pumped rail enabled at the start of the run, stopped at amp_ok. The kick's swing decays while the rail comes up, and the tank then grows at a rate that ``hold_lib.growth_rate`` reads from the envelope. The tank's capacitance C follows from the coil's 8.0 nH (``spice/coil.spice``) and the frequency over the run's last cycles. A tank that starts from its thermal noise, sqrt(kT/C), needs ln(Q/sqrt(kTC)) e-folds more than the kick's starting swing Q/C, after which it reaches amp_ok as in the kick run. This is an estimate, and the log says so.

.. list-table:: Start from noise (``signoff sim`` of the ``model`` bench, schematic)
   :header-rows: 1

   * - Corner
     - amp_ok in the kick run, ns
     - Growth, e-folds a ns
     - Frequency, GHz
     - C, pF
     - Noise, µV
     - Kick swing, mV
     - Start from noise, ns
   * - tt
     - 68.8
     - 1.071
     - 3.067
     - 0.337
     - 111.0
     - 89.1
     - 75.0
   * - ss
     - 109.0
     - 0.694
     - 3.038
     - 0.343
     - 126.6
     - 87.4
     - 118.5
   * - ff
     - 44.4
     - 1.286
     - 3.084
     - 0.333
     - 98.3
     - 90.1
     - 49.7

Reset holds the start-up code and raises ``boost_en``, so in the product the tank starts with the rail, as in the kick run. ``startup_cycles`` expects amp_ok at the pin 35 cycles (280 ns) after the release of reset, and a start from noise adds time only beyond that, which it does at no corner. At a return the tank has faded to noise at the failing code, and the rail is still up, so the whole start is charged again with the gate step, rounded up to whole reference cycles (0.200, 0.240 and 0.176 µs at tt, ss and ff). The kick run takes 25 to 83 CPU-seconds.

Band search
~~~~~~~~~~~

Every band that the model judges is a band that the logic's search can return. ``model/lock.py`` runs ``control.search_outcomes`` on the measured presets, with the target truncated as the logic does and each count read with both roundings of its window, so a target near a decision can return either neighbour. The preset walk also measures any band that the search tries beyond the walked ones. An outcome in BAND_FAIL at any target stops the bench with the band and its residual. The bandwidth and peaking rows are judged at every band that the search can return for 17 targets from 3.20 to 3.36 GHz. The cold start is judged at 9 of these and at every midpoint between the presets of adjacent bands that lies in that range (R43 of the design review).

The midpoints added 3 to 5 targets and no VCO point at any corner, because their bands are the bands of the 17 targets. Their acquisitions take 7 to 13 CPU-seconds.

Results
~~~~~~~

.. list-table:: Cold start in µs (``signoff sim`` of the ``model`` bench, schematic)
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - ``lock_startup_us``
     - 0.304
     - 0.304
     - 0.304
   * - ``lock_noise_start_us``
     - 0
     - 0
     - 0
   * - ``lock_walk_us`` (failing code)
     - 2.424 (7)
     - 1.912 (9)
     - 3.192 (4)
   * - ``lock_walk_returns_us``
     - 0.200
     - 0.240
     - 0.176
   * - ``lock_search_us``
     - 6.856
     - 6.856
     - 6.856
   * - ``lock_recheck_us``
     - 0.224
     - 0.224
     - 0.224
   * - ``lock_acquisition_us`` (target, band)
     - 5.088 (3.36 GHz, 0)
     - 6.392 (3.24 GHz, 3)
     - 4.360 (3.28 GHz, 5)
   * - ``lock_time_us``
     - 15.096
     - 15.928
     - 15.112
   * - CPU-minutes of the bench, wall minutes
     - 20.6, 11.6
     - 16.7, 9.8
     - 21.2, 12.7

The fourth version read 18.4, 19.7 and 17.6 µs. The search's 857 cycles include the counter's hand-over, which the earlier sum left out. The same tt work took 17.7 CPU-minutes in an earlier run on a less loaded machine, so the CPU figures vary by about 15% with the load. Of them, the kick run took 53, 83 and 25 CPU-seconds, the acquisitions 36, 28 and 25 and the study below 45, 40 and 60 (the ff run was made with one more switch count and longer study runs).

The search returned these bands (``band search at ... returns band`` in the log):

.. list-table:: Bands the search can return
   :header-rows: 1

   * - Target, GHz
     - tt
     - ss
     - ff
   * - 3.20
     - 5
     - 3
     - 7
   * - 3.22
     - 4
     - 3
     - 6
   * - 3.24
     - 3 or 4
     - 2 or 3
     - 5 or 6
   * - 3.26
     - 3
     - 2
     - 5
   * - 3.28
     - 2 or 3
     - 1 or 2
     - 4 or 5
   * - 3.30
     - 2
     - 1
     - 4
   * - 3.32
     - 1 or 2
     - 0 or 1
     - 3
   * - 3.34
     - 1
     - 0
     - 3
   * - 3.36
     - 0 or 1
     - 0
     - 2

The midpoints were 3.2005, 3.2392, 3.2793 and 3.3203 GHz at tt (bands 5, 3 or 4, 2 or 3, 1 or 2), 3.2290, 3.2733 and 3.3195 GHz at ss (3, 2, 0 or 1) and 3.2075, 3.2404, 3.2744, 3.3100 and 3.3467 GHz at ff (6 or 7, 5 or 6, 5, 3 or 4, 3). No outcome ended in BAND_FAIL.

Cutting the acquisition's tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The acquisition is the largest part after the search, and most of it is the tail of the filter's zero (R1·C1 about 1.6 µs). The bench sizes two cuts in the model, over the same targets and bands from the worse start phase of each, and prints them in its log, not as rows. No circuit has either.

- A wider loop during acquisition: the pump's UP, DN and offset currents four times and R1 halved, which keeps the damping and the static error, switched back to the normal loop after a fixed count of reference cycles. It needs a pump scale on the ``cp`` cell (the logic's ``pump_scale`` port has no input there yet), a switched half of R1 in ``loop_filter`` and a count in the logic.
- A preset trimmed from the check count: the fourth count's residual, at the plan's 220 MHz/V, sets a 4-bit signed DAC of 20 mV steps (-0.160 to +0.140 V) that moves the preset. It needs the DAC on the preset and a small table in the logic.

.. list-table:: Acquisition saved, µs, and the cold start with it (model, same runs)
   :header-rows: 1

   * - Cut
     - tt
     - ss
     - ff
   * - wider loop, back after 256 cycles
     - 1.672 (13.424)
     - 1.800 (14.128)
     - 1.320 (13.792)
   * - wider loop, back after 384 cycles
     - 1.152 (13.944)
     - 2.360 (13.568)
     - 0.456 (14.656)
   * - trimmed preset
     - 0.800 (14.296)
     - 1.832 (14.096)
     - 0.416 (14.696)
   * - trimmed preset and wider loop back after 256 cycles
     - 2.056 (13.040)
     - 3.080 (12.848)
     - 1.424 (13.688)
   * - preset at the lock point, the bound of any trim
     - 2.152 (12.944)
     - 3.728 (12.200)
     - 1.296 (13.816)

Without a cut every corner lies within 16 µs, ss by 0.07 µs. The wider loop back after 256 cycles gives at least 1.3 µs of margin at every corner and needs no DAC. The trim adds most at ss, where the lock points lie up to 135 mV from the preset.

The switch back costs time of its own. At the switch the offset current's drop across R1 halves, and the charge that this moves on C2 is shared into C1, which kicked the loop by 80 to 180 ppm in a scratch run of the model with the tt fit, about 100 cycles to settle. With the offset left unscaled the static error moves instead, and a scratch run of the model kicked the loop by 2000 to 3000 ppm. A later switch is therefore not better: back after 512 cycles saved 0.17, 1.42 and -0.54 µs at tt, ss and ff (earlier runs of the bench with that count in the study). The trim cannot come closer than about 60 mV to the lock point, because the count reads to one count (10.4 MHz, about 45 mV at 230 MHz/V) and the plan's Kvco differs from the part's (205 to 304 MHz/V at the lock points of these runs). A preset at the lock point itself bounds every trim.

Pump noise in lock
------------------

The model weighted the pump's whole noise density by its on-time. A source switched on for a fraction d of each cycle passes d of its white density, but its flicker hardly moves within a cycle, so it passes d in amplitude and d squared in density. The model now splits each of the UP and DN excess densities at the median of its 1 to 10 MHz band: the part below it is white and weighted by d, the excess above it is flicker and weighted by d squared. With the tuning curve of the short VCO points, the model at ss gave 2.13 ps of jitter with the old weighting (pump 1.85 ps) and 1.86 ps with the split (pump 1.53 ps), against the 2.0 ps of the specification (``signoff sim`` of the ``model`` bench, schematic, estimate from device noise).

Model bench cut
---------------

A whole run of the ``model`` bench no longer simulates the ends of vtune. After the presets, each band that the search can return gets two points just outside its lock points, at the targets and the midpoints between bands. The first round places them from the band's preset and the plan's 220 MHz/V, and a later round places them from the band's own points, until every lock point lies within 0.13 V of a point on each side. Only a band that then sets a bandwidth extreme gets five points, as before. A lock point beyond 0.30 or 0.85 V still stops the run, because no point is placed beyond them. A ``loop_only`` run (the ``loop`` bench's model work) still measures 0.30 and 0.85 V and is unchanged.

Each point of a whole run engages its filter 2 ns after the settle aids end, at 24 ns instead of 30 ns, so it stops at 36 ns instead of 42 ns. At tt the 20 points that both runs below simulated at the same band and vtune read within ±11 ppm of the 30 ns points (mean +0.5 ppm, with no common sign), and their amplitudes within 0.2 mV. The kick run for the start from noise starts at once, and the VCO noise estimate starts as soon as the presets name the single band that the search returns for N. Both run one after the other in one process beside the VCO points, which then run two at a time instead of three.

.. list-table:: Model rows at tt before and after the cut (model fitted to the schematic)
   :header-rows: 1

   * - Figure
     - CI run on f64eefb
     - ``signoff sim`` after the cut
   * - jitter_ps
     - 1.447
     - 1.446
   * - lock_time_us
     - 15.096
     - 15.096
   * - bw_min_mhz
     - 0.9635
     - 0.9577
   * - bw_max_mhz
     - 1.1989
     - 1.1969
   * - peaking_db
     - 1.1204
     - 1.1244
   * - frac_spur_dbc
     - -67.04
     - -67.05
   * - VCO points
     - 30
     - 22
   * - CPU-minutes (wall minutes)
     - 17.4 (21.5)
     - 9.1 (4.2)

Every part of lock_time_us is unchanged. The bandwidth figures move by up to 0.6% because the three points nearest to an extreme's lock point now lie elsewhere: at 3.21 GHz in band 5, Kvco reads 204.6 MHz/V against 205.8 MHz/V. A replay of the ss and ff runs of the same CI run, with a spline through their recorded points standing in for the VCO, gave 20 points instead of 24 at ss and 25 instead of 32 at ff. The bandwidths moved by at most 1.4% (bw_max_mhz 1.296 to 1.278 at ss), and the acquisition by -0.08 µs at ss and +0.03 µs at ff. That replay is an estimate, not a run. The .ci/run on 11d02b4 then read, at tt, ss and ff, bw_min_mhz 0.958, 0.944 and 0.984, bw_max_mhz 1.197, 1.273 and 1.135, jitter_ps 1.446, 1.730 and 1.258 and lock_time_us 15.096, 15.848 and 15.144, against 0.964, 0.943 and 1.004, 1.199, 1.296 and 1.101, 1.447, 1.721 and 1.256, and 15.096, 15.928 and 15.112 on f64eefb. The highest bandwidth at ff moved by 3%, more than the replay gave, and the bench took 8.1 to 8.9 CPU-minutes a corner.

Of the 9.1 CPU-minutes at tt, the 22 VCO points take about 325 CPU-seconds. The VCO noise estimate takes about 135 CPU-seconds (by difference), mostly in its reference and kicked runs at 200 steps a cycle, and it repeats the ``vco_noise`` bench's estimate in the same band exactly (-111.87 dBc/Hz in both). The kick run takes about 30 CPU-seconds. The Python takes about 55 CPU-seconds, half of it in the acquisition study. A profile of the Python alone puts most of it in the time-domain loop's per-segment exponentials. The device noise at 64 bias points of the cycle takes under a second, so fewer bias points would save nothing.
