* stress case, thick pair and a nested varactor cell
.subckt varcell g ch vss
XMv ch g ch vss sg13_lv_nmos w=5u l=0.2u ng=2 m=1 rfmode=1
.ends
.subckt vco_core outp outn vtune band2 band1 band0 vgate vdd vss
XM1 outp gate1 vss vss sg13_hv_nmos w=80u l=0.6u
+ ng=16 m=1
XC1 outn gate1 cap_cmim w=25u l=25u m=1
XR1 vgate gate1 vss rhigh w=0.5e-6 l=6.66e-6 m=1 b=0
XC2 outp gate2 cap_cmim w=25u l=25u m=1
XR2 vgate gate2 vss rhigh w=0.5e-6 l=6.66e-6 m=1 b=0
XR10 vdd vbiasc vss rhigh w=1e-6 l=1.4e-6 m=1 b=0
XR11 vbiasc vbiasa vss rhigh w=1e-6 l=5.3e-6 m=1 b=0
XR12 vbiasa vbiasb vss rhigh w=1e-6 l=1.2e-6 m=1 b=0
XR13 vbiasb vbank vss rhigh w=1e-6 l=5.3e-6 m=1 b=0
XR14 vbank vss vss rhigh w=1e-6 l=6.5e-6 m=1 b=0
xvar1 outp vtune vss varcell
.ends
.subckt div2 inp inn ip in qp qn ibias vdd vss
XMc1 track inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends
.subckt peak_det outp outn vpk vref vdd vss
XM1 vdd gp vpk vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
