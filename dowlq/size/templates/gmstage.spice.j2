* {{ header }}
* Input pair on the tank. While CAL_EN is high its gates leave INP and INN for VBIN, so a signal at
* the input can't be taken for the tank's oscillation; its bias, and so the tank's load, stays.
.subckt gmstage OUTP OUTN INP INN VBIN NB CAL_EN VDD VSS

* CAL_EN INVERTED
XMIP CALB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN CALB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* GATE SWITCHES
{% for f in range(n_gate_n) -%}
XT1N_{{ f }} INP CALB GP VSS sg13_lv_nmos w={{ w_gate_n }} l=0.13u
XT2N_{{ f }} VBIN CAL_EN GP VSS sg13_lv_nmos w={{ w_gate_n }} l=0.13u
XT3N_{{ f }} INN CALB GN VSS sg13_lv_nmos w={{ w_gate_n }} l=0.13u
XT4N_{{ f }} VBIN CAL_EN GN VSS sg13_lv_nmos w={{ w_gate_n }} l=0.13u
{% endfor -%}
{% for f in range(n_gate_p) -%}
XT1P_{{ f }} INP CAL_EN GP VDD sg13_lv_pmos w={{ w_gate_p }} l=0.13u
XT2P_{{ f }} VBIN CALB GP VDD sg13_lv_pmos w={{ w_gate_p }} l=0.13u
XT3P_{{ f }} INN CAL_EN GN VDD sg13_lv_pmos w={{ w_gate_p }} l=0.13u
XT4P_{{ f }} VBIN CALB GN VDD sg13_lv_pmos w={{ w_gate_p }} l=0.13u
{% endfor %}
* PAIR
{% for f in range(fingers) -%}
XMA{{ f }} OUTN GP ST VSS sg13_lv_nmos w={{ w_finger }} l={{ l }}
XMB{{ f }} OUTP GN ST VSS sg13_lv_nmos w={{ w_finger }} l={{ l }}
{% endfor %}
* TAIL
{% for w in tail_fingers -%}
XMT{{ loop.index0 }} ST NB VSS VSS sg13_lv_nmos w={{ w }} l={{ l_mirror }}
{% endfor -%}
.ends gmstage
