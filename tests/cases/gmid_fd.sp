* gm by a finite difference: drain currents 10 mV of VGS apart, L 0.13 um, W 10 um, VDS 0.6 V, tt
.lib cornerMOSlv.lib mos_tt
.temp 27
Vdn dn 0 0.6
Vgn gn 0 0.595
Xn dn gn 0 0 sg13_lv_nmos w=10u l=0.13u
Vdp dp 0 -0.6
Vgp gp 0 -0.595
Xp dp gp 0 0 sg13_lv_pmos w=10u l=0.13u

.control
op
let idn = -i(vdn)
let idp = i(vdp)
echo low $&idn $&idp
alter vgn dc = 0.605
alter vgp dc = -0.605
op
let idn = -i(vdn)
let idp = i(vdp)
echo high $&idn $&idp
.endc
.end
