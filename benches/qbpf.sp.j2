{%- macro calibrate(stop, suffix="", uic=False, saves="", ok=True) -%}
save v(outp) v(outn) v(div) v(done) v(fail) v(fsm_c3) v(fsm_c2) v(fsm_c1) v(fsm_c0)
+ v(fsm_q3) v(fsm_q2) v(fsm_q1) v(fsm_q0){{ saves }}
tran 14p {{ stop }} 0 14p{{ " uic" if uic }}
let okay = (v(done) gt 0.6) * (v(fail) lt 0.6)
meas tran done_at when v(done)=0.6 rise=1
{% if ok -%}
meas tran ok_at when okay=0.5 rise=1
{% endif -%}
let read_at = done_at + 2n
{% for bit in range(3, -1, -1) -%}
meas tran f{{ bit }} find v(fsm_c{{ bit }}) at=$&read_at
{% endfor -%}
{% for bit in range(3, -1, -1) -%}
meas tran g{{ bit }} find v(fsm_q{{ bit }}) at=$&read_at
{% endfor -%}
meas tran fail_level find v(fail) at=$&read_at
let cal_fail = fail_level gt 0.6
let cap_code = 8*(f3 gt 0.6) + 4*(f2 gt 0.6) + 2*(f1 gt 0.6) + (f0 gt 0.6)
let tail_code = 8*(g3 gt 0.6) + 4*(g2 gt 0.6) + 2*(g1 gt 0.6) + (g0 gt 0.6)
let done_us = done_at*1e6
echo "cal_fail{{ suffix }} = $&cal_fail"
echo "cap_code{{ suffix }} = $&cap_code"
echo "tail_code{{ suffix }} = $&tail_code"
echo "done_us{{ suffix }} = $&done_us"
{%- endmacro -%}

{%- macro keep() -%}
* Variables carry the levels, since the tran plot's vectors go out of reach with the next analysis.
{% for bit in range(3, -1, -1) -%}
set hc{{ bit }} = $&f{{ bit }}
{% endfor -%}
{% for bit in range(3, -1, -1) -%}
set hq{{ bit }} = $&g{{ bit }}
{% endfor -%}
{%- endmacro -%}

{%- macro hold() -%}
alterparam cal=0
{{ caller() if caller is defined else "" -}}
reset
delete all
{% for bit in range(3, -1, -1) -%}
alter @vhc{{ bit }}[dc] = $hc{{ bit }}
{% endfor -%}
{% for bit in range(3, -1, -1) -%}
alter @vhq{{ bit }}[dc] = $hq{{ bit }}
{% endfor -%}
{%- endmacro -%}

* {{ bench }}: {{ title }} (written by python -m dowlq.qbpf.benches from benches/qbpf.sp.j2)
.param cal=1
.param target={{ target }}
{% for name, value in params -%}
.param {{ name }}={{ value }}
{% endfor %}
* SUPPLY AND INPUTS
* Each input is driven through 50 Ohm at the sizing's common mode ({{ vcm }} V).
VDD vdd 0 {{ supply }}
{{ inputs }}
RSP sp inp 50
RSN sn inn 50
CLP outp 0 50f
CLN outn 0 50f

* TANK NOISE
* The tank starts from noise as in silicon: 4kT/R across the tank, with R 802 Ohm (tt's open
* bandwidth) and T 300 K, as two seeded Gaussians held for 1 ns (trrandom, which repeats) on a
* 2.4 GHz carrier in phase and in quadrature. The density falls as sinc^2 of the offset times the
* hold, 0.94 at cap 8's 2.26 GHz at slow_hot. Each hold is a breakpoint, and a 100 ps hold on the
* tank directly added 40% to the transient's timepoints. A comb of fixed tones 2 MHz apart sets
* no breakpoints, but within a tank's bandwidth near its threshold it is a few tones, not noise.
{{ noise }}

XDUT vdd 0 inp inn outp outn cap3 cap2 cap1 cap0 tail3 tail2 tail1 tail0 cal_en div qbpf

* STATE MACHINE
.model cal_fsm d_cosim simulation="$ROOT/build/cosim/qbpf_cal.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
VREF ref_clk 0 pulse(0 {vdd} 12.49n 20p 20p 12.48n 25n)
VRST rst_n 0 pwl(0 0 {{ "%gn" % (start_ns + 4.99) }} 0 {{ "%gn" % (start_ns + 5.01) }} {vdd})
VSTART start 0 pwl(0 0 {{ "%gn" % (start_ns + 5.99) }} 0 {{ "%gn" % (start_ns + 6.01) }} {vdd} {{ "%gn" % (start_ns + 29.99) }} {vdd} {{ "%gn" % (start_ns + 30.01) }} 0)
VT9 target9 0 {vdd*(floor(target/512)-2*floor(target/1024))}
{% for bit in range(8, 0, -1) -%}
VT{{ bit }} target{{ bit }} 0 {vdd*(floor(target/{{ 2 ** bit }})-2*floor(target/{{ 2 ** (bit + 1) }}))}
{% endfor -%}
VT0 target0 0 {vdd*(target-2*floor(target/2))}
AIN [ref_clk rst_n div start target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [d_ref_clk d_rst_n d_div d_start d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_digital
ACAL [d_ref_clk d_rst_n d_div d_start d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_c3 d_c2 d_c1 d_c0 d_q3 d_q2 d_q1 d_q0 d_cal_en d_done d_fail] cal_fsm
AOUT [d_c3 d_c2 d_c1 d_c0 d_q3 d_q2 d_q1 d_q0 d_cal_en d_done d_fail]
+ [fsm_c3 fsm_c2 fsm_c1 fsm_c0 fsm_q3 fsm_q2 fsm_q1 fsm_q0 fsm_cal_en done fail] to_analog

* CODE PINS
* From the state machine while cal is 1; from the held sources once the run sets cal to 0.
{% for bit in range(3, -1, -1) -%}
ECAP{{ bit }} cap{{ bit }} 0 vol='cal*v(fsm_c{{ bit }})+(1-cal)*v(held_c{{ bit }})'
{% endfor -%}
{% for bit in range(3, -1, -1) -%}
ETAIL{{ bit }} tail{{ bit }} 0 vol='cal*v(fsm_q{{ bit }})+(1-cal)*v(held_q{{ bit }})'
{% endfor -%}
ECALEN cal_en 0 vol='cal*v(fsm_cal_en)'
{% for bit in range(3, -1, -1) -%}
VHC{{ bit }} held_c{{ bit }} 0 0
{% endfor -%}
{% for bit in range(3, -1, -1) -%}
VHQ{{ bit }} held_q{{ bit }} 0 0
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{% if bench == "filter" %}
* CALIBRATION AND QUIET
{{ calibrate("2.04u") }}

* The oscillation in the start-up window at cap 8, a diagnostic against the ac peak
meas tran div_a when v(div)=0.6 rise=1 from=540n
meas tran div_b when v(div)=0.6 rise=41 from=540n
let f_osc_ghz = 80/(div_b - div_a)/1e9
echo "f_osc_ghz = $&f_osc_ghz"

let vd = abs(v(outp) - v(outn))
let quiet_from = ok_at + 200n
let quiet_to = ok_at + 220n
meas tran quiet_v max vd from=$&quiet_from to=$&quiet_to
let quiet_mv = quiet_v*1000
echo "quiet_mv = $&quiet_mv"

* AT THE CODES FOUND, CAL_EN LOW
{{ keep() }}
{{ hold() }}
op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
let supply = v(vdd)
set supply = $&supply
ac lin 801 2.0g 2.8g
let hm = mag(v(outp) - v(outn))
wrdata calibrated.txt hm
noise v(outp,outn) vinp lin 161 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum

* THE SIXTEEN CAP CODES AT THE CALIBRATED TAIL
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = $supply*floor($code/8)
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
{% for bit in range(3, -1, -1) %}  alter @vhc{{ bit }}[dc] = $&level{{ bit }}
{% endfor %}  ac lin 551 1.9g 3.0g
  let hm = mag(v(outp) - v(outn))
  wrdata cap{$code}.txt hm
end

* TWO TONES AT THE CODES FOUND
* Without the tank noise, so that the run repeats: at tt, cap 7 and tail 6 the noise moved IIP3 by
* 0.1 dB (-12.4 against -12.3 dBm, hand runs of this deck, 2026-12-27).
{% call hold() %}alterparam tone={{ tone }}
alterparam noise=0
{% endcall %}
save v(outp) v(outn)
tran 14p 150n 0 14p
let vd = v(outp) - v(outn)
wrdata tone.txt vd
{% elif bench == "mismatch" %}
* CALIBRATION
* A failed calibration is a result here, so ok_at, which it leaves without a value, is not measured.
{{ calibrate("2.04u", ok=False) }}

* AT THE CODES FOUND, CAL_EN LOW
{{ keep() }}
{{ hold() }}
op
let supply = v(vdd)
set supply = $&supply
ac lin 801 2.0g 2.8g
let hm = mag(v(outp) - v(outn))
wrdata calibrated.txt hm

* THE SIXTEEN TAIL CODES AT CAP 8, CAL_EN LOW
{% for bit in range(3, -1, -1) %}alter @vhc{{ bit }}[dc] = {{ "$supply" if bit == 3 else 0 }}
{% endfor -%}
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = $supply*floor($code/8)
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
{% for bit in range(3, -1, -1) %}  alter @vhq{{ bit }}[dc] = $&level{{ bit }}
{% endfor %}  ac lin 801 1.6g 3.2g
  let hm = mag(v(outp) - v(outn))
  wrdata tail{$code}.txt hm
end
{% elif bench == "startup" %}
* FROM AN OPERATING POINT
{{ calibrate(stop, "_op") }}

* FROM VDD STEPPED UP FROM 0 V, NO INITIAL CONDITION
* The tank noise repeats after the reset, so both runs see the same noise.
alterparam vdd_from=0
reset
delete all
{{ calibrate(stop, "", uic=True, saves=" v(xdut.nb) v(vdd)") }}
wrdata supply.txt v(xdut.nb) v(vdd)
{% else %}
* QUIET CALIBRATION
{{ calibrate("1.82u", "_quiet") }}
let calibrated = ok_at
set quiet_cap = $&cap_code
set quiet_tail = $&tail_code

* CALIBRATION WITH THE TONE ON THE INPUT
alterparam tone={{ tone }}
reset
delete all
{{ calibrate("1.82u") }}
let calibrated = ok_at
let code_moved = abs(cap_code - $quiet_cap) + abs(tail_code - $quiet_tail)
echo "code_moved = $&code_moved"
{% endif -%}
.endc
.end
