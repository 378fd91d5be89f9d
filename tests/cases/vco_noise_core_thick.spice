** core with a thick-oxide pair and two staggered varactor groups
.subckt vco_core outp outn vtune band2 band1 band0 vgate vdd vss
XM1 outp gate1 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XM2 outn gate2 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XC1 outn gate1 cap_cmim w=23.09e-6 l=23.09e-6 m=1
XC2 outp gate2 cap_cmim w=23.09e-6 l=23.09e-6 m=1
XR1 vgate gate1 vss rhigh w=0.5e-6 l=6.66e-6 m=1 b=0
XR2 vgate gate2 vss rhigh w=0.5e-6 l=6.66e-6 m=1 b=0
XMV0p vtune varg0p vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV0p outp varg0p cap_cmim w=10e-6 l=10e-6 m=1
XRV0p vb1 varg0p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XMV0n vtune varg0n vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV0n outn varg0n cap_cmim w=10e-6 l=10e-6 m=1
XRV0n vb1 varg0n vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XMV1p vtune varg1p vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV1p outp varg1p cap_cmim w=10e-6 l=10e-6 m=1
XRV1p vb2 varg1p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XMV1n vtune varg1n vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV1n outn varg1n cap_cmim w=10e-6 l=10e-6 m=1
XRV1n vb2 varg1n vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XRB1 vdd vb1 vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
XRB2 vb1 vb2 vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
XRB3 vb2 vss vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
XMS0p bankp0 band0 mid0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XMS0n mid0 band0 bankn0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
.ends
