* {{ header }}
* Input pair on the tank. While CAL_EN is high its gates leave INP and INN for VBIN, so a signal at
* the input can't be taken for the tank's oscillation. Its tail current stays, so the tank's load
* moves little, though VBIN sits above the inputs' common mode (0.95 against 0.82 V at tt).
.subckt gmstage OUTP OUTN INP INN VBIN NB CAL_EN VDD VSS

* CAL_EN INVERTED
XMIP CALB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN CALB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* GATE SWITCHES
* VBIN is held at RF by its MIM. Each series switch is a PMOS alone, since an off NMOS there passed
* the input about 23 dB more. A copy of it from the other input, always off, cancels what the off
* PMOS passes, so while CAL_EN is high a tone at the input reaches the gates only through the
* copies' mismatch; the copies must be drawn alike.
XCV VBIN VSS cap_cmim w={{ c_vbin_side }} l={{ c_vbin_side }}
XT2N VBIN CAL_EN GP VSS sg13_lv_nmos w={{ gate_n.w }} l=0.13u ng={{ gate_n.ng }}
XT4N VBIN CAL_EN GN VSS sg13_lv_nmos w={{ gate_n.w }} l=0.13u ng={{ gate_n.ng }}
XT2P VBIN CALB GP VDD sg13_lv_pmos w={{ gate_p.w }} l=0.13u ng={{ gate_p.ng }}
XT4P VBIN CALB GN VDD sg13_lv_pmos w={{ gate_p.w }} l=0.13u ng={{ gate_p.ng }}
XT1P INP CAL_EN GP VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}
XT3P INN CAL_EN GN VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}
XD1P INN VDD GP VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}
XD3P INP VDD GN VDD sg13_lv_pmos w={{ gate_series.w }} l=0.13u ng={{ gate_series.ng }}

* PAIR
XMA OUTN GP ST VSS sg13_lv_nmos w={{ pair.w }} l={{ l }} ng={{ pair.ng }}
XMB OUTP GN ST VSS sg13_lv_nmos w={{ pair.w }} l={{ l }} ng={{ pair.ng }}

* TAIL
XMT ST NB VSS VSS sg13_lv_nmos w={{ tail.w }} l={{ l_mirror }} ng={{ tail.ng }}
.ends gmstage
