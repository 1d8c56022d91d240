rppd array resistance bench

xsmall a_s 0 0 rppd_s
itest_s 0 a_s 10u

xlarge a_l 0 0 rppd_l
itest_l 0 a_l 10u

.control
op
let r_s = v(a_s) / 10e-6
let r_l = v(a_l) / 10e-6

* drawn nominal of w 2 um, l 4 um segments: 260 ohm/sq on l/w and 35e-6/w ohm at each end
let nominal_s = 2 * (260 * 4 / 2 + 2 * 35e-6 / 2e-6)
let nominal_l = 8 * (260 * 4 / 2 + 2 * 35e-6 / 2e-6)
let r_error_s = 100 * (r_s / nominal_s - 1)
let r_error_l = 100 * (r_l / nominal_l - 1)
print r_s r_l nominal_s nominal_l
print r_error_s r_error_l
.endc
.end
