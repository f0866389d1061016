* {{ header }}
* PTAT reference: the base-emitter voltages of one HBT and {{ hbt_ratio }} in parallel over rppd,
* so its current is UT ln({{ hbt_ratio }})/R. NB biases the DAC's units and the input tail,
* VCAS the DAC's cascode, VBIN the input pair's gates during calibration.
.subckt cgbias VDD VSS NB PG VBIN VCAS

* CORE
* QB is diode-connected with the resistor; QA's collector falls when the loop's current is high,
* and MF then lets PG rise. QB is eight devices and not one of eight emitters: the kit draws each
* device's area with a 10% sigma whatever its emitters, so one wide device varies the reference
* 2.8 times as much as eight do. With it the 30 samples spread over tail codes 4 to 9 (signoff
* run at 87c7fa8), against 5 to 7 with eight.
XMPA B PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XMPB A PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XMPG PG PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XQA B A VSS VSS npn13G2 Nx=1
{% for k in range(hbt_ratio) -%}
XQB{{ k }} A A E VSS npn13G2 Nx=1
{% endfor -%}
XR1 E VSS VSS rppd w={{ r_w }} l={{ r_l }}
XMF PG B VSS VSS sg13_lv_nmos w={{ w_follower }} l={{ l_mirror }}
* B is the loop's dominant pole: without the cap the loop rang at every corner.
XCB B VSS cap_cmim w={{ c_loop_side }} l={{ c_loop_side }}

* START-UP
* A weak PMOS holds SU high while NB is low, so XMSK pulls PG down until the loop conducts; then
* XMSN takes SU low and XMSK turns off. XMSN senses NB and not A, since with the loop off the
* HBTs' leakage holds A above XMSN's threshold.
XMSP SU VSS VDD VDD sg13_lv_pmos w=0.15u l={{ l_startup }}
XMSN SU NB VSS VSS sg13_lv_nmos w=4u l=0.13u
XMSK PG SU VSS VSS sg13_lv_nmos w=0.5u l=2u

* UNIT
XMPN NB PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XM1 NB NB VSS VSS sg13_lv_nmos w={{ unit.w }} l={{ l_mirror }} ng={{ unit.ng }}

* CASCODE BIAS
* A unit under a slice of the cascode, so the DAC's common node sits near the unit's VGS.
XMPC VCAS PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XMCS VCAS VCAS CB VSS sg13_lv_nmos w={{ cas_slice.w }} l={{ l_core }} ng={{ cas_slice.ng }}
XMCU CB CB VSS VSS sg13_lv_nmos w={{ unit.w }} l={{ l_mirror }} ng={{ unit.ng }}

* INPUT BIAS
XMPV VBIN PG VDD VDD sg13_lv_pmos w={{ pmirror.w }} l={{ l_pmirror }} ng={{ pmirror.ng }}
XMVB VBIN VBIN SB VSS sg13_lv_nmos w={{ w_vbin }} l={{ l_core }}
XR2 SB VSS VSS rppd w={{ r_w }} l={{ r_vbin_l }}
.ends cgbias
