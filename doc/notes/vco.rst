VCO core, gate bias and tuning bench
=====================================

The first transients stopped with "timestep too small" at the vtune node within the first nanosecond. The cause was the kit's NQS model, which rfmode=1 turns on in the varactors, together with a tank start from ``.ic`` node voltages. The tank is now started with a 60 ps differential current pulse, and every point that still stops is run again at reltol 1e-4. At ff every point needs the second run, so the ``vco`` bench takes about 14 minutes there against 8 at tt.

The ``.ic`` start also set the wrong charge on the gate coupling capacitors. The gates came up 0.25 V off their bias and recovered with the 24 ns time constant of the gate feed, so the amplitude read in a 10 ns run was that of a decaying start. The current pulse leaves the coupling capacitors at their DC charge, which removed the error.

A varactor drawn as one 140 um instance had a Q of 3 at 3.5 GHz instead of about 40. The rfmode=1 model adds a fixed gate resistance to every instance whatever its width, so one wide instance puts all of it in series with the whole capacitance. The varactors are now arrays of 5/0.2 um cells (m = 26 and 16 a side). This raised the small-signal tank resistance in band 3 at vtune 0.3 V from 340 to 650 ohm.

The class-C amplitude did not settle near vdd - vgate + Vth as planned. Once the pair is strong enough to sustain oscillation, the drains swing until they bottom near ground. The differential peak is then 2.2 to 2.4 V at tt and 2.6 to 2.7 V at ff, and the core draws 7 to 8 mW at tt and up to 10 mW at ff. A pair only just strong enough to sustain does not hold class C at every corner. At ladder code 4 the oscillation collapses at ss in the lowest band, and one code up does not start it again. The pair (48/0.26 um) and class-C code 6 were chosen so that class C holds in every band at every corner. This is not fixed: the 3 mW core power row cannot be met by this tail-less core from a 1.2 V tank supply.

For the same reason the class-C step saves little current. At tt in band 4 the core draws 7.0 mA at start-up code 14 once oscillating (10.5 mA before the oscillation builds up) and 6.4 mA at code 6, a cut of about 9% against the 35% required. This is not fixed either.

Attempts at core power
----------------------

The tank loses V_diff²/(2·Rp). Rp was measured as the peak differential impedance of the tank in an AC run with the pair off (vgate at 0 V) and div2 and peak_det attached. It is 585 ohm at tt in band 4, 563 ohm at ss in band 4, 469 ohm at ss in band 7 at vtune 0.30 V and 828 ohm at ff in band 0 at vtune 0.85 V. At a class-C efficiency near 50%, 3 mW of core power therefore allows a differential peak of about 1.2 to 1.6 V.

In the first cut the DC block (1.0 pF) is labelled as about 6 times the gate capacitance of the 48/0.26 um device, so the gate swings about k = 0.86 of the opposite drain. At code 6 (0.44 V) and a threshold near 0.4 V, triode entry would limit the single-ended amplitude to about (1.2 - 0.44 + 0.4)/1.86 = 0.62 V, or 1.25 V differential. The pair is much stronger than this needs at tt, so the amplitude runs on until the drains bottom near ground (2.25 V at tt in band 4). Triode entry only slows the growth of the pair's fundamental current and does not stop it. Current and amplitude are then set by the supply and Rp, not by the gate bias.

The first cut does not hold class C at code 6 at ss in band 7 at vtune 0.30 V. In a 16 ns run the amplitude decays from 1.32 V at 3 ns to 0.25 V at 13 ns, and the ``vco`` bench reads it as live only because its window ends at 7.5 ns. Code 7 holds there at 1.43 V and 5.5 mW.

All figures below are from single points on the schematic (runs of 12 to 16 ns, the bench's 25 mA kick unless noted), not from full sweeps. A point counts as held when its amplitude is steady over the last 8 ns.

1. Gate coupling near 1. The DC block was raised to 4 pF (k about 0.96), and the pair width and class-C code were varied. Every design that holds class C at ss settles at 1.4 to 1.8 V differential peak, because the lowest amplitude that sustains lies well above the triode estimate. A pair just strong enough at ss runs into the voltage limit at ff. With 48/0.26 um at code 6, ss holds at 1.46 V and 5.4 mW in band 6 at vtune 0.30 V, and ff draws 9.9 mW at 2.66 V in band 5. With 32 um at code 8 and 24 um at code 10, ss decays in band 6 while ff still draws 9.3 and 9.0 mW. The lowest ff power seen in a held state was 4.4 mW in band 0 (16 um at code 4, 1.75 V) and 5.1 mW in band 5 (24 um at code 3, 1.60 V), and neither pair held class C at ss in band 7 at codes up to 4. Dropped.

2. Pair in sg13_hv_nmos (L 0.45 um, 4 pF DC block). The thicker oxide lowers the gain so much that ss does not oscillate even at 96 um and code 15, while ff at 48 um and code 15 draws 6.5 mW at 1.97 V and at 96 um 10.5 mW. The peak gate-drain voltage falls to 2.4 to 2.9 V but the spread between ss and ff grows. Dropped.

3. Source degeneration of each device with its own 59 or 100 ohm rppd to vss (48 um, 4 pF DC block), to make the pulse current follow the resistor rather than the mobility. At codes 8 and 11 ss still decays in band 7, and ff draws 4.4 to 6.8 mW at 1.48 to 1.93 V. Raising the ladder to codes 11 and 14 with an 8 or 16 um pair biased above threshold gave 4.2 to 8.0 mW at ff and no oscillation at ss in band 7. A small DC block (0.2 pF, k about 0.5) with 48 um at codes 10 and 14 holds at ss (5.9 and 8.2 mW in band 6) but draws 10.4 and 11.9 mW at ff, as the later triode entry predicts. Dropped.

The class-C step saves little for the same reason. The start-up code and the class-C code both sit in the voltage-limited state except at ss, so the current changes only with the amplitude. The cuts from code 14 to code 6 are 23% at tt in band 4 and 41% at ss in band 4 for the first cut, and 31% at ss in band 4 and 18% at ff in band 5 with the 4 pF DC block.

.. list-table:: Held states by design (schematic, single points)
   :header-rows: 1

   * - Design
     - Code
     - ss, band 6 or 7, vtune 0.30 V
     - tt, band 4
     - ff, band 5
   * - first cut, 48 um, 1 pF
     - 6
     - decays (band 7), code 7 holds at 5.5 mW
     - 7.8 mW, 2.25 V
     - 9.7 mW, 2.61 V
   * - 48 um, 4 pF
     - 6
     - 5.4 mW, 1.46 V (band 6)
     - 8.1 mW, 2.32 V
     - 9.9 mW, 2.66 V
   * - 32 um, 4 pF
     - 8
     - decays (band 6)
     - 7.4 mW, 2.12 V
     - 9.3 mW, 2.51 V
   * - 16 um, 4 pF
     - 4
     - does not start (band 7)
     - not run
     - 4.4 mW, 1.75 V (band 0)

The reference design in "Design of class-C cross-coupled LC oscillators by a large-signal S-parameter open-loop approach" (section IV) runs from 350 mV and reaches 268 mV in class C, so its amplitude is set near its supply. A probe with the first-cut core and the centre tap held at 0.65 V by an ideal source (not a candidate, because the source stands in for a regulator) shows the same. At code 10 the amplitude was 1.01 V at ss in band 6 and 1.46 V at ff in band 5, with a tank current of 3.5 and 4.3 mA. A linear regulator would still draw that current from vdd, or 4.0 and 5.4 mW, so the probe only confirms that the amplitude follows the tank supply.

No candidate met the range at ss while lowering the core power, so the product files were left unchanged. Every held state seen costs at least 4.2 mW, at an efficiency of 37 to 43% where Rp was measured. A tail-less class-C pair holds its lowest stable amplitude at 1.4 V or more, and at ss and 125 °C it needs two to three times the width, at a higher code, that holds class C at ff and -40 °C. The 3 mW row therefore needs an amplitude that is regulated rather than set by a fixed code, for example a gate bias servoed by the peak detector, or a tail current source, which the specification excludes.
