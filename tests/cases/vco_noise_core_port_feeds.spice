** core whose varactor sections are fed from vgate, vtune and one bias node
.subckt vco_core outp outn vtune band2 band1 band0 vgate vdd vss
XM1 outp gate1 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XM2 outn gate2 vss vss sg13_hv_nmos w=60u l=0.6u ng=10 m=1
XMV0p vtune varg0p vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV0p outp varg0p cap_cmim w=10e-6 l=10e-6 m=1
XRV0p vgate varg0p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XMV1p vss varg1p vss vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV1p outp varg1p cap_cmim w=10e-6 l=10e-6 m=1
XRV1p vtune varg1p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
XMV2p vtune varg2p vtune vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
XCV2p outp varg2p cap_cmim w=10e-6 l=10e-6 m=1
XRV2p vb2 varg2p vss rhigh w=0.5e-6 l=10.0e-6 m=1 b=0
.ends
