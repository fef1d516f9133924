# Density score

The density score measures the generator on small static cells that it was not tuned for, against the kit's hand layouts. Each case in tests/cases/density/ draws the function of one sky130_fd_sc_hd cell with the device widths of the kit's netlist of its _1 size, in our own CDL with our own device and net names. Its layout intent names the cell and nothing else, so no pin track, column order or finger count steers the generator. tests/cases/density/counterparts.toml names the kit counterpart of each case.

`python -m iglatchslice.density` (or `make density`) builds every case in turn with the generator's own fixed seeds and one CP-SAT worker, through these steps:

| step | what runs | as in |
|---|---|---|
| generation | steps 1 to 7 of the generator (`build.generate`): schematic, intent, placement, tracks, compaction, jogs | `make cells` |
| magic | the .mag written, then Magic's GDS and LEF | `make cells` |
| proof | the z3 proof of the written .mag against the rule table | `make prove` |

The score runs no DRC of its own, because DRC of our layouts is signoff's. The runs recorded below also ran Magic's full rules on each case between two kit tap cells, as a fourth step that has since been taken out. Our width is the generator's own, the compacted least width rounded up to whole sites. The kit's width is the macro's SIZE in the kit's sky130_fd_sc_hd LEF divided by the template's 0.46 um site.

A case counts towards the score when it passes every step and is no wider than its counterpart in sites. A case that stops at a step, or that passes and is wider, stays in the list as a miss with the step that stopped it. A missing kit LEF, a counterpart that the LEF lacks, a width that is not a whole number of sites, a case folder with no counterpart, and a case whose CDL or intent does not read are errors, and the command exits with 1. A miss never changes the exit status, because the score is a measure and not a gate. A Python exception inside the generator other than its own error is listed as a miss at generation, marked as an internal error. Each case is built in its own folder under the run folder (build/density/CASE), from a copy of the case, spec/ and rules/.

## Score

2 of 12 cases are at or under the kit's width (17%). The 10 cases that compacted average 1.27 times the kit's width in sites.

The run was `taskset -c 4,5 make density`, which ran `.venv/bin/python -m iglatchslice.density --work build/density`, in a worktree at commit 32ef5ef with the density score's files added and not yet committed (the script, the cases, their tests and the Makefile target). The generator was that of 32ef5ef, before the pad heights in the middle band. The run took 42.2 s of wall time and 41.7 s of CPU on two cores.

The score was run again on the generator with polycont rows (Polycont pads at several heights), in a copy of the working tree of that change with `pad_moves` set to 400, as `taskset -c 6,7 .venv/bin/python -m iglatchslice.density --work DIR` on 2026-12-21 (116 s of wall time and 47 s of CPU, beside other runs on the same cores). It gave the same score, 2 of 12 (17%), with every case at the same width, because a moved routing is kept only when it saves a site and none did. With `pad_moves` 0, as committed, the generator draws every case as before the change. The two cases that stop at tracks now name every pad group in CP-SAT's sufficient assumptions, which says only that no routing of the placement exists.

| case | kit cell | our sites | kit sites | ratio | least width (um) | result |
|---|---|---|---|---|---|---|
| density_inv | sky130_fd_sc_hd__inv_1 | 3 | 3 | 1.00 | 0.950 | at or under, through drc |
| density_buf | sky130_fd_sc_hd__buf_1 | 4 | 3 | 1.33 | 1.680 | miss, 1 site over, through drc |
| density_nand2 | sky130_fd_sc_hd__nand2_1 | 4 | 3 | 1.33 | 1.575 | miss, 1 site over, through drc |
| density_nor2 | sky130_fd_sc_hd__nor2_1 | 4 | 3 | 1.33 | 1.760 | miss, 1 site over, through drc |
| density_nand3 | sky130_fd_sc_hd__nand3_1 | 5 | 4 | 1.25 | 2.060 | miss, 1 site over, through drc |
| density_nor3 | sky130_fd_sc_hd__nor3_1 | 5 | 4 | 1.25 | 2.190 | miss, 1 site over, through drc |
| density_a21oi | sky130_fd_sc_hd__a21oi_1 | 6 | 4 | 1.50 | 2.360 | miss, 2 sites over, through drc |
| density_o21ai | sky130_fd_sc_hd__o21ai_1 | 6 | 4 | 1.50 | 2.440 | miss, 2 sites over, through drc |
| density_a22oi | sky130_fd_sc_hd__a22oi_1 | 6 | 6 | 1.00 | 2.685 | at or under, through drc |
| density_xor2 | sky130_fd_sc_hd__xor2_1 | | 7 | | | miss, stopped at tracks |
| density_xnor2 | sky130_fd_sc_hd__xnor2_1 | | 7 | | | miss, stopped at tracks |
| density_mux2i | sky130_fd_sc_hd__mux2i_1 | 10 | 8 | 1.25 | 4.360 | miss, 2 sites over, through drc |

Every case that compacted also passed the z3 proof and Magic's full rules. The least widths come from the same generator through `build.generate` in the tracing run described below.

## Why the wide cases are wide

We traced the longest path of the compaction arcs of each case's kept routing, with a script outside the repository that rebuilds the case through `build.generate`, keeps the sketch of the kept routing and walks the predecessor of each edge back from the edge that sets the least width (the same method as in the clock gates' area study). In every wide case the path crosses the middle band between the device rows, where every polycont pad stands at the one height of the template and the li1 strips that join a p contact to an n contact pass beside the pads. A pad costs 0.17 um of contact plus either 0.05 um of poly (licon.8) to a poly.2 spacing of 0.21 um from the next pad, or 0.08 um of li1 (li.5) to an li.3 spacing of 0.17 um, and a strip that crosses the band costs 0.17 um (li.1) and 0.17 um (li.3).

| case | least width over the kit (um) | what is on the path |
|---|---|---|
| density_nand2 | 0.195 | the VGND contact and gate B in the n row, poly.2 to the pad of A, the pad, li.3 to the Y strip that crosses the band, and the Y contact in the p row |
| density_nor2 | 0.380 | the two pads A and B with poly.2 between them, and a Y strip on each side of them (li.1, li.3 twice) |
| density_buf | 0.300 | the pads of A and A_B with poly.2 between them, with the A_B strip and the X strip beside them |
| density_nand3 | 0.220 | two p gates with their contacts, then the VPWR strip, the li1 pad of A and the Y strip side by side in the band (li.1 twice, li.3 twice) |
| density_nor3 | 0.350 | the pads of B and C with poly.2 between them, the Y strips on both sides, and one gate and its contacts in each row |
| density_a21oi | 0.520 | the li1 pads of A1, A2 and B1 in a row, each 0.33 um wide (li.5 on both sides of the polycont), li.3 between them, and a Y strip at each end |
| density_o21ai | 0.600 | the pads of B1, A1 and A2 with the NA strip and the Y strip passing between them (li.3 four times, li.1 twice, poly.2 once) |
| density_mux2i | 0.680 | the pads of S_B, A1 and A0, each with the N0 or N1 strip beside it (li.3 six times), and the n row's chain of MN1, MN0 and MN1S between |

The inverter's path is the p row alone (0.950 um) and a22oi's fits its six sites with 0.075 um to spare. nand2 and nand3 are the nearest misses, 0.195 and 0.220 um over the kit's width, which is less than one li1 strip and its spacing.

The kit's layouts of these small gates do not gain their width from pad heights. Read from the kit's .mag files, nand2_1, nor2_1, nand3_1 and a21oi_1 have every polycont at 1.075 to 1.245 um, the height of our template's one polycont row, and only buf_1 and o21ai_1 have one pad at a second height (1.140 and 1.375 um at the bottom). In nand2_1 the gates are 0.42 um apart, the pad of A sits left of its gate and the pad of B right of its gate, each reached by a sideways run of poly, and the Y strip passes between the gates. In a21oi_1 the two outer pads sit outside their gates in the same way and the middle one on its gate. Our nand2 has its gates 0.43 um apart, the pad of B left of its gate as the kit's outer pads are, and the pad of A on its gate, with its li1 pad reaching towards the middle of the cell. Note also that the kit's cells are drawn under the standard-cell marker, whose rules our template does not use. Pad heights in the middle band are therefore not enough on their own to bring these gates to the kit's width, and where each pad sits along the row (outward over the end contacts) bears on them as much.

## Cases that do not build

density_xor2 and density_xnor2 stop at track assignment: CP-SAT proves that the li1 track and the free met1 tracks cannot hold every join, polycont and strap access of the one placement that the placer returns (gates B A B NOR A for xor2 with three diffusion breaks, and NAND A B B A for xnor2). The generator routes one placement only, so an unroutable placement ends the build. In scratch runs outside the score, a column order in the intent built both cells: NOR B A A B gave xor2 10 sites (least width 4.155 um) and NAND B A A B gave xnor2 9 sites (3.895 um), against the kit's 7. NAND A B B A, the placer's own order for xnor2, does not route, and neither did five other orders tried for xor2. The cases keep their bare intents, because the score measures the generator without hints.
