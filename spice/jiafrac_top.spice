* jiafrac top level

.subckt jiafrac_top ref_clk clk_out fb_clk amp_ok early late
+ band2 band1 band0 ladder3 ladder2 ladder1 ladder0 vgate_bypass preset pump_en boost_en p4 p3 p2 p1 p0 vdd vss

* logic outputs through kit buffers
xbuf_band2 band2_b band2 vdd vss sg13g2_buf_1
xbuf_band1 band1_b band1 vdd vss sg13g2_buf_1
xbuf_band0 band0_b band0 vdd vss sg13g2_buf_1
xbuf_ladder3 ladder3_b ladder3 vdd vss sg13g2_buf_1
xbuf_ladder2 ladder2_b ladder2 vdd vss sg13g2_buf_1
xbuf_ladder1 ladder1_b ladder1 vdd vss sg13g2_buf_1
xbuf_ladder0 ladder0_b ladder0 vdd vss sg13g2_buf_1
xbuf_vgate_bypass vgate_bypass_b vgate_bypass vdd vss sg13g2_buf_1
xbuf_preset preset_b preset vdd vss sg13g2_buf_1
xbuf_pump_en pump_en_b pump_en vdd vss sg13g2_buf_1
xbuf_boost_en boost_en_b boost_en vdd vss sg13g2_buf_1
xbuf_p4 p4_b p4 vdd vss sg13g2_buf_1
xbuf_p3 p3_b p3 vdd vss sg13g2_buf_1
xbuf_p2 p2_b p2 vdd vss sg13g2_buf_1
xbuf_p1 p1_b p1 vdd vss sg13g2_buf_1
xbuf_p0 p0_b p0 vdd vss sg13g2_buf_1

* reference input
xbuf_ref ref ref_clk vdd vss sg13g2_buf_4

* VCO core, coil, gate bias and its pumped rail
xcore outp outn vtune band2_b band1_b band0_b vgate vdd vss vco_core
xcoil outp outn vdd coil
xladder ladder3_b ladder2_b ladder1_b ladder0_b vgate_bypass_b ib_gate vgate vboost vdd vss gate_bias
xboost ref boost_en_b vboost vdd vss gate_boost

* wire estimates at the core ports
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vtune vtune vss 5f
cw_vgate vgate vss 5f
cw_vboost vboost vss 5f

* amplitude detector, clocked by the reference
xpeak outp outn vpk vref vdd vss peak_det
xcomp vpk vref ref amp_ok vdd vss comparator

* dividers and output buffers
xdiv2 outp outn ip in qp qn ib_div2 vdd vss div2
xout ip in clk_out ib_out vdd vss cml2cmos
xfbbuf qp qn mmd_clk ib_fb vdd vss cml2cmos
xmmd mmd_clk p4_b p3_b p2_b p1_b p0_b fb_clk vdd vss mmd
xbias ib_div2 ib_out ib_fb ib_gate vdd vss bias

* phase detector, lock sampler and pump
xpfd ref fb_clk up upb dn dnb vdd vss pfd
xsampler ref up dn early late vdd vss lock_sampler
xcpref iref vdd vss cp_ref
xcp up upb dn dnb pump_en_b iref vcp vdd vss cp

* Zero-volt probe of the pump current, which the benches read as i(xtop.vprobe).
vprobe vcp vctrl 0

* loop filter
xfilter vctrl vtune preset_b vdd vss loop_filter
.ends jiafrac_top
