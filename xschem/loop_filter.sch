v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vtune}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=preset}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=r1a w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=z1}
T {R1, three 6 kOhm units matched to cp_ref} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=r1b w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 lab=z1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 lab=z2}
T {R1 unit 2 of 3} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=r1c w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=z2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=zero}
T {R1 unit 3 of 3} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=c1a model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=zero}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
T {C1, six 15 pF plates} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=c1b model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 lab=zero}
C {devices/lab_pin.sym} 300 30 0 0 {name=l10 lab=vss}
T {C1 plate 2 of 6} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=c1c model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=zero}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=vss}
T {C1 plate 3 of 6} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=c1d model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=zero}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 lab=vss}
T {C1 plate 4 of 6} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=c1e model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 lab=zero}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 lab=vss}
T {C1 plate 5 of 6} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=c1f model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=zero}
C {devices/lab_pin.sym} 700 30 0 0 {name=l18 lab=vss}
T {C1 plate 6 of 6} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=c2 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 200 230 0 0 {name=l20 lab=vss}
T {C2 3 pF} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=r3 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 400 230 0 0 {name=l22 lab=vtune}
T {R3 3 kOhm} 440 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 400 0 0 {name=l25 lab=preset}
C {devices/lab_pin.sym} 40 400 0 0 {name=l26 lab=presetb}
T {smallest kit inverter, the gates are slow anyway} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=mtop l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l27 lab=dtop}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 lab=presetb}
C {devices/lab_pin.sym} 220 370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l30 lab=vdd}
T {wide, so the switch barely shifts the tap} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=rtop w=1u l=20.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l31 lab=dtop}
C {devices/lab_pin.sym} 200 530 0 0 {name=l32 lab=tap}
T {tap at 0.48 vdd, its 2.6 kOhm presets C1 in about 1 us} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=rbot w=1u l=19.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l33 lab=tap}
C {devices/lab_pin.sym} 200 630 0 0 {name=l34 lab=dbot}
T {lower leg of the tap} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=mbot l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l35 lab=dbot}
C {devices/lab_pin.sym} 180 700 0 0 {name=l36 lab=preset}
C {devices/lab_pin.sym} 220 730 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l38 lab=vss}
T {wide, as mtop} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=mzn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l39 lab=zero}
C {devices/lab_pin.sym} 380 500 0 0 {name=l40 lab=preset}
C {devices/lab_pin.sym} 420 530 0 0 {name=l41 lab=tap}
C {devices/lab_pin.sym} 420 500 0 0 {name=l42 lab=vss}
T {C1 is preset directly, through R1 it would take 10 us} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=mzp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l43 lab=zero}
C {devices/lab_pin.sym} 580 500 0 0 {name=l44 lab=presetb}
C {devices/lab_pin.sym} 620 470 0 0 {name=l45 lab=tap}
C {devices/lab_pin.sym} 620 500 0 0 {name=l46 lab=vdd}
T {PMOS half of the C1 gate, twice mzn} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=mtn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l47 lab=vtune}
C {devices/lab_pin.sym} 380 650 0 0 {name=l48 lab=preset}
C {devices/lab_pin.sym} 420 680 0 0 {name=l49 lab=tap}
C {devices/lab_pin.sym} 420 650 0 0 {name=l50 lab=vss}
T {vtune gate, small for little leakage into C3} 440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=mtp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 680 0 0 {name=l51 lab=vtune}
C {devices/lab_pin.sym} 580 650 0 0 {name=l52 lab=presetb}
C {devices/lab_pin.sym} 620 620 0 0 {name=l53 lab=tap}
C {devices/lab_pin.sym} 620 650 0 0 {name=l54 lab=vdd}
T {PMOS half of the vtune gate} 640 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 200 0 0 {name=cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l55 lab=vtune}
C {devices/lab_pin.sym} 800 230 0 0 {name=l56 lab=vss}
T {wire estimate} 840 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 200 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 170 0 0 {name=l57 lab=vctrl}
C {devices/lab_pin.sym} 900 230 0 0 {name=l58 lab=vss}
T {wire estimate} 940 150 0 0 0.2 0.2 {}

T {C3 (1 pF) sits inside vco_core as the local return of the varactors} 640 150 0 0 0.2 0.2 {}