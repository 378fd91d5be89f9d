** small gate_boost for the flattening tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
xlast X net1 VDD VSS sg13g2_inv_1
.ends
.subckt gate_boost clk en vboost vdd vss
*.PININFO clk:I en:I vboost:O vdd:B vss:B
xphase1 phase1 clk vdd vss sg13g2_buf_1
XCfly1 fly1 phase1 cap_cmim w=24e-6 l=24e-6 m=1
XMn1 fly1 fly2 vdd vss sg13_hv_nmos w=8u l=0.45u
+ ng=2 m=1
XMp1 fly1 fly2 vboost vboost sg13_hv_pmos w=12u l=0.45u ng=2 m=1
Cw1 fly1 vss 10f m=1
.ends
