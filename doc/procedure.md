# LNA sizing procedure

The LNA is sized by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2, steps 1 to 4, and section 3.4), with the kit's npn13G2, cap_cmim and rppd models and the project's spiral model. `make procedure` runs every step in `design/procedure.tcl`, writes the chosen values to `design/sizing.tcl`, writes `xschem/lna_core.sch`, `xschem/lna_core.sym` and `xschem/lna_test.sch` from them, and repeats steps 6 to 8 and the corner figures on the xschem netlist of `lna_test` (`design/verify.tcl`). Every figure in this document is from `make procedure` on the sources of the commit that added it. `make test` repeats the checks and the corner figures on the committed schematic and fails when they differ from `design/sizing.tcl` by more than 0.01 dB.

Every simulation is plain ngspice 45 with the kit's `.spiceinit`, at tt and 27 C unless a corner is named. The bias stands in for the bias network in these benches: NB is fed from a voltage source, found by a DC sweep so that Q1 carries its design current at each corner, through the bias network's 2 kohm feed resistor, and bypassed by the bias network's four 5 pF cap_cmim to a ground node of its own; VB2 is a source at VCC - 0.10 V. The bank is not drawn yet, so its switches stand in as the plan's 0.5 ohm on the RFIN side of C_m. Every lead to a spiral, every ground route, Q1's emitter and base straps and the bank-to-base route are in the netlists. Their series L and R come from the route model at the floorplan's lengths (RF route and strap model, sections Floorplan and Where the figures are used, and the Route table), with each lead's and route's R and L at 5 GHz from the filament solution of its cross-section, and each element keeps its DC resistance at DC. Node 0 is the block's ground point, the RFIN pad's ground: the source, L_m's, L_e's and NB's bypass's ground routes and VCC's source all return there, so L_e's ground route lies in Q1's emitter path as it will be drawn. Each route's oxide capacitance to the substrate is in the netlists too, over its length outside `lna_core`, split between the route's two ends over the spiral model's silicon network, and the straps' capacitance and the leads' length inside the core are left to the extraction of `lna_core`. The test schematic `lna_test` carries the same elements, with NB's bypass ground as a port of its own.

## Result

| part | value | drawn as |
|---|---|---|
| Q1 | 50 emitters at 71.1 uA each, Ic 3.554 mA | 50 npn13G2 of Nx 1 |
| Q2 | 50 emitters | 5 npn13G2 of Nx 10 |
| L_e | 141.4 pH, Q 9.5 (225.4 pH with its lead, Q1's emitter strap and its ground route) | inductor2, w 12 um, d 66.64 um |
| Cex | 185.6 fF | cap_cmim 11.070 um x 11.070 um |
| L_c | 1.1 nH, Q 20.1 (1.349 nH with its lead and the ground route of NB's bypass) | inductor3, w 15 um, d 138.5 um |
| C_m (5.0 GHz band) | 401.9 fF | cap_cmim 16.315 um x 16.315 um |
| L_m | 2.195 nH, Q 25.1 | inductor3, w 14 um, d 250.31 um |
| L_load | 2.0 nH, Q 29.9 | inductor3, w 20 um, d 242.17 um |
| damping | 399.9 ohm across L_load | rppd, w 2 um, l 2.815 um |
| C_mo | 280.0 fF | cap_cmim 13.610 um x 13.610 um |
| L_mo | 1.782 nH, Q 27.1 | inductor3, w 18 um, d 216.25 um |

All spirals have 2.1 um between turns, and their Q is the spiral model's series Q at 5 GHz. The model is the one held to a measured coil (Tiles datasheet, section Spiral, Against a measured coil), which reads that coil's Q 13.4 % under its measurement at 5 GHz.

The routes of the floorplan at the chosen sizes are listed below as the summary of `make procedure` prints them from the route model.

| route | kind | layer | length x width | from | to | L | R at 5.0 GHz | R at DC |
|---|---|---|---|---|---|---|---|---|
| lead_lm | route | TopMetal2 | 40.0 um x 14.0 um | rfin | lm_pin | 14.33 pH | 0.1953 ohm | 0.1078 ohm |
| ground_lm | route | TopMetal2 | 33.0 um x 20.0 um | lm_gnd | 0 | 10.62 pH | 0.0292 ohm | 0.0181 ohm |
| bank_base | route | TopMetal2 | 50.0 um x 20.0 um | bj | bf | 21.65 pH | 0.0662 ohm | 0.0495 ohm |
| strap_b | strap | Metal3 | 75.6 um x 3.0 um | bf | qb | 2.58 pH | 0.1317 ohm | 0.1315 ohm |
| strap_e | strap | Metal2 | 75.6 um x 5.0 um | qe | ef | 2.99 pH | 0.0543 ohm | 0.0542 ohm |
| lead_lc_1 | route | TopMetal2 | 100.0 um x 15.0 um | bj | lc_bend1 | 57.15 pH | 0.1115 ohm | 0.0733 ohm |
| lead_lc_2 | route | TopMetal2 | 20.0 um x 15.0 um | lc_bend1 | lc_pin | 6.22 pH | 0.1178 ohm | 0.0742 ohm |
| ground_nb_1 | route | TopMetal2 | 215.0 um x 20.0 um | nb_gnd | ground_nb_bend1 | 144.11 pH | 0.1902 ohm | 0.1182 ohm |
| ground_nb_2 | route | TopMetal2 | 67.5 um x 20.0 um | ground_nb_bend1 | ground_nb_bend2 | 30.31 pH | 0.0597 ohm | 0.0371 ohm |
| ground_nb_3 | route | TopMetal2 | 35.0 um x 20.0 um | ground_nb_bend2 | 0 | 11.61 pH | 0.0310 ohm | 0.0192 ohm |
| lead_le_1 | route | TopMetal2 | 50.0 um x 12.0 um | ef | le_bend1 | 23.84 pH | 0.0665 ohm | 0.0458 ohm |
| lead_le_2 | route | TopMetal2 | 20.0 um x 12.0 um | le_bend1 | le_pin | 5.62 pH | 0.0805 ohm | 0.0367 ohm |
| ground_le_1 | route | TopMetal2 | 89.0 um x 20.0 um | le_gnd | ground_le_bend1 | 44.56 pH | 0.0787 ohm | 0.0490 ohm |
| ground_le_2 | route | TopMetal2 | 25.0 um x 20.0 um | ground_le_bend1 | 0 | 6.91 pH | 0.0221 ohm | 0.0137 ohm |
| lead_lload_1 | route | TopMetal2 | 40.0 um x 20.0 um | c | lload_bend1 | 14.19 pH | 0.0354 ohm | 0.0220 ohm |
| lead_lload_2 | route | TopMetal2 | 20.0 um x 20.0 um | lload_bend1 | lload_pin | 5.74 pH | 0.0866 ohm | 0.0440 ohm |
| lead_lmo_1 | route | TopMetal2 | 50.0 um x 18.0 um | rfout | lmo_bend1 | 15.49 pH | 0.1687 ohm | 0.0611 ohm |
| lead_lmo_2 | route | TopMetal2 | 150.0 um x 18.0 um | lmo_bend1 | lmo_bend2 | 69.94 pH | 0.4040 ohm | 0.1833 ohm |
| lead_lmo_3 | route | TopMetal2 | 20.0 um x 18.0 um | lmo_bend2 | lmo_pin | 5.89 pH | 0.0947 ohm | 0.0516 ohm |

A lead's part inside the core (`lead_le_1`, `lead_lc_1`, `lead_lload_1`) runs alone; every part outside runs beside its return, whose conductor its L and R already hold. Node 0 is the ground point. Q1's whole emitter path (strap, lead, L_e and L_e's ground route) reads 225.4 pH and 0.768 ohm at 5 GHz and 0.493 ohm at DC, and L_c's path from the middle node through NB's bypass ground to the ground point 1.349 nH and 2.227 ohm, by the route table's loop sums (mutual coupling between the pieces left out).

The floorplan's check finds every spiral's marker clear of the core and of the others, every lead part and ground route clear of the other spirals' markers, leads and ground routes, with the least gap over its limit 20.00 um (L_e's marker to the core).

| corner | NF (dB) | NFmin (dB) | S21 (dB) | S11 (dB) | S22 (dB) | least K, 1 to 100 GHz |
|---|---|---|---|---|---|---|
| tt | 1.673 | 1.575 | 17.45 | -27.42 | -58.18 | 14.47 |
| slow_hot | 2.129 | 2.054 | 15.87 | -15.49 | -14.08 | 15.77 |
| fast_cold | 1.559 | 1.394 | 17.71 | -15.92 | -12.96 | 15.66 |

These are the schematic figures at 5.0 GHz with C_m at the 5.0 GHz band's value of step 4 (401.9 fF). NF takes the source at 290 K. The stability factors are taken from 1 GHz to 100 GHz in steps of 0.5 GHz, with the spirals' and routes' series branches as the SPICE library and the route model write them: the DC resistance in series with R_x parallel to L_x, which give the 5 GHz R and L at 5 GHz and a resistance that rises towards DC plus twice the crowding term far above it. The least mu is 1.033 and the greatest |delta| 0.875 (fast_cold) over the three corners, so the amplifier is unconditionally stable with these supplies (VCC and VB2 still ideal), though mu's margin is small, and above the spirals' self-resonance their loss follows that one network, which was not held to any measurement there. The specification's rows hold after extraction with the bank and the bias network, so none of these figures meets a row yet.

Each band is held by one C_m over the three corners, because a code is fixed for every part. With the input so sized:

| band | C_m | S11 tt / slow_hot / fast_cold (dB) | worst corner | C_m held at -10 dB | C_m held at -12 dB |
|---|---|---|---|---|---|
| 4.5 GHz | 530.3 fF | -15.18 / -13.19 / -13.19 | -13.19 dB | 450.1 fF to 582.6 fF (the scan's end) | 486.2 fF to 550.6 fF |
| 5.0 GHz | 401.9 fF | -27.42 / -15.49 / -15.92 | -15.49 dB | 349.7 fF to 582.6 fF | 373.7 fF to 510.5 fF |
| 5.5 GHz | 410.0 fF | -16.01 / -12.08 / -26.69 | -12.08 dB | 301.3 fF to 582.6 fF (the scan's end) | 385.8 fF to 433.9 fF |
| 6.0 GHz | 490.2 fF | -12.03 / -11.19 / -13.09 | -11.19 dB | 349.7 fF to 582.6 fF (the scan's end) | none |

The summary's scan runs from 0.65 to 1.45 times step 4's C_m, up to 582.6 fF, and holds the 5.0 GHz band at 401.9 fF, the value that the schematic carries. The plan asks -12 dB at every band's worst corner before the bank is laid out. The 4.5 GHz, 5.0 GHz and 5.5 GHz bands meet it, the 5.5 GHz band by 0.08 dB over 12 % of C_m (385.8 fF to 433.9 fF), and the 6.0 GHz band misses it by 0.81 dB (-11.19 dB at slow_hot), at schematic level before the switches, the cmim plates' substrate capacitance and the straps' capacitance are added. The bank search has to find that margin, and the plan names lowering the input's Q by resistance as one way, which the NF (2.13 dB at slow_hot against 3.5 dB) leaves room for. With this L_m the 6.0 GHz band's C_m (490.2 fF) lies above the 5.0 GHz and 5.5 GHz bands' (401.9 fF and 410.0 fF), so the bank cannot take the order of the bands for the order of its capacitances.

Against the sizing before the ground routes and the filament solution of the routes (the commit that held the spiral model to the measured coil), the worst corners moved from -13.79, -15.47, -12.01 and -10.92 dB to -13.19, -15.49, -12.08 and -11.19 dB, and NF at 5.0 GHz from 1.666, 2.185 and 1.520 dB to 1.673, 2.129 and 1.559 dB (tt, slow_hot, fast_cold). The procedure absorbed the ground route's 51.5 pH in Q1's emitter path by a smaller L_e (141.4 pH against 188.4 pH), and the ground route's 186 pH under NB's bypass by a smaller L_c (1.1 nH against 1.2 nH).

## Step 1: current density

A unit npn13G2 (Nx 1) in common emitter at Q1's collector voltage in the cascode (0.62 V) is swept from 10 uA to 400 uA in 25 steps. At each current the chain correlation matrix is fitted as in step 2 and NFmin follows from it. NFmin is least at the sample of 73.75 uA (0.2960 dB), and a parabola through that sample and its neighbours in log Ic puts the least at 71.08 uA per emitter (1.128 mA/um2 of emitter, NFmin 0.2959 dB). fT is 84.5 GHz and 96.2 GHz at the samples either side.

The plan's budget gives Q1 3.5 mA. At this density that is 49.2 emitters, and the mirror needs five Q1 units for each QR unit, so Q1 has 50 units of Nx 1 and carries 3.554 mA. With the reference branch (Ic / 5), 0.15 mA of MOS reference and 0.05 mA of VB2 network, the supply estimate is 4.47 mA against the 6 mA row.

## Step 2: the chain correlation matrix

The noise figure at a source impedance Zs = R + jX comes from `.noise` with a noiseless source and a noiseless load, as F = 1 + (input-referred noise) / (4 k 290 K R). For four source impedances (100, 25, 50 + 50j and 50 - 50j ohm for Q1, so that 50 ohm is left out of the fit), (F - 1) R = C_A11 + |Zs|^2 C_A22 + 2 R Re(C_A12) + 2 X Im(C_A12) gives C_A normalised by 4 k 290 K, and equations 2.22 to 2.26 give Fmin, Rn and Yopt. The source is 10 pF in series with an inductor that takes up its reactance, because a farad-sized blocking capacitor puts an admittance of 3e10 S into the matrix and cost the fit five digits in a first trial.

Step 2 of `make procedure` prints the three routes that feed Q1 in this step's benches, whose source is at the pi network's middle node: the bank-to-base route (21.65 pH, 0.0662 ohm at 5.0 GHz), the base strap (2.58 pH, 0.1317 ohm) and the emitter strap (2.99 pH, 0.0543 ohm).

The operating point of the 50 units gives gm 0.1306 S, r_pi 6218 ohm, C_pi 173.3 fF (cbe and cbeo), C_mu 49.47 fF (cbc and cbco) and r_b 1.895 ohm (rbx and the modulated rbi). The approximations of equations 3.14 to 3.16 are printed beside the fit, as comparisons only.

| | fit, cascode | fit, Q1 alone at the same Vce | fit, cascode with the crude L_e (518 pH) | approximation |
|---|---|---|---|---|
| C_A11 | 7.7312 ohm | 7.6723 ohm | 7.6260 ohm | r_b + 1/(2 gm) = 5.724 ohm (3.14) |
| C_A22 | 5.3759e-4 S | 4.6181e-4 S | 4.8284e-4 S | ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = 1.877e-4 S (3.15) |
| Im C_A12 | -0.04589 | -0.04544 | -0.03717 | -w (C_pi + C_mu) / (2 gm) = -0.02680 (3.16) |
| Fmin | 0.3993 dB | 0.3323 dB | 0.4266 dB | |
| Zsopt | 84.23 + 85.36j ohm | 83.26 + 98.39j ohm | 99.35 + 76.97j ohm | |

The second column is Q1 without Q2, its collector held at the cascode's Vce by an ideal source. Its C_A22 is still 2.5 times the approximation, so Q2 and the cascode node account for only about a fifth of the gap between the fit and equation 3.15. The rest is noise that equation 3.15 leaves out. The base current's shot noise alone is 1 / (2 r_pi) = 8.0e-5 S, and the emitter resistance, the parasitic substrate transistor and the full frequency dependence of the model are not in it either. The cascode raises Fmin from 0.3323 dB to 0.3993 dB. Q1 without Q2 reads 0.3323 dB against the unit's 0.2959 dB, because its bench carries the feed routes and the unit's bench of step 1 does not.

## Step 3: L_e and Cex

Equation 3.22 gives a crude L_e of 518 pH. With Cex from 0 to 800 fF at eight L_e from 100 pH to 500 pH (each the spiral of greatest Q for that inductance), R_in - R_OPT crosses zero at:

| L_e | spiral | Cex | R_in = R_OPT | X_in | X_OPT | gm L_e / C_pi at Cex 0 (3.20) | R_in at Cex 0 |
|---|---|---|---|---|---|---|---|
| 100 pH | inductor2 w 8, Q 6.7 | 287.6 fF | 30.8 ohm | -51.1 | -53.0 | 140.6 ohm | 46.7 ohm |
| 130 pH | inductor2 w 11, Q 8.8 | 209.4 fF | 38.8 ohm | -59.7 | -60.3 | 162.2 ohm | 52.7 ohm |
| 160 pH | inductor2 w 14, Q 10.9 | 158.7 fF | 46.2 ohm | -67.1 | -65.6 | 181.9 ohm | 58.2 ohm |
| 200 pH | inductor2 w 18, Q 13.5 | 110.9 fF | 55.9 ohm | -76.9 | -70.7 | 208.8 ohm | 65.2 ohm |
| 250 pH | inductor2 w 20, Q 15.6 | 68.9 fF | 67.8 ohm | -89.9 | -74.8 | 245.0 ohm | 74.0 ohm |
| 300 pH | inductor2 w 20, Q 16.8 | 38.59 fF | 78.8 ohm | -103.4 | -77.1 | 282.7 ohm | 82.2 ohm |
| 400 pH | inductor2 w 20, Q 18.6 | 1.165 fF | 95.9 ohm | -129.5 | -78.6 | 358.0 ohm | 96.0 ohm |

At 500 pH no Cex brings R_in down to R_OPT, so the crude L_e of equation 3.22 is too large here, where the thesis found its simulated L_e larger than the formula's. Equation 3.20 overestimates R_in by a factor of 3.0 to 3.7 over these points, because it leaves out C_mu, r_b and the cascode node.

Cex is the second degree of freedom, and it is used for the reactances. Between 130 pH and 160 pH, X_in - X_OPT changes sign as well, so one pair meets both conditions of the noise match at the device. Newton's method on the coil's inner diameter and on Cex took two iterations:

| L_e | Cex | Z_in | Z_OPT | Fmin | Rn |
|---|---|---|---|---|---|
| 141.4 pH | 185.6 fF | 41.77 - 62.75j ohm | 41.82 - 62.73j ohm | 0.4733 dB | 7.277 ohm |

Step 3 of `make procedure` prints the inductance that L_e's lead, Q1's emitter strap and L_e's ground route to the block's ground point add to the chosen coil, 83.92 pH by the route model (225.4 pH in all), and equation 3.20 takes L_e with them here and in the table above. The ground route alone is 51.47 pH, so the procedure now draws a smaller coil for the same emitter path: L_e was 188.4 pH (w 17 um, Q 12.8) with 40.14 pH of lead and strap before the ground route entered the netlists. Here R_in is 41.77 ohm against gm L_e / (C_pi + Cex) = 81.99 ohm by equation 3.20. L_e is drawn at w 12 um (Q 9.5).

## Step 4: L_c and the input L section

With Z_in equal to the impedance Z_OPT that the device should present, a lossless shunt L_c moves both alike, so X_eqv of equation 3.31 (exact form) equals X_OPT for every L_c. At L_c 1.1 nH they read 59.33 ohm and 59.29 ohm. L_c is therefore free to set the middle node's resistance R_h, and it is chosen for the capacitor corners and the tuning range.

For each L_c the base node is simulated with the spiral model of L_c to NB, NB fed through the bias network's feed resistor and bypassed to its own ground route. Step 4 of `make procedure` prints each L_c with its lead from the middle node and the ground route of NB's bypass (1.1 nH reads 1.349 nH, of which the lead is 63.37 pH and the ground route 186.0 pH), and equations 3.31 to 3.39 take L_c with both. Equations 3.32 to 3.39, with the node in its parallel form R_p || jX_p, give C_m and L_m. L_m is drawn as the spiral of greatest Q near that value, both are refined by Newton's method on S11 at 5.0 GHz and tt, and L_m is then also tried at 0.8, 0.9, 1.12 and 1.25 times its refined value, because one L_m serves all four bands. Each of these candidates is judged by a scan of C_m (81 steps from 0.65 to 1.45 times its 5.0 GHz value) at the three corners at once, written out as the kit's cap_cmim network so that one run per corner can alter it. For each band the scan gives the C_m whose worst corner is least and the range of C_m over which the worst corner stays at or under -10 dB. The procedure takes the candidate whose narrowest such range is widest, because a code must hold its band through the cap_cmim and device spread, and prints the worst corner beside it.

| L_c (with its lead and ground route) | R_h | L_m | worst band at its best C_m | narrowest -10 dB range of C_m | NF at 5.0 GHz, tt / slow_hot (dB) |
|---|---|---|---|---|---|
| 0.8 nH (1.048 nH) | 11.79 ohm | 1.222 nH (w 16, Q 21.9) | -11.07 dB | 8.7 % | 1.880 / 2.320 |
| 0.8 nH (1.048 nH) | 11.79 ohm | 1.369 nH (w 16, Q 22.9) | -11.05 dB | 7.0 % | 1.745 / 2.192 |
| 0.9 nH (1.153 nH) | 16.21 ohm | 1.502 nH (w 15, Q 22.8) | -11.34 dB | 15.7 % | 1.826 / 2.275 |
| 0.9 nH (1.153 nH) | 16.21 ohm | 1.682 nH (w 15, Q 23.7) | -11.38 dB | 13.8 % | 1.702 / 2.157 |
| 1.0 nH (1.25 nH) | 20.57 ohm | 1.641 nH (w 19, Q 27.0) | -10.54 dB | 20.8 % | 1.753 / 2.184 |
| 1.0 nH (1.25 nH) | 20.57 ohm | 1.823 nH (w 19, Q 28.1) | -11.57 dB | 21.0 % | 1.638 / 2.072 |
| 1.1 nH (1.349 nH) | 26.06 ohm | 1.951 nH (w 14, Q 24.1) | -10.36 dB | 27.9 % | 1.738 / 2.169 |
| 1.1 nH (1.349 nH) | 26.06 ohm | 2.195 nH (w 14, Q 25.1) | -11.21 dB | 30.2 % | 1.621 / 2.052 |
| 1.1 nH (1.349 nH) | 26.06 ohm | 2.439 nH (w 14, Q 26.0) | -11.89 dB | 26.6 % | 1.533 / 1.966 |

The table lists the best candidates at each L_c. Every other candidate is in the report, among them L_c of 1.2 nH and 1.3 nH, whose refined L sections ask an L_m of 3.955 nH and 6.454 nH that no spiral the tile draws has, 1.4 nH, whose L section asks 133.5 nH, and 1.5 nH, where the node's series resistance passes 50 ohm and no high-pass L section exists. No candidate holds every band at -12 dB. A larger L_c raises R_h and widens the ranges, but L_m grows with it. L_m is tried off its refined value at the refined spiral's width, so the chosen 2.195 nH is drawn at w 14 um (Q 25.1). The chosen point is L_c 1.1 nH with L_m 2.195 nH. At L_c 1.1 nH the thesis's values read Q_R = 108.79 / 61.05 = 1.782, R_h 26.06 ohm, X_Cm2 46.43 ohm, Q_L 0.959, X_Cm1 24.98 ohm, X_Lm 52.16 ohm, C_m 445.8 fF and L_m 1.66 nH, and the spirals then move L_m to 2.439 nH and C_m to 418.5 fF at tt. The chosen L_m is the candidate at 0.9 times that refined value. C_m in the schematic is the 5.0 GHz band's held value, 401.9 fF. The ground route of NB's bypass (186.0 pH) moved the chosen L_c from 1.2 nH to 1.1 nH, whose path to the ground point is about as large as before (1.349 nH against 1.286 nH).

Note that the spiral model's silicon loss under L_c makes the node noisier than the device. Fmin at the base node with L_c is 1.1252 dB against 0.4733 dB for the device, and the node's Z_OPT (30.39 + 27.78j ohm) moves away from its Z_in (26.06 + 46.43j ohm).

## Step 5: output match

L_load runs from the collector to VCC, C_mo in series to RFOUT and L_mo from RFOUT to GND. The collector node alone has an R_h of a few ohms, so an undamped match is narrow (S22 near -1 dB at 4.5 GHz and 6.0 GHz). An rppd damping resistor across L_load is therefore one of the candidates. C_mo and L_mo come from equations 3.32 to 3.39 and are refined on S22 at 5.0 GHz as at the input.

| L_load | damping | S21 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S22 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S21 at 5.0 GHz, slow_hot (dB) |
|---|---|---|---|---|
| 1.0 nH | none | 11.86 / 18.44 / 15.60 / 12.08 | -2.43 / -45.22 / -2.27 / -0.94 | 15.75 |
| 1.0 nH | 399.9 ohm | 12.29 / 15.80 / 14.56 / 12.44 | -4.32 / -50.09 / -5.60 / -2.92 | 13.97 |
| 1.5 nH | none | 13.94 / 20.94 / 17.38 / 13.71 | -2.17 / -42.67 / -2.23 / -1.09 | 18.05 |
| 1.5 nH | 399.9 ohm | 14.49 / 16.90 / 15.93 / 14.24 | -5.94 / -61.36 / -7.96 / -4.78 | 15.29 |
| 1.5 nH | 250.2 ohm | 14.30 / 15.66 / 14.87 / 13.64 | -7.83 / -57.77 / -10.69 / -7.06 | 14.14 |
| 1.5 nH | 200.3 ohm | 14.05 / 14.99 / 14.26 / 13.20 | -9.11 / -59.38 / -12.36 / -8.56 | 13.50 |
| 1.5 nH | 149.7 ohm | 13.52 / 14.02 / 13.35 / 12.46 | -11.29 / -61.20 / -14.98 / -11.03 | 12.56 |
| 2.0 nH | none | 15.71 / 21.91 / 18.71 / 15.21 | -2.56 / -49.92 / -2.96 / -1.57 | 19.23 |
| 2.0 nH | 399.9 ohm | 16.34 / 17.45 / 16.48 / 15.07 | -7.89 / -58.18 / -10.61 / -6.83 | 15.87 |
| 2.0 nH | 250.2 ohm | 15.54 / 15.97 / 15.16 / 14.08 | -11.44 / -48.19 / -13.82 / -9.50 | 14.47 |

The full table, with the candidates at 1.0 nH with 250.2 ohm, 200.3 ohm and 149.7 ohm, is in the report. At 2.0 nH with 200.3 ohm and 149.7 ohm the output L section asks an L_mo of 4.671 nH and 9.338 nH, which no spiral the tile draws has; with 250.2 ohm its L_mo of 2.619 nH is drawn at w 5 um (Q 12.8). S21 is a binding row and S22 a stretch row, so the procedure keeps S21 at 5.0 GHz at slow_hot, its least corner, at least 3 dB over the 12 dB row for the extraction to spend, and takes the least worst-band S22 among those: L_load 2.0 nH with 399.9 ohm (15.87 dB at slow_hot). S21 lies between 15.07 dB and 17.45 dB over the four bands at tt. S22 reaches only -6.83 dB at 6.0 GHz and -7.89 dB at 4.5 GHz, so the stretch row on S22 is not met by this match. L_load 1.5 nH with 149.7 ohm meets it at -11.03 dB, at the cost of 3.31 dB of S21 at slow_hot (12.56 dB, 0.56 dB over the row).

## Step 6: NF at the derived Z_OPT

| two-port | derived Zsopt | derived Fmin | NF simulated at Zsopt |
|---|---|---|---|
| Q1 with L_e and Cex | 41.82 + 62.73j ohm | 0.4733 dB | 0.4733 dB |
| amplifier at RFIN | 75.44 - 5.34j ohm | 1.5753 dB | 1.5753 dB |

Both agree to 1e-4 dB, inside the 0.2 dB that the check allows. At 50 ohm the amplifier's NF is 1.6733 dB, 0.0980 dB over its NFmin.

## Step 7: independent checks

S-parameters from ngspice's `.sp` analysis are compared with those computed from the port voltages and the currents in two ammeters of an `.ac` run, driven at port 1 and then at port 2 with the other port in 50 ohm. At 5.0 GHz the four entries differ by at most 1.22e-6 (limit 1e-3), with S21 6.41384 - 3.79808j (17.45 dB) and S12 0.00049 + 0.00009j. A doubled gain or swapped ports fail the check by orders of magnitude (tests `procedure-13` and `procedure-14`).

NF from `.noise` at 50 ohm is 1.6733 dB, and the C_A fitted at the four other impedances gives 1.6733 dB at 50 ohm (limit 0.02 dB). A source of 50 ohm cannot see the sign of Im(C_A12), so a fifth source of 75 + 25j ohm is held out of the fit as well, where `.noise` and C_A both give 1.6644 dB under the same limit. ngspice's `.sp` noise analysis gives 1.6261 dB with its source at the circuit's 300.15 K, which is 1.6733 dB once referred to 290 K, and that comparison is held to the same limit too.

Hand checks in `tests/procedure.test`: the L section against the thesis's worked example of section 3.4 (equations 3.42 to 3.49, within 1 %), the C_A fit on a 300 ohm and 2 kohm two-port against its closed form, a 50 ohm shunt resistor at 85 C, which reads 3.493 dB with the source at 290 K where a source at the circuit temperature reads 3.010 dB (test `procedure-22`), and the stability factors of two S-matrices by hand. A fit with the sign of Im(C_A12) flipped passes at 50 ohm and fails at the complex held-out source (test `procedure-35`).

## Step 8: NF budget

At 5.0 GHz, tt, with a 50 ohm source at 290 K, F - 1 = 0.4700 (NF 1.673 dB). Each part's share comes from the per-device noise of the `.noise` run.

| part | share of F - 1 | NF without it |
|---|---|---|
| Q1 | 0.1077 (22.9 %) | 1.343 dB |
| Q2 | 0.0199 (4.2 %) | 1.614 dB |
| L_e | 0.0090 (1.9 %) | 1.647 dB |
| L_c | 0.1855 (39.5 %) | 1.088 dB |
| L_m | 0.0490 (10.4 %) | 1.526 dB |
| bank switch (0.5 ohm) | 0.0157 (3.3 %) | 1.627 dB |
| routes | 0.0620 (13.2 %) | 1.486 dB |
| L_load | 0.0046 (1.0 %) | 1.660 dB |
| damping | 0.0117 (2.5 %) | 1.639 dB |
| L_mo | 0.0009 (0.2 %) | 1.671 dB |
| rest | 0.0040 (0.9 %) | 1.661 dB |

The shares add up to the output noise within 0.1 %, which the step checks. A second simulation with the switch term made noiseless gives NF 1.6267 dB, against 1.6267 dB from its share. L_c dominates through its silicon loss at the base node. The routes row holds the series resistance of every lead, ground route, strap and the bank-to-base route and the silicon network at each end of a route outside the core. It takes 0.0620 of F - 1 (13.2 %), more than the bank switch, and up from 0.0479 before the leads' crowding and the ground routes entered the model. The switch term is 0.047 dB, far under the plan's 0.5 dB per ohm, because the middle node sits at about 26 ohm (R_h 26.06 ohm). The rest row holds the bias network's feed resistor at NB, among others.

## Limits of this sizing

- The spiral model reads the measured coil's Q 13.4 % low at 5 GHz and 10.4 % low at 3 GHz, two listed misses (Tiles datasheet, section Spiral, Against a measured coil). If the drawn spirals do as well as that coil, L_c's and L_m's shares of F - 1 above are high by about as much, and the NF pessimistic.
- The 6.0 GHz band's S11 reaches only -11.19 dB at its worst corner, short of the -12 dB that the plan asks, and the 5.5 GHz band holds -12 dB by 0.08 dB.
- The routes have the floorplan's lengths until `lna_core` is laid out, and the layout is to be checked against the route table. The route model leaves out the bank-to-base route's capacitance to the core's metal under it (taken as silicon), the coupling of one route to another and to the spirals (NB's ground route runs 5 um beside L_c's lead inside the core), the mutual terms between the pieces of one loop, the straps of Q2 and of the collector node, and the straps' capacitance, which the extraction of `lna_core` is to give (RF route and strap model, section What the model computes).
- The bias network is a source behind its 2 kohm feed with NB's bypass, VB2 and VCC are ideal sources, and the bank is a fixed cap_cmim with 0.5 ohm in series. VCC's decoupling and its ground route, RFOUT's ground return, Q2's base bypass and the supply line are not in these figures yet; until VCC's decoupling exists the benches return VCC's source at the ground point. The codes, the switch parasitics and the bias network's noise and spread are not in these figures.
- The output's damping resistor costs 2.4 % of F - 1 and 4.5 dB of peak gain, and S22 still reaches only -7.96 dB and -6.75 dB at the band edges (4.5 GHz and 6.0 GHz, tt).
