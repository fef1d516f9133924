# Budgets

The plan's budgets are 30 s a cell for the generator on one thread, and 110 CPU-minutes for the whole of CI once every cell exists (60 minutes on two cores). These figures are from runs of 2026-12-20 on commit fa7b62f, on this machine (8 cores), with the two clock inverters as the only cells.

## Generator, per cell

Measured with `/usr/bin/time` on `python -m iglatchslice.build CELL` (steps 1 to 6 and Magic's GDS and LEF) and `python -m iglatchslice.proof` (step 8), each in a fresh process, once on all 8 cores and once pinned to two cores with `taskset -c 0,1`. CPU includes Magic and the import of OR-Tools, which takes about 1.7 s of CPU on its own. Every solver call runs on one worker thread.

| cell | build wall | build CPU | proof wall | proof CPU | build wall, 2 cores | build CPU, 2 cores | proof wall, 2 cores |
|---|---|---|---|---|---|---|---|
| igls_clkinv_2 | 1.48 s | 2.40 s | 1.22 s | 1.22 s | 1.40 s | 1.52 s | 0.87 s |
| igls_clkinv_4 | 1.63 s | 2.57 s | 1.60 s | 1.59 s | 1.66 s | 1.79 s | 1.07 s |

Inside the build, placement, tracks and compaction take under 0.1 s of CPU for either cell, and Magic about 0.6 s of wall time. Both cells are far inside the 30 s budget.

## CI stages

Each run was `.ci/run` on a clean clone with an empty HOME and shared/ beside it, as CI runs it. The second run was pinned to two cores with `taskset -c 0,1`. `cells` is `make cells`, `check` is `make check` (the cells again, the z3 proof and pytest), and `signoff` is `signoff run signoff/iglatchslice.toml`.

| stage | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores |
|---|---|---|---|---|
| setup (Python environment) | 26.0 s | 25.3 s | 32.3 s | 31.4 s |
| cells | 2.4 s | 3.3 s | 1.9 s | 2.0 s |
| check | 19.2 s | 21.1 s | 19.3 s | 19.5 s |
| signoff | 8.6 s | 22.4 s | 14.5 s | 23.0 s |
| total | 56.2 s | 72.1 s | 68.0 s | 75.9 s |

Both runs ended with SIGNOFF OPEN, every failing item on signoff/pending. The whole of CI takes about 1.3 CPU-minutes now. Characterisation, the routed block, the bank and the faults are not in CI yet, and they hold most of the 110 CPU-minute budget.
