v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vgate}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {cross-coupled pair} 0 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=gate1}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.6u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, L at the 3.3 V rating, W starts band 7 at ss from 1.05 V} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 lab=gate2}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M2 l=0.6u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M1} 640 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l10 lab=gate1}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C1 model=cap_cmim w=31.62e-6 l=31.62e-6 m=1 spiceprefix=X}
T {DC block 1.5 pF, about 6x the gate, k near 0.87} 1240 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l12 lab=gate2}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C2 model=cap_cmim w=31.62e-6 l=31.62e-6 m=1 spiceprefix=X}
T {matches C1} 1840 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l13 lab=vgate}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l14 lab=gate1}
C {sg13g2_pr/rhigh.sym} 2400 -200 0 0 {name=R1 w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10 kohm, 18 ns with the gate node} 2440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l15 lab=vgate}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l16 lab=gate2}
C {sg13g2_pr/rhigh.sym} 3000 -200 0 0 {name=R2 w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches R1} 3040 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 70 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 0 100 0 0 {name=Cw1 m=1 value=5f}
T {wire estimate, drain to DC block} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 70 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 600 130 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 600 100 0 0 {name=Cw2 m=1 value=5f}
T {wire estimate, drain to DC block} 640 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l21 lab=gate1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 1200 100 0 0 {name=Cw3 m=1 value=5f}
T {wire estimate, DC block to gate} 1240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l23 lab=gate2}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 1800 100 0 0 {name=Cw4 m=1 value=5f}
T {wire estimate, DC block to gate} 1840 80 0 0 0.2 0.2 {}
T {varactor sections, AC-coupled} 0 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 lab=vtune}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=varap}
C {devices/lab_pin.sym} 20 530 0 0 {name=l27 lab=vtune}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 500 0 0 {name=MAp l=0.2u w=5u ng=2 m=18 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {middle section, 18 cells of 5/0.2 um, bias 0.75 vdd} 40 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 470 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 600 530 0 0 {name=l30 lab=varap}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CAp model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
T {coupling 180 fF, keeps the gate within 1.65 V} 640 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l31 lab=vbiasa}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l32 lab=varap}
C {sg13g2_pr/rhigh.sym} 1200 500 0 0 {name=RAp w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10 kohm feed, under 10 ns} 1240 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l33 lab=varap}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 1800 500 0 0 {name=CwAp m=1 value=2f}
T {wire estimate} 1840 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l35 lab=vtune}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l36 lab=varan}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l37 lab=vtune}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 500 0 0 {name=MAn l=0.2u w=5u ng=2 m=18 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the other side} 2440 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l40 lab=varan}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=CAn model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
T {matches the other side} 3040 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 770 0 0 {name=l41 lab=vbiasa}
C {devices/lab_pin.sym} 0 830 0 0 {name=l42 lab=varan}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RAn w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches the other side} 40 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 770 0 0 {name=l43 lab=varan}
C {devices/lab_pin.sym} 600 830 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CwAn m=1 value=2f}
T {wire estimate} 640 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l45 lab=vtune}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l46 lab=varbp}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l47 lab=vtune}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 800 0 0 {name=MBp l=0.2u w=5u ng=2 m=6 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {low section, 6 cells, bias 0.625 vdd} 1240 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l50 lab=varbp}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CBp model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
T {coupling 60 fF, keeps the gate within 1.65 V} 1840 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l51 lab=vbiasb}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l52 lab=varbp}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RBp w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10 kohm feed, under 10 ns} 2440 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l53 lab=varbp}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 3000 800 0 0 {name=CwBp m=1 value=2f}
T {wire estimate} 3040 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l55 lab=vtune}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l56 lab=varbn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l57 lab=vtune}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1100 0 0 {name=MBn l=0.2u w=5u ng=2 m=6 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the other side} 40 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l60 lab=varbn}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CBn model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
T {matches the other side} 640 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l61 lab=vbiasb}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l62 lab=varbn}
C {sg13g2_pr/rhigh.sym} 1200 1100 0 0 {name=RBn w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches the other side} 1240 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l63 lab=varbn}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1800 1100 0 0 {name=CwBn m=1 value=2f}
T {wire estimate} 1840 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l65 lab=vtune}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l66 lab=varcp}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l67 lab=vtune}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 1100 0 0 {name=MCp l=0.2u w=5u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {high section, 16 cells, bias 0.95 vdd, weak coupling for the oxide} 2440 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l70 lab=varcp}
C {sg13g2_pr/cap_cmim.sym} 3000 1100 0 0 {name=CCp model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
T {coupling 70 fF, keeps the gate within 1.65 V} 3040 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l71 lab=vbiasc}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l72 lab=varcp}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=RCp w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10 kohm feed, under 10 ns} 40 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l73 lab=varcp}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 600 1400 0 0 {name=CwCp m=1 value=2f}
T {wire estimate} 640 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l75 lab=vtune}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l76 lab=varcn}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l77 lab=vtune}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 1400 0 0 {name=MCn l=0.2u w=5u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the other side} 1240 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l80 lab=varcn}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CCn model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
T {matches the other side} 1840 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l81 lab=vbiasc}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l82 lab=varcn}
C {sg13g2_pr/rhigh.sym} 2400 1400 0 0 {name=RCn w=0.5e-6 l=3.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches the other side} 2440 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1370 0 0 {name=l83 lab=varcn}
C {devices/lab_pin.sym} 3000 1430 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 3000 1400 0 0 {name=CwCn m=1 value=2f}
T {wire estimate} 3040 1380 0 0 0.2 0.2 {}
T {section and bank bias} 0 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l86 lab=vbiasc}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R10 w=1e-6 l=1.383e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2.2 kohm, 40 uA string keeps the taps quiet; vbiasc at 0.925 vdd} 40 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l87 lab=vbiasc}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l88 lab=vbiasa}
C {sg13g2_pr/rhigh.sym} 600 1800 0 0 {name=R11 w=1e-6 l=5.335e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {8.1 kohm; vbiasa at 0.66 vdd keeps the section-A gate-bulk at the start-up swing below 1.6 V} 640 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l89 lab=vbiasa}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l90 lab=vbiasb}
C {sg13g2_pr/rhigh.sym} 1200 1800 0 0 {name=R12 w=1e-6 l=1.186e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.9 kohm; vbiasb at 0.59 vdd, below section A} 1240 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l91 lab=vbiasb}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l92 lab=vbank}
C {sg13g2_pr/rhigh.sym} 1800 1800 0 0 {name=R13 w=1e-6 l=5.335e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {8.1 kohm} 1840 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l93 lab=vbank}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 1800 0 0 {name=R14 w=1e-6 l=6.52e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {9.8 kohm, vbank at 0.33 vdd keeps the off bank nodes below 1.6 V at the start-up swing} 2440 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1770 0 0 {name=l95 lab=vbiasc}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=C10 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF, 3 ns} 3040 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l97 lab=vbiasa}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C11 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF, 9 ns} 40 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l99 lab=vbiasb}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=C12 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF, 10 ns} 640 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l101 lab=vbank}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=C14 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF, takes the channel charge of a bank switching off with under 0.1 V of dip} 1240 2080 0 0 0.2 0.2 {}
T {local return on vtune} 0 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l103 lab=vtune}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=C13 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
T {C3 of the loop filter, 1 pF, returns the varactor current at 2f} 40 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l105 lab=vtune}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 600 2500 0 0 {name=Cw5 m=1 value=3f}
T {wire estimate} 640 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2470 0 0 {name=l107 lab=vgate}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1200 2500 0 0 {name=Cw6 m=1 value=3f}
T {wire estimate} 1240 2480 0 0 0.2 0.2 {}
T {band bit 0, 1 unit} 0 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l110 lab=bankp0}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=C20 model=cap_cmim w=3.83e-6 l=3.83e-6 m=1 spiceprefix=X}
T {1 x 22 fF} 40 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2870 0 0 {name=l111 lab=outn}
C {devices/lab_pin.sym} 600 2930 0 0 {name=l112 lab=bankn0}
C {sg13g2_pr/cap_cmim.sym} 600 2900 0 0 {name=C21 model=cap_cmim w=3.83e-6 l=3.83e-6 m=1 spiceprefix=X}
T {matches the other side} 640 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l113 lab=bankp0}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l114 lab=band0}
C {devices/lab_pin.sym} 1220 2930 0 0 {name=l115 lab=mid0}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2900 0 0 {name=M20 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switches in series, 16 um a unit, each sees half the swing} 1240 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2870 0 0 {name=l117 lab=mid0}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=l118 lab=band0}
C {devices/lab_pin.sym} 1820 2930 0 0 {name=l119 lab=bankn0}
C {devices/lab_pin.sym} 1820 2900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2900 0 0 {name=M21 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches} 1840 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 2870 0 0 {name=l121 lab=bankp0}
C {devices/lab_pin.sym} 2400 2930 0 0 {name=l122 lab=bandb0}
C {sg13g2_pr/rhigh.sym} 2400 2900 0 0 {name=R20 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm, off nodes at vbank so no pair exceeds 1.6 V} 2440 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2870 0 0 {name=l123 lab=mid0}
C {devices/lab_pin.sym} 3000 2930 0 0 {name=l124 lab=bandb0}
C {sg13g2_pr/rhigh.sym} 3000 2900 0 0 {name=R21 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm} 3040 2880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l125 lab=bankn0}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l126 lab=bandb0}
C {sg13g2_pr/rhigh.sym} 0 3200 0 0 {name=R22 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm} 40 3180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l210 lab=vbank}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l211 lab=band0n}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l212 lab=bandb0}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off nodes held at vbank with 0.8 V of gate drive, where a PMOS had 0.4 V} 640 3180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l131 lab=bandb0}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l132 lab=band0}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the on nodes at vss} 1240 3180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3230 0 0 {name=l214 lab=band0n}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l215 lab=band0}
C {devices/lab_pin.sym} 1820 3170 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 1820 3200 0 0 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {band bit inverted for the bias switch} 1840 3180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 3170 0 0 {name=l218 lab=band0n}
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l219 lab=band0}
C {devices/lab_pin.sym} 2420 3230 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 2420 3200 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 2440 3180 0 0 0.2 0.2 {}
T {band bit 1, 2 units} 0 3440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l135 lab=outp}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l136 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=C22 model=cap_cmim w=5.42e-6 l=5.42e-6 m=1 spiceprefix=X}
T {2 x 22 fF} 40 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 3570 0 0 {name=l137 lab=outn}
C {devices/lab_pin.sym} 600 3630 0 0 {name=l138 lab=bankn1}
C {sg13g2_pr/cap_cmim.sym} 600 3600 0 0 {name=C23 model=cap_cmim w=5.42e-6 l=5.42e-6 m=1 spiceprefix=X}
T {matches the other side} 640 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l139 lab=bankp1}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l140 lab=band1}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l141 lab=mid1}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M22 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switches in series, 16 um a unit, each sees half the swing} 1240 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3570 0 0 {name=l143 lab=mid1}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l144 lab=band1}
C {devices/lab_pin.sym} 1820 3630 0 0 {name=l145 lab=bankn1}
C {devices/lab_pin.sym} 1820 3600 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=M23 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches} 1840 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 3570 0 0 {name=l147 lab=bankp1}
C {devices/lab_pin.sym} 2400 3630 0 0 {name=l148 lab=bandb1}
C {sg13g2_pr/rhigh.sym} 2400 3600 0 0 {name=R23 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm, off nodes at vbank so no pair exceeds 1.6 V} 2440 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 3570 0 0 {name=l149 lab=mid1}
C {devices/lab_pin.sym} 3000 3630 0 0 {name=l150 lab=bandb1}
C {sg13g2_pr/rhigh.sym} 3000 3600 0 0 {name=R24 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm} 3040 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 3570 0 0 {name=l206 lab=bankp1}
C {devices/lab_pin.sym} 3600 3630 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 3600 0 0 {name=C28 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {2.1 fF to vss, the kit's smallest cmim: same reason as bank 2} 3640 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4200 3570 0 0 {name=l208 lab=bankn1}
C {devices/lab_pin.sym} 4200 3630 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 3600 0 0 {name=C29 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {matches} 4240 3580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 3870 0 0 {name=l151 lab=bankn1}
C {devices/lab_pin.sym} 0 3930 0 0 {name=l152 lab=bandb1}
C {sg13g2_pr/rhigh.sym} 0 3900 0 0 {name=R25 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {50 kohm} 40 3880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3930 0 0 {name=l222 lab=vbank}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l223 lab=band1n}
C {devices/lab_pin.sym} 620 3870 0 0 {name=l224 lab=bandb1}
C {devices/lab_pin.sym} 620 3900 0 0 {name=l225 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off nodes held at vbank with 0.8 V of gate drive, where a PMOS had 0.4 V} 640 3880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l157 lab=bandb1}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l158 lab=band1}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the on nodes at vss} 1240 3880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3930 0 0 {name=l226 lab=band1n}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l227 lab=band1}
C {devices/lab_pin.sym} 1820 3870 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 1820 3900 0 0 {name=l229 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3900 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {band bit inverted for the bias switch} 1840 3880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 3870 0 0 {name=l230 lab=band1n}
C {devices/lab_pin.sym} 2380 3900 0 0 {name=l231 lab=band1}
C {devices/lab_pin.sym} 2420 3930 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 2420 3900 0 0 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 2440 3880 0 0 0.2 0.2 {}
T {band bit 2, 4 units} 0 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 4270 0 0 {name=l161 lab=outp}
C {devices/lab_pin.sym} 0 4330 0 0 {name=l162 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 0 4300 0 0 {name=C24 model=cap_cmim w=7.66e-6 l=7.66e-6 m=1 spiceprefix=X}
T {4 x 22 fF} 40 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 4270 0 0 {name=l163 lab=outn}
C {devices/lab_pin.sym} 600 4330 0 0 {name=l164 lab=bankn2}
C {sg13g2_pr/cap_cmim.sym} 600 4300 0 0 {name=C25 model=cap_cmim w=7.66e-6 l=7.66e-6 m=1 spiceprefix=X}
T {matches the other side} 640 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 4270 0 0 {name=l165 lab=bankp2}
C {devices/lab_pin.sym} 1180 4300 0 0 {name=l166 lab=band2}
C {devices/lab_pin.sym} 1220 4330 0 0 {name=l167 lab=mid2}
C {devices/lab_pin.sym} 1220 4300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4300 0 0 {name=M24 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switches in series, 16 um a unit, each sees half the swing} 1240 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 4270 0 0 {name=l169 lab=mid2}
C {devices/lab_pin.sym} 1780 4300 0 0 {name=l170 lab=band2}
C {devices/lab_pin.sym} 1820 4330 0 0 {name=l171 lab=bankn2}
C {devices/lab_pin.sym} 1820 4300 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4300 0 0 {name=M25 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches} 1840 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 4270 0 0 {name=l173 lab=bankp2}
C {devices/lab_pin.sym} 2400 4330 0 0 {name=l174 lab=bandb2}
C {sg13g2_pr/rhigh.sym} 2400 4300 0 0 {name=R26 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm, takes the four-unit nodes to vbank or vss within about 20 ns of a band change} 2440 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 4270 0 0 {name=l175 lab=mid2}
C {devices/lab_pin.sym} 3000 4330 0 0 {name=l176 lab=bandb2}
C {sg13g2_pr/rhigh.sym} 3000 4300 0 0 {name=R27 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm} 3040 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 4270 0 0 {name=l202 lab=bankp2}
C {devices/lab_pin.sym} 3600 4330 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 4300 0 0 {name=C26 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
T {3.6 fF to vss: 3% less of the swing on the off node, below 1.6 V drain-bulk at the ff start-up swing} 3640 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4200 4270 0 0 {name=l204 lab=bankn2}
C {devices/lab_pin.sym} 4200 4330 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 4300 0 0 {name=C27 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
T {matches} 4240 4280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 4570 0 0 {name=l177 lab=bankn2}
C {devices/lab_pin.sym} 0 4630 0 0 {name=l178 lab=bandb2}
C {sg13g2_pr/rhigh.sym} 0 4600 0 0 {name=R28 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm} 40 4580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 4630 0 0 {name=l234 lab=vbank}
C {devices/lab_pin.sym} 580 4600 0 0 {name=l235 lab=band2n}
C {devices/lab_pin.sym} 620 4570 0 0 {name=l236 lab=bandb2}
C {devices/lab_pin.sym} 620 4600 0 0 {name=l237 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4600 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off nodes held at vbank with 0.8 V of gate drive, where a PMOS had 0.4 V} 640 4580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 4570 0 0 {name=l183 lab=bandb2}
C {devices/lab_pin.sym} 1180 4600 0 0 {name=l184 lab=band2}
C {devices/lab_pin.sym} 1220 4630 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1220 4600 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4600 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the on nodes at vss} 1240 4580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 4630 0 0 {name=l238 lab=band2n}
C {devices/lab_pin.sym} 1780 4600 0 0 {name=l239 lab=band2}
C {devices/lab_pin.sym} 1820 4570 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 1820 4600 0 0 {name=l241 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4600 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {band bit inverted for the bias switch} 1840 4580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 4570 0 0 {name=l242 lab=band2n}
C {devices/lab_pin.sym} 2380 4600 0 0 {name=l243 lab=band2}
C {devices/lab_pin.sym} 2420 4630 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2420 4600 0 0 {name=l245 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4600 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 2440 4580 0 0 0.2 0.2 {}
