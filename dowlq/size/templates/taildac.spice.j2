* {{ header }}
* Tail of the cross-coupled pair: an always-on NMOS base, a PMOS bleed from VDD into the tail node
* that the first codes cancel, and four binary-weighted bits of NMOS current sources with switches.
.subckt taildac TAIL NB PG TAIL3 TAIL2 TAIL1 TAIL0 VDD VSS

* BASE AND BLEED
{% for w in base_fingers -%}
XMB{{ loop.index0 }} TAIL NB VSS VSS sg13_lv_nmos w={{ w }} l={{ l_mirror }}
{% endfor -%}
{% for w in bleed_fingers -%}
XMX{{ loop.index0 }} TAIL PG VDD VDD sg13_lv_pmos w={{ w }} l={{ l_mirror }}
{% endfor %}
* BITS: bit k is 2^k unit widths and its switch, in fingers
{% for bit in range(4) -%}
{% for w in bit_fingers[bit] -%}
XMU{{ bit }}_{{ loop.index0 }} D{{ bit }} NB VSS VSS sg13_lv_nmos w={{ w }} l={{ l_mirror }}
{% endfor -%}
{% for w in switch_fingers[bit] -%}
XSW{{ bit }}_{{ loop.index0 }} TAIL TAIL{{ bit }} D{{ bit }} VSS sg13_lv_nmos w={{ w }} l={{ l_core }}
{% endfor -%}
{% endfor -%}
.ends taildac
