# jujube-tiles

jujube-tiles is a Tcl library of layout primitives (tiles) for the IHP SG13G2 process. Each tile is a Tcl procedure that draws a parameterised cell in Magic 8.3 with the PDK's tech file. Devices are placed as SG13_dev PCells by a KLayout script that the library writes and runs with `klayout -zz`, and Magic reads the result after `gds readonly true`. Magic then paints the taps, rings, contacts, wiring and port labels itself.

The library is proved by one block, a 5 GHz cascode npn13G2 LNA with emitter degeneration, a pi input match, a 3-bit cap_cmim tuning bank and its own bias network, carried to extracted sign-off. The LNA is sized at schematic level (see Sizing below) but has no layout, bank or bias network yet, so its configuration lists every row as open.

## Set-up

A fresh machine needs only these two commands, run from the project's root:

```
make        # builds every layout and netlist into build/ and runs signoff on both configurations
make test   # runs the project's tests, then the same signoff runs
```

A test case that fails and stays in is a listed miss, named with its reason in `tests/misses`: `make test` prints each listed miss and fails on any other failure, on a listed case that passes and on one that does not run. The Makefile takes the PDK from `PDK_ROOT` (default `/opt/pdk`). The tools it calls are Magic 8.3, KLayout with the SG13_dev PCells, xschem 3.4, ngspice 45, tclsh 8.6 with tcltest, and `signoff`.

## Sign-off

Sign-off is the command `signoff`, which is installed and tested on the machine (`signoff help`). The project needs it and never wraps or reimplements what it checks. `signoff run signoff/tiles.toml` judges the tiles and `signoff run signoff/lna.toml` the LNA. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in `signoff/pending`, which CI prints. The corners and limits are the locked copies `signoff/tiles.limits.toml`, `signoff/lna.limits.toml` and `signoff/crossings.limits.toml`, refreshed by `make lock`. `signoff/lna.toml` and `signoff/crossings.toml` share their cells and benches through `signoff/blocks.toml`.

## Sizing

`make procedure` sizes the LNA by the noise-matched procedure of the reference thesis (Theoretical Analysis and Design Methodologies for Low Noise Amplifiers based on Tunable Matching Networks, section 3.3.2 and section 3.4). It simulates the kit devices and the spiral model with plain ngspice, writes the chosen values to `design/sizing.tcl`, writes the schematics `xschem/lna_core.sch` and `xschem/lna_test.sch` from them with `xschem/lna_schematic.tcl`, and runs its checks again on the xschem netlist of the test schematic. `make test` runs those checks on the committed schematic. The report of the procedure is `doc/procedure.md`.

## Routes

Magic extracts no wire inductance, and `signoff` gives the wires of a cell holding npn13G2 no resistance, so the project computes the series L and R of every RF route and strap itself. `models/routes.tcl` gives a straight bar's partial inductance, its loop inductance with a parallel return path, its resistance and inductance at the frequency from the filament solution of its section (the slab's skin effect on the thin metals) and its vias, and the effective L and R of a strap that collects current along its length from its feed point; every element keeps its DC resistance at DC. `design/floorplan.tcl` is the floorplan the sizing is done against (the core's outline, each spiral's pins and side, each lead's path, the block's ground point and the ground routes of L_e, L_m and NB's bypass to it, Q1's rows and straps), and `make procedure` and the test schematic place its routes at `lna_core`'s ports. `make routes` writes the route table `doc/route_table.md`, and `doc/routes.md` describes the model, its description format and its checks.

## Bias network

The bias network is the cell `bias`, drawn at schematic level for now. An sg13_lv reference (`iref`) forces a current in rppd whose voltage is summed from npn13G2 junction terms (Vbe/R and delta-Vbe/R), so that the current follows neither temperature nor the MOS corner. Its outputs feed QR, whose ten Nx 1 units sit among Q1's fifty as one mirror of ratio 5, and the VB2 network that holds Q2's base 0.10 V under VCC. `xschem/bias_schematic.tcl` writes `xschem/iref.sch` and `xschem/bias.sch` from `design/bias.tcl` and the sizing, and `benches/bias_bench.tcl` writes the `bias` bench deck with Q1's emitter path from the route model. `signoff/lna.toml` holds the cell with its `bias` and `soa` benches. `make bias` runs the start-up ramps and the 40-sample mismatch run, and `make crossings` runs `signoff/crossings.toml` at the crossings that the specification's ranges allow. Both are outside CI. The datasheet and the collector-current budget are in `doc/bias.md`.

## Tiles

| tile | cells | contents |
|---|---|---|
| ring | `ring_s`, `ring_l`, `ring_nx10`, `ring_min`, `ring_max` | closed ptap guard ring, contacted along its whole length, centred on one npn13G2: Nx 1 at 20 um and 40 um inner span, Nx 10 at its least span (25.35 um), and the range's extremes (Nx 1 at 9.11 um with a 0.5 um ring, Nx 10 at 40 um with a 10 um ring) |
| mirror | `mirror_s`, `mirror_l`, `mirror_nx5`, `mirror_nx10`, `mirror_q1` | npn13G2 reference (A) and output (B) units in common centroid with a dummy (D) at each end inside a guard ring: DABBAD (1:1) at Nx 1, 5 and 10, DBBABBBBABBD (1:4) at Nx 1, and the bias network's Q1 and QR (ten reference and fifty output units of Nx 1) with split base and emitter ports |
| pair | `pair_s`, `pair_l`, `pair_nx10`, `pair_long` | npn13G2 differential pair with a shared emitter node, the two sides (A and B) in common centroid with a dummy at each end inside a guard ring: DABBAD at Nx 1, 4 and 10, and DABBAABBAD at Nx 1 |
| rppd array | `rppd_s`, `rppd_l` | straight rppd segments (w 2 um, l 4 um) joined in series, with a dummy at each end tied to the guard ring: 2 and 8 segments |
| cmim array | `cmim_s`, `cmim_l`, `cmim_unit_s`, `cmim_unit_l` | cap_cmim units with common plates and an outer ring of dummy units with both plates on a port of their own (DUM): 2 x 2 and 4 x 4 units of 20 um (2.4 pF and 9.6 pF), and single units of 5.8 um and 11.55 um, the two ends of the tuning bank's unit sizes |
| spiral | `spiral_s`, `spiral_l`, `spiral_1n2`, `spiral_1n6` | SG13_dev inductor PCell inside a ptap tie ring cut open at its top, with the project's own pi model: `inductor2` (1 turn, w 8 um, d 44 um, 0.10 nH) and `inductor3` (2 turns with centre tap: w 10 um, d 150 um, 1.31 nH; and the model's best Q at 5 GHz for 1.2 nH and 1.6 nH, w 16.4 um and 20 um) |

The mirror ports are IN (reference collectors on Metal2, and through the diode links every base), OUT (output collectors), E (emitters and dummies, Metal2 strap and Metal3 plate) and SUB (guard ring); with split ports (`mirror_q1`) IN and OUT carry the collectors only, and BR, BO, ER and EO are the reference and output bases and emitters. Every npn13G2 tile takes a rated collector current per emitter (default 0.1 mA), sizes its straps, buses and via arrays from it against the kit's DC current limits, and refuses a rating that it cannot carry; `signoff` checks no current density, so `benches/mirror_wiring.tcl` and `benches/pair_hand.tcl` print each cell's worst density. The pair ports are C1 and B1 (side A, Metal1), C2 and B2 (side B, Metal2), E and SUB. The rppd ports are A and B (the ends of the chain) and SUB, and the cmim ports are PLUS (top plates, TopMetal1), MINUS (bottom plates of the active units, on a Metal4 lead) and DUM (the dummies and frame, Metal5, which the level above grounds). The spiral ports are LA, LB, LC (`inductor3` only) and SUB. Magic extracts no inductance, so the spiral cells are signed off on own netlists that `models/spiral_netlist.tcl` writes from the pi model, and `signoff` takes the model's series branches from `models/spiral.lib`. The extreme sizes of the ring, rppd, cmim and spiral procedures are signed off as cells of their own (`*_min`, `*_max` and the like, listed in `signoff/tiles.toml`). The ring ports are C, B and E of the enclosed device and SUB. Every port is labelled on metal in the top cell. `signoff` gives the wires of npn13G2 cells no resistance, so `benches/mirror_wiring.tcl` computes the mirror's wiring error from the resistor description that the tile writes beside its layout. The datasheet is in `doc/tiles.md`.

## Layout of the project

| path | contents |
|---|---|
| `tiles/` | Tcl library, loaded by `tiles/tiles.tcl` |
| `cells/` | one Magic Tcl script per signed-off cell |
| `xschem/` | schematics of every cell, the generators of the pair, rppd, cmim and spiral schematics, the symbols of the spiral series branches, `lna_core` and the test schematic `lna_test` (the amplifier with its five spirals), `iref` and `bias`, with their generators and the parts they share (`xschem/parts.tcl`) |
| `benches/` | ngspice decks that `signoff` runs on extracted netlists, the hand checks of the mirror, pair, rppd, cmim, spiral and bias benches, the mirror wiring calculation, the `soa` count (`benches/soa.tcl`) and the bias network's start-up ramps |
| `models/` | the ITF stack reader, the spiral pi model (Tcl and its SPICE series branches), the filament solution of the spiral's and the routes' current crowding (`models/crowding.py`) and the tables it writes, the writer of the spiral cells' own netlists and the RF route and strap model |
| `check/` | the project's own layout checks in KLayout Python: ring closure and centroid symmetry (`check/ring_centroid`, on every tile with a closed ring), and the PDK's LU.b and wide-line spacing rules measured by own algorithms (`check/latchup_tie` and `check/wide_metal_space`, on every tile), all run by `make test` |
| `design/` | the sizing procedure (`procedure.tcl`, with `rf.tcl`, `circuit.tcl` and `spice.tcl`), its checks on the schematic's netlist (`verify.tcl`), the sizing it wrote (`sizing.tcl`), the floorplan (`floorplan.tcl`) and the route table's generator (`route_table.tcl`) |
| `design/review/` | shortest runs behind the design review rows (`make review`, outside CI) |
| `signoff/` | configurations, locked limits and `pending` |
| `tests/` | tcltest suites; `cases/` holds own inputs, `fixtures/` files from elsewhere, `faults/` the planted patches |
| `doc/` | datasheet, the sizing procedure's report, the route model and its route table, and the design review table |
