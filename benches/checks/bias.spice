* Bias power-up into its consumers
@HEADER@
@NETLISTS@

* Ramp the supply from zero with every node at 0 V
vsup vdd 0 pwl(0 0 @RAMP@ {vdd})
vbias vdd_bias vdd 0
vdiv vdd_div vdd 0

* Hold the consumers' inputs still
rholdp vdd inp 100
vholdn inn 0 {vdd - 0.4}

* Sense each output current
xbias ib_div2_src ib_out_src ib_fb_src vdd_bias 0 bias
vsense_div2 ib_div2_src ib_div2 0
vsense_out ib_out_src ib_out 0
vsense_fb ib_fb_src ib_fb 0

* Place the consumers
xdiv inp inn ip in qp qn ib_div2 vdd_div 0 div2
xout ip in clk_out ib_out vdd 0 cml2cmos
xfb qp qn fb_in ib_fb vdd 0 cml2cmos
cout clk_out 0 100f

.option method=trap
.control
set num_threads=1
tran 0.1n @STOP@ 0 1n uic
wrdata @OUT@ i(vsense_div2) i(vsense_out) i(vsense_fb) i(vbias) v(vdd)
.endc
.end
