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
| pads centred on gates (join offsets) | 14 | 0.010 |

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
