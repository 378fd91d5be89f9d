** core with one pair device on each tank node
.subckt vco_core outp outn vtune band2 band1 band0 vgate vdd vss
XM1 outp gate1 vss vss sg13_lv_nmos w=48u l=0.26u ng=12 m=1
XM2 outn gate2 vss vss sg13_lv_nmos w=48u l=0.26u ng=12 m=1
XC1 outn gate1 cap_cmim w=25.82e-6 l=25.82e-6 m=1
XC2 outp gate2 cap_cmim w=25.82e-6 l=25.82e-6 m=1
XM3 vtune outp vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=18 rfmode=1
XM10 bankp0 band0 bankn0 vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM5 vtune varg1 vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=16 rfmode=1
XM6 vtune varg2 vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=16 rfmode=1
XC3 outp varg1 cap_cmim w=26.71e-6 l=26.71e-6 m=1
XR3 vvar varg1 vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
XR4 vbias2 varg2 vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
XR5 vdd vvar vss rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
.ends
