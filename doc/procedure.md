# LNA sizing procedure

The LNA is sized by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2, steps 1 to 4, and section 3.4), with the kit's npn13G2, cap_cmim and rppd models and the project's spiral model. `make procedure` runs every step in `design/procedure.tcl`, writes the chosen values to `design/sizing.tcl`, writes `xschem/lna_core.sch`, `xschem/lna_core.sym` and `xschem/lna_test.sch` from them, and repeats steps 6 to 8 and the corner figures on the xschem netlist of `lna_test` (`design/verify.tcl`). Every figure in this document is from `make procedure` on the sources of the commit that added it. `make test` repeats the checks and the corner figures on the committed schematic and fails when they differ from `design/sizing.tcl` by more than 0.01 dB.

Every simulation is plain ngspice 45 with the kit's `.spiceinit`, at tt and 27 C unless a corner is named. The bias is ideal in these benches: NB is a voltage source found by a DC sweep so that Q1 carries its design current at each corner, and VB2 is a source at VCC - 0.10 V. The bank is not drawn yet, so its switches stand in as the plan's 0.5 ohm on the RFIN side of C_m. Every lead to a spiral, Q1's emitter and base straps and the bank-to-base route are now in the netlists. Their series L and R come from the route model at the floorplan's lengths (RF route and strap model, sections Floorplan and Where the figures are used, and the Route table), and they are placed at `lna_core`'s ports. The test schematic `lna_test` carries the same elements.

## Result

| part | value | drawn as |
|---|---|---|
| Q1 | 50 emitters at 71.1 uA each, Ic 3.554 mA | 50 npn13G2 of Nx 1 |
| Q2 | 50 emitters | 5 npn13G2 of Nx 10 |
| L_e | 205.8 pH, Q 21.4 (245.6 pH with its lead and Q1's emitter strap) | inductor2, w 18 um, d 93.73 um |
| Cex | 126.1 fF | cap_cmim 9.115 um x 9.115 um |
| L_c | 1.300 nH, Q 36.4 (1.385 nH with its lead) | inductor3, w 18 um, d 158.62 um |
| C_m (5.0 GHz band) | 374.9 fF | cap_cmim 15.755 um x 15.755 um |
| L_m | 2.285 nH, Q 22.6 | inductor3, w 8 um, d 236.14 um |
| L_load | 1.500 nH, Q 41.7 | inductor3, w 20 um, d 182.11 um |
| damping | 250.2 ohm across L_load | rppd, w 2 um, l 1.660 um |
| C_mo | 362.6 fF | cap_cmim 15.495 um x 15.495 um |
| L_mo | 1.222 nH, Q 32.4 | inductor3, w 16 um, d 148.52 um |

All spirals have 2.1 um between turns, and their Q is the spiral model's at 5 GHz.

The routes of the floorplan at the chosen sizes are listed below as the summary of `make procedure` prints them from the route model.

| route | kind | layer | length x width | from | to | L | R at 5.0 GHz | R at DC |
|---|---|---|---|---|---|---|---|---|
| lead_lm | route | TopMetal2 | 40.0 um x 10.0 um | rfin | lm_pin | 19.53 pH | 0.1893 ohm | 0.1760 ohm |
| bank_base | route | TopMetal2 | 50.0 um x 20.0 um | bj | bf | 22.66 pH | 0.0536 ohm | 0.0495 ohm |
| strap_b | strap | Metal3 | 75.6 um x 3.0 um | bf | qb | 2.58 pH | 0.1317 ohm | 0.1315 ohm |
| strap_e | strap | Metal2 | 75.6 um x 5.0 um | qe | ef | 2.99 pH | 0.0543 ohm | 0.0542 ohm |
| lead_lc | route | TopMetal2 | 147.0 um x 18.0 um | bj | lc_pin | 85.28 pH | 0.2339 ohm | 0.2068 ohm |
| lead_le | route | TopMetal2 | 70.0 um x 18.0 um | ef | le_pin | 36.76 pH | 0.0984 ohm | 0.0856 ohm |
| lead_lload | route | TopMetal2 | 60.0 um x 20.0 um | c | lload_pin | 32.00 pH | 0.0979 ohm | 0.0880 ohm |
| lead_lmo_1 | route | TopMetal2 | 146.0 um x 16.0 um | rfout | lmo_bend1 | 84.22 pH | 0.2310 ohm | 0.2007 ohm |
| lead_lmo_2 | route | TopMetal2 | 30.0 um x 16.0 um | lmo_bend1 | lmo_pin | 13.79 pH | 0.0818 ohm | 0.0756 ohm |

The floorplan's check finds every spiral's marker clear of the core and of the others, with the least gap 20.00 um (lc to the core).

| corner | NF (dB) | NFmin (dB) | S21 (dB) | S11 (dB) | S22 (dB) | least K, 1 to 20 GHz |
|---|---|---|---|---|---|---|
| tt | 1.363 | 1.303 | 16.69 | -29.21 | -60.27 | 45.35 |
| slow_hot | 1.839 | 1.788 | 15.07 | -15.46 | -13.50 | 38.41 |
| fast_cold | 1.216 | 1.114 | 16.95 | -15.60 | -12.29 | 57.79 |

These are the schematic figures at 5.0 GHz with C_m held at the 5.0 GHz band's value. NF takes the source at 290 K. The least mu is 1.057 and the greatest |delta| 0.838 over the three corners, so the amplifier is unconditionally stable with these ideal supplies. The specification's rows hold after extraction with the bank and the bias network, so none of these figures meets a row yet.

Each band is held by one C_m over the three corners, because a code is fixed for every part. With the input so sized:

| band | C_m | S11 tt / slow_hot / fast_cold (dB) | worst corner | C_m held at -10 dB | C_m held at -12 dB |
|---|---|---|---|---|---|
| 4.5 GHz | 491.0 fF | -14.96 / -12.98 / -12.77 | -12.77 dB | 427.3 fF to 543.4 fF | 461.1 fF to 506.1 fF |
| 5.0 GHz | 374.9 fF | -29.21 / -15.46 / -15.61 | -15.46 dB | 329.8 fF to 528.7 fF | 348.5 fF to 457.4 fF |
| 5.5 GHz | 363.6 fF | -15.94 / -11.69 / -26.38 | -11.69 dB | 281.1 fF to 513.6 fF | none |
| 6.0 GHz | 419.8 fF | -11.50 / -10.33 / -13.15 | -10.33 dB | 352.4 fF to 513.6 fF | none |

The plan asks -12 dB at every band's worst corner before the bank is laid out. The 5.5 GHz and 6.0 GHz bands miss it by 0.31 dB and 1.67 dB at schematic level (-11.69 dB and -10.33 dB, both at slow_hot), before the switches, the cmim plates' substrate capacitance and the routes' capacitance are added. The bank search has to find that margin, and the plan names lowering the input's Q by resistance as one way, which the NF (1.84 dB at slow_hot against 3.5 dB) leaves room for. Note that with this L_m the 6.0 GHz band's C_m (419.8 fF) lies above the 5.0 GHz band's (374.9 fF), so the bank cannot take the order of the bands for the order of its capacitances.

## Step 1: current density

A unit npn13G2 (Nx 1) in common emitter at Q1's collector voltage in the cascode (0.62 V) is swept from 10 uA to 400 uA in 25 steps. At each current the chain correlation matrix is fitted as in step 2 and NFmin follows from it. NFmin is least at the sample of 73.75 uA (0.2960 dB), and a parabola through that sample and its neighbours in log Ic puts the least at 71.08 uA per emitter (1.128 mA/um2 of emitter, NFmin 0.2959 dB). fT is 84.5 GHz and 96.2 GHz at the samples either side.

The plan's budget gives Q1 3.5 mA. At this density that is 49.2 emitters, and the mirror needs five Q1 units for each QR unit, so Q1 has 50 units of Nx 1 and carries 3.554 mA. With the reference branch (Ic / 5), 0.15 mA of MOS reference and 0.05 mA of VB2 network, the supply estimate is 4.47 mA against the 6 mA row.

## Step 2: the chain correlation matrix

The noise figure at a source impedance Zs = R + jX comes from `.noise` with a noiseless source and a noiseless load, as F = 1 + (input-referred noise) / (4 k 290 K R). For four source impedances (100, 25, 50 + 50j and 50 - 50j ohm for Q1, so that 50 ohm is left out of the fit), (F - 1) R = C_A11 + |Zs|^2 C_A22 + 2 R Re(C_A12) + 2 X Im(C_A12) gives C_A normalised by 4 k 290 K, and equations 2.22 to 2.26 give Fmin, Rn and Yopt. The source is 10 pF in series with an inductor that takes up its reactance, because a farad-sized blocking capacitor puts an admittance of 3e10 S into the matrix and cost the fit five digits in a first trial.

Step 2 of `make procedure` prints the three routes that feed Q1 in this step's benches, whose source is at the pi network's middle node: the bank-to-base route (22.66 pH, 0.0536 ohm at 5.0 GHz), the base strap (2.58 pH, 0.1317 ohm) and the emitter strap (2.99 pH, 0.0543 ohm).

The operating point of the 50 units gives gm 0.1306 S, r_pi 6218 ohm, C_pi 173.3 fF (cbe and cbeo), C_mu 49.47 fF (cbc and cbco) and r_b 1.895 ohm (rbx and the modulated rbi). The approximations of equations 3.14 to 3.16 are printed beside the fit, as comparisons only.

| | fit, cascode | fit, Q1 alone at the same Vce | fit, cascode with the crude L_e (518 pH) | approximation |
|---|---|---|---|---|
| C_A11 | 7.716 ohm | 7.657 ohm | 7.262 ohm | r_b + 1/(2 gm) = 5.724 ohm (3.14) |
| C_A22 | 4.948e-4 S | 4.192e-4 S | 4.425e-4 S | ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = 1.877e-4 S (3.15) |
| Im C_A12 | -0.04455 | -0.04411 | -0.03523 | -w (C_pi + C_mu) / (2 gm) = -0.02680 (3.16) |
| Fmin | 0.3781 dB | 0.3073 dB | 0.3957 dB | |
| Zsopt | 86.54 + 90.04j ohm | 84.82 + 105.22j ohm | 100.36 + 79.61j ohm | |

The second column is Q1 without Q2, its collector held at the cascode's Vce by an ideal source. Its C_A22 is still 2.2 times the approximation, so Q2 and the cascode node account for only a quarter of the gap between the fit and equation 3.15. The rest is noise that equation 3.15 leaves out. The base current's shot noise alone is 1 / (2 r_pi) = 8.0e-5 S, and the emitter resistance, the parasitic substrate transistor and the full frequency dependence of the model are not in it either. The cascode raises Fmin from 0.307 dB to 0.378 dB. Q1 without Q2 reads 0.307 dB against the unit's 0.296 dB, because its bench carries the feed routes and the unit's bench of step 1 does not.

## Step 3: L_e and Cex

Equation 3.22 gives a crude L_e of 518 pH. With Cex from 0 to 800 fF at eight L_e from 100 pH to 500 pH (each the spiral of greatest Q for that inductance), R_in - R_OPT crosses zero at:

| L_e | spiral | Cex | R_in = R_OPT | X_in | X_OPT | gm L_e / C_pi at Cex 0 (3.20) | R_in at Cex 0 |
|---|---|---|---|---|---|---|---|
| 100 pH | inductor2 w 8, Q 8.6 | 438.5 fF | 20.7 ohm | -39.9 | -43.1 | 108.1 ohm | 38.7 ohm |
| 160 pH | inductor2 w 13, Q 15.1 | 205.0 fF | 37.7 ohm | -58.8 | -62.3 | 152.1 ohm | 52.1 ohm |
| 200 pH | inductor2 w 17, Q 20.2 | 136.9 fF | 48.9 ohm | -69.4 | -69.9 | 180.9 ohm | 60.6 ohm |
| 250 pH | inductor2 w 20, Q 24.8 | 82.77 fF | 62.6 ohm | -82.7 | -76.0 | 217.7 ohm | 70.8 ohm |
| 300 pH | inductor2 w 20, Q 26.2 | 45.25 fF | 75.6 ohm | -96.7 | -79.7 | 255.4 ohm | 80.4 ohm |
| 400 pH | inductor2 w 20, Q 28.6 | 0.957 fF | 96.9 ohm | -124.7 | -81.7 | 330.7 ohm | 96.9 ohm |

At 500 pH no Cex brings R_in down to R_OPT, so the crude L_e of equation 3.22 is too large here, where the thesis found its simulated L_e larger than the formula's. Equation 3.20 overestimates R_in by a factor of 2.1 to 3.4 over these points, because it leaves out C_mu, r_b and the cascode node.

Cex is the second degree of freedom, and it is used for the reactances. Between 200 pH and 250 pH, X_in - X_OPT changes sign as well, so one pair meets both conditions of the noise match at the device. Newton's method on the coil's inner diameter and on Cex took two iterations:

| L_e | Cex | Z_in | Z_OPT | Fmin | Rn |
|---|---|---|---|---|---|
| 205.8 pH | 126.1 fF | 50.70 - 71.22j ohm | 50.78 - 71.18j ohm | 0.4166 dB | 7.070 ohm |

Step 3 of `make procedure` prints the inductance that L_e's lead and Q1's emitter strap add to the chosen coil, 39.75 pH by the route model (245.6 pH in all), and equation 3.20 takes L_e with them here and in the table above. Here R_in is 50.70 ohm against gm L_e / (C_pi + Cex) = 107.10 ohm by equation 3.20.

## Step 4: L_c and the input L section

With Z_in equal to the impedance Z_OPT that the device should present, a lossless shunt L_c moves both alike, so X_eqv of equation 3.31 (exact form) equals X_OPT for every L_c. At L_c 1.3 nH they read 59.24 ohm and 59.19 ohm. L_c is therefore free to set the middle node's resistance R_h, and it is chosen for the capacitor corners and the tuning range.

For each L_c the base node is simulated with the spiral model of L_c to NB. Step 4 of `make procedure` prints each L_c with its lead from the middle node (1.3 nH reads 1.385 nH, of which the lead is 85.28 pH), and equations 3.31 to 3.39 take L_c with its lead. Equations 3.32 to 3.39, with the node in its parallel form R_p || jX_p, give C_m and L_m. L_m is drawn as the spiral of greatest Q near that value, both are refined by Newton's method on S11 at 5.0 GHz and tt, and L_m is then also tried at 0.8, 0.9, 1.12 and 1.25 times its refined value, because one L_m serves all four bands. Each of these candidates is judged by a scan of C_m (81 steps from 0.65 to 1.45 times its 5.0 GHz value) at the three corners at once, written out as the kit's cap_cmim network so that one run per corner can alter it. For each band the scan gives the C_m whose worst corner is least and the range of C_m over which the worst corner stays at or under -10 dB. The procedure takes the candidate whose narrowest such range is widest, because a code must hold its band through the cap_cmim and device spread, and prints the worst corner beside it.

| L_c (with its lead) | R_h | L_m | worst band at its best C_m | narrowest -10 dB range of C_m | NF at 5.0 GHz, tt / slow_hot (dB) |
|---|---|---|---|---|---|
| 0.9 nH (988.9 pH) | 15.45 ohm | 1.033 nH (w 14, Q 27.1) | -11.42 dB | 5.6 % | 1.751 / 2.268 |
| 1.0 nH (1.088 nH) | 19.56 ohm | 1.209 nH (w 16, Q 32.2) | -11.19 dB | 7.9 % | 1.563 / 2.046 |
| 1.1 nH (1.187 nH) | 24.65 ohm | 1.417 nH (w 19, Q 39.1) | -10.90 dB | 11.8 % | 1.397 / 1.849 |
| 1.2 nH (1.286 nH) | 30.89 ohm | 1.719 nH (w 20, Q 44.0) | -10.96 dB | 17.2 % | 1.298 / 1.733 |
| 1.2 nH (1.286 nH) | 30.89 ohm | 1.925 nH (w 20, Q 45.9) | -10.90 dB | 15.2 % | 1.216 / 1.651 |
| 1.3 nH (1.385 nH) | 38.93 ohm | 2.285 nH (w 8, Q 22.6) | -10.33 dB | 26.1 % | 1.295 / 1.739 |
| 1.3 nH (1.385 nH) | 38.93 ohm | 2.538 nH (w 8, Q 23.4) | -10.94 dB | 23.9 % | 1.221 / 1.659 |

The table lists the best candidates at each L_c. Every other candidate is in the report, among them L_c of 0.8 nH, whose narrowest range is 0.8 % at best, 1.4 nH, whose L section asks an L_m of 8.318 nH that no spiral the tile draws has, and 1.5 nH, where the node's series resistance passes 50 ohm and no high-pass L section exists. No candidate holds every band at -12 dB. A larger L_c raises R_h and widens the ranges, but L_m grows with it, and the widths the tile draws reach L_m of 2.285 nH only at w 8 um (Q 22.6). The chosen point is L_c 1.3 nH with L_m 2.285 nH. At L_c 1.3 nH the thesis's values read Q_R = 131.33 / 85.24 = 1.541, R_h 38.93 ohm, X_Cm2 59.97 ohm, Q_L 0.533, X_Cm1 20.76 ohm, X_Lm 93.76 ohm, C_m 394.3 fF and L_m 2.985 nH, and the spirals then move L_m to 2.538 nH and C_m to 386.6 fF at tt. The chosen L_m is the candidate at 0.9 times that refined value. C_m in the schematic is the 5.0 GHz band's held value, 374.9 fF.

Note that the spiral model's silicon loss under L_c makes the node noisier than the device. Fmin at the base node with L_c is 0.847 dB against 0.417 dB for the device, and the node's Z_OPT (42.06 + 35.86j ohm) moves away from its Z_in (38.93 + 59.97j ohm).

## Step 5: output match

L_load runs from the collector to VCC, C_mo in series to RFOUT and L_mo from RFOUT to GND. The collector node alone has an R_h of a few ohms, so an undamped match is narrow (S22 near -1 dB at 4.5 GHz and 6.0 GHz). An rppd damping resistor across L_load is therefore one of the candidates. C_mo and L_mo come from equations 3.32 to 3.39 and are refined on S22 at 5.0 GHz as at the input.

| L_load | damping | S21 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S22 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S21 at 5.0 GHz, slow_hot (dB) |
|---|---|---|---|---|
| 1.0 nH | none | 12.27 / 20.51 / 15.74 / 11.70 | -1.45 / -47.33 / -1.46 / -0.59 | 16.74 |
| 1.0 nH | 399.9 ohm | 13.33 / 17.20 / 15.27 / 12.76 | -3.25 / -47.67 / -4.78 / -2.43 | 15.00 |
| 1.5 nH | none | 14.25 / 23.06 / 17.46 / 13.33 | -1.20 / -57.88 / -1.44 / -0.68 | 19.16 |
| 1.5 nH | 399.9 ohm | 15.64 / 18.08 / 16.72 / 14.77 | -5.03 / -59.36 / -7.31 / -4.29 | 16.31 |
| 1.5 nH | 250.2 ohm | 15.48 / 16.69 / 15.66 / 14.25 | -7.11 / -60.27 / -10.23 / -6.67 | 15.07 |
| 1.5 nH | 200.3 ohm | 15.17 / 15.95 / 15.02 / 13.82 | -8.60 / -57.97 / -12.02 / -8.25 | 14.37 |
| 1.5 nH | 149.7 ohm | 14.57 / 14.91 / 14.09 / 13.08 | -11.00 / -64.94 / -14.89 / -10.90 | 13.38 |
| 2.0 nH | 399.9 ohm | 17.44 / 18.39 / 17.20 / 15.57 | -7.57 / -62.93 / -10.10 / -6.23 | 16.75 |

The full table, with the candidates at 1.0 nH with 250.2 ohm, 200.3 ohm and 149.7 ohm and the other candidates at 2.0 nH, is in the report. S21 is a binding row and S22 a stretch row, so the procedure keeps S21 at 5.0 GHz at slow_hot, its least corner, at least 3 dB over the 12 dB row for the extraction to spend, and takes the least worst-band S22 among those: L_load 1.5 nH with 250.2 ohm. S21 lies between 14.25 dB and 16.69 dB over the four bands at tt. S22 reaches only -6.67 dB at 6.0 GHz and -7.11 dB at 4.5 GHz, so the stretch row on S22 is not met by this match. The 149.7 ohm damping meets it at -10.90 dB, at the cost of 1.69 dB of S21 at slow_hot (13.38 dB, 1.38 dB over the row).

## Step 6: NF at the derived Z_OPT

| two-port | derived Zsopt | derived Fmin | NF simulated at Zsopt |
|---|---|---|---|
| Q1 with L_e and Cex | 50.78 + 71.18j ohm | 0.4166 dB | 0.4166 dB |
| amplifier at RFIN | 70.19 - 6.21j ohm | 1.3025 dB | 1.3025 dB |

Both agree to 1e-4 dB, inside the 0.2 dB that the check allows. At 50 ohm the amplifier's NF is 1.3630 dB, 0.060 dB over its NFmin.

## Step 7: independent checks

S-parameters from ngspice's `.sp` analysis are compared with those computed from the port voltages and the currents in two ammeters of an `.ac` run, driven at port 1 and then at port 2 with the other port in 50 ohm. At 5.0 GHz the four entries differ by at most 3.4e-10 (limit 1e-3), with S21 6.42153 - 2.34026j (16.69 dB) and S12 4.3e-4 + 1.9e-4j. A doubled gain or swapped ports fail the check by orders of magnitude (tests `procedure-13` and `procedure-14`).

NF from `.noise` at 50 ohm is 1.3630 dB, and the C_A fitted at the four other impedances gives 1.3630 dB at 50 ohm (limit 0.02 dB). A source of 50 ohm cannot see the sign of Im(C_A12), so a fifth source of 75 + 25j ohm is held out of the fit as well, where `.noise` and C_A both give 1.3924 dB under the same limit. ngspice's `.sp` noise analysis gives 1.3233 dB with its source at the circuit's 300.15 K, which is 1.3630 dB once referred to 290 K, and that comparison is held to the same limit too.

Hand checks in `tests/procedure.test`: the L section against the thesis's worked example of section 3.4 (equations 3.42 to 3.49, within 1 %), the C_A fit on a 300 ohm and 2 kohm two-port against its closed form, a 50 ohm shunt resistor at 85 C, which reads 3.493 dB with the source at 290 K where a source at the circuit temperature reads 3.010 dB (test `procedure-22`), and the stability factors of two S-matrices by hand. A fit with the sign of Im(C_A12) flipped passes at 50 ohm and fails at the complex held-out source (test `procedure-35`).

## Step 8: NF budget

At 5.0 GHz, tt, with a 50 ohm source at 290 K, F - 1 = 0.3687 (NF 1.363 dB). Each part's share comes from the per-device noise of the `.noise` run.

| part | share of F - 1 | NF without it |
|---|---|---|
| Q1 | 0.0920 (24.9 %) | 1.061 dB |
| Q2 | 0.0204 (5.5 %) | 1.298 dB |
| L_e | 0.0045 (1.2 %) | 1.349 dB |
| L_c | 0.1439 (39.0 %) | 0.881 dB |
| L_m | 0.0444 (12.0 %) | 1.220 dB |
| bank switch (0.5 ohm) | 0.0152 (4.1 %) | 1.314 dB |
| routes | 0.0254 (6.9 %) | 1.282 dB |
| L_load | 0.0035 (0.9 %) | 1.352 dB |
| damping | 0.0164 (4.5 %) | 1.311 dB |
| L_mo | 0.0010 (0.3 %) | 1.360 dB |
| rest | 0.0019 (0.5 %) | 1.357 dB |

The shares add up to the output noise within 0.1 %, which the step checks. A second simulation with the switch term made noiseless gives NF 1.3144 dB, against 1.3144 dB from its share. L_c dominates through its silicon loss at the base node. The routes row is the series resistance of every lead, strap and the bank-to-base route together, and it takes 0.0254 of F - 1 (6.9 %), more than the bank switch. The switch term is 0.049 dB, far under the plan's 0.5 dB per ohm, because the middle node sits at about 39 ohm (R_h 38.93 ohm).

## Limits of this sizing

- The spiral model is the one before its repair against the measured coil. Its Q of 32 to 42 for the wide two-turn coils is optimistic, and every value above must be found again once the model is held to that coil.
- The 5.5 GHz and 6.0 GHz bands' S11 reach only -11.69 dB and -10.33 dB at their worst corner, short of the -12 dB that the plan asks.
- The routes have the floorplan's lengths until `lna_core` is laid out, and the layout is to be checked against the route table. The route model leaves out the routes' capacitance to the substrate, the proximity effect, the coupling of one route to another and to the spirals, and the straps of Q2 and of the collector node (RF route and strap model, section What the model computes).
- The bias is ideal and the bank is a fixed cap_cmim with 0.5 ohm in series. The codes, the switch parasitics and the bias network's noise and spread are not in these figures.
- The output's damping resistor costs 4.5 % of F - 1 and 6.4 dB of peak gain, and S22 still reaches only -6.67 dB at the band edges.
