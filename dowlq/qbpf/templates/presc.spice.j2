* {{ header }}
* Limiter on the tank node, a second gain stage, a squaring inverter and a TSPC divide-by-2 whose
* output CAL_EN enables.
.subckt presc OUT VDD VSS CAL_EN DIV

* LIMITER
XCc OUT in cap_cmim w={{ c_couple_w }} l={{ c_couple_l }}
XRb lim in VSS rppd w={{ r_bias_w }} l={{ r_bias_l }}
XMn1 lim in VSS VSS sg13_lv_nmos w={{ inv1_wn }} l={{ l }} ng={{ inv1_ng }}
XMp1 lim in VDD VDD sg13_lv_pmos w={{ inv1_wp }} l={{ l }} ng={{ inv1_ng }}

* GAIN STAGE
* AC-coupled and biased at its own trip point, so the limiter's offset does not reach the squaring
* inverter. At slow_hot each inverter gives only 1.4 to 2 at 2.4 GHz, and this stage roughly
* doubles the swing that the squaring inverter sees.
XCc2 lim in2 cap_cmim w={{ c_gain_w }} l={{ c_gain_l }}
XRb2 amp in2 VSS rppd w={{ r_bias_w }} l={{ r_bias_l }}
XMn2 amp in2 VSS VSS sg13_lv_nmos w={{ inv2_wn }} l={{ l }} ng={{ inv2_ng }}
XMp2 amp in2 VDD VDD sg13_lv_pmos w={{ inv2_wp }} l={{ l }} ng={{ inv2_ng }}

* SQUARING
* The dead zone is set here. The NMOS is wider than the gain stage's ratio, so this inverter trips
* below the level at which amp rests and CLK rests near VSS on a quiet tank. A CLK near mid-supply
* turns the TSPC into a ring oscillator, and DIV then runs without a tank. The tank must swing amp
* past that skew, and far enough that the CLK pulses are wide enough for the TSPC to toggle.
* The inverter stays powered while CAL_EN is low, so that the load on OUT does not change with
* CAL_EN. prescload repeats this stage and the two before it onto OUTN.
XMn3 clk amp VSS VSS sg13_lv_nmos w={{ square_wn }} l={{ l }} ng={{ square_ng }}
XMp3 clk amp VDD VDD sg13_lv_pmos w={{ square_wp }} l={{ l }} ng={{ square_ng }}

* TSPC DIVIDE-BY-2
* q is the complement of the sampled input and feeds it back directly. Minimum widths keep the load
* on CLK small, which widens the CLK pulses at slow_hot.
XMt1 s1 q VDD VDD sg13_lv_pmos w={{ tspc_wp }} l={{ l }} ng=1
XMt2 x clk s1 VDD sg13_lv_pmos w={{ tspc_wp }} l={{ l }} ng=1
XMt3 x q VSS VSS sg13_lv_nmos w={{ tspc_wn }} l={{ l }} ng=1
XMt4 y clk VDD VDD sg13_lv_pmos w={{ tspc_wp }} l={{ l }} ng=1
XMt5 y x s2 VSS sg13_lv_nmos w={{ tspc_wn }} l={{ l }} ng=1
XMt6 s2 clk VSS VSS sg13_lv_nmos w={{ tspc_wn }} l={{ l }} ng=1
XMt7 q y VDD VDD sg13_lv_pmos w={{ tspc_wp }} l={{ l }} ng=1
XMt8 q clk s3 VSS sg13_lv_nmos w={{ tspc_wn }} l={{ l }} ng=1
XMt9 s3 y hold VSS sg13_lv_nmos w={{ tspc_wn }} l={{ l }} ng=1

* ENABLE
* With CAL_EN low the output stage cannot pull q down and XMu holds it high, so DIV stays low
* even while CLK runs on a large tank.
XMh hold CAL_EN VSS VSS sg13_lv_nmos w={{ hold_w }} l={{ l }} ng=1
XMu q CAL_EN VDD VDD sg13_lv_pmos w={{ pullup_w }} l={{ l }} ng=1

* OUTPUT BUFFER
XMn4 DIV q VSS VSS sg13_lv_nmos w={{ buf_wn }} l={{ l }} ng=1
XMp4 DIV q VDD VDD sg13_lv_pmos w={{ buf_wp }} l={{ l }} ng=1
.ends presc
