# Tiles datasheet

Every tile is drawn by a Tcl procedure in `tiles/` and signed off by `signoff run signoff/tiles.toml`. npn13G2 devices are SG13_dev PCells (le 0.9 um, we 0.07 um) placed by a KLayout script that `tiles::pcell::build` writes. Magic paints the rest with the PDK's tech file. Unless a paragraph names another run, the figures below come from the `make test` run of the commit that last changed them, read from its printed lines, from `build/signoff/tiles/spec/values.csv` and from the GDS that the same run wrote.

Every klayout run gets a temporary folder of its own under `build/pcell/tmp`, because the PDK's PCell library writes its preprocessed modules to the temporary folder under fixed names and deletes them after loading. Two runs sharing that folder delete each other's files, which made parallel builds fail.

## Guard ring

The ring is a closed strip of p+ substrate diffusion (psd) with Metal1 over its whole width and contacts along its whole length, so no part of the tie lies more than one contact pitch from a contact (the PDK's LU.d1 allows 6 um). Contacts are inset 0.12 um from the diffusion edge on every side. `tiles::ring::shapes` draws a ring around any opening, and the mirror uses it too.

The ring cells enclose one npn13G2 because a cell with no device cannot be compared in LVS. The npn13G2 PCell grows towards +x from its origin (Nx 1 spans -3.35 um to 3.35 um, Nx 10 spans -3.35 um to 20.00 um, always -3.33 um to 3.78 um in y), so the square opening is centred on the device outline and not on the PCell origin. The least span is the outline's larger side plus 1 um on each side. The greatest is 40 um, because every point of the opening then lies within 20 um of the ring, which is the only contacted tie of the cell (LU.b). The collector's N+ of the device lies 0.755 um off the opening's centre, so a span over 41.5 um failed `check/latchup_tie` (29.2 um at the former 60 um of `ring_l`). The build refuses a PCell whose outline differs from the one the plan assumed.

| parameter | range |
|---|---|
| inner span | longer side of the device outline plus 2 um, up to 40 um |
| ring width | 0.5 um to 10 um |
| enclosed npn13G2 Nx | 1 to 10 |

| cell | Nx | inner span | ring width | cell size |
|---|---|---|---|---|
| `ring_s` | 1 | 20 um | 1.0 um | 22.06 um x 22.06 um |
| `ring_l` | 1 | 40 um (greatest) | 1.0 um | 42.06 um x 42.06 um |
| `ring_nx10` | 10 | 25.35 um (least) | 1.0 um | 27.41 um x 27.41 um |
| `ring_min` | 1 | 9.11 um (least) | 0.5 um (least) | 10.17 um x 10.17 um |
| `ring_max` | 10 | 40 um (greatest) | 10 um (greatest) | 60.06 um x 60.06 um |

`ring_min` and `ring_max` are signed off to hold the extremes of the procedure's ranges.

| port | layer | net |
|---|---|---|
| C, B, E | Metal1, Metal1, Metal2 | terminals of the enclosed npn13G2 |
| SUB | Metal1 | guard ring and substrate |

## HBT mirror

The mirror is a row of npn13G2 units given by an order string of reference (A), output (B) and dummy (D) units. The string must begin and end with a dummy, and the reference and output centroids must agree within one 5 nm grid step, so only common-centroid orders are drawn. The units sit at a pitch of 6.3 um (plus 1.85 um per extra emitter), where the PCells' own substrate rings overlap.

The reference current enters each A collector from the IN bus, which runs on Metal2 above the row, through a Metal2 drop and a Via1 array onto a Metal1 strap above the collector pin. The straps, buses and via arrays are sized from the tile's rated current (see Current rating below). Each A unit is diode-connected by a Metal1 link beside it, and every base joins a Metal1 base bus below the row. The link and the base bus therefore carry base current only, so the B bases sit at the A bases' potential. The output collectors join the OUT bus on Metal1 between the row and the IN bus. The emitters share a Metal2 strap from the emitter pins down to 0.5 um inside the row's outline, and a Metal3 plate over the whole row, stitched to the strap by Via2, carries the emitter current in parallel. The dummies have collector, base and emitter shorted to that strap. The row sits inside a 1 um guard ring 1 um clear of the buses.

The IN, OUT and E labels sit at the common centroid, and the wiring figures below assume that IN and E are fed there. A feed at one end of the emitter strap moves the ratio by the amount given in the last paragraph of the wiring section.

With `-split 1` the output group gets its own base and emitter ports, as the bias network's mirror needs: QR's base is fed apart from Q1's, and QR's emitter returns through its own copy resistor while Q1's goes to L_e. The reference bases join a Metal2 bus BR below the row, the output bases a Metal1 bus BO between it and the row, and no diode link is drawn, so the level above makes the diode connection. The output emitters share a Metal3 plate EO, cut into three bands with a hole 0.6 um around each reference unit. Each reference emitter rises through Via2 to a Metal3 island in its hole and through Via3 to a Metal4 strap ER. The dummies are tied to the guard ring on Metal1. `tiles::mirror::interleave` writes the order of such a mirror: the reference units spread through the output units and mirrored about the row's centre, with a dummy at each end; it refuses counts that do not spread evenly. The bias schematic takes its order from the same procedure.

| cell | order | Nx | ratio | cell size |
|---|---|---|---|---|
| `mirror_s` | DABBAD | 1 | 1:1 | 42.26 um x 16.57 um |
| `mirror_l` | DBBABBBBABBD | 1 | 1:4 | 80.06 um x 16.57 um |
| `mirror_nx5` | DABBAD | 5 | 1:1 | 86.66 um x 16.57 um |
| `mirror_nx10` | DABBAD | 10 (greatest) | 1:1 | 142.16 um x 16.78 um |
| `mirror_q1` | `interleave 10 50` (DBBBABBBBBA...ABBBD), split ports | 1 | 10:50 | 395.06 um x 20.68 um |
| `mirror_rmax` | DABBAD, rated 1.81 mA per emitter (greatest at Nx 1) | 1 | 1:1 | 42.26 um x 17.72 um |
| `mirror_split_rmax` | DABBAD, split ports, rated 1.81 mA per emitter | 1 | 1:1 | 42.26 um x 20.10 um |

`mirror_q1` is Q1 and QR of the bias network at the counts that its schematic chose: ten reference and fifty output units of Nx 1, one instance each, so that the sigma of Q1's current from the kit's mismatch model is about 10 % times sqrt(1/10 + 1/50), or 3.5 %. The cell sizes are the bounding boxes of the GDS that `make views` wrote in the commit that added `mirror_q1`.

| port | layer | net |
|---|---|---|
| IN | Metal2 | reference collectors, and through the diode links every base |
| OUT | Metal1 | output collectors |
| E | Metal2 and Metal3 | emitters and dummies |
| SUB | Metal1 | guard ring and substrate |

With split ports (`mirror_q1`):

| port | layer | net |
|---|---|---|
| IN | Metal2 | reference collectors |
| OUT | Metal1 | output collectors |
| BR | Metal2 | reference bases |
| BO | Metal1 | output bases |
| ER | Metal4 | reference emitters |
| EO | Metal3 | output emitters |
| SUB | Metal1 | guard ring, substrate and dummies |

### Current rating

`signoff` checks no current density, so each npn13G2 tile (mirror and pair) takes a rated collector current per emitter (`-rating`, in mA, from 0.001 to 2, default 0.1). The default covers Q1, whose fifty units carry 71.1 uA each at the procedure's 3.554 mA. The tile sizes every collector strap, bus and via array from Nx times that current, with the base current at beta 100, under the kit's least (320). Then it solves the same resistor network that gives the wiring error, with every unit at its rated current and every port at 0 V, and takes each element's current against the kit's limit for its layer. It refuses a rating that puts any element over its limit, and one that needs a collector strap wider than the PCell's collector pin. Widths are rounded up to the next 0.01 um strictly above what the current needs, so no element sits exactly at its limit. The collector strap carries its unit's current and the pin's own Metal1 carries the current of the emitters beside the strap, and the strap is made wide enough for both.

The limits are the kit's DCCURRENTDENSITY AVERAGE figures from its tech LEF (`sg13g2_tech.lef` of the standard-cell library): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um and TopMetal2 16 mA/um of width, and 0.4 mA for Via1 to Via4, 1.4 mA for TopVia1 and 10 mA for TopVia2. The LEF form gives a cut layer's figure per um2 of cut, but the project reads the via figures per cut. Read per um2, a 0.19 um Via1 cut would carry 14 uA, a sixth of what the 1 mA/um Metal1 over it may carry across the same width, while read per cut the three via sizes all come to 8 to 12 mA/um2. `tiles::network::current_limits` reads the file and fails on an unparsed density line, a layer given twice, a missing layer or a missing file. Neither the LEF nor any other text file of the kit on this machine gives the temperature at which these figures hold. The kit's process specification is a PDF, whose text could not be read here (no PDF text tool is installed and its text is set in encoded glyphs), so that temperature is not known to the project.

The worst element of each cell at its rated current, printed by `benches/mirror_wiring.tcl` (mirror cells) and `benches/pair_hand.tcl` (pair cells) in `make test`:

| cell | rating per emitter | current per unit | worst element | density | share of the limit |
|---|---|---|---|---|---|
| `mirror_s` | 0.1 mA | 0.1 mA | reference collector strap, Metal1 0.6 um | 0.170 mA/um | 17.0 % |
| `mirror_l` | 0.1 mA | 0.1 mA | OUT bus, Metal1 0.8 um | 0.500 mA/um | 50.0 % |
| `mirror_nx5` | 0.1 mA | 0.5 mA | reference collector strap, Metal1 0.6 um | 0.850 mA/um | 85.0 % |
| `mirror_nx10` | 0.1 mA | 1.0 mA | OUT bus, Metal1 | 0.990 mA/um | 99.0 % |
| `mirror_q1` | 0.1 mA | 0.1 mA | OUT bus next to the port, Metal1 | 0.996 mA/um | 99.6 % |
| `pair_s` | 0.1 mA | 0.1 mA | side B collector strap, Metal1 | 0.167 mA/um | 16.7 % |
| `pair_l` | 0.1 mA | 0.4 mA | side A collector strap to the C1 bus, Metal1 | 0.667 mA/um | 66.7 % |
| `pair_nx10` | 0.1 mA | 1.0 mA | collector pin's Metal1 beside the strap | 0.999 mA/um | 99.9 % |
| `pair_long` | 0.1 mA | 0.1 mA | C1 bus, Metal1 | 0.250 mA/um | 25.0 % |
| `mirror_rmax` | 1.81 mA | 1.81 mA | reference collector strap, Metal1 | 0.998 mA/um | 99.8 % |
| `mirror_split_rmax` | 1.81 mA | 1.81 mA | reference collector strap, Metal1 | 0.995 mA/um | 99.5 % |
| `pair_rmax` | 1.81 mA | 1.81 mA | side B collector strap, Metal1 | 0.995 mA/um | 99.5 % |

`mirror_rmax`, `mirror_split_rmax` and `pair_rmax` hold the greatest rating that an Nx 1 unit takes and are signed off in DRC and LVS with the other cells; they have no bench. At Nx 10 the fixed 3.6 um Metal2 emitter strap refuses 1.81 mA per emitter (237 % of its limit, test `current-13`), so the greatest rating there is lower and is found by the same refusal; no cell holds it.

At Q1's 71.1 uA per emitter `mirror_q1` runs at 71 % of the limit in its worst element. Before the rating, `pair_nx10` put 1.67 mA/um in a collector strap, 1.25 mA/um in the C1 bus and 0.5 mA through each Via1 cut at the same 0.1 mA per emitter (design review row T12); `mirror_nx10` and `pair_nx10` are now drawn with wider straps, buses and via arrays, 0.21 um taller than before.

Where the current sets a width, the element runs near its limit by design, since the width is the least 0.01 um step above what the current needs; where a floor width (0.6 um straps, 0.8 um buses) is wider, it runs below. The hand check is test `current-7`: in `mirror_s` the worst element is a reference collector strap of Metal1 0.6 um wide, which carries its unit's 0.1 mA and half of the four units' base currents at beta 100, (0.1 + 0.002) / 0.6 = 0.170 mA/um, and the network gives the same within 2 %. Tests `current-5` and `current-6` hold densities of two unequal paths in both orders and a density just past the limit (1.01 mA/um, refused) and just inside it (0.99 mA/um). Test `current-8` refuses 1.82 mA per emitter at Nx 1, whose 1.85 um collector pin takes a strap for 1.81 mA and its share of base current but no more.

### Current ratio

The `mirror` bench forces 0.1 mA per emitter of the reference units into IN, holds OUT at 1.0 V and prints the output current against the unit ratio times the reference current. It runs on the extracted netlists at the three corners. `mirror_nx5`, `mirror_nx10` and `mirror_q1` have no row, and their figures are given for the datasheet; `mirror_q1` is held by the bias network's `ic_error` row once the bias layout places it. The bench ties BR and BO to IN and ER and EO to ground, so `mirror_q1` is measured as a plain 1:5 mirror at Q1's current. Its figures at the three corners are from the `signoff sim signoff/tiles.toml mirror --samples 40` run of `make test` in the commit that added it, which prints the corners without mismatch first. In `mirror_q1` each reference unit supplies the base current of six units, so the base term (about -0.75 % at tt) nearly cancels the self-heating term; at slow_hot, where beta is least, the base term wins. `make test` prints them at tt through the hand check, and their slow_hot and fast_cold figures come from `signoff sim signoff/tiles.toml mirror --corner slow_hot` and `--corner fast_cold` on the same build.

| cell | row | limit | current per unit | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| `mirror_s` | `mirror_s_ratio` | within 2 % | 0.1 mA | +0.630 % | +0.278 % | +0.791 % |
| `mirror_l` | `mirror_l_ratio` | within 3 % | 0.1 mA | +0.250 % | -0.665 % | +0.626 % |
| `mirror_nx5` | none | | 0.5 mA | +0.776 % | +0.424 % | +0.944 % |
| `mirror_nx10` | none | | 1.0 mA | +0.848 % | +0.495 % | +1.019 % |
| `mirror_q1` | none | | 71.1 uA | -0.035 % | -1.126 % | +0.400 % |

The output units sit 0.21 V higher in Vce than the diode-connected reference. The PDK's npn13G2 model has self-heating switched on (selft 1), so the higher Vce raises an output unit's dissipation and temperature, and its collector current rises at the same Vbe. This electrothermal term sets most of the error. The true Early voltage is large, so the Early term proper is under 0.1 %. The base currents that the reference supplies to every unit pull the other way. In the 1:4 mirror five base currents load each reference unit, so the base term wins at slow_hot, where beta is least. Because the heating follows the dissipation, the output term grows with the current per unit.

`benches/mirror_hand.tcl` checks every mirror cell at tt against a hand calculation. For each emitter count in use it simulates a single unit at 0.1 mA per emitter twice, with the model's self-heating on and with it off (selft 0). The hand figure is (1 + (Vout - Vbe) / VA) / (1 + (Na + Nb) / (Na beta)) - 1 with the apparent Early voltage. Its output term is split into the true Early term, taken from the Early voltage without self-heating, and the self-heating term, which is the rest. Both output terms are divided by the reference factor 1 + (Na + Nb) / (Na beta), so the base current, Early and self-heating terms add up to the hand figure. The check fails where hand and bench differ by more than 0.1 percentage points in any cell.

| unit | beta | Vbe | apparent Early voltage | Early voltage without self-heating | temperature rise at Vce = Vbe and at 1.0 V |
|---|---|---|---|---|---|
| Nx 1 at 0.1 mA | 800.2 | 0.7902 V | 23.77 V | 264.5 V | 0.897 K and 1.145 K |
| Nx 5 at 0.5 mA | 799.3 | 0.7900 V | 20.38 V | 264.6 V | 1.054 K and 1.347 K |
| Nx 10 at 1.0 mA | 798.8 | 0.7900 V | 19.05 V | 264.7 V | 1.129 K and 1.445 K |

| cell | Na | Nb | base current | Early | self-heating | hand | bench |
|---|---|---|---|---|---|---|---|
| `mirror_s` | 2 | 2 | -0.249 % | +0.079 % | +0.801 % | +0.631 % | +0.630 % |
| `mirror_l` | 2 | 8 | -0.621 % | +0.079 % | +0.798 % | +0.256 % | +0.250 % |
| `mirror_nx5` | 2 | 2 | -0.250 % | +0.079 % | +0.949 % | +0.778 % | +0.776 % |
| `mirror_nx10` | 2 | 2 | -0.250 % | +0.079 % | +1.021 % | +0.850 % | +0.848 % |

These terms and the unit figures above were printed by the hand check in the `make test` run of the commit that added them. The self-heating term grows with the unit's size because the model's thermal resistance falls only as Nx^-0.9 while the dissipation grows as Nx, so a wider unit runs warmer.

### Wiring resistance

`signoff` gives the wires of npn13G2 cells no resistance, so the bench figures leave the wiring out. `tiles::mirror::wiring` therefore returns, beside the shapes that it paints, a resistor description of the same wires (layer, length and width of each wire, and the cut count of each via), and the build writes it to `build/pcell/CELL.wiring`. `benches/mirror_wiring.tcl` splits the network into one net per port (E, IN and OUT; with split ports also BR, BO, ER and EO), solves each from its port, and uses the sheet resistance of each metal and the resistance per via cut from the PDK's typical ITF file (Metal1 0.110 ohm/sq, Metal2 to Metal4 0.088 ohm/sq, 9 ohm per Via1 to Via3 cut). A piece of wiring that reaches no port, or two ports joined by the wiring, fails the calculation. Each unit's current is then set to exp(Vbe / VT) about its nominal value, with the reference units holding the forced current, and the solution is repeated until no unit current moves by more than one part in 10^9. The calculation fails where that takes more than 20 passes. The Via2 array that stitches strap and plate is counted, shared along the row among the emitter taps and the port, with 9 ohm per Via2 cut from the same file. The wiring inside the PCell is not, since it is the same in every unit. Each port is its own net, solved with its port at 0 V. The figures are at 27 C with beta 800 and at the bench's 0.1 mA per emitter, with every port fed at the centroid; they were printed by `benches/mirror_wiring.tcl` in the `make test` run of the commit that added the current rating.

| cell | emitter strap and plate | collector feed and base bus | total | bench at tt | bench and wiring |
|---|---|---|---|---|---|
| `mirror_s` | +0.030 % | -0.001 % | +0.029 % | +0.630 % | +0.659 % |
| `mirror_l` | +0.036 % | -0.003 % | +0.033 % | +0.250 % | +0.283 % |
| `mirror_nx5` | +0.251 % | -0.008 % | +0.243 % | +0.776 % | +1.019 % |
| `mirror_nx10` | +0.810 % | -0.022 % | +0.788 % | +0.848 % | +1.636 % |
| `mirror_q1` | -7.194 % | -0.087 % | -7.252 % | -0.035 % | -7.287 % |

The figures grew by about a tenth over those without the Via2 array (`mirror_s` +0.021 % before).

`mirror_q1` reads -7.25 % with its split ports each at 0 V. Its row is 395 um long, and the fifty output emitters return 3.5 mA through the EO plate to one port at the centre, so the output units far from the centre sit higher than the reference units, whose Metal4 strap carries a fifth of that current. In the bias network ER and EO do not meet at one node: QR returns through its copy resistor and Q1 through its strap, lead and L_e, and the copy is sized for the strap that the floorplan draws, five rows of twelve with a spine (`doc/routes.md`). A single row of 62 units does not match that floorplan, so the bias layout must draw Q1 in rows or size the copy for this row; this stays on `signoff/pending` under `part:bias`, the bias layout's row (a new key cannot be added, since `signoff run` holds the pending list to the locked one).

The emitter term is positive because the A units of DABBAD lie further from the centroid than the B units, so their emitters sit higher on the strap. It grows with the current per unit and with the pitch, which is why it matters only for the wide units. The base term is the drop of base current alone and stays under 0.03 %.

The calculation is checked against hand sums of the strap drops for `mirror_s` (tests `wiring-3`, `wiring-3b` and `wiring-7`). With Via2 of next to no resistance, strap and plate together give 0.0091 ohm per um of row. Fed at the centroid, the B units sit 5.72 uV and the A units 11.43 uV above E, which gives +0.0221 %. Fed 2.85 um inside the row's left end, the four active units sit 33.2, 50.4, 61.8 and 67.5 uV above E, which gives -0.0221 %. With Via2 cut, the Metal2 strap alone gives 0.0244 ohm per um and +0.0596 %. The calculation agrees with each within 2 %, and with the kit's Via2 it lies between the two (+0.030 %).

### Mismatch

The rows hold the systematic ratio only. `make test` also runs `signoff sim signoff/tiles.toml mirror --samples 40`, which applies the PDK's mismatch models with fixed seeds at tt, and its printed spread of each ratio figure is given here.

| cell | ratio sigma | least | greatest |
|---|---|---|---|
| `mirror_s` | 8.46 % | -10.7 % | +26.4 % |
| `mirror_l` | 7.07 % | -15.7 % | +13.7 % |
| `mirror_nx5` | 10.4 % | -22.0 % | +35.9 % |
| `mirror_nx10` | 12.0 % | -15.6 % | +32.1 % |
| `mirror_q1` | 3.77 % | -6.64 % | +9.28 % |

The PDK's npn13G2 mismatch model draws one area factor per instance, with a sigma of 10 % whatever the emitter count (`agauss(1, 0.1, 1)` in the model library), so in simulation the ratio sigma falls only with the number of instances on each side, roughly as 10 % times sqrt(1/Na + 1/Nb), and not with emitter area. The wide units read no better than the narrow ones for that reason. A mirror that must meet a mismatch budget in simulation is therefore sized by its instance count. `mirror_q1`, with ten and fifty instances, reads 3.77 % against 10 % times sqrt(1/10 + 1/50) = 3.46 % (the figures of the `make test` run of the commit that added it).

### Planted faults

Two faults are planted by `signoff run signoff/tiles.toml`, and the hand check must report `mirror_l` in disagreement under each. One flips the sign of `ratio_error_l`. The other feeds `mirror_l` 0.2 mA per reference unit and doubles the normalisation with it. The `mirror_l_ratio` row passes at every corner under both, which is why the hand check has to catch them.

## Differential pair

The pair is a row of npn13G2 units given by an order string of side A, side B and dummy (D) units, drawn at the mirror's pitch. The string must begin and end with a dummy, the two sides must hold the same number of units, and their centroids must agree within one 5 nm grid step. The signed-off cells use ABBA between the dummies.

The emitters of both sides share the mirror's Metal2 strap and Metal3 plate, which form the tail node E. Side A's collectors and bases reach Metal1 buses above and below the row. Side B's buses run on Metal2 outside them. Each side B strap leaves its pin on Metal1 and drops to Metal2 through a Via1 array (two cuts at the default rating and Nx 1, more where the rated current needs them) before it crosses a side A bus, above the row beside the collector pin and below the row in a 1.3 um gap left for it. The dummies have collector, base and emitter shorted to E. The row sits inside a 1 um guard ring 1 um clear of the outer buses, and every label sits at the common centroid.

| cell | order | Nx | emitters per side | cell size |
|---|---|---|---|---|
| `pair_s` | DABBAD | 1 | 2 | 42.26 um x 19.57 um |
| `pair_l` | DABBAD | 4 | 8 | 75.56 um x 19.57 um |
| `pair_nx10` | DABBAD | 10 (greatest) | 20 | 142.16 um x 19.57 um |
| `pair_long` | DABBAABBAD | 1 | 4 | 67.46 um x 19.57 um |
| `pair_rmax` | DABBAD, rated 1.81 mA per emitter (greatest at Nx 1) | 1 | 2 | 42.26 um x 20.70 um |

`pair_nx10` holds the procedure's widest unit and `pair_long` an interleaved order, where side B's Metal2 straps cross side A's buses between side A units. Neither is simulated.

| port | layer | net |
|---|---|---|
| C1, B1 | Metal1 | side A collectors and bases |
| C2, B2 | Metal2 | side B collectors and bases |
| E | Metal2 and Metal3 | emitters and dummies |
| SUB | Metal1 | guard ring and substrate |

### Offset

The `pair` bench holds both collectors at the supply and both bases at 0.9 V, and draws 0.1 mA per emitter from E with a current source (0.4 mA for `pair_s`, 1.6 mA for `pair_l`). It prints each collector current and the split 200 (Ic1 - Ic2) / (Ic1 + Ic2) at zero input, then sweeps side A's base in 0.05 mV steps and prints as the offset the input (in mV) at which the two collector currents are equal. ngspice's `meas ... when` interpolates linearly between the two sweep points around the crossing, so the resolution of the sweep is its 50 uV step, and a figure finer than that is the interpolation's. No row is locked for the pair, so the figures are given for the datasheet only. Without mismatch the split is zero and the offset reads under 1 uV at all three corners (`signoff sim signoff/tiles.toml pair`), which says only that the crossing lies within the step around zero.

`make test` runs `signoff sim signoff/tiles.toml pair --samples 30` on the extracted netlists, which applies the PDK's mismatch models with fixed seeds at tt.

| cell | offset sigma | least | greatest | split sigma |
|---|---|---|---|---|
| `pair_s` | 2.48 mV | -2.61 mV | +6.61 mV | 8.53 % |
| `pair_l` | 3.21 mV | -6.11 mV | +6.12 mV | 11.2 % |

Both cells have two instances per side, and the PDK draws one area factor per instance with a sigma of 10 % whatever the emitter count, so both should show the same sigma, about 0.1 times the 29.2 mV factor below, or 2.9 mV. The two readings differ by the spread that 30 samples allow, and the larger unit reads no better for the reason given under the mirror's mismatch. A pair that must meet an offset budget in simulation is sized by its instance count.

`benches/pair_hand.tcl` compares every sample's offset with a hand value from the same sample's split at zero input. A difference in area moves the split at zero input by the area ratio, and balancing it takes nf VT plus the ohmic drop Ic re of a unit times the same logarithm, so the hand offset is -(nf VT + Ic re) ln(Ic1 / Ic2). With the model's nf of 1.018 and re of 7.13 ohm x 4 / Nx at 0.1 mA per emitter, the factor is 29.2 mV for both sizes. The check fails where a sample differs from its hand value by more than 5 % plus 0.02 mV. In the `make test` run the largest difference was in sample 15 of `pair_l`, with a hand value of +6.236 mV and a bench offset of +6.121 mV.

The emitter strap adds a systematic offset that extraction leaves out, because the A units of ABBA lie further from the tail than the B units. `tiles::pair::wiring` describes the strap, plate and Via2 array as resistors in the mirror's form, and the hand check solves them with every unit at 0.1 mA per emitter and the tail at the centroid. `benches/pair_hand.tcl` printed in the `make test` run of the commit that added the current rating:

| cell | strap offset |
|---|---|
| `pair_s` | +7.77 uV |
| `pair_l` | +46.07 uV |
| `pair_nx10` | +208.39 uV |
| `pair_long` | -8.18 uV |
| `pair_rmax` | +7.77 uV |

`pair_long` (DABBAABBAD) comes out slightly negative. All four are small against the mismatch below, and against a 50 uV step of the sweep only `pair_nx10` is larger. Before Via2 was counted `pair_s` read +5.71 uV.

Test `pair-8` compares the `pair_s` figure with Via2 of next to no resistance with a hand sum (6.3 um of strap and plate at 0.0091 ohm per um carrying 0.1 mA, 5.71 uV), and test `pair-8b` with the strap alone (15.4 uV); the kit's Via2 lies between.

The two sides do not see the same parasitics. Side A's collector and base run on Metal1 next to the row, and side B's on Metal2 outside them, so side A's buses lie nearer the ring and the substrate. In `pair_s`, `signoff extract signoff/tiles.toml pair_s` gave B1 and C1 to SUB 2.79 fF and 2.98 fF, against 1.54 fF and 1.63 fF for B2 and C2. Each side B strap also drops to Metal2 through its Via1 array, 4.5 ohm for the two cuts of a strap at 0.1 mA per emitter, a resistance that side A has not. These matter for a pair driven at RF or switched fast, and not for its DC offset.

## rppd array

The rppd array is a row of straight rppd segments (b 0), each placed as its own SG13_dev PCell at a pitch of w plus the spacing, with one dummy segment at each end. The active segments are joined in series by Metal1 straps across their contact heads at alternate ends, the first pair at the upper heads, so the chain runs as a serpentine from A on the lower head of the first active segment to B on the free head of the last one (the lower head for an even count, the upper head for an odd count). Every body terminal is the substrate, which the guard ring ties to SUB. The ring is drawn by `tiles::ring::shapes` 1 um clear of the PCell outlines.

Both heads of each dummy run on Metal1 straight into the ring, so a dummy sits at SUB, the potential of its own body. It then carries no current and sees no bias, it cannot float or charge, and because both terminals are on one net LVS treats it as a shorted device in layout and schematic alike. The dummies give the outer active segments the same neighbours (poly, SalBlock and pSD edges) as the inner ones.

The PCell outline reaches 0.2 um beyond the body at each side (SalBlock and EXTBlock) and 0.61 um beyond each end (the contact head with its pSD and EXTBlock). Its Metal1 heads are 0.3 um high, from 0.13 um to 0.43 um beyond each end of the body, and 0.02 um inside its sides. The PCell draws these pin boxes without labels, which the pin list of `tiles::pcell::build` cannot name, so the tile builds the PCells without a pin list, takes the heads from the plan and refuses a PCell whose reported outline differs from the planned one. Magic reads the PCell GDS after `gds readonly true`, and the written cell keeps every layer of the PCell shape for shape, EXTBlock (111/0) included (test `rppd-19`).

| parameter | range |
|---|---|
| active segments | 1 to 32 |
| segment w | 0.5 um to 10 um, on the 5 nm grid |
| segment l | 0.5 um to 100 um, on the 5 nm grid |
| spacing, body to body | 0.82 um to 10 um, on the 5 nm grid |
| ring width | 0.5 um to 10 um |

The least w and l are the PDK's (the PCell silently widens or lengthens a smaller segment). The least spacing keeps the SalBlocks of neighbouring segments 0.42 um apart (Sal.b), and a trial layout at 0.815 um failed Sal.b in `signoff run`. The greatest values are the tile's own. Five trial layouts at the ends of these ranges had no DRC violation and matched in LVS: one segment at w 0.5 um, l 0.5 um, spacing 0.82 um and a 0.5 um ring; 32 segments at w 10 um, l 100 um, spacing 10 um and a 10 um ring; 32 segments at w 0.5 um, l 100 um, spacing 0.82 um and a 0.5 um ring; one segment at w 10 um, l 0.5 um, spacing 10 um and a 10 um ring; three segments at w 0.505 um, l 0.505 um, spacing 0.825 um and a 0.505 um ring. These were run with `signoff run --only drc,lvs` on a trial configuration under `build/`, and CI does not repeat them.

| cell | active segments | w | l | spacing | ring width | drawn nominal | cell size |
|---|---|---|---|---|---|---|---|
| `rppd_s` | 2 | 2 um | 4 um | 1 um | 1 um | 1110 ohm | 15.46 um x 9.28 um |
| `rppd_l` | 8 | 2 um | 4 um | 1 um | 1 um | 4440 ohm | 33.46 um x 9.28 um |
| `rppd_min` | 1 (least) | 0.5 um (least) | 0.5 um (least) | 0.82 um (least) | 0.5 um (least) | 400 ohm | 6.60 um x 4.78 um |
| `rppd_max` | 32 (greatest) | 10 um (greatest) | 100 um (greatest) | 10 um (greatest) | 10 um (greatest) | 83424 ohm | 692.46 um x 123.28 um |

`rppd_min` and `rppd_max` are signed off to hold the extremes of the procedure's ranges in DRC, LVS and the ring check. They have no row and are not simulated.

| port | layer | net |
|---|---|---|
| A | Metal1 | lower head of the first active segment |
| B | Metal1 | free head of the last active segment |
| SUB | Metal1 | guard ring, every body terminal and both ends of each dummy |

### Resistance

The drawn nominal of a segment is its drawn squares times 260 ohm/sq plus the PDK's end term of 35e-6/w ohm at each end (70 ohm um in all for a w in um). The `rppd` bench forces 10 uA into A with B and SUB at ground and prints each cell's resistance and its error against that nominal, which is written in the bench as a constant from the drawn geometry. It runs on the extracted netlists at the three corners.

| cell | row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| `rppd_s` | `rppd_s_res` | within 12 % | -0.369 % (1105.9 ohm) | +9.789 % (1218.7 ohm) | -9.902 % (1000.1 ohm) |
| `rppd_l` | `rppd_l_res` | within 12 % | -0.295 % (4426.9 ohm) | +9.863 % (4877.9 ohm) | -9.828 % (4003.6 ohm) |

These figures were printed by `signoff sim signoff/tiles.toml rppd --corner tt`, `--corner slow_hot` and `--corner fast_cold` on the merge that set the cells' parasitics to "rc", and the same values stand in `build/signoff/tiles/spec/values.csv` after `signoff run signoff/tiles.toml`. The margin to the limit is 2.14 points at slow_hot and 2.10 points at fast_cold.

In the PDK's model the body resistance is the sheet resistance (234, 260 and 286 ohm/sq at res_bcs, typ and wcs) times l over w plus 12 nm, because the rppd subcircuit widens w by 6 nm and its r3_cmc model card adds another 6 nm (xw). The sheet resistance carries +170 ppm/K and 0.4 ppm/K2 about 27 C. The end terms carry -950 ppm/K and do not move with the resistor corner. The body's share of a segment is 260 l / (260 l + 70) with l in um, so it depends on l alone (0.937 at 4 um). The error at a corner is therefore that share times the body factor (w / (w + 0.012 um) times the sheet and temperature terms) plus the rest times the end factor, less one. With the body alone the corners would read +11.2 % and -10.4 %, and the 12 nm widening moves every corner down by 0.6 % at w 2 um but by 2.3 % at w 0.5 um. The end terms pull both extreme corners towards the nominal, so a shorter segment narrows the spread. w 2 um and l 4 um keep fast_cold, the tighter corner, about 2 points inside its limit at a practical 555 ohm per segment.

Both cells are extracted with parasitics "rc", and two terms of opposite sign meet in the rows. `signoff` sets `postsim=1` on every extracted rppd, and the kit's model then takes rqrc / w (4.5e-6 / w ohm, 2.25 ohm at w 2 um) off the end term at each end, the share of the head that the extracted wiring is meant to replace: -9 ohm for the four ends of `rppd_s` and -36 ohm for the sixteen of `rppd_l`. The extracted Metal1 straps and head connections add +11.1 ohm (three resistors, 2.50, 2.50 and 6.10 ohm) and +47.7 ohm (nine resistors). Together they add 2.1 ohm to `rppd_s` and 11.7 ohm to `rppd_l` at tt (+0.19 and +0.26 points against the schematic). The resistors and the `postsim=1` flags were read from `build/signoff/tiles/netlists/rppd_s.spice` and `rppd_l.spice` of the `signoff run signoff/tiles.toml` in the `make test` run of the commit that added this paragraph, and the end terms from the kit's `resistors_mod.lib`.

The heads and straps are Metal1 as tall as the head rows, 0.3 um, and the current runs along them, so at the kit's 1 mA/um the tile's rated current is 0.3 mA at every size (the plan's `rating`, test `rppd-20`). The kit's tech LEF gives no current limit for Cont, so none is applied to the head contacts. `signoff sim` of the same bench on a trial configuration with the corners of the crossings limits, run before the wiring was counted, gave the same figure in both cells at each crossing: +8.48 % at slow_cold, -9.28 % at fast_hot_low, -9.87 % with slow devices and fast passives, and +8.75 % with fast devices and slow passives.

`signoff sim signoff/tiles.toml rppd --samples 40`, run before the wiring was counted, applies the PDK's mismatch models with fixed seeds at tt. The error sigma is 0.391 points for `rppd_s` (-0.960 % to +0.581 %) and 0.205 points for `rppd_l` (-0.487 % to +0.287 %).

### Hand check

Test `rppd-hand-11` runs `signoff sim signoff/tiles.toml rppd --corner tt --schematic` and compares both cells with a hand calculation of N (260 l / (w + 0.012 um) + 70 / w) ohm with w and l in um. The hand figures are 1103.80 ohm (-0.5588 %) for `rppd_s` and 4415.19 ohm (-0.5588 %) for `rppd_l`, and the bench printed 1103.8 ohm and 4415.2 ohm with the same errors on the schematic netlists. The extracted wiring is left out of this comparison because the hand formula does not hold it. The check fails where a resistance differs by more than 0.1 % or an error by more than 0.1 points. A hand value that is doubled, that drops the end terms (6.3 % low) or that widens w by the subcircuit's 6 nm alone (0.3 % high) fails it (test `rppd-hand-8`). `tclsh benches/rppd_hand.tcl` prints the same comparison.

## MIM capacitor array

The array is a grid of cap_cmim units placed as SG13_dev `cmim` PCells, with the active units in the middle and a ring of dummy units, one unit wide, around them. Every unit has the same size and the same spacing to its neighbours, so each active unit sees the same surroundings. The PCell draws the MIM, its Metal5 bottom plate 0.6 um larger on every side, and a TopMetal1 top plate over an array of Vmim cuts. It places no pin shapes.

The top plates of neighbouring active units are joined by 2 um TopMetal1 straps across each gap, and together they form PLUS. The bottom plates of the active units form MINUS. They are joined among themselves only, by a Metal5 bar across each gap in the plates' margins (below a row's MIMs and left of a column's), away from the straps, because Metal5 beside a top plate's edge adds to the extracted capacitance between the plates; a full Metal5 sheet under the gaps gave 14.2 fF against 11.2 fF in a trial 2 x 2 array of 11.55 um units at 2 um spacing. MINUS leaves the array on a Metal4 lead (2 um wide by default, `-lead`, 0.5 um to 10 um and no wider than the bottom plate), which runs from a Metal4 ring under the first active unit's plate margin, joined to it by Via4 all round 0.05 um clear of the MIM, under the lower dummy row and the frame to 2 um beyond the frame. A ring and not a full square, because Metal4 over 30 um wide needs slits (Slt.c.M4), which `cmim_big` failed in a trial build with a square.

The dummies and the frame form a port of their own, DUM, which the level above grounds. Each dummy has both plates on DUM. Its bottom plate meets the Metal5 frame around the array, and its top plate reaches the frame through a 2.2 um TopMetal1 tab across its outer edge and a TopVia1 array 0.3 um beyond the MIM. Before this port the dummies and frame were on MINUS and made up about 90 % of its Metal5, and extraction of one 5.8 um unit in its ring gave MINUS to substrate 10.1 fF (20 % of the unit). The schematics hold every unit, the dummies with both plates on DUM, so LVS compares the dummies too and they add nothing between PLUS and MINUS.

The tile has no substrate tie and no SUB port. cap_cmim has two terminals and nothing of the array lies in the substrate, so a tie would hold no device and only add area. The plates still see the substrate through the layers below them. The extracted netlists carry that capacitance to an untied substrate node, which `signoff` ties to ground in simulation, and the level above must count it on the nets it connects to the ports. Most of it is on DUM, and of the rest most on MINUS (see the tables under Capacitance).

| parameter | range |
|---|---|
| active rows and columns | 1 to 10 each |
| unit w (x) and l (y) | 2.4 um to 1000 um on the 5 nm grid, at most 8 pF (5333 um2) per unit |
| unit spacing, MIM to MIM | 1.76 um to 20 um on the 5 nm grid, and at least 1.8 um where w and l both pass 8.8 um |
| MIM of the whole array, dummies included | at most 174800 um2 |

A side under 2.4 um holds one column of Vmim cuts, and the PCell's top plate is then 1.26 um wide, under TM1.a. The 8 pF limit is the PCell's own, and the area limit is MIM.gR, which the sign-off deck runs on every layout. The PCell centres its cut array on the 5 nm grid, so its top plate can stand up to 0.06 um out of the MIM. The least spacing keeps 1.64 um (TM1.b) between neighbouring top plates in that case. The Metal5 bottom plates stand 0.6 um out of their MIM, so plates over 10 um wide face each other over more than 10 um once both sides of the unit pass 8.8 um, and Mn.f then asks 0.6 um between them, 1.8 um between the MIMs. At 1.76 um, `cmim_big` failed `check/wide_metal_space` with 0.56 um between its 74.2 um plates. The procedure refuses anything outside these ranges, and the build refuses a PCell whose outline differs from the plan.

| cell | active units | unit | spacing | drawn nominal | cell size |
|---|---|---|---|---|---|
| `cmim_unit_s` | 1 x 1 | 5.8 um x 5.8 um | 3 um | 50.5 fF | 28.0 um x 30.0 um |
| `cmim_unit_l` | 1 x 1 | 11.55 um x 11.55 um | 3 um | 200.1 fF | 45.25 um x 47.25 um |
| `cmim_s` | 2 x 2 | 20 um x 20 um | 3 um | 2.4 pF | 93.6 um x 95.6 um |
| `cmim_l` | 4 x 4 | 20 um x 20 um | 3 um | 9.6 pF | 139.6 um x 139.6 um |
| `cmim_min` | 1 x 1 (least) | 2.4 um x 2.4 um (least) | 1.76 um (least) | 8.64 fF | 15.32 um x 15.32 um |
| `cmim_max` | 10 x 10 (greatest) | 2.4 um x 2.4 um | 20 um (greatest) | 864 fF | 253.4 um x 253.4 um |
| `cmim_big` | 1 x 1 | 73 um x 73 um (7.99 pF, near the greatest) | 1.8 um | 7.99 pF | 227.2 um x 227.2 um |

`cmim_min`, `cmim_max` and `cmim_big` are signed off to hold the extremes of the procedure's ranges in DRC and LVS. They have no row and are not simulated. The greatest MIM area of a whole array (174800 um2) is not held by a signed-off cell, because the sign-off deck's MIM.gR counts the MIM of every cell in one run together. A trial run of a 10 x 10 array of 34.84 um units (174790 um2 with its dummies) beside `cmim_l` flagged both cells on their sum of 189190.9 um2. Test `cmim-18` therefore draws that array and runs `signoff run --only drc` on it alone, where it has no violation.

| port | layer | net |
|---|---|---|
| PLUS | TopMetal1 | top plates of the active units, labelled on the first active plate |
| MINUS | Metal4 | bottom plates of the active units, labelled at the lead's end beyond the frame |
| DUM | Metal5 | both plates of every dummy and the frame, labelled on the frame; the level above grounds it |

The dummy ring closes PLUS in on TopMetal1, so the level above reaches PLUS from TopMetal2 through TopVia2 onto any active plate. A trial copy of `cmim_s` with a TopVia2 array and a TopMetal2 pad on one active plate passed DRC and LVS (before DUM was split from MINUS; not repeated since). MINUS is reached at the end of its Metal4 lead, and DUM on Metal5 anywhere on the frame. The cell sizes above are the bounding boxes of the GDS, lead included.

### Unit size

The unit is 20 um x 20 um (600 fF drawn). The bypass capacitors that give Lc and VB2 an AC ground at 5 GHz need a few pF, and `cmim_s` gives 2.4 pF (13 ohm at 5 GHz) and `cmim_l` 9.6 pF (3.3 ohm). The kit's model adds a fixed 40 aF/um of perimeter to the area term, and the extraction adds the fringe and coupling of the plate edges, so both shares fall as the unit grows. They must stay under about 2 % at slow_hot, where the area term alone reads +10 %. At 20 um they add about 1 %. Trial layouts of 11.55 um units (200 fF, the size of the bank's C0) in 2 x 2 and 4 x 4 arrays at 4 um spacing carried 8.2 fF and 28.9 fF between the plates and read +11.98 % and +11.85 % at slow_hot with the same bench, at the edge of the row. These trial cells were built and simulated outside the project's cell list and are not signed off.

The tuning bank's fixed C0 (near 200 fF) and its three branches (very roughly 50 fF to 120 fF) are set by the bank search to the centres of the band windows, so they are not multiples of one unit. Each is drawn as one active unit of its own w and l (one row and one column) in its own dummy ring. For sides of about 5.8 um to 11.5 um the model's perimeter term alone is 1.8 % to 0.9 %, and the bank's bench measures the result. `cmim_unit_s` and `cmim_unit_l` are signed off at the two ends of that range, and their capacitance to the substrate and to DUM is given under Capacitance for the bank search to take.

### Capacitance

The `cmim` bench drives PLUS of each cell with 1 V of AC at 1 MHz and holds MINUS at 0 V through a source whose current it reads, so the capacitance of either plate to the substrate stays out of the figure and the 55 mohm series term of the model does not matter. It prints the capacitance and its error against the drawn area times 1.5 fF/um2 (2.4 pF and 9.6 pF), on the extracted netlists at the three corners. DUM is grounded in the bench, as the level above grounds it. The figures are from `build/signoff/tiles/spec/values.csv` of `signoff run signoff/tiles.toml` in the `make test` run of the commit that split DUM from MINUS, and the capacitances are the drawn nominal times one plus the error.

| cell | row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| `cmim_s` | `cmim_s_cap` | within 12 % | +0.775 % (2.4186 pF) | +10.799 % (2.6592 pF) | -9.233 % (2.1784 pF) |
| `cmim_l` | `cmim_l_cap` | within 12 % | +0.804 % (9.6771 pF) | +10.827 % (10.639 pF) | -9.205 % (8.7163 pF) |

Before DUM, with the dummies on MINUS, the same rows read +1.018 % and +0.926 % at tt and +11.042 % and +10.950 % at slow_hot: the Metal5 of the dummies and of the squares in the gaps' crossings added about 6 fF and 12 fF between the plates.

Each figure is the sum of the area corner (0 %, +10 % and -10 %), the model's perimeter term (+0.533 % for a 20 um unit at every corner) and the extracted capacitance between the plates, plus a few hundredths of a percent from the model's temperature coefficient at 85 C and 0 C. The extracted capacitances are in the first table below. The difference between the bench on the extracted and on the schematic netlists at tt equals the plate-to-plate term within the printed digits, so the substrate terms are left out.

| cell | PLUS to MINUS | MINUS to substrate | PLUS to substrate | MINUS to DUM | PLUS to DUM | DUM to substrate |
|---|---|---|---|---|---|---|
| `cmim_s` | 5.8 fF (0.242 %) | 21.6 fF | 3.2 fF | 10.8 fF | 5.9 fF | 70.0 fF |
| `cmim_l` | 25.9 fF (0.270 %) | 66.6 fF | 15.0 fF | 16.1 fF | 11.8 fF | 113.4 fF |

These are from `signoff extract signoff/tiles.toml cmim_s cmim_l` on the commit that split DUM from MINUS. Before it, with the dummies and frame on MINUS, the pex netlists of `signoff run signoff/tiles.toml` gave PLUS to MINUS 11.6 fF and 37.7 fF and MINUS to substrate 86.6 fF and 176.5 fF.

At the bank's unit sizes, `signoff extract signoff/tiles.toml cmim_unit_s cmim_unit_l` and `benches/cmim_substrate.tcl` in `make test` gave (DUM grounded by the level above, so MINUS to DUM is capacitance to ground as well):

| cell | between the plates (drawn) | PLUS to substrate | MINUS to substrate | PLUS to DUM | MINUS to DUM | MINUS to ground in all |
|---|---|---|---|---|---|---|
| `cmim_unit_s` | 50.5 fF | 0.12 fF | 2.60 fF (hand 2.32 fF) | 0.85 fF | 3.12 fF | 5.72 fF (11.3 %) |
| `cmim_unit_l` | 200.1 fF | 0.23 fF | 5.64 fF (hand 4.42 fF) | 2.22 fF | 5.31 fF | 10.95 fF (5.5 %) |

Before DUM, MINUS to substrate was 10.1 fF and 23.5 fF at these sizes in one unit's ring at 1.8 um spacing. With DUM split off, the same units at 1.8 um spacing gave MINUS to substrate 2.44 fF and 5.41 fF but MINUS to DUM 5.09 fF and 9.01 fF, because the active and dummy bottom plates face each other across 0.6 um of gap; at 3 um spacing MINUS to DUM fell to 3.12 fF and 5.31 fF, and at 5 um to 2.53 fF and 4.21 fF (trial builds of the two cells at each spacing, extracted the same way). The cells are drawn at 3 um, the tile's default, where MINUS to ground in all is 57 % and 47 % of what MINUS carried before. The rest is the Metal5 plate's own area and fringe and the Metal4 lead. PLUS faces the substrate only through the plates and reads under 0.3 fF. The bottom plate, MINUS, is the plate to put on the switch's node only if these figures fit that node's window; the bank search takes them.

The hand figure for MINUS to substrate (`benches/cmim_substrate.tcl`, tests `cmim-substrate-1` to `-5`) takes the Metal5 plate and the Metal4 lead as conductors over the silicon, with their heights (5.49 um and 4.46 um), thicknesses (0.49 um) and the mean permittivity of the oxide beneath (4.27 and 4.31) from the kit's ITF stack, and Sakurai's formula for a line over a plane: area 1.15 w / h and fringe 2.80 (t / h)^0.222 per unit length, times the permittivity. For `cmim_unit_s` the 7.0 um plate gives 0.39 fF of area and 0.87 fF of fringe and the 2 um by 12.5 um lead 1.06 fF, 2.32 fF in all against 2.60 fF extracted. It leaves out the shielding of the neighbouring dummies and the Metal4 ring under the margin, so the check holds it to 35 %, which a factor of 2 either way fails.

The test `cmim-hand-12` runs `signoff sim signoff/tiles.toml cmim --schematic --corner tt` and compares each cell's figure with the hand figure N (w l 1.5 fF/um2 + 2 (w + l) 40 aF/um) against N w l 1.5 fF/um2, which is +0.5333 % for both cells. The bench reads +0.5333 % for both. The test fails beyond 0.01 percentage points, far inside a doubled capacitance (+101 %), a current read with the wrong sign (-201 %) and active units shorted to MINUS (-100 %).

## Spiral

The tile places one SG13_dev inductor PCell: `inductor2`, a single octagonal turn whose leads run on TopMetal2, or `inductor3`, two turns with a centre tap, whose LA and LB leads pass under the outer turn on TopMetal1. Width w, space s and inner diameter d are those of the PCell. Its pin boxes sit at the ends of 30 um leads, 1 um below the inductor marker (IND), and the tile paints and labels them there. A ptap ring 5 um outside the marker ties the substrate and carries SUB, the device's third terminal in the PDK's LVS deck. The ring is cut for 10 um in the middle of its top side, so it is no shorted turn around the coil. The PCell also draws its PWell block and fill blockage over the marker.

| port | layer | net |
|---|---|---|
| LA, LB | TopMetal2 (`inductor2`), TopMetal1 (`inductor3`) | the coil's ends, at the lead ends |
| LC | TopMetal2 | centre tap of `inductor3`, left open by the LNA |
| SUB | Metal1 | tie ring |

| parameter | range |
|---|---|
| w | 2 um to 20 um, on the PCell's 10 nm step |
| s | 2.1 um to 20 um, on its 5 nm step |
| d | the PCell's least for w and s, and up to an inductor marker of 400 um across, on the 10 nm step |
| tie clearance and cut | 2 um to 50 um each |

The PCell silently widens a d under its least, so the procedure refuses it. Trial cells at w 30 um failed Slt.c.TM2 (TopMetal2 over 30 um wide needs slits) at the bends and lead joints, and a marker over 400 um failed GFil.i, which limits the fill blockage to 400 um across. A w whose TopVia2 count the PCell rounds from an exact half is refused too. The build compares the PCell's outline and pin boxes with the plan.

| cell | kind | w | s | d | marker | use |
|---|---|---|---|---|---|---|
| `spiral_s` | `inductor2` | 8 um | 2.1 um | 44 um | 120.02 um | near Le |
| `spiral_l` | `inductor3` | 10 um | 2.1 um | 150 um | 254.24 um | near Lc |
| `spiral_min` | `inductor2` | 2 um | 2.1 um | 14.76 um (least) | 78.78 um | extreme |
| `spiral_max` | `inductor2` | 20 um | 20 um | 299.98 um | 400 um | extreme |
| `spiral_tap_min` | `inductor3` | 2 um | 2.1 um | 25.84 um (least) | 98.08 um | extreme |
| `spiral_tap_max` | `inductor3` | 20 um | 2.1 um | 255.76 um | 400 um | extreme |
| `spiral_1n2` | `inductor3` | 16.4 um | 2.1 um | 145.12 um | 274.96 um | best Q for 1.2 nH |
| `spiral_1n6` | `inductor3` | 20 um | 2.1 um | 185.84 um | 330.08 um | best Q for 1.6 nH |

### Pi model

Magic extracts no inductance, so the spiral's model is the project's own lumped pi network, computed from w, s, d and the turns with the TopMetal2 and TopMetal1 figures of the PDK's ITF stack (`models/stack.tcl` reads it). The series branch is a subcircuit named as the PDK's device, `inductor2` (LA LB SUB) or `inductor3` (LA LC LB SUB, the pin order of the PDK's symbol), in `models/spiral.lib`, which `signoff` includes. The shunt network is written beside each use as plain C and R elements (`models::spiral::shunt_lines`), so that it is counted once and `signoff` sees it as capacitance. `models/spiral.tcl` computes the same figures in Tcl for the netlist writer, the hand check, the measured-coil check and the procedure, at any frequency from DC to 30 GHz. The SPICE library takes the series branch at 5 GHz (`spiral_f`) at every frequency of a sweep.

- Coil inductance. Each turn is taken as a circle of the same perimeter as its centreline octagon, with the self inductance mu0 r (ln(8 r / g) - 2), where g = 0.2235 (w + t) is the geometric mean distance of the turn's section. Two turns add twice the mutual inductance of coplanar coaxial circles, from the complete elliptic integrals. This is the inductance of a uniform current; the crowding below lowers it.
- Leads. The two leads are a pair of antiparallel bars carrying opposite currents, 2 (L_self - M), with the partial self inductance of a bar and the mutual inductance of two parallel bars. A one-turn coil's TopMetal2 leads are the PCell's 30 um at a pitch of w + s. A two-turn coil's TopMetal1 leads run from the pins under the outer turn to the TopVia2 arrays under the inner turn, 30 + 2 w + s drawn, and the current leaves them at the middle of the arrays, w / 2 short of that; their pitch is the PCell's 2 (w + s). `models::spiral::model` takes another drawn length and pitch where a coil's leads differ (the measured coil's, below).
- Centre tap. Each half of `inductor3` runs once round at the mean diameter, so its inductance is one turn there, and the halves are coupled by k = L_coil / (2 L_half) - 1 (0.582 for `spiral_l`). LC joins their midpoint through its 30 um TopMetal2 lead.
- Series resistance. The TopMetal2 turns (0.011 ohm/sq, 3 um), the leads and the TopMetal1 bridge of the crossing (0.018 ohm/sq, 2 um) and four TopVia2 arrays at 1.1 ohm a cut (crossing and lead joints of `inductor3`). At frequency each conductor's DC resistance is multiplied by its crowding factor from a two-dimensional filament solution (`models/crowding.py`, below): a turn of a two-turn coil beside its neighbour carrying the same current, a one-turn coil's TopMetal2 or the bridge's TopMetal1 as a lone strip, and each lead pair as two strips carrying opposite currents at the lead's gap. The same solution gives each conductor's change of inductance per um from the uniform current, which is added to the coil and the leads. The resistance carries tc1 = 3.53e-3 /K.
- Oxide. The band of turns (n w + (n - 1) s wide) is a line over the silicon with Sakurai and Tamaru's fit for a line over a plane, per um C = eps (1.15 w / h + 2.80 (t / h)^0.222). TopMetal2 lies 11.63 um over the silicon, TopMetal1 6.83 um, and the oxide below TopMetal2 has an effective permittivity of 4.18 from the ITF's layers in series. The leads' oxide is added the same way. Half the oxide capacitance goes to each end.
- Silicon. The ITF gives no substrate, so the model takes the substrate of IHP's openEMS model of the measured coil (SG13_Octagon_L2n0): 3.75 um of epitaxy at 5 S/m (20 ohm cm) over 280 um of bulk at 2 S/m (50 ohm cm), grounded at its back. Each end's half of the oxide stands for an area (the oxide's capacitance over the plate capacitance per area, fringe included), taken as a disc of radius a on the layered slab. The disc's resistance to the back is atan(2 h / a) / (2 pi sigma a), which is 1 / (4 sigma a) on a deep slab and h / (pi a^2 sigma) on a thin one, with h = 283.75 um and the layers in series, sigma = 283.75 / (3.75 / 5 + 280 / 2) = 2.016 S/m. The silicon's capacitance is that conductance times eps_si / sigma. A disc is the plainest reading of a coil's ring and of a route's strip; a ring or a long strip of the same area conducts more.
- Turn capacitance. `inductor3` adds, across the coil, the overlaps of its TopMetal1 leads and bridge under TopMetal2, through the 2.8 um of oxide between them.

| cell | L series | coil | crowding | leads | R at 5 GHz | R at DC | turns' factor | oxide (both ends) | silicon C, R per end | across the coil | series Q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `spiral_s` | 96.0 pH | 85.9 pH | -1.9 pH | 12.1 pH | 0.457 ohm | 0.319 ohm | 1.320 | 24.6 fF | 15.4 fF, 3395 ohm | none | 6.60 |
| `spiral_l` | 1.2684 nH | 1.2707 nH | -35.1 pH | 32.7 pH | 2.375 ohm | 1.651 ohm | 1.534 | 103.3 fF | 32.9 fF, 1586 ohm | 4.57 fF | 16.78 |
| `spiral_1n2` | 1.1476 nH | 1.1560 nH | -45.0 pH | 36.6 pH | 1.666 ohm | 1.041 ohm | 1.700 | 142.7 fF | 39.3 fF, 1329 ohm | 12.29 fF | 21.64 |
| `spiral_1n6` | 1.4795 nH | 1.5007 nH | -60.1 pH | 38.9 pH | 1.736 ohm | 1.034 ohm | 1.764 | 199.8 fF | 47.4 fF, 1102 ohm | 18.28 fF | 26.77 |

The model's figures were printed by `models::spiral::model` on the PDK's ITF at this commit, at 5 GHz. Before the crowding and the stack's silicon, the model gave `spiral_l` 1.3005 nH, 1.827 ohm and a series Q of 22.4.

### Crowding tables

`models/crowding.py` splits each strip's section into 40 by 8 filaments, graded towards its edges and faces, each an infinitely long line whose inductance per unit length is -mu0 / (2 pi) times the mean logarithm of its distance to the other (by quadrature for close pairs, and a rectangle's geometric mean distance for itself). The filaments of one strip share its voltage drop per unit length, and the strips carry fixed currents: the two turns the same current, a lead pair equal and opposite ones. Solving the filaments' impedance matrix gives each case's resistance per unit length over DC and its change of inductance per unit length. `make crowding` (about 9 minutes on two worker processes, outside CI) writes the tables over w from 2 um to 20 um, over the space between turns or the gap between leads, and over 1 GHz to 30 GHz, as `models/crowding.tcl` for the Tcl model and `models/crowding.lib` (ngspice functions at 5 GHz, linear between the table's points) for the library. Both say that they are generated. Between its points the model interpolates linearly, from DC (factor 1, no change) up to 1 GHz, and it refuses a width, gap or frequency outside the tables.

At `spiral_l`'s 10 um turns and 2.1 um space the turns' factor is 1.534 at 5 GHz (1.537 and 1.538 at 60 by 12 and 80 by 16 filaments, `crowding.py solve turns 10 2.1 3 0.011 5e9`); the review's filament solution of the same section found 1.60 (1.41 from the crowding across each turn, 1.13 from the neighbour), against the slab's 1.151 that the model used before. A lone 10 um TopMetal2 strip gives 1.39 at 5 GHz.

### Against a measured coil

IHP's Open PDK carries, with its openEMS examples, a two-turn octagonal TopMetal2 coil in SG13G2 (SG13_Octagon_L2n0): 12 um turns at 3 um space, 200 um inside, crossing on TopMetal1 through TopVia2 arrays, TopMetal1 leads 12 um wide drawn 57 um from the port plane, with its openEMS simulation and its de-embedded measurement on two dies. Its figures, as `tests/fixtures/sg13_octagon_l2n0.txt` holds them, are the impedance of one port across the two leads, Z = 50 (1 + S11) / (1 - S11) from the published S11. The source gives the leads' length, which is the PCell's 30 + 2 w + s, but not their pitch, so the check takes the PCell's 2 (w + s) = 30 um.

`benches/spiral_measured.tcl` puts the model at that geometry and those leads, and forms the same port: the series branch in parallel with the turn capacitance and with the two ends' oxide and silicon in series through the substrate, whose back floats as in the measurement. It finds the self-resonance by bisection between 5 GHz and 30 GHz, the tables' reach. Its tolerances are those of the model's repair: L within 5 % and Q within 10 % at 5 GHz, Q within 10 % at 2 GHz and 3 GHz, and the self-resonance within 15 %. `tests/spiral_measured.test` runs it with `make test` and prints its table. The figures below are from `tclsh benches/spiral_measured.tcl tests/fixtures/sg13_octagon_l2n0.txt` at this commit, beside the measurement and the openEMS figures of the source, and the model before its repair (slab resistance, 50 ohm cm through an effective 20 um, as a review ran it).

| figure | model | measured | openEMS | model's error | tolerance | model before |
|---|---|---|---|---|---|---|
| L at 2 GHz | 1.753 nH | 1.670 nH | | +5.0 % | | 1.784 nH |
| R at 2 GHz | 2.151 ohm | 1.85 ohm | | +16.3 % | | 1.982 ohm |
| Q at 2 GHz | 10.24 | 11.3 | 11.1 | -9.4 % | 10 % | 11.31 |
| L at 3 GHz | 1.756 nH | 1.674 nH | | +4.9 % | | 1.803 nH |
| R at 3 GHz | 2.462 ohm | 2.11 ohm | | +16.7 % | | 2.117 ohm |
| Q at 3 GHz | 13.44 | 15.0 | 14.2 | -10.4 %, misses | 10 % | 16.06 |
| L at 5 GHz | 1.784 nH | 1.706 nH | 1.728 nH | +4.6 % | 5 % | 1.866 nH |
| R at 5 GHz | 3.235 ohm | 2.68 ohm | 3.01 ohm | +20.7 % | | 2.613 ohm |
| Q at 5 GHz | 17.32 | 20.0 | 18.0 | -13.4 %, misses | 10 % | 22.43 |
| L at 6 GHz | 1.808 nH | 1.732 nH | | +4.4 % | | |
| Q at 6 GHz | 18.29 | 21.4 | | -14.5 % | | |
| self-resonance | 27.60 GHz | 25.4 GHz | 22.75 GHz | +8.6 % | 15 % | 22.07 GHz |

The model misses the measured Q at 3 GHz and at 5 GHz. These two cases stay in `make test` as listed misses (`tests/misses`), and the model is used as it stands, so every Q that it gives for a two-turn coil is likely low by 10 % to 13 %. At 5 GHz its series branch reads 1.723 nH, 2.562 ohm and a series Q of 21.1, of which the turns' crowding (factor 1.578) adds 0.98 ohm to their 1.379 ohm at DC; the two ends' silicon (1.534 mS and 80.2 fF for both) and oxide (147.8 fF) take the port's Q down to 17.3. The model sits close to IHP's own EM simulation (R +7.5 %, Q -3.8 % at 5 GHz), and the EM simulation itself reads Q 10.0 % under the measurement. The measured resistance at 2 GHz, 1.85 ohm, is under the model's DC resistance with its vias (1.83 ohm) plus the silicon's share at 2 GHz (about 0.09 ohm), while the filament solution puts the turns' crowding at 1.245 already at 2 GHz. The measured die therefore appears to have less metal resistance than the kit's typical sheet figures, which the model keeps; the source gives no DC resistance that would show it.

Three attempts were made at the misses, each run with the change written into a copy of the model and the check run on it at this commit:

| attempt | Q at 3 GHz | Q at 5 GHz | self-resonance | why it stays out |
|---|---|---|---|---|
| 1, the model as it stands | 13.44 (-10.4 %) | 17.32 (-13.4 %) | 27.60 GHz | |
| 2, the turns' crowding with the coil's far side as two more strips at 200 um (factor 1.585 at 5 GHz against 1.578) | 13.41 (-10.6 %) | 17.27 (-13.7 %) | 27.60 GHz | lowers Q further |
| 3, the silicon under the drawn metal only (21535 um2 against the oxide's 46481 um2 with fringe) | 13.57 (-9.5 %) | 17.79 (-11.0 %) | over 30 GHz, misses | still misses at 5 GHz, and loses the self-resonance |

A fourth reading, the second lead and the substrate's back both on the port's ground, gave Q 14.69 at 5 GHz and a self-resonance of 21.35 GHz, further off, which supports the floating back. The best figure at 5 GHz is attempt 3's 17.79 (-11.0 %), and at 3 GHz its 13.57 (-9.5 %), bought with a self-resonance outside its tolerance.

The check must fail for the model's old slab-only resistance: `tests/faults/spiral_slab_only.patch` replaces every crowding factor with the slab's and drops the change of inductance, and test `spiral-measured-4` applies it to a copy and runs the check there. The copy reads L 1.837 nH (+7.7 %), R 2.578 ohm, Q 22.38 (+11.9 %) at 5 GHz and Q 16.92 (+12.8 %) at 3 GHz, and misses L at 5 GHz and Q at 3 and 5 GHz. The slab alone lands near the measured resistance (-1.1 % at 2 GHz, -3.8 % at 5 GHz), but only with an inductance 8 % high and a Q 12 % high.

The silicon term moves the measured coil's Q at 5 GHz from 17.32 to 15.46 for twice its conductivity and to 18.71 for half (the check run on a copy with the stack's conductivities scaled), about the size of the tolerance, so `spiral-model-14` checks it apart: the oxide, the conductance and the capacitance under one end of `spiral_l` against the hand calculation from the stack written out in the test (51.64 fF, 0.6304 mS, 32.95 fF), within 0.1 %.

### Own netlists

`models/spiral_netlist.tcl CELL` reads the cell's plan and writes `build/own/CELL.spice`: the inductor instance with the cell's w, s, d and nr_r, and its shunt network. `signoff/tiles.toml` gives these as the spiral cells' extracted netlists. The PDK's KLayout deck extracts the inductor for LVS (`signoff` notes "extracted by the kit's KLayout deck, for its inductor2" and "for its inductor3"), where the device and its ports match the schematic. For pex the own netlist must also hold at least half of Magic's capacitance, and it holds far more, because Magic treats the inductor marker's metal as non-electrical (its log lists `inductor` among the types it does not extract). The own netlists' figures are summed from `build/own` at this commit; Magic's are from `signoff run` on a trial configuration of the six first spiral cells with `--only drc,lvs,pex`, before the model's repair, whose layout is unchanged.

| cell | own netlist, every capacitor | Magic |
|---|---|---|
| `spiral_s` | 55.4 fF | 6.58 fF |
| `spiral_l` | 173.7 fF | 44.0 fF |
| `spiral_1n2` | 233.6 fF | not printed |
| `spiral_1n6` | 312.9 fF | not printed |

### Inductance and quality factor

The `spiral` bench drives LA with 1 A of AC, LB and SUB grounded and LC open as the LNA leaves it, on the own netlists. It prints the inductance Im(Z) / omega, the resistance Re(Z) and Q = Im(Z) / Re(Z) at 5 GHz, and the self-resonance where Im(Z) first crosses zero, from a sweep of 1e8 Hz to 1e12 Hz at 100 points a decade. The series branch is the library's: its DC resistance in series with R_x parallel to L_x, which give its 5 GHz R and L at 5 GHz and its DC resistance at DC. These are effective figures, shunt network included, so the inductance reads above the series one. No row is locked for the spiral, so the figures are datasheet figures. They are from `signoff sim signoff/tiles.toml spiral` at the three corners, at this commit.

| cell | figure | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `spiral_s` | L | 0.0961 nH | 0.0969 nH | 0.0956 nH |
| `spiral_s` | R | 0.458 ohm | 0.521 ohm | 0.427 ohm |
| `spiral_s` | Q | 6.59 | 5.84 | 7.04 |
| `spiral_s` | self-resonance | 202.3 GHz | 202.2 GHz | 202.3 GHz |
| `spiral_l` | L | 1.310 nH | 1.314 nH | 1.308 nH |
| `spiral_l` | R | 2.916 ohm | 3.267 ohm | 2.742 ohm |
| `spiral_l` | Q | 14.11 | 12.64 | 14.98 |
| `spiral_l` | self-resonance | 28.63 GHz | 28.63 GHz | 28.63 GHz |
| `spiral_1n2` | L | 1.200 nH | 1.204 nH | 1.198 nH |
| `spiral_1n2` | R | 2.250 ohm | 2.475 ohm | 2.136 ohm |
| `spiral_1n2` | Q | 16.75 | 15.28 | 17.62 |
| `spiral_1n2` | self-resonance | 24.36 GHz | 24.35 GHz | 24.36 GHz |
| `spiral_1n6` | L | 1.600 nH | 1.605 nH | 1.598 nH |
| `spiral_1n6` | R | 3.054 ohm | 3.295 ohm | 2.931 ohm |
| `spiral_1n6` | Q | 16.46 | 15.30 | 17.12 |
| `spiral_1n6` | self-resonance | 18.50 GHz | 18.49 GHz | 18.50 GHz |

The corners reach the figures through the metal's temperature coefficient (85 C and 0 C), which the branch's resistors carry and L_x does not. So the DC part of R follows the resistivity in full, while the crowding part hardly moves and adds a little inductance as the current spreads, as the filament solution at 85 C's resistivity does: for a pair of turns 10 um wide at 2.1 um, the branch's R at 85 C lies within 2 % of that solution (test `crowding-7`), where scaling the whole 5 GHz figure by the coefficient, as the library did before this split, lands 5.8 % high. With that, `spiral_l` reads Q 12.64 at slow_hot (11.98 with the whole figure scaled), and `spiral_1n2` and `spiral_1n6` read 15.28 and 15.30, over Q 15 by about 2 %. Against the measured coil the model reads Q about 13 % low at 5 GHz (above), so the drawn coils may do better than these figures.

`spiral_1n2` and `spiral_1n6` are the two-turn geometries of greatest Q at 5 GHz (the bench's Q, shunt network included, at tt) for 1.2 nH and 1.6 nH, from a search of the repaired model over w from 4 um to 20 um and s from 2.1 um to 7 um, with d found for the inductance on the PCell's 10 nm step. Q rises with w at both values: at 1.2 nH until the PCell's least d for the width passes the d that 1.2 nH needs (w 16.4 um at d 145.12 um gives Q 16.75, w 16.5 um at its least d 145.37 um gives 1.202 nH and 16.77), and at 1.6 nH up to the tile's widest turn, 20 um (Q 16.46, against 16.34 at w 18 um). A wider space lowers Q at both. Wider turns gain less than the slab model promised, because their crowding factor grows (1.700 at w 16.4 um, 1.764 at w 20 um) and their oxide and silicon grow with their area.

### Checks of the model

`tests/spiral_model.test`, `tests/crowding.test` and `tests/spiral_measured.test` hold the model against figures found apart from it.

| check | model | against | tolerance |
|---|---|---|---|
| coil of the PDK's default `inductor2` (w 2, s 2.1, d 15.48) | 25.37 pH | 25.17 pH, Neumann integral | 5 % |
| coil of `spiral_s` | 85.9 pH | 82.75 pH, Neumann integral | 5 % |
| coil of `spiral_l` | 1.2707 nH | 1.251 nH, Neumann integral | 5 % |
| default `inductor2` between its pins at 5 GHz | 39.70 pH | 33.303 pH, the PCell's lEstim | 25 % |
| default `inductor3` between its pins at 5 GHz | 208.2 pH | 221.5 pH, the PCell's lEstim | 25 % |
| default `inductor2` coil and leads at DC | 25.37 pH, 14.48 pH | the hand calculation written out in the test | 1 % |
| skin depth and factor, TopMetal2 at 5 GHz (route model) | 1.293 um, 1.151 | the hand calculation written out in the test | 0.1 % |
| `spiral_l` resistance and series Q at 5 GHz | 2.375 ohm, 16.78 | 2.3753 ohm and 16.5 from the hand calculation written out in the test, with the solver's factors and the Neumann coil | 0.1 %, 5 % |
| silicon under one end of `spiral_l` | 51.64 fF, 0.6304 mS, 32.95 fF | the hand calculation from the stack written out in the test | 0.1 % |
| filament solution, the measured coil's turns at 1 Hz | 1.8333 mohm/um | 2 x 0.011 / 12, the turns' DC resistance | 1e-9 |
| filament solution, the middle column of a strip 200 um wide and 3 um thick at 5 GHz | 1.146 | 1.151, the slab formula | 1 % |
| the library's series branch at 85 C, a pair of turns w 10 um at s 2.1 um, 5 GHz | R_dc k + R_x k / (k^2 + 1) | the filament solution at 1.2047 times the resistivity | 2 % in R; the rise of L within 50 % |
| the crowding table at one of its nodes (w 10, s 2.1, 5 GHz) | 1.53393 | the filament solution there | 1e-6 |
| `models/spiral.lib` against the Tcl model, six geometries from the least to the greatest, at 5 GHz and at DC | | | 0.1 % at 5 GHz, 0.01 % at DC |
| the measured-coil check's port, `spiral_l` at 5 GHz, substrate floating | | ngspice on the library with the shunt lines | 0.1 % |
| the measured coil, SG13_Octagon_L2n0 | the table above | its measurement | as above |

The Neumann integral (`tests/cases/neumann.py`) splits each turn's section into 4 x 2 filaments, cuts the octagons into 256 straight pieces and sums the mutual inductance of every pair, which converges to within 0.6 % of the finer 512-piece, 8 x 4 result (1.2525 nH for `spiral_l`). The lEstim and rEstim of the PCell are fixed defaults, valid only at the default geometry. There the model's DC resistance of the two-turn coil is 6.26 ohm against an rEstim of 1.386 ohm, because the PCell's default width of 2 um takes one TopVia2 cut a joint and the ITF gives 1.1 ohm a cut (4.4 ohm for the four joints). This difference is not resolved. At the tile's 10 um width the four joints hold 25 cuts each and add 0.176 ohm.

`benches/spiral_hand.tcl` (run by `make test`) computes each cell's impedance at LA from the Tcl model by complex arithmetic, the library's series branch (DC resistance, R_x parallel to L_x) in parallel with the turn capacitance and LA's oxide and silicon, and finds the self-resonance by bisection. It compares L, R and Q within 1 % and the self-resonance within 2 % with `signoff sim signoff/tiles.toml spiral --corner tt`. The `make test` run of this commit gave agreement within 0.01 % for L, R and Q, and 201.0 GHz against 202.3 GHz, 28.66 GHz against 28.63 GHz, 24.38 GHz against 24.36 GHz and 18.51 GHz against 18.50 GHz for the self-resonance, where the bench interpolates between its sweep points.

## Ring and centroid check

`check/ring_centroid` is the project's own layout check of guard rings and common centroids. It reads a tile's GDS as Magic writes it to `build/gds/CELL.gds`, with the PCells kept as subcells, and takes every layer number from the PDK's KLayout layer table (`sg13g2.lyp`). It runs in `$PYTHON_EXE`, which must provide the klayout module, and `make test` runs it on every ring and mirror cell.

```
check/ring_centroid build/gds/ring_s.gds
check/ring_centroid build/gds/mirror_s.gds --groups IN OUT
```

The ring part always runs, and the centroid part runs when two nets are named. Each part prints one line that begins with `ring pass`, `ring FAIL`, `centroid pass` or `centroid FAIL`.

| exit status | meaning |
|---|---|
| 0 | every part passed |
| 1 | a part failed |
| 2 | the check could not run: a missing file, a file that does not begin with a GDS header record or that klayout cannot read, no PDK layer table, no klayout module, a missing label or a label on no metal, a device without exactly one collector pin or without an emitter window, bad arguments, or any other exception |

A device is every instance of a non-empty leaf cell below the top cell. The tiles paint only in the top cell and `tiles::pcell::build` places every SG13_dev PCell (npn13G2, rppd, cmim) as a subcell of its own, so the devices are found without knowing their kind.

### Ring closure

A substrate tie is Activ and pSD under Metal1, outside NWell. The tie is merged so that shapes meeting only at a corner stay apart, and only tie polygons that hold at least one contact are kept. Each hole of such a polygon is a loop, and the part passes when the opening of one loop holds the extent of every device. The npn13G2 PCell draws its own ring of Activ and pSD without Metal1 or contacts, so these rings never count, even where the rings of neighbouring units overlap in a mirror row or a Metal1 strap crosses them. A layout with no device fails.

### Centroid symmetry

Metal1 to TopMetal2 and the vias between them are traced over the whole hierarchy, and nets are named by the labels on the metals' text purpose (8/25, 10/25 and so on) in the top cell. Each device goes to the net at its collector pin, which is the Metal1 pin shape (8/2) that holds the PCell's C text. The devices whose collector is on the first named net form one group, those on the second net the other, and the rest are dummies. For the mirror the nets are IN and OUT, and for the differential pair they are C1 and C2.

A group's centroid is the centroid of its devices' emitter windows (EmWind), weighted by area and computed exactly from the polygon edges. The emitter windows are used instead of the PCell extent because the current flows there. The weighting also keeps groups of unequal emitter count comparable, where the extent would count an Nx 2 unit no more than an Nx 1 unit. The part passes when the two centroids differ by less than 5 nm (one grid step) in x and in y, so a centroid exactly one step off fails. An empty group and two names on one net fail.

| cell | devices | reference (IN) centroid | output (OUT) centroid | difference |
|---|---|---|---|---|
| `mirror_s` | 2 IN, 2 OUT, 2 dummies | 15.7500 um | 15.7500 um | 0.0 nm |
| `mirror_l` | 2 IN, 8 OUT, 2 dummies | 34.6500 um | 34.6500 um | 0.0 nm |
| `mirror_nx5` | 2 IN, 2 OUT, 2 dummies | 37.9500 um | 37.9500 um | 0.0 nm |
| `mirror_nx10` | 2 IN, 2 OUT, 2 dummies | 65.7000 um | 65.7000 um | 0.0 nm |

The centroids are x positions at y = 0. They were printed by `check/ring_centroid build/gds/CELL.gds --groups IN OUT` in `make test`, where the five ring cells and the four mirror cells also pass the ring part.

### Tests

`tests/ring_centroid.test` runs the check on the built cells and on copies changed by `tests/cases/edit_gds.py`, and on small layouts from `tests/cases/centroid_layout.py`, whose stand-in transistors have emitter windows, an outline and a collector pin like the PCell's. The planted bug `tests/faults/ring_removed.patch` leaves out the ring shapes in a copy of the project, and the copy's `ring_s` is built there by the Makefile's rule. Each case asserts the exit status and the verdict of each part.

| case | verdict |
|---|---|
| all nine ring and mirror cells, mirror groups in either order | pass |
| `ring_s` built with the ring left out | ring fails |
| a 5 nm gap across the ring of `ring_s` or `mirror_s`, and a ring joined only at a corner | ring fails |
| a 5 nm notch half way across the ring, NWell inside the opening | pass |
| a ring without contacts, Metal1 or pSD, or with NWell across it | ring fails |
| leaf cells with no transistor features inside the ring, and one of them outside | pass, and ring fails |
| a reference unit of `mirror_s` moved 10 nm left, right, up or down (centroid 5 nm off) | centroid fails |
| an output unit of `mirror_s` moved 10 nm, and 5 nm either way (centroid 2.5 nm off) | centroid fails, and passes |
| Nx 2 and Nx 1 against Nx 1 on a common centroid, in either order | pass |
| the same with the Nx 1 unit 5 nm off in x either way or in y either way, and 4 nm off in y | centroid fails, and passes |
| the Nx 1 unit 2.5 nm from the unweighted mean of the other group | centroid fails |
| a group with no device, IN shorted to OUT by a Via1 cut | centroid fails |
| a missing file, a text file, GDS in text form, an empty file, a truncated GDS | error |
| no labels, a missing net name, a label on no metal, one name twice, a device without a collector pin | error |
| bad arguments, a wrong kit (`nokit`), Python without the klayout module | error |

The ring part asks for one contact on the loop only, because the contact pitch along the ring is the PDK's LU.d1 rule and is left to DRC. A guard ring built from tap PCells would have its own cells counted as devices and would fail, so rings must be painted in the top cell as `tiles::ring::shapes` does.

## Latch-up and wide-metal checks

`check/latchup_tie` and `check/wide_metal_space` measure two of the PDK's rules with the project's own algorithms: LU.b, under which every part of an N+ area outside a well lies within 20 um of a substrate tie, and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2. Both read a tile's GDS as `check/ring_centroid` does, through `check/kit_layout.py`, with every layer number from the PDK's layer table, and flatten the PCell subcells before measuring. `make test` runs both on every cell of `TILE_CELLS`.

```
check/latchup_tie build/gds/mirror_s.gds
check/wide_metal_space build/gds/cmim_s.gds
```

Each rule gives one line that begins with the rule's name and `pass` or `FAIL`.

| exit status | meaning |
|---|---|
| 0 | every rule passed |
| 1 | a rule failed |
| 2 | the check could not run: a missing file, a file that is not GDS or that klayout cannot read, no PDK layer table, no klayout module, bad arguments, a layout that reaches too far from its origin for the check's fine steps (53 mm for the latch-up check, 21 mm for the spacing check), a wide edge that lies along no single metal edge, or any other exception |

### Latch-up tie distance

An N+ area is Activ outside pSD and outside the nSD block purpose (7/21), and outside NWell and the PWell block purpose (46/21). A substrate tie is a merged polygon of Activ and pSD outside NWell and the PWell block that overlaps at least one Cont. These follow the PDK deck's derivations of N+ Activ in PWell and of the ptap, with two differences. An uncontacted p+ area ties nothing, so the npn13G2 PCell's own p+ ring does not count, which makes the check stricter than the PDK's deck. The 1 nm border that the deck cuts along DigiSub is not cut. How far the tie's Activ reaches beyond its contacts is LU.d1, which is left to DRC.

The coordinates are scaled to 0.1 nm steps. The ties are grown by a regular 1024-gon inscribed in a disc of radius r and by one circumscribed about it. N+ that lies wholly inside the inscribed growth at 20 um passes, and N+ that reaches outside the circumscribed growth fails. The two growths differ by about 0.5 nm at 20 um, and N+ that lies between them is undecided and fails. The printed distance is the least radius whose inscribed growth holds every N+ area, found by bisection to 0.1 nm, and the printed place is the centre of what is left outside the growth just below it. Every point of every N+ area is measured, whereas the PDK's deck flags only an N+ polygon that lies wholly beyond 20 um. A layout with no N+ area passes with the count 0, and N+ without a contacted tie fails.

### Wide-line spacing

| rule | layer | wide above | run above | space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The drawing purpose of each metal is measured. The wide part of a layer is its opening by half the width threshold (shrunk, then grown back), so a line exactly at the threshold is not wide. TopMetal2 inside the inductor marker (IND, 27/0) is taken out before the opening, as in the PDK's deck, because the spiral PCell sets its own turn spacing. The line of TM2.bR gives the exempted area whenever there is one. Metal inside the marker still counts as the facing side.

The coordinates are scaled to 0.01 nm steps. Every metal edge that bounds a wide part is paired with every antiparallel edge of the same layer on its outer side, of another shape or across a notch of the same one. The space is the distance between the two edge lines and the run is the length over which the edges overlap in projection, counted beside the wide part only. A run counts when it exceeds the threshold by more than 0.1 nm, a margin that no run on the 5 nm grid falls within, and a space fails when it is under the limit, so a space exactly at the limit passes. Spaces are compared in exact integer arithmetic at any angle, so 45 degree edges are measured as Manhattan ones are. Edges that are not parallel have no run and are not measured. A third shape between two facing edges does not hide them, which can only add failures. Each line gives the least space found beside a wide line over a run above the threshold, within ten times the limit, and its place, or `no wide line`, or `no such space within` that distance. A failing line also counts the violating edge pairs.

On this machine's klayout (0.30.12) the PDK's deck does not report these rules where two lines face each other. A trial run of its `ihp-sg13g2.drc` on two Metal1 lines 0.4 um wide and 0.2 um apart over a 2 um run reported no M1.e. Its separation check between a metal and that metal's own wide part found no pair, and found two with the `transparent` option, so the coincident metal edge acts as a shield. `signoff run --only drc` on a trial configuration passed `cmim_big` for that reason, and this check is the only one in the project that holds the wide-line rules.

### Results

The figures were printed by `check/latchup_tie build/gds/CELL.gds` and `check/wide_metal_space build/gds/CELL.gds` on the GDS that `make -j4 views` built at the commit that drew the spiral tiles. M1.f to M4.f, M4.e and TM2.bR found no wide line in any tile (the spirals' TopMetal2 lies inside the inductor marker), and `none within` means no facing edge with a long enough run within ten times the limit.

| cell | farthest N+ point from a tie | M1.e | M2.e | M3.e | M5.e | M5.f |
|---|---|---|---|---|---|---|
| `ring_s` | 9.245 um | none within 2.2 um | none within 2.4 um | no wide line | no wide line | no wide line |
| `ring_l`, `ring_max` | 19.245 um | none within 2.2 um, 1.150 um in `ring_max` | none within 2.4 um | no wide line | no wide line | no wide line |
| `ring_nx10` | 11.920 um | 1.150 um | none within 2.4 um | no wide line | no wide line | no wide line |
| `ring_min` | 3.800 um | none within 2.2 um | none within 2.4 um | no wide line | no wide line | no wide line |
| `mirror_s`, `mirror_l`, `mirror_nx5`, `mirror_nx10` | 7.255 um | 0.925 um | none within 2.4 um | none within 2.4 um | no wide line | no wide line |
| `pair_s`, `pair_long` | 8.000 um | none within 2.2 um | none within 2.4 um | none within 2.4 um | no wide line | no wide line |
| `pair_l`, `pair_nx10` | 8.000 um | 1.150 um | none within 2.4 um | none within 2.4 um | no wide line | no wide line |
| `rppd_s`, `rppd_l`, `rppd_max` | no N+ area | 1.180 um | no wide line | no wide line | no wide line | no wide line |
| `rppd_min` | no N+ area | 1.220 um | no wide line | no wide line | no wide line | no wide line |
| `cmim_s`, `cmim_l` | no N+ area | no wide line | no wide line | no wide line | 1.800 um | 1.800 um |
| `cmim_min` | no N+ area | no wide line | no wide line | no wide line | 0.560 um | no wide line |
| `cmim_max` | no N+ area | no wide line | no wide line | no wide line | 2.400 um | 2.400 um |
| `cmim_big` | no N+ area | no wide line | no wide line | no wide line | 0.600 um | 0.600 um |
| every spiral cell | no N+ area | none within 2.2 um | no wide line | no wide line | no wide line | no wide line |

When the checks were added, three tiles failed them: `ring_l` (60 um span) and `ring_max` (200 um) put the collector's N+ 29.245 um and 99.245 um from their ring, and `cmim_big` left 0.56 um between its Metal5 plates at 1.76 um spacing. The ring and cmim procedures were mended (see Guard ring and MIM capacitor array), and those cells redrawn.

### Tests

`tests/latchup_tie.test` and `tests/wide_metal_space.test` run the checks on every tile and on small layouts written by `tests/cases/rule_layout.py`, which draws boxes and polygons on named layers, in subcells placed with a rotation where asked. Each case asserts the exit status and the verdict of the rule concerned.

| case | verdict |
|---|---|
| every tile | pass |
| N+ reaching 19.995 um from a tie in x or in y, and 20.005 um | pass, and fail |
| N+ beyond a tie's corner at offsets of 14.14 um and 14.145 um in both x and y (19.997 um and 20.004 um) | pass, and fail |
| N+ exactly 20 um away | fails as undecided |
| an N+ strip from 5 um to 25 um | fails at 25 um |
| N+ areas at 12 um and 18 um, and at 12 um and 21 um, in either order and on either side | 18 um passes, and 21 um fails, both orders alike |
| p+ without a contact beside the N+, a tie in NWell or under the PWell block | fail |
| N+ in NWell, under the PWell block or under the nSD block | pass |
| N+ in a subcell placed twice, once rotated beyond 20 um | fails at the rotated placement |
| no N+, and N+ without a tie, and `mirror_s` with its contacts taken out | pass with 0 areas, and fail |
| each rule with the space at the limit, the run and the width at the threshold | pass |
| each rule 5 nm past the space, the run or the width | fail |
| M3.e, M4.e and M5.e 5 nm under the limit | fail |
| lines exactly 10 um wide and 5 nm wider, on Metal1 and Metal2 | the 0.22 um or 0.24 um rule, and the 0.6 um rule |
| 45 degree lines 0.2227 um and 0.2192 um apart, and a 45 degree line that narrows | pass, and fail beside its wide part only |
| a notch of 0.22 um and 0.215 um in one shape | pass, and fail |
| a run of 1 um and 1.005 um beside a line that narrows to 0.2 um | pass, and fail |
| a slanted edge near a wide line | pass |
| violations of 0.20 um and 0.21 um in either order and on either side | the 0.20 um one, twice alike |
| TopMetal2 inside IND, the same shapes beside the marker and without it | pass with the exemption printed, and fail |
| Metal1 inside IND, and a layout without metal | fail, and pass with no wide line |
| a layout reaching 53 mm or 21 mm from its origin, and 54 mm or 21.4 mm | measured, and error |
| a missing file, a text file, an empty file, bad arguments, a wrong kit (`nokit`), Python without the klayout module | error |

## Sign-off status

All thirty-six cells have no DRC violation on the PDK's KLayout deck and match their schematics in LVS: the ring and mirror cells with four ports, the pair cells with six, the rppd and `inductor2` spiral cells with three, the `inductor3` spiral cells with four and the cmim cells with two. The spiral cells pass pex on their own netlists. The ring check passes on every cell with a closed guard ring, the centroid check on every mirror and pair cell, and the latch-up and wide-line checks on every cell. Every tiles row of the locked limits is met at the three corners (`signoff run signoff/tiles.toml` in `make test`). No row is locked for the pair or the spiral. The wide-line rules stand on `signoff/pending` with a `tool:` reason, because the sign-off DRC does not report them on this machine and `check/wide_metal_space` stands in.
