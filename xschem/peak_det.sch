v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=vpk}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {about 7 fF, with Cp1 passes 0.38 of the swing so that the gate stays near 1.5 V at the ff start-up swing} 40 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cc2 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=gn}
T {matches Cc1} 440 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=Rg1 w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=vb}
T {50k, short to keep its capacitance low} 40 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=Rg2 w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l7 lab=gn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l8 lab=vb}
T {matches Rg1} 440 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=Rtop w=0.5u l=19.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=vr}
T {vr at 0.82 and vb at 0.78 of vdd} 840 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=Rbot w=0.5u l=84u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l11 lab=vb}
C {devices/lab_pin.sym} 800 230 0 0 {name=l12 lab=vss}
T {about 3.8 uA in the divider} 840 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=gp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=vpk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {light gate load, 5.5 mV Vth sigma} 40 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l19 lab=vpk}
C {devices/lab_pin.sym} 420 400 0 0 {name=l20 lab=vss}
T {matches M1} 440 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l22 lab=vr}
C {devices/lab_pin.sym} 820 430 0 0 {name=l23 lab=vref}
C {devices/lab_pin.sym} 820 400 0 0 {name=l24 lab=vss}
T {replica of M1 and M2 at vr, two devices so that both sides carry the same current density} 840 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=Rd1 w=0.5u l=68u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=vpk}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
T {200k, about 3 uA} 40 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=Rd2 w=0.5u l=68u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l27 lab=vref}
C {devices/lab_pin.sym} 400 630 0 0 {name=l28 lab=vss}
T {matches Rd1} 440 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Ch1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l29 lab=vpk}
C {devices/lab_pin.sym} 0 830 0 0 {name=l30 lab=vss}
T {300 fF, 60 ns decay, absorbs kickback} 40 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Ch2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 400 830 0 0 {name=l32 lab=vss}
T {matches Ch1} 440 750 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 800 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 800 770 0 0 {name=l33 lab=vb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l34 lab=vss}
T {wire estimate} 840 750 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l35 lab=vpk}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l36 lab=vss}
T {wire estimate} 1240 750 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 800 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l37 lab=vref}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l38 lab=vss}
T {wire estimate} 1640 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cp1 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l39 lab=gp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l40 lab=vss}
T {about 9 fF} 40 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=Cp2 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l42 lab=vss}
T {matches Cp1} 440 -250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=Rmid w=0.5u l=4.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l43 lab=vr}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l44 lab=vb}
T {vr - vb of 0.04 vdd sets the 0.8 V threshold} 1240 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=vr}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
T {matches M3} 1240 350 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 800 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l49 lab=vr}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l50 lab=vss}
T {wire estimate} 2040 750 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l51 lab=gp}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l52 lab=vss}
T {wire estimate} 2440 750 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 800 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l53 lab=gn}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l54 lab=vss}
T {wire estimate} 2840 750 0 0 0 0.2 0.2 {}
