# igls_icg_1 and igls_icg_2 sizing

Both clock gates keep the 22-transistor topology of their CDL, and only the W values were chosen here. A NOR of GATE and SCE gives EN_B. A latch that is transparent while CLK is low (clocked inverter MPI/MPIC/MNIC/MNI, storage inverter MPM/MNM, clocked feedback MPFC/MPF/MNFC/MNF, with CLK_B from MPC/MNC) holds the enable on M. A NAND of M and CLK (MPA, MPB, MNA, MNB) gives GCLK_B, and the output inverter (MPO, MNO) gives GCLK. An nfet finger may be 0.42 to 0.65 um wide and a pfet finger 0.42 to 1.00 um, on a 0.01 um grid.

## Chosen sizes

| stage | devices | igls_icg_1 nfet / pfet W (um) | igls_icg_2 nfet / pfet W (um) |
|---|---|---|---|
| enable NOR | MNE1, MNE2 / MPE1, MPE2 | 0.42 / 0.64 | 0.42 / 0.64 |
| CLK_B inverter | MNC / MPC | 0.42 / 0.42 | 0.42 / 0.42 |
| latch input | MNI, MNIC / MPI, MPIC | 0.42 / 1.00 | 0.42 / 1.00 |
| storage inverter | MNM / MPM | 0.42 / 0.42 | 0.42 / 0.42 |
| latch feedback | MNF, MNFC / MPF, MPFC | 0.42 / 0.42 | 0.42 / 0.42 |
| NAND, M input | MNA / MPA | 0.42 / 0.42 | 0.42 / 0.42 |
| NAND, CLK input | MNB / MPB | 0.42 / 0.64 | 0.42 / 0.55 |
| output inverter | MNO / MPO | 0.46 / 1.00 | 0.88 / 1.68 (2 x 0.44 / 2 x 0.84) |

Both CDLs hold these widths. Every igls_icg_1 device is one finger. In igls_icg_2, MPO and MNO are two fingers each, as in sky130_fd_sc_hd__sdlclkp_2, and every other device is one finger. Both layouts keep their widths of 19 and 20 sites.

We chose each cell's sizes on its extracted layout, on a running clock. A candidate must meet every limit below at both corners.

- No glitch in the timeline at either load, and a clean setup and hold in the capture job.
- No wider layout than the drawn cell (19 sites for igls_icg_1, 20 for igls_icg_2).
- CLK to GCLK delay mismatch at most 2.5% at the balance row's load (20 fF for igls_icg_1, 40 fF for igls_icg_2), half of the row's 5%, in the running cycle and at the first CLK edges.
- Delay and energy at 5 fF at most 0.95 of the extracted kit cell's. The rows allow 1.0.

Among the candidates that meet them, the one with the smallest worst mismatch (running or first edge, worse corner) wins, in steps of 0.5 points, and then the one with the least VPWR energy per CLK cycle at tt, in steps of 0.1 fJ. Balance decided both choices. The energy at tt differs by under 1.3 fJ across each sweep, and every candidate is near 0.7 of the kit's energy.

- The slow edge was the GCLK fall on a running clock. It is the pfet MPB charging GCLK_B and then MNO discharging the load, so MPB sets most of it. Widening MPB from 0.55 to 0.64 um in igls_icg_1 shortens the fall into 20 fF by about 12 ps at tt, and barely moves the rise.
- MNO against MPO sets the drift from tt to ss. With the first sizes the running mismatch of igls_icg_1 moves by -4.0 points from tt to ss, and with MNO at 0.46 um and MPO at 1.00 um by -1.5 points. A wider MNO takes a smaller share of the fall, which the slow nfet at ss stretches most.
- The first-edge mismatch lies 1.3 to 3.3 points above the running one in every candidate, most at ss, so the choice sits with the running mismatch slightly negative and the first one slightly positive.
- MPA stays at the minimum. M changes only while CLK is low, when MPB already holds GCLK_B high, so MPA never drives an edge and only loads GCLK_B.
- The CLK_B inverter is at the minimum, and MPI and MPIC are 1.00 um (see Latch input). Every candidate that reached the capture job, at any MPB, gave the same setup and hold, because these devices did not change.

## Study

benches/icg_sizing.py runs ngspice on each candidate beside its kit cell (sky130_fd_sc_hd__sdlclkp_1 or sky130_fd_sc_hd__sdlclkp_2). With `--extracted` the generator draws every candidate from its resized CDL in a copy of the repository, `signoff extract` extracts it, and the kit cells are extracted from their layouts by `signoff extract` as well, as the versus_kit bench has them. Without it the copies are the resized CDL and the kit's spice netlist. The candidates and the kit cell sit side by side in one deck, each copy with its own supply and sources. One ngspice process covers one corner, one job and up to 8 candidates, with one thread. The models are the kit's combined library (tt at 25 C and 1.8 V, ss at 100 C and 1.6 V). Input edges are straight ramps of 0.1 ns (20 to 80%).

The timeline job runs at 5 fF and at the balance load, with a largest step of 5 ps. CLK has a period of 2 ns, and GATE is high from the start with SCE low. The figures are listed below.

- CLK to GCLK delay, 50% to 50%, in the second CLK cycle (after a whole cycle with GATE high) and at the first CLK rise and fall, and the GCLK slew (20 to 80%) of the second cycle. The delay ratio is the mean of the first rise and fall over the kit's at 5 fF, as in the versus_kit bench.
- Energy per CLK cycle. This is the VPWR energy over the second CLK cycle with GATE high, less C·V² of the 5 fF load. The idle energy is the same for a cycle with GATE and SCE low.
- CLK pin charge. This is the charge that the CLK source gives while CLK rises in the second cycle, times vdd, which is what a driver of CLK pays per cycle. It is not part of the energy row.
- Glitches. GATE falls and later rises in the middle of a CLK-high phase, then falls in a low phase. SCE then rises and later falls in the middle of a high phase. In each of the 11 cycles GCLK must give exactly the pulse that the enable latched at the CLK rise asks for. A whole pulse crosses vdd/2 once while CLK is high, stays above 0.9 vdd from its first time there until CLK falls, falls once after that and stays under 0.1 vdd until the next CLK rise. A cycle without a pulse keeps GCLK under 0.1 vdd.

The capture job runs at 5 fF with a largest step of 10 ps. GATE rises and, one cycle later, falls 75 to 500 ps before a CLK rise in 25 ps steps (setup), or falls and later rises -100, -50, 0 and 50 ps after one (hold). Each offset is one copy, judged by the same pulse check. The table gives the least offset from which every larger offset of the sweep passes, so a hold of -100 ps means -100 ps or less. This job runs only on the candidates that meet every other limit, because it is the slowest and changes little from one candidate to the next. SCE timing is not measured.

The figures come from the run started at 17:28 UTC on 2026-12-21, `.venv/bin/python benches/icg_sizing.py --extracted --workers 2 --folder /tmp/wt25x/study2`, on a working tree of commit 9217ee2 holding this script, pinned to two cores. It took 20 min 37 s of wall time. It swept MPB, MNO and MPO with the stack at 0.42 um and every other device at the sizes above. For igls_icg_1 MPB took 0.55, 0.60 and 0.64 um, MNO 0.46, 0.48 and 0.50 um and MPO 0.92, 0.96 and 1.00 um (27 candidates). For igls_icg_2 MPB took 0.50, 0.52, 0.55 and 0.58 um, MNO 0.88 and 0.92 um and MPO 1.60, 1.68 and 1.76 um (24 candidates). The first sizes of each CDL were run as well. Every candidate kept the cell's width in sites. No candidate and neither kit cell gave a glitch at either corner or load. The tables give the kit, the first sizes, every candidate that met the limits and some of their neighbours. The script prints them all.

Candidate names give the stack W, MPB, MNO and MPO in hundredths of a um. The first sizes were those chosen before on the schematic at the first CLK edges: MPB 0.55 um, MNO 0.42 um and MPO 0.84 um in igls_icg_1, and MPB 0.44 um, MNO 0.84 um and MPO 1.46 um in igls_icg_2. The energy and 5 fF delay columns are at 5 fF, the other delay and slew columns at the balance load, rise less fall is the signed mismatch of the second cycle and first edge is that of the first CLK rise and fall.

### igls_icg_1, tt_025C_1v80

| candidate | first delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 20 fF (ps) | rise less fall (%) | first edge (%) | slew rise / fall (ps) | slew mismatch (%) | setup / hold (ps) | glitches | sites |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 157.0 / 159.1 | 1.000 | 48.87 | 1.000 | 31.64 | 13.10 | 268.9 / 213.5 | +22.97 | +23.36 | 227.3 / 97.9 | 79.6 | 225 / -50 | 0 | - |
| first sizes | 142.7 / 159.4 | 0.956 | 31.93 | 0.653 | 11.98 | 21.85 | 238.2 / 240.6 | -1.01 | +0.26 | 207.2 / 149.3 | 32.5 | - | 0 | 19 |
| n42_p55_o48_92 | 141.8 / 156.9 | 0.945 | 32.82 | 0.671 | 11.97 | 21.83 | 229.9 / 229.2 | +0.31 | +1.69 | 191.6 / 132.6 | 36.4 | 250 / -100 | 0 | 19 |
| n42_p55_o50_96 | 141.3 / 156.7 | 0.943 | 33.18 | 0.679 | 11.97 | 21.82 | 226.2 / 226.6 | -0.18 | +1.23 | 184.9 / 128.3 | 36.2 | - | 0 | 19 |
| n42_p60_o46_96 | 140.8 / 152.1 | 0.927 | 33.00 | 0.675 | 11.97 | 22.00 | 225.7 / 226.4 | -0.34 | +1.08 | 184.6 / 137.0 | 29.6 | 250 / -100 | 0 | 19 |
| n42_p60_o48_100 | 140.4 / 151.6 | 0.924 | 33.37 | 0.683 | 11.98 | 21.99 | 222.4 / 223.4 | -0.42 | +1.03 | 178.4 / 132.1 | 29.9 | 250 / -100 | 0 | 19 |
| n42_p64_o46_96 | 141.3 / 147.6 | 0.914 | 33.10 | 0.677 | 11.97 | 22.14 | 226.2 / 221.6 | +2.05 | +3.47 | 184.6 / 136.5 | 30.0 | - | 0 | 19 |
| n42_p64_o46_100, chosen | 140.3 / 148.4 | 0.913 | 33.32 | 0.682 | 11.97 | 22.14 | 222.4 / 222.4 | -0.01 | +1.44 | 178.3 / 136.6 | 26.5 | 250 / -100 | 0 | 19 |

### igls_icg_1, ss_100C_1v60

| candidate | first delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 20 fF (ps) | rise less fall (%) | first edge (%) | slew rise / fall (ps) | slew mismatch (%) | setup / hold (ps) | glitches | sites |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 250.7 / 222.1 | 1.000 | 39.55 | 1.000 | 34.65 | 10.10 | 405.7 / 302.6 | +29.11 | +29.74 | 314.0 / 150.3 | 70.5 | 375 / -100 | 0 | - |
| first sizes | 219.7 / 225.8 | 0.943 | 26.27 | 0.664 | 13.32 | 17.09 | 340.7 / 358.2 | -5.01 | -2.26 | 271.7 / 250.5 | 8.1 | - | 0 | 19 |
| n42_p55_o48_92 | 218.6 / 218.5 | 0.925 | 26.98 | 0.682 | 13.32 | 17.07 | 329.1 / 331.6 | -0.78 | +2.12 | 249.8 / 212.2 | 16.3 | 400 / -100 | 0 | 19 |
| n42_p55_o50_96 | 217.8 / 217.1 | 0.920 | 27.28 | 0.690 | 13.32 | 17.06 | 323.8 / 325.3 | -0.45 | +2.53 | 240.2 / 202.5 | 17.0 | - | 0 | 19 |
| n42_p60_o46_96 | 217.2 / 211.7 | 0.907 | 27.15 | 0.687 | 13.31 | 17.21 | 323.1 / 330.0 | -2.11 | +0.86 | 239.8 / 222.6 | 7.4 | 400 / -100 | 0 | 19 |
| n42_p60_o48_100 | 216.8 / 210.0 | 0.903 | 27.46 | 0.694 | 13.31 | 17.20 | 318.8 / 322.6 | -1.17 | +1.88 | 231.7 / 211.6 | 9.1 | 400 / -100 | 0 | 19 |
| n42_p64_o46_96 | 218.1 / 204.6 | 0.894 | 27.23 | 0.689 | 13.30 | 17.32 | 324.0 / 322.4 | +0.50 | +3.49 | 239.8 / 221.9 | 7.7 | - | 0 | 19 |
| n42_p64_o46_100, chosen | 216.9 / 205.8 | 0.894 | 27.42 | 0.693 | 13.31 | 17.32 | 318.9 / 323.7 | -1.52 | +1.54 | 231.5 / 222.2 | 4.1 | 400 / -100 | 0 | 19 |

### igls_icg_2, tt_025C_1v80

| candidate | first delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 40 fF (ps) | rise less fall (%) | first edge (%) | slew rise / fall (ps) | slew mismatch (%) | setup / hold (ps) | glitches | sites |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 160.2 / 176.0 | 1.000 | 58.81 | 1.000 | 31.77 | 13.11 | 296.5 / 249.9 | +17.06 | +17.32 | 226.4 / 103.7 | 74.4 | 225 / -50 | 0 | - |
| first sizes | 142.7 / 179.7 | 0.959 | 38.42 | 0.653 | 11.98 | 21.47 | 274.0 / 286.8 | -4.58 | -3.11 | 232.9 / 153.5 | 41.1 | - | 0 | 20 |
| n42_p50_o88_160 | 143.1 / 169.1 | 0.929 | 39.54 | 0.672 | 11.98 | 21.67 | 264.2 / 270.4 | -2.29 | -0.70 | 214.2 / 145.8 | 38.0 | 250 / -100 | 0 | 20 |
| n42_p52_o92_168 | 143.8 / 166.5 | 0.923 | 40.27 | 0.685 | 11.98 | 21.73 | 260.1 / 264.0 | -1.49 | +0.17 | 205.2 / 140.1 | 37.7 | - | 0 | 20 |
| n42_p55_o88_160 | 143.6 / 161.0 | 0.906 | 39.65 | 0.674 | 11.97 | 21.85 | 264.8 / 260.6 | +1.61 | +3.20 | 214.2 / 144.3 | 39.0 | - | 0 | 20 |
| n42_p55_o88_168, chosen | 143.2 / 162.4 | 0.909 | 40.04 | 0.681 | 11.97 | 21.84 | 259.5 / 262.3 | -1.06 | +0.59 | 205.1 / 144.5 | 34.6 | 250 / -100 | 0 | 20 |
| n42_p55_o92_176 | 143.7 / 163.2 | 0.913 | 40.72 | 0.692 | 11.97 | 21.83 | 255.8 / 259.9 | -1.61 | +0.10 | 197.1 / 139.5 | 34.2 | 250 / -100 | 0 | 20 |
| n42_p58_o88_176 | 143.2 / 158.5 | 0.897 | 40.50 | 0.689 | 11.97 | 21.94 | 255.2 / 257.5 | -0.91 | +0.80 | 196.9 / 143.9 | 31.1 | 250 / -100 | 0 | 20 |

### igls_icg_2, ss_100C_1v60

| candidate | first delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 40 fF (ps) | rise less fall (%) | first edge (%) | slew rise / fall (ps) | slew mismatch (%) | setup / hold (ps) | glitches | sites |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 263.0 / 247.5 | 1.000 | 47.24 | 1.000 | 34.91 | 10.07 | 456.0 / 355.3 | +24.81 | +25.24 | 314.7 / 157.7 | 66.5 | 375 / -100 | 0 | - |
| first sizes | 224.8 / 255.9 | 0.942 | 31.22 | 0.661 | 13.42 | 16.76 | 398.3 / 425.2 | -6.54 | -3.60 | 309.9 / 254.2 | 19.7 | - | 0 | 20 |
| n42_p50_o88_160 | 225.8 / 235.9 | 0.904 | 32.13 | 0.680 | 13.38 | 16.93 | 385.2 / 394.5 | -2.39 | +0.67 | 283.6 / 237.2 | 17.8 | 400 / -100 | 0 | 20 |
| n42_p52_o92_168 | 227.0 / 230.4 | 0.896 | 32.71 | 0.692 | 13.37 | 16.98 | 379.7 / 381.4 | -0.47 | +2.68 | 271.2 / 224.6 | 18.8 | - | 0 | 20 |
| n42_p55_o88_160 | 226.8 / 224.7 | 0.884 | 32.25 | 0.683 | 13.36 | 17.08 | 386.3 / 381.1 | +1.34 | +4.41 | 283.7 / 235.5 | 18.6 | - | 0 | 20 |
| n42_p55_o88_168, chosen | 226.1 / 226.8 | 0.887 | 32.55 | 0.689 | 13.36 | 17.08 | 378.7 / 383.9 | -1.37 | +1.78 | 270.9 / 235.7 | 13.9 | 400 / -100 | 0 | 20 |
| n42_p55_o92_176 | 227.1 / 227.1 | 0.890 | 33.08 | 0.700 | 13.37 | 17.07 | 373.8 / 377.6 | -1.02 | +2.20 | 259.8 / 223.9 | 14.9 | 400 / -100 | 0 | 20 |
| n42_p58_o88_176 | 226.2 / 220.4 | 0.875 | 32.93 | 0.697 | 13.35 | 17.15 | 372.8 / 376.5 | -0.99 | +2.23 | 259.5 / 234.8 | 10.0 | 400 / -100 | 0 | 20 |

Four candidates of each cell meet every limit. The kit's setup at ss_100C_1v60 is 375 ps on this criterion, and ours is 400 ps.

## Latch input

With 0.42 um latch input pfets a rising enable needed more than 200 ps of setup at tt in an early run outside the script. M then rises through MPI and MPIC in series, and if it has not passed the storage inverter's trip point when CLK rises, the feedback pulls it back and GCLK gives a partial pulse. Runs outside the script on the schematic (2026-12-20, the script's own functions with MPI and MPIC changed, the NAND and output as in the first sizes below) show the trade, on the capture job's 25 ps grid. A falling enable needs less, 125 to 150 ps at tt and 175 to 225 ps at ss, but it too gets slower as MPI grows, because MPI loads EN_B. With 1.00 um both edges need 225 ps at ss.

| MPI, MPIC (um) | igls_icg_1 setup tt / ss (ps) | CLK pin tt (fJ) | igls_icg_2 setup tt / ss (ps) | CLK pin tt (fJ) |
|---|---|---|---|---|
| 0.42 | 225 / 300 | 9.97 | 225 / 300 | 9.54 |
| 0.64 | 200 / 250 | 10.79 | 200 / 250 | 10.35 |
| 1.00, kept | 175 / 225 | 12.07 | 175 / 225 | 11.63 |
| kit | 150 / 225 | 8.49 | 150 / 225 | 8.49 |

The VPWR energy per cycle changes by under 0.05 fJ between these widths, and the mismatch by under 1.1 points.

## Schematic and extraction

Without `--extracted` the study reads the CDL, with each fingered device split into parallel devices of one finger, because in the kit's models a device's threshold depends on its own width. Neither the CDL nor the kit's spice netlist carries diffusion areas or wiring, and the schematic is no guide to the extracted balance of these cells. With the first sizes the schematic run at the first CLK edges gave +2.29% (tt) and -2.06% (ss) for igls_icg_1 and +2.19% and +0.39% for igls_icg_2 at the balance load (run of 2026-12-20), where the extracted cells in the tables above give +0.26% and -2.26% for igls_icg_1 and -3.11% and -3.60% for igls_icg_2 at the first edges.

## Limits of the study

- The timeline's clock has a 2 ns period, and the clock_balance bench, which the rows read, a 4 ns one. The running mismatch of the chosen cells is -0.01% and -1.52% for igls_icg_1 and -1.06% and -1.37% for igls_icg_2 here, and 0.05% and 1.46%, and 1.02% and 1.51% in that bench (clock_balance, section Clock gates).
- igls_icg_1's chosen MPO is at the largest width of one finger, so the sweep cannot go past it without a second finger and a wider cell.
- The stretch rows on slew miss. The slew mismatch of the chosen cells at tt is 26.5% and 34.6% against 5%, because GCLK still rises more slowly than it falls.
- The GCLK fall into the balance load is still slower than the kit's (222.4 ps against 213.5 ps at 20 fF and tt), and its fall slew is 137 ps against 98 ps. GCLK falling closes the word latches while the write-data latches reopen, so this slower edge eats into the bank's hold margin. That margin has not been simulated.
- The CLK pin charge is 1.69 times the kit's for igls_icg_1 at tt (22.14 against 13.10 fJ), mostly from the 1.00 um MPIC. The clock drivers pay it on every cycle of every word, and it is not in the energy row.
- Setup and hold are on a 25 ps grid and cover GATE only. SCE is exercised only by the timeline. Setup is 25 ps longer than the kit's at both corners by this criterion.
- The glitch check covers one stimulus with changes in the middle of each phase, not a sweep of change times. The icg_glitch bench and its rows judge glitches.
- Leakage was not measured. The kit cells use the high-threshold pfet, where the CDLs use sky130_fd_pr__pfet_01v8.
