VCO phase noise bench
=====================

The phase noise is an estimate by the impulse sensitivity function (ISF) method, because ngspice has no periodic noise analysis and its devices are silent in a transient. The bench finds the band that holds 3.30 GHz at 0.575 V of vtune with the vco bench's class-C ladder code, kicks outp 20 times with ±20 fC in a transient and reads each kick's phase shift against a kick-free reference run about six cycles later. The pair's drain noise comes from .noise on a copy of the pair device held at 64 bias points of one cycle. The coil's noise comes from .noise on the coil model, and the remaining tank loss is found from the pair's fundamental current and given the thermal noise of a resistor. Both sides are counted alike, because outn matches outp half a cycle later within 2 mV at tt.

The first version planned the kick instants from the band-search frequency and compared two runs kicked with opposite signs. The kicked runs ran 0.1 to 0.3% slower than the band search, which is taken at 50 steps a cycle early in the settling, so the kick phases covered only 0.65 of a cycle at tt after a change of the core. The fit then filled the gap with an ISF of rms 1.07 and gave -107 dBc/Hz. The kicks are now placed on the crossings of a kick-free reference run, which steps them exactly 1/20 of a cycle apart, and the fit refuses phases with a gap wider than π/6. The kick signs alternate, so a phase error common to every kick (a breakpoint, a slow drift) moves only the 10th harmonic, which the six-harmonic fit leaves out.

The ISF alone gave about -125.5 dBc/Hz at 1 MHz at tt, but it holds the phase only for six cycles after a kick. The pair's gates and the varactor sections' bias node settle through rhigh feeds with time constants of about 20 and 50 ns, so their low-frequency noise changes the frequency rather than the phase, and the kicks do not see it. The bench therefore also measures the frequency gain of vgate and of the section bias node, from steps of 20 mV on sources that hold each node at its operating point in short runs at 50 steps a cycle, and their common-mode noise from .noise at the DC operating point. The gains are about -280 and -71 MHz/V at tt and -480 and -87 MHz/V at ss. This frequency modulation gives -107.7 dBc/Hz at 1 MHz at tt and -102.5 dBc/Hz at ss, so it sets the total and misses the -106 dBc/Hz row at ss, while the ISF part alone is -120.7 dBc/Hz there. A one-off .noise run on the ss deck, outside the bench, split the gate common-mode noise at 1 MHz into about 70% from the gate_bias ladder resistors, 18% from its tap switches and 16% from the gate feeds R1 and R2. The 1 pF decoupling on vgate leaves a corner of a few MHz, so the ladder is not filtered at 1 MHz. More filtering on vgate, well below 1 MHz, or a class-C amplitude that depends less on vgate would restore the margin. The gains are taken 5 to 13 cycles after start-up, before the gate bias has settled, and moved by about 3% when that window was shortened by one cycle.

The kit's NQS varactor (rfmode=1) stopped one of the bias-node sensitivity runs with "timestep too small" at the default reltol. When any of the three runs stops, all three are rerun at reltol 1e-4, because the gains are differences between them.

The first .noise runs on the pair device stopped with "ac input not found", because the noise input source had no AC value. The gate source now carries ac 1. A .noise run over several frequencies leaves the integrated noise plot current, so the spectrum is printed after setplot noise1.

In the runs of the core as it stood at the time, the core drew 7.7 mW at tt, 5.2 mW at ss and 9.5 mW at ff at ladder code 6, which is above the 3 mW row at every corner.
