* lq: inductance and Q of the tank spiral at 2.4 GHz, LB and the shield grounded
* The specification's rows: l_nh = Im(Z11)/w, q = -Im(Y11)/Re(Y11), one port at LA.
* A 1 A ac current into LA makes v(la) equal to Z11.
Xdut la 0 0 spiral
Iin 0 la dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let w = 2*pi*frequency
let z11 = v(la)
let y11 = 1/z11
let l_nh = imag(z11)/w*1e9
let q = -imag(y11)/real(y11)
echo "l_nh = $&l_nh"
echo "q = $&q"
.endc
.end
