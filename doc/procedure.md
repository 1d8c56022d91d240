# LNA sizing procedure

The LNA is sized by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2, steps 1 to 4, and section 3.4), with the kit's npn13G2, cap_cmim and rppd models and the project's spiral model. `make procedure` runs every step in `design/procedure.tcl`, writes the chosen values to `design/sizing.tcl`, writes `xschem/lna_core.sch`, `xschem/lna_core.sym` and `xschem/lna_test.sch` from them, and repeats steps 6 to 8 and the corner figures on the xschem netlist of `lna_test` (`design/verify.tcl`). Every figure in this document is from `make procedure` on the sources of the commit that added it. `make test` repeats the checks and the corner figures on the committed schematic and fails when they differ from `design/sizing.tcl` by more than 0.01 dB.

Every simulation is plain ngspice 45 with the kit's `.spiceinit`, at tt and 27 C unless a corner is named. The bias is ideal in these benches: NB is a voltage source found by a DC sweep so that Q1 carries its design current at each corner, and VB2 is a source at VCC - 0.10 V. The bank is not drawn yet, so its switches stand in as the plan's 0.5 ohm on the RFIN side of C_m. Every lead to a spiral, Q1's emitter and base straps and the bank-to-base route are now in the netlists. Their series L and R come from the route model at the floorplan's lengths (RF route and strap model, sections Floorplan and Where the figures are used, and the Route table), and they are placed at `lna_core`'s ports. Each route's oxide capacitance to the substrate is in the netlists too, split between the route's two ends over the spiral model's silicon network, and the straps' capacitance is left to the extraction of `lna_core`. The test schematic `lna_test` carries the same elements.

## Result

| part | value | drawn as |
|---|---|---|
| Q1 | 50 emitters at 71.1 uA each, Ic 3.554 mA | 50 npn13G2 of Nx 1 |
| Q2 | 50 emitters | 5 npn13G2 of Nx 10 |
| L_e | 188.4 pH, Q 12.8 (228.5 pH with its lead and Q1's emitter strap) | inductor2, w 17 um, d 90.42 um |
| Cex | 167.8 fF | cap_cmim 10.525 um x 10.525 um |
| L_c | 1.2 nH, Q 22.4 (1.286 nH with its lead) | inductor3, w 17 um, d 151.59 um |
| C_m (5.0 GHz band) | 395.5 fF | cap_cmim 16.185 um x 16.185 um |
| L_m | 2.133 nH, Q 20.3 | inductor3, w 10 um, d 233.35 um |
| L_load | 2.0 nH, Q 29.9 | inductor3, w 20 um, d 242.17 um |
| damping | 399.9 ohm across L_load | rppd, w 2 um, l 2.815 um |
| C_mo | 278.4 fF | cap_cmim 13.570 um x 13.570 um |
| L_mo | 1.891 nH, Q 25.8 | inductor3, w 16 um, d 224.32 um |

All spirals have 2.1 um between turns, and their Q is the spiral model's series Q at 5 GHz. The model is the one held to a measured coil (Tiles datasheet, section Spiral, Against a measured coil), which reads that coil's Q 13.4 % under its measurement at 5 GHz.

The routes of the floorplan at the chosen sizes are listed below as the summary of `make procedure` prints them from the route model.

| route | kind | layer | length x width | from | to | L | R at 5.0 GHz | R at DC |
|---|---|---|---|---|---|---|---|---|
| lead_lm | route | TopMetal2 | 40.0 um x 10.0 um | rfin | lm_pin | 19.53 pH | 0.1893 ohm | 0.1760 ohm |
| bank_base | route | TopMetal2 | 50.0 um x 20.0 um | bj | bf | 22.66 pH | 0.0536 ohm | 0.0495 ohm |
| strap_b | strap | Metal3 | 75.6 um x 3.0 um | bf | qb | 2.58 pH | 0.1317 ohm | 0.1315 ohm |
| strap_e | strap | Metal2 | 75.6 um x 5.0 um | qe | ef | 2.99 pH | 0.0543 ohm | 0.0542 ohm |
| lead_lc | route | TopMetal2 | 147.0 um x 17.0 um | bj | lc_pin | 85.77 pH | 0.2533 ohm | 0.2246 ohm |
| lead_le | route | TopMetal2 | 70.0 um x 17.0 um | ef | le_pin | 37.15 pH | 0.1042 ohm | 0.0906 ohm |
| lead_lload | route | TopMetal2 | 60.0 um x 20.0 um | c | lload_pin | 32.00 pH | 0.0979 ohm | 0.0880 ohm |
| lead_lmo_1 | route | TopMetal2 | 20.0 um x 16.0 um | rfout | lmo_bend1 | 7.26 pH | 0.0316 ohm | 0.0275 ohm |
| lead_lmo_2 | route | TopMetal2 | 150.0 um x 16.0 um | lmo_bend1 | lmo_bend2 | 86.68 pH | 0.2373 ohm | 0.2062 ohm |
| lead_lmo_3 | route | TopMetal2 | 20.0 um x 16.0 um | lmo_bend2 | lmo_pin | 8.73 pH | 0.0660 ohm | 0.0619 ohm |

The floorplan's check finds every spiral's marker clear of the core and of the others, with the least gap 20.00 um (lc to the core). L_mo's pins sit at x 400 um below the core, its lead's middle part running 150 um beside the core's lower edge, 10 um longer than before, because at a first run of this sizing, with the pins at x 390 um, its marker came 11.10 um from L_e's, under the 20 um clearance.

| corner | NF (dB) | NFmin (dB) | S21 (dB) | S11 (dB) | S22 (dB) | least K, 1 to 100 GHz |
|---|---|---|---|---|---|---|
| tt | 1.666 | 1.569 | 17.58 | -26.48 | -56.84 | 10.68 |
| slow_hot | 2.185 | 2.111 | 15.89 | -15.47 | -14.52 | 11.74 |
| fast_cold | 1.520 | 1.362 | 17.94 | -15.98 | -13.19 | 11.03 |

These are the schematic figures at 5.0 GHz with C_m at the 5.0 GHz band's value of step 4 (395.5 fF). NF takes the source at 290 K. The stability factors are taken from 1 GHz to 100 GHz in steps of 0.5 GHz, with the spirals' series branches held at their 5 GHz figures as the SPICE library holds them. The least mu is 1.029 and the greatest |delta| 0.897 (fast_cold) over the three corners, so the amplifier is unconditionally stable with these ideal supplies, though mu's margin is small, and above the spirals' self-resonance their loss is the 5 GHz figure, which was not held to any measurement there. The specification's rows hold after extraction with the bank and the bias network, so none of these figures meets a row yet.

Each band is held by one C_m over the three corners, because a code is fixed for every part. With the input so sized:

| band | C_m | S11 tt / slow_hot / fast_cold (dB) | worst corner | C_m held at -10 dB | C_m held at -12 dB |
|---|---|---|---|---|---|
| 4.5 GHz | 506.4 fF | -16.90 / -14.05 / -13.79 | -13.79 dB | 439.0 fF to 573.5 fF (the scan's end) | 470.6 fF to 538.0 fF |
| 5.0 GHz | 395.5 fF | -26.48 / -15.47 / -15.99 | -15.47 dB | 348.1 fF to 569.7 fF | 367.8 fF to 490.5 fF |
| 5.5 GHz | 391.6 fF | -16.01 / -12.01 / -25.85 | -12.01 dB | 296.7 fF to 573.5 fF (the scan's end) | 387.5 fF to 395.5 fF |
| 6.0 GHz | 454.8 fF | -11.99 / -10.92 / -13.50 | -10.92 dB | 344.2 fF to 573.5 fF (the scan's end) | none |

The summary's scan runs from 0.65 to 1.45 times step 4's C_m, 257.1 fF to 573.5 fF, and holds the 5.0 GHz band at 395.5 fF, the value that the schematic carries. The plan asks -12 dB at every band's worst corner before the bank is laid out. The 5.5 GHz band meets it by 0.01 dB, over only 2 % of C_m (387.5 fF to 395.5 fF), and the 6.0 GHz band misses it by 1.08 dB (-10.92 dB at slow_hot), at schematic level before the switches, the cmim plates' substrate capacitance and the straps' capacitance are added. The bank search has to find that margin, and the plan names lowering the input's Q by resistance as one way, which the NF (2.19 dB at slow_hot against 3.5 dB) leaves room for. Note that with this L_m the 6.0 GHz band's C_m (454.8 fF) lies above the 5.0 GHz and 5.5 GHz bands' (395.5 fF and 391.6 fF), so the bank cannot take the order of the bands for the order of its capacitances.

## Step 1: current density

A unit npn13G2 (Nx 1) in common emitter at Q1's collector voltage in the cascode (0.62 V) is swept from 10 uA to 400 uA in 25 steps. At each current the chain correlation matrix is fitted as in step 2 and NFmin follows from it. NFmin is least at the sample of 73.75 uA (0.2960 dB), and a parabola through that sample and its neighbours in log Ic puts the least at 71.08 uA per emitter (1.128 mA/um2 of emitter, NFmin 0.2959 dB). fT is 84.5 GHz and 96.2 GHz at the samples either side.

The plan's budget gives Q1 3.5 mA. At this density that is 49.2 emitters, and the mirror needs five Q1 units for each QR unit, so Q1 has 50 units of Nx 1 and carries 3.554 mA. With the reference branch (Ic / 5), 0.15 mA of MOS reference and 0.05 mA of VB2 network, the supply estimate is 4.47 mA against the 6 mA row.

## Step 2: the chain correlation matrix

The noise figure at a source impedance Zs = R + jX comes from `.noise` with a noiseless source and a noiseless load, as F = 1 + (input-referred noise) / (4 k 290 K R). For four source impedances (100, 25, 50 + 50j and 50 - 50j ohm for Q1, so that 50 ohm is left out of the fit), (F - 1) R = C_A11 + |Zs|^2 C_A22 + 2 R Re(C_A12) + 2 X Im(C_A12) gives C_A normalised by 4 k 290 K, and equations 2.22 to 2.26 give Fmin, Rn and Yopt. The source is 10 pF in series with an inductor that takes up its reactance, because a farad-sized blocking capacitor puts an admittance of 3e10 S into the matrix and cost the fit five digits in a first trial.

Step 2 of `make procedure` prints the three routes that feed Q1 in this step's benches, whose source is at the pi network's middle node: the bank-to-base route (22.66 pH, 0.0536 ohm at 5.0 GHz), the base strap (2.58 pH, 0.1317 ohm) and the emitter strap (2.99 pH, 0.0543 ohm).

The operating point of the 50 units gives gm 0.1306 S, r_pi 6218 ohm, C_pi 173.3 fF (cbe and cbeo), C_mu 49.47 fF (cbc and cbco) and r_b 1.895 ohm (rbx and the modulated rbi). The approximations of equations 3.14 to 3.16 are printed beside the fit, as comparisons only.

| | fit, cascode | fit, Q1 alone at the same Vce | fit, cascode with the crude L_e (518 pH) | approximation |
|---|---|---|---|---|
| C_A11 | 7.7154 ohm | 7.6564 ohm | 7.5444 ohm | r_b + 1/(2 gm) = 5.724 ohm (3.14) |
| C_A22 | 5.3759e-4 S | 4.6181e-4 S | 4.8533e-4 S | ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = 1.877e-4 S (3.15) |
| Im C_A12 | -0.04587 | -0.04542 | -0.03742 | -w (C_pi + C_mu) / (2 gm) = -0.02680 (3.16) |
| Fmin | 0.3987 dB | 0.3317 dB | 0.4228 dB | |
| Zsopt | 84.09 + 85.33j ohm | 83.09 + 98.36j ohm | 97.98 + 77.11j ohm | |

The second column is Q1 without Q2, its collector held at the cascode's Vce by an ideal source. Its C_A22 is still 2.5 times the approximation, so Q2 and the cascode node account for only about a fifth of the gap between the fit and equation 3.15. The rest is noise that equation 3.15 leaves out. The base current's shot noise alone is 1 / (2 r_pi) = 8.0e-5 S, and the emitter resistance, the parasitic substrate transistor and the full frequency dependence of the model are not in it either. The cascode raises Fmin from 0.3317 dB to 0.3987 dB. Q1 without Q2 reads 0.3317 dB against the unit's 0.2959 dB, because its bench carries the feed routes and the unit's bench of step 1 does not.

## Step 3: L_e and Cex

Equation 3.22 gives a crude L_e of 518 pH. With Cex from 0 to 800 fF at eight L_e from 100 pH to 500 pH (each the spiral of greatest Q for that inductance), R_in - R_OPT crosses zero at:

| L_e | spiral | Cex | R_in = R_OPT | X_in | X_OPT | gm L_e / C_pi at Cex 0 (3.20) | R_in at Cex 0 |
|---|---|---|---|---|---|---|---|
| 100 pH | inductor2 w 8, Q 6.7 | 493.2 fF | 19.4 ohm | -37.4 | -39.5 | 108.1 ohm | 37.5 ohm |
| 130 pH | inductor2 w 11, Q 8.8 | 315.4 fF | 27.8 ohm | -48.1 | -50.7 | 130.3 ohm | 44.0 ohm |
| 160 pH | inductor2 w 14, Q 10.9 | 230.8 fF | 35.7 ohm | -56.4 | -58.2 | 151.7 ohm | 50.2 ohm |
| 200 pH | inductor2 w 18, Q 13.5 | 149.8 fF | 46.6 ohm | -67.5 | -66.4 | 180.6 ohm | 58.2 ohm |
| 250 pH | inductor2 w 20, Q 15.6 | 93.27 fF | 59.6 ohm | -80.7 | -72.3 | 217.7 ohm | 67.8 ohm |
| 300 pH | inductor2 w 20, Q 16.8 | 54.7 fF | 71.6 ohm | -94.3 | -76.0 | 255.4 ohm | 76.7 ohm |
| 400 pH | inductor2 w 20, Q 18.6 | 10.25 fF | 90.9 ohm | -120.8 | -78.0 | 330.7 ohm | 91.8 ohm |

At 500 pH no Cex brings R_in down to R_OPT, so the crude L_e of equation 3.22 is too large here, where the thesis found its simulated L_e larger than the formula's. Equation 3.20 overestimates R_in by a factor of 2.9 to 3.6 over these points, because it leaves out C_mu, r_b and the cascode node.

Cex is the second degree of freedom, and it is used for the reactances. Between 160 pH and 200 pH, X_in - X_OPT changes sign as well, so one pair meets both conditions of the noise match at the device. Newton's method on the coil's inner diameter and on Cex took three iterations:

| L_e | Cex | Z_in | Z_OPT | Fmin | Rn |
|---|---|---|---|---|---|
| 188.4 pH | 167.8 fF | 43.54 - 64.42j ohm | 43.53 - 64.43j ohm | 0.4560 dB | 7.158 ohm |

Step 3 of `make procedure` prints the inductance that L_e's lead and Q1's emitter strap add to the chosen coil, 40.14 pH by the route model (228.5 pH in all), and equation 3.20 takes L_e with them here and in the table above. Here R_in is 43.54 ohm against gm L_e / (C_pi + Cex) = 87.46 ohm by equation 3.20. L_e is drawn at w 17 um (Q 12.8), where the model before its repair against the measured coil gave w 16 um and Q 18.9.

## Step 4: L_c and the input L section

With Z_in equal to the impedance Z_OPT that the device should present, a lossless shunt L_c moves both alike, so X_eqv of equation 3.31 (exact form) equals X_OPT for every L_c. At L_c 1.2 nH both read 56.25 ohm. L_c is therefore free to set the middle node's resistance R_h, and it is chosen for the capacitor corners and the tuning range.

For each L_c the base node is simulated with the spiral model of L_c to NB. Step 4 of `make procedure` prints each L_c with its lead from the middle node (1.2 nH reads 1.286 nH, of which the lead is 85.77 pH), and equations 3.31 to 3.39 take L_c with its lead. Equations 3.32 to 3.39, with the node in its parallel form R_p || jX_p, give C_m and L_m. L_m is drawn as the spiral of greatest Q near that value, both are refined by Newton's method on S11 at 5.0 GHz and tt, and L_m is then also tried at 0.8, 0.9, 1.12 and 1.25 times its refined value, because one L_m serves all four bands. Each of these candidates is judged by a scan of C_m (81 steps from 0.65 to 1.45 times its 5.0 GHz value) at the three corners at once, written out as the kit's cap_cmim network so that one run per corner can alter it. For each band the scan gives the C_m whose worst corner is least and the range of C_m over which the worst corner stays at or under -10 dB. The procedure takes the candidate whose narrowest such range is widest, because a code must hold its band through the cap_cmim and device spread, and prints the worst corner beside it.

| L_c (with its lead) | R_h | L_m | worst band at its best C_m | narrowest -10 dB range of C_m | NF at 5.0 GHz, tt / slow_hot (dB) |
|---|---|---|---|---|---|
| 0.8 nH (885.5 pH) | 14.15 ohm | 993.1 pH (w 14, Q 18.7) | -11.64 dB | 5.6 % | 2.049 / 2.610 |
| 0.8 nH (885.5 pH) | 14.15 ohm | 1.112 nH (w 14, Q 19.5) | -11.10 dB | 5.6 % | 1.906 / 2.458 |
| 0.9 nH (988.9 pH) | 18.96 ohm | 1.191 nH (w 17, Q 22.4) | -11.72 dB | 12.0 % | 1.973 / 2.522 |
| 0.9 nH (988.9 pH) | 18.96 ohm | 1.334 nH (w 17, Q 23.4) | -11.84 dB | 11.1 % | 1.840 / 2.385 |
| 1.0 nH (1.088 nH) | 23.91 ohm | 1.398 nH (w 20, Q 26.2) | -11.37 dB | 15.9 % | 1.766 / 2.281 |
| 1.0 nH (1.088 nH) | 23.91 ohm | 1.565 nH (w 20, Q 27.4) | -11.90 dB | 14.1 % | 1.650 / 2.164 |
| 1.1 nH (1.187 nH) | 30.03 ohm | 1.747 nH (w 20, Q 28.5) | -11.67 dB | 21.2 % | 1.631 / 2.126 |
| 1.1 nH (1.187 nH) | 30.03 ohm | 1.957 nH (w 20, Q 29.7) | -11.40 dB | 20.5 % | 1.518 / 2.015 |
| 1.2 nH (1.286 nH) | 37.47 ohm | 2.133 nH (w 10, Q 20.3) | -10.94 dB | 30.4 % | 1.615 / 2.109 |
| 1.2 nH (1.286 nH) | 37.47 ohm | 2.37 nH (w 10, Q 21.0) | -11.66 dB | 28.4 % | 1.525 / 2.014 |

The table lists the best candidates at each L_c. Every other candidate is in the report, among them L_c of 1.3 nH, whose L section asks an L_m of 5.405 nH that no spiral the tile draws has, and 1.4 nH and 1.5 nH, where the node's series resistance passes 50 ohm and no high-pass L section exists. No candidate holds every band at -12 dB. A larger L_c raises R_h and widens the ranges, but L_m grows with it. L_m is tried off its refined value at the refined spiral's width, so the chosen 2.133 nH is drawn at w 10 um (Q 20.3). The chosen point is L_c 1.2 nH with L_m 2.133 nH. At L_c 1.2 nH the thesis's values read Q_R = 114.53 / 79.87 = 1.434, R_h 37.47 ohm, X_Cm2 53.74 ohm, Q_L 0.578, X_Cm1 21.67 ohm, X_Lm 86.48 ohm, C_m 422.2 fF and L_m 2.753 nH, and the spirals then move L_m to 2.37 nH and C_m to 412.0 fF at tt. The chosen L_m is the candidate at 0.9 times that refined value. C_m in the schematic is the 5.0 GHz band's held value, 395.5 fF. The repaired spiral model left the chosen L_c and the scale of L_m where the model before it had put them, and moved L_m's spiral from w 11 um to w 10 um.

Note that the spiral model's silicon loss under L_c makes the node noisier than the device. Fmin at the base node with L_c is 1.0307 dB against 0.4560 dB for the device, and the node's Z_OPT (38.37 + 28.86j ohm) moves away from its Z_in (37.47 + 53.74j ohm).

## Step 5: output match

L_load runs from the collector to VCC, C_mo in series to RFOUT and L_mo from RFOUT to GND. The collector node alone has an R_h of a few ohms, so an undamped match is narrow (S22 near -1 dB at 4.5 GHz and 6.0 GHz). An rppd damping resistor across L_load is therefore one of the candidates. C_mo and L_mo come from equations 3.32 to 3.39 and are refined on S22 at 5.0 GHz as at the input.

| L_load | damping | S21 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S22 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S21 at 5.0 GHz, slow_hot (dB) |
|---|---|---|---|---|
| 1.0 nH | none | 11.96 / 19.05 / 15.60 / 11.97 | -1.99 / -42.35 / -2.04 / -0.83 | 15.81 |
| 1.0 nH | 399.9 ohm | 12.53 / 16.16 / 14.75 / 12.56 | -3.97 / -47.58 / -5.42 / -2.81 | 14.06 |
| 1.5 nH | none | 14.07 / 21.31 / 17.43 / 13.73 | -1.89 / -41.15 / -2.12 / -0.99 | 18.06 |
| 1.5 nH | 399.9 ohm | 14.71 / 17.13 / 16.10 / 14.40 | -5.77 / -60.14 / -7.89 / -4.71 | 15.34 |
| 1.5 nH | 250.2 ohm | 14.49 / 15.85 / 15.04 / 13.80 | -7.73 / -60.46 / -10.68 / -7.04 | 14.20 |
| 1.5 nH | 200.3 ohm | 14.20 / 15.16 / 14.42 / 13.36 | -9.09 / -61.55 / -12.39 / -8.57 | 13.55 |
| 1.5 nH | 149.7 ohm | 13.66 / 14.18 / 13.51 / 12.61 | -11.35 / -60.46 / -15.02 / -11.06 | 12.62 |
| 2.0 nH | none | 15.86 / 22.11 / 18.84 / 15.35 | -2.45 / -52.41 / -2.92 / -1.50 | 19.22 |
| 2.0 nH | 399.9 ohm | 16.47 / 17.58 / 16.62 / 15.20 | -7.96 / -56.84 / -10.58 / -6.75 | 15.89 |

The full table, with the candidates at 1.0 nH with 250.2 ohm, 200.3 ohm and 149.7 ohm, is in the report. At 2.0 nH with 250.2 ohm, 200.3 ohm and 149.7 ohm the output L section asks an L_mo of 3.744 nH, 5.499 nH and 25.51 nH, which no spiral the tile draws has. S21 is a binding row and S22 a stretch row, so the procedure keeps S21 at 5.0 GHz at slow_hot, its least corner, at least 3 dB over the 12 dB row for the extraction to spend, and takes the least worst-band S22 among those: L_load 2.0 nH with 399.9 ohm (15.89 dB at slow_hot). S21 lies between 15.20 dB and 17.58 dB over the four bands at tt. S22 reaches only -6.75 dB at 6.0 GHz and -7.96 dB at 4.5 GHz, so the stretch row on S22 is not met by this match. L_load 1.5 nH with 149.7 ohm meets it at -11.06 dB, at the cost of 3.27 dB of S21 at slow_hot (12.62 dB, 0.62 dB over the row).

## Step 6: NF at the derived Z_OPT

| two-port | derived Zsopt | derived Fmin | NF simulated at Zsopt |
|---|---|---|---|
| Q1 with L_e and Cex | 43.53 + 64.43j ohm | 0.4560 dB | 0.4560 dB |
| amplifier at RFIN | 73.74 - 9.38j ohm | 1.5691 dB | 1.5691 dB |

Both agree to 1e-4 dB, inside the 0.2 dB that the check allows. At 50 ohm the amplifier's NF is 1.6656 dB, 0.0965 dB over its NFmin.

## Step 7: independent checks

S-parameters from ngspice's `.sp` analysis are compared with those computed from the port voltages and the currents in two ammeters of an `.ac` run, driven at port 1 and then at port 2 with the other port in 50 ohm. At 5.0 GHz the four entries differ by at most 3.79e-10 (limit 1e-3), with S21 6.50379 - 3.87621j (17.58 dB) and S12 0.00050 + 0.00010j. A doubled gain or swapped ports fail the check by orders of magnitude (tests `procedure-13` and `procedure-14`).

NF from `.noise` at 50 ohm is 1.6656 dB, and the C_A fitted at the four other impedances gives 1.6656 dB at 50 ohm (limit 0.02 dB). A source of 50 ohm cannot see the sign of Im(C_A12), so a fifth source of 75 + 25j ohm is held out of the fit as well, where `.noise` and C_A both give 1.6857 dB under the same limit. ngspice's `.sp` noise analysis gives 1.6186 dB with its source at the circuit's 300.15 K, which is 1.6656 dB once referred to 290 K, and that comparison is held to the same limit too.

Hand checks in `tests/procedure.test`: the L section against the thesis's worked example of section 3.4 (equations 3.42 to 3.49, within 1 %), the C_A fit on a 300 ohm and 2 kohm two-port against its closed form, a 50 ohm shunt resistor at 85 C, which reads 3.493 dB with the source at 290 K where a source at the circuit temperature reads 3.010 dB (test `procedure-22`), and the stability factors of two S-matrices by hand. A fit with the sign of Im(C_A12) flipped passes at 50 ohm and fails at the complex held-out source (test `procedure-35`).

## Step 8: NF budget

At 5.0 GHz, tt, with a 50 ohm source at 290 K, F - 1 = 0.4674 (NF 1.666 dB). Each part's share comes from the per-device noise of the `.noise` run.

| part | share of F - 1 | NF without it |
|---|---|---|
| Q1 | 0.1052 (22.5 %) | 1.343 dB |
| Q2 | 0.0202 (4.3 %) | 1.605 dB |
| L_e | 0.0086 (1.8 %) | 1.640 dB |
| L_c | 0.1975 (42.3 %) | 1.038 dB |
| L_m | 0.0530 (11.3 %) | 1.506 dB |
| bank switch (0.5 ohm) | 0.0163 (3.5 %) | 1.617 dB |
| routes | 0.0479 (10.2 %) | 1.522 dB |
| L_load | 0.0045 (1.0 %) | 1.652 dB |
| damping | 0.0114 (2.4 %) | 1.632 dB |
| L_mo | 0.0009 (0.2 %) | 1.663 dB |
| rest | 0.0021 (0.4 %) | 1.659 dB |

The shares add up to the output noise within 0.1 %, which the step checks. A second simulation with the switch term made noiseless gives NF 1.6171 dB, against 1.6171 dB from its share. L_c dominates through its silicon loss at the base node. The routes row holds the series resistance of every lead, strap and the bank-to-base route and the silicon network at each end of a route. It takes 0.0479 of F - 1 (10.2 %), more than the bank switch. The switch term is 0.049 dB, far under the plan's 0.5 dB per ohm, because the middle node sits at about 37 ohm (R_h 37.47 ohm). Against the sizing before the spiral model's repair (NF 1.426 dB at tt, the same L_c and L_m scale), L_c's share grew from 0.1448 to 0.1975 and L_m's from 0.0419 to 0.0530 of F - 1, because the repaired model gives the spirals more resistance at 5 GHz.

## Limits of this sizing

- The spiral model reads the measured coil's Q 13.4 % low at 5 GHz and 10.4 % low at 3 GHz, two listed misses (Tiles datasheet, section Spiral, Against a measured coil). If the drawn spirals do as well as that coil, L_c's and L_m's shares of F - 1 above are high by about as much, and the NF pessimistic.
- The 6.0 GHz band's S11 reaches only -10.92 dB at its worst corner, short of the -12 dB that the plan asks, and the 5.5 GHz band holds -12 dB over only 2 % of C_m.
- The routes have the floorplan's lengths until `lna_core` is laid out, and the layout is to be checked against the route table. The route model leaves out the proximity effect, the bank-to-base route's capacitance to the core's metal under it (taken as silicon), the coupling of one route to another and to the spirals, the straps of Q2 and of the collector node, and the straps' capacitance, which the extraction of `lna_core` is to give (RF route and strap model, section What the model computes).
- The bias is ideal and the bank is a fixed cap_cmim with 0.5 ohm in series. The codes, the switch parasitics and the bias network's noise and spread are not in these figures.
- The output's damping resistor costs 2.4 % of F - 1 and 4.5 dB of peak gain, and S22 still reaches only -7.96 dB and -6.75 dB at the band edges (4.5 GHz and 6.0 GHz, tt).
- The route model computes the leads' resistance with the slab formula, without the crowding that the spiral model now takes from its filament solution, so the routes' share above is likely low (the issue on the input loop's ground return and the leads' resistance at frequency).
