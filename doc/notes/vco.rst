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

Second core
-----------

The second core replaces the thin-oxide pair with a thick-oxide one, raises the coil to 8.0 nH and keeps every thin-oxide device on the tank within 1.6 V (1.65 V in its first build, before the varactor gate-bulk counted and the row was set at the kit models' 1.6 V). Its amplitude is set by the calibrated class-C code, and the pair draws 2.0 to 3.0 mW one code above the failing point at 1.9 to 2.2 V differential peak.

.. list-table:: Sizes of the second core
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Coil (``spice/coil.spice``)
     - 8.0 nH differential, 15.0 ohm series, 80 fF to substrate each side
     - Q of 11 at 3.28 GHz, the largest coil that still places the bands with a 60 um pair
   * - Pair M1, M2
     - sg13_hv_nmos 60/0.6 um, 10 fingers
     - thick oxide at the length where 3.3 V holds, starts band 7 at ss from 1.05 V
   * - DC block C1, C2
     - 1.5 pF cap_cmim
     - gate coupling near 0.87, lowers the failing amplitude and the ff power
   * - Gate feeds R1, R2
     - 10 kohm rhigh
     - 18 ns with the gate node
   * - Varactor sections
     - 18, 6 and 16 cells of 5/0.2 um, coupled by 180, 60 and 70 fF
     - biased at 0.66, 0.59 and 0.925 of vdd (0.75, 0.625 and 0.95 before the section bias at the start-up swing, below), so that the slope stays flat over vtune and no varactor gate-bulk passes 1.6 V
   * - Section bias
     - 30 kohm rhigh string, 40 uA, 2 pF on each tap
     - low tap resistance keeps bias noise off the frequency, taps settle within 10 ns
   * - Bank
     - 22, 44 and 88 fF a side, two sg13_lv_nmos switches in series (16 um a unit)
     - off nodes held at 0.33 vdd (0.375 before), with 3.6 and 2.1 fF to vss on the bank-2 and bank-1 nodes, so no switch pair exceeds 1.6 V
   * - Bank bias
     - per bank a 2/0.13 um NMOS from ``vbank`` driven by a local inverter of the band bit, 50 kohm feeds on banks 0 and 1 and 20 kohm on bank 2, 2 pF on ``vbank``
     - the nodes of a bank that turns off are back above vss within about 10 ns and at ``vbank`` within about 20 ns, and those of a bank that turns on reach vss as fast, so a tank at its class-C code holds through the search (section Band changes under a running tank)
   * - Local vtune return C13
     - 1 pF cap_cmim
     - leaves 7 to 14 mV peak to peak on vtune at the class-C code

The section and bank bias string draws 40 to 48 uA from the core's vdd pin. Subtract it when you take the pair's power from the core current. The figures below give the pair alone.

How the figures were made
~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section comes from scratch decks, not from a sign-off bench. The deck holds this core's schematic netlist, the coil, ``div2`` and ``peak_det`` from ``build/spice``, 20 fF at each tank node and vtune fed through 3 kohm with 1 pF to ground. Ideal sources drive ``vgate``, vtune and the band bits, because the new ``gate_bias`` was not ready. Each point starts from the transient's operating point with the 25 mA kick of the ``vco`` bench and runs 30 ns (sweeps) or 40 ns (hold runs). A point counts as held when its amplitude over the last 10 ns is within 1% of the 10 ns before. The runs took 0.20 to 0.29 CPU-seconds a simulated nanosecond at the default reltol, and no point needed reltol 1e-4.

Tank resistance
~~~~~~~~~~~~~~~

Measured as in the first loop (AC run, pair off with ``vgate`` at 0 V, ``div2`` and ``peak_det`` attached), the tank resistance is 1.18 to 1.34 kohm at tt, 1.10 to 1.29 kohm at ss and 1.22 to 1.36 kohm at ff over the bands and vtune. The AC resonance lies 6 to 8% above the oscillation, because the pair and the varactors add capacitance in operation, so the resistance that the pair sees is lower again. The plan's 1.5 kohm was not reached. A larger coil needs a smaller pair or a narrower span to keep the bands in place.

Tuning
~~~~~~

The band sweeps (8 bands, vtune 0.30, 0.575 and 0.85 V) ran at about one code above the failing point: ``vgate`` 0.75 V at tt, 0.925 V at ss and 0.575 V at ff.

.. list-table:: Tuning at the class-C code (scratch sweeps)
   :header-rows: 1

   * - Corner
     - Coverage (GHz)
     - Band width
     - Step / width
     - Overlap, min
     - Kvco at the lock points (MHz/V)
   * - tt
     - 3.079 to 3.501
     - 3.69 to 4.29%
     - 0.31 to 0.34
     - 68%
     - about 225 at 3.20 GHz, 260 at 3.36 GHz
   * - ss
     - 3.008 to 3.462
     - 3.97 to 4.62%
     - 0.32 to 0.35
     - 67%
     - about 245 at 3.20 GHz, 265 at 3.36 GHz
   * - ff
     - 3.149 to 3.540
     - 3.49 to 3.99%
     - 0.30 to 0.32
     - 70%
     - about 205 at 3.20 GHz, 240 at 3.36 GHz

At tt, 3.28 GHz lies at vtune 0.35 V in band 2, 0.51 V in band 3 and 0.70 V in band 4. Bands 0, 1 and 5 to 7 do not reach it.

The Kvco values are the slopes of the two sweep segments around the lock vtune in the band nearest its preset. At a fixed varactor slope Kvco follows f cubed, which alone spreads it by 16% from 3.20 to 3.36 GHz. So the loop sees about 205 to 265 MHz/V over the corners against the 220 to 260 MHz/V that the filter was sized for. Bands 6 and 7 at ff are 3.55% and 3.49% wide, just under the 3.6% rule, because the band width falls with f squared below the tt centre.

Class-C code, power and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold runs stepped ``vgate`` by 25 mV in the band that the search picks for 3.20 GHz and for 3.36 GHz, at the lock vtune. The failing point is the lowest ``vgate`` that holds. Below it the oscillation dies within 20 ns, except at ss where it fades over 40 ns.

.. list-table:: Hold runs, pair only (scratch hold runs)
   :header-rows: 1

   * - Corner, band, vtune
     - Failing point
     - At failing
     - Failing + 0.05 V
     - Failing + 0.10 V
     - Failing + 0.15 V
     - Start-up, 1.05 V
   * - tt, band 6, 0.70 V (3.20 GHz)
     - 0.700 V
     - 1.76 V, 2.28 mW
     - 1.91 V, 2.65 mW
     - 1.99 V, 2.94 mW
     - 2.05 V, 3.21 mW
     - 2.22 V, 4.22 mW
   * - tt, band 2, 0.67 V (3.36 GHz)
     - 0.675 V
     - 1.79 V, 2.15 mW
     - 1.93 V, 2.51 mW
     - about 2.00 V, 2.78 mW
     - about 2.06 V, 3.04 mW
     - 2.25 V, 4.14 mW
   * - ss, band 4, 0.55 V (3.20 GHz)
     - 0.875 V
     - 1.43 V, 1.93 mW
     - 1.59 V, 2.28 mW
     - about 1.68 V, 2.54 mW
     - about 1.75 V, 2.79 mW
     - 1.78 V, 2.90 mW
   * - ss, band 1, 0.61 V (3.36 GHz)
     - 0.825 V
     - 1.30 V, 1.56 mW
     - 1.58 V, 2.04 mW
     - 1.69 V, 2.31 mW
     - about 1.75 V, 2.54 mW
     - 1.83 V, 2.87 mW
   * - ff, band 7, 0.47 V (3.20 GHz)
     - 0.550 V
     - 2.01 V, 2.63 mW
     - 2.15 V, 3.03 mW
     - about 2.22 V, 3.36 mW
     - 2.26 V, 3.52 mW (at + 0.125 V)
     - 2.58 V, 5.60 mW
   * - ff, band 3, 0.54 V (3.36 GHz)
     - 0.525 V
     - 2.01 V, 2.47 mW
     - 2.15 V, 2.88 mW
     - 2.23 V, 3.19 mW
     - 2.30 V, 3.48 mW
     - 2.60 V, 5.49 mW

Values marked "about" lie between two runs and are interpolated. Amplitudes are differential peak.

At 1.10 V, the top of the start-up range, the pair draws 4.47 mW at tt in band 6, 3.13 mW at ss in band 4 and 5.86 mW at ff in band 7. From a kick of about 30 fC, a hundredth of the bench's kick, the core builds up in every band at ss at ``vgate`` 1.05 V and vtune 0.30 V and settles at 1.73 to 1.84 V within 20 ns. The same holds at tt (1.05 V) and at ff (1.00 V).

If you calibrate one code (50 mV) above the lowest holding code, use ``vgate`` near 0.75 V at tt, 0.925 V at ss and 0.60 V at ff. The pair then stays under 3 mW at tt (2.51 to 2.65 mW) and ss (2.28 to 2.31 mW). At ff it draws 3.03 and 3.04 mW at 0.60 V, and 2.85 and 2.88 mW at 0.575 V, which leaves only 25 and 50 mV above failing.

The class-C cut from the start-up code at 1.05 V to failing + 0.05 V is 21% (band 4) and 29% (band 1) at ss, 37% and 39% at tt, and 46% and 48% at ff. From 1.10 V it is 27% at ss in band 4. The 35% row is not met at ss. At ss the failing point lies only 0.18 to 0.23 V below the start-up code, and the current rises steeply just above failing. A wider pair lowers the failing point but raises the ff power (72 um gave 28% at ss and 3.2 mW at ff one code up).

Device stress
~~~~~~~~~~~~~

The hold runs print the largest terminal voltages over the last 10 ns. At the start-up code (1.10 V) the thick-oxide pair reaches 2.35 V at tt, 2.04 V at ss and 2.70 V at ff against 3.3 V. Among the thin-oxide devices, the varactor gates reach 1.49, 1.36 and 1.55 V and the off bank switches 1.34, 1.11 and 1.56 V, all under 1.65 V. At failing + 0.05 V the pair reaches 2.33, 1.89 and 2.75 V, and the thin-oxide devices at most 1.40 V. The largest pair voltage in any run was 2.78 V (ff, band 3, 0.625 to 0.675 V). An off bank node dips to -0.31 V at ff, which leaves its drain junction below conduction at -40 °C.

Gate noise path
~~~~~~~~~~~~~~~

The frequency moves with ``vgate`` by about -610 MHz/V at tt, -500 MHz/V at ss and -710 MHz/V at ff near the class-C code, which is more than the first core's -280 MHz/V at tt. Any low-frequency noise on ``vgate`` or on the gate feeds therefore reaches the frequency directly. Keep the engaged ``gate_bias`` filter corner well below 1 MHz. The 10 kohm gate feeds and the 40 uA section string were chosen low for the same reason.

Thick-oxide replica
~~~~~~~~~~~~~~~~~~~

The gate-source voltage of a diode-connected sg13_hv_nmos of 2/0.6 um (scratch operating points):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 uA
     - 5 uA
     - 10 uA
   * - tt
     - 0.686 V
     - 0.750 V
     - 0.817 V
   * - ss
     - 0.685 V
     - 0.771 V
     - 0.860 V
   * - ff
     - 0.654 V
     - 0.703 V
     - 0.755 V

Against the 5 uA replica the failing points sit at -0.075 to -0.05 V at tt, +0.05 to +0.10 V at ss and -0.18 to -0.15 V at ff. The replica therefore tracks only part of the spread, and the calibrated code moves by about 5 codes from ff to ss.

Attempts on the second core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All of these are scratch runs with ideal ``vgate``, vtune and band sources.

1. 7.0 nH coil, 60 um pair, 0.8 pF DC block, two varactor sections at 0.95 and 0.70 V, 32 fF bank unit. At tt the pair held at 0.76 V with 1.63 V and 2.26 mW, but band 4 sat at 3.05 to 3.21 GHz and Kvco was 250 to 340 MHz/V. The small-signal AC run had put the bands about 6% higher than the transient, because the pair's capacitance in operation and the varactors' average over the swing are larger. Bands were set from transient sweeps after this.
2. At the ff start-up swing the varactor gates reached 1.70 V and the off bank nodes 1.73 V. The cause was a section bias of 0.95 V with coupling near 0.58 and bank nodes held at 0.5 V. The section bias was lowered to 0.90 V and the bank nodes to 0.45 V.
3. With 7.5 nH the bands came 3% high and Kvco fell from 280 to 200 MHz/V across vtune. The coil went to 8.0 nH. The varactors were reshaped four times, because a section biased at vtune plus threshold cannot exceed about 0.95 V within 1.65 V. A third section at 0.95 vdd with weak coupling (70 fF against about 200 fF of varactor) gave the flattest slope.
4. With a 0.8 pF DC block the ff pair drew 3.04 mW one code above failing in band 3, and the ss cut in band 4 was 24%. Raising the DC block to 1.5 pF lowered the failing point at ff by 75 mV and the ff power to 2.87 mW, and left the ss cut at 22%. A 72 um pair raised the ss cut to 29% and the ff power to 3.15 mW. An 8.8 nH coil (varactors and bank scaled by 0.91) gave 2.85 mW at ff and a 25% cut at ss, but moved the bands 3.5% low, and there was no time to place them again. The 1.5 pF block with 60 um and 8.0 nH was kept.
5. The ladder was redrawn with every tap referred to the replica and the start-up code at the supply, and every bench now reads the core at the code the sequencer ends at (failing code at band 4 plus the margin of 3: tt 9, ss 13, ff 5). In the CI run on 8ac1f15 (schematic) the core drew 2.80 mW at tt, 2.51 mW at ss and 3.04 mW at ff, so core_power is met at tt and ss and missed at ff by 0.04 mW. The class-C cut was 41.6% at tt, 23.2% at ss and 51.6% at ff. At ss the start-up code cannot rise above the 1.14 V supply while the class-C code sits at 0.96 V, so the cut there waits for an upper ladder fed from a pumped thick-oxide rail of about 1.8 V, which is not built.

Section bias at the start-up swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the start-up code the tail-less pair is voltage-limited: at ff (1.26 V, -40 °C) in band 0 at vtune 0.85 V the drains swing from -0.04 to 2.76 V whatever the start level, and section A's gate node (``vara``), biased at 0.754 of vdd and coupled to about 0.53 of the drain swing at that vtune, reached 1.655 V gate-bulk against the 1.6 V of the thin-oxide row (``vco`` bench, .ci/run on 2d71896). A run of the same point for 200 ns read 1.662 V, so the bench's window is not the cause. These are scratch runs of that commit's ff point decks with one change each, outside CI, on the schematic:

- Start level. With ``vgate`` held at 0.85, 0.95, 1.05 and 1.19 V the section-A gate reached 1.571, 1.600, 1.627 and 1.663 V and the core drew 3.56 to 4.82 mA. Meeting the row this way needs about 0.9 V at ff, which leaves the class-C cut near 27% against 35%, so the start level was not moved.
- Section bias, first tries. Section A at -78 mV and section C at -39 mV gave 1.598 V; all three sections at -58 mV gave 1.612 V. The gate peak falls by about two thirds of the bias change, because the coupled swing rectifies against the bias feed.
- Section bias kept. Section C at 0.925, section A at 0.66 and section B at 0.59 of vdd (1.166, 0.829 and 0.747 V at ff), with the bank bias unchanged at 0.38 of vdd and the string's total length unchanged, gave 1.574 V on section A and 1.567 V on section C. Section A's curve moves to lower vtune, so every band rose by 11 to 17 MHz at the class-C code.
- Tank trim, tried and taken out. A 1.25 um cmim across the tank (about 2.5 fF) brought the bands back: at ff band 0 read 3.3460 and 3.4693 GHz at vtune 0.30 and 0.85 V against 3.3427 and 3.4698 GHz, and band 7 3.1038 and 3.2040 GHz against 3.1010 and 3.2041 GHz, with the bands 2 to 5% narrower (band 7 at tt 102 against 108 MHz). With the bank change below it left the top of band 0 about 9 MHz low (``signoff sim`` of ``vco`` at ff: 3.3385 to 3.4609 GHz), and the drift bench's highest lock vtune at ss rose to 0.847 V against 0.85 V (``signoff sim`` of ``vco_drift`` at ss, 3.36 GHz in band 0 at 125 °C and 1.14 V). Without it the same bench read 0.775 V, so the trim is not in the core.
- Bank nodes. With section A lowered, the off bank-2 switch's drain-bulk was next, at 1.632 V at ff (``signoff sim`` of ``vco`` at ff, band 0 at vtune 0.85 V, start-up code). The off node swings about 1.94 V peak to peak around the bank bias, and its negative peak (-0.31 V) lets the node's mean ride about 0.05 V above the bias. In scratch runs of the ff point decks of that ``signoff sim`` run (section bias and trim in), the bank bias alone at 0.33 and 0.30 of vdd gave 1.614 and 1.600 V, cmims to vss alone (1.5 um on the bank-2 nodes, 1.14 um on the bank-1 nodes) gave 1.589 V, and both together 1.562 V, with the bands 0.1 to 0.2% lower. Both were kept: the bank bias is 0.33 of vdd and the bank nodes carry 3.6 and 2.1 fF to vss.

With the tank trim still in, ``signoff sim`` of ``vco`` read stress_thin 1.578 V at ff (section A's gate-bulk at the start-up code, band 0, vtune 0.85 V; 1.488 V at the class-C code) and 1.530 V at tt, and Kvco over the bands at ff was 174 to 235 MHz/V against 172 to 251 before; ``vco_startup`` kept the class-C codes at tt (11) and ff (8) with cuts of 39.6 and 44.6%. On the final core, without the trim, ``signoff sim`` of ``vco`` at ss read stress_thin 1.458 V, a range of 2.978 to 3.392 GHz and a band overlap of 65.2%, and ``vco_drift`` read lock vtunes of 0.443 to 0.775 V at ss and 0.435 to 0.649 V at tt with no amplitude lost. ``vco_startup`` at ss (13, cut 35.2%) and the model at ss (lock time 19.85 us, smallest bandwidth 0.95 MHz) ran with the section bias and the trim, before the bank change. All of these are on the schematic; the .ci/run figures are in the README.

Band changes under a running tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band search changes the bank under a running tank at the class-C code, first from band 7 to band 3 and then to band 5 or 1. When a bank turns off, its switches' falling gates put their channel and overlap charge on the bank's three inner nodes, which the on switches had held at vss. In the first bank those nodes came back to their bias only through 50 kohm feeds from an inverter whose 1 um PMOS ran from ``vbank`` (about 0.4 V), so with 0.4 V of gate drive. In a scratch run of band 7 to band 3 at tt, code 9, vtune 0.575 V (the ladder's equivalent at the code, filter engaged, band bits through ``sg13g2_buf_1``, on the schematic), bank 2's nodes fell to -0.40 to -0.48 V and the inverter's output to -0.43 V, and 170 ns later they still read -0.31 V. Below vss the off switches conduct on the tank's negative swings and the nodes' junctions rectify, so the tank lost about a fifth of its amplitude in the first 12 ns after the change and fell below 0.1 V within 28 ns. At code 10 the same change held, but band 3 then ran at 1.65 V with the inverter's output still at -0.30 V 170 ns later, against 2.04 V from its own operating point.

Each bank now takes its off-state bias from a 2/0.13 um NMOS from ``vbank`` whose gate is the band bit inverted by a local inverter, so it has about 0.8 V of gate drive. The bank-2 feeds are 20 kohm, because its nodes carry four units of capacitance, and ``vbank`` has 2 pF (0.5 pF before), because a bank that turns off draws its nodes' charge through the new switch from ``vbank``, which then dipped by 38 to 107 mV for some tens of nanoseconds (scratch runs of the new bank at tt, code 10, ss, code 12, ff, code 6, and ss, -40 °C and 1.14 V, code 11, the largest at ff in band 7 to band 3). The feeds matter in both directions. When bank 2 turns on, its nodes must fall from ``vbank`` to vss through them, and until they do the switches, whose gates are already at vdd, are only partly on. At ss, -40 °C and 1.14 V, code 11, band 3 to band 5 stopped the tank with the new bias on every bank and the 50 kohm feeds, and it stopped with 20 kohm feeds and the new bias on bank 2 alone, because bank 1 turns off in the same change. With both it held, at 1.20 V at its lowest and 1.95 V 180 ns later (scratch runs as above, vtune 0.547 V). In the off state bank 2's outer nodes swing about 0.66 V peak around ``vbank``, so the 20 kohm feeds take an estimated 13 µW more from the tank than 50 kohm did, under 1% of its loss.

A slower gate edge on bank 2 (a 50 kohm rhigh in series with the switch gates, about 10 ns with their capacitance) was tried first, to let the feeds carry the charge away during the turn-off. It halved the nodes' dip at tt, but at ff, code 6, vtune 0.605 V, band 7 to band 3 took the tank below 0.1 V within 16 ns, with or without the 2 pF on ``vbank``, where the new bias alone held it at 2.18 V. A slow edge keeps the switch near the on-resistance at which the bank capacitor loses most, so the switches keep the fast edges of the kit buffers.

The own row band_change holds these changes at every corner at the class-C code of a walk that steps the ladder under a running tank (start-up notes, section Start-up bench). The stepped walk marks the same failing codes as the hold runs at tt, ss and ff (7, 9 and 4), so the class-C codes stay at 10, 12 and 7. With the first bank, ``signoff sim`` of ``vco_startup`` at ff stopped the tank 88 ns after band 7 to band 3 at code 7, where band 3 to band 5 held at 2.04 V. With the new bank both changes hold at every corner:

.. list-table:: Band changes at the class-C code (``signoff sim`` of ``vco_startup``, schematic)
   :header-rows: 1

   * - Corner, code
     - 7 to 3, at 150 to 160 ns
     - 7 to 3, lowest
     - 3 to 5, at 150 to 160 ns
     - 3 to 5, lowest
   * - tt, 10
     - 2.03 V
     - 1.75 V
     - 2.01 V
     - 1.56 V
   * - ss, 12
     - 1.71 V
     - 1.41 V
     - 1.68 V
     - 1.17 V
   * - ff, 7
     - 2.22 V
     - 1.94 V
     - 2.20 V
     - 1.85 V

The amplitudes are differential peak, the lowest is the smallest cycle in the 60 ns after the change, and the detector trips at about 0.8 V.

At two crossings (``signoff sim`` of ``vco_startup`` with ``--at``, schematic) the new bank holds both changes as well. At ss, -40 °C and 1.14 V the stepped walk ends at code 11, where band 7 to band 3 ends at 1.98 V (1.67 V at its lowest) and band 3 to band 5 at 1.95 V (1.19 V), and at code 12 at 2.02 V (1.75 V) and 1.99 V (1.50 V). At ff, 125 °C and 1.14 V it ends at code 9, with 1.72 V (1.49 V) and 1.70 V (1.40 V), and at code 7 with 1.56 V (1.23 V) and 1.53 V (1.11 V). The classc_code row misses in both runs, because the table holds each sign-off corner's own code.

The same bench, run by hand on f274852 with headers of the two crossings of passives against the process (ss at -40 °C and 1.14 V with bcs res and cap, ff at 125 °C and 1.14 V with wcs), holds both changes there too. At the slow one the stepped walk ends at code 11, with 1.95 V (1.71 V at its lowest) and 1.92 V (1.41 V), and at code 12 1.98 V (1.77 V) and 1.96 V (1.58 V). At the fast one it ends at code 9, with 1.76 V (1.42 V) and 1.73 V (1.35 V), and at code 7 1.62 V (1.12 V) and 1.58 V (0.99 V). The stepped walk at the fast one first started at code 5, where amp_ok was already low before the first step, and ran again from code 7. ``vco_noise``, the core's shortest bench, run the same way at all four crossings at the sign-off corner's class-C code (12 at the slow ones, 7 at the fast ones, not the crossing's own walk code), read -112.80, -111.37, -110.48 and -111.76 dBc/Hz at 1 MHz (estimates) and 2.50, 2.66, 2.34 and 2.22 mW of core power at ss with bcs, ss cold, ff with wcs and ff hot at low supply.

Loop filter C3 moved into the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The local 1 pF cmim on vtune added to the loop filter's own C3 of 1 pF, which would have doubled C3 and pulled the filter's second pole in, the fault that the first design review found with C3 on C2. C3 was therefore taken out of ``loop_filter``. R3 of the filter now feeds the core's local cmim, which is C3, and the model fits the filter with the core attached, so it sees the same network. The settling run's behavioural VCO carries the same 1.3 pF on vtune (C3 and about 0.3 pF of varactor).

Start level
~~~~~~~~~~~

Code 15 takes ``vgate`` to a start level made in the ``vboost`` domain, so the pair can start above the supply. A copy of a quarter of ``iref`` (Mk1, one replica finger) is mirrored by the thick-oxide PMOS pair Mk3 and Mk4 into a string of 17 rhigh units of 70 kohm (Rk1 to Rk17) that ends on a quarter-replica diode (Mk5). The top of the string (``start_top``) therefore sits 17 lower-string steps above a copy of the replica, and its overdrive falls from ss to ff with the step itself. It does not take the temperature offset of the taps. A unity-gain five-transistor OTA of thick-oxide devices (Mb1 to Mb6) buffers the string, and the thick-oxide start switch Mb7 puts its output on ``vgate``. Its tail carries eight times ``iref``, and its feedback device and output mirror are three times the input side, so the output pulls up with three times the tail at no systematic offset.

The output stage decodes code 15 from the ladder pins with its own NAND (Md1 to Md10) and forms "bypass and not code 15" (Md11 to Md16). Two level shifters (Mh1 to Mh8) take these to the ``vboost`` domain. ``shift_onb`` is 0 at code 15 and ``vboost`` otherwise and drives Mb7. ``shift_byp`` is ``vboost`` while the bypass is on and drives the thick-oxide bypass switch Mbyp1. The thin bypass PMOS Mbyp2 (gate ``start_bypn``) and the engage switch Meng2 have their wells on ``vgate``, so the start level never forward biases them. Below code 15 the string, the mirror and the tail are switched off (Mk2, Mk6, Mb2), Mk7 holds the idle string at vdd and Mb8 holds the OTA output at vss, so no current flows from ``vboost``. The old code-15 path on the ladder side (Ma1 to Ma8, Mi11, Mi12, Mup, Ms1 to Ms3) is removed, and the buffer reads the selection tree directly, so ``vbuf`` holds the tree's code-15 tap (tap 14) during start-up.

.. list-table:: Start level devices
   :header-rows: 1

   * - Device
     - Size (W/L)
     - Role
   * - Mk1, Mk5
     - hv NMOS 0.5/0.6 um
     - quarter of ``iref`` and the quarter-replica diode
   * - Mk2
     - hv NMOS 2/0.6 um
     - enable in the drain of Mk1
   * - Mk3, Mk4
     - hv PMOS 1/1 um
     - mirror into the string
   * - Rk1 to Rk17
     - rhigh 0.5/22 um
     - 17 steps of the lower string
   * - Mk6
     - lv NMOS 2/0.13 um
     - opens the idle string below Mk5
   * - Mk7
     - hv PMOS 1/0.45 um
     - precharges the idle string to vdd
   * - Mb1, Mb2
     - hv NMOS 16/0.6 um (32 fingers), lv NMOS 4/0.13 um
     - OTA tail and its enable
   * - Mb3, Mb4
     - hv NMOS 4/0.6 um (2 fingers), 12/0.6 um (6 fingers)
     - OTA input and feedback devices
   * - Mb5, Mb6
     - hv PMOS 8/2 um (2 fingers), 24/2 um (6 fingers)
     - OTA mirror and output
   * - Mb7
     - hv PMOS 8/0.45 um
     - start switch, well at ``vboost``
   * - Mb8
     - hv NMOS 0.5/0.45 um
     - holds the idle OTA output at vss
   * - Mh1 to Mh8
     - hv NMOS 2/0.45 um, hv PMOS 0.3/1 um
     - two level shifters
   * - Md1 to Md16
     - lv, minimum inverters and 1 um stacks
     - decode of code 15 and of the bypass
   * - Mbyp1
     - hv NMOS 2/0.45 um
     - bypass, gate at ``vboost`` during the walk
   * - Mbyp2, Meng2
     - lv PMOS 4/0.13 um, 8/0.13 um
     - bypass and engage, wells on ``vgate``

The figures below come from ``benches/checks/ladder.py``, schematic, with ``vboost`` from 2.0 V behind 5 kohm (the rail sags to 1.87 to 1.96 V at code 15). The overdrive is the start level less the replica (``iref``). The steps are from code 14 into code 15 and back, with the rail already up, and settle once within a tenth of the step of the target. The check holds the level to at least 1.30 V at ss and at most 1.26 V at ff, the step into code 15 to 250 ns, the engage switch to 5 kohm and any forward bias of a thin-oxide PMOS junction to 0.1 V.

.. list-table:: Start level by corner
   :header-rows: 1

   * - Corner
     - Start level
     - Overdrive
     - Into 15
     - Out of 15
     - vboost current
     - vdd current, worst code
   * - tt
     - 1.280 V
     - 0.582 V
     - 110 ns
     - 35.5 ns
     - 16.0 uA
     - 5.32 uA
   * - ss
     - 1.357 V
     - 0.654 V
     - 139 ns
     - 33.8 ns
     - 18.8 uA
     - 6.12 uA
   * - ff
     - 1.185 V
     - 0.517 V
     - 75 ns
     - 32.3 ns
     - 15.3 uA
     - 5.31 uA
   * - ss_cold
     - 1.218 V
     - 0.454 V
     - 228 ns
     - 24.6 ns
     - 8.8 uA
     - 3.05 uA
   * - ff_hot_low
     - 1.217 V
     - 0.599 V
     - 89 ns
     - 19.0 ns
     - 27.0 uA
     - 9.33 uA
   * - tt_cold
     - 1.251 V
     - 0.534 V
     - 104 ns
     - 42.7 ns
     - 12.3 uA
     - 4.19 uA
   * - tt_hot
     - 1.301 V
     - 0.641 V
     - 111 ns
     - 37.7 ns
     - 22.6 uA
     - 7.43 uA

The vdd current is the largest over all 16 codes with the rail up and with it held at vdd, and includes ``iref``. Below code 15 the cell draws at most 0.07 uA from ``vboost``. With the rail at 2.5 V the start level rises by 14 to 16 mV. With the rail held at vdd, code 15 reaches only 0.80 to 1.05 V, which no sequence uses.

At codes 14 and 15 with the rail at 2.0 and 2.5 V, every thin-oxide terminal pair stays within the supply (1.14 to 1.26 V), every thick-oxide pair within 2.5 V, and no thin-oxide PMOS junction is forward biased at any corner. The thick-oxide devices of the level shifters see 2.5 V drain to bulk, above the models' 1.6 V junction figure, which the project notes and does not hold. The engage switch (Meng2 alone) measures 0.54 to 1.61 kohm between 0.65 and 1.05 V of ``vgate`` in lock. ``stress.txt`` in each corner's folder lists every device.

Design notes:

1. A source follower from ``vboost`` with a matching diode in the string did not fit. Its body effect raised its Vgs to 0.99 V at ss (0.79 V at 16 times the width), so the string top would need 2.14 to 2.34 V against a 1.9 to 2.0 V rail. The follower was replaced by the OTA, whose string top sits at the start level itself.
2. The ladder's upper string runs at 42.8 mV a step at ss, but a copy of Msink's current gives the lower string's 40.1 mV, and 30.9 mV at ff. With 15 units the level was 1.292 V at ss. 17 units give 1.357 V at ss and 1.185 V at ff.
3. With a tail of two ``iref`` and the idle string held at vss, the level took 693 ns at ss. ``vgate`` carries about 8 pF through the core's gate feeds, and the string started from 0 V at a quarter of ``iref``. The idle string is now held at vdd with its bottom open. A symmetric OTA with a tail of twelve ``iref`` still took 264 ns at ss_cold, where ``iref`` is lowest. The 1:3 OTA with eight ``iref`` brought ss_cold to 228 ns and ss to 139 ns with less current.
4. A short OTA mirror (0.6 um) left 40 mV of offset from its unequal drain voltages, so the mirror is 2 um long.
5. A thin enable between the string and Mk5 dropped 160 mV at ss, because its source sat at the replica voltage. It now sits below Mk5.
6. The idle string carries no current, and its rhigh units left the operating point singular until source stepping. The check's decks shunt every node with 1 Tohm (``.option rshunt=1e12``), which moves the start level by 0.05 mV.
7. The thin engage NMOS (Meng1) saw the start level (1.37 V) on its drain, above vdd. It was removed. Meng2 alone rises to 5 to 93 kohm below 0.5 V of ``vgate``, which no class-C code reaches.
8. While Mup held ``vbuf`` at vdd at code 15, the step into code 15 forward biased the drain of Mbyp2 by 0.36 V at ff until the OTA caught up. Removing the old path took this to 0.03 V.

Not met or not checked:

- The step out of code 15 settles in 19 to 43 ns, over a quarter of a dwell (32 ns) at tt, ss, ff, tt_cold and tt_hot. The thin buffer sinks the whole ``vgate`` charge from the start level. The walk itself misses its quarter dwell at every corner in these runs, and at ss and ff on the committed schematic too (ss, step 13 to 14, never within a tenth of the step), so this is one more walk step that the buffer does not settle in time.
- With the rail held at vdd at code 15, which happens only while the pump rises after reset, ``vbuf`` (tap 14) sits up to 0.21 V above ``vgate`` (ff_hot_low), which forward biases the drain of Mbyp2.
- At ss the step out of code 15 lifts ``vbuf`` 0.12 V above vdd for a few nanoseconds, which forward biases the drain of the buffer's output PMOS. The check reads junctions at the operating points only.
- The OTA draws 8.8 to 27 uA from the rail at code 15, against a pump that was specified with no load beyond the string. The rail's ripple on the start level and mismatch are not simulated.
