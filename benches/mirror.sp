mirror tile ratio bench

xsmall in_s out_s 0 0 mirror_s
iref_s 0 in_s 0.2m
vout_s out_s 0 1.0

xlarge in_l out_l 0 0 mirror_l
iref_l 0 in_l 0.2m
vout_l out_l 0 1.0

.control
op
let iout_s = -i(vout_s)
let iout_l = -i(vout_l)
let vbe_s = v(in_s)
let vbe_l = v(in_l)
let ratio_error_s = 100 * (iout_s / (1 * 0.2e-3) - 1)
let ratio_error_l = 100 * (iout_l / (4 * 0.2e-3) - 1)
print iout_s iout_l vbe_s vbe_l
print ratio_error_s ratio_error_l
.endc
.end
