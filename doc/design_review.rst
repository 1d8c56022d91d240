Design review
=============

Each row below is a fault found in the LNA plan before any design work, shown with a failing case, together with the fix taken into the plan and the test or run that covers it. A row is open while that test or run belongs to a part that is not built yet, and its part stands on ``signoff/pending``. No limit was eased by any fix.

Rows 1 to 12 come from the first review of the plan, whose failing cases were shown by ngspice runs on the PDK models, by reading ``signoff help`` and by calculation. Those runs are not part of this project. Rows 13 to 16 come from a second review, and each was checked here by the shortest run or calculation named in its row. Rows 17 to 21 come from a third review of the revised plan, whose figures are that review's own runs and are not repeated here. Rows T0 to T6 are faults of the landed tiles, found by rendering, rebuilding and simulating them, and row T7 was found while the rppd tile was placed. Rows T8 to T11 were found by the project's own rule checks and by the spiral tile's extreme cells. Rows T12, T13 and T15 come from a layout review of the pair, cmim and rppd tiles, whose figures before the repair are that review's. The figures of T0 to T5 before the repair are that review's, and every figure after the repair names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - 1
     - Magic writes an npn13G2 with one emitter unconnected and le and we exchanged, and it cannot extract an inductor. A whole-LNA netlist given to ``signoff`` as ``extracted`` is then refused as no extraction of its cell, and it lacks the spirals' capacitance (about 300 fF for five single-turn coils).
     - blocks sign-off
     - The block is split into ``lna_core`` (every device and all routing up to the spiral terminals, extracted by ``signoff`` with the npn13G2 mended) and ``lna`` (``lna_core`` abutted to five spiral cells, with an own netlist holding the inductors and their shunt networks once).
     - pex of ``lna_core`` and ``lna`` in ``signoff run signoff/lna.toml``; pex of ``spiral_s`` and ``spiral_l`` in ``signoff run signoff/tiles.toml``, which passes on their own netlists (65.4 fF and 275.2 fF against Magic's 6.58 fF and 44.0 fF)
     - open
   * - 2
     - A bank gate cut only in the layout either leaves the given netlist unmatched (the S11 row ends in error) or is never simulated (the row passes).
     - blocks sign-off
     - The cut is made in ``lna_core``, whose netlist ``signoff`` extracts itself, so the open gate reaches the bench. Benches set ``rshunt`` to 1e12 ohm. The fault has two entries (``lvs`` and ``spec:s11_6g0``).
     - faults check of ``signoff run signoff/lna.toml``
     - open
   * - 3
     - A self-biased sg13_lv beta multiplier with an rppd resistor moves Q1's current by -27 % to +48 % over the row's grid, because its current goes as 1/(mu R^2). Even an ideal zero-TC voltage across rppd gives +11.6 % at fast_cold and -10.1 % at slow_hot.
     - misses a row
     - The reference is a temperature-compensated current in rppd with cascoded outputs, budgeted term by term (its voltage terms were changed to npn13G2 junction terms by row 17). The row stays binding and is recorded out of reach after three attempts if it stays just outside its limit.
     - ``bias`` bench over the 27-point grid at three corners (``signoff run signoff/lna.toml`` on the bias schematic: -9.89 % to +9.88 %, met on the schematic); the budget and its three attempts in the bias network datasheet; ``make crossings`` (+10.86 % at ss with bcs and -10.82 % at ff with wcs, misses)
     - open
   * - 4
     - Le's series resistance sits in Q1's emitter with nothing matching it under QR. 0.5 ohm costs about 3 % on a 1:10 mirror.
     - misses a row
     - QR's emitter carries N times Q1's whole emitter path (L_e, its lead with the return conductor, the strap) in rsil, whose +3100 ppm/K follows the metal, and its base lead N times Rfeed in rppd.
     - ``bias`` bench, ``emitter_term`` and ``feed_term`` (-0.03 % and -0.19 % at tt, 27 C, 1.5 V), and their hand check in ``make test`` (``benches/bias_hand.tcl``)
     - open
   * - 5
     - With one code per band for every part, a 10 % cap_cmim shift at the few-ohm middle node of the pi network detunes S11 to about -8.8 dB at the best Cm, and to -7.5 dB to -9.8 dB at a capacitor corner in at least one band.
     - misses rows
     - Codes are chosen on the worst of the three corners, and the middle node is raised (Lc near 1.3 nH, X_eqv from the exact form of equation 3.31) until each band holds -10 dB over a Cm window of 10 % plus half an LSB on each side.
     - the procedure's code search (S11 per band at three corners); ``sp`` rows ``s11_*``. The sizing procedure (``make procedure``, doc/procedure.md) raises the middle node to about 32 ohm with L_c 1.3 nH, where S11 at 5.0 GHz with C_m held reads -15.6 dB at slow_hot and -14.0 dB at fast_cold. The bank and its codes are not built.
     - open
   * - 6
     - Each ohm of switch resistance at the middle node costs about 0.46 dB of NF. 10 um sg13_lv_nmos switches cost 1.2 dB at the 5.0 GHz code, and wider ones add off capacitance (about 63 fF at the 6.0 GHz code).
     - degrades margin
     - The switches are sized for at most 0.5 ohm of effective series resistance at the 5.0 GHz code, and their off capacitance is part of every code search.
     - NF budget table of the procedure with a switch term; ``sp`` row ``nf_5g0``. ``make procedure`` step 8 puts the planned 0.5 ohm at 4.8 % of F - 1 (0.055 dB) at 5.0 GHz, because the middle node sits at about 32 ohm and not at a few ohms. The switches themselves are not drawn.
     - open
   * - 7
     - Doubling QR's emitters halves Q1's current, but the gain at match follows fT and drops only 2.2 dB to 3.1 dB, so a design with 15 dB or more keeps ``s21_5g0`` above 12 dB under the fault. The ``ic_error`` entry cannot be judged while that row fails on the clean design.
     - blocks sign-off until listed
     - The fault gets a third entry on ``spec:mc_yield``, which tests current and gain together at 1.35 V. The ``s21_5g0`` and ``ic_error`` entries stay and are listed as misses while not caught. The design is not weakened.
     - faults check of ``signoff run signoff/lna.toml``
     - open
   * - 8
     - A Monte Carlo bench that prints only a pass flag gives 40 equal values, which ``signoff`` refuses as showing no mismatch.
     - blocks sign-off
     - The ``mc`` bench prints S21 at 5.0 GHz and Q1's collector current in every sample beside ``pass``.
     - ``mc_yield`` row of ``signoff run signoff/lna.toml``
     - open
   * - 9
     - Bank gates driven at VCC and a reference across the whole supply put 1.65 V on sg13_lv devices whose models carry 1.6 V limits, and ``signoff`` does not check device voltages.
     - degrades reliability
     - Bank gates are driven at 1.2 V, the reference is cascoded, and the binding row ``soa`` counts safe-operating warnings at 1.65 V (see row 16 for what that count cannot see).
     - ``soa`` bench at three corners (``signoff run signoff/lna.toml`` on the bias schematic: no warning, worst 1.558 V at fast_cold on the VB2 cascode's drain to bulk); it covers ``bias`` alone
     - open
   * - 10
     - Scanning Cm with real sg13_lv_nmos switches (about 0.68 fF/um of junction capacitance on RFIN, and an off branch acting as a shunt), only 4 of 54 bank designs cover all four bands at all three corners, the best at -11.1 dB.
     - misses rows
     - Lc, Lm, C0 and the LSB are chosen from the window common to all corners and bands with switch and spiral shunt capacitance included from the start, keeping at least 2 dB of S11 margin at schematic level.
     - the procedure's bank search report; ``sp`` rows ``s11_*``
     - open
   * - 11
     - Where codes 2 to 5 all pass at 6.0 GHz and code 3 is picked for margin, opening the 1-unit branch leaves code 2 at -11.3 dB, so the fault is not caught.
     - blocks sign-off
     - The fault opens the largest branch that is on at the 6.0 GHz code, and the catch is checked at schematic level first. The code stays chosen for margin.
     - schematic-level run of the fault patch; faults check of ``signoff run signoff/lna.toml``
     - open
   * - 12
     - A spiral model with DC sheet resistance misses the skin effect (skin depth 1.29 um in 3 um TopMetal2, about +15 % at 5 GHz). Going from Q 15 to Q 10 costs 0.6 dB of NF and 2.5 dB of S21 at slow_hot.
     - degrades margin
     - The model's series resistance includes the skin effect, and its Q is compared with a hand calculation at one geometry beside the inductance check.
     - ``spiral`` bench and ``benches/spiral_hand.tcl``; tests ``spiral-model-4`` (skin factor 1.151 at 5 GHz against the hand figure) and ``spiral-model-5`` (``spiral_l``'s series Q 22.4 against 22.0 by hand)
     - closed
   * - 13
     - The leads from ``lna_core`` to the spirals are extracted by Magic without series inductance. A lead 150 um long and 10 um wide on TopMetal2 (3 um thick) has about 0.11 nH by the straight-bar formula L = 2 l (ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)) nH with l in cm, which is more than the Le that R_in = 30 ohm needs (about 0.09 nH with gm 0.135 S and C_pi + Cex 0.4 pF). Sign-off would pass while the silicon is mismatched.
     - misses rows on silicon
     - ``models/routes.tcl`` gives each lead's loop inductance (the lead with its return lead beside it), its resistance with the skin effect and its vias, from the floorplan's lengths (``design/floorplan.tcl``). ``make procedure`` sizes every inductor with its lead in series, and the test schematic carries the same elements.
     - tests ``routes-1`` (109.75 pH for the 150 um by 10 um bar, as by hand), ``routes-4`` (a pair with its return, 91.67 pH as by hand) and ``routes-21`` (ngspice sees the elements as the model's L and R); the route table (doc/route_table.md); ``sp`` rows after extraction, not run yet because ``lna_core`` has no layout
     - open
   * - 14
     - The locked corners pair ff with bcs and ss with wcs only, but the MOS threshold and the rppd sheet resistance vary independently. A reference whose MOS term moves it by 8 % gives about +2 % and -2 % at the locked corners but -16 % at ff with wcs and +20 % at ss with bcs.
     - misses a row on silicon
     - Reference candidates are judged at ss with bcs and at ff with wcs as well as at the locked corners, and the reference's MOS-process sensitivity is made small instead of being used to cancel rppd. The reference's MOS term is -0.09 % at mos_ff and +0.08 % at mos_ss (bias network datasheet, single-corner runs).
     - ``bias`` bench in ``signoff/crossings.toml`` (``make crossings``): +10.86 % at ss with bcs and -10.82 % at ff with wcs, listed on ``signoff/pending``
     - open
   * - 15
     - ngspice gives the source resistor its noise at the circuit temperature, not at 290 K. At 85 C a noise factor of 2.40 (3.80 dB) would read 1 + 1.40 x 290 / 358 = 2.13 (3.29 dB) and pass the 3.5 dB row. ``make review`` (deck ``source_noise_temperature``) shows the source noise of a 50 ohm divider rising from 6.437e-10 to 7.032e-10 V/sqrt(Hz) between 27 C and 85 C, as the square root of the absolute temperatures.
     - misses a row
     - Every NF, NFmin and C_A figure uses source noise at 290 K: F = 1 + (output noise without the source's share) / (gain x 4 k 290 K x Rs). One point at 85 C is checked against a hand calculation.
     - ``sp`` bench and the procedure's NF check, with a hand calculation at 85 C. The procedure takes every NF, NFmin and C_A figure with a noiseless source and this formula; test ``procedure-22`` holds a 50 ohm shunt resistor at 85 C to the hand figure F = 1 + 358.15 / 290 (3.493 dB, where a source at the circuit temperature reads 3.010 dB), and step 7 of ``make procedure`` refers ngspice's own ``.sp`` noise figure from 300.15 K to 290 K and agrees with ``.noise`` within 0.02 dB. The ``sp`` bench is not written yet.
     - open
   * - 16
     - ngspice makes safe-operating checks only in its built-in models. The sg13_lv devices are PSP103 through OSDI and print no warning. ``make review`` (deck ``soa_osdi``) shows an sg13_lv_nmos at Vds 2.5 V and Vgs 2.0 V with no warning, while an npn13G2 at Vce 1.9 V gets one, so the ``soa`` count would read 0 for an sg13_lv device across the whole 1.65 V supply.
     - degrades reliability
     - The ``soa`` bench also measures every sg13_lv terminal-pair voltage and counts each one above 1.6 V, and it is tested with one sg13_lv device placed across 1.65 V on purpose.
     - ``soa`` bench (``benches/soa.tcl``) and its tests soa-16 to soa-18, which place an sg13_lv_nmos and an npn13G2 across 1.65 V, 1.59 V and 1.61 V
     - closed
   * - 17
     - A Vgs/R reference cannot keep its MOS term at 2 %. An sg13_lv_nmos at 5 uA has a Vgs of 0.254 V that moves by +15.2 % at ss and -14.4 % at ff, so at the share that zero temperature coefficient needs the MOS term is 8.6 %, which gives +20.7 % at ss with bcs and -16.5 % at ff with wcs while the locked corners read -1.3 % and +2.0 %.
     - misses a row on silicon
     - The reference's voltage terms come from npn13G2 junctions (Vbe/R and delta-Vbe/R). sg13_lv serves only the loop, the mirrors, the cascodes and the start-up circuit. Headroom is shown at ss, hbt_wcs, 0 C and 1.35 V.
     - ``bias`` bench at the locked corners and in ``signoff/crossings.toml``; the MOS term is under 0.1 % (bias network datasheet)
     - closed
   * - 18
     - The collector-current budget does not close with an ideal reference. The kit mirror (QR Nx 5, Q1 five Nx 10 units) gives Ic / (10 Iref) from 0.959 to 0.992 over the grid, so with rppd the row reads -11.0 % to +12.4 %. A bench that holds Q1's collector at one voltage hides the output-conductance term, 0.5 ohm in the emitter costs 5.5 % at 3.5 mA, an rppd copy cannot follow the metal's +3530 ppm/K, and a bias-only ``supply.idd`` would read 0.2 mA and pass.
     - misses a row, and sign-off would flatter it
     - The bias bench drives Q1's collector through an npn13G2 of Q2's size from VB2 and returns its emitter through Le, route, strap and ground return drawn as metal resistors with tc1 = 3.53e-3. QR's emitter copy is sized against all of them, the avoidable mirror terms are removed where they fit under 1.35 V, and ``supply.idd`` stays pending until ``lna_core`` carries it.
     - ``bias`` bench with its printed terms (reference, mirror, feed, emitter), the term budget of the bias network datasheet and its hand check (``benches/bias_hand.tcl`` in ``make test``)
     - open
   * - 19
     - No netlist models the inductance of the straps inside ``lna_core``. Q1's emitter strap across 50 emitters (about 110 um) has about 31 pH fed from one end and 6 pH from the centre, each pH adds about 1 ohm to R_in, and a 50 um route from the bank to Q1's base has about 35 pH (1.1 ohm at 5 GHz) at the few-ohm middle node.
     - misses rows on silicon
     - ``models/routes.tcl`` computes each strap's effective L and R from its geometry and feed point by the magnetic energy and the dissipation of uniform pickup. The floorplan feeds Q1's emitters and bases from the centres of their straps, the procedure and the test schematic place them at ``lna_core``'s EMITTER and BASE ports, and the bank-to-base route joins the new BANK port to the base strap. The 110 um by 5 um Metal2 strap has 28.39 pH from one end and 4.29 pH from its centre (row R1 below).
     - tests ``routes-6`` to ``routes-10``; the route table; ``sp`` rows after extraction, not run yet
     - open
   * - 20
     - At Lc = Lm = 1.5 nH the best bank reached -11.1 dB, and the 6.0 GHz window common to the corners is 28 fF wide while a binary LSB covering 272 fF to 471 fF needs at least 33 fF, so no half-LSB margin exists.
     - misses rows
     - The branch weights put each band's code at the centre of its common window (four values for four bands, so no quantisation step is spent). Lc and Lm are searched above 1.5 nH with the NF cost in the same table, and -12 dB at each band's worst corner at schematic level is the condition for laying the bank out.
     - the bank search report; ``sp`` rows ``s11_*``
     - open
   * - 21
     - ngspice prints safe-operating warnings only with ``.option warn=1``, which the PDK's .spiceinit leaves commented out, so an npn13G2 at Vce 1.65 V prints nothing and the ``soa`` count cannot see it.
     - sign-off would flatter a row
     - ``[spice] options`` sets ``warn=1``, and the ``soa`` bench measures every npn13G2 Vce, Vbe and Vbc beside the sg13_lv pairs. Its test places one npn13G2 and one sg13_lv device across 1.65 V.
     - ``soa`` bench and its tests soa-16 to soa-18; ``[spice] options`` in ``signoff/blocks.toml`` sets ``warn=1``
     - closed
   * - T0
     - Parallel builds raced in the PDK's PCell library. A fresh clone's ``.ci/run`` with a bare environment failed in ``make -j4`` in 3 of 8 builds, because klayout for ``mirror_s`` found its preprocessed module deleted by another klayout run. A ``make -j4 views`` here failed the same way at its first try.
     - CI fails at random
     - Every klayout run gets a TMPDIR of its own under ``build/pcell/tmp``.
     - test ``pcell-race-1`` (four PCell writers at once); six ``make -j8 layouts`` builds in a row passed after the repair
     - closed
   * - T1
     - The reference current reached each A collector of the mirror through the base bus and A's base strap, so the B bases sat higher than the A bases. A resistor network from the GDS put the whole wiring at 0.99 % (``mirror_s``) and 0.81 % (``mirror_l``) at tt against the printed 0.63 % and 0.25 %, and DABBAD at 2.31 % for Nx 3 and 11.9 % for Nx 10. The bench cannot see this, because ``signoff`` gives npn13G2 wires no resistance.
     - breaks at other sizes, and the datasheet misled
     - The reference current now enters the A collectors from a Metal2 IN bus through Via1, so the diode links and the base bus carry base current only, and a Metal3 plate doubles the emitter strap. The tile writes a resistor description of its wiring, and ``benches/mirror_wiring.tcl`` computes the wiring error from it: +0.021 % (``mirror_s``), +0.025 % (``mirror_l``), +0.233 % (``mirror_nx5``) and +0.786 % (``mirror_nx10``, the largest size) in the ``make test`` run of the commit that added this row.
     - tests ``wiring-1`` (no reference current in the base bus) and ``wiring-3`` and ``wiring-7`` (hand sums of the strap drops); the datasheet's wiring table
     - closed
   * - T2
     - The ring's opening was centred on the PCell origin, but the npn13G2 PCell grows towards +x, so ``-nx 10 -span 30`` was accepted and shorted C, B and E to the substrate, and ``-nx 2 -span 10.55`` failed pSD.b.
     - breaks at other sizes
     - The opening is centred on the device outline, the least span is derived from that outline, and the build refuses a PCell whose outline differs from the plan's.
     - tests ``ring-7`` and ``ring-8`` (least span at Nx 1, 2 and 10, one grid step less refused); ``ring_nx10``, ``ring_min`` and ``ring_max`` clean in DRC and LVS in ``signoff run signoff/tiles.toml``
     - closed
   * - T3
     - The datasheet called the mirror's error an Early term, but the npn13G2 model has self-heating on. The apparent Early voltage is 23.77 V with it and 264.5 V without.
     - the datasheet misled
     - The datasheet states the electrothermal mechanism, and the hand check simulates the unit with and without self-heating and prints the base-current, Early and self-heating terms apart.
     - ``benches/mirror_hand.tcl`` in ``make test``, for all four mirror cells (``mirror_s`` at tt: -0.249 %, +0.079 % and +0.801 %)
     - closed
   * - T4
     - The hand check guarded only ``mirror_s`` at tt, so a flipped sign of ``ratio_error_l`` or a doubled ``mirror_l`` reference current still passed.
     - a wrong figure went unguarded
     - ``mirror_l`` is compared with its own hand figure too, and both faults are planted as patches.
     - the two ``[[fault]]`` entries of ``signoff/tiles.toml``, both caught in ``signoff run signoff/tiles.toml``
     - closed
   * - T5
     - The ratio rows carry no mismatch, and the datasheet did not say so.
     - the datasheet misled
     - The datasheet gives each size's ratio sigma from a fixed-seed 40-sample run beside the rows.
     - ``signoff sim signoff/tiles.toml mirror --samples 40`` in ``make test`` (8.46 % for ``mirror_s`` and 7.07 % for ``mirror_l``)
     - closed
   * - T6
     - The PDK's npn13G2 mismatch model draws one area factor per instance with a 10 % sigma whatever the emitter count. The same 40-sample run gives 10.4 % for ``mirror_nx5`` and 12.0 % for ``mirror_nx10``, no better than 8.46 % for ``mirror_s``. A QR made larger in emitters, as the plan's bias network intends, therefore does not lower the simulated sigma of Q1's current. The pair bench's 30-sample run shows the same (``pair_l`` at Nx 4 reads 3.21 mV of offset sigma against 2.48 mV for ``pair_s`` at Nx 1, both with two instances per side).
     - misses a row in simulation
     - The datasheet states it. The bias network must meet its 4 % sigma by the number of QR and Q1 instances, not by their emitter count.
     - ``bias`` bench's mismatch run (``make bias``): 3.17 % with ten QR and fifty Q1 instances
     - closed
   * - T7
     - The PCell writer stopped its KLayout script with ``sys.exit(message)`` on a refused PCell, a missing library or an unlabelled pin box. KLayout then ends with status 0 and prints nothing, so the build failed only as "klayout wrote no GDS" without the reason, and the rppd PCell, whose pin boxes carry no labels, could not be placed.
     - a fault was reported without its cause
     - The script writes the reason to standard error and ends with status 1. A PCell without pin labels is placed through an argument of ``tiles::pcell::build`` that lists it by its outline alone.
     - tests ``pcell-1`` (a refused PCell's reason reaches the error) and ``pcell-2`` (the rppd PCell with and without a named pin list)
     - closed
   * - T8
     - The ring tile accepted spans up to 200 um around one npn13G2 whose collector N+ lies 0.755 um off the opening's centre. The ring is the cell's only contacted tie, so ``ring_l`` (60 um) and ``ring_max`` (200 um) put that N+ 29.2 um and 99.2 um from it, past LU.b's 20 um. The PDK's deck passed both, because it counts the PCell's own uncontacted p+ ring as a tie.
     - breaks a layout rule
     - The span is limited to 40 um, so every point of the opening lies within 20 um of the ring, and ``ring_l`` and ``ring_max`` are drawn at 40 um.
     - ``check/latchup_tie`` on every tile in ``make test``; tests ``ring-3``, ``ring-4`` and ``latchup-1``
     - closed
   * - T9
     - ``cmim_big`` spaced its 73 um units 1.76 um apart, which leaves 0.56 um between Metal5 bottom plates 74.2 um wide over a 73 um run, under the 0.6 um of M5.f.
     - breaks a layout rule
     - The cmim procedure asks 1.8 um between units whose sides both pass 8.8 um, and ``cmim_big`` is drawn at 1.8 um.
     - ``check/wide_metal_space`` on every tile in ``make test``; tests ``cmim-5b`` and ``wide-space-1``
     - closed
   * - T10
     - On this machine the PDK's DRC deck, as ``signoff`` runs it, reports none of M1.e, Mn.e, Mn.f and TM2.bR where two lines face each other: two Metal1 lines 0.4 um wide and 0.2 um apart over 2 um, and two Metal5 plates 20 um wide and 0.3 um apart over 20 um, pass it. Its separation of a metal from its own wide part finds no pair, so the T9 layout was signed off.
     - a layout rule goes unchecked by sign-off
     - None in the project, because the sign-off command and the PDK deck are not the project's. ``check/wide_metal_space`` stands in on every tile, and ``part:rule_wide_space`` stays on ``signoff/pending`` with a ``tool:`` reason.
     - a trial run of ``signoff run --only drc`` on those two cases, which passed them (not repeated in CI); ``check/wide_metal_space`` on every tile in ``make test``
     - open
   * - T11
     - The spiral PCells draw a larger coil than asked, without a message, for an inner diameter under their least. Trial cells at 30 um width failed Slt.c.TM2 (TopMetal2 over 30 um needs slits) at the bends and lead joints, and an inductor marker over 400 um across failed GFil.i.
     - a tile would be drawn wrong
     - The spiral procedure refuses a diameter under the PCell's least, a width over 20 um and a marker over 400 um, and ``spiral_max`` and ``spiral_tap_max`` hold the greatest sizes at 400 um.
     - tests ``spiral-model-8`` and ``spiral-model-9``; DRC and LVS of the four extreme spiral cells in ``signoff run signoff/tiles.toml``
     - closed
   * - T12
     - The npn13G2 straps, buses and vias did not grow with Nx: one 0.6 um Metal1 strap per collector, 0.8 um Metal1 buses and two Via1 cuts in each side B lead, whatever Nx. At 0.1 mA per emitter ``pair_nx10`` put 1.67 mA/um in a strap, 1.25 mA/um in the C1 bus and 0.5 mA through each Via1 cut, against the kit's 1 mA/um and 0.4 mA. ``signoff`` checks no current density.
     - fails in the field
     - Each npn13G2 tile takes a rated collector current per emitter (default 0.1 mA, which covers Q1's 71.1 uA), sizes its straps, buses and via arrays from Nx times it with the base current at beta 100, solves its wiring network at that current and refuses a rating that puts an element over the kit's limit or needs a strap wider than the collector pin. The limits are read from the kit's tech LEF, the via figures per cut. The worst density of every mirror and pair cell is printed: at most 99.9 % (``pair_nx10``), and 17.0 % in ``mirror_s``, which the hand check gives. ``mirror_q1`` holds Q1 and QR at the bias network's counts (10 and 50 units of Nx 1) with split base and emitter ports. The temperature at which the kit's figures hold was not found in the kit's text files, and its process specification could not be read here.
     - tests ``current-1`` to ``current-12`` (the kit's limits and garbled LEF cases, nets, densities in both orders, a density just past the limit, the ``mirror_s`` hand check, rating refusals, interleave and split ports); the density lines of ``benches/mirror_wiring.tcl`` and ``benches/pair_hand.tcl`` in ``make test``; ``mirror_q1``, ``mirror_nx10`` and ``pair_nx10`` in ``signoff run signoff/tiles.toml``
     - closed, but ``mirror_q1``'s single row of 62 units does not match the floorplan's five rows of twelve, and with both emitter ports at 0 V its wiring error is -7.25 % (on ``signoff/pending`` under ``part:bias``)
   * - T13
     - Every cmim dummy had both plates on MINUS, so the dummies and frame made up about 90 % of MINUS's Metal5. Extraction of one active unit in its ring gave MINUS to substrate 10.1 fF at 5.8 um (20 %) and 23.5 fF at 11.55 um (11.7 %), on the node of the bank's switch.
     - misses rows
     - The dummies and frame form a port of their own, DUM, which the level above grounds. The active bottom plates are joined among themselves by Metal5 bars in their margins, and MINUS leaves on a Metal4 lead. ``cmim_unit_s`` and ``cmim_unit_l`` are signed off at 3 um spacing, and extraction gives MINUS to substrate 2.60 fF and 5.64 fF and MINUS to DUM 3.12 fF and 5.31 fF, 11.3 % and 5.5 % of the units to ground in all.
     - tests ``cmim-16`` to ``cmim-17`` (Metal5 nets apart, the lead, its range and the labels) and ``cmim-substrate-1`` to ``-5``; ``benches/cmim_substrate.tcl`` after ``signoff extract`` in ``make test``, with a hand figure from the ITF stack (2.32 fF against 2.60 fF); the cmim cells in ``signoff run signoff/tiles.toml``
     - closed for the tile; the bank search that takes the figures is not built yet (``part:bank``)
   * - T15
     - Lesser findings: the strap offset was printed for two of the four pair cells; the pair's sides differ in parasitics and the datasheet did not say so; the offset sweep's stated resolution was its interpolation; the rppd wiring was explained by the wrong mechanism; the rppd straps carried no stated rating; the pair's plan accepted an inner dummy that its schematic generator refused.
     - the datasheet misled; an accepted size could not be signed off
     - ``benches/pair_hand.tcl`` prints the strap offset of all four pair cells (``pair_nx10`` +208.39 uV, ``pair_long`` -8.18 uV). The datasheet gives the sides' parasitics from ``signoff extract`` of ``pair_s`` (B1 and C1 to SUB 2.79 fF and 2.98 fF, B2 and C2 1.54 fF and 1.63 fF, 4.5 ohm of Via1 in each side B lead), the sweep's 50 uV step as its resolution, the rppd end terms that ``postsim=1`` removes against the extracted wiring, and the rppd rating (0.3 mA). The plan of the mirror and the pair refuses an inner dummy.
     - tests ``pair-2`` and ``pair-2b`` (DABDBAD refused by both plans), ``rppd-20`` (the rating at both extreme sizes); the pair lines of ``make test``
     - closed

Review of the sizing procedure
------------------------------

One reviewer who had no part in the sizing read the requirements, the plan, the procedure's report and its code, and ran ngspice on the sized schematic. Each row is a fault shown there with its failing case. The first two changed the procedure, and the third changed its report.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - P1
     - The procedure judged the corners at 5.0 GHz only and the other bands at tt with C_m free, and printed -13.35 dB as the chosen input's worst figure. With one C_m per band held over the three corners, as a fixed code holds it, that input (L_c 1.3 nH) reached -10.34 dB at 6.0 GHz (slow_hot) and -11.98 dB at 4.5 GHz (fast_cold), and the other L_c of its table did no better at 6.0 GHz.
     - misses a row on silicon, report misleads
     - Step 4 scans C_m at the three corners at once for every candidate, tries L_m off its 5.0 GHz value as well, and takes the candidate whose narrowest -10 dB range of C_m held over the corners is widest. With the leads, ground routes, straps and bank-to-base route of the floorplan in the netlist, the chosen input (L_c 1.1 nH, 1.349 nH with its lead and the ground route of NB's bypass, and L_m 2.195 nH) holds every band at -10 dB over at least 30.2 % of C_m, but its worst corner is -11.19 dB at 6.0 GHz (slow_hot), so the plan's -12 dB condition for laying out the bank is not met at schematic level (``make procedure`` on the commit that added the ground routes). Finding that margin is left to the bank search.
     - step 4 and the band table of ``make procedure`` (doc/procedure.md); tests ``procedure-32``, ``procedure-36`` and ``procedure-37``
     - open
   * - P2
     - The check of NF from ``.noise`` at 50 ohm against NF from C_A could not fail, because 50 ohm was one of the four impedances of the fit, whose exact solution gives its inputs back. A fit with the sign of Im(C_A12) flipped still passed it, and step 6 passed that flip too (0.064 dB inside 0.2 dB), while Zsopt moved to its conjugate.
     - a check cannot fail
     - The fit takes 100, 25, 50 + 50j and 50 - 50j ohm, so 50 ohm is a prediction. A fifth source of 75 + 25j ohm is held out as well, because no resistive source sees the sign of Im(C_A12), and it is held to the same 0.02 dB.
     - step 7 of ``make procedure``; tests ``procedure-23`` (the fit holds no 50 ohm) and ``procedure-35`` (the flipped fit passes at 50 ohm and fails at 75 + 25j ohm)
     - closed
   * - P3
     - The report blamed Q2 and the cascode node for C_A22 being 2.6 times equation 3.15. Q1 alone at the same Vce gives 4.189e-4 S, still 2.2 times the approximation, so those explain only a quarter of the gap.
     - report misleads
     - Step 2 prints Q1 without Q2 beside the cascode, and the report gives the split and names terms that equation 3.15 leaves out.
     - step 2 of ``make procedure``
     - closed

Held on review, on the sizing before these repairs: stability from 1 GHz to 20 GHz at the three corners and 1.35 V to 1.65 V (least K 36.2, least mu 1.044), Q1's Vce of 0.434 V at 1.35 V, 0 C and hbt_wcs, the greatest Vce at 1.65 V (0.911 V for Q2), the netlist's figures against the sizing (within 1e-4 dB), the 290 K normalisation against ngspice's own ``.sp`` noise figure, and the picks of steps 4 and 5 from their printed tables. The repaired procedure prints the stability factors of the chosen point at each corner (least K 36.84, least mu 1.044).

Review of the plan for the bank and the bias layout
---------------------------------------------------

Rows 22 to 26 come from a review of the plan for the repairs, the bank and the bias layout, worked by reading and arithmetic. Only row 25 has been acted on so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - 22
     - The mirror tile joins every base to one bus and every emitter to one strap, but the bias network needs QR's base apart from Q1's and QR's emitter apart from Q1's. A ``bias`` cell drawn from the tile cannot match its schematic.
     - blocks sign-off
     - The mirror tile gets an option with base and emitter ports for each group, and its wiring, current and centroid checks run on the split nets. Not built yet.
     - the mirror cell at the bias network's counts, signed off with split ports
     - open
   * - 23
     - With one area factor per npn13G2 instance (sigma 10 %), Q1's current sigma is about 10 % times the root of 1/Nr + 1/No. Five Nx 10 units for Q1 and one for QR give 11 %, so the Monte Carlo row fails.
     - misses a row
     - Instance counts are set by the formula at one Nx. The procedure sizes Q1 as 50 units of Nx 1 with QR at one unit for each five (``make procedure``, step 1).
     - the bias bench's 40-sample mismatch run (``make bias``): Q1's current sigma 3.17 % at tt, 27 C, 1.5 V
     - closed
   * - 24
     - The bank search could fix the band codes on the spiral model before its repair and without the cmim unit's substrate capacitance, and nothing would rerun it.
     - misses rows on silicon
     - The bank starts after both repairs, and the spiral repair reruns the bank search and the LNA's schematic rows.
     - the bank search report, rerun; not built yet
     - open
   * - 25
     - Every inductor is to be sized with its lead from the floorplan, but no floorplan existed before ``lna_core``'s layout, and a 150 um lead is about 0.11 nH, nearly all of Le.
     - misses rows
     - ``design/floorplan.tcl`` gives the core's outline, each spiral's pins and side, each lead's path, layer and width, and Q1's rows. The route model reads it, ``make procedure`` sizes every inductor with its lead (L_e 189 pH with 40.55 pH of lead and strap), and ``floorplan::check`` holds the sized spirals' markers 20 um apart. The ``lna_core`` layout is not drawn yet, so nothing is checked against it.
     - tests ``routes-22`` to ``routes-27``; the route table (doc/route_table.md); the layout check, not written yet
     - open
   * - 26
     - Start-up was to be ramped only at slow_hot and fast_cold, never at slow devices and 0 C with 1.35 V, and never where a start-up circuit may fail to let go (ff, 85 C).
     - fails in the field
     - Ramps also at ss with wcs at 0 C and at ff with bcs at 85 C, both at 1.35 V.
     - ``make bias`` (``benches/startup.tcl``): the reference reaches its operating point within 1 % in each of the eight ramps
     - closed

Review of the input loop and the leads
--------------------------------------

Rows 28, 29, 36, 48 and 51 come from a review of the route model and the sized schematic, which added paths to the netlist and solved the leads' sections on its own. Its figures before the repair are that review's; every figure after it names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - 28
     - Q1's emitter current returned from L_e's ground pin to the input's ground, about 260 um away, through no route; GND was ideal. With 100 pH there and the codes chosen again, worst-corner S11 at 4.5 GHz read -10.37 dB, and with 150 pH -9.37 dB (fast_cold).
     - misses a row
     - L_e's ground, L_m's ground and the ground of NB's bypass (at L_c's return) each reach the block's ground point, the RFIN pad's ground, by a drawn ground route that the floorplan gives and the route model carries as a group of its own, with its own ground node in every bench; VCC's source returns at the same point, so L_e's ground route (89 um and 25 um of 20 um TopMetal2, 51.5 pH) lies in Q1's emitter path. The route shunts go to the GND port of ``lna_test``. The procedure sized L_e and L_c again with them: the worst corners read -13.19, -15.49, -12.08 and -11.19 dB at 4.5, 5.0, 5.5 and 6.0 GHz.
     - ``make procedure`` and ``make routes`` (doc/procedure.md, the route table's loops: Q1's emitter path 225.4 pH and 0.768 ohm at 5 GHz); tests ``routes-22`` to ``routes-25``; the bank search on the ground routes, not built yet
     - open
   * - 29
     - Leads were modelled as lone slabs (1.15 times DC at 5 GHz); a filament solution gives 1.38 times for a lone 150 um by 10 um TopMetal2 bar and 0.541 ohm against 0.380 ohm with its return 5 um away.
     - figures false
     - Each route on TopMetal2 or TopMetal1 takes its R and L at the frequency from ``models/crowding.py``'s filament solution of its section, alone or with its return, the same solver as the spiral model's; the slab formula stays as a check on lone lines and for the thin metals. The bar reads 1.393 and the pair 0.556 ohm (1.685 times DC).
     - tests ``routes-33`` (an own filament solution in the test, within 3 %, and the review's figures, within 5 %), ``routes-34`` (DC exact, the tables at their nodes), ``routes-35`` and ``routes-5``
     - closed
   * - 36
     - lead_lmo_2 passed 5.4 um from L_load's marker, and leads were not checked against markers; 50 um of lead_le and 127 um of lead_lc lay inside the core outline, where extraction would count them again.
     - double count
     - ``floorplan::check`` measures every lead part and ground route against every other spiral's marker and against every other spiral's leads and ground routes; a lead's part inside the core runs alone and carries its length as ``inside``, whose shunt the model drops (series L and R kept, since extraction gives neither). S22's worst corner at each band is not printed yet: step 5 of ``make procedure`` prints S22 at tt for the four bands and the summary at the three corners at 5.0 GHz only.
     - tests ``routes-24``, ``routes-28``, ``routes-31`` and ``routes-32``; the route table's in-core column; the worst-corner S22 per band, not built yet
     - open
   * - 48
     - A ground route drawn beside a lead as its return, modelled again as its own group, would add about 36 pH to Q1's emitter path.
     - misses rows on silicon
     - A return drawn beside its lead is modelled once, in that lead's loop; the ground route starts where the return leaves the lead, at the core's edge, and each piece of metal is one route element.
     - the route table (doc/route_table.md), which lists every conductor once; test ``routes-22``
     - closed
   * - 51
     - The spiral and route elements gave their 5 GHz resistance at DC, so Q1's DC emitter path read 0.479 ohm in the amplifier's netlist where the copy was sized for 0.4232 ohm.
     - misses a row
     - Every route and spiral element is its DC resistance in series with R_x parallel to L_x, which give the 5 GHz R and L at 5 GHz and the DC resistance at DC; the copy is sized against the DC path (now 0.4933 ohm with L_e's ground route).
     - tests ``routes-36`` (ngspice's DC emitter path against the hand sum), ``routes-21`` and ``spiral-model-6`` (DC and 5 GHz figures of the elements); ``bias-1``
     - closed

Review of the route model
-------------------------

Rows R1 and R2 were found while the route model and the floorplan were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - R1
     - The plan and row 19 give a centre-fed emitter strap of 110 um by 5 um about 6 pH (one twelfth of the bar's 92.4 pH is 7.7 pH). Both take the inductance per length as constant and leave out the mutual term of the two halves, whose currents run away from the feed in opposite senses. The energy sum gives 4.29 pH, and a hand figure with that term 4.83 pH. From one end it gives 28.39 pH against the one-third rule's 30.81 pH.
     - report misleads
     - The route model takes the energy sum of the current profile, and doc/routes.md gives both hand figures and the reason for the gap.
     - tests ``routes-6``, ``routes-7`` and ``routes-10``
     - closed
   * - R2
     - The plan's 110 um strap across fifty emitters holds for five Nx 10 units. The procedure sizes Q1 as 50 units of Nx 1 with 10 QR units among them, and in one row of the mirror tile (6.3 um a unit) they span 378 um, where a centre-fed Metal2 strap 5 um wide has 0.554 ohm and 22.2 pH.
     - misses rows
     - The floorplan puts Q1 and QR in five rows of 12 units, each row with its own strap, joined at their centres by a TopMetal1 spine: 0.0543 ohm and 2.99 pH for the emitters. The mirror tile draws one row only, so the rows wait for the tile's split-port option.
     - test ``routes-9`` (the rows' hand figure) and the route table; the mirror tile with rows, not built yet
     - open
