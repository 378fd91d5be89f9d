* Gate bias one-code steps with the filter bypassed
@HEADER@
@NETLISTS@

@LOAD@

.option method=trap
.control
set num_threads=1
set numdgt=12
tran 0.1n @STOP@ 0 0.5n
wrdata @OUT@ v(vgate) v(bypass)
quit
.endc
.end
