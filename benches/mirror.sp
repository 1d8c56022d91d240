mirror tile ratio bench

xsmall in_s out_s 0 0 mirror_s
iref_s 0 in_s 0.2m
vout_s out_s 0 1.0

xlarge in_l out_l 0 0 mirror_l
iref_l 0 in_l 0.2m
vout_l out_l 0 1.0

xwide in_w out_w 0 0 mirror_nx5
iref_w 0 in_w 1m
vout_w out_w 0 1.0

xwidest in_x out_x 0 0 mirror_nx10
iref_x 0 in_x 2m
vout_x out_x 0 1.0

* Q1 of the bias network at its counts: 10 reference and 50 output units, Nx 1, split ports; both
* base ports and both emitter ports tied as a plain mirror, the reference at Q1's 71.1 uA per emitter
xq1 in_q out_q in_q in_q 0 0 0 mirror_q1
iref_q 0 in_q 0.711m
vout_q out_q 0 1.0

.control
op
let iout_s = -i(vout_s)
let iout_l = -i(vout_l)
let iout_nx5 = -i(vout_w)
let iout_nx10 = -i(vout_x)
let iout_q1 = -i(vout_q)
let vbe_s = v(in_s)
let vbe_l = v(in_l)
let ratio_error_s = 100 * (iout_s / (1 * 0.2e-3) - 1)
let ratio_error_l = 100 * (iout_l / (4 * 0.2e-3) - 1)
let ratio_error_nx5 = 100 * (iout_nx5 / (1 * 1e-3) - 1)
let ratio_error_nx10 = 100 * (iout_nx10 / (1 * 2e-3) - 1)
let ratio_error_q1 = 100 * (iout_q1 / (5 * 0.711e-3) - 1)
print iout_s iout_l iout_nx5 iout_nx10 iout_q1 vbe_s vbe_l
print ratio_error_s ratio_error_l ratio_error_nx5 ratio_error_nx10 ratio_error_q1
.endc
.end
