* Tank coil model

* The kit has no coil of this size, so plain L, R and C elements model it.
* L_diff 8.0 nH, series R for Q = 11 at 3.28 GHz (14.99 ohm end to end).
* The halves are left uncoupled, which gives the largest common-mode
* inductance that a centre-tapped spiral could show.
.subckt coil outp outn ct
lhalfp outp midp 4.00n
rhalfp midp ct 7.494
lhalfn outn midn 4.00n
rhalfn midn ct 7.494

* substrate capacitance each side
csubp outp 0 80f
csubn outn 0 80f
.ends coil
