# LNA sizing procedure

The LNA is sized by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2, steps 1 to 4, and section 3.4), with the kit's npn13G2, cap_cmim and rppd models and the project's spiral model. `make procedure` runs every step in `design/procedure.tcl`, writes the chosen values to `design/sizing.tcl`, writes `xschem/lna_core.sch`, `xschem/lna_core.sym` and `xschem/lna_test.sch` from them, and repeats steps 6 to 8 and the corner figures on the xschem netlist of `lna_test` (`design/verify.tcl`). Every figure in this document is from `make procedure` on the sources of the commit that added it. `make test` repeats the checks and the corner figures on the committed schematic and fails when they differ from `design/sizing.tcl` by more than 0.01 dB.

Every simulation is plain ngspice 45 with the kit's `.spiceinit`, at tt and 27 C unless a corner is named. The bias is ideal in these benches: NB is a voltage source found by a DC sweep so that Q1 carries its design current at each corner, and VB2 is a source at VCC - 0.10 V. The bank is not drawn yet, so its switches stand in as the plan's 0.5 ohm on the RFIN side of C_m. Every lead to a spiral, Q1's emitter and base straps and the bank-to-base route are now in the netlists. Their series L and R come from the route model at the floorplan's lengths (RF route and strap model, sections Floorplan and Where the figures are used, and the Route table), and they are placed at `lna_core`'s ports. Each route's oxide capacitance to the substrate is in the netlists too, split between the route's two ends over the spiral model's silicon network, and the straps' capacitance is left to the extraction of `lna_core`. The test schematic `lna_test` carries the same elements.

## Result

| part | value | drawn as |
|---|---|---|
| Q1 | 50 emitters at 71.1 uA each, Ic 3.554 mA | 50 npn13G2 of Nx 1 |
| Q2 | 50 emitters | 5 npn13G2 of Nx 10 |
| L_e | 189 pH, Q 18.9 (229.6 pH with its lead and Q1's emitter strap) | inductor2, w 16 um, d 85.63 um |
| Cex | 156.5 fF | cap_cmim 10.160 um x 10.160 um |
| L_c | 1.2 nH, Q 32.1 (1.286 nH with its lead) | inductor3, w 16 um, d 146.13 um |
| C_m (5.0 GHz band) | 391.1 fF | cap_cmim 16.095 um x 16.095 um |
| L_m | 2.093 nH, Q 28.7 | inductor3, w 11 um, d 227.86 um |
| L_load | 2.0 nH, Q 46.5 | inductor3, w 20 um, d 235.04 um |
| damping | 399.9 ohm across L_load | rppd, w 2 um, l 2.815 um |
| C_mo | 263.3 fF | cap_cmim 13.195 um x 13.195 um |
| L_mo | 2.517 nH, Q 17.8 | inductor3, w 6 um, d 247.72 um |

All spirals have 2.1 um between turns, and their Q is the spiral model's at 5 GHz.

The routes of the floorplan at the chosen sizes are listed below as the summary of `make procedure` prints them from the route model.

| route | kind | layer | length x width | from | to | L | R at 5.0 GHz | R at DC |
|---|---|---|---|---|---|---|---|---|
| lead_lm | route | TopMetal2 | 40.0 um x 11.0 um | rfin | lm_pin | 19.44 pH | 0.1801 ohm | 0.1680 ohm |
| bank_base | route | TopMetal2 | 50.0 um x 20.0 um | bj | bf | 22.66 pH | 0.0536 ohm | 0.0495 ohm |
| strap_b | strap | Metal3 | 75.6 um x 3.0 um | bf | qb | 2.58 pH | 0.1317 ohm | 0.1315 ohm |
| strap_e | strap | Metal2 | 75.6 um x 5.0 um | qe | ef | 2.99 pH | 0.0543 ohm | 0.0542 ohm |
| lead_lc | route | TopMetal2 | 147.0 um x 16.0 um | bj | lc_pin | 86.30 pH | 0.2670 ohm | 0.2365 ohm |
| lead_le | route | TopMetal2 | 70.0 um x 16.0 um | ef | le_pin | 37.56 pH | 0.1108 ohm | 0.0962 ohm |
| lead_lload | route | TopMetal2 | 60.0 um x 20.0 um | c | lload_pin | 32.00 pH | 0.0979 ohm | 0.0880 ohm |
| lead_lmo_1 | route | TopMetal2 | 20.0 um x 10.0 um | rfout | lmo_bend1 | 8.09 pH | 0.0506 ohm | 0.0440 ohm |
| lead_lmo_2 | route | TopMetal2 | 140.0 um x 10.0 um | lmo_bend1 | lmo_bend2 | 85.27 pH | 0.3544 ohm | 0.3080 ohm |
| lead_lmo_3 | route | TopMetal2 | 20.0 um x 10.0 um | lmo_bend2 | lmo_pin | 9.02 pH | 0.1386 ohm | 0.1320 ohm |

The floorplan's check finds every spiral's marker clear of the core and of the others, with the least gap 20.00 um (lc to the core).

| corner | NF (dB) | NFmin (dB) | S21 (dB) | S11 (dB) | S22 (dB) | least K, 1 to 20 GHz |
|---|---|---|---|---|---|---|
| tt | 1.426 | 1.352 | 18.18 | -27.81 | -45.66 | 42.24 |
| slow_hot | 1.902 | 1.841 | 16.53 | -15.22 | -14.87 | 36.24 |
| fast_cold | 1.285 | 1.161 | 18.58 | -15.87 | -13.89 | 53.33 |

These are the schematic figures at 5.0 GHz with C_m at the 5.0 GHz band's value of step 4 (391.1 fF). NF takes the source at 290 K. The least mu is 1.104 and the greatest |delta| 0.775 over the three corners, so the amplifier is unconditionally stable with these ideal supplies. The specification's rows hold after extraction with the bank and the bias network, so none of these figures meets a row yet.

Each band is held by one C_m over the three corners, because a code is fixed for every part. With the input so sized:

| band | C_m | S11 tt / slow_hot / fast_cold (dB) | worst corner | C_m held at -10 dB | C_m held at -12 dB |
|---|---|---|---|---|---|
| 4.5 GHz | 504.7 fF | -15.71 / -13.28 / -13.06 | -13.06 dB | 442.1 fF to 567.1 fF | 473.3 fF to 524.2 fF |
| 5.0 GHz | 387.3 fF | -26.96 / -15.32 / -15.30 | -15.30 dB | 344.2 fF to 547.7 fF | 363.8 fF to 477.3 fF |
| 5.5 GHz | 383.4 fF | -15.84 / -11.70 / -25.91 | -11.70 dB | 297.3 fF to 551.4 fF | none |
| 6.0 GHz | 457.7 fF | -11.62 / -10.62 / -12.92 | -10.62 dB | 355.9 fF to 559.2 fF | none |

The summary's scan holds the 5.0 GHz band at 387.3 fF, under the 391.1 fF of step 4 that the schematic carries. The plan asks -12 dB at every band's worst corner before the bank is laid out. The 5.5 GHz and 6.0 GHz bands miss it by 0.30 dB and 1.38 dB at schematic level (-11.70 dB and -10.62 dB, both at slow_hot), before the switches, the cmim plates' substrate capacitance and the straps' capacitance are added. The bank search has to find that margin, and the plan names lowering the input's Q by resistance as one way, which the NF (1.90 dB at slow_hot against 3.5 dB) leaves room for. Note that with this L_m the 6.0 GHz band's C_m (457.7 fF) lies above the 5.0 GHz band's (387.3 fF), so the bank cannot take the order of the bands for the order of its capacitances.

## Step 1: current density

A unit npn13G2 (Nx 1) in common emitter at Q1's collector voltage in the cascode (0.62 V) is swept from 10 uA to 400 uA in 25 steps. At each current the chain correlation matrix is fitted as in step 2 and NFmin follows from it. NFmin is least at the sample of 73.75 uA (0.2960 dB), and a parabola through that sample and its neighbours in log Ic puts the least at 71.08 uA per emitter (1.128 mA/um2 of emitter, NFmin 0.2959 dB). fT is 84.5 GHz and 96.2 GHz at the samples either side.

The plan's budget gives Q1 3.5 mA. At this density that is 49.2 emitters, and the mirror needs five Q1 units for each QR unit, so Q1 has 50 units of Nx 1 and carries 3.554 mA. With the reference branch (Ic / 5), 0.15 mA of MOS reference and 0.05 mA of VB2 network, the supply estimate is 4.47 mA against the 6 mA row.

## Step 2: the chain correlation matrix

The noise figure at a source impedance Zs = R + jX comes from `.noise` with a noiseless source and a noiseless load, as F = 1 + (input-referred noise) / (4 k 290 K R). For four source impedances (100, 25, 50 + 50j and 50 - 50j ohm for Q1, so that 50 ohm is left out of the fit), (F - 1) R = C_A11 + |Zs|^2 C_A22 + 2 R Re(C_A12) + 2 X Im(C_A12) gives C_A normalised by 4 k 290 K, and equations 2.22 to 2.26 give Fmin, Rn and Yopt. The source is 10 pF in series with an inductor that takes up its reactance, because a farad-sized blocking capacitor puts an admittance of 3e10 S into the matrix and cost the fit five digits in a first trial.

Step 2 of `make procedure` prints the three routes that feed Q1 in this step's benches, whose source is at the pi network's middle node: the bank-to-base route (22.66 pH, 0.0536 ohm at 5.0 GHz), the base strap (2.58 pH, 0.1317 ohm) and the emitter strap (2.99 pH, 0.0543 ohm).

The operating point of the 50 units gives gm 0.1306 S, r_pi 6218 ohm, C_pi 173.3 fF (cbe and cbeo), C_mu 49.47 fF (cbc and cbco) and r_b 1.895 ohm (rbx and the modulated rbi). The approximations of equations 3.14 to 3.16 are printed beside the fit, as comparisons only.

| | fit, cascode | fit, Q1 alone at the same Vce | fit, cascode with the crude L_e (518 pH) | approximation |
|---|---|---|---|---|
| C_A11 | 7.7155 ohm | 7.6565 ohm | 7.2745 ohm | r_b + 1/(2 gm) = 5.724 ohm (3.14) |
| C_A22 | 5.3947e-4 S | 4.6369e-4 S | 4.8427e-4 S | ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = 1.877e-4 S (3.15) |
| Im C_A12 | -0.04575 | -0.04530 | -0.03638 | -w (C_pi + C_mu) / (2 gm) = -0.02680 (3.16) |
| Fmin | 0.4011 dB | 0.3345 dB | 0.4172 dB | |
| Zsopt | 84.32 + 84.81j ohm | 83.46 + 97.70j ohm | 96.85 + 75.12j ohm | |

The second column is Q1 without Q2, its collector held at the cascode's Vce by an ideal source. Its C_A22 is still 2.5 times the approximation, so Q2 and the cascode node account for only about a fifth of the gap between the fit and equation 3.15. The rest is noise that equation 3.15 leaves out. The base current's shot noise alone is 1 / (2 r_pi) = 8.0e-5 S, and the emitter resistance, the parasitic substrate transistor and the full frequency dependence of the model are not in it either. The cascode raises Fmin from 0.3345 dB to 0.4011 dB. Q1 without Q2 reads 0.3345 dB against the unit's 0.2959 dB, because its bench carries the feed routes and the unit's bench of step 1 does not.

## Step 3: L_e and Cex

Equation 3.22 gives a crude L_e of 518 pH. With Cex from 0 to 800 fF at eight L_e from 100 pH to 500 pH (each the spiral of greatest Q for that inductance), R_in - R_OPT crosses zero at:

| L_e | spiral | Cex | R_in = R_OPT | X_in | X_OPT | gm L_e / C_pi at Cex 0 (3.20) | R_in at Cex 0 |
|---|---|---|---|---|---|---|---|
| 100 pH | inductor2 w 8, Q 8.6 | 458.2 fF | 20.1 ohm | -38.7 | -41.3 | 108.1 ohm | 37.8 ohm |
| 160 pH | inductor2 w 13, Q 15.1 | 215.6 fF | 36.6 ohm | -57.3 | -59.4 | 152.1 ohm | 50.8 ohm |
| 200 pH | inductor2 w 17, Q 20.2 | 141.6 fF | 47.6 ohm | -68.1 | -66.8 | 180.9 ohm | 59.0 ohm |
| 250 pH | inductor2 w 20, Q 24.8 | 85.54 fF | 61.0 ohm | -81.4 | -72.4 | 217.7 ohm | 68.8 ohm |
| 300 pH | inductor2 w 20, Q 26.2 | 46.65 fF | 73.4 ohm | -95.3 | -75.6 | 255.4 ohm | 77.9 ohm |
| 400 pH | inductor2 w 20, Q 28.6 | 1.563 fF | 93.4 ohm | -123.0 | -77.0 | 330.7 ohm | 93.5 ohm |

At 500 pH no Cex brings R_in down to R_OPT, so the crude L_e of equation 3.22 is too large here, where the thesis found its simulated L_e larger than the formula's. Equation 3.20 overestimates R_in by a factor of 2.9 to 3.5 over these points, because it leaves out C_mu, r_b and the cascode node.

Cex is the second degree of freedom, and it is used for the reactances. Between 160 pH and 200 pH, X_in - X_OPT changes sign as well, so one pair meets both conditions of the noise match at the device. Newton's method on the coil's inner diameter and on Cex took three iterations:

| L_e | Cex | Z_in | Z_OPT | Fmin | Rn |
|---|---|---|---|---|---|
| 189 pH | 156.5 fF | 44.73 - 65.30j ohm | 44.72 - 65.30j ohm | 0.4455 dB | 7.049 ohm |

Step 3 of `make procedure` prints the inductance that L_e's lead and Q1's emitter strap add to the chosen coil, 40.55 pH by the route model (229.6 pH in all), and equation 3.20 takes L_e with them here and in the table above. Here R_in is 44.73 ohm against gm L_e / (C_pi + Cex) = 90.91 ohm by equation 3.20.

## Step 4: L_c and the input L section

With Z_in equal to the impedance Z_OPT that the device should present, a lossless shunt L_c moves both alike, so X_eqv of equation 3.31 (exact form) equals X_OPT for every L_c. At L_c 1.2 nH both read 55.92 ohm. L_c is therefore free to set the middle node's resistance R_h, and it is chosen for the capacitor corners and the tuning range.

For each L_c the base node is simulated with the spiral model of L_c to NB. Step 4 of `make procedure` prints each L_c with its lead from the middle node (1.2 nH reads 1.286 nH, of which the lead is 86.30 pH), and equations 3.31 to 3.39 take L_c with its lead. Equations 3.32 to 3.39, with the node in its parallel form R_p || jX_p, give C_m and L_m. L_m is drawn as the spiral of greatest Q near that value, both are refined by Newton's method on S11 at 5.0 GHz and tt, and L_m is then also tried at 0.8, 0.9, 1.12 and 1.25 times its refined value, because one L_m serves all four bands. Each of these candidates is judged by a scan of C_m (81 steps from 0.65 to 1.45 times its 5.0 GHz value) at the three corners at once, written out as the kit's cap_cmim network so that one run per corner can alter it. For each band the scan gives the C_m whose worst corner is least and the range of C_m over which the worst corner stays at or under -10 dB. The procedure takes the candidate whose narrowest such range is widest, because a code must hold its band through the cap_cmim and device spread, and prints the worst corner beside it.

| L_c (with its lead) | R_h | L_m | worst band at its best C_m | narrowest -10 dB range of C_m | NF at 5.0 GHz, tt / slow_hot (dB) |
|---|---|---|---|---|---|
| 0.9 nH (988.9 pH) | 18.19 ohm | 1.15 nH (w 15, Q 29.7) | -11.32 dB | 7.9 % | 1.710 / 2.218 |
| 1.0 nH (1.088 nH) | 23.32 ohm | 1.357 nH (w 18, Q 37.0) | -11.13 dB | 11.9 % | 1.544 / 2.020 |
| 1.1 nH (1.187 nH) | 29.81 ohm | 1.65 nH (w 20, Q 43.3) | -11.21 dB | 18.0 % | 1.399 / 1.850 |
| 1.1 nH (1.187 nH) | 29.81 ohm | 1.848 nH (w 20, Q 45.2) | -10.89 dB | 15.2 % | 1.309 / 1.762 |
| 1.2 nH (1.286 nH) | 37.69 ohm | 2.093 nH (w 11, Q 28.7) | -10.64 dB | 27.0 % | 1.379 / 1.832 |
| 1.2 nH (1.286 nH) | 37.69 ohm | 2.325 nH (w 11, Q 29.7) | -11.39 dB | 24.8 % | 1.302 / 1.751 |

The table lists the best candidates at each L_c. Every other candidate is in the report, among them L_c of 0.8 nH, whose narrowest range is 3.2 % at best, 1.3 nH, whose L section asks an L_m of 7.456 nH that no spiral the tile draws has, and 1.4 nH and 1.5 nH, where the node's series resistance passes 50 ohm and no high-pass L section exists. No candidate holds every band at -12 dB. A larger L_c raises R_h and widens the ranges, but L_m grows with it. L_m is tried off its refined value at the refined spiral's width, so the chosen 2.093 nH is drawn at w 11 um (Q 28.7). The chosen point is L_c 1.2 nH with L_m 2.093 nH. At L_c 1.2 nH the thesis's values read Q_R = 120.27 / 81.24 = 1.480, R_h 37.69 ohm, X_Cm2 55.79 ohm, Q_L 0.572, X_Cm1 21.54 ohm, X_Lm 87.47 ohm, C_m 411.6 fF and L_m 2.784 nH, and the spirals then move L_m to 2.325 nH and C_m to 403.4 fF at tt. The chosen L_m is the candidate at 0.9 times that refined value. C_m in the schematic is the 5.0 GHz band's held value, 391.1 fF.

Note that the spiral model's silicon loss under L_c makes the node noisier than the device. Fmin at the base node with L_c is 0.9200 dB against 0.4455 dB for the device, and the node's Z_OPT (39.82 + 32.60j ohm) moves away from its Z_in (37.69 + 55.79j ohm).

## Step 5: output match

L_load runs from the collector to VCC, C_mo in series to RFOUT and L_mo from RFOUT to GND. The collector node alone has an R_h of a few ohms, so an undamped match is narrow (S22 near -1 dB at 4.5 GHz and 6.0 GHz). An rppd damping resistor across L_load is therefore one of the candidates. C_mo and L_mo come from equations 3.32 to 3.39 and are refined on S22 at 5.0 GHz as at the input.

| L_load | damping | S21 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S22 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S21 at 5.0 GHz, slow_hot (dB) |
|---|---|---|---|---|
| 1.0 nH | none | 12.17 / 20.35 / 15.65 / 11.67 | -1.46 / -53.61 / -1.49 / -0.61 | 16.61 |
| 1.0 nH | 399.9 ohm | 13.17 / 17.02 / 15.16 / 12.70 | -3.32 / -45.10 / -4.82 / -2.47 | 14.85 |
| 1.5 nH | none | 14.17 / 22.79 / 17.43 / 13.38 | -1.26 / -52.69 / -1.53 / -0.73 | 19.04 |
| 1.5 nH | 399.9 ohm | 15.48 / 17.90 / 16.59 / 14.71 | -5.15 / -58.69 / -7.45 / -4.41 | 16.15 |
| 1.5 nH | 250.2 ohm | 15.29 / 16.51 / 15.52 / 14.16 | -7.29 / -53.44 / -10.39 / -6.83 | 14.90 |
| 1.5 nH | 200.3 ohm | 15.00 / 15.77 / 14.89 / 13.73 | -8.77 / -53.51 / -12.20 / -8.45 | 14.21 |
| 1.5 nH | 149.7 ohm | 14.40 / 14.74 / 13.95 / 12.97 | -11.27 / -54.09 / -15.05 / -11.11 | 13.22 |
| 2.0 nH | 399.9 ohm | 17.25 / 18.18 / 17.01 / 15.40 | -7.98 / -45.66 / -10.19 / -6.34 | 16.53 |

The full table, with the candidates at 1.0 nH with 250.2 ohm, 200.3 ohm and 149.7 ohm and the other candidates at 2.0 nH, is in the report. S21 is a binding row and S22 a stretch row, so the procedure keeps S21 at 5.0 GHz at slow_hot, its least corner, at least 3 dB over the 12 dB row for the extraction to spend, and takes the least worst-band S22 among those: L_load 2.0 nH with 399.9 ohm. S21 lies between 15.40 dB and 18.18 dB over the four bands at tt. S22 reaches only -6.34 dB at 6.0 GHz and -7.98 dB at 4.5 GHz, so the stretch row on S22 is not met by this match. L_load 1.5 nH with 149.7 ohm meets it at -11.11 dB, at the cost of 3.31 dB of S21 at slow_hot (13.22 dB, 1.22 dB over the row).

## Step 6: NF at the derived Z_OPT

| two-port | derived Zsopt | derived Fmin | NF simulated at Zsopt |
|---|---|---|---|
| Q1 with L_e and Cex | 44.72 + 65.30j ohm | 0.4455 dB | 0.4455 dB |
| amplifier at RFIN | 71.85 - 8.18j ohm | 1.3517 dB | 1.3517 dB |

Both agree to 1e-4 dB, inside the 0.2 dB that the check allows. At 50 ohm the amplifier's NF is 1.4262 dB, 0.0745 dB over its NFmin.

## Step 7: independent checks

S-parameters from ngspice's `.sp` analysis are compared with those computed from the port voltages and the currents in two ammeters of an `.ac` run, driven at port 1 and then at port 2 with the other port in 50 ohm. At 5.0 GHz the four entries differ by at most 3.18e-10 (limit 1e-3), with S21 6.07390 - 5.37010j (18.18 dB) and S12 0.00054 + 0.00001j. A doubled gain or swapped ports fail the check by orders of magnitude (tests `procedure-13` and `procedure-14`).

NF from `.noise` at 50 ohm is 1.4262 dB, and the C_A fitted at the four other impedances gives 1.4262 dB at 50 ohm (limit 0.02 dB). A source of 50 ohm cannot see the sign of Im(C_A12), so a fifth source of 75 + 25j ohm is held out of the fit as well, where `.noise` and C_A both give 1.4527 dB under the same limit. ngspice's `.sp` noise analysis gives 1.3849 dB with its source at the circuit's 300.15 K, which is 1.4262 dB once referred to 290 K, and that comparison is held to the same limit too.

Hand checks in `tests/procedure.test`: the L section against the thesis's worked example of section 3.4 (equations 3.42 to 3.49, within 1 %), the C_A fit on a 300 ohm and 2 kohm two-port against its closed form, a 50 ohm shunt resistor at 85 C, which reads 3.493 dB with the source at 290 K where a source at the circuit temperature reads 3.010 dB (test `procedure-22`), and the stability factors of two S-matrices by hand. A fit with the sign of Im(C_A12) flipped passes at 50 ohm and fails at the complex held-out source (test `procedure-35`).

## Step 8: NF budget

At 5.0 GHz, tt, with a 50 ohm source at 290 K, F - 1 = 0.3887 (NF 1.426 dB). Each part's share comes from the per-device noise of the `.noise` run.

| part | share of F - 1 | NF without it |
|---|---|---|
| Q1 | 0.0975 (25.1 %) | 1.110 dB |
| Q2 | 0.0197 (5.1 %) | 1.364 dB |
| L_e | 0.0054 (1.4 %) | 1.409 dB |
| L_c | 0.1448 (37.3 %) | 0.948 dB |
| L_m | 0.0419 (10.8 %) | 1.293 dB |
| bank switch (0.5 ohm) | 0.0158 (4.1 %) | 1.377 dB |
| routes | 0.0472 (12.1 %) | 1.276 dB |
| L_load | 0.0033 (0.8 %) | 1.416 dB |
| damping | 0.0106 (2.7 %) | 1.393 dB |
| L_mo | 0.0007 (0.2 %) | 1.424 dB |
| rest | 0.0020 (0.5 %) | 1.420 dB |

The shares add up to the output noise within 0.1 %, which the step checks. A second simulation with the switch term made noiseless gives NF 1.3765 dB, against 1.3765 dB from its share. L_c dominates through its silicon loss at the base node. The routes row holds the series resistance of every lead, strap and the bank-to-base route and the silicon network at each end of a route. It takes 0.0472 of F - 1 (12.1 %), more than the bank switch. The switch term is 0.050 dB, far under the plan's 0.5 dB per ohm, because the middle node sits at about 38 ohm (R_h 37.69 ohm).

## Limits of this sizing

- The spiral model is the one before its repair against the measured coil. Its Q of 32.1 to 46.5 for the wide two-turn coils is optimistic, and every value above must be found again once the model is held to that coil.
- The 5.5 GHz and 6.0 GHz bands' S11 reach only -11.70 dB and -10.62 dB at their worst corner, short of the -12 dB that the plan asks.
- The routes have the floorplan's lengths until `lna_core` is laid out, and the layout is to be checked against the route table. The route model leaves out the proximity effect, the bank-to-base route's capacitance to the core's metal under it (taken as silicon), the coupling of one route to another and to the spirals, the straps of Q2 and of the collector node, and the straps' capacitance, which the extraction of `lna_core` is to give (RF route and strap model, section What the model computes).
- The bias is ideal and the bank is a fixed cap_cmim with 0.5 ohm in series. The codes, the switch parasitics and the bias network's noise and spread are not in these figures.
- The output's damping resistor costs 2.7 % of F - 1 and 5.2 dB of peak gain, and S22 still reaches only -7.98 dB and -6.34 dB at the band edges (4.5 GHz and 6.0 GHz, tt).
