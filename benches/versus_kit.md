# versus_kit

Each central cell sits beside its sky130_fd_sc_hd counterpart in one deck, and both sides get the same stimulus and load. signoff simulates the netlists that `signoff extract` writes for both sides, ours from build/cells and the kit's from its own layouts. Every cell has its own supply source (VPWR and VPB) and its own source on each switched input, so the charge that each one draws can be read apart. Every output carries 5 fF.

| ours | kit | arc measured | held |
|---|---|---|---|
| igls_clkinv_2 | sky130_fd_sc_hd__clkinv_2 | A to Y | |
| igls_clkinv_4 | sky130_fd_sc_hd__clkinv_4 | A to Y | |
| igls_icg_1 | sky130_fd_sc_hd__sdlclkp_1 | CLK to GCLK | GATE high, SCE low |
| igls_icg_2 | sky130_fd_sc_hd__sdlclkp_2 | CLK to GCLK | GATE high, SCE low |
| igls_tbuf_1 | sky130_fd_sc_hd__ebufn_1 | A to Z | TE high (ours), TE_B low (kit) |
| igls_latp_1 | sky130_fd_sc_hd__dlxtp_1 | D to Q with GATE high, and GATE to Q | |

Every input edge is a straight ramp of 0.1 ns from 20 to 80%, so it runs from 0 to vdd in 0.1/0.6 ns. The switched input rises at 1 ns and falls at 3 ns. Before that, each clock gate's CLK is high from 0.1 to 0.35 ns with 50 ps edges, so that both sides start from the state that a running clock leaves (clock_balance, section Clock gates), and the clock gates' delays are measured from 0.9 ns on. The latch then runs a second sequence with its own D and GATE. GATE falls at 5 ns, D rises at 6 ns and GATE rises at 7 ns (Q rises), then GATE falls at 9 ns, D falls at 10 ns and GATE rises at 11 ns (Q falls). The run ends at 13 ns.

## Figures

- A delay runs from the input's 50% crossing to the output's 50% crossing. A rise delay ends on the output's rising edge, so for an inverter it follows the falling input.
- CELL_delay_ratio is the sum of our rise and fall delays over the kit's sum. For the latch it is the larger of the D to Q ratio and the GATE to Q ratio.
- The energy of a side is the energy drawn from its supply source from 1 to 5 ns, over one rise and one fall of the input, less C·vdd² of the 5 fF load. CELL_energy_ratio is ours over the kit's. For the latch this is a D rise and fall with GATE high. The energy that the input source delivers is not counted.
- An input capacitance is the charge that the input source delivers over the rise window (1 to 3 ns) less the charge over the fall window (3 to 5 ns), over 2·vdd. It is the mean of both edges and includes the Miller charge. The latch's GATE is taken over its rise at 7 ns (9 ns window end) and its fall at 9 ns (10 ns window end).

All figures are printed in seconds, joules and farads.

| printed figure | meaning |
|---|---|
| CELL_ours_rise_delay, CELL_ours_fall_delay, CELL_kit_rise_delay, CELL_kit_fall_delay | each side's delays (latch: latp_1_ours_d_rise_delay, latp_1_ours_gate_rise_delay and so on) |
| CELL_ours_supply_charge, CELL_kit_supply_charge | charge through the supply source over the energy window (negative while it sources) |
| CELL_ours_energy, CELL_kit_energy | energy as above |
| CELL_ours_PIN_rise_charge, CELL_ours_PIN_fall_charge and the kit's | charge through the input source over each window |
| CELL_ours_PIN_cap, CELL_kit_PIN_cap | input capacitance as above |
| CELL_delay_ratio, CELL_energy_ratio | the figures of the locked rows |
| CELL_PIN_cap_ratio | ours over the kit's |
| latp_1_d_delay_ratio, latp_1_gate_delay_ratio | the two parts of latp_1_delay_ratio |

CELL is clkinv_2, clkinv_4, icg_1, icg_2, tbuf_1 or latp_1. PIN is a for the inverters and the read driver, clk for the clock gates, and d and gate for the latch.

## Results

From `taskset -c 2-7 signoff sim signoff/iglatchslice.toml versus_kit --corner tt_025C_1v80` and the same with `--corner ss_100C_1v60`, run at 02:41 UTC on 2026-12-21 on the working tree of commit cdf8145, with the layouts in build/cells of 2026-12-20. Each run took about 43 s of CPU time (41 s user and 2 s system), of which ngspice reported 29 s of analysis and the rest went to extraction and signoff itself. The read driver's figures are from the bench in the whole `taskset -c 2-7 signoff run signoff/iglatchslice.toml` of 05:24 UTC on 2026-12-21, on the working tree that became the commit adding this bench, after igls_tbuf_1 took its present sizes and stack order (igls_tbuf_1 sizing, section Energy on the extracted netlists). The figures of the other five cells were the same in that run to the digits shown. The clock gates' figures are from the whole `taskset -c 0-5 signoff run signoff/iglatchslice.toml` of 19:08 UTC on 2026-12-21, on the working tree that became the commit sizing them on a running clock, with the CLK pulse before the measured edges. The latch's figures are from the same kind of run of 2026-12-21 on the working tree that became the commit resizing the latch for its capture shift (benches/latch_sizing.md).

| row figure | tt_025C_1v80 | ss_100C_1v60 | at most | stretch |
|---|---|---|---|---|
| latp_1_delay_ratio | 0.580 | 0.527 | 1.0 | 0.7 |
| latp_1_energy_ratio | 0.741 | 0.758 | 1.0 | 0.8 |
| icg_1_delay_ratio | 0.907 | 0.879 | 1.0 | 0.7 |
| icg_1_energy_ratio | 0.683 | 0.695 | 1.0 | 0.8 |
| icg_2_delay_ratio | 0.899 | 0.869 | 1.0 | 0.7 |
| icg_2_energy_ratio | 0.682 | 0.691 | 1.0 | 0.8 |
| clkinv_2_delay_ratio | 0.823 | 0.816 | 1.0 | 0.7 |
| clkinv_2_energy_ratio | **1.002** | 0.971 | 1.0 | 0.8 |
| clkinv_4_delay_ratio | 0.789 | 0.783 | 1.0 | 0.7 |
| clkinv_4_energy_ratio | 0.893 | 0.852 | 1.0 | 0.8 |
| tbuf_1_delay_ratio | 0.858 | 0.841 | 1.0 | 0.7 |
| tbuf_1_energy_ratio | 0.786 | 0.785 | 1.0 | 0.8 |

Eleven of the twelve locked rows are met at both corners. clkinv_2_energy_vs_kit misses at tt by 0.2%. The read driver met its energy row only after its stack was put in the kit's order. With the sizes of the first drawing its ratios were 0.850 and 0.807 in delay and 1.253 and 1.255 in energy, for the reason that igls_tbuf_1 sizing gives. Of the stretch rows only those of the latch's, the clock gates' and the read driver's energy are met.

The latch's GATE to Q ratio is the larger at both corners, so it sets latp_1_delay_ratio. The D to Q ratio is 0.534 at tt and 0.484 at ss.

### Each side

Delays in ps, energies in fJ, capacitances in fF.

| cell | figure | ours, tt | kit, tt | ours, ss | kit, ss |
|---|---|---|---|---|---|
| clkinv_2 | rise / fall delay | 51.1 / 53.1 | 67.3 / 59.2 | 62.1 / 76.2 | 83.1 / 86.4 |
| clkinv_2 | energy | 10.51 | 10.48 | 8.79 | 9.05 |
| clkinv_2 | A capacitance | 5.52 | 5.51 | 5.44 | 5.42 |
| clkinv_4 | rise / fall delay | 42.3 / 40.9 | 57.3 / 48.2 | 52.4 / 61.7 | 72.2 / 73.5 |
| clkinv_4 | energy | 17.39 | 19.48 | 14.15 | 16.62 |
| clkinv_4 | A capacitance | 10.16 | 11.08 | 10.01 | 10.88 |
| icg_1 | rise / fall delay | 137.2 / 148.3 | 155.8 / 159.1 | 207.4 / 205.9 | 248.0 / 222.1 |
| icg_1 | energy | 33.46 | 48.99 | 27.60 | 39.70 |
| icg_1 | CLK capacitance | 6.83 | 4.05 | 6.75 | 3.96 |
| icg_2 | rise / fall delay | 139.1 / 162.5 | 159.4 / 176.0 | 215.1 / 226.9 | 261.0 / 247.6 |
| icg_2 | energy | 40.18 | 58.93 | 32.73 | 47.38 |
| icg_2 | CLK capacitance | 6.74 | 4.05 | 6.66 | 3.96 |
| tbuf_1 | rise / fall delay | 167.2 / 144.5 | 192.6 / 170.6 | 235.7 / 210.8 | 285.6 / 245.6 |
| tbuf_1 | energy | 18.12 | 23.07 | 14.82 | 18.88 |
| tbuf_1 | A capacitance | 1.85 | 1.96 | 1.81 | 1.92 |
| latp_1 | D to Q rise / fall | 146.0 / 200.4 | 375.2 / 273.2 | 209.7 / 288.1 | 594.2 / 434.8 |
| latp_1 | GATE to Q rise / fall | 141.7 / 244.1 | 350.8 / 314.1 | 206.6 / 364.6 | 562.6 / 520.9 |
| latp_1 | energy | 38.57 | 52.07 | 31.35 | 41.38 |
| latp_1 | D / GATE capacitance | 2.73 / 4.27 | 2.04 / 1.98 | 2.69 / 4.19 | 2.00 / 1.94 |

The input capacitance ratios at tt are 1.00 (clkinv_2), 0.92 (clkinv_4), 1.69 and 1.66 (clock gates, CLK), 0.94 (read driver, A), and 1.34 (D) and 2.16 (GATE) for the latch, with ss within 0.02 of these. An ideal source hides this load from our delays, and a real driver would see it. The kit's figures lie 6 to 15% above the `capacitance` of the same pins in the kit's tt Liberty (5.17 fF for clkinv_2's A, 1.77 fF for dlxtp_1's D, 3.65 fF for sdlclkp_1's CLK). The charge over a full swing includes the Miller charge of the switching output, which is one likely reason.

### Against the earlier side-by-side deck

An earlier side-by-side deck of the landed cells at tt, whose figures came with the request for this bench, gave latch 0.54 (D to Q), 0.58 (GATE to Q) and 0.76, clock gates 0.95 and 0.65, clock inverters 0.82 and 1.00 (X2) and 0.79 and 0.94 (X4), and read driver 0.85 and 1.26, as delay and energy ratios. Every ratio of this bench agreed with these within 1.1% (the read driver as first drawn), except two energy ratios, with the clock gates at their first sizes and measured from the operating point.

- clkinv_4_energy_ratio is 0.893 against 0.94. Adding the load's C·vdd² (16.2 fJ at tt) back to both sides' energies of this run gives 0.941 for clkinv_4 and 1.001 for clkinv_2, which are the earlier deck's two inverter figures. The same change puts the clock gates at 0.75 and 0.74, the first drawing of the read driver at 1.15 and the latch at 0.82, far from the earlier deck's. So that deck's inverter energies most likely kept the load's C·V², and its other energies did not. The earlier deck was not available to check this.
- The clock gates' energy ratios were 0.672 and 0.669 against 0.65, 3% apart. We did not find the cause. Copies of the tt deck run by hand in ngspice (not kept) gave 0.669 to 0.680 with an input ramp of 0.1 or 0.125 ns from 0 to 100%, with VPB on a source of its own that the energy leaves out, and with a 3 ns gap between input edges. On the schematic (`--schematic`) they are 0.586 and 0.596.

On the schematic at tt, the first drawing of tbuf_1 was at 0.895 in delay and 1.54 in energy, the figures of its sizes in the note igls_tbuf_1 sizing (Chosen sizes, Limits of the study).

### clkinv_2 energy at tt

clkinv_2_energy_vs_kit misses at tt by 0.2%. Both cells' supply energy was split into the charge of Y's own capacitance, crowbar and the rest, on the extracted netlists of this bench, by a script outside the repository (not kept) that ran one ngspice deck per corner on 2026-12-21. Crowbar is the lesser of the pfet's and the nfet's conduction current, from the model's internal drain current, integrated. The split reproduces the bench's energies within 0.06%.

| corner | cell | energy (fJ) | Y wiring and diffusion (fJ) | crowbar (fJ) | rest (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | igls_clkinv_2 | 10.50 | 4.57 | 0.188 | 5.75 |
| tt_025C_1v80 | sky130_fd_sc_hd__clkinv_2 | 10.48 | 4.74 | 0.004 | 5.74 |
| ss_100C_1v60 | igls_clkinv_2 | 8.78 | 3.94 | 0.032 | 4.81 |
| ss_100C_1v60 | sky130_fd_sc_hd__clkinv_2 | 9.05 | 4.03 | 0.000 | 5.02 |

- Our pfet is pfet_01v8 and the kit's is pfet_01v8_hvt. On A's fall ours turns on while the nfet still conducts, which costs 0.19 fJ at tt. At ss the crowbar nearly vanishes.
- Our Y holds 0.17 fJ less than the kit's at tt. Its wiring is smaller, and its nfet diffusion is 2.5 times the kit's, because both nfet fingers put Y on the outer diffusions where the kit shares one Y diffusion in the middle.
- Copies with the pfets exchanged gave 0.985 of the kit at tt for ours with pfet_01v8_hvt, and 1.010 for the kit's with pfet_01v8. The delays of these copies were not measured, and the clock inverter pair's balance row holds our sizes and device type.

## Hand check against the Liberty

tests/test_versus_kit.py runs `signoff sim signoff/iglatchslice.toml versus_kit` at both corners, reads each run's log and signoff's values.csv, and compares the kit side's delays with the kit's own Liberty (sky130_fd_sc_hd tt_025C_1v80 and ss_100C_1v60). The cell_rise and cell_fall tables are interpolated bilinearly at 0.1 ns (index_1) and 5 fF (index_2). The ebufn_1 tables count Z's own capacitance (2.26 fF, the `capacitance` of Z) in their load index, so its point is 7.26 fF. A delay must lie within 10% of the table, on both edges.

| kit arc | tt rise | tt fall | ss rise | ss fall |
|---|---|---|---|---|
| clkinv_2 A to Y | 1.057 | 0.969 | 0.998 | **0.892** |
| clkinv_4 A to Y | 0.998 | 0.985 | 0.953 | 0.920 |
| sdlclkp_1 CLK to GCLK | 1.059 | 1.040 | 0.926 | **0.853** |
| sdlclkp_2 CLK to GCLK | 1.023 | 1.022 | **0.890** | **0.823** |
| ebufn_1 A to Z | 1.020 | 1.060 | **0.897** | **0.851** |
| dlxtp_1 D to Q | 1.066 | 1.063 | **0.845** | 0.914 |
| dlxtp_1 GATE to Q | 1.041 | 1.064 | **0.834** | 0.924 |

The table gives the deck's delay over the Liberty's. Every tt point is within 7%. At ss the kit cells run up to 18% faster in the deck than the kit's ss_100C_1v60 Liberty, and eight edges miss by more than 10%. These stand in the test as strict expected failures. The deck's own side agrees with our Liberty (liberty/iglatchslice__CORNER.lib, characterised on the same extracted netlists) within 2.5% at both corners, and the test holds it to 5%. The ss run simulated the kit's ss models at 1.6 V and 100 C. So the gap at ss lies between the kit's Liberty and its extracted cells under these models, not in the deck.

The same test also checks the following.

- Every delay of both sides is triggered exactly at the 50% point of the input edge that its arc names, and ends less than 1 ns later.
- Every ratio, energy and capacitance follows from the absolute figures printed beside it, and the rows in values.csv hold the ratios printed.
- The bench's own latp_1_delay_ratio line, run in a small deck with the two parts in both orders, takes the larger, and fails when one part fails.
- The log reader fails on a failed, garbled, repeated or missing measure.

A copy of the bench with the kit's icg_1 rise and fall exchanged and the kit's tbuf_1 rise taken at 80% of vdd was run once through the test file. It failed five tests: both trigger checks, the Liberty check of the tbuf_1 rise at tt and both icg_1 edges at ss. At tt the Liberty alone cannot tell the icg_1 edges apart, since the kit's two delays differ by 3%. The whole test file takes about 86 s of CPU time, most of it in the two bench runs.

## Limits

- The figures hold for ideal input ramps. Our clock gates, read driver and latch load their inputs more than the kit's do (see the capacitance ratios), and the driver of that extra load is not charged to our cells.
- The energy counts the supply source only. It includes VPB, which shares the source.
- The test runs signoff in build/signoff/iglatchslice.sim.versus_kit, the folder that `signoff sim` uses for this bench, so two runs at once overwrite each other's logs.
