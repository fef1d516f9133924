# clock_balance

One ideal ramp drives three circuits side by side: igls_clkinv_2 into 10 fF, igls_clkinv_4 into 20 fF, and the pair (igls_clkinv_2 driving igls_clkinv_4 driving 20 fF). The ramp rises at 1 ns and falls at 3 ns, and its 20 to 80% time is 0.1 ns, so it runs from 0 to vdd in 0.1/0.6 ns. Delays are taken from the input's 50% crossing to the output's 50% crossing, and slews are the output's 20 to 80% time, as in the kit's Liberty. Mismatch is the difference of the rise and fall figures over their mean, in percent. A rise delay is the delay to the output's rising edge, so for a single inverter it follows the falling input, and for the pair the rising one.

| printed figure | meaning |
|---|---|
| clkinv_2_rise_delay, clkinv_2_fall_delay | s, 10 fF |
| clkinv_2_rise_slew, clkinv_2_fall_slew | s, 10 fF |
| clkinv_2_delay_mismatch_pct, clkinv_2_slew_mismatch_pct | % |
| clkinv_4_... | the same at 20 fF |
| clkinv_pair_rise_delay, clkinv_pair_fall_delay | s, through both stages |
| clkinv_pair_delay_mismatch_pct | % |

The ICG figures are not printed yet. They come with the ICG cells.

`signoff run` runs the bench on the extracted netlists at both corners. While designing, `signoff sim signoff/iglatchslice.toml clock_balance` prints the same figures. Note that with `--corner ss_100C_1v60` alone, signoff also judges the tt-only rows (clkinv_2_balance, clkinv_4_balance) at ss and prints them as missed; a run of both corners judges them at tt only.

## Second measurement

python/iglatchslice/waveform.py reads an ngspice waveform (ascii raw file, or wrdata written with wr_vecnames) and measures the same delays and slews with linear interpolation. tests/test_clock_balance.py runs the bench once on the schematic at tt_025C_1v80, with a control block that writes both file types, and requires each delay and slew to agree with the bench's .meas value within 0.5 ps and each mismatch within 0.1 percentage points. It does this for clkinv_2, clkinv_4 and the pair. The same file holds unit tests on synthetic waveforms.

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
