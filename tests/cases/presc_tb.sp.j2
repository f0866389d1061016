* presc at {{ corner }}, {{ amp }} V at {{ freq }} Hz, CAL_EN {{ 'high' if cal_en else 'low' }}: written by tests/test_presc.py from tests/cases/presc_tb.sp.j2
.include {{ cell }}
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerCAP.lib cap_{{ cap }}
.lib cornerRES.lib res_{{ res }}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
Vcal cal_en 0 {{ vdd if cal_en else 0 }}
Vtank out 0 dc {{ vdd }} sin({{ vdd }} {{ amp }} {{ freq }})
Xpresc out vdd 0 cal_en div presc
Cdiv div 0 10f  ; counter input

.control
set num_threads=1
op
let idd_static = -i(vdd)
echo "idd_static = $&idd_static"

tran 1p 30n 0 10p
meas tran idd_tran avg i(vdd) from=10n to=30n
let idd_avg = -idd_tran
echo "idd_avg = $&idd_avg"
meas tran div_max max v(div) from=10n to=30n
meas tran div_min min v(div) from=10n to=30n
echo "div_max = $&div_max"
echo "div_min = $&div_min"
{% if cal_en and count %}

* DIV FREQUENCY over the last 20 ns
* An edge is counted at the first sample above VDD/2. That sample can sit a rounding error
* before the interpolated crossing, hence the 1 ps margin at t_first.
meas tran t_first when v(div)={{ vdd / 2 }} rise=1 from=10n
meas tran t_last when v(div)={{ vdd / 2 }} rise=last from=10n
let high = v(div) gt {{ vdd / 2 }}
let n = length(high)
let up = (high[1,n-1] - high[0,n-2]) gt 0.5
let inside = (time[1,n-1] ge t_first - 1p) * (time[1,n-1] le t_last + 20p)
let edges = mean(up * inside) * length(up)
let f_div = (edges - 1) / (t_last - t_first)
echo "edges = $&edges"
echo "f_div = $&f_div"
{% endif %}
.endc
.end
