* {{ header }}
* Input pair on the tank. While CAL_EN is high its gates leave INP and INN for VBIN, so a signal at
* the input can't be taken for the tank's oscillation; its bias, and so the tank's load, stays.
.subckt gmstage OUTP OUTN INP INN VBIN NB CAL_EN VDD VSS

* CAL_EN INVERTED
XMIP CALB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN CALB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* GATE SWITCHES
* VBIN is held at RF by its MIM. Each series switch is a PMOS alone: an off NMOS there passed the
* input to the gates about 23 dB more than the PMOS, and at the input's common mode it conducted
* little in operation.
XCV VBIN VSS cap_cmim w={{ c_vbin_side }} l={{ c_vbin_side }}
XT2N VBIN CAL_EN GP VSS sg13_lv_nmos w={{ gate_n.w }} l=0.13u ng={{ gate_n.ng }}
XT4N VBIN CAL_EN GN VSS sg13_lv_nmos w={{ gate_n.w }} l=0.13u ng={{ gate_n.ng }}
XT1P INP CAL_EN GP VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}
XT2P VBIN CALB GP VDD sg13_lv_pmos w={{ gate_p.w }} l=0.13u ng={{ gate_p.ng }}
XT3P INN CAL_EN GN VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}
XT4P VBIN CALB GN VDD sg13_lv_pmos w={{ gate_p.w }} l=0.13u ng={{ gate_p.ng }}

* PAIR
XMA OUTN GP ST VSS sg13_lv_nmos w={{ pair.w }} l={{ l }} ng={{ pair.ng }}
XMB OUTP GN ST VSS sg13_lv_nmos w={{ pair.w }} l={{ l }} ng={{ pair.ng }}

* TAIL
XMT ST NB VSS VSS sg13_lv_nmos w={{ tail.w }} l={{ l_mirror }} ng={{ tail.ng }}
.ends gmstage
