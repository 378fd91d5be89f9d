* Bias power-up into its consumers
@HEADER@
@NETLISTS@

* Ramp the supply from zero with every node at 0 V
vsup vdd 0 pwl(0 0 @RAMP@ {vdd})
vbias vdd_bias vdd 0
vdiv vdd_div vdd 0

* Hold the buffers' inputs still
* The divider's clock inputs are AC-coupled, so it may free-run here. Its outputs are
* left unloaded so that the buffers do not toggle and move their bias inputs.
vholdp holdp 0 {vdd - 0.1}
vholdn holdn 0 {vdd - 0.4}

* Sense each output current
@BIAS@
vsense_div2 ib_div2 ib_div2_load 0
vsense_out ib_out ib_out_load 0
vsense_fb ib_fb ib_fb_load 0

* Place the consumers
xdiv vdd vdd ip in qp qn ib_div2_load vdd_div 0 div2
xout holdp holdn clk_out ib_out_load vdd 0 cml2cmos
xfb holdp holdn fb_in ib_fb_load vdd 0 cml2cmos
cout clk_out 0 100f

.option method=trap
.control
set num_threads=1
set numdgt=12
tran 0.1n @STOP@ 0 1n uic
wrdata @OUT@ i(vsense_div2) i(vsense_out) i(vsense_fb) i(vbias) v(vdd)
.endc
.end
