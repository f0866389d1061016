* {{ header }}
* Cross-coupled NMOS pair, {{ fingers }} fingers a side.
.subckt ccpair OUTP OUTN TAIL VSS
{% for f in range(fingers) -%}
XMP{{ f }} OUTP OUTN TAIL VSS sg13_lv_nmos w={{ w_finger }} l={{ l }}
XMN{{ f }} OUTN OUTP TAIL VSS sg13_lv_nmos w={{ w_finger }} l={{ l }}
{% endfor -%}
.ends ccpair
