=================
jiafrac datasheet
=================

jiafrac is a charge-pump fractional-N synthesizer for IHP SG13G2 at 1.2 V ±5% and -40 to 125 °C. Its VCO runs at 3.20 to 3.36 GHz and its output clock at half that rate, 1.60 to 1.68 GHz, locked to a 125 MHz reference with N = 12.8 to 13.44 (2N from the VCO to the PFD). This version exists as schematics of every analog block and as synthesizable logic. No block is drawn yet. The performance table, with the run behind each figure, is in the README, and the open items are in ``signoff/pending``.

Operation
=========

After reset the logic holds the VCO in band 7, the band of lowest frequency and lowest tank resistance, with the gate bias at the start-up code 15, which is above threshold. It bypasses the filter on vgate and presets the loop filter to about 0.57 V. Code 15 takes its start level from the pumped rail of ``gate_boost``, which the logic's ``boost_en`` output turns on from reset, and the logic waits 32 reference cycles (256 ns) for the rail before it takes amp_ok. When the amplitude detector reports amp_ok, the ladder steps down one code every 28 reference cycles, which covers a code step's settling and the fade of a failing tank. The first code at which amp_ok drops is the part's failing code. The rail is still on, so the ladder returns to the start-up code at once, waits for amp_ok and steps down at 4 reference cycles a code to the failing code plus a margin (register, 3 codes), which is the part's own class-C code. A part that holds amp_ok down to the floor register counts as failing one code below the floor, so its class-C code is the floor minus one plus the margin. The walk runs on band 7 so that this code holds on every band the search can choose, and it holds through the search's changes of band as well, because each bank's inner nodes are back above vss within about 10 ns of a change and at their bias within about 20 ns (scratch runs on the schematic; VCO notes, section Band changes under a running tank). ``boost_en`` then falls and the filter on vgate is engaged. The band search counts fb_clk with the divider at ratio 8 over 192 reference cycles and picks the band nearest the target in three comparisons. A fourth count of that band fails the search if it lies more than 71 sixteenths of a count from the target. The amplitude is then checked once more on that band for 28 cycles, and the loop is closed with the MASH 1-1-1 running. The pump stays disabled and the filter on its preset until the modulator's ratio N has reached the divider, which is 6 reference cycles after the loop closes in the logic bench. The pump is then enabled and preset released in the same cycle, and opening the loop reverses both at once. Lock is reported after 512 reference cycles, counted from that release, in which the lock sampler flagged no phase error outside its window.

``boost_en`` stays low in the band search, the recheck, acquisition and lock. If amp_ok drops after the class-C code is set, in the search or the recheck, ``boost_en`` rises again, the ladder holds the dropped code for the 32-cycle rail wait, returns to the start-up code, comes down to one code above the code that dropped, and the band search runs again, because one code moves the frequency by 25 to 35 MHz, about one band step. A drop at the start-up code itself ends in NO_START with the ceiling flag set. A loss of amp_ok in acquisition or in lock reruns the whole sequence, walk included, with the same rail wait before the return, and the class-C code of the rerun is at least one code above the code that lost amp_ok, so a part that has drifted since its calibration gets a new code and a weak band cannot make the sequence loop.

Top-level ports
===============

============ ========= =====================================================
Port         Direction Function
============ ========= =====================================================
ref_clk      in        125 MHz reference, CMOS level
clk_out      out       1.60 to 1.68 GHz output clock, CMOS, into 100 fF
vdd, vss     supply    1.2 V ±5%
psel ...     APB3      register bus on ref_clk (in the logic, ``jiafrac_ctrl``)
============ ========= =====================================================

The analog top level (``spice/jiafrac_top.spice``) also brings out fb_clk, amp_ok, early and late to the logic, and takes band[2:0], ladder[3:0], vgate_bypass, preset, pump_en, boost_en and P[4:0] from it through kit buffer cells. ``gate_boost`` is clocked by the buffered reference and feeds ``vboost`` to ``gate_bias``.

Registers
=========

The register block is an APB3 slave on ref_clk with word addresses. Every reset value is also a parameter of ``jiafrac_ctrl``. ``boost_en`` is a port of ``jiafrac_ctrl``, not a register bit, and its 32-cycle rail wait is the parameter ``BOOST_CYCLES``. The margin resets to 3 codes, the worst corner of the drift bench: a part calibrated at one end of temperature and supply needs 3 codes above its failing code to hold at the other end at tt and ff, and 2 at ss (``signoff sim`` of ``vco_drift``, schematic). The band search compares each count, in sixteenths of a count, with the target plus the parameter ``SEARCH_HALF_STEP`` (24, half the narrowest band step at the preset, 32.5 MHz at ff) and accepts the chosen band within ``SEARCH_ACCEPT`` (71, 0.45 of band 7's span of 103.9 MHz at ff). One count is 10.4 MHz at the VCO. If you change the core, take both from the ``vco`` bench's figures band_step_min_mhz and walk_band_span_mhz, which the own rows search_half_step and search_accept hold to them.

====== ======== ======= ======= ==========================================================
Offset Name     Bits    Reset   Function
====== ======== ======= ======= ==========================================================
0x00   CONTROL  0       1       run (0 holds the sequencer in IDLE)
0x00   CONTROL  1       0       manual: skip calibration, use BAND and the class-C code
0x00   CONTROL  2       0       LSB dither of the modulator
0x00   CONTROL  3       0       restart (write 1, reads 0)
0x04   DIVIDER  24:20   13      integer part of N
0x04   DIVIDER  19:0    209715  fraction of N in units of 2^-20
0x08   SEED     19:0    0       first accumulator value loaded while the modulator is off
0x0C   LADDER   3:0     15      start-up code (fed from the pumped rail)
0x0C   LADDER   7:4     6       class-C code in manual mode
0x0C   LADDER   11:8    0       floor of the walk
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
0x18   STATUS   27      RO      ceiling: the class-C code reached the start-up code
0x18   STATUS   31:28   RO      raises of the class-C code since the last walk
0x1C   COUNT    11:0    RO      last fb_clk count of the band search
====== ======== ======= ======= ==========================================================

Blocks
======

================ ==================================================================================
Cell             First cut
================ ==================================================================================
vco_core         class-C, tail-less cross-coupled sg13_hv_nmos pair (60/0.6 µm) with 1.5 pF cap_cmim DC blocks and 10 kΩ rhigh gate feeds, three staggered sections of rfmode=1 MOS varactors each AC-coupled through cmim and biased from a tap string, 3-bit bank of 22 fF cmim units with two switches in series per side, whose off nodes an NMOS switch holds at 0.33 vdd, 1 pF local cmim on vtune (C3 of the loop)
coil             pi model, 8.0 nH differential, Q = 11 at 3.28 GHz, 80 fF to substrate each side, centre tap to vdd
gate_bias        16-code rhigh ladder, every tap referred to a thick-oxide replica at the reference current from bias (codes 0 to 14, 0.45 to 0.98 V at tt, 31 to 43 mV a code over the corners), a temperature offset of about 1.2 mV/K on every tap through a buffered centre tap, code 15 at a start level from the pumped rail, unity-gain buffer, about 40 MΩ and 2 pF filter on vgate that vgate_bypass bypasses during start-up and the walk, 3.4 to 10.5 µA (ladder check, schematic)
div2, cml2cmos   CML master-slave divide-by-2 with rppd loads and clock inputs AC-coupled from the tank through cmim and biased at 0.65 vdd, and two CML-to-CMOS buffers
bias             constant-gm beta multiplier, three 50 µA outputs and a 2 µA output for gate_bias
div23, mmd       TSPC 2/3 cells with range extension, ratios 8 to 31, P registered inside the MMD
pfd              two sg13g2_dfrbp_1 with a NAND reset
cp, cp_ref       current-steering pump, Icp about 29 µA at tt with a 20% offset sink, V/R reference matched to R1; en low steers every source to the dump node
loop_filter      R1 18 kΩ, C1 90 pF, C2 3 pF, R3 3 kΩ (C3, 1 pF, is the local cmim inside vco_core), preset switch to 0.48 vdd
lock_sampler     kit cells, window about -0.08 to +3.5 ns of fb lag around the 1.7 ns static error
peak_det         source-follower rectifier behind a cmim divider (0.38 of the swing) with a replica reference, threshold about 0.8 V differential peak
comparator       StrongARM latch with a set-reset latch, clocked by ref_clk
================ ==================================================================================

Changes from the published oscillator
=====================================

The VCO follows the tail-less class-C cross-coupled NMOS oscillator of "Design of class-C cross-coupled LC oscillators by a large-signal S-parameter open-loop approach" (section IV), which runs at 5 GHz from 350 mV in a 130 nm process. These are the changes, and why they were made.

================================ ==================================================================================
Change                           Reason
================================ ==================================================================================
1.2 V supply on the centre tap   the IP runs from the 1.2 V core supply, so the tank swings around 1.2 V and its amplitude is no longer bounded near a few hundred millivolts
Thick-oxide pair, 60/0.6 µm      the first core's thin-oxide pair saw 2.6 to 3.4 V gate-drain against the kit's 1.65 V, while sg13_hv_nmos holds 3.3 V at a length of 0.6 µm
8.0 nH coil at Q = 11            the class-C amplitude of a thick-oxide pair is about 1.6 to 2.3 V differential peak, so the core power is set by the tank resistance, about 1.1 to 1.3 kΩ with this coil against 0.5 to 0.8 kΩ with the first 2.9 nH coil
Gate bias by an rhigh ladder     the pair's gates take a ladder code through cap_cmim DC blocks and rhigh feeds, referred to a thick-oxide replica at a reference current with an offset that rises about 1.2 mV/K, with a filter on vgate that is engaged once the code is set
Pumped start level               the seed design starts its pair from a gate bias above its supply, so code 15 takes vgate to 1.2 to 1.36 V from a rail pumped to about 2 V (``gate_boost``) through thick-oxide switches, and the rail stops once the class-C code is set
Calibrated class-C code          a fixed code either fails to sustain at ss or runs on to a larger swing and power at ff, so each part walks its ladder down to the first amp_ok drop and holds that code plus a margin
sg13_lv_nmos varactors           the kit's own varactor stops a transient above 50 °C, so rfmode=1 MOS cells in three sections are AC-coupled through cmim and biased at staggered levels, which keeps them within 1.65 V and flattens Kvco
3-bit cap_cmim bank              eight bands cover 3.20 to 3.36 GHz over the process, supply and temperature corners, with two switches in series a side so that no off switch sees more than 1.65 V
================================ ==================================================================================

The figures of the changed core, with the run behind each, are in the README's results table and in the design notes (second core).

Device stress
=============

``signoff`` does not check voltages across devices, so the ``vco`` bench prints the largest voltage across every terminal pair that the kit's model cards limit, for every MOS device in the core, the divider and the detector, at the start-up code and at the class-C code, over the sweep. These are the project's own rows stress_thin (every pair of a thin-oxide device, a varactor's gate-bulk included, at most 1.6 V) and stress_thick (gate-source, gate-drain, drain-source and gate-bulk of a thick-oxide device, at most 3.0 V). The thick-oxide drain-bulk and source-bulk voltages are printed beside them and not held, because the cards' 1.6 V for them cannot be met by their own 3.0 V drain-source with the bulk at ground. At ff, where the start-up swing is largest, the .ci/run on f64eefb read 1.578 V thin (a varactor's gate-bulk at the start-up code, with the section bias at 0.925, 0.66 and 0.59 of vdd and the bank bias at 0.33 of vdd) and 2.833 V thick on the schematic (2.835 V on 8ddc352, at the fourth version's codes); the README gives the figures at every corner. Inside ``gate_bias`` no thin-oxide device sees more than vdd across any pair at codes 14 and 15 with the rail at 2.0 and 2.5 V (``benches/checks/ladder.py``).
