spiral tile bench: one-port impedance at LA with LB and SUB grounded

* a 1 A ac current into LA makes v(la) the impedance; LC is left open as the LNA leaves it
xsmall la_s 0 0 spiral_s
is_s 0 la_s dc 0 ac 1

xlarge la_l 0 lc_l 0 spiral_l
is_l 0 la_l dc 0 ac 1

* the two-turn cells that the spiral model finds best at 5 GHz for 1.2 nH and 1.6 nH
x1n2 la_1n2 0 lc_1n2 0 spiral_1n2
is_1n2 0 la_1n2 dc 0 ac 1

x1n6 la_1n6 0 lc_1n6 0 spiral_1n6
is_1n6 0 la_1n6 dc 0 ac 1

.control
ac dec 100 1e8 1e12
let point = 5e9
meas ac zr_s find vr(la_s) at=5e9
meas ac zi_s find vi(la_s) at=5e9
meas ac zr_l find vr(la_l) at=5e9
meas ac zi_l find vi(la_l) at=5e9
meas ac zr_1n2 find vr(la_1n2) at=5e9
meas ac zi_1n2 find vi(la_1n2) at=5e9
meas ac zr_1n6 find vr(la_1n6) at=5e9
meas ac zi_1n6 find vi(la_1n6) at=5e9
meas ac srf_hz_s when vi(la_s)=0 cross=1
meas ac srf_hz_l when vi(la_l)=0 cross=1
meas ac srf_hz_1n2 when vi(la_1n2)=0 cross=1
meas ac srf_hz_1n6 when vi(la_1n6)=0 cross=1
let l_s = zi_s / (2 * pi * point) * 1e9
let l_l = zi_l / (2 * pi * point) * 1e9
let r_s = zr_s
let r_l = zr_l
let q_s = zi_s / zr_s
let q_l = zi_l / zr_l
let srf_s = srf_hz_s / 1e9
let srf_l = srf_hz_l / 1e9
let l_1n2 = zi_1n2 / (2 * pi * point) * 1e9
let l_1n6 = zi_1n6 / (2 * pi * point) * 1e9
let r_1n2 = zr_1n2
let r_1n6 = zr_1n6
let q_1n2 = zi_1n2 / zr_1n2
let q_1n6 = zi_1n6 / zr_1n6
let srf_1n2 = srf_hz_1n2 / 1e9
let srf_1n6 = srf_hz_1n6 / 1e9
print l_s r_s q_s srf_s
print l_l r_l q_l srf_l
print l_1n2 r_1n2 q_1n2 srf_1n2
print l_1n6 r_1n6 q_1n6 srf_1n6
.endc
.end
