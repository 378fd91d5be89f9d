* Multi-modulus divider, ratios 8 to 31

* The P present when out rises sets the length of the period that this edge
* begins. P is registered three input periods before out rises, so P may change
* at any time after out rises and must settle within N - 3 input periods of it
* (2.7 ns at ratio 8 and 1.79 GHz, less the flip-flop setup time).

.subckt mmd clk p4 p3 p2 p1 p0 out vdd vss

* Divider chain
xcell1 clk e2 q0 e1 o1 vdd vss div23
xcell2 o1 e3 q1 e2 o2 vdd vss div23
xcell3 o2 e4 q2 e3 o3 vdd vss div23
xcell4 c4 vdd q3 e4 o4 vdd vss div23

* Park the fourth cell below ratio 16
* Its clock stops once it holds out low and modout high, which is the state it
* must restart from, so the first period after a change to 16 or more is right.
* The keepers in div23 hold that state while the clock is stopped.
xpark en4 o4 e4 q4b vdd vss sg13g2_nand3b_1
xgate c4 o3 en4 vdd vss sg13g2_lgcp_1

* Register P when modout of the third cell rises
* Every cell uses its bit within the eight input periods after out rises, and
* this edge comes before the first of them and after the last of the previous period.
xstrobe strobe e3 vdd vss sg13g2_buf_1
xreg0 q0 nc0 strobe p0 vdd vdd vss sg13g2_dfrbp_1
xreg1 q1 nc1 strobe p1 vdd vdd vss sg13g2_dfrbp_1
xreg2 q2 nc2 strobe p2 vdd vdd vss sg13g2_dfrbp_1
xreg3 q3 nc3 strobe p3 vdd vdd vss sg13g2_dfrbp_1
xreg4 nc4 q4b strobe p4 vdd vdd vss sg13g2_dfrbp_1

* Retime with the input clock
xretime rt nc5 clk e2 vdd vdd vss sg13g2_dfrbp_1
xout out rt vdd vss sg13g2_buf_2

.ends
