v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2} -400 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ip}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {50 uA reference, wide for a low tail saturation voltage} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rm1 w=1u l=2.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 lab=in}
T {about 825 ohm, 0.5 V swing at 0.6 mA} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rm2 w=1u l=2.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 200 430 0 0 {name=l8 lab=ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mmt1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=qn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l11 lab=track_m}
C {devices/lab_pin.sym} 420 400 0 0 {name=l12 lab=vss}
T {wide for a low Vgs, which lifts the tail above the low clock level} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mmt2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l13 lab=ip}
C {devices/lab_pin.sym} 580 400 0 0 {name=l14 lab=qp}
C {devices/lab_pin.sym} 620 430 0 0 {name=l15 lab=track_m}
C {devices/lab_pin.sym} 620 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mmh1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=ip}
C {devices/lab_pin.sym} 820 430 0 0 {name=l19 lab=hold_m}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 lab=vss}
T {hold pair, wider than the track pair to slow self-oscillation} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mmh2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l21 lab=ip}
C {devices/lab_pin.sym} 980 400 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l23 lab=hold_m}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mmc1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l25 lab=track_m}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=clkp}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l27 lab=tail_m}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l28 lab=vss}
T {clock pair, wide for a low Vgs so that the tail stays in saturation with the gates at clk_cm} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Mmc2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l29 lab=hold_m}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l30 lab=clkn}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l31 lab=tail_m}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mmtail l=0.26u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l33 lab=tail_m}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l36 lab=vss}
T {15 times the diode, 0.46 to 1.2 mA over the corners} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rs1 w=1u l=3.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l38 lab=qn}
T {4% longer than Rs2 on purpose. A balanced netlist rests at the metastable point in simulation and never starts dividing.} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rs2 w=1u l=2.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l40 lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mst1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l41 lab=qn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l42 lab=ip}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l43 lab=track_s}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l44 lab=vss}
T {wide for a low Vgs, which lifts the tail above the low clock level} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mst2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l45 lab=qp}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l47 lab=track_s}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Msh1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l49 lab=qn}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l50 lab=qp}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l51 lab=hold_s}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l52 lab=vss}
T {hold pair, wider than the track pair to slow self-oscillation} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Msh2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l53 lab=qp}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l54 lab=qn}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l55 lab=hold_s}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Msc1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l57 lab=track_s}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l58 lab=clkn}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l59 lab=tail_s}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l60 lab=vss}
T {clock pair, driven like the master's} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Msc2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l61 lab=hold_s}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l62 lab=clkp}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l63 lab=tail_s}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mstail l=0.26u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l65 lab=tail_s}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l68 lab=vss}
T {15 times the diode} 1640 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw0 m=1 value=3f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l69 lab=inp}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l70 lab=vss}
T {wire estimate} 20 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1800 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l71 lab=inn}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l72 lab=vss}
T {wire estimate} 220 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1800 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l73 lab=ip}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l74 lab=vss}
T {wire estimate} 420 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1800 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l75 lab=in}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l76 lab=vss}
T {wire estimate} 620 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1800 0 0 {name=Cw4 m=1 value=3f}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l77 lab=qp}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l78 lab=vss}
T {wire estimate} 820 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1800 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l79 lab=qn}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l80 lab=vss}
T {wire estimate} 1020 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Cc1 model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l81 lab=inp}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l82 lab=clkp}
T {about 43 fF into the gates of Mmc1 and Msc2, which pass 0.56 of the tank swing and load the tank with at most 25 fF} 20 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=Cc2 model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l84 lab=clkn}
C {sg13g2_pr/rhigh.sym} 800 1400 0 0 {name=Rb1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l89 lab=clkp}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l90 lab=clk_cm}
T {about 120 kohm, high-pass corner near 16 MHz} 820 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1400 0 0 {name=Rb2 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l91 lab=clkn}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l92 lab=clk_cm}
C {sg13g2_pr/rhigh.sym} 1200 1400 0 0 {name=Rtop w=0.5u l=35u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l94 lab=clk_cm}
T {clk_cm at 0.65 of vdd. Lower and the tails leave saturation at ss and -40 C, which shrinks the output swing; higher and a clock gate nears 1.65 V to bulk at the ff start-up swing.} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1400 0 0 {name=Rbot w=0.5u l=65u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l95 lab=clk_cm}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l96 lab=vss}
T {4.4 uA through both} 1420 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=Ccm model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l97 lab=clk_cm}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw6 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l99 lab=clkp}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l100 lab=vss}
T {wire estimate} 1220 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1800 0 0 {name=Cw7 m=1 value=2f}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l101 lab=clkn}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l102 lab=vss}
T {wire estimate} 1420 1740 0 0 0.2 0.2 {}
