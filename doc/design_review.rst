Design review
=============

The plan was reviewed before any layout, and later read again against the specification. This table keeps each finding with the test or run that covers it. A finding whose part is not built yet names that part and stays open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - R1
     - One control row cannot hold CLK, TE, both address buses and two decoders.
     - high
     - Three control rows, write-address lines gated by WE, track plan in spec/template.toml (bank rows).
     - The tiler's track check with a case of seven lines on six tracks; DRC and LVS of the tiled bank. Part: bank tiler, Release 2.
     - open
   * - R2
     - Capacitance-only extraction reads 0 ps of skew, so long_clock_branch cannot be caught.
     - high
     - parasitics = "rc" on the bank and the baseline, per-word skew bound at 1 ps, fault of about 15 um of li1.
     - The long_clock_branch fault run and an Elmore comparison of the extracted skew. Part: signoff/regfile.toml, Release 2.
     - open
   * - R3
     - Synthesis cannot put every row cell into the routed block.
     - high
     - A structural top that instantiates every row cell, with hd glue.
     - rtl/igls_block.v through flow/igls (``make block``, ORFS on sky130hd, OR_SEED 1). Its POST_SYNTH_TCL hook stops the flow when a cell of our Liberty has no instance, and synthesis stops at ``check -assert`` on a net with two three-state drivers (both tried by hand on a copy). ``signoff run --only routed`` of 2026-12-21 on the working tree of the routed-block commit passed: all six cells used as drawn, LVS of 342 devices, KLayout and Magic DRC clean.
     - closed
   * - R4
     - A latch that feeds its loop from Q has a load-dependent setup.
     - high
     - 14-transistor latch with its own Q inverter.
     - The latch_load bench, row latp_1_capture_shift of signoff/iglatchslice.toml, on the extracted latch in ``signoff run``, with every copy closed on the old D before it is written: 1.80 ps at tt_025C_1v80 and 1.86 ps at ss_100C_1v60 against 2 ps (benches/latch_load.md). The Q load still reaches STORE through the output inverter's gate-drain capacitance and the wiring between them. A faster GATE_B rise and smaller output and storage pfets keep the shift under the limit (benches/latch_sizing.md).
     - closed, with 0.14 ps to spare at ss
   * - R5
     - A single inverter balanced at tt mismatches by about 14% at ss_100C_1v60.
     - high
     - Single-stage rows bound at 5% at tt and 20% at every corner; the inverter pair bound at 3% at every corner.
     - The clock_balance bench in ``signoff run`` (rows clkinv_2_balance, clkinv_4_balance, their _corners rows and clkinv_pair_balance); the drift at ss is recorded in benches/clock_balance.md. The ICG rows read the third cycle of a running clock, as the first CLK rise is up to 11.5 ps slower: 0.05% and 1.46% for igls_icg_1, 1.02% and 1.51% for igls_icg_2 at tt_025C_1v80 and ss_100C_1v60, against 5% (``signoff run`` of 2026-12-21; clock_balance, section Clock gates).
     - closed
   * - R6
     - Swapping D and GATE in the layout intent leaves LVS clean.
     - high
     - The latch_d_gate_swap patch goes into the label writer.
     - The latch_d_gate_swap fault in ``signoff run`` (faults check) is caught by lvs of igls_latp_1, where port D gains the gates of GATE. The intent-swap variant is kept in tests/cases/latch_intent_swap and built by tests/test_build.py. Swapping the two straps stops the build in track assignment, because D has one polycont, and the free tracks hold no met1 stub for its GCLK patch beside the other joins. Giving GATE the WD strap builds, moves the WD patch to GATE and leaves every label on its own net, so LVS has nothing to find there (LVS itself was not run on that variant).
     - closed
   * - R7
     - Characterisation needs about four times its first budget.
     - high
     - 40 CPU-minutes for Release 1, one process per cell and corner, secant search.
     - The characteriser prints its process, transient and CPU count for each cell and corner in CI, and doc/budget.md records them. The six cells at both corners, constraints included, took 33.6 CPU-minutes in 24 processes, pinned to two cores (run of 2026-12-20 on the working tree of the constraints commit). Constraints are found by bisection with a fixed count of 12 halvings, in one copy of the cell that runs every search in a slot of its own, rather than by a secant search.
     - closed
   * - R8
     - CI cannot end within 60 minutes on two cores.
     - high
     - Budgets in CPU-minutes, 110 for all of CI.
     - .ci/run prints each stage's wall and CPU time; doc/budget.md records runs on this machine and pinned to two cores. With the characterisation in, the run of 81b19e6 pinned to two cores took 29 minutes. The flows and the bank are not in CI yet.
     - open until every stage exists
   * - R9
     - An unsplit bit line makes the read path slower than the hd mux tree.
     - medium
     - Bit line in two halves of four words, binding ratio 1.0.
     - The read bench against the review's stage-by-stage estimate. Part: bank, Release 2.
     - open
   * - R10
     - The bank's area ratio hung on an unstated baseline utilisation, and the area limits were rounded.
     - medium
     - Baseline at its best routable utilisation; area limits as exact whole-site products.
     - The clkinv_2_area and clkinv_4_area rows hold at 5.0048 and 8.7584 um² in ``signoff run``; the baseline utilisation study is not run. Part: hd baseline, Release 2.
     - open for the baseline

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 18 8

   * - case
     - failing case
     - fix
     - covered by
     - status
   * - 1
     - With RE decoded from all three address bits, the unselected half of each split bit line has no driver while the address is held.
     - RE decoded from RADDR[1:0], RADDR[2] selects the half in the output stage (doc/bank.md, template bank rows).
     - The bank's read bench, not written. Part: bank.
     - open
   * - 2
     - The listed write-address driver has no WE input, so a write with WE low still reaches the addressed word, and no bank row checks stored data.
     - Write-address drivers as AND gates with WE; a stored-data row against rtl/regfile.v with WE high and low (doc/bank.md).
     - The bank benches, not written. Part: bank.
     - open
   * - 3
     - Three address pairs fill all six met1 tracks of a decode row, leaving no landing for the decoder output.
     - One address pair on met3; the track check counts landings (doc/bank.md, template bank rows).
     - The tiler's track check, not written. Part: bank tiler.
     - open
   * - 4
     - Over columns 4 to 7 a bit row needs three strap tracks (WD and both bit-line halves), and the template reserved two.
     - A third reserved met1 track in spec/template.toml, set before the latch and the tri-state driver are drawn.
     - spec/template.toml, tracks.met1.reserved.
     - fixed
   * - 5
     - The glitch figure counts only partial GCLK pulses, so a gate that adds or drops whole pulses reads 0.
     - For each CLK-high phase, GCLK is compared with GATE OR SCE at the rising edge; missing, extra and partial pulses all count, with the limit still 0.
     - The icg_glitch bench (rows icg_1_glitch and icg_2_glitch, 0 for both cells at both corners on the extracted cells) counts partial, missing and extra pulses against GATE OR SCE at each rising edge (benches/icg_glitch.md). Its counter is checked against a deck with a known count of 4 glitches per cell in tests/test_icg_glitch.py, and the icg_wrong_phase fault in ``signoff run`` (faults check) fails icg_1_glitch.
     - closed

Later findings
--------------

These were found in the built library.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 18 8

   * - case
     - failing case
     - fix
     - covered by
     - status
   * - L1
     - Constraint tables have no load index, yet every search ran at 0.5 fF, so the latch's setups fell short at heavier loads.
     - Each search runs at its worst table load.
     - latch_setup_sweep tests at 2 and 5 fF.
     - fixed
   * - L2
     - igls_tbuf_1's Z capacitance was taken with A low only, and with A high ZP also loads Z, 15 to 19 % more.
     - Every floating state is characterised, and each edge takes the larger.
     - tests/test_tbuf_zcap.py, a deck of its own.
     - fixed

Pad heights review
------------------

The plan in Pad heights was read against the generator at commit 32ef5ef by a reader who had no part in it. The figures below come from an unmodified copy of that commit outside the repository, pinned with ``taskset -c 6,7``. A script that calls ``build.generate`` as the build command does printed each cell's placement, kept routing and polycont boxes (igls_icg_1 19 sites at 8.515 um with routing 6 of 16 kept, igls_latp_1 12 sites at 5.520 um with routing 1 of 12, igls_tbuf_1 8 sites at 3.620 um with routing 1 of 10). Two bound runs used the same script on copies whose ``build_arcs`` skips every li.3 and poly.2 arc between two pad shapes (li1 pad, li1 drop, polycont, poly pad, poly bar), or between a pad shape and any shape. Neither bound is a legal layout, and each was built once. The kit's facts come from KLayout scripts over the kit's hd GDS library and from the DRC section of the kit's Magic tech file. None of these runs is in the repository. The columns of fix, test and status describe the change as built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - P1
     - A high pad (polycont 1.415 to 1.585 um) lies 0.06 um inside the template's psdm band (from 1.355 um), and a top pad (1.660 to 1.830 um) 0.305 um inside it. The SKY130 periphery rules, licon.9, ask for 0.11 um between poly_licon and psdm with no overlap. Our rule table has licon.9 only as Magic's combined rule of 0.235 um to pdiff (licon.9 with psd.5a, which assumes psdm drawn tight around pdiff). The KLayout deck says "rule licon.9 not coded", and the proof checks only the table, so such a layout passes every check and breaks the rule. The kit's sdlclkp_1 cuts its psdm back to 1.715 um over its pad at 1.435 to 1.605 um and to 1.935 um over its pads at 1.655 to 1.825 um, 0.11 um each.
     - high
     - licon.9 as drawn is a row of the rule table (polycont to psdm, 0.11 um, touching illegal), beside the combined rule. RowPlan derives a psdm notch for the high and top rows (polycont ± 0.11 um, from the band bottom up to 1.695 and 1.940 um), and the p limits 0.665 and 0.42 um come from psd.5a to the notch. Compaction keeps a notch psd.5a from p diffusion and psd.1 from another notch and from the cell edge, and the layout cuts the notches out of the psdm band. The open question of the plan on psdm is closed by this.
     - tests/test_proof.py (test_polycont_keeps_licon9_from_psdm_as_drawn: the full band and a notch to 0.105 um refused with licon.9 naming the polycont and the psdm hint, 0.11 um proved); tests/test_pad_rows.py (test_psdm_is_cut_back_over_high_and_top_pads_only, where the middle row clears the band by exactly 0.11 um, and the notch spacing tests). Neither Magic's tech nor the KLayout deck checks licon.9 as drawn, so our proof is the only check of it.
     - closed
   * - P2
     - The plan's top npc bump is polycont ± 0.10 um, 1.560 to 1.930 um. The band ends at 1.345 um, so the bump does not join it and leaves a gap of 0.215 um, under npc.2 (0.27 um). Compaction would see two npc regions, not one.
     - medium
     - A bump runs from the band edge to the polycont ± licon.15, so every bump joins the band (low 0.745 to 0.975 um, high 1.345 to 1.685 um, top 1.345 to 1.930 um).
     - tests/test_pad_rows.py test_every_bump_joins_the_npc_band; tests/test_proof.py test_top_bump_must_join_the_npc_band (a bump 0.215 um above the band refused with npc.2, the joined bump proved).
     - closed
   * - P3
     - The plan keeps each bump npc.2/2 (0.135 um) from the cell edge. Of the 854 sides of one-row hd cells, 20 carry npc below the band at the side itself (conb_1 on both sides, 0.744 to 0.975 um; o21ai_0 left, 0.855 to 0.975 um; decap_3 right) and 75 above it (o21ai_0 right, 1.345 to 1.705 um; o21ai_1 right), and and2_0 has a bump 0.16 um inside its left side (1.345 to 1.9 um). Our low bump 0.135 um from the edge beside conb_1 leaves a notch 0.135 um wide below the band of the merged npc. The proof checks the cell alone, and KLayout's npc.2 (npc.isolated) does not see a notch within one polygon.
     - high
     - Compaction keeps a bump the whole npc.2 (0.27 um) from each cell edge, and a psdm notch the whole psd.1 (0.38 um).
     - tests/test_pad_rows.py test_a_bump_keeps_npc2_from_the_cell_edge and test_a_notch_leaves_psdm_of_full_width_at_the_cell_edge. The abutment check beside conb_1, o21ai_0 and and2_0 belongs in signoff and was not added. With pad_moves 0 no built cell draws a bump.
     - open: the abutment check in signoff is not written
   * - P4
     - Staggering pads does not free the arcs that set the width of igls_icg_1. With li.3 and poly.2 skipped between every two pad shapes (pads never face pads), the cell compacts to 8.450 um, still 19 sites (0.065 um gained). With them skipped between a pad shape and anything, it gives 7.625 um, 17 sites. In the kept routing, strips and drops cross the band at every height: the EN_B n strip at key 4 runs up to its 1.53 um via (to 1.615 um) between SCE and GATE, the M n strip at key 16 to its 1.87 um via, and CLK's pad at key 18 carries drops to its 0.51 um strap via and its 1.53 um trunk (0.425 to 1.615 um). The plan's pair table counts bare pads only.
     - high
     - The bound stands. Moving pads in the build (pad_moves 400) gives 8.370 against 8.515 um on igls_icg_1 and 8.745 against 8.935 um on igls_icg_2, 0.090 and 0.005 um over 18 and 19 sites. Both stay at 19 and 20 sites, so pad_moves is 0 in the template. The rules on the remaining path are in Pad heights, section Results.
     - the runs of ``python -m iglatchslice.build`` on the working tree of the pad rows change, recorded in Pad heights, section Results. The re-run of the longest-path study with ``python -m iglatchslice.widthpath`` and ``--moved``, in Area of the clock gates, section Pad rows.
     - open: the clock gates are not narrower
   * - P5
     - A low pad cannot keep its li1 below the middle height. Its net reaches the li1 track (1.075 to 1.245 um, 0.06 um from a flat low pad), a met1 level at 1.53 or 1.87 um through the band, or the 0.85 um track, whose via (0.765 to 0.935 um) overlaps the low polycont (0.845 to 1.015 um) and is refused as a stack. The 0.51 um track is reserved in every row (WD, or CLK in the ICG row). The same holds for a high pad on 1.53 um and a top pad on 1.87 um. In igls_icg_1 only GATE (no trunk), SCE (high, with its TE drop) and the pads of M, CLK and M at columns 7, 8 and 9 can leave the middle height under the kept levels. A low pad faces every middle neighbour and every strip that reaches the li1 track from above.
     - medium
     - Not built. A pad never takes a row whose polycont lies under its own net's via, in the rows model and in the build's moves.
     - tests/test_pad_rows.py test_a_pad_never_takes_the_row_under_its_own_via (a low pad under the 0.85 um via refused, and the failure naming the pad when low is the only row).
     - open: optional, and the proof's paint table does not model viali over polycont
   * - P6
     - The measured table counts column 3 of igls_icg_1 (CLK_B, n only) as open to high and top, because a missing device sets no limit in the plan. The p piece IP passes under that column at 1.0 um (1.485 to 2.485 um). A high pad (polycont top 1.585 um) would overlap it, and the half column's poly, which ends at its pad plus licon.8a (1.665 um), would cross the pdiff and make a transistor. High is legal at 8 columns and top at 5, not 9 and 6.
     - medium
     - The legal rows of a group at a key come from every diffusion shape at every key its poly bar crosses: gates, pieces with shoulders, and pieces that pass under a half column (``tracks.pad_options``).
     - tests/test_pad_rows.py test_half_column_rows_follow_every_shape_at_its_key on igls_icg_1's placement: column 3 takes low and middle only, column 5 all four rows.
     - closed
   * - P7
     - The coarse x model holds li1, met1, via, cut, poly and npc boxes but no diffusion, so it misses the licon.9 and licon.14 arcs from a pad to the shoulder of a wider neighbour. A top or high pad on column 5 of igls_icg_1 (p 0.42 um) beside column 4's 1.0 um shoulder (from 1.485 um) needs the gates 0.645 um apart (0.16 + 0.235 + poly.7 0.25), against 0.43 um in the model. The same holds for a high pad on column 10 (p 0.55 um) beside column 11's 0.84 um shoulder (from 1.645 um). The model would rank these routings as narrow as the middle ones.
     - medium
     - The rows model counts a pad as crowded when its polycont, bump or notch comes within a rule in y of the devices at a neighbouring key, but it has no coarse x model. The build does not use the rows model. Its moves are judged by compaction, which has every arc.
     - None for the model's ranking. The measured ranking error is in Pad heights, section Track model.
     - open: the coarse x model is not built
   * - P8
     - The tie rule keeps the candidate of fewer sites, then the one with every pad at middle, but the candidates come from a new objective. Today's kept routing (igls_latp_1 first of 12, igls_tbuf_1 first of 10, igls_icg_1 sixth of 16) need not be among them. igls_latp_1 has no slack (5.520 um is exactly 12 sites), so a candidate 0.005 um wider makes it 13 sites. igls_tbuf_1 has 0.06 um (3.620 against 3.680 um), so an all-middle candidate of the new model at 3.680 um ties and changes the layout with nothing gained. The latch's capture shift keeps 0.14 ps at ss (R4).
     - high
     - The single-row search runs unchanged first and its narrowest is the incumbent. Moved pads are kept only with fewer sites, and with the middle row alone ``tracks.routings`` builds the model it built before.
     - tests/test_pad_rows.py test_a_cell_that_gains_nothing_keeps_its_middle_row_layout on igls_clkinv_2, igls_clkinv_4, igls_latp_1 and igls_tbuf_1 with pad_moves 400 against 0 (.mag equal past its first line). Every .mag of the six cells built from this working tree equals the one built from commit 32ef5ef, their GDS holds the same shapes, the rebuilt LEF equals the committed one, and ``make prove`` proves all six against the 64 rules of the table.
     - closed
   * - P9
     - The plan expects each solve to stay far inside the count limits because today's largest solve took 6,721 conflicts. Today's objective is a weighted count of booleans. The coarse x objective is a longest path with enforced arcs, the kind of objective whose optimality CP-SAT finds hard to prove, and ``solve`` fails the build on FEASIBLE. igls_icg_1 needs 16 solves each proved optimal. No solve of such a model was run.
     - medium
     - The rows model was measured before use. With free levels it hits the count limit on both clock gates (94,793 and 84,424 conflicts at 20.0 units), which fails the build as every limit does. With the incumbent's levels fixed it solves in at most 1.21 units but ranks wider routings first. The build therefore does not use it, and moves pads with compaction instead, bounded by a count of compactions. The fallback of the plan (crowding weighted by each pair's excess) was not built.
     - Pad heights, section Track model; tests/test_pad_rows.py test_a_count_limit_in_the_rows_model_fails_with_cell_step_and_solver.
     - closed
   * - P10
     - The next routing must differ in a decision, and with height literals among the decisions the pad candidates can differ only in the height of a pad that faces nothing. GATE of igls_icg_1 (column 1, no trunk) can take low, middle or high, and it faces the EN_B strip at key 4 at every height, so up to three of the 8 pad candidates are likely to be one layout with GATE moved.
     - low
     - Not done. The rows model still cuts on every literal, row literals included. The build does not use that model.
     - None.
     - open: depends on the coarse x model
   * - P11
     - The test of one pad more than the band can hold blocks a pad with a foreign li1 trunk, but that trunk's level is a model choice, and a flat high pad (1.415 um) passes under an li1 trunk at exactly li.3. A case whose foreign net can move to met1, or whose pad can go high, is feasible. The plan expects ``CELL: tracks:``, while a GeneratorError reads ``CELL / tracks / CP-SAT:``. ``solve`` raises on INFEASIBLE before the assumptions can be read, and a hit count limit gives the count-limit message with no pad named.
     - medium
     - ``solve`` takes assumption literals and reports CP-SAT's sufficient assumptions. An infeasible routing is solved again with one assumption per pad group, and the message names the groups of the core. The case is a column of p 1.0 and n 0.65 um with crossing strips of W and Y either side and Z fixed on the li1 track over it.
     - tests/test_pad_rows.py test_a_pad_that_no_row_holds_fails_with_its_net (``blocked / tracks / CP-SAT:`` and ``no routing holds the pads of A (columns 1 to 1), Z (columns 0 to 0), Z (columns 2 to 2) together``), the same case routing once Z may leave li1, and the count-limit case. The case runs at the track step, not through the build command, so the no-view check is the build's existing one.
     - closed
   * - P12
     - At a gate key the shape under a low pad is the nfet tile, not ndiff, and the npc bump reaches licon.15 (0.10 um) below the polycont, so licon.15 and npc.4 together give the same 0.19 um as licon.14. A low polycont 0.185 um over a 0.42 um gate (or a 0.425 um gate under the template's low span) also puts the bump 0.085 um from the gate, so the proof reports licon.14 and npc.4, both against the nfet. The plan's case expects licon.14 against the ndiff alone.
     - low
     - The hand-made case is tests/cases/proof/low_pad.mag, a low pad over a 0.42 um nfet with its bump.
     - tests/test_proof.py test_low_pad_at_the_rule_is_proved and test_low_pad_one_unit_too_close_fails_licon14_and_npc4_on_the_nfet (licon.14 against the nfet and both ndiff sides, npc.4 against the nfet, nothing else).
     - closed
   * - P13
     - fill_notches fills only locali and metal1 rects that carry a net, and bumps are npc mask hints. Low pads on two neighbouring gates at 0.43 um leave 0.06 um between their bumps below the band (0.37 um wide each). psdm notches (P1) over high pads on two neighbouring gates leave a psdm finger 0.04 um wide (psd.1 asks 0.38 um). The proof refuses both, so the build stops at the proof rather than pass a bad layout.
     - low
     - No fill. Compaction keeps the bumps of two pads npc.2 apart and their notches psd.1 apart, which costs width where a fill would not.
     - tests/test_pad_rows.py test_bumps_and_notches_of_two_pads_keep_their_spacing; the staggered pair of test_neighbouring_pads_take_rows_that_clear_each_other proved with the whole table.
     - closed, by spacing rather than fill
