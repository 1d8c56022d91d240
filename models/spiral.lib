* series branches of the spiral pi model, under the names and geometry parameters of the kit's
* inductor PCells; the oxide and substrate network is written beside each use as plain C and R
* (models/spiral.tcl), never in here. The series R is the DC figure in series with R_x parallel to
* L_x, omega L_x = R_x = 2 (R - R_dc) at spiral_f, and the series L is less (R - R_dc) / omega, so
* that the branch gives its crowded R and L at spiral_f and its DC resistance at DC

* crowding across the turns and leads at spiral_f, from the tables of models/crowding.py
.include crowding.lib

* kit parasitic data (TopMetal2, TopMetal1, TopVia2) and the 5 GHz at which the crowding is taken
.param spiral_f = 5e9
.param spiral_mu0 = 1.25663706e-6
.param spiral_pi = 3.14159265358979
.param spiral_tc1 = 3.53e-3
.param spiral_lead = 30
.param spiral_tm2_t = 3.0
.param spiral_tm2_rs = 0.011
.param spiral_tm1_t = 2.0
.param spiral_tm1_rs = 0.018
.param spiral_tv2_r = 1.1

* one turn: coil as a circle of the same perimeter, TopMetal2 lead pair
.subckt inductor2 la lb sub w=8u s=2.1u d=44u nr_r=1
.param turns_ok = {1 / (nr_r == 1)}
.param wu = {w * 1e6}
.param su = {s * 1e6}
.param across = {d * 1e6 + wu}
.param length = {8 * tan(spiral_pi / 8) * across}
.param radius = {4 * tan(spiral_pi / 8) * across / spiral_pi}
.param gmd = {0.2235 * (wu + spiral_tm2_t)}
.param lcoil = {spiral_mu0 * radius * 1e-6 * (ln(8 * radius / gmd) - 2)}
.param ratio = {spiral_lead / (wu + su)}
.param lself = {2e-7 * spiral_lead * 1e-6 * (ln(2 * spiral_lead / (wu + spiral_tm2_t)) + 0.5 + 0.2235 * (wu + spiral_tm2_t) / spiral_lead)}
.param lmutual = {2e-7 * spiral_lead * 1e-6 * (ln(ratio + sqrt(1 + ratio * ratio)) - sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)}
.param cfactor = {crowding_tm2_single_factor(wu, 0)}
.param cchange = {crowding_tm2_single_inductance(wu, 0) * length}
.param lfactor = {crowding_tm2_leads_factor(wu, su)}
.param lchange = {crowding_tm2_leads_inductance(wu, su) * spiral_lead}
.param rseries = {spiral_tm2_rs * (length * cfactor + 2 * spiral_lead * lfactor) / wu}
.param rdc = {spiral_tm2_rs * (length + 2 * spiral_lead) / wu}
.param rextra = {rseries - rdc}
l1 la mid {(lcoil + cchange + 2 * (lself - lmutual) + lchange - rextra / (2 * spiral_pi * spiral_f)) * turns_ok}
r1 mid x r={rdc} tc1={spiral_tc1}
rx x lb r={2 * rextra} tc1={spiral_tc1}
lx x lb {2 * rextra / (2 * spiral_pi * spiral_f)}
.ends

* two turns with centre tap: each half once round at the mean diameter, coupled to the other half,
* TopMetal1 leads under the turns to the middle of the TopVia2 arrays under the inner turn,
* TopVia2 arrays at the crossing and at both lead joints; the crowding's change of inductance sits
* in the lead branches
.subckt inductor3 la lc lb sub w=10u s=2.1u d=150u nr_r=2
.param turns_ok = {1 / (nr_r == 2)}
.param wu = {w * 1e6}
.param su = {s * 1e6}
.param across1 = {d * 1e6 + wu}
.param across2 = {across1 + 2 * (wu + su + 0.01)}
.param radius1 = {4 * tan(spiral_pi / 8) * across1 / spiral_pi}
.param radius2 = {4 * tan(spiral_pi / 8) * across2 / spiral_pi}
.param radiusm = {(radius1 + radius2) / 2}
.param gmd = {0.2235 * (wu + spiral_tm2_t)}
.param l1 = {spiral_mu0 * radius1 * 1e-6 * (ln(8 * radius1 / gmd) - 2)}
.param l2 = {spiral_mu0 * radius2 * 1e-6 * (ln(8 * radius2 / gmd) - 2)}
.param lhalf = {spiral_mu0 * radiusm * 1e-6 * (ln(8 * radiusm / gmd) - 2)}
.param mm = {4 * radius1 * radius2 / ((radius1 + radius2) * (radius1 + radius2))}
.param kk = {sqrt(mm)}
.param rest = {1 - mm}
.param lg = {ln(1 / rest)}
.param ek = {1.38629436112 + rest * (0.09666344259 + rest * (0.03590092383 + rest * (0.03742563713 + rest * 0.01451196212))) + lg * (0.5 + rest * (0.12498593597 + rest * (0.06880248576 + rest * (0.03328355346 + rest * 0.00441787012))))}
.param ee = {1 + rest * (0.44325141463 + rest * (0.06260601220 + rest * (0.04757383546 + rest * 0.01736506451))) + lg * rest * (0.24998368310 + rest * (0.09200180037 + rest * (0.04069697526 + rest * 0.00526449639)))}
.param m12 = {spiral_mu0 * sqrt(radius1 * radius2) * 1e-6 * ((2 / kk - kk) * ek - 2 / kk * ee)}
.param coupling = {(l1 + l2 + 2 * m12) / (2 * lhalf) - 1}
.param leadlength = {spiral_lead + 1.5 * wu + su}
.param ratio = {leadlength / (2 * (wu + su))}
.param lself = {2e-7 * leadlength * 1e-6 * (ln(2 * leadlength / (wu + spiral_tm1_t)) + 0.5 + 0.2235 * (wu + spiral_tm1_t) / leadlength)}
.param lmutual = {2e-7 * leadlength * 1e-6 * (ln(ratio + sqrt(1 + ratio * ratio)) - sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)}
.param ltap = {2e-7 * spiral_lead * 1e-6 * (ln(2 * spiral_lead / (wu + spiral_tm2_t)) + 0.5 + 0.2235 * (wu + spiral_tm2_t) / spiral_lead)}
.param tfactor = {crowding_tm2_turns_factor(wu, su)}
.param cchange = {crowding_tm2_turns_inductance(wu, su) * 4 * tan(spiral_pi / 8) * (across1 + across2)}
.param lfactor = {crowding_tm1_leads_factor(wu, wu + 2 * su)}
.param lchange = {crowding_tm1_leads_inductance(wu, wu + 2 * su) * leadlength}
.param bfactor = {crowding_tm1_single_factor(wu, 0)}
.param sfactor = {crowding_tm2_single_factor(wu, 0)}
.param cuts = {floor((wu + 0.06) / 1.96)}
.param bridge = {2 * (wu / sqrt(2) + su / 2 + su * 0.4143 + 0.03) + wu}
.param rcoil = {spiral_tm2_rs * 8 * tan(spiral_pi / 8) * (across1 + across2) / wu * tfactor}
.param rlow = {spiral_tm1_rs * (2 * leadlength * lfactor + bridge * bfactor) / wu}
.param rseries = {rcoil + rlow + 4 * spiral_tv2_r / (cuts * cuts)}
.param rdc = {spiral_tm2_rs * 8 * tan(spiral_pi / 8) * (across1 + across2) / wu + spiral_tm1_rs * (2 * leadlength + bridge) / wu + 4 * spiral_tv2_r / (cuts * cuts)}
.param rextra = {rseries - rdc}
.param omega = {2 * spiral_pi * spiral_f}
.param lless = {rextra / (omega * 2 * (1 + coupling))}
la1 la a1 {lself - lmutual + (cchange + lchange) / 2}
ra a1 xa r={rdc / 2} tc1={spiral_tc1}
rxa xa a2 r={rextra} tc1={spiral_tc1}
lxa xa a2 {rextra / omega}
lh1 a2 mid {(lhalf - lless) * turns_ok}
lh2 mid b2 {lhalf - lless}
kh lh1 lh2 {coupling}
rxb b2 xb r={rextra} tc1={spiral_tc1}
lxb b2 xb {rextra / omega}
rb xb b1 r={rdc / 2} tc1={spiral_tc1}
lb1 b1 lb {lself - lmutual + (cchange + lchange) / 2}
lt lc c1 {ltap}
rt c1 mid r={spiral_tm2_rs * spiral_lead / wu * sfactor} tc1={spiral_tc1}
.ends
