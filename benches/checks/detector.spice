* Peak detector and comparator driven like the tank
@HEADER@
.param fin=@FIN@ amp=@AMP@
@NETLISTS@

vdd vdd 0 {vdd}

* Swing each tank node around vdd, amp is differential peak
vtankp tankp 0 dc {vdd} sin({vdd} {amp / 2} {fin})
vtankn tankn 0 dc {vdd} sin({vdd} {-amp / 2} {fin})
rsrcp tankp outp 100
rsrcn tankn outn 100

* Place the detector and its comparator on a 125 MHz clock
xpeak outp outn vpk vref vdd 0 peak_det
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
xcmp vpk vref clk amp_ok vdd 0 comparator
cok amp_ok 0 10f

.option method=trap
.control
set num_threads=1
set numdgt=12
tran @STEP@ @STOP@
wrdata @OUT@ v(tankp) v(outp) v(outn) v(xpeak.gp) v(xpeak.gn) v(vpk) v(vref) v(amp_ok) i(vdd)
.endc
.end
