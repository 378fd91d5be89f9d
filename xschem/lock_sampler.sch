v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=up}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=dn}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=early}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=late}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} -200 0 0 0 {name=xdly VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -240 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -160 0 0 0 {name=l2 lab=refd}
T {175 ps centres the window on the static error, more at ss where the slow reset path pulls the late edge in} -160 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=refd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 lab=refb}
T {window ends at the falling edge of ref} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=xearly VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -20 0 0 {name=l5 lab=refd}
C {devices/lab_pin.sym} 110 0 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 110 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 290 -20 0 0 {name=l8 lab=dn_seen}
C {devices/lab_pin.sym} 290 0 0 0 {name=l9 lab=dn_seenb}
T {DN already high at ref: fb came first} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 200 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 110 180 0 0 {name=l10 lab=refb}
C {devices/lab_pin.sym} 110 200 0 0 {name=l11 lab=dn_seen}
C {devices/lab_pin.sym} 110 220 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 290 180 0 0 {name=l13 lab=early}
C {devices/lab_pin.sym} 290 200 0 0 {name=l14 lab=earlyb}
T {retime so both flags change at the falling edge} 240 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 400 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 110 380 0 0 {name=l15 lab=refb}
C {devices/lab_pin.sym} 110 400 0 0 {name=l16 lab=up}
C {devices/lab_pin.sym} 110 420 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 290 380 0 0 {name=l18 lab=late}
C {devices/lab_pin.sym} 290 400 0 0 {name=l19 lab=lateb}
T {UP still high half a period after ref} 240 350 0 0 0.2 0.2 {}
