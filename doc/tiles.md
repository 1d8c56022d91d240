# Tiles datasheet

Every tile is drawn by a Tcl procedure in `tiles/` and signed off as two cells by `signoff run signoff/tiles.toml`. npn13G2 devices are SG13_dev PCells (le 0.9 um, we 0.07 um) placed by a KLayout script that `tiles::pcell::build` writes. Magic paints the rest with the PDK's tech file. The figures below come from the `make test` run of the commit that added this file, read from `build/signoff/tiles/spec/values.csv` and the GDS that the same run wrote.

## Guard ring

The ring is a closed strip of p+ substrate diffusion (psd) with Metal1 over its whole width and contacts along its whole length, so no part of the tie lies more than one contact pitch from a contact (the PDK's LU.d1 allows 6 um). Contacts are inset 0.12 um from the diffusion edge on every side. `tiles::ring::shapes` draws a ring around any opening, and the mirror uses it too.

The ring cells enclose one npn13G2 (Nx 1) at the centre, because a cell with no device cannot be compared in LVS.

| parameter | range | `ring_s` | `ring_l` |
|---|---|---|---|
| inner span | enclosed device plus 1 um on each side, up to 200 um | 20 um | 60 um |
| ring width | 0.5 um to 10 um | 1.0 um | 1.0 um |
| enclosed npn13G2 Nx | 1 to 10 | 1 | 1 |
| cell size | | 22.06 um x 22.06 um | 62.06 um x 62.06 um |

| port | layer | net |
|---|---|---|
| C, B, E | Metal1, Metal1, Metal2 | terminals of the enclosed npn13G2 |
| SUB | Metal1 | guard ring and substrate |

## HBT mirror

The mirror is a row of npn13G2 units given by an order string of reference (A), output (B) and dummy (D) units. The string must begin and end with a dummy, and the reference and output centroids must agree within one 5 nm grid step, so only common-centroid orders are drawn. The units sit at a pitch of 6.3 um (plus 1.85 um per extra emitter), where the PCells' own substrate rings overlap. Each reference unit is diode-connected by a Metal1 link beside it. Every base joins the IN bus below the row and the output collectors join the OUT bus above it, both on Metal1. The emitters share one Metal2 strap through the middle of the row. The dummies have collector, base and emitter shorted to that strap. The row sits inside a 1 um guard ring 1 um clear of the buses.

| cell | order | ratio | cell size |
|---|---|---|---|
| `mirror_s` | DABBAD | 1:1 | 42.26 um x 14.77 um |
| `mirror_l` | DBBABBBBABBD | 1:4 | 80.06 um x 14.77 um |

| port | layer | net |
|---|---|---|
| IN | Metal1 | reference collectors and every base |
| OUT | Metal1 | output collectors |
| E | Metal2 | emitters and dummies |
| SUB | Metal1 | guard ring and substrate |

### Current ratio

The `mirror` bench forces 0.1 mA per reference unit into IN, holds OUT at 1.0 V and prints the output current against the unit ratio times the reference current. It runs on the extracted netlists at the three corners.

| row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| `mirror_s_ratio` | within 2 % | +0.630 % | +0.278 % | +0.791 % |
| `mirror_l_ratio` | within 3 % | +0.250 % | -0.665 % | +0.626 % |

The output units sit 0.21 V higher in Vce than the diode-connected reference. The PDK's npn13G2 model has self-heating switched on (selft 1), so the higher Vce raises an output unit's dissipation and temperature, and its collector current rises at the same Vbe. This electrothermal term sets most of the error. The true Early voltage is large, so the Early term proper is under 0.1 %. The base currents that the reference supplies to every unit pull the other way. In the 1:4 mirror five base currents load each reference unit, so the base term wins at slow_hot, where beta is least. Because the heating follows the dissipation, the output term grows with the current per unit.

The extracted netlists carry no wire resistance, because `signoff` gives the wires of npn13G2 cells none, so the drop along the Metal2 emitter strap is missing from these figures. With Metal2 at 0.088 ohm/sq (the PDK's typical ITF file) the strap has 0.357 ohm per unit pitch. Taking E at the left end of the row, a calculation of each unit's emitter potential and the resulting exp(-V/VT) currents moves the ratio by -0.14 % in `mirror_s` (0.36 mV at the far end) and by +0.18 % in `mirror_l` (1.96 mV). The common-centroid order is what keeps this small, so a user of the tile should take E from the middle of the strap or from both ends.

`benches/mirror_hand.tcl` checks both cells at tt against a hand calculation. It simulates a single Nx 1 unit at 0.1 mA twice, with the model's self-heating on and with it off (selft 0). With self-heating on, the unit gives beta 800.2, Vbe 0.7902 V and an apparent Early voltage of 23.77 V, and warms by 0.897 K at Vce = Vbe and by 1.145 K at 1.0 V. Without self-heating its Early voltage is 264.5 V. The hand figure is (1 + (Vout - Vbe) / VA) / (1 + (Na + Nb) / (Na beta)) - 1 with the apparent Early voltage. Its output term is split into the true Early term, taken from the Early voltage without self-heating, and the self-heating term, which is the rest. Both output terms are divided by the reference factor 1 + (Na + Nb) / (Na beta), so the base current, Early and self-heating terms add up to the hand figure. The check fails where hand and bench differ by more than 0.1 percentage points in either cell.

| cell | Na | Nb | base current | Early | self-heating | hand | bench |
|---|---|---|---|---|---|---|---|
| `mirror_s` | 2 | 2 | -0.249 % | +0.079 % | +0.801 % | +0.631 % | +0.630 % |
| `mirror_l` | 2 | 8 | -0.621 % | +0.079 % | +0.798 % | +0.256 % | +0.250 % |

These terms and the unit figures above were printed by the hand check in the `make test` run of the commit that added them.

Two faults are planted by `signoff run signoff/tiles.toml`, and the hand check must report `mirror_l` in disagreement under each. One flips the sign of `ratio_error_l`. The other feeds `mirror_l` 0.2 mA per reference unit and doubles the normalisation with it. The `mirror_l_ratio` row passes at every corner under both, which is why the hand check has to catch them.

## Sign-off status

All four cells have no DRC violation on the PDK's KLayout deck and match their schematics in LVS with four ports each. The cmim and rppd rows of the locked limits have no tile yet and stand on `signoff/pending`.
