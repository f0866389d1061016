* lq_sweep: L, R and Q of the tank spiral from 0.5 to 10 GHz, LB and the shield grounded
* The run folder holds the corner as corner.inc (.param tm2_rs_scale, .temp), models/spiral.lib
* as spiral.lib and the extracted netlist (build/extracted/spiral.spice) as spiral.spice.
* A 1 A ac current into LA makes v(la) equal to Z11.
* corner.inc comes after spiral.lib, whose own tm2_rs_scale of 1 it must replace.
.include spiral.lib
.include spiral.spice
.include corner.inc

Xdut la 0 0 spiral
Iin 0 la dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
* 5 MHz steps, so 0.5, 1, 2.4, 5 and 10 GHz are points of the sweep
ac lin 1901 0.5e9 10e9
wrdata sweep.txt v(la)
.endc
.end
