* Divider and buffers driven like the tank
@HEADER@
.param fin=@FIN@ amp=@AMP@
@NETLISTS@

* Give each block its own supply
vbias vdd_bias 0 {vdd}
vdiv vdd_div 0 {vdd}
vout vdd_out 0 {vdd}
vfb vdd_fb 0 {vdd}

* Swing each tank node around vdd, amp is differential peak
* The 100 ohm a side is only a sense resistor. A tank holds its amplitude with the divider
* as part of its capacitance, so the amplitude is set at the source.
vtankp tankp 0 dc {vdd} sin({vdd} {amp / 2} {fin})
vtankn tankn 0 dc {vdd} sin({vdd} {-amp / 2} {fin})
rsrcp tankp inp 100
rsrcn tankn inn 100

* Place the blocks under test
@BIAS@
xdiv inp inn ip in qp qn ib_div2 vdd_div 0 div2
xout ip in clk_out ib_out vdd_out 0 cml2cmos
xfb qp qn fb_in ib_fb vdd_fb 0 cml2cmos

* Load the output pin and the MMD clock pins (first 2/3 cell, retiming flop and wire)
* The MMD itself is left out because its dynamic nodes keep the operating point from
* converging while the buffer output rests at mid-supply.
cout clk_out 0 100f
cmmd fb_in 0 25f

.option method=trap
.control
set num_threads=1
set numdgt=12
tran @STEP@ @STOP@
wrdata @OUT@ v(tankp) v(inp) v(ip) v(in) v(qp) v(qn) v(clk_out) v(fb_in) i(vdiv) i(vout) i(vfb) i(vbias) v(xdiv.clkp) v(xdiv.clkn) v(xdiv.tail_m) v(xdiv.tail_s) v(xdiv.track_m) v(xdiv.hold_m) v(xdiv.track_s) v(xdiv.hold_s)
.endc
.end
