safe-operating warnings of sg13_lv_nmos through OSDI and of npn13G2
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.option warn=1 maxwarns=50

* both devices well past their 1.6 V limits
xmos drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vdrain drain 0 2.5
vgate gate 0 2.0
xnpn collector base 0 0 npn13G2 Nx=1
vcollector collector 0 1.9
vbase base 0 0.8

.control
op
print i(vdrain) i(vcollector)
.endc
.end
