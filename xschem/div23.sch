v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2/3 cell} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=modin}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=p}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=modout}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MpF1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=nf1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=f}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three-high pull-up, wide to rise in a half period} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MpE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=nf2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=nf1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=modout}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {as MpF1} 340 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MpP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=nf2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=nf1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {as MpF1} 640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MpC1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=xf}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l14 lab=nf2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {as MpF1, next to x against charge sharing} 940 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MnF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=xf}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=f}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {single pull-down, small load on f} 1240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MnE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xf}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=nf3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=modout}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {two-high, near the single device} 1540 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MnP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=nf3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {as MnE1} 40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MpC2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=yf}
C {devices/lab_pin.sym} 320 170 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {precharge has the whole low half period} 340 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MnX2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=yf}
C {devices/lab_pin.sym} 620 230 0 0 {name=l34 lab=nf4}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 lab=xf}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
T {two-high evaluate, sets clk to f} 640 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MnC2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=nf4}
C {devices/lab_pin.sym} 920 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
T {as MnX2} 940 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MpY3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=f}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l43 lab=yf}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {drives f up into about 8 fF} 1240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MnC3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=f}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l46 lab=nf5}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {two-high pull-down, matches MpY3} 1540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MnY3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=nf5}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=yf}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {as MnC3} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MpI1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l53 lab=fb}
C {devices/lab_pin.sym} 320 370 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l55 lab=f}
C {devices/lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
T {fanout of about 3 toward the out stage} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MnI1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l57 lab=fb}
C {devices/lab_pin.sym} 620 430 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l59 lab=f}
C {devices/lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {half the PMOS} 640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MpO1 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 920 370 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l63 lab=fb}
C {devices/lab_pin.sym} 920 400 0 0 {name=l64 lab=vdd}
T {drives the next cell clock, about 15 fF} 940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MnO1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l67 lab=fb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
T {half the PMOS} 1240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MpK1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l69 lab=f}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l71 lab=fb}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=vdd}
T {keeper, L 1u so stage 3 wins by 20x; holds f while the clock stops} 1540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MnK1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=f}
C {devices/lab_pin.sym} 20 630 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 lab=fb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {keeper, as MpK1} 40 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MpM4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l77 lab=ne1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l79 lab=modin}
C {devices/lab_pin.sym} 320 600 0 0 {name=l80 lab=vdd}
T {parallel pair, one device must lift x alone} 340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MpF4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l81 lab=ne1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l83 lab=f}
C {devices/lab_pin.sym} 620 600 0 0 {name=l84 lab=vdd}
T {as MpM4} 640 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MpC4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l85 lab=xe}
C {devices/lab_pin.sym} 920 570 0 0 {name=l86 lab=ne1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l87 lab=clk}
C {devices/lab_pin.sym} 920 600 0 0 {name=l88 lab=vdd}
T {in series with the pair} 940 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MnM4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 lab=xe}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l90 lab=ne2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l91 lab=modin}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 lab=vss}
T {two-high pull-down} 1240 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MnF4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l93 lab=ne2}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l95 lab=f}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 lab=vss}
T {as MnM4} 1540 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MpC5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 lab=ye}
C {devices/lab_pin.sym} 20 770 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l99 lab=clk}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {precharge, as MpC2} 40 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MnX5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l101 lab=ye}
C {devices/lab_pin.sym} 320 830 0 0 {name=l102 lab=nf6}
C {devices/lab_pin.sym} 280 800 0 0 {name=l103 lab=xe}
C {devices/lab_pin.sym} 320 800 0 0 {name=l104 lab=vss}
T {evaluate, on the path from modin of the previous cell} 340 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MnC5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l105 lab=nf6}
C {devices/lab_pin.sym} 620 830 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l107 lab=clk}
C {devices/lab_pin.sym} 620 800 0 0 {name=l108 lab=vss}
T {as MnX5} 640 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MpY6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l109 lab=eb}
C {devices/lab_pin.sym} 920 770 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l111 lab=ye}
C {devices/lab_pin.sym} 920 800 0 0 {name=l112 lab=vdd}
T {eb rising is the slow edge of modout falling} 940 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MnC6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=eb}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l114 lab=nf7}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l115 lab=clk}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=vss}
T {two-high pull-down} 1240 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MnY6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l117 lab=nf7}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l119 lab=ye}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l120 lab=vss}
T {as MnC6} 1540 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MpI2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l121 lab=modout}
C {devices/lab_pin.sym} 20 970 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l123 lab=eb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {drives e here, modin of the previous cell and the MMD flip-flops} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MnI2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l125 lab=modout}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l127 lab=eb}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l128 lab=vss}
T {half the PMOS} 340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MpK2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l129 lab=eb}
C {devices/lab_pin.sym} 620 970 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l131 lab=modout}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l132 lab=vdd}
T {keeper, as on f} 640 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MnK2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l133 lab=eb}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l135 lab=modout}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l136 lab=vss}
T {keeper, as on f} 940 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw0 m=1 value=3f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l137 lab=out}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l138 lab=vss}
T {wire estimate} 20 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l139 lab=modout}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l140 lab=vss}
T {wire estimate} 320 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l141 lab=f}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l142 lab=vss}
T {wire estimate} 620 1140 0 0 0.2 0.2 {}
