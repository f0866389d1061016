* gm/ID sweep of {{ device }} at {{ corner }}, L {{ l_um }} um: written by dowlq gmid from benches/gmid.sp.j2
.lib cornerMOSlv.lib {{ lib }}
.temp {{ temp }}
Vd d 0 0
Vg g 0 0
Xm d g 0 0 {{ device }} w={{ w }} l={{ l }}

.control
save {% for q in quantities %}@n.xm.n{{ device }}[{{ q }}] {% endfor %}
set wr_singlescale
set wr_vecnames
set numdgt=10
{% for vds in vds_list %}
* VDS {{ vds }} V
alter vd dc = {{ vds }}
dc vg 0 {{ vgs_stop }} {{ vgs_step }}
wrdata sweep{{ loop.index0 }}.txt {% for q in quantities %}@n.xm.n{{ device }}[{{ q }}] {% endfor %}
{% endfor %}
.endc
.end
