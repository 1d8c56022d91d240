# Bias network

The cell `bias` sets Q1's collector current and holds Q2's base under VCC. It contains the reference `iref`, the mirror of QR and Q1, the feed from QR's base node to NB with its bypass, the base-current helper and the VB2 network. It exists at schematic level only. `xschem/bias_schematic.tcl` writes `xschem/iref.sch` and `xschem/bias.sch` from `design/bias.tcl` and `design/sizing.tcl`. Every figure below names its run. The mirror's sizes, the Figures table, the start-up ramps, the mismatch run, the starred rows of the budget, the crossings and the `soa` counts were rerun on the sources of the commit that added the input loop's ground routes and the routes' filament solution; the budget's single-library points and the attempts' first two trials are from the commit that added this document.

## Reference

`iref` is a current-mode junction reference. Two sg13_lv_pmos branches of equal size, each cascoded, feed node VA (QA, four npn13G2 of Nx 1 as a diode, beside R1) and node B (R2 in series with QB, thirty-two units, beside a second R1). An sg13_lv_nmos error amplifier holds VA and B equal, so each branch carries Vbe/R1 + VT ln 8 / R2. R1 and R2 are rppd, and their ratio is set so that the sum follows rppd's own temperature coefficient, which leaves the current flat in temperature. No Vgs enters the current, so the MOS corner reaches it only through the amplifier's gain and offset.

The start-up circuit is an rhigh pull-up on node ST, eight npn13G2 with their bases on VA that pull ST down once QA conducts, and an sg13_lv_nmos that pulls the gate line PG down while ST is high. The sense is taken from QA's junctions and not from a MOS threshold, because an earlier version that sensed VA with an sg13_lv_nmos let go at a false state near 0.4 V at 0 C, where the amplifier's input pair was off and the current was 64 % low.

| device | size | role |
|---|---|---|
| MPA, MPB, MPT, MPH | sg13_lv_pmos w 20 um, l 2 um | core branches, tail feed, helper feed |
| MCA, MCB, MCH | as above | cascodes, gate at VCP |
| MCD | sg13_lv_pmos w 5 um, l 2 um | cascode bias, a quarter-size diode |
| M1, M2 | sg13_lv_nmos w 80 um, l 2 um, 4 fingers | amplifier pair |
| M3, M4 | sg13_lv_pmos w 10 um, l 2 um | amplifier load, at the core's current density |
| MT, MNB, MCN | sg13_lv_nmos w 4 um, l 4 um | tail, its diode, cascode bias sink |
| QA, QB | 4 and 32 npn13G2 Nx 1 | the 1 to 8 junction pair |
| R1 (two), R2 | rppd w 1 um, l 220.61 um and 28.22 um | Vbe/R1 and delta-Vbe/R2 |
| RS, QS, MS | rhigh w 0.5 um, l 110 um; 8 npn13G2; sg13_lv_nmos w 0.5 um, l 2 um | start-up |
| MPO, MCO | 36 core units | QR's output, 0.700 mA at tt |
| MPV, MCV | 2.5 core units | the VB2 network's output |

## Mirror, feed and VB2 network

QR's ten npn13G2 units sit among Q1's fifty in one row, placed so that both groups share a centroid, and every unit is Nx 1. The ratio is 5, as the sizing procedure gives it. QR's emitter returns through RCOPY, an rsil of w 10 um and l 2.240 um (2.466 ohm), which copies five times Q1's emitter path at DC. That path is L_e (0.2939 ohm), its lead with the lead's return conductor (0.0825 ohm), L_e's ground route to the block's ground point (0.0627 ohm) and the emitter strap (0.0542 ohm), 0.4933 ohm in all, from the spiral and route models at DC as `benches/bias.sp` holds them. rsil is used because its +3100 ppm/K follows the metal's +3530 ppm/K, where rppd's +170 ppm/K would not. RFEED (rppd, 2 kohm) joins QR's base node VBR to NB, which four 5 pF cap_cmim bypass to GNB, a ground pin of their own that the bypass's ground route takes to the block's ground point, and RLEAD (rppd, 10 kohm) joins VBR to QR's base, so the two base drops match.

The base currents come from MHELP, an sg13_lv_pmos source follower (w 40 um, l 0.5 um, its well on its own source) whose gate is QR's collector and whose source is VBR. QR's collector therefore sits one PMOS Vgs under VBR, about 0.39 V, and the PMOS feed MPH supplies the base currents. A second Vbe above QR's collector does not fit under 1.35 V, so QR cannot be run at Q1's Vce, and that term stays in the budget.

The VB2 network mirrors 2.5 core units into an sg13_lv_nmos sink, cascoded with its gate on VA, which draws its current through RVB2 (rppd w 2 um, l 18.2 um, 2.39 kohm) from VCC. Two 5 pF cap_cmim bypass VB2. The drop follows the reference's voltage rather than the rppd corner, and Q2's base current adds to it. The `bias` bench prints it as `vb2_drop_mv`, from 91.7 mV (fast_cold, 0 C, 1.5 V) to 112.5 mV (slow_hot, 85 C, 1.65 V) over the locked corners (`signoff sim signoff/lna.toml bias --schematic`).

| port | description |
|---|---|
| VCC | supply, 1.35 V to 1.65 V |
| GND | ground and substrate |
| NB | the feed's bypassed end, to L_c |
| GNB | the ground of NB's bypass, to its own ground route |
| QB, QC, QE | Q1's base, collector and emitter |
| VB2 | Q2's base |

## Figures

The bench `bias` (`benches/bias.sp`, written by `benches/bias_bench.tcl`) drives Q1's collector through five npn13G2 of Nx 10 with their bases on VB2, returns Q1's emitter through the strap, the lead with its return conductor, L_e and L_e's ground route as resistors with tc1 = 3.53e-3, and feeds Q1's base from NB through L_c, its lead, the bank-to-base route and the base strap. Its figures are taken at the end of a supply sweep from zero, because an operating point solved from zero failed to converge at some points of the grid. The design value is the procedure's 3.554 mA, written once in the deck.

| figure | tt | slow_hot | fast_cold | run |
|---|---|---|---|---|
| `ic_error` over the 27-point grid | -1.51 % to -0.58 % | -9.85 % to -9.09 % | +8.60 % to +9.75 % | `signoff sim signoff/lna.toml bias --schematic` |
| `soa.warnings` at 1.65 V | 0 | 0 | 0 | `signoff sim signoff/lna.toml soa --schematic` |
| worst device voltage at 1.65 V | 1.553 V | 1.538 V | 1.558 V | the same, drain to bulk of MVC |
| bias supply current (`idd_bias_ma`) | 0.90 mA | 0.82 mA | 1.00 mA | the `bias` runs above |
| Q1's least Vce over the grid (`vce_q1`) | 0.448 V | 0.438 V | 0.454 V | the `bias` runs above, each at 0 C and 1.35 V |

Q1's Vce stays above the 0.35 V that the plan's headroom budget asks at 1.35 V and 0 C. The worst `ic_error` is -9.85 % at slow_hot, 85 C and 1.35 V, and +9.75 % at fast_cold, 27 C and 1.65 V, so the row is met on the schematic with 0.15 points to spare. The row is held on the schematic until `bias` is laid out. `supply.idd` belongs to the whole block and stays pending.

Q1's current sigma from mismatch is 3.15 % (40 samples, fixed seed, tt, 27 C, 1.5 V, `make bias`), against 4 % allowed. The bench's terms split it into 1.43 % from the reference and 2.91 % from the mirror, and the formula 10 % times the root of 1/10 + 1/50 gives 3.46 % for the mirror.

The start-up ramps of `make bias` (`benches/startup.tcl`) take VCC from 0 V to 1.35 V in 1 us and in 1 ms at slow_hot, fast_cold, ss with wcs at 0 C and ff with bcs at 85 C. In every case Q1's current ends within 0.01 % of its operating point. It enters and stays inside 1 % of it at the times below, counted from the start of the ramp.

| corner | 1 us ramp | 1 ms ramp |
|---|---|---|
| slow_hot | 2.23 us | 828 us |
| fast_cold | 1.67 us | 836 us |
| ss, wcs, 0 C | 2.12 us | 845 us |
| ff, bcs, 85 C | 1.77 us | 818 us |

With the 1 ms ramp the current reaches the band before the ramp ends, at about 1.12 V of VCC.

## Collector-current budget

Each term below is the change of `ic_error` when one library or condition moves from tt, 27 C and 1.5 V, from single runs of the `bias` deck as `signoff` wrote it, with only that one line changed. The hand figures are computed from the design, and the hand check `benches/bias_hand.tcl` in `make test` compares the starred ones with the bench at tt, 27 C and 1.5 V, and the resistor term's hand ratio with the reference's ratio between the locked corners fast_cold and slow_hot and tt, at 27 C and 1.5 V (the bench's ratio there also holds the HBT corner's share, so it lies within 2 % and not exactly on the hand figure). The points in the bench column come from the single-library runs of the commit that added this document and were not rerun; the starred figures were rerun on this commit.

| term | hand | bench | note |
|---|---|---|---|
| resistor corner, res_bcs | +11.11 % (260/234) | +10.84 points; reference ratio 1.1079 at fast_cold over tt* | less the copy term below |
| resistor corner, res_wcs | -9.09 % (260/286) | -8.91 points; reference ratio 0.9130 at slow_hot over tt* | |
| RCOPY's own rsil corner | -0.45 % at bcs, +0.45 % at wcs | -0.47 and +0.39 points (`emitter_term`) | moves with rppd in every library corner; on silicon the two need not move together |
| MOS corner, mos_ss and mos_ff | about 0 (no Vgs in the current) | +0.08 and -0.09 points | at most 2 % allowed |
| HBT corner, hbt_wcs and hbt_bcs | +0.62 % and -0.62 % (Vbe moves 7 mV, 61 % of the current is Vbe/R1) | +0.44 and -0.34 points | the locked corners pair it against the resistor term |
| temperature, 0 C and 85 C | 0 by the choice of R1/R2 | -0.05 and -0.14 points | |
| supply, 1.35 V and 1.65 V | +1.26 % over the range (Q1's Vce moves 0.30 V over an Early voltage of 23.77 V) | -0.41 and +0.40 points | QR is not run at Q1's Vce |
| beta | (N+1)/beta squared, under 0.01 % with the helper | inside the mirror term | 0.75 % at tt without the helper |
| Q1's emitter drop and QR's copy drop* | 1.738 mV and 1.729 mV | 1.738 mV and 1.728 mV | `emitter_term` -0.04 % |
| Q1's feed drop and QR's lead drop* | 8.81 mV and 8.77 mV | 8.79 mV and 8.74 mV | `feed_term` -0.19 % |
| mismatch (sigma) | 3.46 % for the mirror | 3.15 % in all | `make bias` |
| bias supply current* | 0.924 mA | 0.903 mA | within 5 % |

The resistor corner is the term that decides the row. rppd alone spans 286/234 = 1.222 between its corners, which is the whole of the window (1.10/0.90 = 1.222). The tt figure is placed 1 % under the design value, so that the two resistor corners sit symmetrically in the window, and the HBT term, which the locked corners pair against the resistor term, supplies the rest of the margin. The supply term's hand figure uses the Early voltage measured on the mirror tile at 0.1 mA per unit with self-heating, and it agrees with the bench only to a factor of 1.6, so it is no check.

## Attempts

1. QR as a diode with its emitter copy and base lead, reference ratio R1/R2 = 10, on a trial netlist of the same devices written outside the project, whose runs are not kept. The reference rose 2.8 % from 0 C to 85 C, and the row read -9.3 % to +14.8 % over the locked corners.
2. The base-current helper added, R1/R2 lowered to 7.8 for a flat current, and the start-up sense moved to QA's junctions. On the same trial netlist the row read -10.2 % at slow_hot, 85 C and 1.35 V to +9.9 % at fast_cold, and the crossings -10.7 % to +10.8 %.
3. The reference raised by 0.3 % so that the locked corners sit symmetrically (R1 220.61 um, R2 28.22 um). The row reads -9.89 % to +9.88 % at the locked corners, which meets it, and -10.82 % to +10.86 % at the crossings (`make crossings`), which misses it. After the spiral model was held to the measured coil, the emitter path and its copy moved (RCOPY l 1.74 um to 1.675 um), and the same reference reads -9.89 % to +9.90 % at the locked corners and -10.82 % to +10.87 % at the two crossings (`signoff sim ... bias --schematic` at each corner). After L_e's ground route entered Q1's emitter path and the procedure chose a smaller L_e, the path rose to 0.4933 ohm and the copy with it (RCOPY l 2.240 um), and the same reference reads -9.85 % to +9.75 % at the locked corners and -10.76 % to +10.76 % at the two crossings (`signoff sim signoff/lna.toml bias --schematic` and `signoff sim signoff/crossings.toml bias --schematic`).

## Crossings

`make crossings` runs `signoff/crossings.toml`, which holds the same cells and benches as `signoff/lna.toml` through `signoff/blocks.toml`, at tt and the four crossings of the specification's ranges. The `at` grid of the row sets the temperature and the supply at every corner, so slow_cold repeats slow_hot's figures and fast_hot_low repeats fast_cold's. The row misses at slow devices with fast passives (+10.76 % at 27 C and 1.65 V) and at fast devices with slow passives (-10.76 % at 85 C and 1.35 V), where the HBT term adds to the resistor term instead of opposing it. Both misses stand on `signoff/pending`. The `soa` count reads 0 at all five corners (worst 1.558 V). These figures are from `signoff sim signoff/crossings.toml bias --schematic` and `soa --schematic` on the commit that added the input loop's ground routes; `make crossings` as a whole was last run on the commit before the one that held the spiral model to the measured coil.

## Checks

The `soa` bench (`benches/soa.tcl`) is a command bench. It places `bias` in the `bias` deck's own circuit, solves the operating point at 1.65 V with `.option warn=1`, and counts the ngspice safe-operating messages and every sg13_lv terminal-pair voltage and every npn13G2 Vce, Vbe and Vbc above 1.6 V, from the netlist's devices and the printed node voltages. The OSDI resistor model prints vmax messages during the operating point's iterations, and they are counted apart as `resistor_messages` (up to 62 at fast_cold), since the row covers sg13_lv and npn13G2 devices. The figure covers `bias` alone. Its tests (soa-1 to soa-21) place an sg13_lv_nmos and an npn13G2 across 1.59 V, 1.61 V and 1.65 V.

The operating point of the `soa` bench is seeded at two nodes of the helper loop, because a solve from zero failed at some corners. The seed is a fixed guess, and a corner where the seeded solve fails would end the `soa` row in error.

`make test` checks that the committed schematics and the bench deck are what their generators write, and runs the hand check above.
