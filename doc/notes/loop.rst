Closed loop, settling run and ten-cycle run
===========================================

The first settling deck started from a DC operating point in which every d_cosim output still read 0, so preset was low and the loop filter came up at 0 V instead of the preset voltage. The deck now sets the filter's three capacitor nodes to the preset voltage with .ic, and the logic raises preset at its first event.

vlnggen took the Verilator options as its own and stopped, and a sized parameter such as 3'd4 broke the shell line that vlnggen builds. The options now follow ``--`` and the -G values are plain integers, with ``--top-module`` so that jiafrac_ctrl is not taken as a second top.

A tran line without a maximum step let ngspice take 20 ps steps throughout, about 16,000 points a microsecond with only the PFD on transistors. The settling run now gives a maximum step of 250 ps. Each edge still costs 15 to 40 short steps because ngspice restarts its step after every breakpoint, and each XSPICE event is one. The ratio word now goes from the co-simulation to the behavioural divider as logic levels, and the fb pulse was shortened so that its falling edge meets the reference's falling edge in lock, to save two of these bursts a cycle.

The first behavioural divider latched the ratio word with the delayed fb edge. A ratio change that lags the phase wrap by a delay d shifts each period by d(1 - P_k/P_k-1), which does not average to zero over a MASH sequence (the mean of P_k/P_k-1 is 1.017 at N = 13.2) and would have moved the locked VCO frequency by about 540 ppm for d = 250 ps. The word is now latched on the undelayed edge, and the divider delay is added after the latch. The latch and its bridge still take the XSPICE minimum of 1 ps each, which leaves about 5 ppm between the behavioural VCO's own frequency and the divider count. settle_ppm is taken from the divider count.

The settling run showed the loop filter pulled down by about 0.26 V right after the loop closed. The sequencer releases preset in ACQUIRE, but the modulator settings reach the fb_clk domain through the word handshake, so the divider stays at the search ratio 8 for about 12 reference cycles. The pump then sees fb at 1.6 times the reference rate and holds DN. The run keeps this behaviour because it is the logic's, and the comparison with the model starts where the modulator takes over.

No MASH 1-1-1 output steps from 15 to 16 or back at N = 13.2, because consecutive outputs do not differ by one at the top of the range. The ten-cycle run therefore takes a 15/16 crossing to mean two consecutive ratios on opposite sides of the boundary between 15 and 16, which is where the MMD switches between the range extension and the fourth cell. Seed 1920 (top bits of the first accumulator) gives 13, 16, 10 and so crosses both ways within the first six ratios.

ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, and says so in the log. With ``set xtrtol=7`` the settling run took half the time points but more Newton iterations per point, so it ran no faster (about 210 s of CPU per simulated microsecond, 2.5 ms per iteration with about 230 PSP devices), and it stopped twice on a time step of 3e-22 s, once at 149 ns and once at 4.2 µs. The settling run keeps trtol at 1. The ten-cycle run stopped within the first nanosecond at trtol 5 and 7 and uses 3.

The whole transistor loop has no DC operating point that ngspice finds, with or without the tank kick (gmin and source stepping both fail after about 7 minutes). The first ten-cycle run therefore started with uic from set values of the tank, the gate bias, vtune and the filter nodes (the start is mended below). It took about 600 time points and 20 s of CPU per simulated nanosecond, set by the tank's slew (the differential swing reaches about 5.6 V peak to peak at ladder code 4) rather than by the 6 ps maximum step.

The reference of the ten-cycle run must meet the divider's edges from the start, or the tri-state PFD holds DN from the first fb edge and the pump pulls vctrl down by Icp R1 (about 0.5 V). A first pass runs the first 30 ns with the reference taken from fb_clk through a kit buffer. The second pass replays those reference edges from a 50 ohm source and then continues at 125 MHz with its phase set 1 ns later than the lock point, which is the phase step.

The first settling run at tt lasted 3.5 µs and held +108 ppm over its last microsecond, above the 50 ppm limit. The loop had pulled in within about 1.2 µs, but the filter's R1 C1 zero (1.6 µs) leaves a slow tail, and the search-ratio episode after the loop closes made the start about 1.8% slow instead of the 0.23% of the preset alone. The 6 µs run that followed stopped at 4.2 µs (see the trtol note above), and its last microsecond before the stop held +32 ppm. The run now lasts 4.5 µs at trtol 1 and judges the last microsecond in two halves. At tt it then held +35 ppm, the logic reached LOCKED, and the run took 849 s of ngspice.

With the zero-volt probe between pump and filter taken out of the settling deck, the same run stopped at 149 ns. The probe is back.

The first ten-cycle run at tt did not reach its judged cycles. Its first pass stopped at 9.2 ns when ngspice aborted the transient, and fb_clk had not risen once after the start. A 6 ns probe run of the same deck showed why fb_clk was late. The bias cell starts from uic in its zero-current state, with pb at 1.15 V, so the divide-by-2 has no tail current, its outputs rest near vdd and the MMD clock stays high. The bias current comes up through the start-up leg only after about 5.5 ns, and the MMD clock toggles from then on. The first pass was then lengthened to 17 ns to judge from the first fb edge after 8 ns, and the abort at 9.2 ns was left unexplained until the start-up work below.

Ten-cycle run start-up
----------------------

These findings come from scratch copies of the ten-cycle first pass at tt (schematic cells of the model run, band 3, ladder code 6, vtune 0.5411 V, seed 983040), run by hand one at a time. The committed bench was not changed or run while they were made.

The first pass lost most of its initial conditions. With uic, every node without an .ic starts at 0 V, and that includes the inner node of each kit MIM capacitor, which sits behind the 55 milliohm series resistor of the cap_cmim subcircuit. Each capacitor therefore starts with 0 V across it and pulls its outer node with it at the first time point. In the committed deck the filter's zero node stayed below 10 mV instead of 0.541 V, vctrl rose only to 0.25 V by 9 ns, vgate started at 0.05 V instead of 0.44 V and took nanoseconds to recover, and the bias capacitor held pb at 1.15 V, which is the zero-current state that kept the divide-by-2 without tail current. The kit's MOS devices lose their initial conditions in the same way. They are OSDI models with inner nodes (and with rfmode=1 a substrate network) that an .ic line cannot name, because ngspice rejects the names, and uic starts them at 0 V. One varactor of the core (m=26, 5 um by 0.2 um, ng=2, rfmode=1) with its gate at 1.2 V and .ic 0.541 V on its source and drain started at 1.67 V. In the whole loop the same effect moved vtune from 0.541 V to 0.632 V at the first time point.

The abort at 9.2 ns was reproduced with the committed deck and the cell netlists it used (188 s of CPU, "timestep too small" at 9.223 ns, trouble with node xtop.vtune). In that run the filter had lost its charge, vtune swung between 0.03 V and 0.69 V at twice the tank frequency, the tank swung 5.9 V peak to peak differentially with outp down to -0.48 V, and the VCO ran at 3.14 GHz. The time step collapsed while vtune was near 0.04 V. The log names only the node, so the device was not identified. The devices on vtune are the varactors, C3, R3 and the preset switches. The abort did not recur in any run that kept the filter at its set voltage.

A first fix kept uic and added .ic values for the bias cell and for both plates and the inner node of every kit capacitor in the top, taken from a separate .op of the top without its logic (pump idle, vtune held, 1.6 s). This deck ran to 20 ns without a stop in 431 s of CPU (12,635 time points). The MMD clock toggled from 0.02 ns, and the first fb_clk edge after 8 ns came at 15.56 ns. The VCO, however, ran 2.7 % fast at 1 to 3 ns and still 0.83 % fast at 18 to 20 ns. The varactor charge is convex in the gate voltage, so vtune rose to a mean of 0.81 V as the swing grew, and that charge drains only slowly through R3 and R1 into C1 (vctrl rose from 0.541 V to 0.667 V in 10 ns). A deck with .ic values from the .op on every node of the top stopped at the first time point (trouble with node xtop.xcp.ncas), probably because the inner nodes of the MOS devices still started at 0 V.

The fix that works is to drop uic. The transient's own operating point converged in 9 s (dynamic gmin stepping) once the eight .ic values of the deck were kept and the kick was reduced to 0.1 V on each side. The 20 ns run and the second pass below also held vcp and the inner nodes of the capacitors on the tank and filter nodes at the same values, which the operating point does not need. The 0.2 V across the coil's 5.43 ohm sets about 37 mA, which is close to the coil current at the steady 4.5 V swing, so the tank starts at full swing. The bias cell then starts on (pb at 0.666 V), every inner node is consistent, and the run to 20 ns took 416 s of CPU and ran through. The operating point failed (gmin and source stepping, 100 to 124 s) when .ic also held the bias cell, the self-biased buffers and the plates of the other capacitors, so those values must not be added. The operating point of the top without XSPICE parts converged with and without the kick, in 8 to 42 s. The committed kick of 0.25 V without uic was not tried.

Two problems remain after this fix. The first divider period is set by the ratio register, which the operating point leaves in an arbitrary state while the modulator's outputs still read 0. It lasted 30 input periods (fb_clk at 0.83 ns and then 19.03 ns) instead of 13, also with .ic on the register outputs for 13, because those outputs moved within 0.1 ns while the register's D inputs still read 0. The first pass must therefore run to about 30 ns (8 ns plus 31 input periods of 0.6 ns, with margin) rather than 17 ns. Driving P from fixed levels during the first pass would make the first period defined, which was not tried. The second problem is the lock point. In the run without uic the VCO was 0.31 % fast at 0.2 to 3 ns, on target at 6 to 9 ns and 0.21 % slow at 18 to 20 ns, while the mean of vtune fell from 0.633 V to 0.567 V and vgate settled from 0.44 V to 0.42 V. vtune carries about 0.18 V peak to peak at twice the tank frequency. The loop on transistors therefore locks at a vtune other than the 0.5411 V taken from the VCO bench, and the judged cycles start with a frequency error of about -0.2 % that is still drifting. Its causes (the settled gate bias, the loads at the top level, the ripple on vtune) were not separated.

The deck of the proposed change (the committed first pass without uic and with the 0.1 V kick) was checked for its operating point alone, which converged in 9.5 s with pb at 0.666 V. A second pass built from the 20 ns run without uic as ten_cycle_run builds it (first fb edge after 8 ns at 19.03 ns, judged reference edges from 16.32 ns, stop at 101.3 ns) ran to its end in 2187 s of CPU (67,522 time points, 21.6 s per simulated nanosecond). Measured with the bench's own functions on that scratch run, the nine divider periods in the window counted exactly twice the commanded ratios (26, 26, 26, 26, 26, 32, 20, 30, 24), no cycle had a pump charge against its phase error (judged against the settling run's static error of 1767 ps), supply power was 11.98 mW and the output duty cycle 49.6 %. The first phase error was 2601 ps, 31 ps short of the 2632 ps that the bench aims for with the model's static error of 1632 ps, and it fell by about 106 ps a cycle to 2072 ps over the first six cycles. Against the settling run's static error the step is therefore 834 ps. The comparison with the model (step_error_pct) was not computed.

Not run in these scratch copies: the ss and ff corners, P from fixed levels during the first pass, and the 0.25 V kick without uic.

The bench now starts both passes of the ten-cycle run from the transient's own operating point, with the eight .ic values of the deck and a kick of 0.1 V on each side of the tank, and its first pass runs to 30 ns. The first bench run at tt with these changes stopped in its first pass at 26.56 ns, again on a collapsed time step at vtune, while the tank and vtune were at ordinary values (vtune 0.49 V, no clock edge nearby). Copies of that first pass were then run, each once, to 30 ns or to 100 ns with several integration settings. Trapezoidal integration with a 6 ps maximum step reproduced the stop at the same time. With a 3 ps maximum step it ran through to 30 ns once and to 100 ns twice (kicks of 0.1 and 0.12 V), in about 10.5 s of CPU a simulated nanosecond. Gear integration at trtol 3 and trapezoidal integration at trtol 1 also ran through, at 13 to 19 s a nanosecond. The bench keeps trapezoidal integration and takes a 3 ps maximum step, about 100 steps a VCO cycle. The device behind the collapse was not identified, so a stop remains possible at other corners.

With these settings ``signoff sim signoff/jiafrac.toml loop --corner tt`` ran the whole bench in 1513 s. The first pass took 307 s and the second 967 s of ngspice, and the settling run beside them 1282 s. The nine divider periods of the window counted exactly twice the commanded ratios (26, 26, 26, 26, 26, 32, 20, 30, 24), which steps from 13 to 16 and from 16 to 10 across the boundary between 15 and 16. Every one of the ten cycles lay outside the 25 ps deadband of the settling run's 1767 ps static error and had a pump charge of the right sign. Supply power was 11.97 mW and the duty cycle of clk_out 49.6%. The phase error fell from 2600 ps by about 106 ps a cycle through the first six cycles, and the model's phase-step response with the same ratios differed from it by 15.8% of the 833 ps step.

The ten-cycle run still does not start exactly in lock. In the first-pass copies the VCO ran about 0.3% fast over the first 3 ns and 0.33 to 0.35% slow at 27 to 30 ns, while the mean of vtune fell from 0.633 V toward the 0.542 V of vctrl. The operating point holds the varactors' charge at their DC bias, and once the tank swings, the charge that the varactors rectify drains through R3 and R1 over several tens of nanoseconds. At the vtune of 0.5411 V taken from the ``vco`` bench, the VCO of the whole loop therefore settles about 0.4% below the target (extrapolated with the model's Kvco of 244 MHz/V). The judged cycles start with that frequency error still drifting, which adds about 25 ps a cycle against the correction.

With the second VCO core the first pass of the ten-cycle run stopped before its first time point. The transient's operating point failed in gmin and source stepping, with and without the tank kick, and once passed only after gmin stepping had failed. A copy of the deck with ``rshunt=1e12``, which puts 1 TΩ from every node to ground, found its operating point at once in every variant that had failed, and its 30 ns first pass ran through. The bench now sets that option. The floating nodes of the filter and of the new gate bias are the likely cause, but this was not traced further. The ``.ic`` values of vgate and the pair's gates were also dropped, because the new ladder sets them at its own operating point. With these changes ``signoff sim signoff/jiafrac.toml loop --corner tt`` (class-C code 9, band 1, lock at 0.489 V) gave settle_ppm -14.8 (printed as its magnitude), count_errors 0, wrong_sign_cycles 0 (9 cycles judged), step_error_pct 1.85, settle_error_pct 2.45, power_mw 7.56 and duty_pct 49.5. The bench took 3987 s while other benches shared the machine.

Replica-referred ladder in the loop bench
-----------------------------------------

With the replica-referred ``gate_bias`` (108 MOS devices, a floating class-AB control in its buffer) the first pass of the ten-cycle run failed again at its operating point: gmin and source stepping both gave up and every buffer node read nan (``signoff sim`` at tt, ladder code 9). The same deck with the cell of the second core swapped in ran through, and so did the new cell alone with the bias cell, whose operating point converged at once. The bench now runs that small deck first, in its own folder at the lock code and with the filter engaged, and gives every net of the cell (``xtop.xladder.*``) its value there as a ``.nodeset``. The whole deck's operating point then converged in dynamic gmin stepping. The nodesets are starting guesses only and hold nothing once the operating point is found.

The settling run at tt with the tuning curve of the short VCO points held 47.97 ppm over its last microsecond at 4.5 µs, against 14.9 ppm with the chain-read curve. Read in 0.25 µs windows, the error fell from 420 ppm at 1 µs to 33 ppm at 4.25 µs with a time constant of about 1.3 µs, which is the R1 C1 tail after the pull of ratio 8 at the start of acquisition (see above). The run now lasts 6 µs. At ladder code 11 it then held 23.8 ppm and took 47.3 CPU-minutes for the whole bench, 28.2 minutes of wall time (``signoff sim``, tt).

In the same run the ten-cycle comparison with the model gave 13.3% against 1.85% in the CI run on 4bff497, within the 20% of the row. The step and its normalisation are reworked with the agreement measures in the next part of the corner work.

Loop at ss and ff, and the cost of the ten-cycle run
----------------------------------------------------

The loop bench was first run at ss and ff with the code of the CI run on 5ebc447, before the pump enable and the later preset release (``signoff sim signoff/jiafrac.toml loop --corner ss`` and ``--corner ff``, side by side with nothing else on the machine). At ss every row was met: settle_ppm 36.0 (band 1, class-C code 13), count_errors 0, wrong_sign_cycles 0, step_error_pct 6.8, settle_error_pct 1.7, power_mw 6.68 and duty_pct 49.9. The bench took 31.2 CPU-minutes and 18.0 minutes of wall time, of which the model took 5 minutes, the settling run 766 s and the ten-cycle run 175 s and 582 s. At ff the ten-cycle run counted exactly and the settling run ran through, but its measurement failed with "no fb edge within half a period of ref at 0.612 µs". The preset there lies 4854 ppm below the lock point, and the loop slipped seven cycles while it pulled in. The settling measure now leaves a slipped cycle without a phase error and fails only when a slip falls at the landing of the modulator or in the judged window. Read again in this way, the same ff run held 23.5 ppm.

Copies of the judged pass of the ss ten-cycle run (the ``ten.sp`` deck of that bench run) were run once each with one setting changed, one thread each, while other work shared the machine. The count of time points is the measure, because CPU time varied with the load.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - CPU time (s)
     - Largest change of the ten phase errors (ps)
   * - committed: trap, 3 ps maximum step, trtol 3
     - 40,781
     - 582 (in the bench)
     - 0
   * - 5 ps maximum step
     - 37,778
     - 535
     - 8.4
   * - 10 ps maximum step
     - 38,273
     - 546
     - 10.0
   * - Gear, 5 ps maximum step
     - 51,884
     - 683
     - 42
   * - trtol 7
     - 34,149
     - 490
     - 6.0
   * - reltol 2e-3
     - 43,146
     - 571
     - 6.7
   * - trtol 7 and reltol 2e-3
     - 34,086
     - 457
     - 9.5

The maximum step is not what limits the run, because ngspice's truncation error already holds the step near 2.7 ps, and neither the step nor reltol saved time. trtol 7 took 16% fewer points, and the bench now runs both passes at trtol 7 and repeats them at trtol 3 if a pass stops. The counts, power and duty did not change in any copy. The first pass now ends a nanosecond after the first rising fb_clk after 8 ns (three ngspice breakpoints, which the bench expects in the log and counts) instead of at 30 ns. At ss it then took 111 s against 175 s before, with the machine loaded in both runs. The co-simulated modulator clocks only on fb_clk, so its events were not a cost worth cutting.

With the logic's clock-tree load on fb_clk, the first bench run at tt failed in its judged pass: the first pass had fb_clk edges at 5.1 and 12.95 ns, and the judged pass at 0.87 and 19.0 ns, so the stepped reference met no fb edge. The MMD's state at the operating point is arbitrary, and the two passes differed in their reference (a follower buffer in the first, a replayed source in the second) and so in their operating points. Both passes now carry the same follower, the same 50 ohm source and a kit mux between them, and the judged pass switches the mux to the stepped source half a reference period before the judged edges. The settling run at ss with the preset released after the ratio reached the divider still held 150 to 200 ppm from 1.4 to 4 µs. The phase error at the release is arbitrary, its acquisition pulls the filter's zero node down by about 25 mV, and the R1 C1 tail then decays until about 4.3 µs, so the run keeps its 6 µs.

The loop bench fits the model only for the lock point of N. It measures the presets that the band search's walk needs, as the model bench does, but tuning curves only in the bands that can hold N, with the points around its lock point. At tt (``signoff sim``) this took 10 VCO points in 322 CPU-seconds and 142 s of wall time before the agreement runs, against 18 points and 276 s in a run a few minutes earlier, partly beside another bench, when the curves covered every band the search can choose, and gave the same lock point (band 2, 0.5568 V), Kvco (272.8 MHz/V) and pump fit. The bandwidth that the loop bench logs is then judged at N alone. In the CI runs on 9c5a105 and e744af6 the bench took 33.7 to 39.4 and 37.4 to 43.9 CPU-minutes a corner.

Ten-cycle run in one pass, started in lock
------------------------------------------

Design review R38 found the ten-cycle run's start 3000 to 4500 ppm from the target and drifting. The CI run on f64eefb read 3015 ppm in the first judged cycle and 4517 ppm in the tenth at tt, so step_error_pct (23.7%) missed its 20%. The run now settles the core in the same transient as the judged cycles, with the pump off, and judges the start before the pump is enabled. The first pass, which only found the divider's edges, is gone.

The core settles as a VCO point of the ``vco`` bench does, because the lock point comes from those points. Until 22 ns the gate servo and the string hold of the points act on the core (``xtop.xcore``), and ``vbuf`` is held at the gate bias's own operating-point level, which the bench now takes from the cell's operating point with the filter bypassed. The gate filter stays bypassed until 30 ns. The loop filter is held from an ideal source at the lock point of the tuning curve, ``vctrl`` and the zero node through 10 ohm and vtune through 100 ohm. The source supplies the charge that the varactors draw as the swing grows, which moved vtune by 25 mV in the old start. At 6.6 GHz the vtune node's own capacitance (about 5 ohm) still sets its ripple.

The transistor loop does not run at the VCO point's frequency at the same vtune. In a scratch copy of the deck at tt (band 2, class-C code 10, vtune held at 0.5727 V) it ran 250 to 400 ppm fast after the engage, and vgate crept up by about 0.1 mV every 2 ns as the tank's rectified current charged the engaged filter. The control script therefore trims the start from the run itself. It stops at 36.5 ns, counts 12 VCO cycles from the read delay after the engage with ``meas``, moves the held level by the error over the tuning curve's Kvco, and logs both. The hold is released 2 ns later. The script then stops at the first rising fb_clk that leaves the start window at least 1 ns after the release. From that edge it places the pump enable and the switch to the periodic reference half a reference period before the next fb edge, the modulator's enable 1.5 ns before it, and the first stepped reference edge the static error plus 1 ns ahead of it, with ``alter`` on pulse sources while the transient is paused. Until the switch the reference follows fb_clk through a kit buffer, as before. The bench refuses a trim of more than 20 mV, a missing or garbled trim or placement line in the log, and a start window that opens too early. The run takes a 6 ps maximum step at trtol 7, about 50 steps a VCO cycle. If it stops, it is repeated at trtol 3 and 3 ps, because the old first pass once stopped on a collapsed step at vtune with 6 ps.

ten_start_ppm is the VCO's mean frequency over the 2 ns before the pump is enabled, from the cycle count interpolated between the tank's rising zero crossings, against 2 N f_ref of the modulator's word. Both the lock point and the trim come from the corner's own runs, so an offset between the VCO points and the whole loop at ss or ff is trimmed the same way. What remains is the creep of vgate between the trim and the start window (their centres lie 7 to 15 ns apart, depending on the divider's phase) and the wander of a 2 ns count, about 30 ppm either way at tt. ss and ff were not run.

A variant that trimmed from the 4 ns before the chosen fb edge and held the filter until the pump was enabled (vtune through 30 ohm) was tried once in a scratch copy at tt. It measured 506 ppm before the trim and still 144 ppm in the start window, 2 ns after the trim, because the frequency took several nanoseconds to follow the new level. It was dropped.

With these changes ``signoff sim signoff/jiafrac.toml loop --corner tt`` (schematic, band 2, class-C code 10) trimmed 378 ppm (4.9 mV) and read ten_start_ppm 12.9 and step_error_pct 4.71. count_errors stayed 0, wrong_sign_cycles 0 (10 cycles judged), power_mw 7.516 against 7.455 and duty_pct 49.53. The phase error fell from 2476 ps by about 125 ps a cycle, and the frequency rose from 102 to 1625 ppm over the ten cycles. The ten-cycle run took 753 s of ngspice in one pass (38,259 time points at 6 ps), against 389 s and 1446 s for the two passes in the CI run on f64eefb (41,159 time points at 3 ps). The settling run, whose deck did not change, took the same 221,016 time points in 761 s against 1903 s in CI. These are the bench's wall times of each ngspice process, and the CI machine was loaded. The whole bench took 29.2 CPU-minutes and 16.2 minutes of wall time, against 38.0 and 37.4 in CI, and an earlier run of the same deck gave the same figures in 27.4 CPU-minutes. Counted in time points, which do not depend on the load, the one-pass ten-cycle run is only 7% shorter than the two passes, because the core's settling and the trim take the 48 ns before the pump is enabled, so part of the saving in CPU-minutes may be the lighter load.

In the .ci/run on 464d45f the run at ff stopped at its operating point: ``vbuf`` was held from time zero through 10 ohm, which opens the unity-gain buffer's feedback, and gmin and source stepping both failed. The hold now closes one edge after the operating point, where the buffer's own level is the held one. In the .ci/run on 11d02b4 the run then trimmed 381, 155 and 549 ppm at tt, ss and ff and read ten_start_ppm 31.7, 12.5 and 50.02 ppm and step_error_pct 4.50, 9.21 and 2.82%. ff misses the 50 ppm by 0.02, and ``signoff/pending`` lists it. The run took 1615 to 1827 s of ngspice there.

The settling run was not changed. Copies of its first microsecond at tt took 27,779 time points and 124 CPU-seconds at the 250 ps maximum step, and 26,764 points and 124 s at 2 ns. A tstep of 1 ns in place of 100 ps, or 100 ps edges in place of 1 ps on the behavioural divider's ratio bridge, gave 27,814 and 27,829 points. In the last 0.5 µs of the 250 ps copy a reference cycle took about 170 points, of which only 15 were steps at the maximum. The rest sit at the reference, fb and pump edges, where ngspice restarts its step after every breakpoint and XSPICE event, so a longer maximum step saves nothing.
