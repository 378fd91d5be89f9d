* Gate bias codes at their operating points
@HEADER@
@NETLISTS@

@LOAD@

.control
set num_threads=1
@CODES@
quit
.endc
.end
