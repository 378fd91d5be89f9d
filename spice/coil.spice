* Tank coil model

* The kit has no coil of this size, so plain L, R and C elements model it.
* L_diff 2.9 nH, series R for Q = 11 at 3.28 GHz (5.43 ohm end to end).
* The halves are left uncoupled, which gives the largest common-mode
* inductance that a centre-tapped spiral could show.
.subckt coil outp outn ct
lhalfp outp midp 1.45n
rhalfp midp ct 2.716
lhalfn outn midn 1.45n
rhalfn midn ct 2.716

* substrate capacitance each side
csubp outp 0 50f
csubn outn 0 50f
.ends coil
