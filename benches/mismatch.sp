* mismatch: the qbpf core calibrated to 2.4 GHz through d_cosim, its response at the codes found and at cap 8 over the sixteen tail codes, CAL_EN low (written by python -m dowlq.qbpf.benches from benches/qbpf.sp.j2)
.param cal=1
.param target=239
.param tone=0
.param noise=1

* SUPPLY AND INPUTS
* Each input is driven through 50 Ohm at the sizing's common mode (0.8232 V).
VDD vdd 0 {vdd}
VINP sp 0 dc 0.8232 ac 0.5 sin(0.8232 {tone/2} 2.4e+09 0 0 0)
VINN sn 0 dc 0.8232 ac 0.5 180 sin(0.8232 {tone/2} 2.4e+09 0 0 180)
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
VNI ni 0 dc 0 trrandom(2 1e-09 0 1.4373e-07 0)
VNQ nq 0 dc 0 trrandom(2 1e-09 0 1.4373e-07 0)
BTN outp outn i=noise*(v(ni)*cos(1.507964e+10*time)+v(nq)*sin(1.507964e+10*time))

XDUT vdd 0 inp inn outp outn cap3 cap2 cap1 cap0 tail3 tail2 tail1 tail0 cal_en div qbpf

* STATE MACHINE
.model cal_fsm d_cosim simulation="$ROOT/build/cosim/qbpf_cal.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
VREF ref_clk 0 pulse(0 {vdd} 12.49n 20p 20p 12.48n 25n)
VRST rst_n 0 pwl(0 0 4.99n 0 5.01n {vdd})
VSTART start 0 pwl(0 0 5.99n 0 6.01n {vdd} 29.99n {vdd} 30.01n 0)
VT9 target9 0 {vdd*(floor(target/512)-2*floor(target/1024))}
VT8 target8 0 {vdd*(floor(target/256)-2*floor(target/512))}
VT7 target7 0 {vdd*(floor(target/128)-2*floor(target/256))}
VT6 target6 0 {vdd*(floor(target/64)-2*floor(target/128))}
VT5 target5 0 {vdd*(floor(target/32)-2*floor(target/64))}
VT4 target4 0 {vdd*(floor(target/16)-2*floor(target/32))}
VT3 target3 0 {vdd*(floor(target/8)-2*floor(target/16))}
VT2 target2 0 {vdd*(floor(target/4)-2*floor(target/8))}
VT1 target1 0 {vdd*(floor(target/2)-2*floor(target/4))}
VT0 target0 0 {vdd*(target-2*floor(target/2))}
AIN [ref_clk rst_n div start target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [d_ref_clk d_rst_n d_div d_start d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_digital
ACAL [d_ref_clk d_rst_n d_div d_start d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_c3 d_c2 d_c1 d_c0 d_q3 d_q2 d_q1 d_q0 d_cal_en d_done d_fail] cal_fsm
AOUT [d_c3 d_c2 d_c1 d_c0 d_q3 d_q2 d_q1 d_q0 d_cal_en d_done d_fail]
+ [fsm_c3 fsm_c2 fsm_c1 fsm_c0 fsm_q3 fsm_q2 fsm_q1 fsm_q0 fsm_cal_en done fail] to_analog

* CODE PINS
* From the state machine while cal is 1; from the held sources once the run sets cal to 0.
ECAP3 cap3 0 vol='cal*v(fsm_c3)+(1-cal)*v(held_c3)'
ECAP2 cap2 0 vol='cal*v(fsm_c2)+(1-cal)*v(held_c2)'
ECAP1 cap1 0 vol='cal*v(fsm_c1)+(1-cal)*v(held_c1)'
ECAP0 cap0 0 vol='cal*v(fsm_c0)+(1-cal)*v(held_c0)'
ETAIL3 tail3 0 vol='cal*v(fsm_q3)+(1-cal)*v(held_q3)'
ETAIL2 tail2 0 vol='cal*v(fsm_q2)+(1-cal)*v(held_q2)'
ETAIL1 tail1 0 vol='cal*v(fsm_q1)+(1-cal)*v(held_q1)'
ETAIL0 tail0 0 vol='cal*v(fsm_q0)+(1-cal)*v(held_q0)'
ECALEN cal_en 0 vol='cal*v(fsm_cal_en)'
VHC3 held_c3 0 0
VHC2 held_c2 0 0
VHC1 held_c1 0 0
VHC0 held_c0 0 0
VHQ3 held_q3 0 0
VHQ2 held_q2 0 0
VHQ1 held_q1 0 0
VHQ0 held_q0 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* CALIBRATION
* A failed calibration is a result here, so ok_at, which it leaves without a value, is not measured.
save v(outp) v(outn) v(div) v(done) v(fail) v(fsm_c3) v(fsm_c2) v(fsm_c1) v(fsm_c0)
+ v(fsm_q3) v(fsm_q2) v(fsm_q1) v(fsm_q0)
tran 14p 2.04u 0 14p
let okay = (v(done) gt 0.6) * (v(fail) lt 0.6)
meas tran done_at when v(done)=0.6 rise=1
let read_at = done_at + 2n
meas tran f3 find v(fsm_c3) at=$&read_at
meas tran f2 find v(fsm_c2) at=$&read_at
meas tran f1 find v(fsm_c1) at=$&read_at
meas tran f0 find v(fsm_c0) at=$&read_at
meas tran g3 find v(fsm_q3) at=$&read_at
meas tran g2 find v(fsm_q2) at=$&read_at
meas tran g1 find v(fsm_q1) at=$&read_at
meas tran g0 find v(fsm_q0) at=$&read_at
meas tran fail_level find v(fail) at=$&read_at
let cal_fail = fail_level gt 0.6
let cap_code = 8*(f3 gt 0.6) + 4*(f2 gt 0.6) + 2*(f1 gt 0.6) + (f0 gt 0.6)
let tail_code = 8*(g3 gt 0.6) + 4*(g2 gt 0.6) + 2*(g1 gt 0.6) + (g0 gt 0.6)
let done_us = done_at*1e6
echo "cal_fail = $&cal_fail"
echo "cap_code = $&cap_code"
echo "tail_code = $&tail_code"
echo "done_us = $&done_us"

* AT THE CODES FOUND, CAL_EN LOW
* Variables carry the levels, since the tran plot's vectors go out of reach with the next analysis.
set hc3 = $&f3
set hc2 = $&f2
set hc1 = $&f1
set hc0 = $&f0
set hq3 = $&g3
set hq2 = $&g2
set hq1 = $&g1
set hq0 = $&g0

alterparam cal=0
reset
delete all
alter @vhc3[dc] = $hc3
alter @vhc2[dc] = $hc2
alter @vhc1[dc] = $hc1
alter @vhc0[dc] = $hc0
alter @vhq3[dc] = $hq3
alter @vhq2[dc] = $hq2
alter @vhq1[dc] = $hq1
alter @vhq0[dc] = $hq0

op
let supply = v(vdd)
set supply = $&supply
ac lin 801 2.0g 2.8g
let hm = mag(v(outp) - v(outn))
wrdata calibrated.txt hm

* THE SIXTEEN TAIL CODES AT CAP 8, CAL_EN LOW
alter @vhc3[dc] = $supply
alter @vhc2[dc] = 0
alter @vhc1[dc] = 0
alter @vhc0[dc] = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = $supply*floor($code/8)
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
  alter @vhq3[dc] = $&level3
  alter @vhq2[dc] = $&level2
  alter @vhq1[dc] = $&level1
  alter @vhq0[dc] = $&level0
  ac lin 801 1.6g 3.2g
  let hm = mag(v(outp) - v(outn))
  wrdata tail{$code}.txt hm
end
.endc
.end
