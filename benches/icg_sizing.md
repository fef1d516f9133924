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
| NAND, CLK input | MNB / MPB | 0.42 / 0.55 | 0.42 / 0.44 |
| output inverter | MNO / MPO | 0.42 / 0.84 | 0.84 / 1.46 (2 x 0.42 / 2 x 0.73) |

Both CDLs now hold these widths. Every igls_icg_1 device is one finger. In igls_icg_2, MPO and MNO are two fingers each, as in sky130_fd_sc_hd__sdlclkp_2, and every other device is one finger. The layout intent must draw exactly these fingers, because the balance depends on them (see Fingers).

We chose, for each cell, the candidate with the least VPWR energy per CLK cycle at tt that meets every limit below at both corners. Energies are compared in steps of 0.1 fJ, and a tie goes to the smaller worst-corner delay mismatch.

- No glitch in the timeline at either load, and a clean setup and hold in the capture job.
- CLK to GCLK delay mismatch at most 2.5% at the balance row's load (20 fF for igls_icg_1, 40 fF for igls_icg_2). The row allows 5%, and the rest is left to the layout.
- Delay and energy at 5 fF at most 0.9 of the kit cell's. The rows allow 1.0, and as for the read driver 10% is left to the layout.

The delay limit and the mismatch limit decided the choice. Every candidate is near 0.6 of the kit's energy, so the energy row never came into play.

- MPA stays at the minimum. M changes only while CLK is low, when MPB already holds GCLK_B high, so MPA never drives an edge and only loads GCLK_B.
- The NAND is kept weak next to the output inverter. The rise path is an nfet stage and then a pfet stage, and the fall path the reverse, so the drift from tt to ss cancels only when the NAND stage carries a fair share of each delay. The stack at 0.42 um also saves energy. MPB is as small as the delay limit allows. In runs outside the script, igls_icg_1 with MPB at 0.50 um (and 0.42 um latch input pfets) was 0.915 of the kit at tt, and igls_icg_2 with MPB at 0.42 um was 0.910.
- The output inverters have a P/N ratio near 2 (0.84/0.42 and 1.46/0.84). The signed mismatch moves from +2.29% at tt to -2.06% at ss for igls_icg_1 and from +2.19% to +0.39% for igls_icg_2.
- The CLK_B inverter is at the minimum. Hold is -100 ps or less for every candidate that reached the capture job (GATE moving 100 ps before CLK rises is still ignored), so a slower CLK_B costs nothing there.
- MPI and MPIC are 1.00 um, because a rising enable charges M through these two pfets in series and it sets the setup time (see Latch input). This costs CLK pin charge, not VPWR energy.

## Study

benches/icg_sizing.py runs ngspice on the CDL with new W values. Every candidate of a cell and its kit cell (sky130_fd_sc_hd__sdlclkp_1 or sky130_fd_sc_hd__sdlclkp_2 from the kit's spice netlist) sit side by side in one deck, each copy with its own supply and sources. One ngspice process covers one corner, one job and up to 8 candidates, with one thread. The models are the kit's combined library (tt at 25 C and 1.8 V, ss at 100 C and 1.6 V). Input edges are straight ramps of 0.1 ns (20 to 80%). A two-finger device is simulated as two parallel devices of half the width.

The timeline job runs at 5 fF and at the balance load, with a largest step of 5 ps. CLK has a period of 2 ns, and GATE is high from the start with SCE low. The figures are listed below.

- CLK to GCLK delay, 50% to 50%, at the first CLK rise and fall, and the GCLK slew (20 to 80%) of those edges. The delay ratio is the mean of rise and fall over the kit's mean at 5 fF.
- Energy per CLK cycle. This is the VPWR energy over one rise and one fall of CLK with GATE high, less C·V² of the 5 fF load. The idle energy is the same for a cycle with GATE and SCE low.
- CLK pin charge. This is the charge that the CLK source gives while CLK rises, times vdd, which is what a driver of CLK pays per cycle. It is not part of the energy row.
- Glitches. GATE falls and later rises in the middle of a CLK-high phase, then falls in a low phase. SCE then rises and later falls in the middle of a high phase. In each of the 11 cycles GCLK must give exactly the pulse that the enable latched at the CLK rise asks for. A whole pulse crosses vdd/2 once while CLK is high, stays above 0.9 vdd from its first time there until CLK falls, falls once after that and stays under 0.1 vdd until the next CLK rise. A cycle without a pulse keeps GCLK under 0.1 vdd.

The capture job runs at 5 fF with a largest step of 10 ps. GATE rises and, one cycle later, falls 75 to 300 ps before a CLK rise in 25 ps steps (setup), or falls and later rises -100, -50, 0 and 50 ps after one (hold). Each offset is one copy, judged by the same pulse check. The table gives the least offset from which every larger offset of the sweep passes, so a hold of -100 ps means -100 ps or less. This job runs only on the candidates that meet every other limit, because it is the slowest and changes little from one candidate to the next. SCE timing is not measured.

The figures come from the run started at 15:57 UTC on 2026-12-20, `.venv/bin/python benches/icg_sizing.py --workers 3 --folder /tmp/helper-icg/run1`, which took 19 min 16 s of wall time with 3 workers. It swept MPB, MNO and MPO with the stack at 0.42 um and every other device at the sizes above. For igls_icg_1 MPB took 0.55, 0.60 and 0.64 um, MNO 0.42 to 0.45 um and MPO 0.84 to 0.92 um (60 candidates). For igls_icg_2 MPB took 0.44, 0.46 and 0.50 um, MNO 0.84 to 0.88 um and MPO 1.46 to 1.62 um (45 candidates). The first sizes of each CDL were run as well. No candidate and neither kit cell gave a glitch at either corner or load. The tables give the kit, the first sizes and the candidates next to the chosen one. The script prints them all.

Candidate names give the stack W, MPB, MNO and MPO in hundredths of a um. The first sizes were 0.42/0.64 um for the CLK_B inverter, 0.42/0.42 um for the latch input, 0.42/0.64 um for the NAND with MPA at 0.64 um (0.55/0.84 um in igls_icg_2) and 0.65/1.00 um for the output (1.30/2.00 um). The energy and delay columns are at 5 fF, and the rise less fall column is the signed mismatch at the balance load.

### igls_icg_1, tt_025C_1v80

| candidate | delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 20 fF (ps) | rise less fall (%) | slew rise / fall, 20 fF (ps) | slew mismatch (%) | setup / hold (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 123.9 / 128.6 | 1.000 | 25.68 | 1.000 | 12.85 | 8.49 | 236.2 / 180.4 | +26.77 | 217.6 / 90.8 | 82.2 | 150 / -50 |
| first sizes | 112.9 / 108.8 | 0.878 | 17.87 | 0.696 | 4.57 | 11.18 | 197.5 / 160.1 | +20.91 | 169.7 / 89.9 | 61.5 | - |
| n42_p55_o42_84, chosen | 106.0 / 120.2 | 0.896 | 14.81 | 0.577 | 4.25 | 12.07 | 203.6 / 199.0 | +2.29 | 197.0 / 139.9 | 33.9 | 175 / -100 |
| n42_p55_o42_86 | 105.6 / 120.7 | 0.896 | 14.91 | 0.581 | 4.25 | 12.07 | 201.2 / 199.6 | +0.81 | 192.8 / 139.9 | 31.8 | - |
| n42_p55_o43_84 | 106.3 / 119.6 | 0.895 | 14.88 | 0.580 | 4.25 | 12.07 | 204.0 / 196.6 | +3.67 | 197.1 / 136.6 | 36.2 | - |
| n42_p55_o43_86 | 105.9 / 120.1 | 0.895 | 14.98 | 0.583 | 4.25 | 12.07 | 201.5 / 197.2 | +2.19 | 192.9 / 136.6 | 34.1 | 175 / -100 |
| n42_p55_o44_90 | 105.5 / 120.5 | 0.895 | 15.26 | 0.594 | 4.25 | 12.07 | 197.4 / 196.0 | +0.73 | 185.1 / 133.7 | 32.3 | 175 / -100 |
| n42_p60_o43_90 | 105.5 / 116.5 | 0.880 | 15.26 | 0.594 | 4.25 | 12.26 | 197.4 / 193.5 | +2.04 | 185.1 / 136.5 | 30.2 | 175 / -100 |
| n42_p64_o42_90 | 105.5 / 114.1 | 0.870 | 15.25 | 0.594 | 4.25 | 12.42 | 197.4 / 192.7 | +2.39 | 185.0 / 139.6 | 28.0 | 175 / -100 |
| n42_p64_o42_92 | 105.2 / 114.5 | 0.870 | 15.35 | 0.598 | 4.25 | 12.42 | 195.3 / 193.2 | +1.10 | 181.4 / 139.7 | 26.0 | - |

### igls_icg_1, ss_100C_1v60

| candidate | delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 20 fF (ps) | rise less fall (%) | slew rise / fall, 20 fF (ps) | slew mismatch (%) | setup / hold (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 191.1 / 172.5 | 1.000 | 20.32 | 1.000 | 11.15 | 6.47 | 346.9 / 250.1 | +32.45 | 298.8 / 139.4 | 72.8 | 225 / -50 |
| first sizes | 173.0 / 140.9 | 0.863 | 14.15 | 0.696 | 3.48 | 8.64 | 282.5 / 217.8 | +25.86 | 218.1 / 137.6 | 45.3 | - |
| n42_p55_o42_84, chosen | 159.7 / 163.5 | 0.889 | 11.77 | 0.579 | 3.31 | 9.35 | 287.6 / 293.6 | -2.06 | 256.2 / 235.0 | 8.6 | 225 / -100 |
| n42_p55_o42_86 | 159.2 / 164.2 | 0.889 | 11.85 | 0.583 | 3.31 | 9.35 | 284.0 / 294.4 | -3.58 | 250.2 / 235.0 | 6.3 | - |
| n42_p55_o43_84 | 160.2 / 162.1 | 0.886 | 11.82 | 0.582 | 3.31 | 9.35 | 288.1 / 288.1 | +0.01 | 256.3 / 227.4 | 11.9 | - |
| n42_p55_o43_86 | 159.7 / 162.8 | 0.887 | 11.91 | 0.586 | 3.31 | 9.35 | 284.6 / 288.9 | -1.51 | 250.3 / 227.5 | 9.5 | 225 / -100 |
| n42_p55_o44_90 | 159.2 / 162.9 | 0.886 | 12.13 | 0.597 | 3.31 | 9.35 | 278.7 / 285.5 | -2.41 | 239.3 / 220.7 | 8.1 | 225 / -100 |
| n42_p60_o43_90 | 159.3 / 157.7 | 0.872 | 12.13 | 0.597 | 3.31 | 9.51 | 278.8 / 283.8 | -1.77 | 239.2 / 227.3 | 5.1 | 225 / -100 |
| n42_p64_o42_90 | 159.3 / 154.9 | 0.864 | 12.12 | 0.596 | 3.31 | 9.63 | 278.8 / 285.0 | -2.20 | 239.1 / 234.7 | 1.9 | 225 / -100 |
| n42_p64_o42_92 | 158.9 / 155.6 | 0.865 | 12.20 | 0.600 | 3.31 | 9.63 | 275.8 / 285.7 | -3.51 | 234.0 / 234.7 | 0.3 | - |

Nine igls_icg_1 candidates meet every limit, within 0.62 fJ of each other.

### igls_icg_2, tt_025C_1v80

| candidate | delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 40 fF (ps) | rise less fall (%) | slew rise / fall, 40 fF (ps) | slew mismatch (%) | setup / hold (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 130.4 / 147.7 | 1.000 | 34.69 | 1.000 | 12.84 | 8.49 | 265.3 / 216.8 | +20.11 | 219.7 / 96.2 | 78.2 | 150 / -50 |
| first sizes | 115.0 / 110.6 | 0.811 | 28.46 | 0.820 | 4.55 | 12.54 | 217.0 / 175.1 | +21.35 | 170.9 / 91.8 | 60.2 | - |
| n42_p44_o84_146, chosen | 110.3 / 138.2 | 0.894 | 20.58 | 0.593 | 4.24 | 11.63 | 242.6 / 237.4 | +2.19 | 226.0 / 143.4 | 44.7 | 175 / -100 |
| n42_p44_o84_150 | 110.3 / 139.2 | 0.897 | 20.78 | 0.599 | 4.24 | 11.64 | 239.4 / 238.5 | +0.36 | 220.2 / 143.5 | 42.2 | 175 / -100 |
| n42_p44_o84_154 | 110.3 / 140.2 | 0.900 | 20.98 | 0.605 | 4.24 | 11.64 | 236.4 / 239.7 | -1.38 | 214.8 / 143.6 | 39.7 | - |
| n42_p44_o86_146 | 110.8 / 138.1 | 0.895 | 20.72 | 0.597 | 4.24 | 11.63 | 243.2 / 235.3 | +3.31 | 226.1 / 140.3 | 46.8 | - |
| n42_p44_o86_150 | 110.8 / 139.0 | 0.898 | 20.92 | 0.603 | 4.24 | 11.64 | 239.9 / 236.4 | +1.47 | 220.3 / 140.4 | 44.3 | 175 / -100 |
| n42_p46_o84_150 | 110.4 / 136.0 | 0.886 | 20.82 | 0.600 | 4.25 | 11.72 | 239.5 / 234.7 | +2.03 | 220.2 / 143.1 | 42.4 | 175 / -100 |
| n42_p46_o84_154 | 110.4 / 136.9 | 0.889 | 21.01 | 0.606 | 4.24 | 11.72 | 236.5 / 235.8 | +0.30 | 214.8 / 143.2 | 40.0 | 175 / -100 |
| n42_p50_o84_158 | 110.7 / 132.2 | 0.873 | 21.29 | 0.614 | 4.25 | 11.87 | 234.1 / 230.3 | +1.61 | 209.6 / 142.7 | 38.0 | 175 / -100 |

### igls_icg_2, ss_100C_1v60

| candidate | delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) | CLK pin (fJ) | delay rise / fall, 40 fF (ps) | rise less fall (%) | slew rise / fall, 40 fF (ps) | slew mismatch (%) | setup / hold (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 208.5 / 201.6 | 1.000 | 27.37 | 1.000 | 11.19 | 6.47 | 398.8 / 303.6 | +27.12 | 303.3 / 146.6 | 69.6 | 225 / -50 |
| first sizes | 171.3 / 141.3 | 0.762 | 22.60 | 0.826 | 3.49 | 9.71 | 305.8 / 236.9 | +25.41 | 220.5 / 139.9 | 44.8 | - |
| n42_p44_o84_146, chosen | 171.3 / 188.6 | 0.878 | 16.32 | 0.596 | 3.31 | 9.00 | 349.4 / 348.0 | +0.39 | 298.3 / 239.4 | 21.9 | 225 / -100 |
| n42_p44_o84_150 | 171.3 / 190.1 | 0.881 | 16.48 | 0.602 | 3.31 | 9.00 | 344.8 / 350.0 | -1.50 | 290.1 / 239.5 | 19.1 | 225 / -100 |
| n42_p44_o84_154 | 171.3 / 191.5 | 0.885 | 16.63 | 0.608 | 3.32 | 9.00 | 340.5 / 351.9 | -3.27 | 282.4 / 239.6 | 16.4 | - |
| n42_p44_o86_146 | 172.2 / 188.0 | 0.878 | 16.42 | 0.600 | 3.31 | 9.00 | 350.3 / 343.0 | +2.10 | 298.5 / 232.1 | 25.0 | - |
| n42_p44_o86_150 | 172.2 / 189.4 | 0.882 | 16.58 | 0.606 | 3.31 | 9.00 | 345.7 / 345.0 | +0.22 | 290.2 / 232.2 | 22.2 | 225 / -100 |
| n42_p46_o84_150 | 171.6 / 184.5 | 0.868 | 16.50 | 0.603 | 3.31 | 9.06 | 345.1 / 343.6 | +0.43 | 290.1 / 239.0 | 19.3 | 225 / -100 |
| n42_p46_o84_154 | 171.6 / 185.9 | 0.872 | 16.66 | 0.609 | 3.31 | 9.06 | 340.8 / 345.4 | -1.33 | 282.4 / 239.1 | 16.6 | 225 / -100 |
| n42_p50_o84_158 | 172.2 / 177.9 | 0.854 | 16.88 | 0.617 | 3.31 | 9.19 | 337.5 / 336.4 | +0.33 | 275.2 / 238.4 | 14.3 | 225 / -100 |

Thirteen igls_icg_2 candidates meet every limit, within 1.2 fJ of each other.

## Latch input

With the first sizes a rising enable needed more than 200 ps of setup at tt in an early run outside the script. M then rises through MPI and MPIC in series, and if it has not passed the storage inverter's trip point when CLK rises, the feedback pulls it back and GCLK gives a partial pulse. Runs outside the script on the chosen sizes (2026-12-20, the script's own functions with MPI and MPIC changed) show the trade. A falling enable needs less, 125 to 150 ps at tt and 175 to 225 ps at ss, but it too gets slower as MPI grows, because MPI loads EN_B. With 1.00 um both edges need 225 ps at ss.

| MPI, MPIC (um) | igls_icg_1 setup tt / ss (ps) | CLK pin tt (fJ) | igls_icg_2 setup tt / ss (ps) | CLK pin tt (fJ) |
|---|---|---|---|---|
| 0.42 | 225 / 300 | 9.97 | 225 / 300 | 9.54 |
| 0.64 | 200 / 250 | 10.79 | 200 / 250 | 10.35 |
| 1.00, chosen | 175 / 225 | 12.07 | 175 / 225 | 11.63 |
| kit | 150 / 225 | 8.49 | 150 / 225 | 8.49 |

The VPWR energy per cycle changes by under 0.05 fJ between these widths, and the mismatch by under 1.1 points.

## Fingers

In the kit's models a device's threshold depends on its own width, so two fingers of 0.73 um do not behave as one device of 1.46 um. The chosen igls_icg_2 simulated with MPO and MNO as single devices, as a plain reading of the CDL gives them, has a mismatch of +6.33% at tt and +7.97% at ss at 40 fF, against +2.19% and +0.39% with two fingers each (a run outside the script, 2026-12-20). A deck that reads the CDL as written shows igls_icg_2 over the 5% row. The clock_balance bench, run on the two CDLs at tt the same day, gave 2.26% for igls_icg_1 and 6.31% for igls_icg_2. The extracted layout is what the row judges, and it will have the fingers that the layout intent gives.

## Limits of the study

- Every figure is on the schematic. Neither our CDL copies nor the kit's spice netlist carry diffusion areas, so junction capacitance is left out of both. The clock_balance note found schematic balance a poor guide for a single stage after extraction.
- The choice sits on the edge of its limits. igls_icg_1 is at +2.29% (tt) and -2.06% (ss), so a shift of 0.2 points at tt takes it past 2.5%. Its drift from tt to ss is -4.4 points, so both corners fit only while tt lies between about +1.9% and +2.5%. igls_icg_2 is at +2.19% at tt. Both delays are 0.89 to 0.90 of the kit's at tt.
- The chosen MPO is the smallest of each sweep (0.84 and 1.46 um). The next step down was not simulated. By the slopes in the tables it would exceed 2.5% at tt.
- The stretch rows are missed. The delay mismatch is 2.29% (icg_1) and 2.19% (icg_2) against 2% at tt, and the slew mismatch is 33.9% and 44.7% against 5%. The slew rows cannot be met in these width ranges. MPO at 1.00 um with MNO at 0.42 um and the NAND at 0.42 um gave 17.7% for igls_icg_1 in a run outside the script. Among the fits, n42_p55_o44_90 meets the 2% delay stretch at tt for 0.45 fJ more.
- The GCLK fall into the balance load is slower than the kit's (199.0 ps against 180.4 ps at 20 fF and tt, and 293.6 ps against 250.1 ps at ss), and its fall slew is 140 ps against 91 ps. MNO is 0.42 um where sdlclkp_1 has 0.65 um. GCLK falling closes the word latches while the write-data latches reopen, so this slower edge eats into the bank's hold margin. That margin has not been simulated.
- The CLK pin charge is 1.37 to 1.45 times the kit's (12.07 against 8.49 fJ for igls_icg_1 at tt), mostly from the 1.00 um MPIC. The clock drivers pay it on every cycle of every word, and it is not in the energy row.
- Setup and hold are on a 25 ps grid and cover GATE only. SCE is exercised only by the timeline.
- The glitch check covers one stimulus with changes in the middle of each phase, not a sweep of change times. The icg_glitch bench and its rows judge glitches.
- Leakage was not measured. The kit cells use the high-threshold pfet, where the CDLs use sky130_fd_pr__pfet_01v8.
- No layout was drawn, so the area rows (15 and 16 sites) have not been checked for these sizes.
