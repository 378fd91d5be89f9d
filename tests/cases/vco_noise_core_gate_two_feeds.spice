** core whose varactor gate is fed from two bias nodes
.subckt vco_core outp outn vtune band2 band1 band0 vgate vdd vss
XM1 outp gate1 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XM2 outn gate2 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XMV0p vtune varg0p vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV0p outp varg0p cap_cmim w=10e-6 l=10e-6 m=1
XRV0p vb1 varg0p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XRV0q vb2 varg0p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
.ends
