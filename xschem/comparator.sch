v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mt l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {tail switch} 40 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Min1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} -220 200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 230 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
T {16 um2 for 1.4 mV pair sigma, gain hides the latch} -160 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Min2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {matches Min1} 240 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Mn1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l13 lab=on}
C {devices/lab_pin.sym} -220 0 0 0 {name=l14 lab=op}
C {devices/lab_pin.sym} -180 30 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} -180 0 0 0 {name=l16 lab=vss}
T {2 um2, fast regeneration} -160 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mn2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=op}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=on}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
T {matches Mn1} 240 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=Mp1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l21 lab=on}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l22 lab=op}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l24 lab=vdd}
T {1 um2 for matching} -160 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mp2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l25 lab=op}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l28 lab=vdd}
T {matches Mp1} 240 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=Mr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -170 0 0 {name=l29 lab=on}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} -580 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l32 lab=vdd}
T {precharge, minimum size} -560 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mr2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l33 lab=op}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=Mr3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 30 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -620 0 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -580 0 0 0 {name=l40 lab=vdd}
T {clears the pair drains too} -560 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mr4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l45 lab=set}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=on}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l48 lab=vdd}
T {weak pull-up lowers the threshold} 1040 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=on}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l53 lab=rst}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l54 lab=op}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mi4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l61 lab=sq}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l62 lab=rst}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l64 lab=vdd}
T {series pull-up, doubled} 1640 -450 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l67 lab=sq}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l72 lab=vss}
T {logic, minimum size} 1640 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Ms4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Ms5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l77 lab=sqb}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Ms6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l83 lab=sqb}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Ms7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Ms8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=Mo1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l96 lab=vdd}
T {drives the logic input} 2640 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l97 lab=out}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 0 670 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 0 730 0 0 {name=l102 lab=vss}
T {wire estimate} 40 650 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 700 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 400 670 0 0 {name=l103 lab=out}
C {devices/lab_pin.sym} 400 730 0 0 {name=l104 lab=vss}
T {wire estimate} 440 650 0 0 0 0.2 0.2 {}
