* presc {{ kind }} at {{ corner }}: written by python -m dowlq.qbpf.presc from benches/presc.sp.j2
.include {{ cell }}
{% set drawn = "_mismatch" if seed is not none else "" -%}
.lib cornerMOSlv.lib mos_{{ process }}{{ drawn }}
.lib cornerCAP.lib cap_{{ cap }}{{ drawn }}
.lib cornerRES.lib res_{{ res }}{{ drawn }}
{% if seed is not none -%}
.option seed={{ seed }}
{% endif -%}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
{% if kind == "load" %}
* ONE SOURCE A PIN, at the tank's DC level
VCALH cal_high 0 {{ vdd }}
VCALL cal_low 0 0
VHIGH high 0 dc {{ vdd }} ac 1
VLOW low 0 dc {{ vdd }} ac 1
VLOAD load 0 dc {{ vdd }} ac 1
XHIGH high vdd 0 cal_high div_high presc
XLOW low vdd 0 cal_low div_low presc
XLOAD load vdd 0 prescload
CDIVH div_high 0 10f  ; counter input
CDIVL div_low 0 10f

.control
ac lin 1 {{ freq }} {{ freq }}
{% for name in ("high", "low", "load") -%}
let g_{{ name }} = real(-i(v{{ name }}))
let c_{{ name }} = imag(-i(v{{ name }})) / (2 * {{ pi }} * {{ freq }})
echo "g_{{ name }} = $&g_{{ name }}"
echo "c_{{ name }} = $&c_{{ name }}"
{% endfor -%}
.endc
{% elif kind == "margin" %}
VCAL cal_en 0 {{ vdd }}
VTANK out 0 dc {{ vdd }} sin({{ vdd }} {{ amp }} {{ freq }})
XPRESC out vdd 0 cal_en div presc
CDIV div 0 10f  ; counter input

.control
op
let rest = v(xpresc.lim)
echo "rest = $&rest"
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata div.txt v(div)
.endc
{% else %}
VCAL cal_en 0 {{ vdd }}
VTANK out 0 dc {{ vdd }} sin({{ vdd }} {{ amp }} {{ freq }})
XPRESC out vdd 0 cal_en div presc
CDIV div 0 10f  ; counter input

.control
tran {{ step }} {{ stop }} 0 {{ step }}
let points = length(time)
echo "points = $&points"
meas tran t_first when v(div)={{ vdd / 2 }} rise=10
meas tran t_last when v(div)={{ vdd / 2 }} rise={{ 10 + edges }}
let f_div = {{ edges }} / (t_last - t_first)
echo "f_div = $&f_div"
.endc
{% endif %}
.end
