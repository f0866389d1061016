* {{ header }}
* Constant-gm reference: one NMOS unit against {{ beta_ratio }} units over rppd, a PMOS mirror and a
* start-up; NB and PG bias the current sources, VBIN is the input pair's gate bias during calibration.
.subckt cgbias VDD VSS NB PG VBIN

* REFERENCE
{% for f in range(n_pmirror) -%}
XMP1_{{ f }} PG PG VDD VDD sg13_lv_pmos w={{ w_pmirror }} l={{ l_mirror }}
XMP2_{{ f }} NB PG VDD VDD sg13_lv_pmos w={{ w_pmirror }} l={{ l_mirror }}
{% endfor -%}
XM1 NB NB VSS VSS sg13_lv_nmos w={{ w_unit }} l={{ l_mirror }}
{% for k in range(beta_ratio) -%}
XM2_{{ k }} PG NB SR VSS sg13_lv_nmos w={{ w_unit }} l={{ l_mirror }}
{% endfor -%}
XR1 SR VSS VSS rppd w={{ r_w }} l={{ r_l }}

* START-UP
* A weak PMOS holds SU high while NB is low, so XMSK pulls PG down and lifts NB until the loop
* conducts; then XMSN takes SU low and XMSK turns off.
XMSP SU VSS VDD VDD sg13_lv_pmos w=0.15u l={{ l_startup }}
XMSN SU NB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMSK PG SU NB VSS sg13_lv_nmos w=1u l=0.13u

* INPUT BIAS
{% for f in range(n_pmirror) -%}
XMP3_{{ f }} VBIN PG VDD VDD sg13_lv_pmos w={{ w_pmirror }} l={{ l_mirror }}
{% endfor -%}
XMVB VBIN VBIN SB VSS sg13_lv_nmos w={{ w_vbin }} l={{ l_core }}
XR2 SB VSS VSS rppd w={{ r_w }} l={{ r_vbin_l }}
.ends cgbias
