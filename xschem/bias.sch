v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -400 -120 0 0 0.4 0.4 {}
C {devices/opin.sym} -400 40 0 0 {name=p1 lab=ib_div2}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=ib_out}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ib_fb}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=ib_gate}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {long channel for supply rejection} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mp2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mn1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {unit device} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mn2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=src}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
T {four units, K = 4} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rs w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l17 lab=src}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
T {sets gm, about 14.5 kohm for 50 uA out} 220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mo0 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=ib_div2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 lab=pb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l22 lab=vdd}
T {50 uA, eight core units} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mo1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=ib_out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=pb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mo2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=ib_fb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mo3 l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l45 lab=ib_gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdd}
T {2 uA for the gate-bias replica, a third of a core unit} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Ms1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=kick}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l34 lab=vdd}
T {weak pull-up, well under 1 uA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Ms2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l35 lab=kick}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 lab=nb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l38 lab=vss}
T {clamps kick low once nb is up} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Ms3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l40 lab=kick}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 lab=vss}
T {pulls pb down while kick is high} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l44 lab=pb}
T {about 0.5 pF, keeps consumer kicks off pb} 1620 -60 0 0 0.2 0.2 {}
