* Tank coil with its inductors lost

.subckt coil outp outn ct
rhalfp outp ct 7.494
rhalfn outn ct 7.494
csubp outp 0 80f
csubn outn 0 80f
.ends coil
