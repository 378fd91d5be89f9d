=================
jiafrac datasheet
=================

jiafrac is a charge-pump fractional-N synthesizer for IHP SG13G2 at 1.2 V ±5% and -40 to 125 °C. Its VCO runs at 3.20 to 3.36 GHz and its output clock at half that rate, 1.60 to 1.68 GHz, locked to a 125 MHz reference with N = 12.8 to 13.44 (2N from the VCO to the PFD). This first version exists as schematics of every analog block and as synthesizable logic. No block is drawn yet. The performance table, with the run behind each figure, is in the README, and the open items are in ``signoff/pending``.

Operation
=========

After reset the logic holds the VCO in band 4 with the gate bias at the start-up code (ladder code 14, about 0.76 V), which is above threshold, and presets the loop filter to about 0.57 V. When the amplitude detector reports amp_ok, the ladder steps down one code every 16 reference cycles to the class-C code (code 6, about 0.44 V). The band search then counts fb_clk with the divider at ratio 8 and picks the nearest of the eight bands, the amplitude is checked once more on that band, and the loop is closed with the MASH 1-1-1 running. Lock is reported after 512 reference cycles in which the lock sampler flagged no phase error outside its window. If amp_ok drops at any time, the ladder returns to the start-up code and then steps down only to one code above the code that failed.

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

The analog top level (``spice/jiafrac_top.spice``) also brings out fb_clk, amp_ok, early and late to the logic, and takes band[2:0], ladder[3:0], preset and P[4:0] from it through kit buffer cells.

Registers
=========

The register block is an APB3 slave on ref_clk with word addresses. Every reset value is also a parameter of ``jiafrac_ctrl``.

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
0x0C   LADDER   3:0     14      start-up code
0x0C   LADDER   7:4     6       class-C code
0x10   BAND     2:0     4       band for the ladder walk, or the band in manual mode
0x14   PUMP     1:0     1       value on the pump_scale port (not yet used by the pump)
0x18   STATUS   3:0     RO      state
0x18   STATUS   4       RO      lock
0x18   STATUS   5       RO      amp_ok (synchronized)
0x18   STATUS   8:6     RO      band in use
0x18   STATUS   12:9    RO      ladder code in use
0x18   STATUS   16:13   RO      floor code of the ladder walk
0x1C   COUNT    11:0    RO      last fb_clk count of the band search
====== ======== ======= ======= ==========================================================

Blocks
======

================ ==================================================================================
Cell             First cut
================ ==================================================================================
vco_core         class-C, tail-less cross-coupled sg13_lv_nmos pair (48/0.26 µm) with cap_cmim DC blocks and rhigh gate feeds, two staggered sections of rfmode=1 MOS varactors, 3-bit bank of 70 fF cmim units
coil             pi model, 2.9 nH differential, Q = 11 at 3.28 GHz, 50 fF to substrate each side, centre tap to vdd
gate_bias        16-tap rhigh ladder, 0.20 to 0.80 V in 40 mV steps, 4.6 µA at tt
div2, cml2cmos   CML master-slave divide-by-2 with rppd loads, and two CML-to-CMOS buffers
bias             constant-gm beta multiplier, three 50 µA outputs
div23, mmd       TSPC 2/3 cells with range extension, ratios 8 to 31, P registered inside the MMD
pfd              two sg13g2_dfrbp_1 with a NAND reset
cp, cp_ref       current-steering pump, Icp about 29 µA at tt with a 20% offset sink, V/R reference matched to R1
loop_filter      R1 18 kΩ, C1 90 pF, C2 3 pF, R3 3 kΩ, C3 1 pF, preset switch to 0.48 vdd
lock_sampler     kit cells, window about -0.08 to +3.5 ns of fb lag around the 1.7 ns static error
peak_det         source-follower rectifier with a replica reference, threshold about 0.8 V differential peak
comparator       StrongARM latch with a set-reset latch, clocked by ref_clk
================ ==================================================================================

Device stress
=============

``signoff`` does not check voltages across devices. The ``vco`` bench, run on the schematic by ``signoff sim`` at each corner, measured the pair's peak gate-drain voltage at 3.05 V (tt), 2.57 V (ss) and 3.38 V (ff), and its peak drain voltage at 2.44, 2.01 and 2.76 V. These are far above the rating of the kit's thin-oxide devices, and they follow from the class-C amplitude of 2.2 to 2.7 V differential peak that the first-cut core reaches. The clock pair of div2 sees about 1.47 V gate-source and 1.42 V gate-drain at tt, in a block check of the schematic (``benches/checks``). The amplitude must come down, or the pair must move to thick-oxide devices, before the core is drawn.
