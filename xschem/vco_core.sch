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
T {cross-coupled pair} 0 -560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.26u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=gate1}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {L twice minimum for flicker, W holds class C at ss in band 7} 40 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M2 l=0.26u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l6 lab=gate2}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l8 lab=vss}
T {matches M1} 640 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l10 lab=gate1}
T {DC block, about 6x the gate capacitance} 40 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l12 lab=gate2}
T {matches C1} 640 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -200 0 0 {name=R1 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 lab=vgate}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l14 lab=gate1}
T {gate feed, 20 kohm, corner near 7 MHz} 240 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -200 0 0 {name=R2 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l15 lab=vgate}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l16 lab=gate2}
T {matches R1} 840 -220 0 0 0 0.2 0.2 {}
T {varactors, gates on the tank} 0 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=M3 l=0.2u w=5u ng=2 m=26 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=vtune}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vtune}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {cells of 5/0.2 um, each with its own gate contact so Q stays near 40} 40 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 200 0 0 {name=M4 l=0.2u w=5u ng=2 m=26 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=vtune}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 lab=vtune}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {matches M3} 640 180 0 0 0 0.2 0.2 {}
T {varactors, AC-coupled and biased lower} 1200 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 200 0 0 {name=M5 l=0.2u w=5u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l25 lab=vtune}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 lab=varg1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l27 lab=vtune}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l28 lab=vss}
T {second section, gates 0.3 V lower to spread the C-V step over vtune} 1240 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 200 0 0 {name=M6 l=0.2u w=5u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l29 lab=vtune}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l30 lab=varg2}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l31 lab=vtune}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l32 lab=vss}
T {matches M5} 1840 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C3 model=cap_cmim w=26.71e-6 l=26.71e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l34 lab=varg1}
T {coupling, 4x the largest section C} 1240 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C4 model=cap_cmim w=26.71e-6 l=26.71e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l36 lab=varg2}
T {matches C3} 1840 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=R3 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l37 lab=vvar}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l38 lab=varg1}
T {bias feed, 50 kohm} 1440 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 400 0 0 {name=R4 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l39 lab=vvar}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l40 lab=varg2}
T {matches R3} 2040 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R5 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l42 lab=vvar}
T {divider, vvar at 3/4 of vdd, 6 uA} 1240 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 600 0 0 {name=R6 w=0.5e-6 l=50.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l43 lab=vvar}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l44 lab=vss}
T {150 kohm} 1440 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C5 model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l45 lab=vvar}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l46 lab=vss}
T {5 pF, divider noise corner near 850 kHz} 1640 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C6 model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l48 lab=outn}
T {fixed 0.29 pF, places the top band} 1240 -220 0 0 0 0.2 0.2 {}
T {band bit 0, 1 unit} 0 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C10 model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 0 930 0 0 {name=l50 lab=bankp0}
T {1 x 70 fF unit} 40 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C11 model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 600 930 0 0 {name=l52 lab=bankn0}
T {matches the other side} 640 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l53 lab=bankp0}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l54 lab=band0}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l55 lab=bankn0}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l56 lab=vss}
T {20 um a unit, branch Q near 40} 240 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R10 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l57 lab=bankp0}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l58 lab=bandb0}
T {50 kohm, holds the switch nodes at vdd when off} 40 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1300 0 0 {name=R11 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l59 lab=bankn0}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l60 lab=bandb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l61 lab=bandb0}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l62 lab=band0}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l64 lab=vdd}
T {bias inverter} 440 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l65 lab=bandb0}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l66 lab=band0}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l68 lab=vss}
T {band bit 1, 2 units} 1200 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C12 model=cap_cmim w=9.66e-6 l=9.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l70 lab=bankp1}
T {2 x 70 fF unit} 1240 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C13 model=cap_cmim w=9.66e-6 l=9.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l72 lab=bankn1}
T {matches the other side} 1840 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M11 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l73 lab=bankp1}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l74 lab=band1}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l75 lab=bankn1}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l76 lab=vss}
T {20 um a unit, branch Q near 40} 1440 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1300 0 0 {name=R12 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l77 lab=bankp1}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l78 lab=bandb1}
T {50 kohm, holds the switch nodes at vdd when off} 1240 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1300 0 0 {name=R13 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l79 lab=bankn1}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l80 lab=bandb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l81 lab=bandb1}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l82 lab=band1}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l84 lab=vdd}
T {bias inverter} 1640 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l85 lab=bandb1}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l86 lab=band1}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l88 lab=vss}
T {band bit 2, 4 units} 2400 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C14 model=cap_cmim w=13.66e-6 l=13.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l90 lab=bankp2}
T {4 x 70 fF unit} 2440 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=C15 model=cap_cmim w=13.66e-6 l=13.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l92 lab=bankn2}
T {matches the other side} 3040 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=M12 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l93 lab=bankp2}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l94 lab=band2}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l95 lab=bankn2}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l96 lab=vss}
T {20 um a unit, branch Q near 40} 2640 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1300 0 0 {name=R14 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l97 lab=bankp2}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l98 lab=bandb2}
T {50 kohm, holds the switch nodes at vdd when off} 2440 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 1300 0 0 {name=R15 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 1270 0 0 {name=l99 lab=bankn2}
C {devices/lab_pin.sym} 2600 1330 0 0 {name=l100 lab=bandb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l101 lab=bandb2}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l102 lab=band2}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l104 lab=vdd}
T {bias inverter} 2840 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1700 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1670 0 0 {name=l105 lab=bandb2}
C {devices/lab_pin.sym} 2780 1700 0 0 {name=l106 lab=band2}
C {devices/lab_pin.sym} 2820 1730 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2820 1700 0 0 {name=l108 lab=vss}
