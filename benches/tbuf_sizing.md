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

## Energy on the extracted netlists, 2026-12-21

The tbuf_1_energy_vs_kit row is judged on the netlists that `signoff extract` writes. There the landed cell draws 1.253 times the kit's energy per A edge at tt and 1.255 times at ss, at 0.850 and 0.807 of its delay. The cause is the stack order. With the data devices at the rails, the nodes between them and the enable devices (ZP and ZN) swing on every A edge, and charging them costs about 4 fJ per edge at tt, more than the whole gap of 2.9 fJ. Crowbar current and the threshold voltage of the kit's pfets play almost no part. In the kit's order, with the A inverter at the kit's 0.42/0.64 um and the data devices at the smallest widths, one candidate meets both versus_kit rows at both corners and draws 8 sites. It is now the schematic of igls_tbuf_1.

### Where the energy goes

benches/tbuf_energy.py flattens both extracted netlists (build/extracted) into one deck per corner. A zero-volt source sits between every drain, gate and source and its net, and each cell has its own VPWR and VPB sources. TE is high (TE_B low for the kit), Z carries 5 fF, and A rises and falls twice, 2 ns apart, with 0.1 ns ramps. The figures are from the first rise and fall, which start from the operating point as in the versus_kit bench. The second pair differs by 0.06 fJ or less.

- A stage's energy is what its devices draw from VPWR over one rise and one fall of A, halved. The stack's figure has the load's C·V² taken out.
- Crowbar is the lesser of a stage's current from VPWR and its current into VGND at each instant, integrated.
- The stack's energy splits into what it passes into Z while Z rises (less the load) and its own part, which charges its inner nodes, the junctions of its devices at Z and their gate overlap.
- Three more copies answer single questions: the kit cell with sky130_fd_pr__pfet_01v8 in place of its pfet_01v8_hvt, ours with pfet_01v8_hvt, and ours with the gates of the two devices of each stack half exchanged, which puts our own extracted netlist in the kit's order with its wiring and diffusion left as drawn.

| copy | delay, of kit | E per A edge (fJ) | of kit | input stage (fJ) | stack less load (fJ) | stack into Z (fJ) | stack own (fJ) | crowbar, all stages (fJ) | A pin charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt: igls_tbuf_1 | 0.850 | 14.45 | 1.253 | 6.97 | 7.63 | 0.80 | 6.82 | 0.00 | 4.66 |
| tt: ebufn_1 | 1.000 | 11.53 | 1.000 | 7.23 | 4.30 | 1.41 | 2.83 | 0.07 | 3.53 |
| tt: ebufn_1, pfet_01v8 | 0.851 | 11.65 | 1.010 | 7.38 | 4.27 | 1.41 | 2.79 | 0.07 | 3.60 |
| tt: igls_tbuf_1, pfet_01v8_hvt | 1.005 | 14.07 | 1.220 | 6.74 | 7.51 | 0.81 | 6.70 | 0.00 | 4.51 |
| tt: igls_tbuf_1, kit's order | 0.719 | 10.77 | 0.933 | 7.08 | 3.68 | 0.82 | 2.84 | 0.01 | 4.66 |
| ss: igls_tbuf_1 | 0.807 | 11.85 | 1.255 | 5.59 | 6.37 | 0.64 | 5.73 | 0.00 | 4.08 |
| ss: ebufn_1 | 1.000 | 9.44 | 1.000 | 5.81 | 3.63 | 1.11 | 2.46 | 0.05 | 3.07 |
| ss: ebufn_1, pfet_01v8 | 0.811 | 9.54 | 1.010 | 5.91 | 3.63 | 1.11 | 2.46 | 0.05 | 3.15 |
| ss: igls_tbuf_1, pfet_01v8_hvt | 0.997 | 11.51 | 1.219 | 5.46 | 6.25 | 0.63 | 5.61 | 0.00 | 3.92 |
| ss: igls_tbuf_1, kit's order | 0.675 | 8.81 | 0.933 | 5.68 | 3.13 | 0.65 | 2.46 | 0.01 | 4.08 |

The enable stage draws nothing on an A edge in either cell. The rest of the supply energy (VPB and the wiring to VPWR) is -0.14 fJ for our cell at tt and zero for the kit.

- On an A edge the A inverter and the two data devices of the stack switch in both cells, and the enable devices stay on. In our cell the enable devices sit between Z and the data devices, so ZP and ZN follow Z through them. At tt ZP falls to 0.64 V after A falls (0.37 V at the operating point) and returns to 1.80 V after A rises, and ZN rises to between 1.14 and 1.27 V while Z is high. The kit's inner nodes sit behind enable devices that hold them at the rails, and they move only during the edge, to 1.49 V and 0.23 V.
- The gap is all in the stack's own energy, 6.82 fJ against 2.83 fJ at tt and 5.73 against 2.46 fJ at ss. Every other part is smaller in our cell.
- In the kit's order our own extracted netlist has the kit's own stack energy to within 0.01 fJ, and it is 0.933 of the kit's energy and 0.719 of its delay at tt. The drawn layout of that order differs (see below).
- Crowbar current is negligible in both cells. While A rises, coupling through the A inverter lifts A_B to 1.86 V, above VPWR, until the nfet pulls it down, so the pfet never conducts towards A_B while the nfet is on. While A falls it is the other way round. The stacks draw at most 0.07 fJ of crowbar per edge.
- The input stage is not the cause. Our A inverter is larger (0.65/1.00 um against 0.42/0.64 um), but A_B carries less wiring (0.82 fF against 1.34 fF), and the stage draws 6.97 fJ against 7.23 fJ. The A pin takes 1.32 times the kit's charge.
- The threshold voltage is not the cause either. The kit cell with pfet_01v8 draws 1.0% more and is 15% faster. Ours with pfet_01v8_hvt draws 2.6% less and is 18% slower.

The nets that an A edge moves, at tt, are in the next table. Wiring is the sum of the extracted capacitors from the net to every other net, rails and wells included. Diffusion is the drain or source area of the devices on the net. The rise of A_B takes 3.71 fC into the gates of our stack and 3.70 fC into the kit's.

| net (ours, kit) | gate W, ours / kit (um) | wiring, ours / kit (fF) | diffusion, ours / kit (um²) | swing, ours (V) | swing, kit (V) |
|---|---|---|---|---|---|
| A | 1.65 / 1.06 | 0.34 / 0.48 | - | 0 to 1.80 | 0 to 1.80 |
| A_B, a_27_47 | 1.65 / 1.65 | 0.82 / 1.34 | 0.44 / 0.28 | 0 to 1.86 | 0 to 1.87 |
| Z | - | 0.48 / 0.75 | 0.56 / 0.60 | -0.06 to 1.85 | -0.08 to 1.89 |
| ZP, a_383_297 | - | 0.05 / 0.06 | 0.39 / 0.95 | 0.64 to 1.80 | 1.49 to 1.86 |
| ZN, a_531_47 | - | 0.06 / 0.01 | 0.53 / 0.14 | 0 to 1.27 | -0.03 to 0.23 |

The run started at 03:47 UTC, `.venv/bin/python benches/tbuf_energy.py --variants --folder /tmp/helper-tbufenergy/final/energy_landed`, and took 26 s.

### Stack order and columns

The kit's order puts MPZE (TE_B) at VPWR, MPZA (A_B) between ZP and Z, MNZA (A_B) between Z and ZN and MNZE (TE) at VGND. With the landed widths and that order, the generator failed to route 54 of the 60 orders of the columns A, A_B, TE_B, TE and TE, and the 6 that routed drew 9 sites (least widths 3.720 to 3.995 um). Of these, A, TE_B, A_B, TE, TE and its mirror draw 8 sites (3.620 um) once the A inverter is 0.42/0.64 um or 0.55/0.80 um, at every stack width we tried. These layouts were drawn on 2026-12-21 by a loop outside the script, with the generator in copies of the repository.

benches/tbuf_sizing.py gained what the sweeps below need.

- `--order kit` gives each stack half's data and enable devices each other's drain and source nets, in the simulated CDL and in the copy that the generator draws from, and sets the columns to A, TE_B, A_B, TE, TE. Without the option the stack stays as drawn.
- `--extracted` has `signoff extract` read each drawn candidate in the layout worker's copy (the project's configuration cut down to igls_tbuf_1) and simulates those netlists beside the kit's extracted netlist. A candidate is kept if it draws 8 sites, holds Z at both loads, and meets tbuf_1_delay_vs_kit and tbuf_1_energy_vs_kit (1.0 each) at both corners, with no margin.
- Candidates may give the enable devices their own widths (the suffix _e65_100 puts them at 0.65/1.00 um) and size the TE inverter (_te42_64, _te42_100). With the enable devices at the rails their drains no longer swing on an A edge, so they may stay wide while the data devices shrink.
- Z is now read after A moves each way under it. While Z floats, A falls, rises and falls (or rises, falls and rises), and Z is read before each later move and before TE returns. The worst reading is judged against the same 0.9 and 0.1 vdd. The earlier tables read Z once, after one move. The change matters for the kit's order, where the data devices at Z couple A_B into a floating Z. A floating low Z rises most after A falls back, 0.15 V at tt for the candidate against 0.03 V after the single move.

### Sweeps on the extracted netlists

Both sweeps ran with 3 workers on 6 cores. The layouts are drawn and extracted first, and the decks run once they are all there.

- Kit's order, 70 candidates, started at 03:21 UTC, `.venv/bin/python benches/tbuf_sizing.py --workers 3 --order kit --extracted --folder /tmp/helper-tbufenergy/final/kit`, 15 min 24 s. 56 fit. Eight miss energy (the 0.55/0.80 um A inverter with wide data devices, and in64_n65_p100 at 1.028), two miss the held level (1.00 um data pfets with 0.42 um data nfets, 0.17 to 0.18 V floating low), and the four with a 1.0 um MPT draw 9 sites (one of them also misses the held level at ss).
- Drawn order, the 49 candidates of the first sweep, started at 03:37 UTC, `.venv/bin/python benches/tbuf_sizing.py --workers 3 --order rails --extracted --folder /tmp/helper-tbufenergy/final/rails`, 9 min 45 s. 5 fit, all with narrow stacks and little margin: in80_n42_p75 (0.953 of the kit's delay, 0.960 of its energy at tt), in100_n42_p64 (0.973, 0.966), in100_n42_p75 (0.922, 0.988), in80_n50_p64 (0.995, 0.980) and in80_n42_p84 (0.932, 0.998). The landed sizes (in100_n65_p100) give 0.850 and 1.253 here, as in the table above.

The chosen candidate and its neighbours in the kit's order, at tt and then ss:

| candidate | sites | least width (um) | A to Z rise / fall (ps) | of kit | of kit, 30 fF | E per A edge (fJ) | of kit | enable rise / fall (ps) | disable high / low (ps) | leakage, Z high / low (pA) | floating Z high / low (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 8 | - | 192.6 / 170.6 | 1.000 | 1.00 | 11.53 | 1.000 | 176.7 / 149.9 | 65.8 / 76.1 | 10 / 11 | 1.76 / 0.10 |
| in64_n42_p64_e65_100, chosen | 8 | 3.620 | 167.2 / 144.5 | 0.858 | 0.96 | 9.06 | 0.786 | 170.2 / 89.2 | 153.3 / 35.8 | 8 / 235 | 1.80 / 0.15 |
| in64_n42_p64_e65_100_te42_64 | 8 | 3.620 | 167.3 / 144.5 | 0.858 | 0.96 | 9.07 | 0.786 | 171.5 / 89.3 | 135.9 / 35.2 | 8 / 235 | 1.80 / 0.15 |
| in64_n42_p64 | 8 | 3.620 | 193.1 / 155.4 | 0.959 | 1.15 | 9.15 | 0.793 | 195.5 / 107.0 | 154.5 / 39.1 | 8 / 174 | 1.82 / 0.13 |
| in80_n42_p64_e65_100 | 8 | 3.620 | 161.4 / 136.8 | 0.821 | 0.95 | 9.44 | 0.819 | 169.8 / 88.6 | 153.4 / 35.8 | 8 / 319 | 1.80 / 0.15 |
| in64_n50_p84_e65_100 | 8 | 3.620 | 163.5 / 148.3 | 0.858 | 0.89 | 10.71 | 0.929 | 166.0 / 90.9 | 147.2 / 36.0 | 8 / 235 | 1.80 / 0.16 |
| in64_n65_p100 | 8 | 3.620 | 163.3 / 145.4 | 0.850 | 0.83 | 11.86 | 1.028 | 165.7 / 88.1 | 144.7 / 35.4 | 8 / 234 | 1.81 / 0.16 |

| candidate | sites | least width (um) | A to Z rise / fall (ps) | of kit | of kit, 30 fF | E per A edge (fJ) | of kit | enable rise / fall (ps) | disable high / low (ps) | leakage, Z high / low (pA) | floating Z high / low (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 8 | - | 285.6 / 245.6 | 1.000 | 1.00 | 9.44 | 1.000 | 242.1 / 215.3 | 95.4 / 106.4 | 15 / 16 | 1.56 / 0.09 |
| in64_n42_p64_e65_100, chosen | 8 | 3.620 | 235.7 / 210.8 | 0.841 | 0.95 | 7.41 | 0.785 | 237.8 / 142.5 | 199.5 / 50.9 | 14 / 1954 | 1.60 / 0.13 |
| in64_n42_p64_e65_100_te42_64 | 8 | 3.620 | 235.8 / 210.9 | 0.841 | 0.95 | 7.42 | 0.786 | 239.2 / 142.8 | 176.2 / 49.7 | 14 / 1954 | 1.60 / 0.14 |
| in64_n42_p64 | 8 | 3.620 | 272.5 / 234.5 | 0.954 | 1.14 | 7.47 | 0.791 | 274.4 / 176.7 | 207.8 / 64.2 | 12 / 1499 | 1.61 / 0.12 |
| in80_n42_p64_e65_100 | 8 | 3.620 | 223.8 / 199.6 | 0.797 | 0.93 | 7.72 | 0.817 | 237.1 / 141.3 | 199.5 / 50.9 | 17 / 2377 | 1.60 / 0.13 |
| in64_n50_p84_e65_100 | 8 | 3.620 | 228.5 / 211.6 | 0.829 | 0.86 | 8.77 | 0.929 | 230.3 / 140.3 | 187.0 / 49.0 | 14 / 1966 | 1.60 / 0.14 |
| in64_n65_p100 | 8 | 3.620 | 227.6 / 203.8 | 0.812 | 0.79 | 9.74 | 1.031 | 229.1 / 131.9 | 182.3 / 46.9 | 15 / 1965 | 1.60 / 0.14 |

- Wide enable devices at the rails cost nothing on an A edge and take 10% off the delay (in64_n42_p64 against the chosen one).
- The drawn layout of the kit's order costs more than exchanging the gates in the landed netlist suggested. With the landed widths (in100_n65_p100, in an earlier run of the same day with `--order kit --extracted --only`, before the held check changed) it drew 12.60 fJ at tt (1.093 of the kit) against 10.77 fJ for the exchanged netlist. Its Z has more diffusion (0.82 um² against 0.56 um²) and more wiring (0.82 fF against 0.48 fF), and A_B carries 0.98 fF. That layout draws 9 sites anyway.
- The chosen candidate was drawn again with the columns A, TE_B, A_B, TE, TE in a fresh copy. It drew 8 sites (least width 3.620 um), the generator's proof passed (63 rules), netgen matched the extracted netlist to the CDL uniquely during `signoff extract`, and the netlist was the same as in the sweep.

### Candidate

| stage | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|
| A inverter | MNA, MPA | 0.42 | 0.64 |
| TE inverter | MNT, MPT | 0.42 | 0.42 |
| data devices, next to Z | MNZA, MPZA | 0.42 | 0.64 |
| enable devices, at the rails | MNZE, MPZE | 0.65 | 1.00 |

The stack runs VPWR, MPZE (TE_B), ZP, MPZA (A_B), Z, MNZA (A_B), ZN, MNZE (TE), VGND. It was adopted as cells/igls_tbuf_1/igls_tbuf_1.cdl, with `columns = ["A", "TE_B", "A_B", "TE", "TE"]` in the layout intent, and the layout, LEF, extracted netlist, Liberty, Verilog, datasheet and routed block were rebuilt from it. The A, TE and Z pin shapes moved in the LEF.

On its extracted netlist benches/tbuf_energy.py gives 9.06 fJ per A edge at tt (0.786 of the kit) and 7.41 fJ at ss (0.785). The input stage draws 5.55 fJ against the kit's 7.23 fJ and the stack 3.51 fJ against 4.30 fJ, of which 2.11 fJ against 2.83 fJ is its own. ZP and ZN move only during the edge, to 1.53 V and 0.18 V. The A pin takes 3.32 fC against the kit's 3.53 fC (0.94 times). That run started at 03:47 UTC, `.venv/bin/python benches/tbuf_energy.py --ours /tmp/helper-tbufenergy/final/kit/netlists/in64_n42_p64_e65_100.spice --folder /tmp/helper-tbufenergy/final/energy_candidate`, and took 25 s.

### Limits of the candidate

- A floating low Z rises to 0.151 V at tt and 0.134 V at ss after A falls back under it at 5 fF, against the 0.180 V and 0.160 V allowed and the kit's 0.095 V and 0.088 V. The landed cell stays at 0.02 V in the same check. At 30 fF it stays under 0.035 V. The margin is 26 to 29 mV, and wider data pfets lose it (in64_n42_p100 misses).
- Disable from high takes 153 ps at tt against the kit's 66 ps (landed 120 ps). Our TE is active high, so the enable pfet turns off through the TE inverter, where the kit's TE_B drives it directly. In the kit's order ZP also stays at VPWR behind the data pfet and likely adds its charge to that of Z, but that part was not measured on its own. A 0.64 um MPT (in64_n42_p64_e65_100_te42_64) brings it to 136 ps at the same energy and 8 sites, and a 1.0 um one to 125.5 ps at 9 sites. No row covers disable.
- Leakage with Z held low is 235 pA at tt and 1.95 nA at ss, against 11 and 16 pA for the kit (landed 566 pA and 3.5 nA). The pfets are pfet_01v8 by the template.
- Into 30 fF the candidate is 0.96 of the kit at tt and 0.95 at ss, where the landed cell is 0.83 and 0.79.
- 3.620 um of the 3.68 um of 8 sites are used, 0.06 um to spare.
- The figures come from our own decks, which give the landed cell the 1.26 and 0.85 of the side-by-side deck at tt. The candidate's netlist also went through the igls_tbuf_1 lines of the versus_kit deck as signoff last wrote it under build/signoff, run by hand in ngspice beside the kit's extracted netlist. That gave 0.858 and 0.841 of the kit's delay, 0.786 and 0.785 of its energy and 0.94 and 0.95 of its A pin capacitance, at tt and ss. The adopted cell then went through the whole `taskset -c 2-7 signoff run signoff/iglatchslice.toml` of 05:24 UTC on 2026-12-21, on the working tree that became the commit adopting it. Its drc, lvs, pex, lef, logic, liberty, arcs and routed items passed, and versus_kit gave 0.858 and 0.841 of the kit's delay and 0.786 and 0.785 of its energy. signoff runs no antenna rules on cells (its drc note says so), and none were run here.
