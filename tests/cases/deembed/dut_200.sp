* De-embedding case: pads, 200 um feed lines and the tank spiral's model
.include fixture.lib
.include ../../../models/spiral.lib
.param tm2_rs_scale=1
V1 P1 0 dc 0 ac 1 portnum 1 z0 50
V2 P2 0 dc 0 ac 1 portnum 2 z0 50
Xpads P1 P2 pads
Xfeed1 P1 A feed length=200
Xfeed2 P2 B feed length=200
Xdut A B 0 inductor2
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 96 0.5G 10G
wrdata dut_200.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
