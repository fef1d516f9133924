# igls_latp_1 sizing

The latch keeps the 14-transistor topology of its CDL, and only the W values were chosen here. Every device is one finger. An nfet may be 0.42 to 0.65 um wide and a pfet 0.42 to 1.0 um, on a 0.01 um grid. The feedback stack (MPFG, MPF, MNFG, MNF) stays at 0.42 um in every candidate.

## Chosen sizes

| stage | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|
| GATE inverter | MNG, MPG | 0.42 | 0.72 |
| input clocked inverter | MND, MNDG, MPD, MPDG | 0.65 | 1.00 |
| storage inverter | MNS, MPS | 0.65 | 0.90 |
| feedback clocked inverter | MNFG, MNF, MPFG, MPF | 0.42 | 0.42 |
| output inverter | MNQ, MPQ | 0.42 | 0.80 |

The capture boundary set the sizes, more than delay or energy. Every candidate is much faster than sky130_fd_sc_hd__dlxtp_1 at 5 fF, but the boundary moves between Q loads of 0.5 fF and 160 fF. The output inverter's gate-drain capacitance couples the Q edge back onto STORE, and a lightly loaded Q swings fast enough to push STORE back while the loop decides. The shift shrinks when STORE is driven harder (wide input stack) and when GATE_B switches sooner after GATE.

- The input stage is at the largest one-finger widths, and so is the storage inverter's nfet. The storage pfet is 0.90 um, a little under its largest width, which shortens the D-fall shift by more than it lengthens the D-rise one.
- The output inverter has a high trip point (0.42/0.80 um). Q then moves only once STORE is well past the storage inverter's trip point, so less of its edge reaches STORE while the loop decides. A 1.00 um pfet gives the most drive into 160 fF but a D-rise shift of 2.00 ps at ss after extraction. At 0.75 um the shift is 0.01 ps shorter at ss and 0.03 ps longer at tt, and the latch is 2 to 4% slower into 160 fF.
- The GATE inverter has a wide pfet (0.72 um). GATE_B then rises sooner after GATE falls, so the input stack closes and the feedback stack takes over sooner, which mostly shortens the D-fall shift. It costs about 0.45 fJ per GATE cycle and 0.3 fF on GATE against 0.42 um, and with a slow GATE edge it moves the setup of a falling D later (Limits of the study). At 0.80 um the cell takes a 13th site.

## Study

benches/latch_sizing.py runs ngspice on the CDL with new W values. All candidates and the kit latch sit side by side in one deck, each copy with its own supply source, so one ngspice process covers one corner and one job. The jobs are listed below.

- Delay at 5 fF and at 160 fF. GATE is high from the start, D rises and falls, then GATE opens twice on a new D and once on the same D. Delays are 50% to 50%, and the input edges are straight ramps of 0.1 ns (20 to 80%).
- Energy at 5 fF. This is the VPWR energy over the D-rise and D-fall windows, less C·V² of the load, halved. The GATE-cycle energy covers one fall and one rise of GATE with D and Q steady. Input-pin energy is not counted.
- Capture and hold at 5 fF. D moves 0 to 250 ps before GATE falls in 25 ps steps (setup), and 0, 25, 50 and 100 ps after it (hold), for both D edges. The table gives the least passing offset.
- Capture shift. This is the latch_load bench (benches/latch_load.md), run by the script with the models and the cell written into the deck, once with the resized CDL and once with the netlist that `signoff extract` writes for the candidate's layout.
- Sites. Our generator draws each candidate in a copy of the repository, and the site count is read from its report. The same copy extracts the layout.

A candidate is kept if it fits 12 sites, captures and holds at both corners, is within 0.7 of the kit's delay at 5 fF on both arcs (the stretch row latp_1_delay_vs_kit_stretch) and keeps the shift of its extracted layout at or under 1.9 ps at both corners. Among those, the one with the least worst-corner delay ratio at 160 fF is chosen, with energy as the tie-break.

The chosen sizes come from the run of 2026-12-21, `taskset -c 6,7 .venv/bin/python benches/latch_sizing.py --workers 2 --folder /work/wt27/build/sizing` (36 min on two cores), with the latch_load bench that writes every copy before its capture. It chose fast_gate_b_out_80_storage_90. The folder must be an absolute path, because the generator runs in the copy with the copy's python folder on its path. The kit row is sky130_fd_sc_hd__dlxtp_1 from the kit's spice netlist, with the same models. Delay ratios are ours over the kit's, D to Q / GATE to Q, and each delay is the mean of rise and fall.

### tt_025C_1v80

| candidate | sites | D to Q mean (ps) | GATE to Q mean (ps) | of kit, 5 fF | of kit, 160 fF | E per D edge (fJ) | E per GATE cycle (fJ) | setup (ps) | hold (ps) | shift, schematic (ps) | shift, extracted (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 12 | 235.4 | 223.0 | 1.00 / 1.00 | 1.00 / 1.00 | 16.79 | 12.20 | 150 | 0 | - | - |
| first | 12 | 151.7 | 159.4 | 0.64 / 0.71 | 0.80 / 0.81 | 11.09 | 5.44 | 125 | 0 | 4.06 | 5.75 |
| gate_min | 12 | 146.4 | 153.2 | 0.62 / 0.69 | 0.94 / 0.96 | 9.57 | 5.09 | 100 | 0 | 2.76 | 4.15 |
| wide_out_50 | 12 | 138.2 | 147.9 | 0.59 / 0.66 | 0.97 / 0.99 | 12.12 | 6.34 | 100 | 0 | 1.71 | 2.39 |
| wide_out_47 | 12 | 139.0 | 148.8 | 0.59 / 0.67 | 1.02 / 1.04 | 11.94 | 6.34 | 100 | 0 | 1.60 | 2.40 |
| wide_out_46 | 12 | 139.5 | 149.3 | 0.59 / 0.67 | 1.04 / 1.06 | 11.86 | 6.34 | 100 | 0 | 1.56 | 2.36 |
| wide_out_44 | 12 | 139.9 | 149.7 | 0.59 / 0.67 | 1.06 / 1.08 | 11.80 | 6.34 | 100 | 0 | 1.47 | 2.24 |
| storage_72_out_52 | 12 | 133.2 | 143.0 | 0.57 / 0.64 | 0.93 / 0.95 | 11.67 | 6.35 | 100 | 0 | 1.64 | 2.40 |
| storage_72_out_50 | 12 | 133.7 | 143.5 | 0.57 / 0.64 | 0.96 / 0.99 | 11.51 | 6.35 | 100 | 0 | 1.58 | 2.33 |
| high_trip_out_90 | 12 | 139.1 | 148.9 | 0.59 / 0.67 | 0.96 / 0.98 | 12.17 | 6.34 | 100 | 0 | 1.32 | 1.88 |
| high_trip_out_100 | 12 | 139.3 | 149.0 | 0.59 / 0.67 | 0.92 / 0.94 | 12.41 | 6.35 | 100 | 0 | 1.31 | 1.81 |
| fast_gate_b | 12 | 139.3 | 149.9 | 0.59 / 0.67 | 0.92 / 0.94 | 12.41 | 6.81 | 100 | 0 | 1.26 | 1.74 |
| fast_gate_b_out_80 | 12 | 139.5 | 150.1 | 0.59 / 0.67 | 1.01 / 1.03 | 11.95 | 6.80 | 100 | 0 | 1.30 | 1.85 |
| fast_gate_b_out_80_storage_95 | 12 | 138.7 | 149.3 | 0.59 / 0.67 | 1.01 / 1.03 | 11.85 | 6.80 | 100 | 0 | 1.28 | 1.83 |
| fast_gate_b_out_80_storage_90 | 12 | 137.8 | 148.5 | 0.59 / 0.67 | 1.00 / 1.03 | 11.75 | 6.80 | 100 | 0 | 1.27 | 1.80 |
| fast_gate_b_out_75_storage_90 | 12 | 138.2 | 148.9 | 0.59 / 0.67 | 1.04 / 1.06 | 11.63 | 6.80 | 100 | 0 | 1.28 | 1.83 |
| gate_80_out_80_storage_90 | 13 | 137.8 | 148.8 | 0.59 / 0.67 | 1.00 / 1.03 | 11.75 | 6.90 | 100 | 0 | 1.26 | 1.75 |

### ss_100C_1v60

| candidate | sites | D to Q mean (ps) | GATE to Q mean (ps) | of kit, 5 fF | of kit, 160 fF | E per D edge (fJ) | E per GATE cycle (fJ) | setup (ps) | hold (ps) | shift, schematic (ps) | shift, extracted (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | 12 | 363.3 | 354.2 | 1.00 / 1.00 | 1.00 / 1.00 | 13.04 | 9.73 | 225 | 0 | - | - |
| first | 12 | 215.1 | 237.6 | 0.59 / 0.67 | 0.76 / 0.78 | 8.81 | 4.28 | 150 | 0 | 6.26 | 8.89 |
| gate_min | 12 | 207.3 | 229.0 | 0.57 / 0.65 | 0.91 / 0.93 | 7.58 | 4.02 | 150 | 0 | 4.04 | 6.16 |
| wide_out_50 | 12 | 190.9 | 214.5 | 0.53 / 0.61 | 0.94 / 0.96 | 9.67 | 5.14 | 125 | 0 | 1.90 | 2.82 |
| wide_out_47 | 12 | 193.0 | 216.6 | 0.53 / 0.61 | 0.99 / 1.02 | 9.50 | 5.14 | 125 | 0 | 1.69 | 2.73 |
| wide_out_46 | 12 | 194.0 | 217.6 | 0.53 / 0.61 | 1.02 / 1.05 | 9.42 | 5.14 | 125 | 0 | 1.63 | 2.64 |
| wide_out_44 | 12 | 195.2 | 218.8 | 0.54 / 0.62 | 1.04 / 1.07 | 9.37 | 5.14 | 125 | 0 | 1.49 | 2.43 |
| storage_72_out_52 | 12 | 182.9 | 206.5 | 0.50 / 0.58 | 0.90 / 0.92 | 9.25 | 5.14 | 125 | 0 | 1.97 | 2.85 |
| storage_72_out_50 | 12 | 184.2 | 207.9 | 0.51 / 0.59 | 0.94 / 0.96 | 9.11 | 5.14 | 125 | 0 | 1.87 | 2.69 |
| high_trip_out_90 | 12 | 194.6 | 218.1 | 0.54 / 0.62 | 0.96 / 0.98 | 9.74 | 5.15 | 125 | 0 | 1.58 | 2.02 |
| high_trip_out_100 | 12 | 194.7 | 218.2 | 0.54 / 0.62 | 0.92 / 0.94 | 9.96 | 5.15 | 125 | 0 | 1.69 | 2.01 |
| fast_gate_b | 12 | 194.7 | 219.3 | 0.54 / 0.62 | 0.92 / 0.94 | 9.96 | 5.46 | 125 | 0 | 1.67 | 2.00 |
| fast_gate_b_out_80 | 12 | 195.1 | 219.7 | 0.54 / 0.62 | 1.01 / 1.03 | 9.53 | 5.46 | 125 | 0 | 1.44 | 1.91 |
| fast_gate_b_out_80_storage_95 | 12 | 193.8 | 218.5 | 0.53 / 0.62 | 1.01 / 1.03 | 9.43 | 5.46 | 125 | 0 | 1.50 | 1.87 |
| fast_gate_b_out_80_storage_90 | 12 | 192.7 | 217.3 | 0.53 / 0.61 | 1.01 / 1.03 | 9.33 | 5.45 | 125 | 0 | 1.55 | 1.86 |
| fast_gate_b_out_75_storage_90 | 12 | 193.2 | 217.9 | 0.53 / 0.62 | 1.03 / 1.06 | 9.22 | 5.45 | 125 | 0 | 1.48 | 1.85 |
| gate_80_out_80_storage_90 | 13 | 192.7 | 217.6 | 0.53 / 0.61 | 1.01 / 1.03 | 9.33 | 5.54 | 125 | 0 | 1.54 | 1.79 |

The candidates, as nfet/pfet W in um of the GATE, input, storage and output stages:

| candidate | GATE | input | storage | output |
|---|---|---|---|---|
| first | 0.42/0.64 | 0.42/0.64 | 0.42/0.64 | 0.65/1.00 |
| gate_min | 0.42/0.42 | 0.42/0.64 | 0.42/0.42 | 0.52/0.80 |
| wide_out_50 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.50/0.76 |
| wide_out_47 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.47/0.72 |
| wide_out_46 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.46/0.70 |
| wide_out_44 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.44/0.70 |
| storage_72_out_52 | 0.42/0.42 | 0.65/1.00 | 0.65/0.72 | 0.52/0.80 |
| storage_72_out_50 | 0.42/0.42 | 0.65/1.00 | 0.65/0.72 | 0.50/0.76 |
| high_trip_out_90 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.42/0.90 |
| high_trip_out_100 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.42/1.00 |
| fast_gate_b | 0.42/0.72 | 0.65/1.00 | 0.65/1.00 | 0.42/1.00 |
| fast_gate_b_out_80 | 0.42/0.72 | 0.65/1.00 | 0.65/1.00 | 0.42/0.80 |
| fast_gate_b_out_80_storage_95 | 0.42/0.72 | 0.65/1.00 | 0.65/0.95 | 0.42/0.80 |
| fast_gate_b_out_80_storage_90 | 0.42/0.72 | 0.65/1.00 | 0.65/0.90 | 0.42/0.80 |
| fast_gate_b_out_75_storage_90 | 0.42/0.72 | 0.65/1.00 | 0.65/0.90 | 0.42/0.75 |
| gate_80_out_80_storage_90 | 0.42/0.80 | 0.65/1.00 | 0.65/0.90 | 0.42/0.80 |

Runs of 2026-12-20, with other candidate lists, covered minimum input and GATE stages, a minimum output inverter and a wide GATE inverter. Those showed that a 0.42/0.42 um input stack costs 40 to 75 ps on D to Q fall and misses the 0.7 stretch, that a 0.42/0.64 um output is 13 to 17% slower than the kit into 160 fF, and that a 0.65/1.00 um GATE inverter adds 1 fJ per GATE cycle to gain under 7 ps.

## After extraction

The extracted shift is 0.3 to 0.5 ps above the schematic one for the candidates near the limit, mostly from the wiring between Q and STORE (0.074 fF in the chosen layout). Taking that capacitor out of the chosen layout's netlist before this change lowered the shift at ss from 2.01 to 1.53 ps.

Other changes were tried on edited copies of extracted netlists and on drawn layouts, with the latch_load bench at ss_100C_1v60, and none was kept.

| change | shift at ss (ps) | reason it was not kept |
|---|---|---|
| STORE's polycont moved from the output inverter's column to the storage inverter's, by a heavier weight on the intent's apart pair, sizes before this change | 1.99 (2.01 before) | Q to STORE wiring fell from 0.074 to 0.046 fF, but STORE to STORE_B rose from 0.138 to 0.163 fF; with MPQ 0.80, MPS 0.90 and MPG 0.70 um it gave 1.93 ps against 1.87 without the move |
| feedback stacks with the STORE_B devices next to STORE and the clocked ones at the rails, gates exchanged in the extracted netlist of MPQ 0.80, MPS 0.90 and MPG 0.70 um (1.87 ps as drawn) | 1.52 | the generator draws it in 14 sites at best, over every order of the five middle columns |
| as above for the n feedback stack only, with the n input stack also exchanged so that the n row chains as now | 1.70 | setup 18 ps (D rise) and 34 ps (D fall) later at ss in the bench's boundaries; not drawn |
| GATE inverter nfet 0.65 um with the chosen sizes, drawn | 1.86 | the same shift; it takes 37 ps (tt) and 55 ps (ss) off the later setup of a falling D at GATE 1.5 ns (Limits of the study) for 0.23 um more gate on GATE, and was not run through this bench |
| output pfet 0.70 um with MPG 0.70 um, drawn | 2.08 | the layout changes, and Q to STORE rises to 0.080 fF |

## Limits of the study

- The setup and hold columns are on a 25 ps grid and are judged by Q at a fixed time. The kit's setup from this deck (150 ps at tt, 225 ps at ss) does not match the negative setup values of its Liberty, and this was not looked into.
- The wide GATE pfet raises the GATE inverter's trip point, so with a slow GATE edge GATE_B rises earlier against GATE's 50% point, and the latch closes earlier. Against the committed Liberty, the characterised setup of a falling D is 8 to 17 ps later at GATE 0.01 ns and 114 to 165 ps later at GATE 1.5 ns, and its hold gains about as much. The fast_gate_b layout alone gives the same change, so it comes from the GATE pfet.
- Into 160 fF the chosen latch is 1 to 3% slower than the kit, where the sizes before this change were 6 to 8% faster.
- The energy counts VPWR only. The D pin is now larger (0.65 + 1.00 um of gate), and its driver's energy is not in the table.
- The 160 fF delay and the margin of 0.1 ps on the extracted shift are our own choices and not spec rows.
