# igls_latp_1 sizing

The latch keeps the 14-transistor topology of its CDL, and only the W values were chosen here. Every device is one finger. An nfet may be 0.42 to 0.65 um wide and a pfet 0.42 to 1.0 um, on a 0.01 um grid. The feedback stack (MPFG, MPF, MNFG, MNF) stays at 0.42 um in every candidate.

## Chosen sizes

| stage | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|
| GATE inverter | MNG, MPG | 0.42 | 0.42 |
| input clocked inverter | MND, MNDG, MPD, MPDG | 0.65 | 1.00 |
| storage inverter | MNS, MPS | 0.65 | 1.00 |
| feedback clocked inverter | MNFG, MNF, MPFG, MPF | 0.42 | 0.42 |
| output inverter | MNQ, MPQ | 0.42 | 1.00 |

The capture boundary set the sizes, more than delay or energy. Every candidate is much faster than sky130_fd_sc_hd__dlxtp_1 at 5 fF, but the boundary moves between Q loads of 0.5 fF and 160 fF. The output inverter's gate-drain capacitance couples the Q edge back onto STORE, and a lightly loaded Q swings fast enough to push STORE back while the loop decides. The shift shrinks when STORE is driven and loaded harder (wide input stack, wide storage inverter).

- The input and storage stages are at the largest one-finger widths. A narrower MPS (0.64 or 0.72 um) made the D-rise shift worse after extraction (2.55 to 2.73 ps at ss), because STORE_B then rises slowly while the loop decides.
- The output inverter has a high trip point (0.42/1.00 um). Q then moves only once STORE is well past the storage inverter's trip point, so less of its edge reaches STORE while the loop decides. This balances the shifts of the two D edges after extraction.
- The GATE inverter is at the minimum. It drives only MPDG and MNFG, and the minimum saves about 0.35 fJ per GATE cycle against 0.42/0.64 um for about 1 ps of GATE to Q.

## Study

benches/latch_sizing.py runs ngspice on the CDL with new W values. All candidates and the kit latch sit side by side in one deck, each copy with its own supply source, so one ngspice process covers one corner and one job. The jobs are listed below.

- Delay at 5 fF and at 160 fF. GATE is high from the start, D rises and falls, then GATE opens twice on a new D and once on the same D. Delays are 50% to 50%, and the input edges are straight ramps of 0.1 ns (20 to 80%).
- Energy at 5 fF. This is the VPWR energy over the D-rise and D-fall windows, less C·V² of the load, halved. The GATE-cycle energy covers one fall and one rise of GATE with D and Q steady. Input-pin energy is not counted.
- Capture and hold at 5 fF. D moves 0 to 250 ps before GATE falls in 25 ps steps (setup), and 0, 25, 50 and 100 ps after it (hold), for both D edges. The table gives the least passing offset.
- Capture shift. This is the latch_load bench (benches/latch_load.md), run by the script with the models and the resized cell written into the deck.
- Sites. Our generator draws each candidate in a copy of the repository, and the site count is read from its report.

A candidate is kept if it fits 12 sites, captures and holds at both corners, is within 0.7 of the kit's delay at 5 fF on both arcs (the stretch row latp_1_delay_vs_kit_stretch) and keeps the shift at or under 1.8 ps. Among those, the one with the least worst-corner delay ratio at 160 fF is chosen, with energy as the tie-break.

The chosen sizes come from the run of 2026-12-20, `.venv/bin/python benches/latch_sizing.py --workers 6 --folder /tmp/helper-latch/sizing7` (7 min on 8 cores), which repeated an earlier run of the same candidates figure for figure. The site counts are those of the generator as it stood that day. The kit row is sky130_fd_sc_hd__dlxtp_1 from the kit's spice netlist, with the same models. Delay ratios are ours over the kit's, D to Q / GATE to Q, and each delay is the mean of rise and fall.

### tt_025C_1v80

| candidate | sites | D to Q (ps) | GATE to Q (ps) | of kit, 5 fF | of kit, 160 fF | E per D edge (fJ) | E per GATE cycle (fJ) | setup (ps) | hold (ps) | shift (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| kit | 12 | 235.4 | 223.0 | 1.00 / 1.00 | 1.00 / 1.00 | 16.79 | 12.20 | 150 | 0 | |
| first sizes | 12 | 151.7 | 159.4 | 0.64 / 0.71 | 0.80 / 0.81 | 11.09 | 5.44 | 125 | 0 | 4.02 |
| gate_min | 12 | 146.4 | 153.2 | 0.62 / 0.69 | 0.94 / 0.96 | 9.57 | 5.09 | 100 | 0 | 2.74 |
| wide_out_50 | 13 | 138.2 | 147.9 | 0.59 / 0.66 | 0.97 / 0.99 | 12.12 | 6.34 | 100 | 0 | 1.70 |
| wide_out_47 | 12 | 139.0 | 148.8 | 0.59 / 0.67 | 1.02 / 1.04 | 11.94 | 6.34 | 100 | 0 | 1.59 |
| high_trip_out_90 | 12 | 139.1 | 148.9 | 0.59 / 0.67 | 0.96 / 0.98 | 12.17 | 6.34 | 100 | 0 | 1.32 |
| high_trip_out_100, chosen | 12 | 139.3 | 149.0 | 0.59 / 0.67 | 0.92 / 0.94 | 12.41 | 6.35 | 100 | 0 | 1.30 |
| wide_out_46 | 12 | 139.5 | 149.3 | 0.59 / 0.67 | 1.04 / 1.06 | 11.86 | 6.34 | 100 | 0 | 1.56 |
| wide_out_44 | 12 | 139.9 | 149.7 | 0.59 / 0.67 | 1.06 / 1.08 | 11.80 | 6.34 | 100 | 0 | 1.46 |
| storage_72_out_52 | 12 | 133.2 | 143.0 | 0.57 / 0.64 | 0.93 / 0.95 | 11.67 | 6.35 | 100 | 0 | 1.63 |
| storage_72_out_50 | 12 | 133.7 | 143.5 | 0.57 / 0.64 | 0.96 / 0.99 | 11.51 | 6.35 | 100 | 0 | 1.58 |

### ss_100C_1v60

| candidate | sites | D to Q (ps) | GATE to Q (ps) | of kit, 5 fF | of kit, 160 fF | E per D edge (fJ) | E per GATE cycle (fJ) | setup (ps) | hold (ps) | shift (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| kit | 12 | 363.3 | 354.2 | 1.00 / 1.00 | 1.00 / 1.00 | 13.04 | 9.73 | 225 | 0 | |
| first sizes | 12 | 215.1 | 237.6 | 0.59 / 0.67 | 0.76 / 0.78 | 8.81 | 4.28 | 150 | 0 | 6.18 |
| gate_min | 12 | 207.3 | 229.0 | 0.57 / 0.65 | 0.91 / 0.93 | 7.58 | 4.02 | 150 | 0 | 3.95 |
| wide_out_50 | 13 | 190.9 | 214.5 | 0.53 / 0.61 | 0.94 / 0.96 | 9.67 | 5.14 | 125 | 0 | 1.86 |
| wide_out_47 | 12 | 193.0 | 216.6 | 0.53 / 0.61 | 0.99 / 1.02 | 9.50 | 5.14 | 125 | 0 | 1.65 |
| high_trip_out_90 | 12 | 194.6 | 218.1 | 0.54 / 0.62 | 0.96 / 0.98 | 9.74 | 5.15 | 125 | 0 | 1.55 |
| high_trip_out_100, chosen | 12 | 194.7 | 218.2 | 0.54 / 0.62 | 0.92 / 0.94 | 9.96 | 5.15 | 125 | 0 | 1.65 |
| wide_out_46 | 12 | 194.0 | 217.6 | 0.53 / 0.61 | 1.02 / 1.05 | 9.42 | 5.14 | 125 | 0 | 1.59 |
| wide_out_44 | 12 | 195.2 | 218.8 | 0.54 / 0.62 | 1.04 / 1.07 | 9.37 | 5.14 | 125 | 0 | 1.45 |
| storage_72_out_52 | 12 | 182.9 | 206.5 | 0.50 / 0.58 | 0.90 / 0.92 | 9.25 | 5.14 | 125 | 0 | 1.92 |
| storage_72_out_50 | 12 | 184.2 | 207.9 | 0.51 / 0.59 | 0.94 / 0.96 | 9.11 | 5.14 | 125 | 0 | 1.83 |

The candidates, as nfet/pfet W in um of the GATE, input, storage and output stages:

| candidate | GATE | input | storage | output |
|---|---|---|---|---|
| first sizes | 0.42/0.64 | 0.42/0.64 | 0.42/0.64 | 0.65/1.00 |
| gate_min | 0.42/0.42 | 0.42/0.64 | 0.42/0.42 | 0.52/0.80 |
| wide_out_50 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.50/0.76 |
| wide_out_47 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.47/0.72 |
| wide_out_46 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.46/0.70 |
| wide_out_44 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.44/0.70 |
| storage_72_out_52 | 0.42/0.42 | 0.65/1.00 | 0.65/0.72 | 0.52/0.80 |
| storage_72_out_50 | 0.42/0.42 | 0.65/1.00 | 0.65/0.72 | 0.50/0.76 |
| high_trip_out_90 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.42/0.90 |
| high_trip_out_100 | 0.42/0.42 | 0.65/1.00 | 0.65/1.00 | 0.42/1.00 |

Earlier runs of the same day, with other candidate lists, covered minimum input and GATE stages, a minimum output inverter and a wide GATE inverter. Those showed that a 0.42/0.42 um input stack costs 40 to 75 ps on D to Q fall and misses the 0.7 stretch, that a 0.42/0.64 um output is 13 to 17% slower than the kit into 160 fF, and that a 0.65/1.00 um GATE inverter adds 1 fJ per GATE cycle to gain under 7 ps.

## After extraction

The schematic shift leaves out the wiring capacitance between Q and STORE. Each run below is `signoff sim signoff/iglatchslice.toml latch_load` (with `--corner ss_100C_1v60` where only ss is given) on the layout that our generator drew for those sizes, on 2026-12-20. The generator changed between runs, so the figures show the trend and not a controlled sweep.

| output inverter (n/p) | storage inverter (n/p) | sites | shift tt (ps) | shift ss (ps) | Q to STORE wiring (fF) |
|---|---|---|---|---|---|
| 0.47/0.72 | 0.65/1.00 | 12 | 2.64 | 2.92 | 0.112 |
| 0.47/0.72, pads shrunk to their contacts | 0.65/1.00 | 12 | 2.35 | 2.62 | 0.079 |
| 0.42/0.64 | 0.65/1.00 | 12 | | 2.17 | |
| 0.42/0.50 | 0.65/1.00 | 12 | | 2.25 | |
| 0.42/0.90 | 0.65/1.00 | 13 | | 1.94 | |
| 0.42/1.00, before the router weighed flat pads | 0.65/1.00 | 13 | | 1.75 | |
| 0.42/0.90 | 0.65/0.64 | 12 | | 2.59 | |
| 0.42/1.00 | 0.65/0.64 | 12 | | 2.73 | |
| 0.42/1.00 | 0.65/0.72 | 12 | | 2.55 | |
| 0.42/1.00, chosen | 0.65/1.00 | 12 | 1.77 | 1.93 | 0.074 |

The chosen sizes meet latp_1_capture_shift after extraction with 0.07 ps to spare at ss_100C_1v60, which is little. The shift of the first layout fell by about 1 ps at ss when its 0.112 fF between Q and STORE was taken out of an edited copy of the extracted netlist, so the wiring next to the output inverter's gate is the part to watch in any later change of the generator.

## Limits of the study

- The Study tables are on the schematic; the extracted figures are in the section before.
- The setup and hold columns are on a 25 ps grid and are judged by Q at a fixed time. The kit's setup from this deck (150 ps at tt, 225 ps at ss) does not match the negative setup values of its Liberty, and this was not looked into.
- The energy counts VPWR only. The D pin is now larger (0.65 + 1.00 um of gate), and its driver's energy is not in the table.
- The 160 fF delay and the margin of 1.8 ps on the shift are our own choices and not spec rows.
