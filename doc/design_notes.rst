============
Design notes
============

These notes keep each design failure met while the blocks were brought up, with its cause and its fix, and the attempts that did not lead to a fix. Each block has its own file under ``doc/notes``. Every figure in them comes from a schematic simulation at the corner named beside it, run by hand or by the bench named, unless the note says it is from the model.

The leaf schematics were first written as text by small scripts, kept outside the repository, that place the kit symbols and put a net label on every pin. The scripts are not part of the project: the schematics in ``xschem/`` are the sources and are edited directly from now on.

.. include:: notes/vco.rst
.. include:: notes/vcobench.rst
.. include:: notes/vconoise.rst
.. include:: notes/vcoamp.rst
.. include:: notes/startup.rst
.. include:: notes/boost.rst
.. include:: notes/cml.rst
.. include:: notes/mmd.rst
.. include:: notes/pump.rst
.. include:: notes/logic.rst
.. include:: notes/model.rst
.. include:: notes/loop.rst
.. include:: notes/cost.rst

Gate bias with every tap on the replica
=======================================

The third ``gate_bias`` refers every tap to the thick-oxide replica and puts the start-up code at the supply. Its design and figures are in the start-up notes, section Gate bias. These are the failures met on the way, each from the ladder check or a scratch deck of the same parts on the schematic.

- Narrow mirror copies. Cause: the PMOS reference and the class-AB bias stack were fed by 0.25 µm copies of a replica built from 0.5 µm fingers, and their ratio moved with temperature. The upper step was 12 mV at ss and -40 °C against 49 mV at ff, 125 °C and 1.14 V, where the cell drew 12.5 µA. Fix: every copy is one 0.5 µm replica finger, or one finger at a multiple of the length.
- Pull-down lifted through a capacitor. Cause: with the coupled pull-down of the second core's cell at about 1 µA, the lift decays and the pull-down falls back to its fixed current while the core's gates and ``Cf`` still charge, so a one-code step down took 65 to 115 ns at tt. Fix: a floating class-AB control drives the pull-down from the same node as the pull-up, with its bias stacks referred to vdd and vss. The steps are still slower than a quarter dwell.
- Start-up code through the tree. Cause: code 15 first took vdd into the tree, so the tree node of codes 14 and 15 was charged to vdd every time ``ladder0`` was high and dumped onto tap 14 when it fell. Tap 14 rose by 0.17 V and took 80 ns to recover through the upper string. Fix: the tree takes tap 14 for code 15, and a switch takes the buffer input to vdd at code 15 instead, after the tree.
- Class-AB pull-down against the rail switch. Cause: with tap 14 on the buffer input at code 15, the loop drove the pull-down against ``Mup``, and an attempt to clamp ``nbias`` low turned ``Mfn`` hard on, so the cell drew 12.8 µA at tt. Fix: the buffer input goes to vdd at code 15, so the loop agrees with ``Mup``.
- Replica filter. An RC of 0.9 MΩ and 54 fF between the replica and the mirrors was meant to keep switch glitches from the mirrors. With it removed every step time stayed within a few ns, so it was taken out.
- Top tap too close to vdd. Cause: with the replica at code 6, tap 14 sat at 1.055 V at ss, 0.085 V below the supply, and the steps up near the top did not finish within a dwell. Fix: the replica moved to code 7. The step up from code 13 to 14 at ss still does not finish, because the buffer input then sits at 1.0 V.
- Settling judged against the end of the dwell. Cause: a step that had not finished within its dwell was compared with where it had got to, so a test wave with a 60 ns time constant read as settled. Fix: the check compares each step with the operating point of its target code.
- Singular first iteration. Cause: with an earlier buffer the DC operating point at tt and at ff, 125 °C and 1.14 V met a singular matrix on its first iteration and then converged by gmin stepping, and the check stopped on the warning. Fix: the check reports such a warning and still needs every code's operating point. The final cell meets none.
- Corner list of the block checks. Cause: ``run.py`` refused its own default list of corners on Python 3.11, because argparse checks a ``nargs="*"`` default against ``choices``. Fix: the corners are checked by the script, in ``run.py`` and in ``ladder.py``.

The step time and the room above the class-C code at ss stay open. The next attempt is the upper ladder from a small thick-oxide rail of about 1.8 V, pumped from ``ref_clk`` and filtered, which the architecture names as the option that gives the start-up code room above vdd.

Pumped start level, temperature offset and walk on band 7
=========================================================

The third version's open rows were taken up with a pumped rail for the start-up code, a temperature offset on every tap, a walk on band 7 and a margin of 4. The rail is in the boost notes, the start level in the VCO notes (section Start level) and the offset in the startup notes (section Temperature offset), each with its own failures. These are the failures met while the parts were joined, each from ``signoff sim`` on the schematic.

- Operating point of the idle start string. Cause: while code 15 is not selected, the start string of ``gate_bias`` carries no current, and the operating point of a hold point at ff, code 2, failed gmin and source stepping and then stopped with "timestep too small" at both reltols. Fix: every point deck of the VCO benches carries ``.option rshunt=1e12``, as the ten-cycle run already did. The ladder check moved the start level by 0.05 mV with it.
- Repeated time points of the rail run. Cause: the run of the rail alone, at a 20 ps step limit, wrote the same time several times at some clock breakpoints at tt and ss, and the reader refused a time column that does not rise. Fix: the step limit is 10 ps, and the reader drops repeated times and still refuses a falling one.
- Margin 3 after the offset. Cause: with the offset the failing code of band 7 moved by at most one code from -40 to 125 °C at 1.2 V (tt 6 to 7, ss 8 to 8, ff 4 to 5), but by two to three codes between the drift ends, and a part calibrated at -40 °C and 1.26 V at ff lost amplitude at 125 °C and 1.14 V in band 5 with margin 3. The offset itself rises with the supply (about 0.33 mV per mV). Fix: the margin resets to 4, the worst corner's need. The cost is about one code of core current at every corner, which core_power shows.
- Core power and cut after the walk moved to band 7. Band 7 fails about one code above the bands that hold the lock range, and with the margin of 4 the class-C codes are tt 11, ss 13 and ff 7, about two codes above the third version's. At ff the core drew 3.42 to 3.50 mW over the vco sweep and the cut fell to 28.2%, with the start level held to 1.20 V at ff for the thin-oxide row. Not fixed: a per-band extra code applied by the search is the next attempt.
- Offset node behind megohms. Cause: the first build of the temperature offset joined ``tap7`` to the replica through 7.7 MΩ with 2.2 MΩ to vss, so the strings' current difference, the PTAT current's error and the PTAT cell's flicker noise all reached every tap through about 1.5 MΩ. In the CI run on ba0a935 the ``pfd_cp`` bench's mismatch sample 3 gave no value and the jitter read 2.08 to 2.97 ps against 2 ps. ``signoff sim`` on the same commit showed why: in sample 3 the code-11 tap was 0.21 V low and its VCO point did not start, and at ff 2.71 ps of the 2.97 ps was the VCO's, from vgate noise of 3.7 µV/√Hz at 10 kHz. Fix: a five-transistor buffer drives ``tap7`` from the offset node, the PTAT cell is larger, and the vgate filter's resistor is nine times longer (startup notes, section Offset buffer). The ``pfd_cp`` mismatch samples then held, with the code-11 tap within 0.825 to 0.867 V (``signoff sim`` at tt, six samples).
- Thin-oxide stress at the ff start-up swing. Cause: at the start-up code the pair is voltage-limited, so the drains swing from about 0 to 2.76 V at ff whatever the start level. Section A's varactor gate, biased at 0.754 of vdd, reached 1.655 V gate-bulk against 1.6 V in the .ci/run on 2d71896. Once that bias was lowered, the off bank-2 switch's drain-bulk was next at 1.632 V (``signoff sim`` of ``vco`` at ff). Meeting the row through the start level would have needed about 0.9 V at ff and left the class-C cut near 27%. Fix: the section bias string puts sections C, A and B at 0.925, 0.66 and 0.59 of vdd and the bank bias at 0.33 of vdd. cmims of 3.6 and 2.1 fF to vss on the bank-2 and bank-1 nodes take about 3% of the swing off them (VCO notes, section Section bias at the start-up swing). A 2.5 fF trim across the tank, tried to put the bands back, left the top of band 0 low and the drift bench's highest lock vtune at ss at 0.847 V against 0.85 V, and was taken out. ``signoff sim`` of ``vco`` at ff with the trim still in read 1.578 V (section A's gate-bulk), and on the final core at ss 1.458 V with a range of 2.978 to 3.392 GHz; ``vco_drift`` on the final core read lock vtunes of 0.443 to 0.775 V at ss and 0.435 to 0.649 V at tt (schematic). The .ci/run figures are in the README.
- Settling run too short at ss. Cause: in the CI run on ba0a935 the settling run at ss held 65.6 ppm over the last microsecond of its 6 µs, against 50 ppm. ``signoff sim`` at ss on the same commit gave the same figure: the run started 6514 ppm from the lock point (band 1, class-C code 13, lock at 0.616 V against the 0.543 V preset), vtune was within 1 mV of its end from about 3 µs, and the R1 C1 tail was still falling at 6 µs. Fix: the run lasts 8 µs, as the specification's settling run runs until its error has settled.
- Sign-off over its CPU bound. Cause: the .ci/run on 1253154 took 726.8 CPU-minutes against 440, because every class-C VCO point settled for 80 ns and carried the whole output stage of ``gate_bias``, and the pair's gates were still relaxing with about 27 ns when the point engaged, so the points also read 41 to 227 ppm high. Fix: settle aids on the gates and the varactor bias string until 20 ns, a 30 ns settle, and the output stage without its still devices at class-C codes (VCO tuning bench notes, sections Ladder equivalent and Settle aids). The .ci/run on 8ddc352 took 433.2 CPU-minutes, and a second run of the same benches on 47f1f1a 453.8, so the bound is still not met with margin.
- Full-deck check at its limit with the aids. Cause: with the vbuf hold released at 10 ns, while the gate servo still ran, the whole cell's buffer carried the gate feeds' current unlike its Thevenin equivalent, and the check at ff read 99.3 ppm against 100 ppm (``signoff sim`` of the vco bench). Fix: the hold lasts until the aids are off at 22 ns, and the check read 15.8, -1.4 and 19.3 ppm at tt, ss and ff in the .ci/run on 8ddc352.

Loop at every corner
====================

The ``loop`` bench was brought up at ss and ff with the pump enable, the later preset release and the agreement measures of this part. The loop notes, section Loop at ss and ff, have the runs behind each item.

- Slipped cycles in the settling measure. Cause: at ff the preset lies about 4900 ppm below the lock point, the loop slips a few cycles while it pulls in, and the settling measure failed on the first reference edge without an fb edge within half a period. Fix: a slipped cycle carries no phase error, and the measure fails only when a slip falls at the modulator's landing or in the judged window.
- Pass gates on the switch gates. Cause: the first pump enable gated the four switch drives, which loaded the PFD outputs and moved the static error by 10 ps, the reset pulse by 17 ps and the window edges by one step at tt. Fix: the switches drive a common node that two pass gates steer to vctrl or to the dump node, and the PFD sees its old load.
- Agreement by phase error. Cause: the ten-cycle run's ratios move fb by about 121 ps a cycle whatever the loop gain, so the phase-error comparison moved by only 4 to 8% for half or twice the gain. Fix: the step is compared on the VCO frequency of each reference cycle, as its change from the first judged cycle, and the settling run on its frequency error, each against the run's own rms.
- Kvco from a quadratic through five points. Cause: a least-squares quadratic through a band's five points is pulled by its ends 0.25 V away and missed a known cubic curve by 13%. Fix: Kvco at a lock point comes from the three nearest points.
- Band-search offset taken for a unit slip. Cause: vtune sits within microvolts of the preset with the pump disabled, so the bench printed search_offset_mv = 0.003 at ss, and the CI run on 677e1db failed the row because signoff read so small a figure as one printed without its unit prefix. Fix: the ``pfd_cp`` bench declares the figure as printed in ``signoff/jiafrac.toml``; the two CI runs on 8d2f564 passed the row with 0.000, 0.003 and 0.000 mV.
- Time-outs on a slower machine. Cause: on the machine of the CI runs on 8d2f564 the benches took about 2.2 times the CPU of the run on 677e1db (746.6 against 332.9 CPU-minutes), and twice that again during the first hour of the first run, so ``loop``, ``vco_noise``, ``divider`` and ``flow`` passed their time-outs in the first run and ``flow``, started 62 minutes in with the machine full, in the second. Partly fixed: the ``loop`` bench measures tuning curves only in the bands that can hold N, which took 10 VCO points instead of 18 at tt with the same lock point and Kvco, and the ``divider`` bench runs its three transistor decks side by side. The CI run on 9c5a105, on a machine about twice as fast, took 3142 s and 374.3 CPU-minutes, and its flow ended last, 22 minutes after it started against its 30-minute time-out. The CI run on e744af6, with the flow on four threads, took 3247 s and 402.4 CPU-minutes on the same machine. A machine as slow as the first would still pass time-outs, so the row ci-duration of ``signoff/pending`` stays. No time-out was raised.
- Flow routed on one thread. Cause: signoff sets OMP_NUM_THREADS=1 for its benches, so ``nproc`` gave the flow script one thread, and in the CI run on 9c5a105 its detailed route took 16.5 minutes (10.5 CPU-minutes) on the busy machine, which made the flow the last bench to end. Fix: the script routes on four threads. Alone on the machine the whole flow then took 5.4 minutes, 3.3 of them in detailed routing, with the same count of violations at every iteration, none at the end, and the same setup and hold slack. In the CI run on e744af6 the flow took 14.5 minutes on the busy machine, 9 of them in detailed routing.

Margin, band search and cold start
==================================

This part resets the margin to 3, sets the search's half step and acceptance from the measured band spacing, counts a held floor as failing one code below it, returns from a walk's drop without a rail wait, and builds the cold start from the RTL's cycles and a start from noise (design review R41 to R45). ``model/control.py`` reads the logic's constants from the RTL and mirrors its search, so the benches and the model follow the register defaults. These are the failures met on the way, each from ``signoff sim`` on the schematic or from the logic bench.

- Logic bench bands 2% apart. Cause: the logic bench's loop model spaced its bands 2% apart, the first plan's step, and with the half step of 24 N = 13.44 fell between two bands, so walk_ss and walk_ff ended in BAND_FAIL at some counter phases. Fix: the loop model takes the band presets of a ``vco`` bench run at tt (``tests/cases/vco_presets_tt.txt``), and each case's band is checked against ``control.search_outcomes``. The model bench's plan-value VCO, used only in development runs, failed the same way and now spaces its bands two half steps apart.
- R43's case on the new presets. With the margin of 3 the bands moved by about one code, and on the presets of the new tt run the old half step of 51 would return band 4, 20.2 MHz above 3.20 GHz, so band_search_tt_presets alone does not show R43. Presets built from the figures of R43 did: with 51 and 82 the logic returned band 3 at 4 of 12 counter phases, and with 27 and 76 band 4 at all 12 (scratch runs of ``benches/logic.py``, not kept). On the new tt presets the search returns band 5, 17.7 MHz below 3.20 GHz, at every phase.
- Growth read across the kick's decay. Cause: the 30 fC kick leaves 0.056 to 0.081 V of swing, above the fit's lower end of 0.05 V, and that swing decays for 45 to 115 ns while the pumped rail comes up before the tank grows. The first fit spanned the gap and read 0.014 e-folds a ns at tt. Fix: the fit opens at the last rise through 0.05 V and never before the smallest swing below 0.4 V. The fits then used 5 to 9 cycles and lay within 1.3% of an exponential.
- Start from noise counted after the rail wait. The first cold start added the start from noise after the 32-cycle rail wait and read 15.18 µs at tt and 16.05 µs at ss. Reset holds the start-up code and raises ``boost_en``, so the tank starts with the rail, as in the kick run, and only a start that outlasts the rail wait adds time. With that the parts read 15.10, 15.93 and 15.11 µs at tt, ss and ff. No start outlasts the wait at any corner (75, 118.5 and 49.7 ns against 280 ns).
- Two bands for one target. With the count read both ways, 3.20 GHz returns two bands at ss and ff, and one target returns two bands at every end of the drift bench. The benches judge both, so ``vco_drift`` took 41.0 to 45.9 CPU-minutes a corner in ``signoff sim`` runs beside other benches, and a ``pfd_cp`` mismatch sample 2.3 to 3.2. In the .ci/run on f64eefb, alone on the machine, they took 32.0 to 37.3 and 1.7 to 2.6, against 32.5 to 36.7 and 1.5 to 1.6 in the .ci/run on 47f1f1a (cost notes).
- Acquisition's tail not cut. The model sized two cuts at tt, ss and ff: a wider loop during acquisition (four times the pump current with half of R1, back after 256 cycles) saves 1.67, 1.80 and 1.32 µs, and a preset trimmed from the check count by a 4-bit DAC of 20 mV saves 0.80, 1.83 and 0.42 µs (model notes, section Cold start). Neither is built. The wider loop needs a pump-scale input on ``cp`` and a switched half of R1, and the trim a DAC on the preset.

Second cuts of the sign-off's cost
==================================

This part cuts the benches' runs without changing what they judge (cost notes, section Second cuts). These are the failures met on the way, each from ``signoff sim`` at tt on the schematic or from a run by hand.

- Truncation error set the divider's steps. Cause: the XSPICE bridges lower trtol to 1, so a coarser step limit barely changed the staircase's cost (74 against 79 CPU-seconds over its first 80 ns). Fix: the divider's decks restore ngspice's default with ``set xtrtol=7``, after which the step limit sets the steps.
- A stopped run read as an error. Cause: ngspice prints "tran simulation interrupted" after a ``stop when``, which the divider's log check refused. Fix: the check accepts that line only after a "condition met: stop" line, and still fails on an error after it.
- A stop condition that moved every held point. Cause: ngspice adds a time-step break at the value of the first ``when`` clause of a stop when that clause is on time, so with the time clauses first every held point took other steps and a frequency moved in its fifth digit. Fix: the amp_ok clause comes first, and a test compares the time steps of a run with and without the stop.
- A window bound one rounding off. Cause: a window that opens at 40 ns less 10 ns is 3.0000000000000004e-08 s, so with the bound printed at 30 ns ngspice stopped on a sample that the judging leaves out, and the new check failed the bench. Fix: the deck's time bounds lie 1 fs inside the window and its amp_ok threshold 1 mV below vdd/2.
- Two sources of one name. Cause: the ladder's equivalent writes its own ladder-bit sources, named as the noise deck's own. Fix: the noise deck on the equivalent leaves its own out, and a test checks that no element name appears twice.
- A lock point from the VCO points alone. Cause: at tt the whole loop ran about 380 ppm faster than the VCO point at the same vtune and gate settling, so a ten-cycle run started at the points' lock point could not start within 50 ppm. Fix: the run counts its own VCO cycles after the engage and trims the held filter level by the error over Kvco, refusing a trim above 20 mV.
- A trim too close to the start window. Cause: a trim taken from the 4 ns before the chosen fb edge, with the filter held until the pump was enabled, still read 144 ppm 2 ns later, because the frequency takes several nanoseconds to follow the new level. Fix: the trim is taken about 10 ns ahead and the filter released 2 ns after it, which read 13 to 28 ppm at tt.
- Operating point of the ten-cycle run at ff. Cause: the first build held ``vbuf`` at the ladder's own level from time zero through a 10 ohm switch, which opens the unity-gain buffer's feedback, and at ff the operating point then failed in gmin and source stepping in the .ci/run on 464d45f (tt and ss ran). Fix: the hold closes one edge after the operating point, where the buffer's free level is the held one to about 1 µV (a run of the ff deck by hand converged). The start read 31.7 ppm at tt after the change against 12.9 before.
- Ten-cycle start at its limit at ff. Cause: after one trim of 549 ppm the start window read 50.02 ppm against 50 (.ci/run on 11d02b4), from vgate's creep after the trim and the count's wander. Not fixed: ten_start_ppm stays in ``signoff/pending`` with this first attempt.

Band changes of the search
==========================

This part runs the walk as the logic steps it and the search's first two band changes under a running tank in the ``vco_startup`` bench (own row band_change), and mends the bank's bias (VCO notes, section Band changes under a running tank). These are the failures met on the way, each from ``signoff sim`` on the schematic or from scratch decks of the bench's parts.

- Band 7 to band 3 stopped the tank at ff. Cause: a bank that turns off leaves its inner nodes about 0.45 V below vss, and they came back only through 50 kohm feeds and a 1 um PMOS with 0.4 V of drive from ``vbank``, so the off switches conducted on the tank's negative swings. ``signoff sim`` of ``vco_startup`` at ff read amp_ok low 88 ns after the change at code 7, and a scratch run at tt, code 9, fell below 0.1 V within 28 ns. Fix: every bank's off-state bias comes through an NMOS from ``vbank`` driven by an inverted band bit, bank 2's feeds are 20 kohm, and ``vbank`` has 2 pF.
- Bank 1 and bank 2's turn-on at ss and -40 °C. Cause: band 3 to band 5 turns bank 1 off and bank 2 on, and at 1.14 V and code 11 bank 2's switches stay partly on until their nodes fall from ``vbank`` to vss through the feeds. The tank stopped with the new bias on bank 2 alone and with it on every bank while the feeds were still 50 kohm. Fix: both, the NMOS bias on every bank and 20 kohm on bank 2, which held the change at 1.20 V at its lowest (scratch runs).
- Slow gate edge, tried and taken out. A 50 kohm rhigh in series with bank 2's switch gates halved the nodes' dip at tt, but at ff, code 6, the switch stayed long enough near the on-resistance at which the bank capacitor loses most that the tank fell below 0.1 V within 16 ns (scratch runs). The switches keep the kit buffers' edges.
- Ten-cycle start at ff moved. With the new bank the loop bench's ten-cycle run at ff trimmed 551 ppm and read 64.6 ppm over its start window in the .ci/run on 47901ac, and with the first bank bias on the same code 549 ppm and 50.0 ppm (``signoff sim`` of ``loop`` at ff), against 50 ppm. At tt and ss the same run read 0.9 and 2.4 ppm against 31.7 and 12.5 before. The window holds the count's wander of about 30 ppm and vgate's creep after the trim, and the two trims differ by 2 ppm while the two starts differ by 14.6 ppm. Not fixed: ten_start_ppm stays in ``signoff/pending`` with its first attempt and this figure.
