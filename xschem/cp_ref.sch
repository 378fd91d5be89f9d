v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rt0 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=d1}
T {divider unit, three on top and one below give vdd/4} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=rt1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 lab=d1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 lab=d2}
T {upper unit 2 of 3} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=rt2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=d2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=d3}
T {upper unit 3 of 3} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=rb0 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l7 lab=d3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l8 lab=vss}
T {lower unit, 11 uA through the divider} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=mb l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {tail bias diode, about 10 uA} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=rbias w=0.5u l=22u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 200 130 0 0 {name=l14 lab=vss}
T {crude bias, the tail needs no precision} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=mt l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
T {tail, mirrors the bias diode} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=m1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 380 100 0 0 {name=l20 lab=d3}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 420 100 0 0 {name=l22 lab=vdd}
T {wide pair stays in weak inversion for headroom} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=m2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=g}
C {devices/lab_pin.sym} 580 100 0 0 {name=l24 lab=sense}
C {devices/lab_pin.sym} 620 70 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=l26 lab=vdd}
T {matches m1} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=m3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 380 250 0 0 {name=l28 lab=x}
C {devices/lab_pin.sym} 420 280 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l30 lab=vss}
T {long mirror load} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=m4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=g}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=x}
C {devices/lab_pin.sym} 620 280 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 lab=vss}
T {matches m3} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=cc model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 0 {name=l35 lab=g}
C {devices/lab_pin.sym} 800 280 0 0 {name=l36 lab=vss}
T {0.35 pF dominant pole on the gate} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=mo l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=iref}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=g}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=sense}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {wide output device keeps the OTA output low} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=rr0 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l41 lab=sense}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l42 lab=s1}
T {five units of R1, so iref tracks vdd over R1} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=rr1 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l43 lab=s1}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l44 lab=s2}
T {reference unit 2 of 5} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=rr2 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l46 lab=s3}
T {reference unit 3 of 5} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=rr3 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l47 lab=s3}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l48 lab=s4}
T {reference unit 4 of 5} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=rr4 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l49 lab=s4}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l50 lab=vss}
T {reference unit 5 of 5} 1040 350 0 0 0.2 0.2 {}
