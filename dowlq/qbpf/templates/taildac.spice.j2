* {{ header }}
* Tail of the cross-coupled pair: four binary-weighted bits of units identical to the reference's,
* each with its switch, and {{ base_units }} units always on through a switch held on, under one cascode
* that holds their drains near the reference's VGS. Code n draws n + {{ base_units }} units.
.subckt taildac TAIL NB VCAS TAIL3 TAIL2 TAIL1 TAIL0 VDD VSS

* CASCODE
XMC TAIL VCAS X VSS sg13_lv_nmos w={{ cascode.w }} l={{ l_core }} ng={{ cascode.ng }}

* BITS: bit k is 2^k units and its switch
{% for bit in range(4) -%}
XMU{{ bit }} D{{ bit }} NB VSS VSS sg13_lv_nmos w={{ bits[bit].w }} l={{ l_mirror }} ng={{ bits[bit].ng }}
XSW{{ bit }} X TAIL{{ bit }} D{{ bit }} VSS sg13_lv_nmos w={{ switches[bit].w }} l={{ l_core }} ng={{ switches[bit].ng }}
{% endfor %}
* BASE: always on, its switch alike to the bits' so that its drop matches theirs
XMUB DB NB VSS VSS sg13_lv_nmos w={{ base.w }} l={{ l_mirror }} ng={{ base.ng }}
XSWB X VDD DB VSS sg13_lv_nmos w={{ base_switch.w }} l={{ l_core }} ng={{ base_switch.ng }}
.ends taildac
