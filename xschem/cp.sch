v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mpd l=3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reference diode, 10 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=mpn l=3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=ncas}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {one unit feeds the NMOS diode} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=rshift w=1u l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=ncas}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=nbias}
T {22 kOhm lifts the cascode gate 0.22 V above nbias} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=mnd l=3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 180 150 0 0 {name=l12 lab=nbias}
C {devices/lab_pin.sym} 220 180 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l14 lab=vss}
T {four 6u fingers, 2.5 uA each, long for output resistance} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=mpu l=3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=su}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=iref}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
T {UP source, three units for 30 uA, low Vdsat for 0.85 V at 1.14 V} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=msu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 380 150 0 0 {name=l20 lab=upb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 lab=su}
C {devices/lab_pin.sym} 420 150 0 0 {name=l22 lab=vdd}
T {UP switch to out, 40 mV drop at 30 uA} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=msud l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l23 lab=dump}
C {devices/lab_pin.sym} 580 150 0 0 {name=l24 lab=up}
C {devices/lab_pin.sym} 620 120 0 0 {name=l25 lab=su}
C {devices/lab_pin.sym} 620 150 0 0 {name=l26 lab=vdd}
T {UP switch to dump, same as msu} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=mnu l=3u w=73.7u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=sdc}
C {devices/lab_pin.sym} 380 600 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 420 630 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l30 lab=vss}
T {DN source, twelve 6.14u fingers match UP} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=mnuc l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l31 lab=sd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l32 lab=ncas}
C {devices/lab_pin.sym} 420 480 0 0 {name=l33 lab=sdc}
C {devices/lab_pin.sym} 420 450 0 0 {name=l34 lab=vss}
T {DN cascode, wide for a low Vgs, so 0.30 V at vctrl still works} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=msd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 380 300 0 0 {name=l36 lab=dn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l37 lab=sd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l38 lab=vss}
T {DN switch to out, 30 mV drop at 30 uA} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=msdd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=dump}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 lab=dnb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=sd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
T {DN switch to dump, same as msd} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=moff l=6u w=19.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l43 lab=offc}
C {devices/lab_pin.sym} 780 600 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 820 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l46 lab=vss}
T {offset sink, 20% of Icp sets the static error near 1.7 ns} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=moffc l=1u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 780 450 0 0 {name=l48 lab=ncas}
C {devices/lab_pin.sym} 820 480 0 0 {name=l49 lab=offc}
C {devices/lab_pin.sym} 820 450 0 0 {name=l50 lab=vss}
T {offset cascode, DN cascode density} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=mna l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l51 lab=xa}
C {devices/lab_pin.sym} 980 150 0 0 {name=l52 lab=vctrl}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l53 lab=ta}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l54 lab=vss}
T {NMOS pair, half-micron length for offset} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=mnb l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l55 lab=dump}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l56 lab=dump}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l57 lab=ta}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l58 lab=vss}
T {matches mna} 1240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=mpa l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l59 lab=xa}
C {devices/lab_pin.sym} 980 0 0 0 {name=l60 lab=xa}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l62 lab=vdd}
T {mirror load, 10 uA a side} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=mpb l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l63 lab=dump}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l64 lab=xa}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l66 lab=vdd}
T {matches mpa} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=mnt l=3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l67 lab=ta}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l68 lab=nbias}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l70 lab=vss}
T {20 uA tail, NMOS pair covers the upper range} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=mpt l=3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l71 lab=tb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 lab=iref}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l74 lab=vdd}
T {20 uA tail, PMOS pair covers the lower range} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=mpc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l75 lab=xb}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l76 lab=vctrl}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l77 lab=tb}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l78 lab=vdd}
T {PMOS pair, wide for its lower mobility} 1440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=mpdd l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l79 lab=dump}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l80 lab=dump}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l81 lab=tb}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l82 lab=vdd}
T {matches mpc} 1640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=mnc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l83 lab=xb}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l84 lab=xb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l86 lab=vss}
T {mirror load, 10 uA a side} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=mndd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l87 lab=dump}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l88 lab=xb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l90 lab=vss}
T {matches mnc} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=cdump model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l91 lab=dump}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l92 lab=vss}
T {1 pF holds dump during the UP pulse} 1840 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l93 lab=vctrl}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l94 lab=vss}
T {wire estimate} 1840 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 0 0 0 {name=cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l95 lab=iref}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l96 lab=vss}
T {wire estimate} 1940 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 850 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 850 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 40 850 0 0 {name=l98 lab=enb}
T {smallest kit inverter, it only drives four gates} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=mon l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 180 850 0 0 {name=l100 lab=en}
C {devices/lab_pin.sym} 220 880 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 220 850 0 0 {name=l102 lab=vss}
T {out to vctrl while en is high, about 0.9 kOhm mid-range} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=mop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l103 lab=vctrl}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l104 lab=enb}
C {devices/lab_pin.sym} 220 970 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l106 lab=vdd}
T {PMOS half, twice the NMOS for the upper range} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=mdn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 0 {name=l107 lab=dump}
C {devices/lab_pin.sym} 480 850 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 520 880 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 520 850 0 0 {name=l110 lab=vss}
T {out to dump while en is low, so the sources keep running} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=mdp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l111 lab=dump}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 520 970 0 0 {name=l113 lab=out}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l114 lab=vdd}
T {matches mop} 540 950 0 0 0.2 0.2 {}
