# Area of the clock gates

The generator draws igls_icg_1 at 19 sites (least width 8.515 um) and igls_icg_2 at 20 sites (8.935 um). The area rows allow 15 and 16 sites. This note measures where the width goes in igls_icg_1 and what a few changes give. Every build below is `PYTHONPATH=python .venv/bin/python -m iglatchslice.build --out DIR igls_icg_1` on a copy of the worktree at commit 0ce6023, with the one change named, and each was built once. The run with 48 routings and the two bounds went through `build.generate` in the tracing script described below, without Magic. The LEF views that the unchanged generator built are identical to the committed ones past their first line.

## Where the width goes

igls_icg_1 has 12 columns from the layout intent, two of them half columns (CLK_B with an nfet only and CLK_B with a pfet only). The table gives the distance between the left edges of neighbouring gates in the built .mag, beside the least distance that the device rows of this placement need under our rules. That least distance is 0.43 um across a shared contact, 0.36 um across shared diffusion without a contact, and 0.95 um across a break.

| span | columns | built (um) | device rows need (um) | excess (um) |
|---|---|---|---|---|
| cell edge to gate 0 | | 0.635 | 0.40 | 0.235 |
| 0 to 1 | SCE, GATE | 0.680 | 0.43 | 0.250 |
| 1 to 2 | GATE, EN_B | 0.475 | 0.43 | 0.045 |
| 2 to 3 | EN_B, CLK_B (n only) | 0.425 | 0.36 | 0.065 |
| 3 to 4 | CLK_B, CLK | 0.830 | 0.43 | 0.400 |
| 4 to 5 | CLK, CLK_B (p only) | 0.645 | 0.43 | 0.215 |
| 5 to 6 | CLK_B, M_B | 0.360 | 0.36 | 0 |
| 6 to 7 | M_B, M | 0.480 | 0.43 | 0.050 |
| 7 to 8 | M, CLK (break in both rows) | 1.110 | 0.95 | 0.160 |
| 8 to 9 | CLK, M (break in the n row) | 1.075 | 0.95 | 0.125 |
| 9 to 10 | M, CLK | 0.680 | 0.43 | 0.250 |
| 10 to 11 | CLK, GCLK_B | 0.555 | 0.43 | 0.125 |
| gate 11 to cell edge | | 0.790 | 0.55 | 0.240 |
| total | | 8.740 | 6.580 | 2.160 |

The device rows alone would fit in 15 sites. The rest is the middle band between the rows. Every polycont pad sits in the one polycont row of the template (1.075 to 1.245 um), and each li1 strip that joins a p contact to an n contact, or reaches the li1 track or a via on the met1 tracks at 0.85 or 1.53 um, crosses or comes within 0.17 um of that row. In the kept routing 18 li1 shapes cross the band from 0.995 to 1.325 um (12 pads and 6 strips), each beside the next. A shape and its spacing take 0.34 um (0.17 um of li1 and li.3), so a gate with its pad and the contact strip beside it takes 0.68 um of the band against a gate pitch of 0.43 um in the rows.

We traced the longest path of the compaction arcs back from the right edge of the kept routing (a script outside the repository that rebuilds the cell through `build.generate` and keeps the predecessor of each edge in the longest-path search). The path of igls_icg_1 is 8.515 um long and consists of these rules.

| rule on the path | arcs | um |
|---|---|---|
| contact and via squares | 15 | 2.550 |
| li.3 | 11 | 1.870 |
| li.1 (strip width) | 5 | 0.850 |
| poly.2 (between poly pads) | 4 | 0.840 |
| licon.8 | 6 | 0.300 |
| poly.1a and diff/tap.1 (gates) | 4 | 0.600 |
| met1.2 and met1.5 (vias of M and CLK on neighbouring tracks) | 6 | 0.520 |
| licon.11, licon.5a, diff/tap.3 and the two edge margins | 12 | 0.975 |
| joins of contacts to their strips, vias and gates (one carries length, the CLK pad centred on gate 10) | 14 | 0.010 |

The path of igls_icg_2 (least width 8.935 um) also has 11 li.3 arcs (1.870 um), with 5 poly.2 arcs (1.050 um).

## The kit's sky130_fd_sc_hd__sdlclkp_1

We read the kit's .mag of sky130_fd_sc_hd__sdlclkp_1 (6.90 um, 22 transistors). It has 11 poly columns and no half column, so every column has a p and an n gate. The p gate of column 2 and the n gate of column 3 are one poly shape, with a horizontal poly run between them at 1.215 to 1.365 um, so the two clock phases of the latch swap rows without an extra column. Each row is three pieces of diffusion, with breaks after columns 5 and 7 in both rows. The gate pitch is 0.42 um across a shared contact and 0.94 um across a break.

Its 12 polycont pads stand at six heights, with centres at 0.87 um (two), 1.05, 1.16 (six), 1.19, 1.52 and 1.74 um (two). The two low pads sit over columns 2 and 3, whose n devices are 0.36 um wide, and the two highest over columns 3 and 4, whose p devices are 0.42 um wide, so neighbouring pads there do not face each other at one height. Two met1 runs, each between two vias, lie at 0.78 to 0.92 um and 1.46 to 1.60 um, the heights of our tracks at 0.85 and 1.53 um.

## Changes tried

| change | kind | columns, breaks | sites | least width (um) |
|---|---|---|---|---|
| none (committed) | | 12, 5 | 19 | 8.515 |
| 24 level assignments and 24 pad variants instead of 8 and 8 (48 routings) | generator constant | 12, 5 | 19 | 8.515 |
| columns `... M_B M M CLK CLK GCLK_B` (shared M pad and CLK pad) | intent | 12 | no routing | |
| columns `... M_B CLK M M CLK GCLK_B` | intent | 12 | no routing | |
| columns `CLK GATE SCE EN_B CLK_B CLK CLK_B M_B M M CLK GCLK_B` (clock inverter at the left end) | intent | 12 | 19 | 8.640 |
| no column order in the intent | intent | 11, 6 | no routing | |
| feedback nfet stack swapped (MNF at M, MNFC at VGND), CLK_B in one full column, columns `SCE GATE EN_B CLK CLK_B M_B CLK M CLK CLK M GCLK_B` | schematic and intent | 12, 5 | no routing | |
| li.3 dropped (the dropped_rule fault) | bound, not legal | 12, 5 | 16 | 7.275 |
| li.3 dropped and no poly.2 arc at a poly pad or poly bar | bound, not legal | 12, 5 | 15 | 6.895 |

The 48 routings come from LEVEL_CANDIDATES and PAD_CANDIDATES in build.py set to 24. The first bound is the dropped_rule fault patch applied to a copy, and the second adds to that copy a skip of every poly.2 arc whose shapes include a poly pad or poly bar. Neither bound is a legal layout.

"No routing" means that track assignment found the placement infeasible ("the li1 track and the free met1 tracks cannot hold every join, polycont and strap access of this placement"). No change gave a narrower legal cell, so the generator and the intents are unchanged, and the proof, Magic DRC and the test suite were not run on any variant. The schematic change was only built, and its glitch and balance rows were not run.

With li.3 dropped the path runs through seven poly pads side by side at a pitch of 0.48 um (polycont, licon.8 on both sides and poly.2), then the two n-row breaks beside the clock inverter, then the met1 vias of GCLK_B and CLK. With the pads also free, the cell compacts to 6.895 um, 0.005 um under 15 sites, and the path runs through the two n-row breaks, poly.7 at the unequal gates and three met1.2 arcs between vias on neighbouring tracks.

## What 15 sites would take

The two bounds show that a middle band with no cost at all would only just reach 15 sites with the present placement. Reaching 15 sites with margin would take both of the kit's measures.

- Pads at more than one height. Pads over columns whose n or p devices are narrow could sit below or above the present polycont row, so that neighbouring pads and strips no longer face each other in one band. This needs a second polycont row in the template, its npc cover, and a pad height choice in track assignment.
- No half columns. One poly shape that joins a p gate in one column to an n gate in the next would hold the latch in 11 columns, as the kit does. Track assignment and the sketch would need a poly run between columns.

Either is a change to every cell's generator path, and the four cells that are built now would have to stay byte-identical. Neither was attempted here.

## Pad rows

The generator now has polycont rows below and above the middle one (Polycont pads at several heights). Its build moves pads of the narrowest routing to other keys and rows, and keeps the result only when it saves a site. We ran the study again with the longest-path command, `PYTHONPATH=python .venv/bin/python -m iglatchslice.widthpath CELL`, and with `--moved` for the routing that the moves end on. The runs were on 2026-12-21, pinned with `taskset -c 6,7`, in a copy of the working tree of the pad rows change with `pad_moves` set to 400 in spec/template.toml. The command rebuilds the cell through `build.generate`, walks the compaction arcs of the routing back from the right edge, and stops unless the path comes to the least width that generation reports.

The kept layouts are the ones of the first study, figure for figure, because no move saved a site. The moves end here:

| cell | least width, middle row (um) | least width after moves (um) | one site less needs (um) | short by (um) |
|---|---|---|---|---|
| igls_icg_1 | 8.515 | 8.370 | 8.280 | 0.090 |
| igls_icg_2 | 8.935 | 8.745 | 8.740 | 0.005 |

Rules on the path after the moves:

| rule | igls_icg_1 arcs | um | igls_icg_2 arcs | um |
|---|---|---|---|---|
| contact and via squares | 15 | 2.550 | 18 | 3.060 |
| li.3 | 8 | 1.360 | 9 | 1.530 |
| poly.2 | 4 | 0.840 | 5 | 1.050 |
| li.1 | 3 | 0.510 | 3 | 0.510 |
| met1.2 and met1.5 | 8 | 0.720 | 6 | 0.520 |
| licon.8 | 6 | 0.300 | 8 | 0.400 |
| licon.11, licon.5a, diff/tap.3 and the edge margins | 11 | 0.870 | 14 | 1.085 |
| gates (diff/tap.1, poly.1a) | 3 | 0.450 | 4 | 0.600 |
| met2 access stub of GCLK | 1 | 0.780 | | |
| joins | 10 | -0.010 | 11 | -0.010 |
| total | 69 | 8.370 | 78 | 8.745 |

The moves take three li.3 arcs off the path of igls_icg_1 and two off that of igls_icg_2, and shorten the span from gate 8 to gate 9 to the 0.95 um that the diffusion break needs. The poly.2 arcs stay. They lie between pads that cannot stagger: EN_B and CLK_B, and CLK and GCLK_B, whose columns allow the low and middle rows only, which face each other, and M_B's pad between two full columns. The rest is the strips and strap drops that cross the middle band at every height, as the second bound of the design review's Pad heights review (P4) found, and the vias of M and CLK side by side on neighbouring met1 tracks. The spans after the moves:

| span | columns | igls_icg_1 built (um) | igls_icg_2 built (um) | device rows need (um) |
|---|---|---|---|---|
| cell edge to gate 0 | SCE | 0.710 | 0.750 | 0.40 |
| 0 to 1 | SCE, GATE | 0.680 | 0.680 | 0.43 |
| 1 to 2 | GATE, EN_B | 0.475 | 0.475 | 0.43 |
| 2 to 3 | EN_B, CLK_B (n only) | 0.425 | 0.425 | 0.36 |
| 3 to 4 | CLK_B, CLK | 0.830 | 0.830 | 0.43 |
| 4 to 5 | CLK, CLK_B (p only) | 0.645 | 0.645 | 0.43 |
| 5 to 6 | CLK_B, M_B | 0.360 | 0.360 | 0.36 |
| 6 to 7 | M_B, M | 0.480 | 0.480 | 0.43 |
| 7 to 8 | M, CLK (break in both rows) | 1.110 | 1.110 | 0.95 |
| 8 to 9 | CLK, M (break in the n row) | 0.950 | 0.950 | 0.95 |
| 9 to 10 | M, CLK | 0.555 | 0.555 | 0.43 |
| 10 to 11 | CLK, GCLK_B | 0.605 | 0.605 | 0.43 |
| 11 to 12 | GCLK_B, GCLK_B | | 0.555 | 0.43 |
| last gate to cell edge | GCLK_B | 0.915 | 0.780 | 0.55 |

The built column is the layout padded to whole sites (8.740 and 9.200 um), so the last span holds the padding.

More moves and other column orders were tried with the same generator, each built once with `python -m iglatchslice.build` in a copy of the working tree of the pad rows change, one core each on cores 2 to 7, on 2026-12-21. CPU includes Magic.

| change, with pad moves | cell | sites | least width, middle row to moves (um) | CPU |
|---|---|---|---|---|
| `pad_moves` 800 or 1600 (the search ends by itself after 623 and 640 moves) | igls_icg_1, igls_icg_2 | 19, 20 | as with 400 | 171 to 176 s |
| mirror of the present order | igls_icg_1, igls_icg_2 | 19, 20 | as unmirrored | 118, 124 s |
| clock inverter at the left end, `CLK GATE SCE EN_B CLK_B CLK CLK_B M_B M M CLK GCLK_B` | igls_icg_1 | 19 | 8.640 to 8.320 | 292 s |
| the same order with the second GCLK_B column | igls_icg_2 | 19 | 8.925 to 8.605 | 318 s |
| the same order, `pad_moves` 0 | igls_icg_2 | 20 | 8.925 | 198 s |
| NAND columns as CLK then M, `... M_B M CLK CLK M GCLK_B` | igls_icg_1, igls_icg_2 | 19, 20 | 8.395 to 8.345, 8.825 to 8.775 | 128, 148 s |
| LEVEL_CANDIDATES and PAD_CANDIDATES 24 each, present order | igls_icg_1, igls_icg_2 | 19, 20 | as with 8 each | 206, 214 s |
| output inverter or clock inverter at the right end, `... M_B M M CLK CLK GCLK_B`, `... M_B CLK M M CLK GCLK_B`, or no column order | igls_icg_1 | no routing | | 5 to 9 s |

With the clock inverter at the left end and 400 moves, igls_icg_2 draws 19 sites (GATE's pad in the high row, CLK_B's in the top row). That layout proved against the 64 rules of the table, KLayout's full deck of the kit found nothing, and Magic's DRC reported the tap rules only, as for every cell of ours. igls_icg_1 comes no closer than 8.320 um, 0.040 um over 18 sites. The change was not taken: it would leave igls_icg_1 as wide as now, and igls_icg_2 would build in about 320 s of CPU against 60 s, in each of the seven builds of the six cells that CI makes. Its track solves reach 93,348 conflicts and 5.1 deterministic units of the limits of 200,000 and 20. The bench rows of that layout were not run.

## What a poly run could save

A poly run that joins the p gate of one column to the n gate of the next, as in sdlclkp_1, would turn columns 3 to 5 of igls_icg_1 (the two CLK_B half columns and CLK between them) into two full columns. One would hold MPIC (p, CLK) and MNIC (n, CLK_B), the other MPFC (p, CLK_B) and MNFC (n, CLK), and the run would join the gates of MPIC and MNFC. The stretch from gate 2 to gate 6 is 2.260 um in the layouts above, and its three new spans need 0.36, 0.43 and 0.36 um in the device rows, 1.150 um in all. So the run can save at most 1.110 um. This is a bound. It holds only if everything outside the stretch keeps its place, and it counts nothing for the run's own poly, the CLK_B pads of the two new columns or the M and CLK vias beside MPIC's 1.00 um p device.

At that bound igls_icg_1 would be at least 7.260 um after the moves (16 sites, 7.360 um), and 7.405 um without them (17 sites), against 6.900 um for the 15 sites of its row. igls_icg_2 would be at least 7.635 um (17 sites, 7.820 um) against 7.360 um for its 16. The run alone cannot bring either clock gate to its row. It would have to come with a placement that lets the pads that face each other today (EN_B and CLK_B, CLK and GCLK_B) take rows that clear each other, or with a via that may sit over its own pad (P5 of the same review). No poly run was built or compacted for this note.
