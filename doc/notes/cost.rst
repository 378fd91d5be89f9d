Sign-off cost before cutting
============================

These figures come from the .ci/run on 1253154 (fresh clone, 8 cores, nothing else on the machine, schematic cells). The run took 5723 s. Its signoff run took 94.9 minutes, and its 30 timed bench runs took 726.8 CPU-minutes. Every ngspice run uses one thread, but up to 30 bench runs share the 8 cores, so a run's CPU-seconds are larger than they would be on an idle machine. Nothing here has been cut yet: this is where the time goes.

.. list-table:: CPU-minutes and wall minutes a corner (tt, ss, ff)
   :header-rows: 1

   * - Bench
     - CPU-minutes
     - Wall minutes
     - Plan's budget a corner
   * - ``vco``
     - 37.2, 34.6, 38.0
     - 26.7, 25.2, 27.4
     - 6
   * - ``vco_noise``
     - 4.6, 4.5, 5.1
     - 8.0, 8.0, 12.3
     - 3
   * - ``vco_startup``
     - 17.1, 14.0, 15.4
     - 24.9, 17.3, 16.7
     - 5
   * - ``vco_drift``
     - 61.5, 66.1, 69.0
     - 35.6, 38.9, 36.7
     - 8
   * - ``divider``
     - 8.6, 7.8, 9.0
     - 8.2, 7.9, 8.2
     - 2
   * - ``pfd_cp``
     - 6.2, 7.4, 6.6 (5.6 to 7.3 for each of the six mismatch samples at tt)
     - 8.9, 10.5, 9.4
     - 2 (1 a sample)
   * - ``model``
     - 40.3, 34.4, 47.5
     - 37.3, 34.3, 42.0
     - 4
   * - ``loop``
     - 52.6, 50.6, 50.2
     - 50.0, 48.3, 49.1
     - 22

Where the time goes. These are the counts from the bench logs of the same run. The CPU-seconds are those the benches print for each ngspice run.

- ``vco``: 28 VCO points at tt (24 class-C points of 92 ns and 4 start-up points of 52 ns, all at a 5 ps step) take 31.7 CPU-minutes. The full-deck check takes 2.3 and the rail run 3.1.
- ``vco_drift``: 41 hold points at tt (45 at ss, 49 at ff), each of 92 to 100 ns at a 5 ps step, take 60.6 CPU-minutes. Of these, 28 engaged points take 42.9 and 13 walk points with the filter bypassed take 17.7.
- ``vco_startup``: 13 runs at tt (6 engaged hold points, 4 walk points, 2 start-up cases and the rail run) take 16.9 CPU-minutes.
- ``model``: 26, 23 and 31 VCO points at tt, ss and ff take 34.8, 28.9 and 42.5 CPU-minutes. Ten of the 26 points at tt are the same band, vtune and code as points of the ``vco`` bench, and ten are the same as points of the ``loop`` bench's model work. The block simulations take 1069, 863 and 1350 s of wall time.
- ``loop``: the model work (14, 14 and 11 VCO points, 974, 904 and 746 CPU-s, and the blocks) takes about 15 minutes. The ten-cycle run takes 1122, 1140 and 1252 s of ngspice, and the settling run 1720, 1721 and 1857 s.
- ``divider`` and ``vco_noise`` print no breakdown of their own ngspice runs.

So the VCO points run again in three benches, and every point and hold run is 92 to 100 ns at a 5 ps step. Those are where the cuts would start.

Where a point's time goes
-------------------------

A class-C hold point of the drift bench (tt, cold end, band 1, code 9, 92 ns) took 83 CPU-seconds alone on the machine, and 102 in the CI run beside the other bench runs. It ran about 26,000 time steps of about 3.5 ps at three to four Newton iterations each. The matrix solves took under 3% of the time, and nearly all the rest went into evaluating the kit's MOS models. Scratch runs of the same deck at 40 ns (31.2 CPU-seconds), each with one block taken out, show where it goes:

.. list-table:: A 40 ns hold point with one block left out (scratch runs, tt)
   :header-rows: 1

   * - Left out
     - CPU-seconds
   * - nothing
     - 31.2
   * - the ``gate_bias`` output stage (vgate from a source)
     - 21.0
   * - ``peak_det`` and ``comparator``
     - 24.5
   * - the ``div2`` load (caps instead)
     - 26.9
   * - ``gate_boost`` (vboost from vdd)
     - 27.6

So most of a point is its periphery, and most of that is needed where it is. The numerical settings gave little. A 6 ps step limit took 5% off and moved the frequency by -69 ppm, because the steps are mostly shorter than the limit already. A 10 ps limit stopped on a collapsed step at the kick. trtol 14 took 14% off and moved the frequency by -207 ppm, and reltol 2e-3 took 18% off and moved it by -244 ppm. None of them was taken.

Two simpler ways to shorten the settle also fell short, in scratch runs of the cold hold point of the drift bench at tt against its window at 200 ns. With both gates preset 12 or 18 mV above vgate in the operating point, a window ending at 40 ns still read 609 or 329 ppm high. A switch from vgate to each gate until 20 ns stopped the oscillation at 1 kohm, and at 3 kohm it cut the amplitude by 6% and left 394 ppm at 40 ns. The settle aids below replace both.

First cuts
----------

Two changes take most of the time out of every class-C point without leaving out a check:

- The output stage without its still devices (VCO tuning bench notes, section Ladder equivalent). At a class-C code 46 of the output stage's 66 devices keep one level, and a point runs without them. A 92 ns hold point took 57 instead of 71 CPU-seconds (two runs side by side) and read 9 ppm apart.
- Settle aids and a 30 ns settle (VCO tuning bench notes, section Settle aids). A class-C point is 42 ns instead of 92 ns, and a point within two codes of the failing code still runs to 100 ns.

The pump bench's band search also starts in the middle of the bands (pump notes).

.. list-table:: CPU-minutes at tt before and after the first cuts
   :header-rows: 1

   * - Bench
     - .ci/run on 1253154
     - ``signoff sim`` with the cuts
   * - ``vco``
     - 37.2
     - 17.0
   * - ``vco_startup``
     - 17.1
     - 11.1
   * - ``vco_drift``
     - 61.5
     - 30.3
   * - ``pfd_cp``
     - 6.2 (5.6 to 7.3 a sample)
     - 2.8 (1.6 to 1.7 a sample)
   * - ``model``
     - 40.3
     - 15.3
   * - ``loop``
     - 52.6
     - 38.9

The .ci/run on 8ddc352, with these cuts and nothing else on the machine, took 3609 s. Its signoff run took 59.7 minutes, and its 30 timed bench runs took 433.2 CPU-minutes. A second .ci/run, on 47f1f1a, ran the same benches and gave the same figures, but took 3725 s and 453.8 CPU-minutes (loop 45.1 to 47.2, vco_drift 32.5 to 36.7, model 14.9 to 18.6, divider 9.9 to 11.9, pfd_cp 3.4 to 3.8 a corner), so the same work varies by about 5% between runs on this machine, and the 440 CPU-minutes of the class-C part are not met with margin.

.. list-table:: CPU-minutes a corner (tt, ss, ff) in the .ci/run on 8ddc352
   :header-rows: 1

   * - Bench
     - CPU-minutes
     - Wall minutes
   * - ``vco``
     - 18.5, 17.2, 18.8
     - 14.4, 13.5, 14.5
   * - ``vco_noise``
     - 5.3, 5.2, 5.1
     - 8.2, 8.2, 11.4
   * - ``vco_startup``
     - 12.2, 11.5, 11.4
     - 15.3, 11.6, 13.1
   * - ``vco_drift``
     - 31.7, 36.5, 37.2
     - 18.8, 16.8, 15.5
   * - ``divider``
     - 10.2, 8.9, 9.7
     - 9.9, 8.2, 8.6
   * - ``pfd_cp``
     - 2.8, 3.0, 2.6 (1.5 to 1.6 a mismatch sample)
     - 4.5, 4.4, 3.8
   * - ``model``
     - 16.0, 13.6, 17.6
     - 19.3, 17.2, 19.7
   * - ``loop``
     - 43.6, 42.4, 43.1
     - 44.1, 42.4, 42.4

The loop bench is now the largest. Its ten-cycle run took 1343 to 1454 s and its settling run 2045 to 2084 s of wall time in that CI run, against 748 and 1051 s in the ``signoff sim`` run at tt, so both lose about half their speed to the load of eight bench runs at once. Its VCO points took 310 to 402 CPU-seconds.

The ``signoff sim`` runs shared the machine with two to five other bench runs, fewer than CI's eight, so part of the difference in the table before is load. The loop bench's settling run, which the cuts do not touch, took 1051 s of ngspice there against 1720 s in the CI run. Every row of these benches kept its verdict at tt. The figures moved by the gate tail that the aids remove: the search at the drift bench's cold end now takes band 0 instead of band 1 for 3.36 GHz, and the range at tt reads 3.037 to 3.425 GHz instead of 3.038 to 3.426. The ``vco_noise``, ``divider`` and ``loop`` runs other than its VCO points are not cut yet.

Margin, band search and cold start
----------------------------------

The part with the margin of 3, the logic's search in every bench and the cold start from the RTL's cycles cut nothing. Its benches judge every band that the search can return with the count read both ways, so ``vco_drift`` and ``pfd_cp`` run more points, and the ``model`` bench adds a kick run for the start from noise. In ``signoff sim`` runs with other benches beside them ``vco_drift`` took 41.0 to 45.9 CPU-minutes a corner. The .ci/run on f64eefb, in a fresh clone with nothing else on the machine, took 3431 s. Its signoff run took 56.6 minutes and its 30 timed bench runs 408.5 CPU-minutes, within the fourth version's 395.4 to 453.8 and above the plan's 180. On 2 cores that is about 205 minutes of wall time, an estimate from the CPU-minutes and not a run.

.. list-table:: CPU-minutes a corner (tt, ss, ff) in the .ci/run on f64eefb
   :header-rows: 1

   * - Bench
     - CPU-minutes
     - Wall minutes
   * - ``vco``
     - 14.7, 13.6, 15.1
     - 10.3, 10.0, 10.8
   * - ``vco_noise``
     - 4.3, 4.3, 4.4
     - 6.6, 6.6, 9.0
   * - ``vco_startup``
     - 10.5, 11.1, 10.7
     - 12.9, 11.9, 12.2
   * - ``vco_drift``
     - 32.0, 37.3, 36.2
     - 20.3, 19.4, 18.5
   * - ``divider``
     - 8.7, 9.1, 9.7
     - 9.2, 8.9, 8.7
   * - ``pfd_cp``
     - 2.8, 2.7, 4.0 (1.7 to 2.6 a mismatch sample)
     - 4.6, 4.2, 5.5
   * - ``model``
     - 17.4, 15.0, 18.1
     - 21.5, 20.4, 21.2
   * - ``loop``
     - 38.0, 37.0, 40.0
     - 37.4, 36.9, 40.2

The ``vco`` and ``vco_noise`` benches ran the same points as on 8ddc352 in about 20% fewer CPU-minutes, so this run's machine was faster or less loaded than that of the fourth version's runs; ``vco_drift``, with more points, took about as long as there. The same work has moved by 5% or more between runs on this machine, so these figures compare runs, not benches, to within that. The logic and the flow print no time.

Second cuts
-----------

These cuts simulate less and judge the same points. Each was run with ``signoff sim signoff/jiafrac.toml BENCH --corner tt`` on the schematic, beside other bench runs, so their CPU-minutes carry 20% or more of load.

- ``vco_drift``. The walks at both ends start from the corner's failing code moved by 15 codes a volt instead of 50, and each walk at 1.2 V starts from the failing code of the end at its own temperature once that end has walked. Each place solves the ladder only at the codes its points use. At tt it ran 44 hold points instead of 46 and 44 ladder and output-stage runs instead of 184, and took 25.3 and 21.1 CPU-minutes in two runs against 32.0 in the .ci/run on f64eefb, with every figure the same. A walk returns the same failing code from any first probe as long as holding falls with the code, which the search checks.
- ``vco_startup`` and ``vco``. The start-up bench solves the ladder only at the codes its holds use (codes 15, 7, 8 and 10 at tt, 4 CPU-seconds instead of 18). The rail run of both benches stops at 400 ns instead of 600 ns, 25 reference periods sooner, so its 100 ns read window keeps its phase in the pump's ripple. Both benches printed every figure of the CI run unchanged at tt, the rail at 2.2215 V, and took 6.7 and 11.1 CPU-minutes against 10.5 and 14.7.
- ``model``. A whole run fits the VCO from points about each lock point instead of the ends of vtune, engages each point's filter 2 ns after its settle aids end (24 ns instead of 30), and runs the kick run and the noise estimate beside the points. At tt it took 9.1 CPU-minutes against 17.4 with 22 VCO points instead of 30. lock_time and its parts were unchanged, and the bandwidth figures moved by up to 0.6% (model notes, section Model bench cut).
- ``divider``. The XSPICE bridges lower trtol to 1, so the truncation error and not the step limit set the steps on every edge. The staircase and MASH decks restore ngspice's default with ``set xtrtol=7`` and take 33 steps an input cycle. The staircase stops at the output edge that closes its last period, the MASH is enabled three periods sooner, and the fb delay run, which the loop bench also uses, ends half a period after the last edge it reads. At tt the bench took 4.1 CPU-minutes against 8.7. Its three transients took 256 CPU-seconds of ngspice against 412 for the old decks under the same load. clk_to_out_ps rose by 0.9 ps to 263.2 ps, and sequence_periods fell by the three periods before the enable. Every other figure kept its value.

- Hold points. A hold point away from the start-up code ends through an ngspice ``stop when`` once amp_ok is low at a sample inside its first window. Such a sample already loses that window, so the point's verdict is the one the whole run gives, and its later windows count as not run. At tt the eight failing drift points took 96 CPU-seconds instead of 238, and the start-up bench's failing walk point 10 instead of 32. ``vco_drift`` and ``vco_startup`` printed every figure of the runs before unchanged, and every held point's wave was the same file. Each hold bench also solves the ladder at a code the first time a hold needs it, which replaces the two benches' own workarounds.
- ``vco_noise``. Its reference and kicked runs take the ladder's equivalent and the quiet output stage of the class-C code, as the tuning points do, while its bias-noise and sense runs keep the whole ``gate_bias``. At tt it took 107 and 122 CPU-seconds in two runs against 257 in the .ci/run on f64eefb. pn_1mhz_dbc stayed at -111.87 dBc/Hz, and core_mw read 2.934 mW against 2.935 (VCO noise notes).

- ``loop``. The ten-cycle run starts in lock in one pass at a 6 ps step limit instead of two passes at 3 ps (loop notes, section Ten-cycle run in one pass). It took 38,259 time points against 41,159 for the two passes, and 753 s of ngspice at tt against 1835 s in the .ci/run on f64eefb, so most of that fall is load. The 48 ns of settling and trim before the pump is enabled take back most of what the first pass cost. The settling run was not changed: a reference cycle takes about 170 time points, only 15 of them at the maximum step, and the rest sit at the reference, fb and pump edges, so neither a 2 ns maximum step, a 1 ns tstep nor slower edges on the divider's ratio bridge saved time in copies of its first microsecond. At tt the bench took 27.4 and 29.2 CPU-minutes in two runs against 38.0.

Not cut yet: ``pfd_cp`` (its four VCO points take 81 of its 148 CPU-seconds at tt, and its lock runs are repeated call for call by the loop bench's agreement measure), and the class-C tuning points of ``vco``, which every row reads. A 25 ps step on the rail run would halve it again but moves its level by 0.12 mV, so it is not taken.

The .ci/run on 11d02b4, with these cuts and nothing else on the machine, took 2524 s. Its signoff run took 41.6 minutes and its 33 timed runs 301.0 CPU-minutes, now with the logic, the flow and the fault's rerun, which printed no time before. On 2 cores that is about 155 minutes of wall time, an estimate from the CPU-minutes and not a run. The .ci/run on 7785870, which changed only the pending list, gave the same figures in 2306 s and 287.8 CPU-minutes, so the same work moved by about 4% between the two runs. The loop bench is now over a third of the whole, and its two transistor runs set the wall time.

.. list-table:: CPU-minutes a corner (tt, ss, ff) in the .ci/run on 11d02b4
   :header-rows: 1

   * - Bench
     - CPU-minutes
     - Wall minutes
     - Plan's budget a corner
   * - ``vco``
     - 12.4, 11.4, 12.7
     - 9.4, 8.4, 9.3
     - 6
   * - ``vco_noise``
     - 1.8, 1.9, 1.9
     - 2.2, 2.5, 4.6
     - 3
   * - ``vco_startup``
     - 7.8, 8.7, 8.3
     - 11.4, 10.3, 10.2
     - 5
   * - ``vco_drift``
     - 20.6, 22.3, 17.8
     - 13.6, 9.8, 8.1
     - 8
   * - ``divider``
     - 5.7, 5.6, 5.3
     - 5.7, 5.6, 4.9
     - 2
   * - ``pfd_cp``
     - 2.5, 2.4, 4.2 (1.7 to 2.5 a mismatch sample)
     - 4.3, 3.5, 7.2
     - 2 (1 a sample)
   * - ``model``
     - 8.9, 8.1, 8.7
     - 10.2, 9.3, 10.9
     - 4
   * - ``loop``
     - 34.1, 31.9, 33.6
     - 37.2, 34.4, 37.3
     - 22
   * - ``flow`` and ``logic`` (no corner), the fault's rerun
     - 10.5 and 0.3, 0.2
     - 10.7 and 0.7, 0.2
     -

The loop bench's ten-cycle run took 1615 to 1827 s and its settling run 1716 to 1857 s of ngspice in that run, against 753 and 761 s in ``signoff sim`` at tt beside fewer runs, so both lose about half their speed to the load of the other runs. The next cuts are the settling run's events a reference cycle, the ten-cycle run's 48 ns of settling before the pump, the class-C tuning points of ``vco``, which run the 30 ns settle that the model's points no longer need, and the held points of ``vco_drift``.

Band changes
------------

The ``vco_startup`` bench now runs the walk as the logic steps it, on the whole ``gate_bias`` with the pumped rail on, and two band changes at the walk's class-C code on the ladder's equivalent. The walk starts one code above the corner's known failing code after a 64 ns settle and stops once amp_ok falls, so it simulates 120 to 140 ns, at about 2 CPU-seconds a nanosecond for the whole ``gate_bias``. Each band change runs 212 ns, 52 ns of settle and 160 ns after the change. In ``signoff sim`` of the three corners at once on the schematic the walk took 281 to 320 CPU-seconds and the changes 200 to 236 each, 11.6 to 13.1 CPU-minutes a corner in all. The first build changed the band at 150 ns and read it 180 ns later, which took 270 to 333 CPU-seconds a change.

The .ci/run on 47901ac took 4480 s, its signoff run 73.9 minutes and its 33 timed runs 563.6 CPU-minutes. The machine of that run ran the benches that this part left unchanged 1.5 to 2 times slower than the machine of the .ci/run on 11d02b4 (table below against the table of the part before), so the two runs' totals do not compare. ``vco_startup`` took 28.1 to 28.9 CPU-minutes a corner, against its 7.8 to 8.7 there.

.. list-table:: CPU-minutes a corner (tt, ss, ff) in the .ci/run on 47901ac
   :header-rows: 1

   * - Bench
     - CPU-minutes
     - Wall minutes
     - Plan's budget a corner
   * - ``vco``
     - 22.8, 21.0, 23.5
     - 16.7, 15.5, 17.7
     - 6
   * - ``vco_noise``
     - 3.5, 3.5, 3.8
     - 4.5, 4.7, 10.1
     - 3
   * - ``vco_startup``
     - 28.1, 28.1, 28.9
     - 27.7, 22.0, 22.2
     - 5
   * - ``vco_drift``
     - 47.1, 37.2, 35.5
     - 24.0, 17.5, 15.0
     - 8
   * - ``divider``
     - 9.4, 9.2, 9.0
     - 12.1, 12.0, 8.1
     - 2
   * - ``pfd_cp``
     - 4.2, 3.9, 4.0 (2.5 to 3.8 a mismatch sample)
     - 5.9, 5.8, 5.8
     - 2 (1 a sample)
   * - ``model``
     - 14.6, 14.2, 17.3
     - 16.0, 14.2, 18.9
     - 4
   * - ``loop``
     - 54.4, 51.1, 55.5
     - 61.8, 56.6, 63.5
     - 22
   * - ``flow`` and ``logic`` (no corner), the fault's rerun
     - 15.8 and 0.7, 0.6
     - 14.7 and 1.5, 0.6
     -

The loop bench's ten-cycle run took 2539 to 2618 s of ngspice and its settling run 2770 to 3111 s in that run, against 1615 to 1827 and 1716 to 1857 s on 11d02b4, and its three runs lasted up to 63.5 minutes of wall time against the bench's time-out of 100 minutes. A machine 1.6 times slower again would run the loop bench past that time-out.
