* De-embedding case: the tank spiral's model alone, what de-embedding must give back
.include ../../../models/spiral.lib
.param tm2_rs_scale=1
V1 A 0 dc 0 ac 1 portnum 1 z0 50
V2 B 0 dc 0 ac 1 portnum 2 z0 50
Xdut A B 0 inductor2
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 96 0.5G 10G
wrdata bare.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
