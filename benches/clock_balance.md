# clock_balance

One ideal ramp drives three circuits side by side: igls_clkinv_2 into 10 fF, igls_clkinv_4 into 20 fF and the pair (igls_clkinv_2 driving igls_clkinv_4 driving 20 fF). The ramp rises at 1 ns and falls at 3 ns, and its 20 to 80% time is 0.1 ns, so it runs from 0 to vdd in 0.1/0.6 ns. A clock of the same edges drives CLK of the clock gates, igls_icg_1 into 20 fF and igls_icg_2 into 40 fF, with GATE tied to VPWR and SCE to ground. It first rises at 1 ns and has a 50% duty and a 4 ns period (parameter period). Delays are taken from the input's 50% crossing to the output's 50% crossing, and slews are the output's 20 to 80% time, as in the kit's Liberty. Mismatch is the difference of the rise and fall figures over their mean, in percent. A rise delay is the delay to the output's rising edge, so for a single inverter it follows the falling input, and for the pair and the clock gates the rising one.

The inverters are measured at the first edges. The clock gates' figures are taken in the third CLK cycle, after two whole cycles with GATE high, because the first CLK rise after the operating point is slower than every later one. While CLK is low, the stack node between MNA (gate M) and MNB (gate CLK) of the NAND charges through MNA towards vdd less a threshold. A long low time, as at the operating point, leaves it higher than the low phase of a running clock does, and the extra charge must be drawn off before GCLK_B falls. The bench also prints the delays of the first cycle, which no row reads.

| printed figure | meaning |
|---|---|
| clkinv_2_rise_delay, clkinv_2_fall_delay | s, 10 fF |
| clkinv_2_rise_slew, clkinv_2_fall_slew | s, 10 fF |
| clkinv_2_delay_mismatch_pct, clkinv_2_slew_mismatch_pct | % |
| clkinv_4_... | the same at 20 fF |
| clkinv_pair_rise_delay, clkinv_pair_fall_delay | s, through both stages |
| clkinv_pair_delay_mismatch_pct | % |
| icg_1_rise_delay, icg_1_fall_delay | s, CLK to GCLK, 20 fF |
| icg_1_rise_slew, icg_1_fall_slew | s, GCLK, 20 fF |
| icg_1_delay_mismatch_pct, icg_1_slew_mismatch_pct | % |
| icg_1_first_rise_delay, icg_1_first_fall_delay | s, CLK to GCLK in the first CLK cycle, 20 fF |
| icg_1_first_delay_mismatch_pct | % |
| icg_2_... | the same at 40 fF |

`signoff run` runs the bench on the extracted netlists at both corners. While designing, `signoff sim signoff/iglatchslice.toml clock_balance` prints the same figures. Note that with `--corner ss_100C_1v60` alone, signoff also judges the tt-only rows (clkinv_2_balance, clkinv_4_balance) at ss and prints them as missed; a run of both corners judges them at tt only.

## Second measurement

python/iglatchslice/waveform.py reads an ngspice waveform (ascii raw file, or wrdata written with wr_vecnames) and measures the same delays and slews with linear interpolation. It counts the input's edges from the start of the run, takes the output's first crossing after the chosen input edge, and takes the slew of that output edge. tests/test_clock_balance.py runs the bench once on the schematic at tt_025C_1v80, with a control block that writes both file types, and requires each delay and slew to agree with the bench's .meas value within 0.5 ps and each mismatch within 0.1 percentage points. It does this for clkinv_2, clkinv_4 and the pair at the first edges, and for both clock gates in the third CLK cycle and in the first. The same file holds unit tests on synthetic waveforms.

The clock gates are also simulated in a deck of the test's own, which drives CLK with a PWL copy of three cycles of the bench's clock, gives GATE and SCE their own sources and writes each cell's load out again. Its delays and slews, read from the waveform in the third cycle and its first delays, must agree with the bench's within 0.1 ps and its mismatches within 0.1 percentage points. A wrong load or a swapped edge in the bench would move a figure by far more than that. A bench that read the clock gates' first cycle would move their rise delays by 0.98 ps (igls_icg_1) and 1.36 ps (igls_icg_2), on the schematic with the chosen sizes (igls_icg_1 and igls_icg_2 sizing, section Chosen sizes; test run of 2026-12-21). The test requires the first and the third rise in its own deck to differ by more than twice the tolerance, so that it can tell the cycles apart.

## P/N ratio

The ratios were chosen on extracted netlists, because the layout's fingers do not behave as the one wide device of the schematic: in this kit's models a narrow nfet finger is relatively weaker and shifts further at ss. benches/clock_balance_sweep.py sets the finger widths of both inverters, rebuilds them and runs the bench through `signoff sim`. The figures below are its signed rise delay less fall delay over their mean, in %, from the run of 2026-12-20 (`python benches/clock_balance_sweep.py --workers 3` with the six points of the table). The bench prints the magnitudes.

| nfet / pfet finger W (um), clkinv_2; clkinv_4 | clkinv_2 tt | clkinv_4 tt | pair tt | clkinv_2 ss | clkinv_4 ss | pair ss |
|---|---|---|---|---|---|---|
| 0.42 / 0.75; 0.42 / 0.75, the first sizes | −1.98 | −1.91 | −6.18 | −19.80 | −19.58 | −2.89 |
| 0.42 / 0.74; 0.42 / 0.665 | −1.23 | +5.05 | −2.91 | −19.04 | −12.46 | +0.54 |
| 0.50 / 0.91; 0.50 / 0.80 | −2.93 | +4.06 | −2.07 | −17.49 | −10.41 | +1.40 |
| 0.50 / 0.92; 0.50 / 0.81, chosen | −3.51 | +3.38 | −2.02 | −18.07 | −11.10 | +1.47 |
| 0.50 / 0.93; 0.50 / 0.82 | −4.07 | +2.71 | −1.96 | −18.65 | −11.77 | +1.53 |
| 0.58 / 1.00; 0.58 / 0.91 | +0.62 | +5.61 | −3.79 | −12.53 | −7.62 | −0.18 |

Three effects set the choice.

- A single stage drifts towards a slow fall at ss_100C_1v60: by about 17.8 points with 0.42 um nfet fingers, 14.6 with 0.50 um and 13 with 0.58 um (the same sweep, equal sizes in both cells). The design review measured 14% for one wide device. With 0.42 um fingers a single stage must sit within about 2 points of balance at tt to hold 20% at ss, so the nfet fingers were widened to 0.50 um.
- Balanced one by one, the pair is 6.2% slow to fall at tt. In the pair the first stage drives the gate of igls_clkinv_4 and not a plain 10 fF, and the second stage sees an edge of about 45 ps and not 100 ps, and both push the pair's fall later.
- igls_clkinv_2 therefore leans fast to rise and igls_clkinv_4 slow to rise. The chosen point leaves about one point of margin to the tightest binding rows (pair 2.02 of 3 at tt, clkinv_2 18.07 of 20 at ss).

An earlier sweep on the schematic, with one wide device for each transistor, chose pfets of 2.58 and 4.74 um with 0.42 um nfet fingers. Built and extracted, those sizes gave 9.47% for igls_clkinv_2 at tt and 27.3% at ss, so the schematic sweep is not used.

| cell | nfet W | pfet W | fingers | P/N |
|---|---|---|---|---|
| igls_clkinv_2 | 1.00 | 2.76 | MP 3 x 0.92, MN 2 x 0.50 | 2.76 |
| igls_clkinv_4 | 2.00 | 4.86 | MP 6 x 0.81, MN 4 x 0.50 | 2.43 |

## Results on the extracted netlists

From the `signoff run` of CI on a clean clone of commit 7291ca3, 2026-12-20, at the chosen sizes. Since the sweep below, the polycont pads of both inverters changed shape (one-direction overlaps in y, poly pads shrunk to their contacts); the cell widths did not. Delays and slews in ps.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| clkinv_2 rise / fall delay | 66.26 / 68.62 | 78.83 / 94.49 |
| clkinv_2 delay mismatch | 3.51% | 18.07% |
| clkinv_2 rise / fall slew | 50.92 / 45.76 | 57.52 / 59.76 |
| clkinv_2 slew mismatch | 10.68% | 3.81% |
| clkinv_4 rise / fall delay | 69.40 / 67.09 | 82.64 / 92.35 |
| clkinv_4 delay mismatch | 3.37% | 11.10% |
| clkinv_4 rise / fall slew | 52.76 / 45.09 | 60.83 / 58.04 |
| clkinv_4 slew mismatch | 15.67% | 4.70% |
| pair rise / fall delay | 113.74 / 116.08 | 157.15 / 154.90 |
| pair delay mismatch | 2.03% | 1.44% |

Every binding row holds: clkinv_2_balance 3.51 (5), clkinv_4_balance 3.37 (5), clkinv_2_balance_corners 18.07 (20), clkinv_4_balance_corners 11.10 (20) and clkinv_pair_balance 2.03 and 1.44 (3). The stretch rows miss: delay mismatch 3.51 and 3.37 against 2, slew mismatch 10.68 and 15.67 against 5. The signed drift from tt to ss_100C_1v60 is −14.6 points for igls_clkinv_2, −14.5 for igls_clkinv_4 and +3.5 for the pair (the pair's mismatch changes sign between the corners).

## Clock gates

The clock gates' sizes were chosen on their extracted netlists with benches/icg_sizing.py, as igls_icg_1 and igls_icg_2 sizing describes. The figures below are from `signoff run signoff/iglatchslice.toml --only drc,lvs,pex,spec` of 2026-12-21, on a working tree of commit 9217ee2 holding those sizes, with the layouts that the generator had built from them. Delays and slews in ps.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| icg_1 rise / fall delay | 222.48 / 222.37 | 319.27 / 323.98 |
| icg_1 delay mismatch | 0.05% | 1.46% |
| icg_1 rise / fall slew | 178.29 / 136.58 | 231.47 / 222.16 |
| icg_1 slew mismatch | 26.49% | 4.11% |
| icg_1 first rise / fall delay | 225.59 / 222.36 | 328.70 / 323.97 |
| icg_1 first delay mismatch | 1.44% | 1.45% |
| icg_2 rise / fall delay | 259.62 / 262.30 | 379.21 / 385.00 |
| icg_2 delay mismatch | 1.02% | 1.51% |
| icg_2 rise / fall slew | 205.04 / 144.49 | 270.87 / 235.63 |
| icg_2 slew mismatch | 34.65% | 13.92% |
| icg_2 first rise / fall delay | 263.79 / 262.29 | 390.71 / 384.99 |
| icg_2 first delay mismatch | 0.57% | 1.48% |

icg_1_balance and icg_2_balance hold at both corners with at least 3.4 points to spare, and the first cycle would hold them as well. The delay stretch rows are met at tt (0.05 and 1.02 against 2), and both slew stretch rows miss (26.49 and 34.65 against 5), because GCLK rises more slowly than it falls. The first CLK rise is 3.1 ps (igls_icg_1) and 4.2 ps (igls_icg_2) slower than the later ones at tt_025C_1v80, and 9.4 and 11.5 ps slower at ss_100C_1v60. The fall does not change from cycle to cycle.

The clock period moves the running figures by less than 0.4 points. `signoff sim signoff/iglatchslice.toml clock_balance --at period=4n,10n,40n` on the same tree gave the delay mismatches below, in %.

| period | icg_1, tt | icg_1, ss | icg_2, tt | icg_2, ss |
|---|---|---|---|---|
| 4 ns, the bench's | 0.05 | 1.46 | 1.02 | 1.51 |
| 10 ns | 0.13 | 1.33 | 0.96 | 1.40 |
| 40 ns | 0.23 | 1.14 | 0.88 | 1.25 |

The shortest period is the worst at ss_100C_1v60, where the margin is least, because the stack node then has the least time to charge.
