* Gate bias one-code steps with the filter bypassed
@HEADER@
@NETLISTS@

@LOAD@

* Shunt every node with 1 Tohm. The idle start string carries no current, and its
* rhigh units then leave the operating point singular until source stepping.
.option rshunt=1e12
.option method=trap
.control
set num_threads=1
set numdgt=12
tran 0.1n @STOP@ 0 0.5n
wrdata @OUT@ v(vgate) v(bypass)
quit
.endc
.end
