# RF route and strap model

Magic extracts no wire inductance, and `signoff` gives the wires of a cell holding npn13G2 no resistance, even with `parasitics = "rc"` (`mirror_s` extracts with no resistor). At the pi network's few-ohm middle node and in Q1's emitter, picohenries and tenths of an ohm move S11, NF and Q1's current. The project's own model, `models/routes.tcl`, gives the series L and R of every RF route and strap from its geometry, and the sizing procedure and the test schematic place them in the netlist where extraction leaves them out. `signoff/pending` keeps the missing wire resistance as a `tool:` row (`part:npn_wire_resistance`) while this calculation stands in.

The figures of every route and strap of the floorplan are in the route table, [route_table.md](route_table.md), which `make routes` writes from `design/floorplan.tcl` and `design/sizing.tcl` (and `make procedure` writes again at its end). `make test` fails when the committed table differs from what the generator writes (test `routes-27`).

## What the model computes

- A straight bar on one of Metal1 to Metal5, TopMetal1 or TopMetal2, with the thickness and sheet resistance of the kit's parasitic data (`libs.tech/parasitics/itf/sg13g2_typ.itf`): its partial self-inductance by Grover's formula, 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H with l in m.
- The mutual inductance of parallel filaments at any axial offset, 1e-7 (G(o + l2) - G(o + l2 - l1) - G(o) + G(o - l1)) with G(z) = z asinh(z / d) - sqrt(z^2 + d^2), and of filaments at an angle in one plane by Neumann's integral, its inner integral in closed form and its outer one by a 24-point Gauss-Legendre rule on eight spans.
- A route with its return path: the return runs parallel on the same metal at a given edge space, and the route's inductance with uniform current is the loop's, L_route + L_return - 2 M. M is taken at the geometric mean distance of the two strips (closed form for thin strips), not at their centre distance; for 10 um strips 5 um apart that is 14.40 um against 15 um.
- Crowding on TopMetal2 and TopMetal1: the current at 5 GHz crowds to a line's edges and, with a return beside it, to the facing edges. `models/crowding.py` solves the cross-section as filaments, the same solver that gives the spiral model its turns' crowding, for a lone line and for a line with an equal return beside it, and writes tables of the resistance over DC and the change of inductance per um against width, gap and frequency (`models/crowding_routes.tcl`, `make crowding`). The route model takes its R at the frequency as the DC figure times that factor, and adds the change of inductance over the length. A lone 150 um by 10 um TopMetal2 bar reads 1.39 times DC at 5 GHz, where the slab formula below gives 1.150; with its return 5 um away the pair reads 1.69 times DC, 0.557 ohm.
- Series resistance on the thinner metals (Metal1 to Metal5, thinner than a skin depth at 5 GHz, and the straps): squares times the sheet resistance at DC, and at the frequency times the skin factor of a slab carrying current on both faces, x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) with x = t / 2 delta. TopMetal2 (3 um) has a skin depth of 1.293 um at 5 GHz and a slab factor of 1.150, which stays as a check on a lone TopMetal2 line (its filament figure lies above it); Metal2 (0.49 um, depth 1.478 um) keeps its DC figure.
- Elements that keep their DC resistance: each route and strap is written as L in series with R_dc and with R_x parallel to L_x, omega L_x = R_x = 2 (R - R_dc) at the frequency, and L less (R - R_dc) / omega, so that the branch gives R and L at 5 GHz and R_dc at DC and in an operating point. The spiral library (`models/spiral.lib`) writes its series branches the same way.
- Vias: each array in a path adds the cut's resistance over the cut count (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut, from the ITF) and its rise between the two metals as a vertical bar of the landing's section. A count over what the landing holds at the kit's cut space and enclosure (V1.b1 to V4.b1 with V1.c1, TV1.b and TV1.d, TV2.b to TV2.d) is refused.
- A strap that collects current uniformly along its length, fed from one end, from its centre or from both ends: its effective L is the magnetic energy of that current profile, sum over pieces of I_i I_j M_ij with 40 pieces, and its effective R the dissipation of the profile (exact for the linear profile). Rows of straps at a pitch may be joined at their centres by a spine across them, fed at its own centre (an odd row count); every row carries an equal share and the rows' mutual terms are in the sum. Each row's tap vias carry its share and the feed vias the whole current.
- A route's capacitance to the substrate: the line-capacitance fit of Sakurai and Tamaru over the oxide under its metal, as the spiral model takes its turns, split between the route's two ends, each half in series with the spiral model's silicon network (a disc of that half's area on the stack of 3.75 um of epitaxy at 5 S/m over 280 um of bulk at 2 S/m, Tiles datasheet, section Spiral, Pi model). A return lead ends at an AC ground, so only the route's own line is counted. A 147 um by 18 um lead on TopMetal2 has 20.94 fF. The length a route runs inside `lna_core` (its `inside`), and a strap, take their capacitance from the extraction of `lna_core`, so the model counts the oxide over the rest of the length only. The shunts go to the substrate node the netlist names: the cell's GND port in `lna_test`, the ground point (node 0) in the procedure's own netlist.
- Every series R element carries the metal's temperature coefficient, tc1 = 3.53e-3 (design review row 18).

Accepted ranges, each refused just past its edge (tests `routes-16` to `routes-18` and `routes-35`): width from the kit's least (M1.a, Mn.a, TM1.a, TM2.a) to 30 um, over which a line needs slits (Slt.c) that the solid bar does not model; length from the width to 2000 um; a return path at no less than the kit's space for the two lines (M1.b, Mn.b, TM1.b, TM2.b, and the wide-line spaces M1.e, M1.f, Mn.e, Mn.f and TM2.bR); up to 19 rows. On TopMetal2 and TopMetal1 the filament tables also bound a route: a return at most 40 um away and as wide as the route, and a frequency up to 20 GHz.

Left out, and not modelled anywhere: the capacitance of the bank-to-base route to the core's metal under it, which the model takes as silicon; the coupling of one route to another and to the spirals (NB's ground route runs 5 um beside L_c's lead inside the core, and its coupling would take inductance off both); the mutual terms between the pieces of one loop in the route table's loop sums; the inductance of a bend beyond its two straight parts, and of the ground routes' landing at the ground point; the straps of Q2 and of the collector node; at schematic level, the straps' capacitance. The elements hold the crowding of 5 GHz as one R_x parallel to L_x, which follows the solved rise of R with frequency only roughly away from 5 GHz (the tables hold 2, 10 and 20 GHz as well).

## Route descriptions

A layout procedure will write one line for each RF route it draws, and `models::routes::read` reads a file of them (`models::routes::parse` a text). `models::routes::elements` turns the list into a series L element and a series R element for each, between the route's two nodes through a node of its own, and for a route also the oxide capacitance and silicon network at each end.

```
route NAME from NODE to NODE layer LAYER length L width W ?vias {VIA CUTS ...}? ?return {spacing S ?width W? ?layer LAYER?}? ?inside L?
strap NAME from NODE to NODE layer LAYER length L width W feed end|centre|both ?vias {...}? ?rows R pitch P spine {layer LAYER width W} tap_vias {...}?
```

A line of another kind, a key that is unknown, missing or given twice, a key without a value, an unbalanced brace, a name given twice, a route from a node to itself, an empty file or a missing file fails, and so do a layer that is not a metal of the stack and a figure that is not a number (test `routes-20`).

## Floorplan

`design/floorplan.tcl` is the floorplan that the procedure sizes against. It gives the outline of `lna_core` (260 um by 240 um), each spiral's pins and the side it grows to, each lead's path from its point in the core to the pins, the block's ground point and the ground routes to it, and Q1's rows. The leads are pairs on TopMetal2 as wide as their spiral's turns, at least 10 um, with the return lead at the least space the kit's rules allow (5 um under TM2.bR for lines over 5 um wide that run over 50 um). The two-turn PCell has its pins on TopMetal1, so those leads climb through as many TopVia2 cuts as the pin's square holds, at each of the two pins.

Inside the core outline a lead runs alone, so that no return enters `lna_core` and leaves it again; its return runs beside it from the core's edge to the spiral. The floorplan splits each lead where it crosses the outline and gives each part inside it its length as `inside`: the route model takes that part's series L and R over its whole length, because extraction of a cell holding npn13G2 gives neither, and leaves its capacitance to the extraction. L_e's lead has 50 um inside the core, L_c's 100 um and L_load's 40 um (test `routes-32`, which holds the route descriptions' in-core length to the floorplan's).

The block's ground point is the RFIN pad's ground, where the pad's feed lands above the core's upper left corner (15 um, 250 um from the core's lower left corner). Q1's emitter current returns through L_e, L_e's return beside its lead, and L_e's ground route to that point; L_m's ground and the ground of NB's bypass reach it by ground routes of their own. NB's bypass sits at L_c's return pin at the core's lower edge. Each ground route starts beside its spiral's lead on the return's side, its near edge 5 um from the lead, so that it overlaps the return's end and keeps TM2.bR's space where it runs on beside the lead; each move of its path sets one coordinate, and the last ends at the ground point. A jog shorter than the route's 20 um width is counted in the next run's length. The ground routes are drawn in `lna`, on TopMetal2 over the core where they cross it (as the bank-to-base route is), so `lna_core` keeps TopMetal2 clear under them, its extraction does not see them, and the route model keeps their shunt. A return drawn beside its lead is modelled once, in that lead's loop, and its ground route group starts where it leaves the lead (design review row 48). The benches give each return its own ground node (`le_gnd`, `lm_gnd`, `nb_gnd`), and the ground routes end at node 0, the ground point, where the benches also return VCC's source until `lna_core` carries VCC's decoupling.

| ground route | from | path | length (um) |
|---|---|---|---|
| ground_le | L_e's return at the core's left edge, 23.5 um north of the lead | 10 um west, 76.5 um north, 25 um east | 86.5 + 25 |
| ground_lm | L_m's return at the core's upper edge, 15 um west of the lead | 10 um north, 25 um west | 35 |
| ground_nb | NB's bypass at L_c's return, at the core's lower edge, 23.5 um east of the lead | 215 um north over the core, 68.5 um west, 35 um north | 215 + 68.5 + 35 |

The lengths are those of the committed sizing's lead widths (17 um for L_e and L_c, 10 um for L_m); the route table gives each run's L and R and the loops of Q1's emitter path and of L_c's path to NB's bypass.

Q1's 50 units and QR's 10 units are five rows of 12 sites at the mirror tile's 6.3 um pitch (75.6 um), at 12 um apart. Each row has a Metal2 emitter strap 5 um wide and a Metal3 base strap 3 um wide; a TopMetal1 spine across the row centres feeds each (20 um and 10 um wide), and TopVia2 takes the spine's centre to TopMetal2. In one row the 60 units would span 378 um, and a centre-fed 5 um Metal2 strap of that length has 0.554 ohm (design review row R2). The pi network's middle node is J, where the bank's output and L_c's lead meet; the bank-to-base route (50 um, 20 um wide on TopMetal2) joins J to the centre of Q1's base spine. That route is drawn in `lna` above the core, so `lna_core` has J and Q1's base as two ports, BANK and BASE.

The plan places the spirals "at least one spiral width apart from each other and from the active core". The floorplan reads this as a clearance of 20 um between marker boxes (the widest turn the spiral tile draws), on top of the 30 um that each inductor marker keeps clear of its outer turn. `floorplan::check` holds every marker box to it, every lead part (with its return) and ground route run to it from every other spiral's marker, and every lead part and ground route run to the kit's least space for the two widths (TM2.b, TM2.bR over the shorter run) from every other spiral's lead and ground route; ground routes are not measured against each other where both end at the ground point, nor a spiral's ground route against its own lead's parts outside the core, whose return it takes over (tests `routes-24`, `routes-28` and `routes-31`). It reports the least gap by its margin over its limit. The lengths are the plan's until `lna_core` is laid out; the layout is to be checked against this table, and the procedure rerun where it changes them.

## Checks of the model

Each check is a test of `make test`; the figures are those the tests hold.

| check | model | hand or second calculation | test |
|---|---|---|---|
| straight bar, 150 um by 10 um on TopMetal2 | 109.75 pH with uniform current (107.65 pH with its crowding at 5 GHz) | 109.75 pH by Grover's formula by hand (the plan's "about 0.11 nH") | `routes-1` |
| the filament formula at the section's mean distance against the bar formula, at three sizes | within 0.2 % | | `routes-2` |
| the same bar with its return lead 5 um away | 91.67 pH loop with uniform current, M 63.91 pH, 0.330 ohm at DC (81.97 pH and 0.5561 ohm at 5 GHz) | 91.67 pH, 63.91 pH and 2 x 0.165 ohm by hand | `routes-4` |
| skin depth and the slab's R at 5 GHz, 150 um by 10 um on TopMetal2 | 1.293 um, 0.1898 ohm (0.1650 ohm at DC); the filament solution 0.2299 ohm, above the slab and under twice it | 1.293 um, factor 1.1504, 0.18982 ohm by hand | `routes-5` |
| crowding of the same bar alone and with its return 5 um away, at 5 GHz; L_c's lead of an earlier floorplan (147 um by 17 um, return 5 um away, two arrays of 64 TopVia2) | 1.393 and 1.685 times DC; the pair 0.5561 ohm; the lead 0.4422 ohm and 71.17 pH from `models::routes::straight` at this commit (the slab model gave 0.2533 ohm and 85.77 pH in the route table before it) | an own filament solution in the test, sharing no code with `models/crowding.py` (24 by 8 and 20 by 6 filaments on the section's quarter): 1.39 and 1.67 times DC, within 3 %; a review's separate solution, 1.38 times DC, 0.541 ohm and 0.435 ohm, within 5 % | `routes-33` |
| the crowding at DC and the tables at their nodes | R at DC equals the DC figure exactly, no change of inductance; the tables hold `crowding.py solve`'s figure at w 10 um, gap 5 um, 5 GHz (TopMetal2 with return) and w 10 um alone (TopMetal1) | exact; within 1e-6 and 1e-5 | `routes-34` |
| strap 110 um by 5 um on Metal2 fed from one end | 28.39 pH, 0.6453 ohm | one third of the bar, 30.81 pH and 0.6453 ohm, by hand (L within 10 %); an independent double sum of 300 pieces (within 3 %) | `routes-6` |
| the same strap fed from its centre | 4.29 pH, 0.1613 ohm | 4.83 pH by hand with the two halves' mutual term (within 15 %); one twelfth of the bar's R, 0.1613 ohm | `routes-7` |
| the same strap fed from both ends | 5.29 pH, 0.1613 ohm | more than from the centre; the double sum (within 3 %) | `routes-8` |
| five rows with a spine, taps and feed vias, at DC | 0.05418 ohm | 0.05418 ohm by hand | `routes-9` |
| one-turn octagon of eight bars with its leads, inductor2 at the PCell's defaults (w 2 um, s 2.1 um, d 15.48 um) | 39.37 pH, 0.6260 ohm at DC | the PCell's lEstim 33.303 pH (ratio 1.182) and rEstim 577.7 mohm (ratio 1.084), within 30 %, and a figure half or twice as large falls outside | `routes-11` |
| the same octagon closed, without leads | 25.93 pH | the spiral model's coil, 25.37 pH (within 5 %) | `routes-12` |
| a route's oxide capacitance, 147 um by 18 um on TopMetal2 | 20.94 fF | 20.94 fF by the line-capacitance fit by hand | `routes-29` |
| the elements of a route in ngspice | series Z at 5 GHz, R in an operating point and at 1 kHz | the model's R and omega L at 5 GHz and its DC R, within 0.1 % | `routes-21` |
| Q1's emitter path at DC in the benches' netlist (strap, L_e's lead, L_e, L_e's ground route) | ngspice's operating point with 1 A through it | the hand sum of the DC resistances, 0.05418 + 0.058235 + 0.061325 ohm and L_e's DC figure, within 0.2 mohm | `routes-36` |
| the floorplan's lead and ground route lengths, the in-core length, the least gap | the floorplan's route descriptions and check | hand figures of each run; marker, lead and ground route moved just past their limits fail, and pass at them; missing or garbled leads and ground routes, and a ground route shorter than its width, fail | `routes-22` to `routes-25`, `routes-28`, `routes-31`, `routes-32` |
| the route table's loops | the sum of the spiral's series branch and its groups' pieces | the pieces summed in the test; a group the sizing lacks fails | `routes-37` |
| a route's series elements from its R and L at 5 GHz and its DC figure | L less (R - R_dc) / omega, R_dc, R_x = 2 (R - R_dc), L_x = R_x / omega | the same by hand for 0.3 ohm at DC, 0.5 ohm and 100 pH at 5 GHz; an R under its DC figure, a crowding term as large as the inductance and a garbled figure fail | `routes-38` |

The hand figures for the straps assume uniform pickup. One third and one twelfth of the bar's inductance (30.8 pH and 7.7 pH, the figures of design review row 19 and of the plan) take the inductance per length as constant. The energy sum gives less from one end (28.39 pH), because a bar's partial inductance grows faster than its length, and much less from the centre (4.29 pH), because the two halves carry current away from the feed in opposite senses and their mutual term subtracts. By hand, each 55 um half fed from its end has a third of 38.72 pH at half the current, 6.45 pH for the two, and the mutual term -2 x 1e-7 x 55e-6 x 0.5907 / 4 = -1.62 pH takes it to 4.83 pH; the one-third rule over-states each half as it did the whole bar. The plan's 6 pH from the centre is therefore about 1.7 pH too high (design review row R1).

The PCell's lEstim and rEstim are fixed defaults, so they check the loop only at that one geometry. The one-turn loop's figures include the PCell's 30 um leads at 4.1 um.

## Where the figures are used

- `make procedure` (design/procedure.tcl) takes every route group of the floorplan from the route model: the bank-to-base route, the base strap and the emitter strap from step 2 on (Q1 as drawn), each spiral's lead and ground route from the step that adds the spiral. Step 3 takes L_e's lead, Q1's emitter strap and L_e's ground route as the emitter path beside the coil; step 4 takes L_c with its lead and the ground route of NB's bypass. The summary lists every route and the floorplan's least gap.
- `xschem/lna_schematic.tcl` writes the same L and R elements into `xschem/lna_test.sch`, at `lna_core`'s ports, with their shunts to GND and the ground routes ending at GND, so the checks of `design/verify.tcl` run on them. `lna_test` has NB's bypass ground, NB_GND, as a port of its own; the bench puts NB's bypass between NB and NB_GND in the bias network's place.
- The bias bench (`benches/bias_bench.tcl`) returns Q1's emitter through the emitter strap, L_e's lead with its return, L_e and L_e's ground route as metal resistors with the same temperature coefficient, from the route groups `strap_e`, `lead_le` and `ground_le` at DC, and QR's emitter copy is sized against them (`bias::emitter_path`).
