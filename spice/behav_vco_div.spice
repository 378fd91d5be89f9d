* Phase-domain VCO and divider

.subckt behav_vco_div vtune p4 p3 p2 p1 p0 fb vdd vss
+ f0=3.3e9 v0=0.575 k1=220e6 k2=0 k3=0 pinit=13 delay=100p phase=0 cvar=300f

* The VCO is never simulated at 3.3 GHz. A digital oscillator runs at
* f_vco(vtune)/(2P) and its rising edge is fb, so ngspice steps at the
* reference rate. f_vco is a polynomial about v0 fitted to the VCO sweep.

* varactor gate load on vtune
cvar vtune vss {cvar}

* hold the ratio for a whole fb period
* The word is latched on the oscillator's own rising edge, so each period
* runs exactly 2P VCO cycles and the logic's update after fb never splits one.
* p4 to p0 are logic nodes straight from the co-simulation.
alatch4 p4 osc NULL NULL q4 NULL hold
alatch3 p3 osc NULL NULL q3 NULL hold
alatch2 p2 osc NULL NULL q2 NULL hold
alatch1 p1 osc NULL NULL q1 NULL hold
alatch0 p0 osc NULL NULL q0 NULL hold
.model hold d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
aword [q4 q3 q2 q1 q0] [w4 w3 w2 w1 w0] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)

* ratio and VCO frequency
* A word below 8 only occurs before the first fb edge, where pinit stands in.
bratio ratio 0 V = 16*v(w4)+8*v(w3)+4*v(w2)+2*v(w1)+v(w0) < 7.5 ? pinit : 16*v(w4)+8*v(w3)+4*v(w2)+2*v(w1)+v(w0)
bvco fvco 0 V = (f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)^2 + k3*(v(vtune)-v0)^3)*1e-9
* Floor the rate at 10 MHz to keep the oscillator running before the first solution.
brate rate 0 V = max(v(fvco)/(2*v(ratio)), 0.01)

* fb oscillator, control in GHz
* The short high time puts the falling edge near the reference's falling edge
* in lock, which saves the simulator one burst of short steps a cycle.
* d_osc reports a zero frequency once, at its first call before any input is
* read. The message is harmless.
aosc rate osc divider
.model divider d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.25 init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)

* divider delay and output driver
* The delay sits after the latch on purpose. A ratio change that lags the
* phase wrap biases the mean period by delay times the spread of P.
adelay osc fbq late
.model late d_buffer(rise_delay={delay} fall_delay={delay})
aout [fbq] [fbd] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
bfbd fbs 0 V = v(fbd)*v(vdd,vss) + v(vss)
xbuf fb fbs vdd vss sg13g2_buf_1
.ends behav_vco_div
