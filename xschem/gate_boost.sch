v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pumped rail for the VCO start level} -600 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=en}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=vboost}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {clock gate and phase drivers} -200 -160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=gated}
T {only two cell inputs to drive} 80 -40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 0 0 0 {name=xphase1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 0 0 0 {name=l4 lab=gated}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=phase1}
T {phase edges within 0.3 ns on 0.86 pF} 480 -40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 0 0 0 {name=xphase2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 0 0 0 {name=l6 lab=gated}
C {devices/lab_pin.sym} 840 0 0 0 {name=l7 lab=phase2}
T {same drive as xphase1} 880 -40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xenb VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l9 lab=enb}
T {one shifter gate to drive} 1280 -40 0 0 0.15 0.15 {}
T {flying capacitors and cross-coupled switches} -200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cfly1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l10 lab=fly1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l11 lab=phase1}
T {0.86 pF, rise at ss half the 0.25 us budget} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=Cfly2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l12 lab=fly2}
C {devices/lab_pin.sym} 400 430 0 0 {name=l13 lab=phase2}
T {same as Cfly1} 440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=Mn1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l14 lab=fly1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l15 lab=fly2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l17 lab=vss}
T {refills Cfly1 in a half cycle, wider only adds loss} 840 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Mn2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l18 lab=fly2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l19 lab=fly1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l21 lab=vss}
T {same as Mn1} 1240 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mp1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l22 lab=vboost}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l23 lab=fly2}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l24 lab=fly1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l25 lab=vboost}
T {1.5 Mn1 for the weaker hole mobility} 1640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=Mp2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l26 lab=vboost}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l27 lab=fly1}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l28 lab=fly2}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l29 lab=vboost}
T {same as Mp1} 2040 380 0 0 0.15 0.15 {}
T {hold switch and its level shifter} -200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mhold l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l30 lab=vboost}
C {devices/lab_pin.sym} -20 800 0 0 {name=l31 lab=hold}
C {devices/lab_pin.sym} 20 830 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l33 lab=vboost}
T {under 10 mV drop at 10 uA at ss hot} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=Mshift1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l34 lab=shift}
C {devices/lab_pin.sym} 380 800 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 420 830 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l37 lab=vss}
T {overpowers Mlatch1 at 1.14 V gate drive, sees all of vboost} 440 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=Mshift2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l38 lab=hold}
C {devices/lab_pin.sym} 780 800 0 0 {name=l39 lab=enb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l41 lab=vss}
T {same as Mshift1} 840 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=Mlatch1 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l42 lab=vboost}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l43 lab=hold}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l44 lab=shift}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l45 lab=vboost}
T {narrow and long, so the pull-downs win} 1240 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=Mlatch2 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l46 lab=vboost}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l47 lab=shift}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l48 lab=hold}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l49 lab=vboost}
T {same as Mlatch1} 1640 780 0 0 0.15 0.15 {}
T {reservoir} -200 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cres model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l50 lab=vboost}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l51 lab=vss}
T {0.49 pF, halves the ripple with the 0.5 pF load} 40 1180 0 0 0.15 0.15 {}
T {wire estimates} -200 1440 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l52 lab=fly1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l53 lab=vss}
T {wire and bottom-plate estimate} 40 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1600 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l54 lab=fly2}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l55 lab=vss}
T {wire and bottom-plate estimate} 440 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l56 lab=phase1}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l57 lab=vss}
T {wire and bottom-plate estimate} 840 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l58 lab=phase2}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l59 lab=vss}
T {wire and bottom-plate estimate} 1240 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1600 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l60 lab=vboost}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l61 lab=vss}
T {wire and bottom-plate estimate} 1640 1580 0 0 0.15 0.15 {}
