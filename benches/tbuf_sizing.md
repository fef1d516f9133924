# igls_tbuf_1 sizing

The read driver keeps the 8-transistor topology of its CDL, and only the W values were chosen here. An input inverter makes A_B from A and a second one makes TE_B from TE. The stack runs VPWR, MPZA (A_B), MPZE (TE_B), Z, MNZE (TE), MNZA (A_B), VGND, so the data devices sit at the rails and the enable devices next to Z. Every device is one finger. An nfet may be 0.42 to 0.65 um wide and a pfet 0.42 to 1.0 um, on a 0.01 um grid.

## Chosen sizes

| stage | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|
| A inverter | MNA, MPA | 0.65 | 1.00 |
| TE inverter | MNT, MPT | 0.42 | 0.42 |
| data half of the stack | MNZA, MPZA | 0.65 | 1.00 |
| enable half of the stack | MNZE, MPZE | 0.65 | 1.00 |

We asked for an A to Z delay of at most 0.9 of sky130_fd_sc_hd__ebufn_1 at 5 fF at both corners, which leaves 10% of the tbuf_1_delay_vs_kit row for layout parasitics. Only the largest widths on the A path reach it, at 0.895 (tt) and 0.860 (ss). Every smaller candidate misses at tt, so the energy order among candidates never came into play.

- The rise arc is the slow one. A rising pulls A_B down through MNA, which drives 1.65 um of stack gate, and Z then rises through two pfets in series. MNA and the pfet stack are both at their limits.
- A narrower nfet stack unloads A_B and speeds the rise, but it slows the fall by more. The 0.55 um stack is 0.910 of the kit at tt.
- The TE inverter is at the minimum, because it is not on the A path. Enable is faster than the kit's, but disable from high is slower (85.6 ps against 66.1 ps at tt). The likely cause is the 0.42 um MPT driving the gate of the 1.0 um MPZE, but a wider MPT was not simulated.

The chosen sizes draw 8 sites with a least width of 3.665 um (see Sites), and the script ends with them as its choice. They miss the energy row by a wide margin (see Limits of the study).

## Study

benches/tbuf_sizing.py runs ngspice on the CDL with new W values. Every candidate and the kit driver sit side by side in one deck, each copy with its own supply source. One ngspice process covers one corner, one load and up to 8 candidates, with one thread and a fixed step of 5 ps. The models are the kit's combined library (tt at 25 C and 1.8 V, ss at 100 C and 1.6 V). The kit cell is sky130_fd_sc_hd__ebufn_1 from the kit's spice netlist. Its enable is active low, so its TE_B source is the complement of our TE. Input edges are straight ramps of 0.1 ns (20 to 80%).

Each copy runs one sequence. TE is high from the start and A rises, falls and rises again. Then TE falls, A falls while Z floats high, TE rises and Z falls. TE falls again, A rises while Z floats low, and TE rises and Z rises. The figures are listed below.

- A to Z delay, 50% to 50%, for the first rise and fall of A, and the Z slew (20 to 80%) of those edges. The delay ratio is the mean of rise and fall over the kit's mean.
- A to Z delay into 30 fF. This stands in for a short read bit line and is our own choice.
- TE to Z enable, 50% to 50%, with Z leaving the level it floated at.
- TE to Z disable, in a second copy whose Z is pulled to vdd/2 through 10 kOhm. The delay runs from TE at 50% to Z moving 0.1 vdd away from the level it had at that instant. The pull lowers the driven level (1.37 V at tt and 1.15 V at ss for the chosen sizes), and the RC of the pull and the load is part of the figure.
- Energy at 5 fF. This is the VPWR energy over the A-rise and A-fall windows, less C·V² of the load, halved. The energy drawn by the A pin is not counted.
- Leakage with TE low, A against Z, and Z held by an ideal source (another driver on the bus). With Z high it is the current drawn from VPWR and from the Z source, and with Z low it is the current drawn from VPWR.
- Held level. Z is read just before each TE rise, after A has moved under it. Z holds if it stays above 0.9 vdd when floating high and below 0.1 vdd when floating low.
- Sites. Our generator draws each candidate from a copy of the repository taken once at the start of the run (generator, rules, template and every cell folder, so the layout intent of igls_tbuf_1 with its column order is used). The site count and least width are read from its report. A candidate whose build fails is listed with the generator's message and is not kept.

A candidate is kept if it fits 8 sites, holds Z at both corners and loads, and is at or under 0.9 of the kit's delay at 5 fF at both corners. Among those, the one with the least energy per A edge at tt would be chosen, with total width as the tie-break.

The figures come from the run started at 14:45 UTC on 2026-12-20, `.venv/bin/python benches/tbuf_sizing.py --workers 2 --folder /tmp/helper-tbuf/run1`, which took 11 min 56 s of wall time with 2 workers. Every simulated figure is the same as in the previous edition of this note (a run of the same day with 8 workers), and only the site counts and least widths changed. The script sweeps the A inverter (0.42/0.64, 0.55/0.80 and 0.65/1.00 um), the nfet stack (0.42 to 0.65 um) and the pfet stack (0.64 to 1.00 um), with the TE inverter at 0.42/0.42 um. The tables give the kit, the first sizes of the CDL (in64_n65_p100, which the script also prints as first) and the candidates next to the chosen one. The script prints all 49 (first and in64_n65_p100 are the same sizes).

### tt_025C_1v80

| candidate | sites | least width (um) | A to Z rise / fall (ps) | of kit | Z slew rise / fall (ps) | A to Z at 30 fF (ps) | of kit | enable rise / fall (ps) | disable from high / low (ps) | E per A edge (fJ) | of kit | leakage, Z high / low (pA) | floating Z high / low (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 8 | - | 149.6 / 129.1 | 1.000 | 121.8 / 44.7 | 398.5 | 1.00 | 158.2 / 114.8 | 66.1 / 54.4 | 6.11 | 1.00 | 10 / 11 | 2.04 / -0.18 |
| in64_n42_p64 | 8 | 3.585 | 172.3 / 127.4 | 1.075 | 153.4 / 71.0 | 481.4 | 1.21 | 134.5 / 89.2 | 86.3 / 34.0 | 6.07 | 0.99 | 6 / 222 | 1.89 / -0.04 |
| in64_n65_p100, first sizes | 8 | 3.585 | 150.0 / 121.7 | 0.975 | 107.4 / 49.1 | 348.4 | 0.87 | 108.0 / 70.8 | 85.6 / 26.3 | 8.91 | 1.46 | 6 / 394 | 1.93 / -0.04 |
| in80_n65_p100 | 8 | 3.585 | 144.6 / 114.9 | 0.931 | 107.4 / 48.8 | 342.2 | 0.86 | 108.0 / 70.8 | 85.6 / 26.3 | 9.15 | 1.50 | 6 / 478 | 1.93 / -0.04 |
| in100_n42_p100 | 8 | 3.665 | 129.6 / 130.9 | 0.935 | 102.0 / 75.5 | 383.7 | 0.96 | 105.8 / 92.6 | 85.5 / 34.0 | 8.17 | 1.34 | 6 / 566 | 1.94 / -0.03 |
| in100_n50_p100 | 8 | 3.665 | 133.4 / 121.8 | 0.915 | 103.8 / 64.4 | 363.8 | 0.91 | 106.6 / 83.9 | 85.5 / 30.7 | 8.61 | 1.41 | 6 / 566 | 1.93 / -0.03 |
| in100_n55_p100 | 8 | 3.665 | 135.7 / 118.0 | 0.910 | 105.0 / 59.6 | 355.5 | 0.89 | 107.2 / 80.2 | 85.5 / 29.3 | 8.88 | 1.45 | 6 / 566 | 1.93 / -0.04 |
| in100_n65_p64 | 8 | 3.600 | 180.3 / 99.2 | 1.003 | 161.9 / 45.9 | 430.4 | 1.08 | 138.2 / 68.5 | 86.4 / 26.2 | 7.83 | 1.28 | 6 / 394 | 1.88 / -0.05 |
| in100_n65_p75 | 8 | 3.665 | 162.7 / 102.3 | 0.951 | 138.8 / 46.7 | 389.9 | 0.98 | 124.7 / 69.3 | 84.5 / 26.3 | 8.32 | 1.36 | 6 / 453 | 1.90 / -0.05 |
| in100_n65_p84 | 8 | 3.665 | 152.7 / 104.9 | 0.924 | 125.1 / 47.4 | 366.4 | 0.92 | 117.2 / 69.9 | 84.4 / 26.3 | 8.72 | 1.43 | 6 / 497 | 1.91 / -0.05 |
| in100_n65_p100, chosen | 8 | 3.665 | 140.4 / 109.2 | 0.895 | 107.3 / 48.7 | 337.1 | 0.85 | 108.1 / 70.9 | 85.6 / 26.3 | 9.42 | 1.54 | 6 / 566 | 1.93 / -0.04 |

### ss_100C_1v60

| candidate | sites | least width (um) | A to Z rise / fall (ps) | of kit | Z slew rise / fall (ps) | A to Z at 30 fF (ps) | of kit | enable rise / fall (ps) | disable from high / low (ps) | E per A edge (fJ) | of kit | leakage, Z high / low (pA) | floating Z high / low (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 8 | - | 221.7 / 178.8 | 1.000 | 173.8 / 72.4 | 588.9 | 1.00 | 213.5 / 162.3 | 99.8 / 78.7 | 4.91 | 1.00 | 10 / 9 | 1.81 / -0.14 |
| in64_n42_p64 | 8 | 3.585 | 242.3 / 195.3 | 1.093 | 205.4 / 127.5 | 715.2 | 1.21 | 195.1 / 138.1 | 114.7 / 66.9 | 4.78 | 0.97 | 5 / 1768 | 1.69 / -0.04 |
| in64_n65_p100, first sizes | 8 | 3.585 | 206.9 / 169.7 | 0.940 | 140.4 / 80.9 | 490.3 | 0.83 | 154.5 / 99.5 | 105.7 / 37.8 | 7.12 | 1.45 | 8 / 2649 | 1.72 / -0.05 |
| in80_n65_p100 | 8 | 3.585 | 196.2 / 160.9 | 0.892 | 140.3 / 80.6 | 480.4 | 0.82 | 154.6 / 99.5 | 105.7 / 37.8 | 7.32 | 1.49 | 11 / 3072 | 1.72 / -0.05 |
| in100_n42_p100 | 8 | 3.665 | 176.8 / 204.3 | 0.951 | 133.0 / 136.7 | 577.5 | 0.98 | 150.8 / 145.0 | 105.1 / 64.3 | 6.47 | 1.32 | 8 / 3530 | 1.73 / -0.03 |
| in100_n50_p100 | 8 | 3.665 | 181.9 / 179.0 | 0.901 | 135.7 / 109.1 | 525.8 | 0.89 | 152.3 / 122.8 | 105.3 / 49.4 | 6.84 | 1.39 | 8 / 3530 | 1.73 / -0.04 |
| in100_n55_p100 | 8 | 3.665 | 185.0 / 170.3 | 0.887 | 137.2 / 100.1 | 508.1 | 0.86 | 153.2 / 114.6 | 105.4 / 45.6 | 7.06 | 1.44 | 11 / 3530 | 1.73 / -0.04 |
| in100_n65_p64 | 8 | 3.600 | 250.4 / 139.1 | 0.972 | 217.1 / 75.0 | 607.7 | 1.03 | 201.5 / 95.9 | 116.2 / 37.7 | 6.16 | 1.25 | 11 / 2649 | 1.68 / -0.06 |
| in100_n65_p75 | 8 | 3.665 | 224.0 / 143.6 | 0.918 | 184.1 / 76.7 | 549.4 | 0.93 | 180.5 / 97.1 | 109.1 / 37.7 | 6.57 | 1.34 | 11 / 2954 | 1.69 / -0.05 |
| in100_n65_p84 | 8 | 3.665 | 209.1 / 147.2 | 0.890 | 164.7 / 78.0 | 515.6 | 0.88 | 168.7 / 98.0 | 106.6 / 37.7 | 6.90 | 1.41 | 11 / 3158 | 1.71 / -0.05 |
| in100_n65_p100, chosen | 8 | 3.665 | 191.0 / 153.5 | 0.860 | 140.3 / 80.4 | 474.0 | 0.80 | 154.7 / 99.6 | 105.7 / 37.8 | 7.49 | 1.53 | 11 / 3530 | 1.73 / -0.05 |

The candidate names give the A inverter's pfet W, then the nfet and pfet W of the stack, in hundredths of a um. The A inverter's nfet is 0.42 um with a 0.64 um pfet, 0.55 um with 0.80 um, and 0.65 um with 1.00 um.

## Sites

Every candidate drew as 8 sites (3.68 um) in the recorded run, the width of sky130_fd_sc_hd__ebufn_1 and the tbuf_1_area row, and no build failed. The generator was that of commit 0174083, which was still in the working tree at the time of the run and was committed unchanged. The intent fixes the columns as A, A_B, TE_B, TE, TE, and diffusion of one row passes under a column whose gate is only in the other row.

| least width (um) | candidates |
|---|---|
| 3.585 | every in64 and in80 candidate (first among them), and in100 with a 0.42 to 0.55 um nfet stack and a 0.64 to 0.84 um pfet stack, 42 in all |
| 3.600 | in100_n65_p64 |
| 3.665 | in100 with a 1.00 um pfet stack (in100_n42_p100, in100_n50_p100, in100_n55_p100 and the chosen in100_n65_p100), in100_n65_p75 and in100_n65_p84 |

The chosen sizes leave 0.015 um of the 8 sites. With the generator of commit 6b5bdc0 every candidate drew 9 sites, with least widths of 3.745 to 3.765 um.

## Stack order

With the data devices at the rails, an A edge under a floating Z reaches only ZP or ZN, because the enable devices between them and Z are off. With the order of sky130_fd_sc_hd__ebufn_1 (enable devices at the rails, data devices next to Z) a copy of the CDL with the chosen sizes floated up to 2.10 V at tt, against 1.93 V here. The order has a cost, though. ZP and ZN swing on every A edge, while the kit's inner nodes stay at the rails. The same swapped copy drew 6.77 fJ per A edge against 9.42 fJ, and was 0.775 of the kit at tt. At 0.42/0.64, 0.50/0.84 um (A inverter, stack) it was 0.890 of the kit at tt and 0.873 at ss, for 0.87 and 0.86 of the kit's energy. These swapped runs were made outside the script on 2026-12-20, with its own functions and a rewired copy of the CDL. They are not part of the script.

## Limits of the study

- The tables are on the schematic. The chosen sizes meet 0.9 at tt by 0.005, so nearly all of the margin for layout parasitics is gone at tt.
- The chosen sizes fit 8 sites by 0.015 um, so a small change to the generator or the rules can put them back at 9 sites. No candidate in the sweep broke the routing of the fixed column order, so the path for a failed build has been run only by the tests.
- The chosen sizes draw 1.54 times the kit's energy per A edge at tt and 1.53 times at ss, so they miss tbuf_1_energy_vs_kit (at most 1.0). No candidate in the sweep meets both that row and tbuf_1_delay_vs_kit. The candidate with the least energy (0.42/0.64 um in the A inverter and in the stack) is 0.99 of the kit's energy and 1.075 of its delay at tt. The swing of ZP and ZN accounts for most of the gap (see Stack order).
- Leakage with Z held low is 50 to 400 times the kit's, 566 pA at tt and 3.5 nA at ss. The CDL uses sky130_fd_pr__pfet_01v8 where the kit cell uses the high-threshold pfet, and MPA and MPZE (1.0 um each) both leak with the full supply across them in that state.
- After TE falls and A falls under it, a floating Z ends 0.13 V above VPWR at tt, and the kit's Z ends 0.24 V above. The held check has no bound past the rail, so such an overshoot is reported and not judged.
- The disable figure depends on the 10 kOhm pull and the 0.1 vdd step, which are our own choices and not those of the kit's Liberty.
- The energy counts VPWR only. The A pin is now 1.65 um of gate against 1.06 um for the kit, and its driver's energy is not in the table.
