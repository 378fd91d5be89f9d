v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS buffer} -400 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {50 uA reference} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rp w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=outp}
T {about 1.2 kohm, 0.6 V swing} 220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rn w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mdp l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {switches fully on a 0.3 V divider swing} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mdn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mtail l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {ten times the diode, 500 uA} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cc model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l22 lab=self}
T {about 100 fF} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=Rf w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l23 lab=self}
C {devices/lab_pin.sym} 200 330 0 0 {name=l24 lab=stage1}
T {about 55 kohm, holds self at the trip point} 220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mp1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l25 lab=stage1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=self}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 lab=stage1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 lab=self}
C {devices/lab_pin.sym} 420 430 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
T {P/N 3 puts the trip near mid-supply} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cd model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l34 lab=dummy}
T {matches the load on outp} 620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=Rd w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l35 lab=dummy}
C {devices/lab_pin.sym} 800 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Mp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l37 lab=stage2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l38 lab=stage1}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l40 lab=vdd}
T {same as the first stage} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l41 lab=stage2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 lab=stage1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=Cc2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l45 lab=stage2}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l46 lab=center}
T {second coupling, stage2 does not swing rail to rail at ss and -40 C} 1820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=Rf2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l47 lab=center}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l48 lab=stage3}
T {centers stage3 on its own trip point} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Mp3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l49 lab=stage3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=center}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
T {fanout of two} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mn3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l53 lab=stage3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=center}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Mp4 l=0.13u w=17.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l58 lab=stage3}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l60 lab=vdd}
T {P/N 2.5, drives 100 fF} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Mn4 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=stage3}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cw0 m=1 value=2f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l66 lab=vss}
T {wire estimate} 20 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 200 570 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 200 630 0 0 {name=l68 lab=vss}
T {wire estimate} 220 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 400 570 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 400 630 0 0 {name=l70 lab=vss}
T {wire estimate} 420 540 0 0 0.2 0.2 {}
