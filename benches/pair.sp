differential pair offset bench

* side B's base sits at the common mode, side A's at the common mode plus vid
xsmall c1_s c2_s b1_s b2_s e_s 0 pair_s
vc1_s c1_s 0 {vdd}
vc2_s c2_s 0 {vdd}
vb1_s b1_s 0 0.9
vb2_s b2_s 0 0.9
itail_s e_s 0 0.4m

xlarge c1_l c2_l b1_l b2_l e_l 0 pair_l
vc1_l c1_l 0 {vdd}
vc2_l c2_l 0 {vdd}
vb1_l b1_l 0 0.9
vb2_l b2_l 0 0.9
itail_l e_l 0 1.6m

* the tail sources alone leave the emitter node hard to find for some mismatch draws
.nodeset v(e_s)=0.1 v(e_l)=0.1

.control
op
let ic1_s = -i(vc1_s)
let ic2_s = -i(vc2_s)
let ic1_l = -i(vc1_l)
let ic2_l = -i(vc2_l)
let split_s = 200 * (ic1_s - ic2_s) / (ic1_s + ic2_s)
let split_l = 200 * (ic1_l - ic2_l) / (ic1_l + ic2_l)
print ic1_s ic2_s ic1_l ic2_l
print split_s split_l

* offset: the vid on side A that balances the collector currents
dc vb1_s 0.88 0.92 0.05m
let balance_s = i(vc1_s) - i(vc2_s)
meas dc vb1_at_s when balance_s=0
let vos_s = 1000 * (vb1_at_s - 0.9)
print vos_s
dc vb1_l 0.88 0.92 0.05m
let balance_l = i(vc1_l) - i(vc2_l)
meas dc vb1_at_l when balance_l=0
let vos_l = 1000 * (vb1_at_l - 0.9)
print vos_l
.endc
.end
