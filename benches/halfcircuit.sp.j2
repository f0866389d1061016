* halfcircuit: the sizing's gain and centre frequency, from cells/qbpf.json: written by the test of the sizing from benches/halfcircuit.sp.j2
* Two tanks, one a side, each R_L, L and the tank capacitance to AC ground; the input pair as two
* voltage-controlled current sources, each driven by half the differential input, the tail a virtual
* ground. The sizing's equations say Vod/Vid = gm R_L at f0 = 1/(2 pi sqrt(L C)).
VIP inp 0 dc 0 ac 0.5
VIN inn 0 dc 0 ac 0.5 180
GP outn 0 inp 0 {{ gm }}
GN outp 0 inn 0 {{ gm }}
RP outp 0 {{ r }}
LP outp 0 {{ l }}
CP outp 0 {{ c }}
RN outn 0 {{ r }}
LN outn 0 {{ l }}
CN outn 0 {{ c }}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 20001 {{ f_start }} {{ f_stop }}
let h = mag(v(outp) - v(outn))
wrdata halfcircuit.txt h
.endc
.end
