* De-embedding case: 1 nH with 1 Ohm in series between the pads, behind 20 um feed lines
.include ../fixture.lib
V1 P1 0 dc 0 ac 1 portnum 1 z0 50
V2 P2 0 dc 0 ac 1 portnum 2 z0 50
Xpads P1 P2 pads
Xfeed1 P1 A feed length=20
Xfeed2 P2 B feed length=20
Lser A m 1n
Rser m B 1
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 10 1G 10G
wrdata dut.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
