Control logic
=============

The control logic (``jiafrac_ctrl``) runs the start-up sequence, the band search, the lock detector and the register block on ref_clk. The MASH 1-1-1 modulator (``mash111``) and the frequency counter run on fb_clk. Each 20-bit accumulator of the modulator is cut into four 5-bit segments that are pipelined by their carries, so no accumulator adder is wider than 5 bits. The quasi-static modulator settings cross to fb_clk in one handshaked word, the counter gate crosses as a single synchronized bit, and the count is read back only after the fb_clk side has acknowledged that the gate is closed. amp_ok, early and late pass through two-flop synchronizers.

After reset the sequencer holds band 4 and the start-up ladder code with the loop filter preset. It waits for amp_ok, then steps the ladder down one code every 16 cycles to the class-C code. The band search counts fb_clk with the divider at ratio 8 over 192 reference cycles for each of three binary decisions and a fourth check count. The chosen band gets a 16-cycle amp_ok recheck before the loop is closed. Lock is declared after 512 cycles without an early or late flag and dropped when 4 of the last 16 cycles are flagged.

If amp_ok drops at any point of the automatic sequence, the ladder goes back to the start-up code. When amp_ok returns, the ladder steps down again but stops one code above the code that failed. A drop before the band is chosen restarts the search on band 4, and a later drop keeps the chosen band and repeats the recheck. If the failing code is the start-up code itself, or amp_ok does not come back within 1024 cycles, the sequencer stops in NO_START.

The sequencer state can be read from the ``state`` port and from STATUS.

===== =========== =====================================================
Code  State       Meaning
===== =========== =====================================================
0     IDLE        reset, run cleared or restart written
1     START       start-up code, waiting for amp_ok
2     STEP        stepping the ladder toward the floor code
3     SEARCH      band search, filter preset, modulator off, ratio 8
4     RECHECK     amp_ok check on the chosen band
5     ACQUIRE     loop closed, modulator on, waiting for lock
6     LOCKED      lock flag set
7     BAND_FAIL   the chosen band lies more than 0.45 W from the target
8     NO_START    no amplitude at the start-up code
===== =========== =====================================================

The register block is an APB3 slave on ref_clk with word addresses. PREADY is always high, and a write to STATUS or COUNT returns PSLVERR.

====== ======== ======= ======= ==========================================================
Offset Name     Bits    Reset   Function
====== ======== ======= ======= ==========================================================
0x00   CONTROL  0       1       run (0 holds the sequencer in IDLE)
0x00   CONTROL  1       0       manual: skip calibration, use BAND and the class-C code
0x00   CONTROL  2       0       LSB dither of the modulator
0x00   CONTROL  3       0       restart (write 1, reads 0)
0x04   DIVIDER  24:20   13      integer part of N
0x04   DIVIDER  19:0    209715  fraction of N in units of 2^-20
0x08   SEED     19:0    0       first-stage accumulator value loaded while the modulator is off
0x0C   LADDER   3:0     14      start-up code
0x0C   LADDER   7:4     6       class-C code
0x10   BAND     2:0     4       band for the ladder walk, or the band in manual mode
0x14   PUMP     1:0     1       value on the pump_scale port
0x18   STATUS   3:0     RO      state
0x18   STATUS   4       RO      lock
0x18   STATUS   5       RO      amp_ok (synchronized)
0x18   STATUS   8:6     RO      band in use
0x18   STATUS   12:9    RO      ladder code in use
0x18   STATUS   16:13   RO      floor code of the ladder walk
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
STARTUP_CODE_RESET   14      LADDER start-up code
CLASSC_CODE_RESET    6       LADDER class-C code
BAND_RESET           4       BAND
PUMP_SCALE_RESET     1       PUMP
LOCK_CYCLES          512     clean cycles before lock (must exceed 500, the clean run of a 1000 ppm error)
LOSS_WINDOW          16      cycles in the loss-of-lock window
LOSS_ERRORS          4       flagged cycles in the window that drop lock
SEARCH_HALF_STEP     51      half a band step in sixteenths of a count (1% of 24 N at N = 13.2)
SEARCH_ACCEPT        82      acceptance limit of the check count in sixteenths of a count (0.45 x 3.6% of 24 N)
DWELL_CYCLES         16      reference cycles at each ladder code and in the recheck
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

``rtl/cosim/mash_cosim.sv`` and ``rtl/cosim/ctrl_cosim.sv`` give the bit order of their vectors in a table at the top of each file. The first node of each bracket list is the highest bit. The ngspice Verilator shim sets input bits with a 32-bit integer shift, so an input vector must stay within 31 bits. For this reason mash_cosim carries only the top 11 bits of the fraction and the seed, and it sets the fraction LSB so that all three stages stay busy (a fraction with nine zero LSBs gives a short, repetitive sequence). Outputs of d_cosim read 0 until the first input event, so give the clock an edge before you rely on them.

``tests/test_logic_cosim.py`` runs both wrappers in ngspice. The mash_cosim check compares 199 cycles of P with the bit-true model, and the ctrl_cosim check follows the reset values and the first ladder steps.

``benches/logic.py`` runs the cocotb cases of ``benches/logic/cases.py`` in Icarus around a behavioural loop (``benches/logic/analog_model.py``), then the reset test ``benches/logic/reset_tb.sv``. It prints ``failures`` (cases that failed, did not run or were skipped) and ``unknown_outputs`` (output bits that were x or z at any sample from reset assertion to 400 cycles after release, with fb_clk stopped during reset). You can name cases on the command line to run only those.

The behavioural loop has eight bands 2% apart, 3.6% wide over 0.30 to 0.85 V around 3.0 to 3.58 GHz. The pump (30 uA) charges C2 (3 pF) and shares through R1 (18 kOhm) with C1 (90 pF) once per reference cycle. The PFD saturates and slips whole cycles, and the lock sampler flags errors beyond 2 ns. The oscillator starts at code 8 or above, stops below a hold code, and gives amp_ok at or above an amplitude code of the band.

===================== ==================================================================== ========
Case                  Checks                                                               Result
===================== ==================================================================== ========
cold_start            lock within 20 us (13.8 us), nearest band, class-C code, 50 ppm       passed
band_fail_above       N = 14.5 ends in BAND_FAIL and stays preset                          passed
band_fail_below       N = 11.8 ends in BAND_FAIL and stays preset                          passed
band_boundaries       one count either side of each of the 7 band decisions                passed
offset_plus_1000ppm   no lock in 40 us with the VCO held 1000 ppm fast                     passed
offset_minus_1000ppm  no lock in 40 us with the VCO held 1000 ppm slow                     passed
loss_of_lock          VCO pulled 0.5% after lock, lock drops within 300 cycles (54)        passed
amp_drop_after_search amp_ok falls slowly on band 5 in ACQUIRE, relock at code 5           passed
amp_drop_in_search    amp_ok falls on band 7 in the check count, relock at code 5          passed
amp_drop_in_recheck   amp_ok falls on band 7 during the recheck, relock at code 5          passed
classc_stop           oscillator stops at code 4, restarts at 14, locks at code 5          passed
no_start              oscillator never starts, NO_START with the loop preset               passed
===================== ==================================================================== ========

These results are from the behavioural model, not from circuit simulation. The amp_drop_in_recheck case relies on the search timing (about 215 cycles on band 7 before the recheck) and checks that the drop was met in RECHECK, so a change of that timing shows up as a miss. With the old rule of backing up one code after a drop (tried on a copy of the RTL), amp_drop_after_search, amp_drop_in_search and classc_stop fail.

The design failures met so far are described below, each with its cause and fix.

The first modulator wrapper carried the full fraction and seed in a 49-bit input vector, and P stayed at 0 in ngspice. The Verilator shim in ngspice sets input bits with ``1 << n`` on a 32-bit integer, so bits above 31 land on the wrong port bits. The vector now has 31 bits and carries the top 11 bits of the fraction and the seed.

A comment line in the wrapper that began with the word Verilator was read by Verilator as an unknown pragma, and the build stopped. The comment was reworded.

The Makefile rule for the co-simulation libraries does not build as written. ngspice takes ``--default-language`` and ``-Wno-fatal`` as its own options unless they follow ``--``, and with every file of rtl/ on the command line Verilator finds ``jiafrac_ctrl`` as a second top module and merges its ports into the wrapper. The libraries in build/cosim were built by hand with ``ngspice -- vlnggen ... --top-module NAME`` until the rule is changed.

The first band search started only from idle on a start pulse, so a search aborted by an amp_ok drop would have left the counter in the middle of a window and could have handed a stale count or a stale done to the next search. The search now runs only while the sequencer is in SEARCH, starts from its first trial every time, and waits for the counter to be idle before each count.

The first modulator split each accumulator into two 10-bit halves. In the stock OpenROAD flow, run on that version, the global-route timing at the slow corner left 0.00 ns of slack on the 4.4 ns fb_clk path through the upper 10-bit adder. The accumulators are now cut into four 5-bit segments, each one cycle behind the segment below it, and the sum of the carries is registered before the ratio adder. P now follows the carries of an unsplit accumulator four cycles later, and the noise transfer is unchanged. A synthesis of mash111 alone with the slow Liberty, timed in OpenSTA without wires, now gives 1.8 ns for its longest register-to-register path.

The seed and the modulator enable arrive in the same handshaked word, so the modulator would have loaded the previous seed on the edge where it was enabled. The enable is now delayed by one fb_clk cycle after the word lands.

The first ladder register reset to code 0, which would have put the lowest gate bias on the VCO during reset. The ladder output now shows the start-up code whenever the sequencer is in IDLE, which includes reset.

In the first behavioural loop the proportional pump current went straight into vtune, and the MASH noise gave a cycle-to-cycle frequency ripple of about 3000 ppm. C2 and the charge sharing through R1 were added. The 50 ppm check then read about -100 ppm in lock, because it averaged the model frequency over reference cycles while each feedback period uses the frequency at its start. The check now counts VCO cycles between fb_clk edges.
