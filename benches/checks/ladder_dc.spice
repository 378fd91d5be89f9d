* Gate bias codes at their operating points
@HEADER@
@NETLISTS@

@LOAD@

* Shunt every node with 1 Tohm. The idle start string carries no current, and its
* rhigh units then leave the operating point singular until source stepping.
.option rshunt=1e12

.control
set num_threads=1
@CODES@
quit
.endc
.end
