VCO core, gate bias and tuning bench
=====================================

The first transients stopped with "timestep too small" at the vtune node within the first nanosecond. The cause was the kit's NQS model, which rfmode=1 turns on in the varactors, together with a tank start from ``.ic`` node voltages. The tank is now started with a 60 ps differential current pulse, and every point that still stops is run again at reltol 1e-4. At ff every point needs the second run, so the ``vco`` bench takes about 14 minutes there against 8 at tt.

The ``.ic`` start also set the wrong charge on the gate coupling capacitors. The gates came up 0.25 V off their bias and recovered with the 24 ns time constant of the gate feed, so the amplitude read in a 10 ns run was that of a decaying start. The current pulse leaves the coupling capacitors at their DC charge, which removed the error.

A varactor drawn as one 140 um instance had a Q of 3 at 3.5 GHz instead of about 40. The rfmode=1 model adds a fixed gate resistance to every instance whatever its width, so one wide instance puts all of it in series with the whole capacitance. The varactors are now arrays of 5/0.2 um cells (m = 26 and 16 a side). This raised the small-signal tank resistance in band 3 at vtune 0.3 V from 340 to 650 ohm.

The class-C amplitude did not settle near vdd - vgate + Vth as planned. Once the pair is strong enough to sustain oscillation, the drains swing until they bottom near ground. The differential peak is then 2.2 to 2.4 V at tt and 2.6 to 2.7 V at ff, and the core draws 7 to 8 mW at tt and up to 10 mW at ff. A pair only just strong enough to sustain does not hold class C at every corner. At ladder code 4 the oscillation collapses at ss in the lowest band, and one code up does not start it again. The pair (48/0.26 um) and class-C code 6 were chosen so that class C holds in every band at every corner. This is not fixed: the 3 mW core power row cannot be met by this tail-less core from a 1.2 V tank supply.

For the same reason the class-C step saves little current. At tt in band 4 the core draws 7.0 mA at start-up code 14 once oscillating (10.5 mA before the oscillation builds up) and 6.4 mA at code 6, a cut of about 9% against the 35% required. This is not fixed either.
