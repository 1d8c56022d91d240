# LNA sizing procedure

The LNA is sized by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2, steps 1 to 4, and section 3.4), with the kit's npn13G2, cap_cmim and rppd models and the project's spiral model. `make procedure` runs every step in `design/procedure.tcl`, writes the chosen values to `design/sizing.tcl`, writes `xschem/lna_core.sch`, `xschem/lna_core.sym` and `xschem/lna_test.sch` from them, and repeats steps 6 to 8 and the corner figures on the xschem netlist of `lna_test` (`design/verify.tcl`). Every figure in this document is from `make procedure` on the sources of the commit that added it. `make test` repeats the checks and the corner figures on the committed schematic and fails when they differ from `design/sizing.tcl` by more than 0.01 dB.

Every simulation is plain ngspice 45 with the kit's `.spiceinit`, at tt and 27 C unless a corner is named. The bias is ideal in these benches: NB is a voltage source found by a DC sweep so that Q1 carries its design current at each corner, and VB2 is a source at VCC - 0.10 V. The bank is not drawn yet, so its switches stand in as the plan's 0.5 ohm on the RFIN side of C_m. The leads from `lna_core` to the spirals and the straps inside it are not included, because the route model does not exist yet (`part:routes` on `signoff/pending`).

## Result

| part | value | drawn as |
|---|---|---|
| Q1 | 50 emitters at 71.1 uA each, Ic 3.554 mA | 50 npn13G2 of Nx 1 |
| Q2 | 50 emitters | 5 npn13G2 of Nx 10 |
| L_e | 242.5 pH, Q 24.5 | inductor2, w 20 um, d 110.08 um |
| Cex | 108.2 fF | cap_cmim 8.440 um x 8.440 um |
| L_c | 1.400 nH, Q 38.9 | inductor3, w 19 um, d 170.38 um |
| C_m (5.0 GHz band) | 388.0 fF | cap_cmim 16.030 um x 16.030 um |
| L_m | 2.758 nH, Q 18.4 | inductor3, w 6 um, d 267.35 um |
| L_load | 1.500 nH, Q 41.7 | inductor3, w 20 um, d 182.11 um |
| damping | 250.2 ohm across L_load | rppd, w 2 um, l 1.660 um |
| C_mo | 368.2 fF | cap_cmim 15.615 um x 15.615 um |
| L_mo | 1.258 nH, Q 34.1 | inductor3, w 17 um, d 153.22 um |

All spirals have 2.1 um between turns, and their Q is the spiral model's at 5 GHz.

| corner | NF (dB) | NFmin (dB) | S21 (dB) | S11 (dB) | S22 (dB) | least K, 1 to 20 GHz |
|---|---|---|---|---|---|---|
| tt | 1.269 | 1.233 | 16.99 | -30.77 | -77.11 | 43.64 |
| slow_hot | 1.721 | 1.695 | 15.38 | -16.27 | -13.32 | 36.84 |
| fast_cold | 1.119 | 1.050 | 17.28 | -16.64 | -12.09 | 55.74 |

These are the schematic figures at 5.0 GHz with C_m held at the 5.0 GHz band's value. NF takes the source at 290 K. The least mu is 1.044 and the greatest |delta| 0.814 over the three corners, so the amplifier is unconditionally stable with these ideal supplies. The specification's rows hold after extraction with the bank and the bias network, so none of these figures meets a row yet.

Each band is held by one C_m over the three corners, because a code is fixed for every part. With the input so sized:

| band | C_m | S11 tt / slow_hot / fast_cold (dB) | worst corner | C_m held at -10 dB | C_m held at -12 dB |
|---|---|---|---|---|---|
| 4.5 GHz | 496.8 fF | -13.24 / -12.78 / -11.18 | -11.18 dB | 438.5 fF to 562.7 fF | none |
| 5.0 GHz | 388.0 fF | -30.77 / -16.27 / -16.65 | -16.27 dB | 329.8 fF to 554.9 fF | 349.2 fF to 477.3 fF |
| 5.5 GHz | 360.8 fF | -16.81 / -12.13 / -29.66 | -12.13 dB | 271.7 fF to 554.9 fF | 337.6 fF to 388.0 fF |
| 6.0 GHz | 430.6 fF | -11.51 / -10.39 / -12.91 | -10.39 dB | 349.2 fF to 531.5 fF | none |

The plan asks -12 dB at every band's worst corner before the bank is laid out. The 4.5 GHz and 6.0 GHz bands miss it by 0.82 dB and 1.61 dB at schematic level, before the switches, the cmim plates' substrate capacitance and the routes are added. The bank search has to find that margin, and the plan names lowering the input's Q by resistance as one way, which the NF (1.72 dB at slow_hot against 3.5 dB) leaves room for. Note that with this L_m the 6.0 GHz band's C_m (430.6 fF) lies above the 5.0 GHz band's (388.0 fF), so the bank cannot take the order of the bands for the order of its capacitances.

## Step 1: current density

A unit npn13G2 (Nx 1) in common emitter at Q1's collector voltage in the cascode (0.62 V) is swept from 10 uA to 400 uA in 25 steps. At each current the chain correlation matrix is fitted as in step 2 and NFmin follows from it. NFmin is least at the sample of 73.75 uA (0.2960 dB), and a parabola through that sample and its neighbours in log Ic puts the least at 71.08 uA per emitter (1.128 mA/um2 of emitter, NFmin 0.2959 dB). fT is about 90 GHz there.

The plan's budget gives Q1 3.5 mA. At this density that is 49.2 emitters, and the mirror needs five Q1 units for each QR unit, so Q1 has 50 units of Nx 1 and carries 3.554 mA. With the reference branch (Ic / 5), 0.15 mA of MOS reference and 0.05 mA of VB2 network, the supply estimate is 4.47 mA against the 6 mA row.

## Step 2: the chain correlation matrix

The noise figure at a source impedance Zs = R + jX comes from `.noise` with a noiseless source and a noiseless load, as F = 1 + (input-referred noise) / (4 k 290 K R). For four source impedances (100, 25, 50 + 50j and 50 - 50j ohm for Q1, so that 50 ohm is left out of the fit), (F - 1) R = C_A11 + |Zs|^2 C_A22 + 2 R Re(C_A12) + 2 X Im(C_A12) gives C_A normalised by 4 k 290 K, and equations 2.22 to 2.26 give Fmin, Rn and Yopt. The source is 10 pF in series with an inductor that takes up its reactance, because a farad-sized blocking capacitor puts an admittance of 3e10 S into the matrix and cost the fit five digits in a first trial.

The operating point of the 50 units gives gm 0.1306 S, r_pi 6218 ohm, C_pi 173.3 fF (cbe and cbeo), C_mu 49.47 fF (cbc and cbco) and r_b 1.895 ohm (rbx and the modulated rbi). The approximations of equations 3.14 to 3.16 are printed beside the fit, as comparisons only.

| | fit, cascode | fit, Q1 alone at the same Vce | fit, cascode with the crude L_e (518 pH) | approximation |
|---|---|---|---|---|
| C_A11 | 7.546 ohm | 7.487 ohm | 7.046 ohm | r_b + 1/(2 gm) = 5.724 ohm (3.14) |
| C_A22 | 4.946e-4 S | 4.189e-4 S | 4.449e-4 S | ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = 1.877e-4 S (3.15) |
| Im C_A12 | -0.04484 | -0.04433 | -0.03586 | -w (C_pi + C_mu) / (2 gm) = -0.02680 (3.16) |
| Fmin | 0.3666 dB | 0.2959 dB | 0.3833 dB | |
| Zsopt | 83.90 + 90.66j ohm | 81.72 + 105.81j ohm | 96.64 + 80.60j ohm | |

The second column is Q1 without Q2, its collector held at the cascode's Vce by an ideal source. Its C_A22 is still 2.2 times the approximation, so Q2 and the cascode node (each Nx 1 unit carries 21.5 fF of substrate network on its collector) account for only a quarter of the gap between the fit and equation 3.15. The rest is noise that equation 3.15 leaves out. The base current's shot noise alone is 1 / (2 r_pi) = 8.0e-5 S, and the emitter resistance, the parasitic substrate transistor and the full frequency dependence of the model are not in it either. The cascode raises Fmin from the unit's 0.296 dB to 0.367 dB.

## Step 3: L_e and Cex

Equation 3.22 gives a crude L_e of 518 pH. With Cex from 0 to 800 fF at eight L_e from 100 pH to 500 pH (each the spiral of greatest Q for that inductance), R_in - R_OPT crosses zero at:

| L_e | spiral | Cex | R_in = R_OPT | X_in | X_OPT | gm L_e / C_pi at Cex 0 (3.20) | R_in at Cex 0 |
|---|---|---|---|---|---|---|---|
| 100 pH | inductor2 w 8, Q 8.6 | 594.2 fF | 12.4 ohm | -32.8 | -36.0 | 75.3 ohm | 28.6 ohm |
| 160 pH | inductor2 w 13, Q 15.1 | 265.7 fF | 28.0 ohm | -51.8 | -57.3 | 120.5 ohm | 42.8 ohm |
| 200 pH | inductor2 w 17, Q 20.2 | 170.3 fF | 39.4 ohm | -62.8 | -67.0 | 150.7 ohm | 52.1 ohm |
| 250 pH | inductor2 w 20, Q 24.8 | 101.0 fF | 53.7 ohm | -76.0 | -74.9 | 188.3 ohm | 63.1 ohm |
| 300 pH | inductor2 w 20, Q 26.2 | 59.2 fF | 67.2 ohm | -89.3 | -79.2 | 226.0 ohm | 73.3 ohm |
| 400 pH | inductor2 w 20, Q 28.6 | 6.7 fF | 90.7 ohm | -117.4 | -82.2 | 301.3 ohm | 91.4 ohm |

At 500 pH no Cex brings R_in down to R_OPT, so the crude L_e of equation 3.22 is too large here, where the thesis found its simulated L_e larger than the formula's. Equation 3.20 overestimates R_in by a factor of 2.2 to 3.3 over these points, because it leaves out C_mu, r_b and the cascode node.

Cex is the second degree of freedom, and it is used for the reactances. Between 200 pH and 250 pH, X_in - X_OPT changes sign as well, so one pair meets both conditions of the noise match at the device. Newton's method on the coil's inner diameter and on Cex took two iterations:

| L_e | Cex | Z_in | Z_OPT | Fmin | Rn |
|---|---|---|---|---|---|
| 242.5 pH | 108.2 fF | 51.66 - 74.16j ohm | 51.75 - 74.11j ohm | 0.3889 dB | 6.910 ohm |

Here R_in is 51.66 ohm against gm L_e / (C_pi + Cex) = 112.48 ohm by equation 3.20.

## Step 4: L_c and the input L section

With Z_in equal to the impedance Z_OPT that the device should present, a lossless shunt L_c moves both alike, so X_eqv of equation 3.31 (exact form) equals X_OPT for every L_c. At L_c 1.4 nH they read 60.29 ohm and 60.24 ohm. L_c is therefore free to set the middle node's resistance R_h, and it is chosen for the capacitor corners and the tuning range.

For each L_c the base node is simulated with the spiral model of L_c to NB. Equations 3.32 to 3.39, with the node in its parallel form R_p || jX_p, give C_m and L_m. L_m is drawn as the spiral of greatest Q near that value, both are refined by Newton's method on S11 at 5.0 GHz and tt, and L_m is then also tried at 0.8, 0.9, 1.12 and 1.25 times its refined value, because one L_m serves all four bands. Each of these candidates is judged by a scan of C_m (81 steps from 0.65 to 1.45 times its 5.0 GHz value) at the three corners at once, written out as the kit's cap_cmim network so that one run per corner can alter it. For each band the scan gives the C_m whose worst corner is least and the range of C_m over which the worst corner stays at or under -10 dB. The procedure takes the candidate whose narrowest such range is widest, because a code must hold its band through the cap_cmim and device spread, and prints the worst corner beside it.

| L_c | R_h | L_m | worst band at its best C_m | narrowest -10 dB range of C_m | NF at 5.0 GHz, tt / slow_hot (dB) |
|---|---|---|---|---|---|
| 1.0 nH | 15.10 ohm | 1.037 nH (w 14, Q 27.1) | -10.92 dB | 3.2 % | 1.606 / 2.090 |
| 1.1 nH | 19.46 ohm | 1.204 nH (w 16, Q 32.2) | -10.32 dB | 5.6 % | 1.435 / 1.884 |
| 1.2 nH | 24.85 ohm | 1.440 nH (w 19, Q 39.3) | -10.34 dB | 10.2 % | 1.314 / 1.736 |
| 1.2 nH | 24.85 ohm | 1.613 nH (w 19, Q 41.1) | -10.82 dB | 7.7 % | 1.232 / 1.651 |
| 1.3 nH | 31.97 ohm | 1.792 nH (w 20, Q 44.7) | -10.35 dB | 16.3 % | 1.232 / 1.637 |
| 1.3 nH | 31.97 ohm | 2.007 nH (w 20, Q 46.6) | -10.58 dB | 12.7 % | 1.161 / 1.566 |
| 1.4 nH | 40.39 ohm | 2.758 nH (w 6, Q 18.4) | -10.40 dB | 21.4 % | 1.204 / 1.625 |
| 1.4 nH | 40.39 ohm | 3.089 nH (w 6, Q 19.1) | -10.34 dB | 14.8 % | 1.145 / 1.561 |

The table lists the best candidates at each L_c. Every other candidate is in the report, among them L_c of 0.8 nH and 0.9 nH, whose narrowest range is 0.8 % at best, and 1.5 nH, where the node's series resistance passes 50 ohm and no high-pass L section exists. No candidate holds every band at -12 dB. A larger L_c raises R_h and widens the ranges, but L_m grows with it, and the widths the tile draws reach L_m of 2.758 nH only at w 6 um (Q 18.4). The chosen point is L_c 1.4 nH with L_m 2.758 nH. At L_c 1.4 nH the thesis's values read Q_R = 137.88 / 88.75 = 1.554, R_h 40.39 ohm, X_Cm2 62.75 ohm, Q_L 0.488, X_Cm1 19.70 ohm, X_Lm 102.50 ohm, C_m 386.1 fF and L_m 3.263 nH, and the spirals then move L_m to 2.758 nH and C_m to 376.8 fF at tt. C_m in the schematic is the 5.0 GHz band's held value, 388.0 fF.

Note that the spiral model's silicon loss under L_c makes the node noisier than the device. Fmin at the base node with L_c is 0.809 dB against 0.389 dB for the device, and the node's Z_OPT (43.66 + 36.61j ohm) moves away from its Z_in (40.39 + 62.75j ohm).

## Step 5: output match

L_load runs from the collector to VCC, C_mo in series to RFOUT and L_mo from RFOUT to GND. The collector node alone has an R_h of a few ohms, so an undamped match is narrow (S22 near -1 dB at 4.5 GHz and 6.0 GHz). An rppd damping resistor across L_load is therefore one of the candidates. C_mo and L_mo come from equations 3.32 to 3.39 and are refined on S22 at 5.0 GHz as at the input.

| L_load | damping | S21 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S22 at 4.5 / 5.0 / 5.5 / 6.0 GHz, tt (dB) | S21 at 5.0 GHz, slow_hot (dB) |
|---|---|---|---|---|
| 1.0 nH | none | 12.38 / 21.20 / 15.56 / 11.40 | -1.09 / -72.68 / -1.24 / -0.50 | 16.98 |
| 1.0 nH | 399.9 ohm | 13.57 / 17.59 / 15.42 / 12.76 | -2.91 / -46.18 / -4.46 / -2.23 | 15.35 |
| 1.5 nH | none | 14.43 / 23.42 / 17.48 / 13.31 | -1.04 / -40.35 / -1.35 / -0.63 | 19.38 |
| 1.5 nH | 399.9 ohm | 16.03 / 18.43 / 16.93 / 14.90 | -4.59 / -44.05 / -7.03 / -4.09 | 16.64 |
| 1.5 nH | 250.2 ohm | 15.82 / 16.99 / 15.90 / 14.44 | -6.80 / -77.11 / -10.02 / -6.52 | 15.38 |
| 1.5 nH | 200.3 ohm | 15.52 / 16.24 / 15.27 / 14.02 | -8.25 / -70.56 / -11.81 / -8.10 | 14.68 |
| 1.5 nH | 149.7 ohm | 14.92 / 15.19 / 14.33 / 13.29 | -10.66 / -67.57 / -14.64 / -10.72 | 13.68 |
| 2.0 nH | 399.9 ohm | 17.78 / 18.67 / 17.44 / 15.78 | -7.30 / -48.07 / -9.99 / -6.17 | 17.05 |

The full table, with the candidates at 1.0 nH, 200 ohm and 250 ohm and at 2.0 nH, is in the report. S21 is a binding row and S22 a stretch row, so the procedure keeps S21 at 5.0 GHz at slow_hot, its least corner, at least 3 dB over the 12 dB row for the extraction to spend, and takes the least worst-band S22 among those: L_load 1.5 nH with 250.2 ohm. S21 lies between 14.44 dB and 16.99 dB over the four bands at tt. S22 reaches only -6.52 dB at 6.0 GHz and -6.80 dB at 4.5 GHz, so the stretch row on S22 is not met by this match. The 149.7 ohm damping meets it at -10.66 dB, at the cost of 1.70 dB of S21 at slow_hot (13.68 dB, 1.68 dB over the row).

## Step 6: NF at the derived Z_OPT

| two-port | derived Zsopt | derived Fmin | NF simulated at Zsopt |
|---|---|---|---|
| Q1 with L_e and Cex | 51.75 + 74.11j ohm | 0.3889 dB | 0.3889 dB |
| amplifier at RFIN | 65.86 + 2.46j ohm | 1.2330 dB | 1.2330 dB |

Both agree to 1e-4 dB, inside the 0.2 dB that the check allows. At 50 ohm the amplifier's NF is 1.2688 dB, 0.036 dB over its NFmin.

## Step 7: independent checks

S-parameters from ngspice's `.sp` analysis are compared with those computed from the port voltages and the currents in two ammeters of an `.ac` run, driven at port 1 and then at port 2 with the other port in 50 ohm. At 5.0 GHz the four entries differ by at most 3.5e-10 (limit 1e-3), with S21 6.38416 - 3.04287j (16.99 dB) and S12 4.5e-4 + 1.6e-4j. A doubled gain or swapped ports fail the check by orders of magnitude (tests `procedure-13` and `procedure-14`).

NF from `.noise` at 50 ohm is 1.2688 dB, and the C_A fitted at the four other impedances gives 1.2688 dB at 50 ohm (limit 0.02 dB). A source of 50 ohm cannot see the sign of Im(C_A12), so a fifth source of 75 + 25j ohm is held out of the fit as well, where `.noise` and C_A both give 1.2877 dB under the same limit. ngspice's `.sp` noise analysis gives 1.2314 dB with its source at the circuit's 300.15 K, which is 1.2688 dB once referred to 290 K, and that comparison is held to the same limit too.

Hand checks in `tests/procedure.test`: the L section against the thesis's worked example of section 3.4 (equations 3.42 to 3.49, within 1 %), the C_A fit on a 300 ohm and 2 kohm two-port against its closed form, a 50 ohm shunt resistor at 85 C, which reads 3.493 dB with the source at 290 K where a source at the circuit temperature reads 3.010 dB, and the stability factors of two S-matrices by hand. A fit with the sign of Im(C_A12) flipped passes at 50 ohm and fails at the complex held-out source (test `procedure-35`).

## Step 8: NF budget

At 5.0 GHz, tt, with a 50 ohm source at 290 K, F - 1 = 0.3393 (NF 1.269 dB). Each part's share comes from the per-device noise of the `.noise` run.

| part | share of F - 1 | NF without it |
|---|---|---|
| Q1 | 0.0915 (27.0 %) | 0.962 dB |
| Q2 | 0.0190 (5.6 %) | 1.207 dB |
| L_e | 0.0046 (1.3 %) | 1.254 dB |
| L_c | 0.1434 (42.3 %) | 0.777 dB |
| L_m | 0.0454 (13.4 %) | 1.119 dB |
| bank switch (0.5 ohm) | 0.0139 (4.1 %) | 1.223 dB |
| L_load | 0.0034 (1.0 %) | 1.258 dB |
| damping | 0.0154 (4.5 %) | 1.219 dB |
| L_mo | 0.0011 (0.3 %) | 1.265 dB |
| rest | 0.0017 (0.5 %) | 1.263 dB |

The shares add up to the output noise within 0.1 %, which the step checks. A second simulation with the switch term made noiseless gives NF 1.2234 dB, against 1.2234 dB from its share. L_c dominates through its silicon loss at the base node. The switch term is 0.046 dB, far under the plan's 0.5 dB per ohm, because the middle node sits at about 40 ohm.

## Limits of this sizing

- The spiral model is the one before its repair against the measured coil. Its Q of 34 to 42 for the wide two-turn coils is optimistic, and every value above must be found again once the model is held to that coil.
- No band's S11 has been held at -12 dB at its worst corner, and 4.5 GHz and 6.0 GHz reach only -11.18 dB and -10.39 dB.
- Leads and straps are not included. L_e (242.5 pH) is about the inductance of a 300 um lead, so the floorplan and the route model will move L_e, L_c and L_m.
- The bias is ideal and the bank is a fixed cap_cmim with 0.5 ohm in series. The codes, the switch parasitics and the bias network's noise and spread are not in these figures.
- The output's damping resistor costs 4.5 % of F - 1 and 6.4 dB of peak gain, and S22 still reaches only -6.52 dB at the band edges.
