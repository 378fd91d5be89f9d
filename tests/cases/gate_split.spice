* gate bias cut down to a few devices of each kind
.subckt bias a b
XMb a a b b sg13_lv_nmos w=1u l=1u
.ends

.subckt gate_bias ladder3 ladder2 ladder1 ladder0 bypass iref vgate vdd vss
XMrep iref iref vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XRl1 iref tap1 vss rhigh w=0.5e-6 l=16.5e-6 m=1 b=0
XRl2 tap1 vdd vss rhigh w=0.5e-6
+ l=16.5e-6 m=1 b=0
XMi1 ladder0b ladder0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMt1 tap1 ladder0b vsel vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMt2 vsel ladder3 tap1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMt3 vsel ladder2 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMt4 vsel ladder1 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* buffer output transistor: touches vbuf and a ladder net
XMout vbuf vsel vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMpull vbuf nbias vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
XRab iref nbias vss rhigh w=0.5e-6 l=1470e-6 m=1 b=0
XMi9 bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMi10 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRf vbuf vgate vss rhigh w=0.5e-6 l=1470e-6 m=1 b=0
XCf vfilt vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XMbyp1 vbuf bypass vgate vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMeng1 vgate bypassb vfilt vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMpre1 vbuf bypass vpre vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRp vpre vfilt vss rhigh w=0.5e-6 l=5.5e-6 m=1 b=0
Cw1 vgate vss 5f m=1
Cw2 vsel 0 5f m=1
Cw3 vbuf 0 5f $ wire to the filter
.ends gate_bias
