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
