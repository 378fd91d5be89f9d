VCO tuning bench
================

The ``vco`` bench runs the core on its coil with the real ``bias``, ``gate_bias``, ``div2`` and ``peak_det`` cells, so that you read each band at the bias it will have in lock. ``bias`` feeds the reference current of ``gate_bias`` and the divider's tail, ``gate_bias`` runs with its filter engaged (``bypass`` low), and the transient starts from its own operating point, which settles ``vgate``. vtune comes from a source through 3 kohm and 1 pF, as R3 and C3 of the first loop filter. C3 now sits inside ``vco_core``, so the bench's vtune node carries 2 pF and settles a little more slowly, which moves no frequency. The ladder and band bits come from sources behind 1 kohm, like the kit buffers that drive them in the product. The ports carry the same wire estimates as before. A 25 mA pulse of about 60 ps across the tank starts the oscillation. It is a test stimulus at the tank, and no ideal source stands in for a block.

Chains of levels
----------------

Each transient is a chain of levels, one level for each pair of band and vtune. You read each level over its last 10 ns. The first level of a chain is held for 150 ns, so that the pair's gate feed, the varactor section bias and the bank switch bias have settled before the first reading. Within a chain the bench sweeps vtune in one band, steps to the next band and sweeps vtune back. A level after a vtune step lasts 60 ns, because vtune settles through R3 and the core's capacitance with a time constant of about 10 ns. A level after a band step lasts 25 ns.

A band step in a chain only switches bank capacitors on. In the prototype core an off switch's bias recovered with a time constant of about 20 ns, and the frequency still drifted by 800 to 1800 ppm within the window 25 ns after the step, while a switch that turned on settled within 5 ns. The bands are therefore split into rising chains such as 0, 4, 5 and 1, 3, 7 and 2, 6. Of every such split, the bench takes the one whose wall time plus CPU time a process is smallest on five ngspice processes. For the full sweep this gives four chains of 415 ns (bands 0 and 4, 1 and 5, 2 and 6, 3 and 7) beside the start-up chain of 225 ns. With three processes it gave chains of 560, 560 and 415 ns and ran the start-up chain after the shortest, 640 ns in all; in the sign-off run on b60a4db the 560 ns chains took 26 to 32 minutes at tt while other benches shared the machine. A caller that asks for one band gets one chain.

Each level records the vtune it actually reads. The frequency is then moved to the nominal vtune along the line to the nearest other held level of the band. The figure ``vtune_offset_max_mv`` gives the largest offset that this moves across, and ``drift_max_ppm`` gives the largest change of frequency between the two halves of a window.

A level is held when the amplitude of its second 5 ns half lies within 1% of its first half and above 0.6 V differential peak, and its frequency moves by no more than 500 ppm from the first half to the second. Otherwise it is printed as decaying, growing, unsettled or dead and is left out of every figure. Note that a level that dies takes every later level of its chain with it, because class C cannot start again without the start-up code. ``vco_lib.RERUN_ROUNDS`` sets how many times the first level of a chain that is not held, and the levels after it, are judged again in a new chain with its own kick and 150 ns. It is 0 in sign-off, because one such round costs up to 10 minutes at tt and can take the bench past its 60-minute limit. Once the class-C codes hold every band, no level should need it.

Every corner runs at reltol 1e-4. At the default reltol the kit's NQS varactor (rfmode=1) stops the transient with "timestep too small" at the vtune node, at ff within the first nanosecond and at tt about 2.5 ns into the first vtune step. A chain can still stop at 1e-4, now and then, far into its run. The bench then keeps every level whose window the chain's wave file reaches (none when no wave was written), and the rest of the chain starts again from its first unread level with its own kick and 150 ns settle: first at 1e-4, and if that stops too, at 3e-5. A chain that stops at both fails the bench. Before, a stopped chain ran again whole at 3e-5, which runs about twice as slowly: in the sign-off run on b60a4db the 560 ns chain of bands 0, 4 and 5 stopped at tt after about 32 minutes, and its rerun was killed at 357 ns when the bench reached its 60 minutes.

Device stress
-------------

The bench reads the subcircuits of the netlist and follows the instances ``xvco``, ``xdiv`` and ``xpeak`` down to every kit MOS device, including devices inside nested cells. It saves the node voltage of every terminal and takes, over each level's window, the largest |Vgs|, |Vgd| and |Vds| of every device. Thin-oxide devices (``sg13_lv_nmos``, ``sg13_lv_pmos``) give ``stress_thin_v`` and thick-oxide devices (``sg13_hv_nmos``, ``sg13_hv_pmos``) give ``stress_thick_v``. Every device of the three cells is counted, not only those tied to the tank, so the figure is the worst of a superset. The largest voltage to the bulk is printed apart as ``stress_thin_bulk_v`` and ``stress_thick_bulk_v``. A netlist with no thick-oxide device on the tank gives ``stress_thick_v = 0`` and says so.

The class-C code is swept over every band and level. The start-up code runs in its own chain at bands 0 and 7, each at vtune 0.30 and 0.85 V, because the lowest and the highest band at the ends of vtune swing most. Its levels only give the largest swing, so they last 25 ns after every step and are never judged again. The bench prints the device, the terminal pair, the band and the vtune that set each worst, for each code.

Class-C code
------------

``vco_lib.classc_code(corner)`` returns the class-C code of tt, ss or ff, and of ``SIGNOFF_CORNER`` when no corner is given (tt when it is not set). Every corner holds code 6 until the ``vco_startup`` bench sets the values. ``CLASS_C_CODE`` stays as the tt value for older callers, and ``STARTUP_CODE`` is 14.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - range_low_ghz, range_high_ghz
     - ends of the contiguous coverage around 3.28 GHz, held levels only
   * - overlap_min_pct
     - smallest overlap of two bands adjacent in frequency, as a share of the narrower
   * - kvco_min_mhz_v, kvco_max_mhz_v, kvco_lock_min_mhz_v, kvco_lock_max_mhz_v
     - slope of each sweep segment, and of those that touch 3.20 to 3.36 GHz
   * - core_mw_min, core_mw_max, core_ma_max
     - core and tank power at vdd over whole cycles of each window
   * - amplitude_min_v, amplitude_max_v
     - differential peak over the second half of each window
   * - stress_thin_v, stress_thick_v
     - largest terminal pair of any thin-oxide and thick-oxide device, both codes
   * - dead_points
     - levels not held

Runs
----

Every run below is a schematic run of the ``vco`` bench deck. The scratch runs used a copy of the core that was still being reworked, which held an ideal 1.08 V source on one varactor bias, so their figures only show how the bench behaves and are not results of the product.

.. list-table:: Runs of the bench
   :header-rows: 1

   * - Run
     - Corner, code
     - What it showed
   * - scratch, first-cut core, one band, staircase at default reltol
     - tt, 6
     - stopped 2.5 ns into the vtune step ("timestep too small" at vtune)
   * - scratch, as above, reltol 3e-4 and 1e-4
     - tt, 6
     - both passed the step, frequency 400 ppm above the default-reltol run and within 70 ppm of each other
   * - scratch, as above, reltol 3e-4, and default reltol with a gentler kick
     - ff, 6
     - stopped at 0.83 and 2.6 ns
   * - scratch, prototype core, full sweep in vtune-major chains
     - tt, 9
     - 11.9 minutes wall, 26.4 CPU-minutes, 1.32 CPU-s a ns; every level held, but levels after a bank switch turned off drifted by 800 to 1800 ppm
   * - ``signoff sim signoff/jiafrac.toml vco --corner tt``, product schematics
     - tt, 6
     - 14.8 minutes wall, 38.8 CPU-minutes; figures below

The tt run of ``signoff sim`` holds class C in bands 0 to 3 at 1.80 to 1.93 V differential peak and 2.27 to 2.39 mW. Bands 4 to 7 die when the chain switches bank bit 2 on, and every later level of those chains is dead, so 12 levels are dead and range_low is missed at 3.255 GHz. Code 6 is only a placeholder for the class-C code, so this is expected until the codes are set from the ``vco_startup`` bench.

.. list-table:: tt figures (signoff sim, schematic, class-C code 6)
   :header-rows: 1

   * - Figure
     - Value
   * - range_low_ghz, range_high_ghz
     - 3.255 (missed, at most 3.20), 3.534
   * - overlap_min_pct
     - 69.98 (bands 0 to 3 only)
   * - kvco_min_mhz_v, kvco_max_mhz_v
     - 237, 282.8
   * - core_mw_min, core_mw_max
     - 2.271, 2.391
   * - amplitude_min_v, amplitude_max_v
     - 1.798, 1.929
   * - stress_thin_v
     - 1.332, xvco.xm24 (bank bit 2 switch) gate to drain, start-up code, band 0 at vtune 0.85 V
   * - stress_thick_v
     - 2.374, xvco.xm1 (pair) gate to drain, class-C code, band 0 at vtune 0.85 V
   * - stress_thin_bulk_v, stress_thick_bulk_v
     - 1.566 (xvco.xman gate to bulk), 2.368 (xvco.xm2 drain to bulk)
   * - drift_max_ppm, vtune_offset_max_mv
     - 154, 2.1

The start-up chain's 25 ns levels after its two 0.55 V vtune steps read vtune at 0.782 V instead of 0.85 V in band 0 and at 0.368 V instead of 0.30 V in band 7, and drifted by 3212 and 1816 ppm. Its stress figures are therefore read near, not at, the vtune ends. A vtune level of 60 ns in ``STARTUP_TIMING`` would reach them and add about 70 ns to the longest process. That change has not been run. The ss and ff corners have not been run with the product core yet.

Failures met
------------

The first chains stopped at the first vtune step with "timestep too small" at the vtune node. The cause is the NQS varactor at the default reltol. Every chain now runs at reltol 1e-4. Raising ``xmu`` to damp the trapezoidal rule also passed the step, but it lowered the amplitude by 2.3% and raised the core current by 6%, so it was dropped. A looser ``chgtol`` changed neither the time steps nor the figures.

The levels read 25 ns after a band step drifted by up to 1800 ppm whenever a bank switch turned off. The off switch's bias recovers through its rhigh feed with a time constant of about 20 ns. Chains now only switch bank capacitors on.

The levels read 40 ns after a vtune step sat 10 to 20 mV away from their nominal vtune, because vtune settles through R3 with a time constant of about 10 ns. Levels after a vtune step now last 60 ns, and each frequency is moved to its nominal vtune along the band's own slope.

A second chain for each level not held took the tt run past 25 minutes, so it is off in sign-off (see above).

In the sign-off run on b60a4db the bench at tt ran past its 60 minutes. The 560 ns chain of bands 0, 4 and 5 stopped at reltol 1e-4 after about 32 minutes, and its rerun, whole and at 3e-5, was killed at 357 ns. The bench now runs four 415 ns chains beside the start-up chain on five processes, and a stopped chain goes on from its first unread level (see above). ``signoff sim signoff/jiafrac.toml vco --corner tt`` on f6dd944, with nothing else on the machine, then took 627 s of wall time and 2783 CPU-seconds (1.48 CPU-seconds a simulated ns) with no chain stopped: range 3.035 to 3.435 GHz, smallest overlap 67.6%, Kvco 194 to 259 MHz/V, core 3.08 to 3.17 mW, class-C amplitude 2.01 to 2.12 V, stress 1.332 V thin (xvco.xm24, gate to drain, start-up code) and 2.411 V thick (xvco.xm1, gate to drain, class-C code), drift at most 121 ppm.

In the next sign-off run, on 78f2293 (stopped after about 40 minutes to take this fix), chain classc1 at tt and at ff ended at once with "Unknown model type psp103va": it had started while a sister process copied the kit's ``.spiceinit`` into the same folder again, and read the file cut short. The bench went on with that chain from its first level, as for a stopped chain. The file is now written once through a rename and left alone when it is already equal (``vco_lib.place_spiceinit``, also used by the loop, hold and pump runs).
