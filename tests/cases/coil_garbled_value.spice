* Tank coil with its inductance as an expression

.subckt coil outp outn ct
lhalfp outp midp {lcoil}
rhalfp midp ct 7.494
lhalfn outn midn 4.00n
rhalfn midn ct 7.494
.ends coil
