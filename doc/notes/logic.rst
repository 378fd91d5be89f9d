Control logic
=============

The control logic (``jiafrac_ctrl``) runs the start-up sequence, the band search, the lock detector and the register block on ref_clk. The MASH 1-1-1 modulator (``mash111``) and the frequency counter run on fb_clk. Each 20-bit accumulator of the modulator is cut into four 5-bit segments that are pipelined by their carries, so no accumulator adder is wider than 5 bits. The quasi-static modulator settings cross to fb_clk in one handshaked word, the counter gate crosses as a single synchronized bit, and the count is read back only after the fb_clk side has acknowledged that the gate is closed. amp_ok, early and late pass through two-flop synchronizers.

After reset the sequencer holds band 7 and the start-up ladder code (15) with the loop filter preset, the pump off and the vgate filter bypassed (``vgate_bypass`` high). Code 15 is fed from the pumped rail of ``gate_boost``, so ``boost_en`` is high from reset and the sequencer gives the rail ``BOOST_CYCLES`` (32 reference cycles, 256 ns) in START before it takes amp_ok. It then walks the ladder down one code a dwell (``DWELL_CYCLES``, 28 reference cycles) while amp_ok holds. The first amp_ok drop marks the failing code. The rail is still up from reset, so the ladder returns to the start-up code in the same cycle, waits only for amp_ok and steps down to the failing code plus the margin (3), which is the class-C code of this part. This descent takes ``DESCENT_CYCLES`` (4) a code, because every code on the way held for a whole dwell in the walk. The class-C code itself is held for a whole dwell, so that the gate has settled before the filter is engaged. Once the class-C code has held for a dwell, ``vgate_bypass`` and ``boost_en`` go low and the band search starts.

If the walk reaches the floor (0) and amp_ok still holds after a dwell there, the floor counts as a failing code one below it. The class-C code is then the floor minus one plus the margin, never below 0, never above the start-up code and never below the lowest code a rerun allows. The ladder steps straight to that code (raising the gate keeps the oscillator running) and dwells there in DESCEND. Without this rule a floor that holds became the class-C code with no margin, so a stronger part got less margin than a weaker one (the design review, R44). With the floor register at 3, a part failing at 2 or lower ends at code 5 and a part failing at 3 ends at code 6.

The walk runs on band 7, the band of lowest frequency and lowest tank resistance, so a class-C code that holds there holds on every band the search can choose. In the previous version the walk ran at band 4, where a band of lower resistance can fail two to five codes higher than the margin covers (the design review, R40). The BAND register still selects the walk's band, and the band search and everything after it are unchanged.

The margin resets to 3, the code that the ``vco_drift`` bench of the built version needs at its worst corner (3 at tt, 2 at ss and ff, the design review, R41). A part calibrated at either end of temperature and supply must hold amplitude at the other.

The band search counts fb_clk with the divider at ratio 8 over 192 reference cycles for each of three binary decisions and a fourth check count. Each decision compares the count with the target shifted by ``SEARCH_HALF_STEP``, and the check count ends in BAND_FAIL if the chosen band lies more than ``SEARCH_ACCEPT`` from the target, both in sixteenths of a count (0.65 MHz at the VCO). Both follow the band spacing that the ``vco`` bench measures: half the narrowest spacing, and 0.45 of band 7's span. The first half step, 51 (half the 2% band step of the first plan), was wider than half the built spacing, so at tt and N = 12.8 the search returned band 3, 35.7 MHz from the target, in some counter phases (R43). The chosen band gets an amp_ok recheck of one dwell before the loop is closed. Lock is declared after 512 cycles without an early or late flag and dropped when 4 of the last 16 cycles are flagged.

A dwell must cover a one-code step of the gate, the fade of a failing tank and the latency of the detector path, because a drop that arrives after the next step is charged to the code below. On transistors a one-code step settles within 10% in 40 to 80 ns through the core's gate feeds (design notes, VCO phase noise bench, section Gate bias), and a failing tank stopped up to 95 ns after its step (design notes, Start-up, class-C hold and drift benches, section Design failures: ``vco_startup`` at ff on f6dd944, band 1, code 1). The comparator samples once a reference cycle and amp_ok passes two synchronizer flops, which adds 3 cycles. Taken end to end this is 80 + 95 + 24 = 199 ns, or 25 cycles. The dwell of 28 cycles (224 ns) leaves 3 cycles of margin. The earlier dwell of 16 cycles recorded such a code one low, which took one code off the margin.

Each step of the sequence takes a fixed number of reference cycles, which ``model/control.py`` counts in its section "sequencer cycles" from the RTL's parameters. From reset release to the first WALK cycle ``startup_cycles`` gives 38: 2 for the reset synchronizer, 1 in IDLE, the 32-cycle rail wait, 2 for the amp_ok synchronizer and the START cycle that takes it. ``walk_cycles(failing)`` gives the walk from its first cycle to the first SEARCH cycle with its returns to the start-up code: a dwell for every code from 15 down to the failing code, 3 START cycles for amp_ok, 4 cycles a code down to the class-C code and a dwell there. A drop at code 4 takes 399 cycles and one return, a drop at the floor 527 cycles, and a floor that holds 476 cycles and no return. ``search_cycles`` gives 857: each of the four counts settles 16 cycles, starts the counter in 1, counts 192 and takes 4 for the counter's hand-over and 1 for its done, and the sequencer takes the result a cycle later. The hand-over is 4 cycles at every counter phase for a VCO between 3.2 and 3.36 GHz. ``recheck_cycles`` gives 28. These counts assume that amp_ok rises in the first cycle the logic can take it. The model's cold start (``model/lock.py``) adds the tank's start from noise at each return, and at power-up only where it outlasts the rail wait, because the tank starts with the rail at reset.

A drop after the class-C code is set (in the search or the recheck) bypasses the filter again and raises ``boost_en``. The ladder holds the dropped code for the rail wait, returns to the start-up code on the walk's band and comes down to one code above the code that dropped. A drop in the descent, before the code is set, raises the code in the same way, but ``boost_en`` is still high, so the ladder returns at once as after the walk's drop. The band search then runs again from its first trial, and the recheck follows it. A drop in the recheck is handled the same way, because one code moves the VCO by 25 to 35 MHz, close to a whole band spacing (35 to 44 MHz at tt), so the band chosen at the lower code may no longer be the nearest. Each such raise costs one more search, a rail wait and a return, 7 to 8 µs in the bench, so a part that needs one can miss 20 µs (recheck_raise_searches_again locks in 23.10 µs). STATUS counts the raises since the last walk. The start-up code is the ceiling: a drop at the start-up code stops the sequencer in NO_START with the filter bypassed and the loop preset, and STATUS bit 27 tells this case apart from a part that never started. Since every raise lifts the class-C code by at least one, a part makes at most as many raises as there are codes between its class-C code and the start-up code. A loss of amp_ok in acquisition or lock reruns the whole sequence from the start-up code, walk and search included, because the failing code may have moved with temperature or supply. It raises ``boost_en`` and holds the lost code for the rail wait in the same way. The rerun never settles at or below the code that lost amp_ok. Its class-C code is the walk's failing code plus the margin as before, but at least one code above the lost code and at most the start-up code. If the walk holds at the floor below that code, the ladder steps straight up to it and dwells there in DESCEND before the filter is engaged. The lowest allowed code is cleared by reset, a restart write, a run bit cleared or a change of the manual bit. If amp_ok drops or is lost at the start-up code itself, or does not come back within 1024 cycles once the rail is up, the sequencer stops in NO_START with the filter bypassed. NO_START leaves ``boost_en`` as it was.

Note that a class-C code at the ceiling (15) runs the search, the recheck and the loop with ``boost_en`` low, so code 15 then takes its start level from a rail held at vdd. Such a part is flagged by STATUS bit 27.

The sequencer state can be read from the ``state`` port and from STATUS.

===== =========== =====================================================
Code  State       Meaning
===== =========== =====================================================
0     IDLE        reset, run cleared or restart written
1     START       rail wait if boost_en was low, then start-up code, waiting for amp_ok
2     WALK        stepping the ladder down a dwell a code until amp_ok drops or the floor holds
3     SEARCH      band search, filter preset, modulator off, ratio 8
4     RECHECK     amp_ok check on the chosen band
5     ACQUIRE     loop closed, modulator on, waiting for lock
6     LOCKED      lock flag set
7     BAND_FAIL   the chosen band lies more than SEARCH_ACCEPT from the target
8     NO_START    no amplitude at the start-up code
9     DESCEND     stepping to the class-C code after a return (4 cycles a code) or from a floor that held, dwell there
===== =========== =====================================================

``vgate_bypass`` is high in IDLE, START, WALK, DESCEND and NO_START, and low in the other states and in manual mode. ``boost_en`` is a flop output that is high in IDLE, START, WALK and DESCEND, and low in SEARCH, RECHECK, ACQUIRE, LOCKED, BAND_FAIL and manual mode. It rises on the cycle that a drop in the search or the recheck, or a loss in the loop, enters START. Through a drop in the walk or the descent it stays high, and it falls as the class-C code is set.

The register block is an APB3 slave on ref_clk with word addresses. PREADY is always high, and a write to STATUS or COUNT returns PSLVERR. STATUS bits 27 to 31 read 0 in versions before the raises were counted. The LADDER start-up code now resets to 15 (14 before) and BAND to 7 (4 before). The dwells and the rail wait are parameters, not registers, and ``boost_en`` is not in STATUS, because every STATUS bit is taken.

====== ======== ======= ======= ==========================================================
Offset Name     Bits    Reset   Function
====== ======== ======= ======= ==========================================================
0x00   CONTROL  0       1       run (0 holds the sequencer in IDLE)
0x00   CONTROL  1       0       manual: skip calibration, use BAND and the manual class-C code
0x00   CONTROL  2       0       LSB dither of the modulator
0x00   CONTROL  3       0       restart (write 1, reads 0)
0x04   DIVIDER  24:20   13      integer part of N
0x04   DIVIDER  19:0    209715  fraction of N in units of 2^-20
0x08   SEED     19:0    0       first-stage accumulator value loaded while the modulator is off
0x0C   LADDER   3:0     15      start-up code
0x0C   LADDER   7:4     6       class-C code in manual mode
0x0C   LADDER   11:8    0       floor of the walk (a floor that holds counts as failing one code below)
0x0C   LADDER   15:12   3       margin added to the failing code
0x10   BAND     2:0     7       band for the ladder walk, or the band in manual mode
0x14   PUMP     1:0     1       value on the pump_scale port
0x18   STATUS   3:0     RO      state
0x18   STATUS   4       RO      lock
0x18   STATUS   5       RO      amp_ok (synchronized)
0x18   STATUS   8:6     RO      band in use
0x18   STATUS   12:9    RO      ladder code in use
0x18   STATUS   16:13   RO      class-C code in use (0 until the walk has set it)
0x18   STATUS   20:17   RO      failing code of the last walk
0x18   STATUS   21      RO      a walk drop was seen (0 when the floor held)
0x18   STATUS   22      RO      vgate_bypass
0x18   STATUS   26:23   RO      lowest class-C code allowed, one above the code that last lost amp_ok in the loop (0 before any loss)
0x18   STATUS   27      RO      class-C code at the start-up code (ceiling), 0 in manual mode
0x18   STATUS   31:28   RO      raises of the class-C code since the last walk (drops in the descent, the search or the recheck)
0x1C   COUNT    11:0    RO      last fb_clk count of the band search
====== ======== ======= ======= ==========================================================

In manual mode the sequencer does not watch amp_ok. Note that the pump_scale port has no matching input on the cp cell in this version.

Each register reset value is a parameter of ``jiafrac_ctrl``, and ``ctrl_cosim`` passes the same parameters on. The detector counts and the search limits are parameters too, because the lock window and the drift budget may move.

==================== ======= ==========================================================
Parameter            Default Meaning
==================== ======= ==========================================================
RUN_RESET            1       CONTROL run bit
MANUAL_RESET         0       CONTROL manual bit
DITHER_RESET         0       CONTROL dither bit
N_INT_RESET          13      DIVIDER integer part
N_FRAC_RESET         209715  DIVIDER fraction, round(0.2 x 2^20)
SEED_RESET           0       SEED
STARTUP_CODE_RESET   15      LADDER start-up code
CLASSC_CODE_RESET    6       LADDER class-C code in manual mode
FLOOR_CODE_RESET     0       LADDER floor of the walk
MARGIN_RESET         3       LADDER margin above the failing code, from the vco_drift bench's worst corner
BAND_RESET           7       BAND (the walk's band)
PUMP_SCALE_RESET     1       PUMP
LOCK_CYCLES          512     clean cycles before lock (must exceed 500, the clean run of a 1000 ppm error)
LOSS_WINDOW          16      cycles in the loss-of-lock window
LOSS_ERRORS          4       flagged cycles in the window that drop lock
SEARCH_HALF_STEP     24      half the narrowest band spacing of the vco bench, in sixteenths of a count
SEARCH_ACCEPT        71      acceptance limit of the check count, 0.45 of band 7's span in the vco bench, in sixteenths of a count
DWELL_CYCLES         28      reference cycles at each code of the walk, at the class-C code and in the recheck
DESCENT_CYCLES       4       reference cycles a code in the descent after a return
BOOST_CYCLES         32      reference cycles of the rail wait after boost_en rises, at least 1
==================== ======= ==========================================================

A bench can start the logic in a chosen state by building its own copy of the wrapper with Verilator ``-G`` options. No test-only mode is involved, because a product part can reach the same state through the registers.

=============================================== ==========================================================
To start in                                     Set
=============================================== ==========================================================
a cold start (product default)                  nothing
a chosen band and ladder code, no calibration   ``-GMANUAL_RESET=1 -GBAND_RESET=b -GCLASSC_CODE_RESET=c``
acquisition                                     as above: ACQUIRE follows one cycle after reset is released
lock                                            as above with ``-GLOCK_CYCLES=1``
a chosen MASH seed                              ``-GSEED_RESET=s`` (with N_INT_RESET and N_FRAC_RESET)
=============================================== ==========================================================

Because vlnggen names the library after the first ``.v`` file, copy ``rtl/cosim/ctrl_cosim.sv`` to ``NAME.v``, rename the module to ``NAME`` and build it in your own folder::

    ngspice -- vlnggen --default-language 1800-2017 -Wno-fatal --top-module NAME \
        -GMANUAL_RESET=1 -GBAND_RESET=3 -GLOCK_CYCLES=1 -GSEED_RESET=262144 NAME.v /abs/rtl/*.sv

The modulator loads SEED while it is off and starts a few fb_clk cycles after the loop closes. From its first enabled edge, P follows ``sequence(n_int, n_frac, seed)`` in ``benches/logic/mash_model.py``, a bit-true model of ``mash111``. This was checked in ngspice with the build above: the state reached LOCKED within 100 ns of the deck and P followed the model for all 91 simulated cycles after the modulator started.

``rtl/cosim/mash_cosim.sv`` and ``rtl/cosim/ctrl_cosim.sv`` give the bit order of their vectors in a table at the top of each file. The first node of each bracket list is the highest bit. The ctrl_cosim output vector has 21 bits with ``boost_en`` on top (bit 20), and every other bit keeps its place, so a deck lists 21 output nodes. ngspice does not check the count, and a deck that lists the 20 nodes of the previous wrapper reads every bit one place off. The ngspice Verilator shim sets input bits with a 32-bit integer shift, so an input vector must stay within 31 bits. For this reason mash_cosim carries only the top 11 bits of the fraction and the seed, and it sets the fraction LSB so that all three stages stay busy (a fraction with nine zero LSBs gives a short, repetitive sequence). Outputs of d_cosim read 0 until the first input event, so give the clock an edge before you rely on them.

``tests/test_logic_cosim.py`` runs both wrappers in ngspice. The mash_cosim check compares 199 cycles of P with the bit-true model, and the ctrl_cosim check follows the reset values, ``boost_en``, the bypass, the rail wait and the first ladder steps. Code 15 holds until 530 ns in that deck, where it would fall at 274 ns without the wait.

``benches/logic.py`` runs the cocotb cases of ``benches/logic/cases.py`` in Icarus around a behavioural loop (``benches/logic/analog_model.py``), then the reset test ``benches/logic/reset_tb.sv``. It prints ``failures`` (cases that failed, did not run or were skipped) and ``unknown_outputs`` (output bits that were x or z at any sample from reset assertion to 400 cycles after release, with fb_clk stopped during reset). It also prints the cycles of each step that cold_start_cycles measured beside the count of ``model/control.py``. You can name cases on the command line to run only those.

The behavioural loop takes its eight bands from the ``vco`` bench's presets at tt (``tests/cases/vco_presets_tt.txt``, 3.111 to 3.386 GHz at the preset vtune, 35.4 to 44.2 MHz apart), each 3.6% wide over 0.30 to 0.85 V. The search's half step and acceptance follow that spacing, so a plan of wider steps leaves targets between bands that the search rightly fails. The pump (30 uA) charges C2 (3 pF) and shares through R1 (18 kOhm) with C1 (90 pF) once per reference cycle. The PFD saturates and slips whole cycles, and the lock sampler flags errors beyond 2 ns. The gate bias follows the ladder at once while ``vgate_bypass`` is high and with a 1.6 us time constant while it is low. The oscillator starts 100 cycles after the gate reaches code 10, stops at once below a hold code of the band, and gives amp_ok 8 cycles after the gate reaches an amplitude code of the band. amp_ok falls 4 cycles after the gate leaves the amplitude code, and at once when the oscillator stops.

cold_start_cycles runs on a model without analog delay instead (``StepAmplitude``). Its amp_ok answers within the cycle from the ladder and the sequencer's rail flag, falls in the last cycle of the dwell at the failing code and comes back in the first cycle that shows the start-up code with the rail up. Every cycle the case measures is then the logic's own, and each step must equal the count of ``model/control.py``. The feedback clock's first edge comes a set delay after the reference edge at which the tank starts, and band_search_tt_presets sweeps that delay over 12 steps of a feedback period to set the counter's phase.

walk_drop_phase also runs without analog delay (``DropAmplitude``). amp_ok falls a set number of cycles after the ladder first reaches a code, once, and comes back at the start-up code with the rail up. The case compares the failing code in STATUS with what ``control.walk_failing_code`` reads from the same trace, amp_ok before each edge and the code after it, for drops on both sides of a step, where the two synchronizer flops decide between the dwell's code and the next one. The ``vco_startup`` bench reads the failing code of its stepped transistor walk through that function.

The cases named slow_fade_walk_ss, slow_fade_walk_tt, recheck_raise_searches_again, recheck_raises_to_ceiling, slow_core_cold_start and boost_wait_after_recheck_drop run on a core model with transistor timing instead (``CoreAmplitude``). While the filter is bypassed its gate follows the ladder with the time constant that settles a one-code step within 10% in 80 ns, the slow end of the 40 to 80 ns above. A running tank holds while the gate stays a tenth of a code above its band's failing code. Below that its amplitude decays, so that amp_ok falls 95 ns later. A failing code therefore drops amp_ok 175 ns after its step, the slowest settling and the slowest fade added together. The tank restarts as in the simpler model, amp_ok rises after 8 cycles above 0.8 V, and the VCO can move by ``CODE_STEP_HZ`` (-30 MHz) a code when a case sets it.

The walk cases take their core from ``HOLD_RUNS`` in ``benches/logic/analog_model.py``, one row a corner with the failing code and the class-C amplitude of each band. The rows are meant to hold what the transistor hold runs of the ``vco_startup`` bench give. Every value in them is still a placeholder, so the walk_tt, walk_ss, walk_ff and slow_fade_walk results below say that the logic follows its rule on such a core, not that a real part locks. When you replace a row, keep -1 for a band that holds at every code down to the floor.

============================= ==================================================================== ======
Case                          Checks                                                               Result
============================= ==================================================================== ======
cold_start                    lock within 20 us (15.13 us) on band 2, the search's only band,      passed
                              walk drop at code 4, class-C code 7, 50 ppm (-0.4 ppm)
cold_start_cycles             amp_ok without delay: startup 38, walk 399 at a drop at code 4,      passed
                              search 857 and recheck 28 cycles, and walks of 476, 527 and 115
                              cycles with the floor holding and drops at 0 and 13, each equal to
                              ``model/control.py``
walk_drop_phase               amp_ok falls 1, 26, 27, 28 and 29 cycles after the ladder reaches    passed
                              code 5: STATUS reads failing code 5, 5, 4, 4 and 4, each equal to
                              ``control.walk_failing_code`` on the pin's samples and the codes
band_fail_above               N = 14.5 ends in BAND_FAIL and stays preset                          passed
band_fail_below               N = 11.8 ends in BAND_FAIL and stays preset                          passed
band_search_tt_presets        tt presets, counter phase swept over 12 steps: band 5 at N = 12.8    passed
                              (17.8 MHz below, never band 3) and band 1 at N = 13.44 in every
                              phase, BAND_FAIL 3% below band 7 and 3% above band 0, each one of
                              ``control.search_outcomes``; a band within 28.1 MHz (half the 35.4
                              MHz spacing plus a count)
band_boundaries               one count either side of each of the 7 band decisions                passed
offset_plus_1000ppm           no lock in 40 us with the VCO held 1000 ppm fast                     passed
offset_minus_1000ppm          no lock in 40 us with the VCO held 1000 ppm slow                     passed
loss_of_lock                  VCO pulled 0.5% after lock, lock drops within 300 cycles (56)        passed
walk_tt                       tt row, walk drop at code 5 on band 7: code 8 on band 5 at N = 12.8  passed
                              and band 1 at 13.44, lock in 15.82 and 15.51 us
walk_ss                       ss row, walk drop at code 8: code 11, lock in 14.88 and 14.47 us     passed
walk_ff                       ff row, walk drop at code 1: code 4, no drop in the search, lock in  passed
                              16.84 and 16.54 us
walk_floor                    every code holds: straight from the floor to code 2, no return, no   passed
                              failing code in STATUS; then a stop in lock: the rerun holds at the
                              floor and relocks at code 3 in 16.39 us, STATUS lowest code 3
walk_raised_floor             floor 3: failing at 2 ends at code 5 (straight from the floor),      passed
                              failing at 3 drops there and ends at 6, failing at 1 ends at 5
amp_lost_in_lock              oscillator stops in LOCKED at code 7: START with the rail on and     passed
                              code 7 held, whole sequence reruns, relock at code 11 in 15.23 us,
                              STATUS lowest code 8
amp_lost_in_acquisition       the same from ACQUIRE, lock at code 11 in 15.23 us                   passed
amp_lost_at_startup_code      class-C code bounded at 15, a stop in lock ends in NO_START,         passed
                              bypassed
amp_drop_after_search         amp_ok falls 400 cycles late on band 5 at code 6, lost in ACQUIRE:   passed
                              one rerun, lock on band 5 at code 7 in 29.21 us (limit 40 us)
amp_drop_in_search            band 7 weakens once the walk is over, drop there in the check        passed
                              count at code 7: search reruns, lock at code 8 in 21.23 us
amp_drop_in_recheck           drop on band 7 in the recheck at code 6: one raise, the search       passed
                              reruns without a second walk, lock at code 7 in 24.11 us
classc_stop                   walk drop at code 6, restart at 15, lock at code 9                   passed
no_start                      oscillator never starts, NO_START with the loop preset               passed
preset_waits_for_ratio        preset falls with the closed ratio at the divider after a cold       passed
                              start, a restart and two manual closes
slow_fade_walk_ss             slow core from the ss row, a walk in each of the 8 bands: STATUS     passed
                              reads the true failing code (5 to 8) and class-C code every time,
                              the drop came 25 cycles after the step to the failing code
slow_fade_walk_tt             the same from the tt row (failing codes 3 to 5)                      passed
recheck_raise_searches_again  drop in the recheck at code 7 on band 6: states IDLE, START, WALK,   passed
                              START, DESCEND, SEARCH, RECHECK, START, DESCEND, SEARCH, RECHECK,
                              ACQUIRE, LOCKED; the search at code 8 picks band 5, lock at code 8
                              in 23.10 us, STATUS one raise
recheck_raises_to_ceiling     every recheck drops: rechecks at codes 11 to 15, five searches,      passed
                              then NO_START, preset and bypassed, STATUS four raises and ceiling
                              set
slow_core_cold_start          slow core failing at the floor, the longest walk: lock within 20 us  passed
                              (16.52 us) at code 3; walk, return and descent in 532 cycles
                              against the logic's 527 and the core's 108-cycle restart
boost_off_in_loop             boost_en high from reset, falls as code 7 is set, low in all 885     passed
                              cycles of the search and recheck and all 769 of acquisition and
                              lock, and stays low into manual mode
no_rail_wait_after_walk_drop  START after reset waits 97 cycles with boost_en high; after the      passed
                              walk drop at code 4 the ladder is at code 15 in the first START
                              cycle, amp_ok is back 8 cycles later and START ends after 11
boost_wait_after_recheck_drop no wait at the walk drop; drop in the recheck at code 7: boost_en    passed
                              rises at the drop, code 7 held 32 cycles, then code 15 and a lock
                              at code 8 in 22.96 us
boost_wait_after_loss_in_lock oscillator stops in lock at code 7: boost_en rises, code 7 held 32   passed
                              cycles, then the rerun with no wait at its walk drop, relock at
                              code 11 in 15.23 us
reset_in_walk                 reset for 10 cycles at code 10 of the walk with the oscillator       passed
                              running: boost_en high and code 15 in reset, START holds 33 cycles
                              though amp_ok is high, then a walk from 15 with 28 cycles at each
                              code down to 5, a drop at 4 with no wait and a lock at code 7 in
                              14.75 us
============================= ==================================================================== ======

Each walk case also checks the STATUS readback of the failing code and the class-C code, that the ladder went back to the start-up code after a drop, and that ``vgate_bypass`` and ``boost_en`` were high in exactly their start-up states on every cycle. The boost cases check every entry into START with ``boost_en`` high throughout. After a drop with ``boost_en`` low, the dropped code is held for exactly ``BOOST_CYCLES`` before the start-up code and amp_ok is taken no earlier than ``BOOST_CYCLES`` + 1 cycles in. After a drop with ``boost_en`` still high, the start-up code comes in the first START cycle and START ends exactly 3 cycles after amp_ok is back. After reset or a restart the ladder is already at the start-up code. The lock times count from reset or from the restart write, so they include the model's 100-cycle start.

These results are from the behavioural model, not from circuit simulation, in the ``signoff sim signoff/jiafrac.toml logic`` run of this version (34 cases, about 40 s). The amp_drop_in_recheck case relies on the search timing (about 215 cycles on band 7 before the recheck) and checks that the drop was met in RECHECK, so a change of that timing shows up as a miss. In recheck_raise_searches_again the case makes the chosen band fail at the ladder code as the recheck starts, which stands in for a band that is weak at that code. The target lies 1.2 counts on one side of the decision between bands 5 and 6 at code 7, and one code higher moves it about 1.7 counts past that decision, so a search that was not rerun would lock on the wrong band. Because the walk now runs on band 7, a weakness of band 7 that is present from the start is found by the walk itself, so amp_drop_in_search weakens band 7 only once the search has started. With the planted fault ``tests/faults/sequencer_backs_up_one_code.patch`` applied to a copy, which backs the ladder up one code after a drop instead of returning to the start-up code, 30 of the 34 cases fail (``benches/logic.py`` on a patched copy). On scratch copies, a return that always waits for the rail fails 6 cases (among them cold_start_cycles and no_rail_wait_after_walk_drop), and a floor that holds kept as the class-C code fails 3 (cold_start_cycles, walk_floor and walk_raised_floor).

The dwell was checked against the slow core by building the bench with other values of ``DWELL_CYCLES`` (scratch runs of slow_fade_walk_ss, slow_fade_walk_tt and slow_core_cold_start). With 16 and with 24 cycles all three fail, and every band records its failing code one low. With 25 cycles they pass, so the product's 28 cycles leave 3 cycles.

The recheck only catches a weak band if amp_ok falls within its dwell. A detector that falls later, or a band that is weak only at the chosen code, loses amp_ok once the loop is closed. The rerun then keeps its class-C code above the lost code, so each such loss costs one more sequence (amp_drop_after_search locks 29.21 us after reset, against 15.13 us for cold_start) and raises the code by at least one. A part can therefore rerun at most as many times as there are codes between the class-C code and the start-up code before it locks or stops in NO_START. A part whose failing code has drifted up still gets the walk's failing code plus the margin when that is higher, as in amp_lost_in_lock.

The design failures met so far are described below, each with its cause and fix.

The first modulator wrapper carried the full fraction and seed in a 49-bit input vector, and P stayed at 0 in ngspice. The Verilator shim in ngspice sets input bits with ``1 << n`` on a 32-bit integer, so bits above 31 land on the wrong port bits. The vector now has 31 bits and carries the top 11 bits of the fraction and the seed.

A comment line in the wrapper that began with the word Verilator was read by Verilator as an unknown pragma, and the build stopped. The comment was reworded.

The first Makefile rule for the co-simulation libraries did not build. ngspice took ``--default-language`` and ``-Wno-fatal`` as its own options because they did not follow ``--``, and with every file of rtl/ on the command line Verilator found ``jiafrac_ctrl`` as a second top module and merged its ports into the wrapper. The rule now passes the options after ``--`` and leaves the wrappers out of the file list.

The first band search started only from idle on a start pulse, so a search aborted by an amp_ok drop would have left the counter in the middle of a window and could have handed a stale count or a stale done to the next search. The search now runs only while the sequencer is in SEARCH, starts from its first trial every time, and waits for the counter to be idle before each count.

The first modulator split each accumulator into two 10-bit halves. In the stock OpenROAD flow, run on that version, the global-route timing at the slow corner left 0.00 ns of slack on the 4.4 ns fb_clk path through the upper 10-bit adder. The accumulators are now cut into four 5-bit segments, each one cycle behind the segment below it, and the sum of the carries is registered before the ratio adder. P now follows the carries of an unsplit accumulator four cycles later, and the noise transfer is unchanged. A synthesis of mash111 alone with the slow Liberty, timed in OpenSTA without wires, now gives 1.8 ns for its longest register-to-register path.

The seed and the modulator enable arrive in the same handshaked word, so the modulator would have loaded the previous seed on the edge where it was enabled. The enable is now delayed by one fb_clk cycle after the word lands.

The first ladder register reset to code 0, which would have put the lowest gate bias on the VCO during reset. The ladder output now shows the start-up code whenever the sequencer is in IDLE, which includes reset.

In the first behavioural loop the proportional pump current went straight into vtune, and the MASH noise gave a cycle-to-cycle frequency ripple of about 3000 ppm. C2 and the charge sharing through R1 were added. The 50 ppm check then read about -100 ppm in lock, because it averaged the model frequency over reference cycles while each feedback period uses the frequency at its start. The check now counts VCO cycles between fb_clk edges.

The first version of the walk left ``vgate_bypass`` low for one cycle after a restart write, because IDLE set it only on its way out. The walk_tt case found it on its second target. The restart now raises the bypass in the same cycle as it enters IDLE.

The first version of the rerun after a loss of amp_ok in the loop walked again without any memory of the lost code. With a detector that fell 400 cycles after the chosen band was reached (amp_drop_after_search), the walk found the same failing code, the recheck passed, and the loop lost amp_ok again, for ever. The case was taken out instead of the design being fixed, which hid the fault. The rerun now keeps its class-C code at least one above the lost code, and the case is back in.

The first walk cases expected the default core to drop at code 3, its hold code minus one. amp_ok in fact drops at code 4, where the oscillator still runs but below its amplitude code, so the sequencer's failing code of 4 and class-C code of 7 were right and the expectations were changed.

The walk recorded the failing code one low (the design review, third round, R28). Its dwell of 16 cycles (128 ns) was shorter than a one-code step's settling and a failing tank's fade, so amp_ok dropped in the next dwell. Making every dwell long enough put the worst cold start over 20 µs (R32). The walk now dwells 28 cycles only on its way down and in the recheck, and the descent after the return steps at 4 cycles a code. The slow_fade_walk cases check the recorded code on a core with the transistor timing.

A drop in the recheck raised the code and repeated only the recheck (R33). One code moves the VCO by about half a search step, so the band chosen at the lower code could lock far from its preset, with little room for drift. Every return now searches the band again, and the amp_drop_in_recheck case, which had checked that the band was kept, now checks that the search reruns.

A floor that holds became the class-C code with no margin (R44). With the floor raised to 3, a part failing at 3 got code 6 but a stronger part failing at 2 held down to the floor and got code 3, a margin of one. A floor that holds now counts as a failing code one below it, and walk_raised_floor checks both parts.

After the walk's drop the ladder held the failing code for a 32-cycle rail wait, though the rail had been on since reset (R45). That cost 256 ns in every walk that dropped and let the tank fade to noise at a code that cannot sustain it. A return with ``boost_en`` still high now goes to the start-up code at once, and no_rail_wait_after_walk_drop checks it.

The search's half step of 51 sixteenths was wider than half the built band spacing, so at tt and N = 12.8 it returned band 3, 35.7 MHz from the target, in some counter phases (R43). A scratch run of band_search_tt_presets on presets made from R43's figures and the old half step and acceptance returned band 3 in 4 of the 12 phases. With a half step of 27 and an acceptance of 76, taken from the spacing of those presets, the same run returned band 4 in every phase.

With the new half step and acceptance, the old behavioural plan of bands 2% apart left N = 13.44 between bands 2 and 3, and walk_ss and walk_ff ended in BAND_FAIL in some counter phases. The search was right, because no band of that plan lay within the acceptance. The behavioural loop now runs on the ``vco`` bench's tt presets, and the cases check the band against ``control.search_outcomes`` instead of the nearest band.
