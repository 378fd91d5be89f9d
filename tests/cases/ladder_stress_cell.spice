** gate_bias cut down to one device of each kind
.subckt gate_bias ladder3 ladder2 ladder1 ladder0 bypass iref vgate vboost vdd vss
XMrep iref iref vss vss sg13_hv_nmos w=2u l=0.6u ng=4 m=1
XMbyp2 vgate start_bypn vbuf vgate sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMeng1 vgate bypassb vfilt vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMb7 vgate shift_onb start_out vboost sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XRf vbuf vgate vss rhigh w=0.5e-6 l=1470e-6 m=1 b=0
Cw1 vgate vss 5f m=1
.ends
.subckt other a b
XMx a b a a sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
