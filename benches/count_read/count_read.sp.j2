* count_read: the {{ counter }} edge counter at {{ corner }}, written by python -m dowlq.cal.countread from benches/count_read/count_read.sp.j2
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
.include {{ cells }}
.include {{ netlist }}

* SUPPLY, RESET AND CLOCKS
VDD vdd 0 {{ vdd }}
VRST rst_n 0 pwl(0 0 {{ release }} 0 {{ release_end }} {{ vdd }})
VDIV div 0 pulse(0 {{ vdd }} {{ div_delay }} {{ edge }} {{ edge }} {{ div_high }} {{ div_period }})
{% if counter == "gated" -%}
VREF ref_clk 0 pulse(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ ref_high }} {{ ref_period }})
* The state machine's count_en, a clock-to-output delay after REF's rising edge
VEN count_en 0 pulse(0 {{ vdd }} {{ enable_delay }} {{ edge }} {{ edge }} {{ enable_high }} {{ enable_period }})
XDUT ref_clk rst_n count_en div {% for k in range(10) %}e{{ k }} {% endfor %}vdd 0 div_count
{% else -%}
XDUT rst_n div {% for k in range(10) %}e{{ k }} {% endfor %}vdd 0 free_count
{% endif %}
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata waves.txt v(div){% if counter == "gated" %} v(ref_clk){% endif %}{% for k in range(10) %} v(e{{ k }}){% endfor %}

.endc
.end
