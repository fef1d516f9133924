# Polycont pads at several heights

Every polycont pad used to sit in the one polycont row (1.075 to 1.245 um), and the middle band sets the width of both clock gates (see Area of the clock gates, section Where the width goes). The generator now knows three more rows, low, high and top, and a pad may take one where the devices at its key are narrow enough. This note is the plan as built. The changes that the Pad heights review asked for are listed at the end, by their ids in the design review.

## Rows

spec/template.toml keeps `[rows] polycont` as the li1 track and the middle row, and `[rows.pads]` names the other rows by their polycont spans. RowPlan derives everything else from the rule table:

- the highest n diffusion top under the pad, from licon.14, npc.4 to the npc that the pad needs, and poly.4 to its poly pad
- the lowest p diffusion bottom over the pad, from licon.9 (as the tech combines it with psd.5a), npc.4, poly.4, and psd.5a to the psdm notch
- an npc bump where the polycont with licon.15 leaves the npc band, drawn from the band edge, so that it always joins the band
- a psdm notch where the polycont with licon.9 as drawn (0.11 um to psdm) reaches the psdm band, as wide as the polycont plus licon.9 on each side (0.39 um, over psd.2)

| row | polycont (um) | n width at most | p width at most | npc bump (um) | psdm notch (um) |
|---|---|---|---|---|---|
| low | 0.845 to 1.015 | 0.42 | 1.05 | 0.745 to 0.975 | none |
| middle | 1.075 to 1.245 | 0.65 | 1.005 | none | none |
| high | 1.415 to 1.585 | 0.65 | 0.665 | 1.345 to 1.685 | 1.355 to 1.695 |
| top | 1.660 to 1.830 | 0.65 | 0.42 | 1.345 to 1.930 | 1.355 to 1.940 |

The middle row must clear the template's widest devices, and every other row must clear at least one device pair of the template's widths, or the template fails to load. licon.9 as drawn is a row of the rule table, so the proof checks it everywhere, and compaction keeps it through the notch, which psdm never enters. The middle row clears the psdm band by exactly that rule.

A pad may take a row at a key only if the row clears every diffusion shape at every key its poly bar crosses: gates, pieces with their shoulders, and pieces that pass under a half column. Column 3 of igls_icg_1 (n only, with the 1.0 um p piece passing over it) therefore takes low and middle only, and column 5 (p only) takes all four.

## Track model

`tracks.routings` takes the rows a pad may use. With the middle row alone it builds exactly the model it built before. With more rows, each pad literal is a group, a key and a row, and its polycont, li1 pad, li1 drop to the li1 track and via stack take the row's height. A via never stacks on its own pad's polycont, per row. The pads' poly, npc bumps and psdm notches are layers of the model with poly.2, npc.2 and psd.1, and a pad whose polycont, bump or notch comes within a rule of the devices at a neighbouring key counts as crowded. An infeasible model is solved again with one assumption literal per pad group, and the failure names the groups in CP-SAT's sufficient assumptions (`CELL / tracks / CP-SAT: ... no routing holds the pad of NET (columns A to B)`).

We measured this model in the build (every row, 8 level assignments and 8 pad variants, one core each, working tree of this change):

| cell | largest solve | tracks CPU | narrowest against the middle rows |
|---|---|---|---|
| igls_tbuf_1 | 1,357 conflicts, 0.18 units | 9.1 s, from 2.2 s | all pads middle, no change |
| igls_latp_1 | 10,056 conflicts, 2.46 units | 52.8 s, from 3.4 s | all pads middle, no change |
| igls_icg_1 | count limit hit (94,793 conflicts, 20.0 units) | 285 s, build failed | none |
| igls_icg_2 | count limit hit (84,424 conflicts, 20.0 units) | 272 s, build failed | none |

With every level fixed to the incumbent's, the clock gates solve (largest solve 20,409 conflicts and 0.77 units on igls_icg_1, 29,925 conflicts and 1.21 units on igls_icg_2, four routings in 31 s and 39 s), but the cheapest routings compact to 8.755 and 9.175 um against 8.515 and 8.935 um for the middle rows. The flat crowding weight rewards staggered pads that the compactor then spreads for strips, vias and bumps. The coarse x model of the plan was not built, so the build does not use this model.

## Build

The build first runs the routing search of a single row, unchanged, and keeps its narrowest as the incumbent. It then moves pads of the incumbent to other keys and rows, one pad at a time and then two neighbouring pads together, compacting each move and keeping it while the least width falls. Levels stay, and each trunk is cut or stretched to its net's terminals. A move whose row clears no device at every key its bar crosses, or puts the polycont under its own net's via, is not tried, and a pad that carries a strap access stays. Compaction refuses any other clash in a slot, and `make prove` checks the result. The number of compactions is bounded by `[rows] pad_moves`. The moved routing is kept only if it takes fewer sites, so a cell that gains nothing keeps its layout exactly.

`pad_moves` is 0 in the template, which keeps every pad in the middle row, because no cell gains a site (see Results).

## Sketch, compaction and proof

- The polycont, poly pad, li1 pad and poly bar are drawn at the row's height. A half column's poly runs to its group's row. A pad off the middle row reaches the li1 track through a contact-wide li1 drop, as it reaches a via.
- The npc bump and psdm notch are sketch shapes tied to the polycont in x (licon.15 and licon.9 either side). Compaction spaces a bump by npc.2, npc.4 and licon.13 from the rule table, and a notch by psd.5a from p diffusion and psd.1 from another notch. Both keep their whole rule from the cell edge (npc.2 and psd.1), so an abutting cell's npc or psdm that reaches its own side leaves no notch.
- The layout adds the bumps to the npc mask hint and cuts the notches out of the psdm band. The proof checks them as it checks the bands.

## Results

The runs were `/usr/bin/time` on `PYTHONPATH=python .venv/bin/python -m iglatchslice.build --out DIR CELL`, one core each and four builds at a time on cores 2 to 5, for an unmodified copy of commit 32ef5ef and for the working tree of this change with `pad_moves` 0 and 400. Build CPU is user plus system time of the whole command, Magic included.

| cell | sites (least width), 32ef5ef | sites (least width), this change | least width after moves | compactions of moves | build CPU, 32ef5ef | build CPU, pad_moves 0 | build CPU, pad_moves 400 |
|---|---|---|---|---|---|---|---|
| igls_clkinv_2 | 4 (1.810 um) | 4 (1.810 um) | no pad may leave the middle row | 0 | 2.3 s | 2.4 s | 2.4 s |
| igls_clkinv_4 | 7 (3.100 um) | 7 (3.100 um) | no pad may leave the middle row | 0 | 2.9 s | 2.7 s | 2.7 s |
| igls_latp_1 | 12 (5.520 um) | 12 (5.520 um) | 5.370 um | 234 | 10.1 s | 9.9 s | 30.9 s |
| igls_tbuf_1 | 8 (3.620 um) | 8 (3.620 um) | 3.620 um | 102 | 5.1 s | 5.6 s | 8.5 s |
| igls_icg_1 | 19 (8.515 um) | 19 (8.515 um) | 8.370 um | 400 | 63.1 s | 62.9 s | 147.4 s |
| igls_icg_2 | 20 (8.935 um) | 20 (8.935 um) | 8.745 um | 400 | 61.6 s | 64.8 s | 152.3 s |

With `pad_moves` 0 every .mag equals the one of commit 32ef5ef, and the track solves are the same (at most 6,786 conflicts and 0.76 deterministic units, on igls_icg_1). The build CPU of the two commits differs only by run-to-run noise; the machine ran the clock gates at about 61 s here against 41 s in an earlier run of the same commit. With 400 moves every cell keeps its middle-row layout, because no move saves a site, and the clock gates cost about 85 s more each.

The moves gain 0.145 um on igls_icg_1, 0.19 um on igls_icg_2 and 0.15 um on the latch. igls_icg_1 misses 18 sites (8.280 um) by 0.090 um, and igls_icg_2 misses 19 sites (8.740 um) by 0.005 um. Both stay 4 sites over their area rows (15 and 16). The moved layouts of igls_icg_1, igls_icg_2 and igls_latp_1 were drawn and proved as well (a script that runs `build.generate` with the moved routing kept whatever its sites, then `proof.prove`), and Magic's DRC of the moved latch reports the tap rules only, as for every logic cell without taps. Starting the moves from ten of the 16 routings of igls_icg_2 (single moves), or adding pairs of moves, a change of li1 pad shape or a change of one net's level from the best of them, found nothing under 8.745 um (scripts that call the same moves outside the build).

The longest path of igls_icg_2 after the moves (M's pad at column 9 high, GCLK_B's pad on its gate) holds nine li.3 arcs between strips or drops and pads, five poly.2 arcs, two met1.2 arcs between the vias of M and CLK, a diffusion break (diff/tap.3) and the device rows (licon.11, diff/tap.1, poly.1a). The poly.2 arcs face pads that cannot stagger: EN_B and CLK_B, and CLK and GCLK_B, whose columns allow the low and middle rows only, which face each other in every pair, and M_B's pad between two full columns. The path was printed by a script that rebuilds the routing and walks back from the widest edge. Pads alone therefore do not close the rest, as the review's bound said. More moves, other column orders and more starting routings were tried as well (Area of the clock gates, section Pad rows). Only igls_icg_2 with its clock inverter at the left end reached one site less, at five times the build time, and igls_icg_1 came no closer than 8.320 um, so neither was taken. The poly run that joins the p gate of one column to the n gate of the next is judged there as a bound.

## Review changes taken

- P1: licon.9 as drawn in the rule table, psdm notches over high and top pads, proof cases at 0.105 and 0.11 um.
- P2: bumps run from the band edge, with a proof case of a separate bump refused by npc.2.
- P3: bumps keep npc.2 from the cell edge, notches psd.1.
- P6: legal rows from every shape at the key, passing pieces included.
- P8: the single-row search runs unchanged first, and a moved routing must save a site.
- P9: the rows model was measured before it was used, and it is not used in the build.
- P11: the infeasible model names the pad groups of its sufficient assumptions.
- P12: the hand-made low pad is refused with licon.14 and npc.4 against the nfet.
- P13: bumps and notches of two pads keep npc.2 and psd.1 apart rather than being filled.

Not taken: P5 (a via over its own pad), P7 (diffusion boxes as arcs of a coarse x model) and P10 (no-good cuts on the coarse width), because the coarse x model was not built. P4 stands: pads alone leave both clock gates over their rows.
