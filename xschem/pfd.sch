v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=upb}
T {reference flip-flop} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 180 0 0 {name=l6 lab=fb}
C {devices/lab_pin.sym} -90 200 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -90 220 0 0 {name=l8 lab=rstb}
C {devices/lab_pin.sym} 90 180 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 90 200 0 0 {name=l10 lab=dnb}
T {feedback flip-flop} 40 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 100 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 240 80 0 0 {name=l11 lab=up}
C {devices/lab_pin.sym} 240 120 0 0 {name=l12 lab=dn}
C {devices/lab_pin.sym} 360 100 0 0 {name=l13 lab=rstb}
T {reset as soon as both are up} 340 50 0 0 0.2 0.2 {}
