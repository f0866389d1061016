* {{ header }}
* The prescaler's limiter, gain stage and squaring inverter alone, with the sizes of presc, so
* that OUTN is loaded as OUTP is.
.subckt prescload OUT VDD VSS

* LIMITER
XCc OUT in cap_cmim w={{ c_couple_w }} l={{ c_couple_l }}
XRb lim in VSS rppd w={{ r_bias_w }} l={{ r_bias_l }}
XMn1 lim in VSS VSS sg13_lv_nmos w={{ inv1_wn }} l={{ l }} ng={{ inv1_ng }}
XMp1 lim in VDD VDD sg13_lv_pmos w={{ inv1_wp }} l={{ l }} ng={{ inv1_ng }}

* GAIN STAGE
XCc2 lim in2 cap_cmim w={{ c_gain_w }} l={{ c_gain_l }}
XRb2 amp in2 VSS rppd w={{ r_bias_w }} l={{ r_bias_l }}
XMn2 amp in2 VSS VSS sg13_lv_nmos w={{ inv2_wn }} l={{ l }} ng={{ inv2_ng }}
XMp2 amp in2 VDD VDD sg13_lv_pmos w={{ inv2_wp }} l={{ l }} ng={{ inv2_ng }}

* SQUARING
XMn3 clk amp VSS VSS sg13_lv_nmos w={{ square_wn }} l={{ l }} ng={{ square_ng }}
XMp3 clk amp VDD VDD sg13_lv_pmos w={{ square_wp }} l={{ l }} ng={{ square_ng }}
* The divider's clock gates, through the inverter's gain, are part of the gain stage's load.
XCk clk VSS cap_cmim w={{ clock_load_w }} l={{ clock_load_l }}
.ends prescload
