# Budgets

The plan's budgets are 30 s a cell for the generator on one thread, and 110 CPU-minutes for the whole of CI once every cell exists (60 minutes on two cores). These figures are from runs of 2026-12-20 on this machine (8 cores); each section names its commit.

## Generator, per cell

Measured with `/usr/bin/time` on `python -m iglatchslice.build CELL` (steps 1 to 7 and Magic's GDS and LEF) and `python -m iglatchslice.proof` (step 8), each in a fresh process, once on all 8 cores and once pinned to two cores with `taskset -c 0,1`. The proof columns are from commit 53c02ee; the layouts they proved are the same as now. CPU includes Magic and the import of OR-Tools, which takes about 1.7 s of CPU on its own. Every solver call runs on one worker thread, so the build of one cell is one thread apart from Magic.

| cell | build wall | build CPU | proof wall | proof CPU | build wall, 2 cores | build CPU, 2 cores | proof wall, 2 cores |
|---|---|---|---|---|---|---|---|
| igls_clkinv_2 | 2.32 s | 2.70 s | 1.37 s | 1.34 s | 1.91 s | 1.87 s | 1.26 s |
| igls_clkinv_4 | 2.44 s | 2.83 s | 1.28 s | 1.27 s | 2.78 s | 2.89 s | 1.68 s |
| igls_latp_1 | 9.53 s | 9.88 s | 2.29 s | 2.26 s | 10.40 s | 10.45 s | 1.77 s |
| igls_tbuf_1 | 4.41 s | 5.21 s | 1.16 s | 1.16 s | 5.42 s | 5.56 s | 1.88 s |
| igls_icg_1 | 54.44 s | 55.15 s | 2.85 s | 2.84 s | 61.02 s | 60.65 s | |
| igls_icg_2 | 58.22 s | 58.86 s | 3.06 s | 3.04 s | | | |

The build columns are from the generator as it was after the proof columns were taken: it routes each placement once for each of up to 8 level assignments, then up to 8 more pad variants under the narrowest, and compaction keeps the narrowest of them. Track assignment takes most of the latch's time (about 6 s for 12 routings), placement under 1 s. Every cell is inside the 30 s budget, the latch with about 20 s to spare. The read driver's row was measured at the commit that added it, with the two-core columns pinned to cores 6 and 7.

The clock gates miss the 30 s budget by about half again. Their rows were measured at the commit that added them, on a machine that was otherwise running a test suite on one core. Track assignment takes about 50 s of each: 16 routings of a 12- or 13-column cell, each a CP-SAT solve of 1 to 3.5 s (8 level assignments, then 9 pad variants), and the sixth routing of igls_icg_1 is the narrowest, so fewer candidates would draw it wider. Hints from the previous routing made the solves slower, and CP-SAT's linearization_level 0, set for every solve, saved a quarter of the track time of igls_icg_1 but placed and drew the latch differently, so neither was kept. `make cells` builds the cells as parallel jobs, so the clock gates build side by side in CI.

Pad moves (Polycont pads at several heights, section Build) are off in the template (`pad_moves` 0), and the build then takes the same track solves and CPU as before. With 400 moves the clock gates took 147 and 152 s of CPU against 63 and 65 s without, the latch 31 s against 10 s, and no cell gained a site (runs of 2026-12-21 on the working tree of the pad rows change, one core each, four builds at a time on cores 2 to 5, figures in Polycont pads at several heights, section Results). Switched on in CI, the extra 85 s per clock gate and 21 s for the latch, in each of the seven builds of the six cells, would add about 22 CPU-minutes.

The generator's own figures for each cell, as `make cells` printed them with the pad rows in the generator and `pad_moves` 0 (`taskset -c 2-7 make -j6 cells`, 2026-12-21, on the working tree that became the commit adding the pad rows, while a test run and ngspice runs used the same cores). CPU is the generator's own process time without Magic, and wall includes Magic's GDS and LEF.

| cell | sites | CPU | of it, tracks | wall |
|---|---|---|---|---|
| igls_clkinv_2 | 4 | 0.25 s | 0.08 s | 2.19 s |
| igls_clkinv_4 | 7 | 0.71 s | 0.17 s | 2.86 s |
| igls_tbuf_1 | 8 | 2.63 s | 2.02 s | 6.67 s |
| igls_latp_1 | 12 | 7.29 s | 5.09 s | 14.09 s |
| igls_icg_1 | 19 | 51.40 s | 45.61 s | 54.27 s |
| igls_icg_2 | 20 | 51.99 s | 45.38 s | 59.06 s |

The clock gates still miss the 30 s budget, and the pad rows add nothing to it while `pad_moves` is 0.

## CI stages

Each run was `.ci/run` on a clean clone with an empty HOME and shared/ beside it, as CI runs it. `cells` is `make cells`, `check` is `make check` (the cells again, the z3 proof and pytest), and `signoff` is `signoff run signoff/iglatchslice.toml`.

The run of commit a4b6415, on 8 cores, with all six cells (the clock gates build as parallel jobs):

| stage | wall | CPU |
|---|---|---|
| setup (Python environment) | 38.8 s | 37.8 s |
| cells | 58.2 s | 135.0 s |
| check | 482.2 s | 569.2 s |
| signoff | 496.6 s | 1153.7 s |
| total | 1075.8 s | 1895.7 s |

It ended with SIGNOFF OPEN, every failing item on signoff/pending, and 484 tests passed. The five faults take 446 s of the sign-off stage, because each rebuilds all six cells, the two clock gates at about a minute of CPU each, and icg_wrong_phase also runs the glitch bench. The whole of CI takes about 32 CPU-minutes of the 110 budgeted.

The run of commit 2e1dbd3 (the same cells and benches), pinned to two cores with `taskset -c 0,1`, while another CI run was pinned to the other six:

| stage | wall | CPU |
|---|---|---|
| setup (Python environment) | 39.0 s | 38.1 s |
| cells | 64.3 s | 127.9 s |
| check | 539.5 s | 599.8 s |
| signoff | 713.7 s | 1184.7 s |
| total | 1356.5 s | 1950.5 s |

It also ended with SIGNOFF OPEN and 484 tests passed. On two cores CI takes about 23 minutes of the 60 allowed.

The run of commit 117d0c1, on 8 cores, with the latch:

| stage | wall | CPU |
|---|---|---|
| setup (Python environment) | 45.3 s | 43.0 s |
| cells | 24.9 s | 24.8 s |
| check | 254.3 s | 253.6 s |
| signoff | 91.2 s | 185.9 s |
| total | 415.7 s | 507.3 s |

It ended with SIGNOFF OPEN, every failing item on signoff/pending. pytest takes most of the check stage, and tests/test_latch_load.py alone about 170 s of it, because it runs the latch_load bench and its second measurement in ngspice. signoff now simulates latch_load at both corners and plants two faults. The whole of CI takes about 8.5 CPU-minutes of the 110 budgeted. It was not run pinned to two cores with the latch.

The earlier runs of commit fa7b62f, with the two clock inverters only:

| stage | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores |
|---|---|---|---|---|
| setup (Python environment) | 26.0 s | 25.3 s | 32.3 s | 31.4 s |
| cells | 2.4 s | 3.3 s | 1.9 s | 2.0 s |
| check | 19.2 s | 21.1 s | 19.3 s | 19.5 s |
| signoff | 8.6 s | 22.4 s | 14.5 s | 23.0 s |
| total | 56.2 s | 72.1 s | 68.0 s | 75.9 s |

Characterisation, the routed block and the bank are not in CI yet, and they hold most of the budget.

## Characterisation

The plan gives 40 CPU-minutes to the six Release 1 cells at two corners with their constraints (design review R7). The delay, energy, leakage and capacitance tables alone take about 15 CPU-minutes. Each figure below is the CPU time that `python -m iglatchslice.characterise` prints for its ngspice process, from `make -j8 liberty verilog kitref` on 8 cores, run of 2026-12-20 on the working tree that became the commit adding the characteriser. Every process loads the models once and runs one transient for each slew.

| cell | copies | transients | CPU, tt_025C_1v80 | CPU, ss_100C_1v60 |
|---|---|---|---|---|
| igls_clkinv_2 | 9 | 7 | 12.6 s | 12.6 s |
| igls_clkinv_4 | 9 | 7 | 17.6 s | 15.2 s |
| igls_tbuf_1 | 29 | 7 | 54.2 s | 58.2 s |
| igls_latp_1 | 16 | 7 | 59.8 s | 63.0 s |
| igls_icg_1 | 24 | 7 | 152.4 s | 145.5 s |
| igls_icg_2 | 24 | 7 | 160.8 s | 162.4 s |
| total | | 84 | 457.4 s | 456.9 s |

That is 12 ngspice processes, 84 transients and 914 s (15.2 CPU-minutes) in all. On 8 cores the two Liberty files and the six models were written 3 min 5 s after the start, with the kit reference (three kit cells at tt, 8 transients each, 96.8 s of CPU) in the same make. The clock gates take two thirds of the time, because their decks hold three side states of CLK at seven loads each, and the time of a transient grows with the number of copies.

The same 12 processes pinned to two cores by hand (`taskset -c 0,1 make -j2 liberty`, on a copy of the same tree with the cells already built) took 475 s of wall time and 923 s of CPU, extraction and both Liberty files included. A whole `signoff run` and a pytest run shared the machine's other cores meanwhile, so the wall time is if anything high. The whole of CI, run on a clean clone of commit 43841b2 on 8 cores, took 1453 s of wall time and 3263 s (54.4 CPU-minutes) of CPU:

| stage | wall | CPU |
|---|---|---|
| setup | 58.5 s | 57.3 s |
| cells | 57.5 s | 132.1 s |
| liberty (and Verilog) | 210.8 s | 1083.9 s |
| kitref | 84.5 s | 127.8 s |
| check | 536.0 s | 619.9 s |
| signoff | 499.3 s | 1227.7 s |
| reference | 6.3 s | 14.4 s |

It ended with SIGNOFF OPEN for the library, every failing item on signoff/pending, SIGNOFF PASS for the kit reference, and 601 tests passed.

Commit 81b19e6 (the same cells, with the characteriser's input checks tightened) was run on two clean clones at once, one pinned to two cores with `taskset -c 0,1` and one to the other six. Both ended green, with SIGNOFF OPEN for the library, SIGNOFF PASS for the kit reference and 606 tests passed.

| stage | wall, 2 cores | CPU, 2 cores | wall, 6 cores | CPU, 6 cores |
|---|---|---|---|---|
| setup | 57.9 s | 56.8 s | 55.0 s | 53.5 s |
| cells | 66.1 s | 128.1 s | 55.8 s | 128.1 s |
| liberty (and Verilog) | 486.7 s | 946.8 s | 245.5 s | 1021.1 s |
| kitref | 57.0 s | 71.0 s | 70.3 s | 113.3 s |
| check | 463.3 s | 512.9 s | 450.4 s | 535.1 s |
| signoff | 600.0 s | 997.2 s | 431.4 s | 1098.2 s |
| reference | 9.5 s | 14.0 s | 4.4 s | 9.9 s |
| total | 1740.5 s | 2726.8 s | 1312.8 s | 2958.9 s |

On two cores the whole of CI took 29 minutes, inside the 60 minutes of the plan, and about 46 to 49 CPU-minutes of the 110.

### CI with constraints, the routed block and the datasheets

Since the constraints, the routed block and the versus_kit bench, CI runs the Liberty, the Verilog, the kit reference and the block in one make (`views`), then the proof and pytest (`check`, with one pytest worker a core), then the datasheets. Commit 8b674ff was run on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, while helpers' generator builds and ngspice runs used four to six of the other cores. It ended green, with SIGNOFF OPEN for the library, SIGNOFF PASS for the kit reference and 1004 tests passed.

| stage | wall, 2 cores | CPU, 2 cores |
|---|---|---|
| setup | 59.7 s | 58.2 s |
| cells | 55.8 s | 109.4 s |
| views (Liberty, Verilog, kit reference, block) | 2044.2 s | 3959.5 s |
| check | 387.2 s | 735.7 s |
| datasheets | 20.7 s | 20.8 s |
| signoff | 807.7 s | 1395.9 s |
| figures | 2.0 s | 1.6 s |
| reference | 19.2 s | 32.6 s |
| total | 3396.5 s | 6313.7 s |

That is 56.6 minutes of the 60 on two cores, and 105 CPU-minutes of the 110. The characteriser's processes took up to 40% more CPU in this run than in the runs of the Characterisation section below (igls_icg_2 at ss_100C_1v60, 226 s against 162 s, and the latch's constraints at ss, 106 s against 65 s), so the figure includes the load of the other cores. The views stage holds most of the time. The datasheets add 21 s, and the versus_kit bench runs inside the signoff stage.

Commit dccf19b (the pad rows in the generator, off in the template, with their tests, the longest-path command and the density score) was run the same way, pinned to two cores with `taskset -c 0,1`, with nothing else running on the machine. It ended green, with SIGNOFF OPEN for the library, SIGNOFF PASS for the kit reference and 1101 tests passed.

| stage | wall, 2 cores | CPU, 2 cores |
|---|---|---|
| setup | 51.3 s | 50.0 s |
| cells | 55.7 s | 106.0 s |
| views (Liberty, Verilog, kit reference, block) | 1533.0 s | 2992.9 s |
| check | 359.5 s | 650.6 s |
| datasheets | 28.2 s | 28.1 s |
| signoff | 848.2 s | 1432.6 s |
| figures | 2.0 s | 1.8 s |
| reference | 21.6 s | 37.1 s |
| total | 2899.5 s | 5299.1 s |

That is 48.3 minutes of the 60 on two cores and 88 CPU-minutes of the 110. In the same run the characteriser's processes for the six cells took 852 s for the delay, energy, leakage and capacitance tables at both corners and 1294 s for the constraints, 35.8 CPU-minutes of the 40 that design review R7 allows.

Commit c303d08 (each constraint search at its own load, the clock gates and the latch resized, Z capacitance in every floating state) was run on two clean clones at once, one pinned to two cores with `taskset -c 0,1` and one to the other six, with nothing else on the machine. Both ended green, with SIGNOFF OPEN for the library, SIGNOFF PASS for the kit reference and 1253 tests passed.

| stage | wall, 2 cores | CPU, 2 cores | wall, 6 cores | CPU, 6 cores |
|---|---|---|---|---|
| setup | 29.7 s | 28.6 s | 34.0 s | 32.4 s |
| cells | 33.8 s | 64.2 s | 29.4 s | 66.8 s |
| views (Liberty, Verilog, kit reference, block) | 1102.7 s | 2038.2 s | 509.4 s | 2217.8 s |
| check | 345.3 s | 627.5 s | 196.2 s | 644.8 s |
| datasheets | 15.1 s | 15.1 s | 17.4 s | 17.9 s |
| signoff | 425.5 s | 744.8 s | 286.2 s | 725.7 s |
| figures | 0.7 s | 0.8 s | 0.8 s | 1.3 s |
| reference | 10.6 s | 19.1 s | 7.4 s | 21.7 s |
| total | 1963.4 s | 3538.3 s | 1080.8 s | 3728.4 s |

On two cores CI took 32.7 minutes of the 60 and 59 CPU-minutes of the 110. The characteriser's processes for the six cells took 1483 s (24.7 CPU-minutes of R7's 40), of which 917 s were the constraints in 26 processes. The resized clock gates build in about 21 to 31 s of CPU against 51 s before, which shortens the cells stage and the five fault builds in the signoff stage.

### Constraints

Setup, hold and pulse width of the latch and the clock gates come from one more ngspice process for each cell and corner, in which one copy of the cell runs every search in a slot of its own (doc/characterisation.md). Each process runs 14 transients: both ends of every bracket and 12 halvings. The figures below are from `taskset -c 6,7 make -j2 liberty kitref` on a copy of the working tree that became the commit adding the constraints, with the cells and the extraction already built, run of 2026-12-20. Each figure is the CPU time that the characteriser prints for its process.

| cell | searches | CPU, tt_025C_1v80 | CPU, ss_100C_1v60 |
|---|---|---|---|
| igls_latp_1 | 42 | 63.8 s | 65.4 s |
| igls_icg_1 | 78 | 204.2 s | 194.9 s |
| igls_icg_2 | 78 | 213.5 s | 217.8 s |
| total | | 481.5 s | 478.1 s |

In the same run the delay, energy, leakage and capacitance tables of the six cells took 1059 s, so the six cells at both corners took 2019 s (33.6 CPU-minutes) of the 40 that design review R7 allows. The kit reference, now five kit cells with the constraints of sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__sdlclkp_1, took 708 s (11.8 CPU-minutes). Both stages together took 1490 s of wall time on the two cores and 2765 s of CPU, Liberty and extraction steps included. A first deck with one copy of the cell for each search took 93 s for one transient of the latch's 42 copies with the characteriser's tolerances (10 s with ngspice's own, which set the latch's setup far off), because every time point evaluates every copy and every copy's edges add time points. With one copy in slots the latch's whole process of 14 transients takes about a minute.

Since each constraint search runs at its own load (doc/characterisation.md, Loads), a cell and corner takes one process for each load that its searches use. In `taskset -c 0-3 make -j4 liberty kitref verilog` of 2026-12-21, on the working tree of the commit that added the loads, the constraints took these processes and CPU seconds, while two helpers' runs used the other four cores. The study that chooses the loads, `make constraint-loads`, runs outside CI and took 7736 s (129 CPU-minutes) in 56 processes on the same tree.

| cell | processes, tt_025C_1v80 | CPU, tt_025C_1v80 | processes, ss_100C_1v60 | CPU, ss_100C_1v60 |
|---|---|---|---|---|
| igls_latp_1 | 4 | 62.0 s | 6 | 67.9 s |
| igls_icg_1 | 4 | 167.0 s | 3 | 160.5 s |
| igls_icg_2 | 3 | 176.9 s | 4 | 186.9 s |
| sky130_fd_sc_hd__dlxtp_1 | 4 | 99.9 s | | |
| sky130_fd_sc_hd__sdlclkp_1 | 4 | 200.7 s | | |

## Routed block

`make block` takes rtl/igls_block.v (16 of our cells, 4 hd multiplexers, 10 CTS buffers, an input buffer, 14 taps and 125 fill cells) through OpenROAD-flow-scripts. Measured with `/usr/bin/time` from an empty build/block on 2026-12-21, on the working tree of the commit adding the block:

| cores | command | wall | CPU |
|---|---|---|---|
| 6 | `taskset -c 2-7 make block` | 77.3 s | 87.9 s |
| 2 | `taskset -c 6,7 make block NUM_CORES=2` | 85.0 s | 91.2 s |

The flow's stages take 34 to 43 s of this, and the rest is the flow's own make. Both runs gave identical databases at every stage. signoff's routed check of the block takes about 15 s of CPU.

## Placement solver

Placement proves its optimum with CP-SAT on one worker with seed 1. The limits of 200000 conflicts and 20 deterministic units hold for a cell as a whole, and each run gets what the earlier runs left. The first run finds the fewest diffusion breaks and the second the best alignment and span at that count. A third run over higher break counts follows only when a placement with more breaks could still score better, which none of the cells below needs. A hit limit fails the cell.

The figures below are from `PYTHONPATH=python .venv/bin/python -m iglatchslice.placement` on the seven CDL files, on OR-Tools 9.15.6755. The earlier figures are from the single model of commit 3657f1d on the same inputs. The folded cases are in tests/cases/placement: the latch at its first sizes and at its committed sizes with its six widest devices folded into two fingers each, and a 22-transistor clock gate with scan enable whose NAND and output inverter are folded.

| cell | fingers | columns | breaks | conflicts before | units before | conflicts now (two runs) | units now (two runs) | CPU now |
|---|---|---|---|---|---|---|---|---|
| igls_clkinv_2 | 5 | 3 | 2 | 8 | 0.000 | 5 (0 + 5) | 0.001 | 0.05 s |
| igls_clkinv_4 | 10 | 6 | 2 | 35 | 0.003 | 29 (8 + 21) | 0.005 | 0.13 s |
| igls_latp_1 | 14 | 7 | 5 | 2543 | 0.156 | 1902 (270 + 1632) | 0.199 | 0.75 s |
| igls_tbuf_1 | 8 | 5 | 4 | | | 0 (0 + 0) | 0.000 | 0.05 s |
| latp_folded | 20 | 11 | 4 | 76448 | 10.6 | 13435 (728 + 12707) | 1.77 | 5.2 s |
| latp_wide_folded | 20 | 12 | 4 | limit hit at 147318 | 20.0 | 46803 (5567 + 41236) | 6.52 | 16.7 s |
| icg_folded | 28 | 14 | 5 | limit hit at 126042 | 20.0 | 13484 (4157 + 9327) | 2.74 | 7.1 s |

The read driver's layout intent fixes its column order, so its placement only picks fingers and flips and needs no search. Since the driver, a row's diffusion may pass under a column whose gate is only in the other row, and the model counts that as a shared diffusion. This adds choices wherever a row has fewer fingers than columns: latp_folded went from 11542 conflicts (1.54 units) to 13435, and latp_wide_folded from 34233 (5.20 units) to 46803 (6.52 units), in the run of 2026-12-20 that gave the table. Cells whose rows are both full, as the committed latch and icg_folded, give the same figures as before.

The three cells keep the columns they had, and their Magic and LEF views built with either placement are byte-identical. The committed latch costs about 0.5 s more CPU than before, because it is solved twice. CP-SAT's search depends on the limits it is given, so a cell can prove with a smaller limit than the count it reports here (the committed latch proves with a limit of 936 conflicts).
