* De-embedding case: pads and 20 um feed lines shorted to ground where the series inductor would be
.include ../fixture.lib
V1 P1 0 dc 0 ac 1 portnum 1 z0 50
V2 P2 0 dc 0 ac 1 portnum 2 z0 50
Xpads P1 P2 pads
Xfeed1 P1 0 feed length=20
Xfeed2 P2 0 feed length=20
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 10 1G 10G
wrdata short.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
