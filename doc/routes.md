# RF route and strap model

Magic extracts no wire inductance, and `signoff` gives the wires of a cell holding npn13G2 no resistance, even with `parasitics = "rc"` (`mirror_s` extracts with no resistor). At the pi network's few-ohm middle node and in Q1's emitter, picohenries and tenths of an ohm move S11, NF and Q1's current. The project's own model, `models/routes.tcl`, gives the series L and R of every RF route and strap from its geometry, and the sizing procedure and the test schematic place them in the netlist where extraction leaves them out. `signoff/pending` keeps the missing wire resistance as a `tool:` row (`part:npn_wire_resistance`) while this calculation stands in.

The figures of every route and strap of the floorplan are in the route table, [route_table.md](route_table.md), which `make routes` writes from `design/floorplan.tcl` and `design/sizing.tcl` (and `make procedure` writes again at its end). `make test` fails when the committed table differs from what the generator writes (test `routes-27`).

## What the model computes

- A straight bar on one of Metal1 to Metal5, TopMetal1 or TopMetal2, with the thickness and sheet resistance of the kit's parasitic data (`libs.tech/parasitics/itf/sg13g2_typ.itf`): its partial self-inductance by Grover's formula, 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H with l in m.
- The mutual inductance of parallel filaments at any axial offset, 1e-7 (G(o + l2) - G(o + l2 - l1) - G(o) + G(o - l1)) with G(z) = z asinh(z / d) - sqrt(z^2 + d^2), and of filaments at an angle in one plane by Neumann's integral, its inner integral in closed form and its outer one by a 24-point Gauss-Legendre rule on eight spans.
- A route with its return path: the return runs parallel on the same metal at a given edge space, and the route's inductance is the loop's, L_route + L_return - 2 M. M is taken at the geometric mean distance of the two strips (closed form for thin strips), not at their centre distance; for 10 um strips 5 um apart that is 14.40 um against 15 um.
- Series resistance: squares times the sheet resistance at DC, and at 5 GHz times the skin factor of a slab carrying current on both faces, x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) with x = t / 2 delta. TopMetal2 (3 um) has a skin depth of 1.293 um at 5 GHz and a factor of 1.150; Metal2 (0.49 um, depth 1.478 um) keeps its DC figure.
- Vias: each array in a path adds the cut's resistance over the cut count (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut, from the ITF) and its rise between the two metals as a vertical bar of the landing's section. A count over what the landing holds at the kit's cut space and enclosure (V1.b1 to V4.b1 with V1.c1, TV1.b and TV1.d, TV2.b to TV2.d) is refused.
- A strap that collects current uniformly along its length, fed from one end, from its centre or from both ends: its effective L is the magnetic energy of that current profile, sum over pieces of I_i I_j M_ij with 40 pieces, and its effective R the dissipation of the profile (exact for the linear profile). Rows of straps at a pitch may be joined at their centres by a spine across them, fed at its own centre (an odd row count); every row carries an equal share and the rows' mutual terms are in the sum. Each row's tap vias carry its share and the feed vias the whole current.
- A route's capacitance to the substrate: the line-capacitance fit of Sakurai and Tamaru over the oxide under its metal, as the spiral model takes its turns, split between the route's two ends, each half in series with the spiral model's silicon network (a disc of that half's area on the stack of 3.75 um of epitaxy at 5 S/m over 280 um of bulk at 2 S/m, Tiles datasheet, section Spiral, Pi model). A return lead ends at an AC ground, so only the route's own line is counted. A 147 um by 18 um lead on TopMetal2 has 20.94 fF. A strap lies inside `lna_core`, whose extraction gives its capacitance, so the model adds none.
- Every series R element carries the metal's temperature coefficient, tc1 = 3.53e-3 (design review row 18).

Accepted ranges, each refused just past its edge (tests `routes-16` to `routes-18`): width from the kit's least (M1.a, Mn.a, TM1.a, TM2.a) to 30 um, over which a line needs slits (Slt.c) that the solid bar does not model; length from the width to 2000 um; a return path at no less than the kit's space for the two lines (M1.b, Mn.b, TM1.b, TM2.b, and the wide-line spaces M1.e, M1.f, Mn.e, Mn.f and TM2.bR); up to 19 rows.

Left out, and not modelled anywhere: the proximity effect between a lead and its return (current crowding to the facing edges); the capacitance of the bank-to-base route to the core's metal under it, which the model takes as silicon; the coupling of one route to another and to the spirals; the inductance of a bend beyond its two straight parts; the straps of Q2 and of the collector node; at schematic level, the straps' capacitance.

## Route descriptions

A layout procedure will write one line for each RF route it draws, and `models::routes::read` reads a file of them (`models::routes::parse` a text). `models::routes::elements` turns the list into a series L element and a series R element for each, between the route's two nodes through a node of its own, and for a route also the oxide capacitance and silicon network at each end.

```
route NAME from NODE to NODE layer LAYER length L width W ?vias {VIA CUTS ...}? ?return {spacing S ?width W? ?layer LAYER?}?
strap NAME from NODE to NODE layer LAYER length L width W feed end|centre|both ?vias {...}? ?rows R pitch P spine {layer LAYER width W} tap_vias {...}?
```

A line of another kind, a key that is unknown, missing or given twice, a key without a value, an unbalanced brace, a name given twice, a route from a node to itself, an empty file or a missing file fails, and so do a layer that is not a metal of the stack and a figure that is not a number (test `routes-20`).

## Floorplan

`design/floorplan.tcl` is the floorplan that the procedure sizes against. It gives the outline of `lna_core` (260 um by 240 um), each spiral's pins and the side it grows to, each lead's path from its point in the core to the pins, and Q1's rows. The leads are pairs on TopMetal2 as wide as their spiral's turns, at least 10 um, with the return lead at the least space the kit's rules allow (5 um under TM2.bR for lines over 5 um wide that run over 50 um). The two-turn PCell has its pins on TopMetal1, so those leads climb through as many TopVia2 cuts as the pin's square holds, at each of the two pins.

Q1's 50 units and QR's 10 units are five rows of 12 sites at the mirror tile's 6.3 um pitch (75.6 um), at 12 um apart. Each row has a Metal2 emitter strap 5 um wide and a Metal3 base strap 3 um wide; a TopMetal1 spine across the row centres feeds each (20 um and 10 um wide), and TopVia2 takes the spine's centre to TopMetal2. In one row the 60 units would span 378 um, and a centre-fed 5 um Metal2 strap of that length has 0.554 ohm (design review row R2). The pi network's middle node is J, where the bank's output and L_c's lead meet; the bank-to-base route (50 um, 20 um wide on TopMetal2) joins J to the centre of Q1's base spine. That route is drawn in `lna` above the core, so `lna_core` has J and Q1's base as two ports, BANK and BASE.

The plan places the spirals "at least one spiral width apart from each other and from the active core". The floorplan reads this as a clearance of 20 um between marker boxes (the widest turn the spiral tile draws), on top of the 30 um that each inductor marker keeps clear of its outer turn, and `floorplan::check` holds every marker box to it (test `routes-24`). The leads are not checked against the other spirals' markers. The lengths are the plan's until `lna_core` is laid out; the layout is to be checked against this table, and the procedure rerun where it changes them.

## Checks of the model

Each check is a test of `make test`; the figures are those the tests hold.

| check | model | hand or second calculation | test |
|---|---|---|---|
| straight bar, 150 um by 10 um on TopMetal2 | 109.75 pH | 109.75 pH by Grover's formula by hand (the plan's "about 0.11 nH") | `routes-1` |
| the filament formula at the section's mean distance against the bar formula, at three sizes | within 0.2 % | | `routes-2` |
| the same bar with its return lead 5 um away | 91.67 pH loop, M 63.91 pH, 0.3797 ohm | 91.67 pH, 63.91 pH and 2 x 0.1898 ohm by hand | `routes-4` |
| skin depth and R at 5 GHz, 150 um by 10 um on TopMetal2 | 1.293 um, 0.1899 ohm (0.1650 ohm at DC) | 1.293 um, factor 1.1504, 0.18982 ohm by hand | `routes-5` |
| strap 110 um by 5 um on Metal2 fed from one end | 28.39 pH, 0.6453 ohm | one third of the bar, 30.81 pH and 0.6453 ohm, by hand (L within 10 %); an independent double sum of 300 pieces (within 3 %) | `routes-6` |
| the same strap fed from its centre | 4.29 pH, 0.1613 ohm | 4.83 pH by hand with the two halves' mutual term (within 15 %); one twelfth of the bar's R, 0.1613 ohm | `routes-7` |
| the same strap fed from both ends | 5.29 pH, 0.1613 ohm | more than from the centre; the double sum (within 3 %) | `routes-8` |
| five rows with a spine, taps and feed vias, at DC | 0.05418 ohm | 0.05418 ohm by hand | `routes-9` |
| one-turn octagon of eight bars with its leads, inductor2 at the PCell's defaults (w 2 um, s 2.1 um, d 15.48 um) | 39.37 pH, 0.6260 ohm at DC | the PCell's lEstim 33.303 pH (ratio 1.182) and rEstim 577.7 mohm (ratio 1.084), within 30 %, and a figure half or twice as large falls outside | `routes-11` |
| the same octagon closed, without leads | 25.93 pH | the spiral model's coil, 25.37 pH (within 5 %) | `routes-12` |
| a route's oxide capacitance, 147 um by 18 um on TopMetal2 | 20.94 fF | 20.94 fF by the line-capacitance fit by hand | `routes-29` |
| the elements of a route in ngspice | series Z at 5 GHz | the model's R and omega L, within 0.1 % | `routes-21` |

The hand figures for the straps assume uniform pickup. One third and one twelfth of the bar's inductance (30.8 pH and 7.7 pH, the figures of design review row 19 and of the plan) take the inductance per length as constant. The energy sum gives less from one end (28.39 pH), because a bar's partial inductance grows faster than its length, and much less from the centre (4.29 pH), because the two halves carry current away from the feed in opposite senses and their mutual term subtracts. By hand, each 55 um half fed from its end has a third of 38.72 pH at half the current, 6.45 pH for the two, and the mutual term -2 x 1e-7 x 55e-6 x 0.5907 / 4 = -1.62 pH takes it to 4.83 pH; the one-third rule over-states each half as it did the whole bar. The plan's 6 pH from the centre is therefore about 1.7 pH too high (design review row R1).

The PCell's lEstim and rEstim are fixed defaults, so they check the loop only at that one geometry. The one-turn loop's figures include the PCell's 30 um leads at 4.1 um.

## Where the figures are used

- `make procedure` (design/procedure.tcl) takes every route group of the floorplan from the route model: the bank-to-base route, the base strap and the emitter strap from step 2 on (Q1 as drawn), each spiral's lead from the step that adds the spiral. Steps 3 and 4 print the coil's inductance and the figure with its lead, and the summary lists every route and the floorplan's least gap.
- `xschem/lna_schematic.tcl` writes the same L and R elements into `xschem/lna_test.sch`, at `lna_core`'s ports, so the checks of `design/verify.tcl` run on them.
- The bias bench (issue 11, not built) is to return Q1's emitter through the emitter strap, L_e's lead and L_e as metal resistors with the same temperature coefficient, from the route groups `strap_e` and `lead_le` at DC, and to size QR's emitter copy against them.
