# latch_load

igls_latp_1 has its own output inverter on Q, so the Q load should not reach the storage loop. This bench measures how far the capture boundary moves when the load on Q goes from 0.5 fF to 160 fF, the ends of the kit's delay table for sky130_fd_sc_hd__dlxtp_1. The capture boundary is the least offset of the D edge before the GATE fall at which the latch stores the new D. Offsets are taken between the 50% points, and both inputs are straight ramps of 0.1 ns (20 to 80%).

Four copies of the latch share one GATE waveform. Each copy is written as a latch of a register file is: it holds the old D while GATE is low from 0.2 to 1.2 ns, it is open again when its D moves to the new value at its own offset, and GATE falls at 5.2 ns.

| copy | new D | Q load |
|---|---|---|
| small_rise | high | 0.5 fF |
| small_fall | low | 0.5 fF |
| large_rise | high | 160 fF |
| large_fall | low | 160 fF |

The control block first checks the bracket. At −100 ps (D moving 100 ps after GATE falls) every copy must keep the old value, and at 400 ps every copy must store the new one. If either check fails it prints a line saying so and no figure, so the spec row has nothing to judge and fails. It then halves each copy's bracket 17 times, so every copy ends within 4 fs of its own boundary. A copy counts as storing when its Q is past vdd/2 on the new side at 9.2 ns, which is 4 ns after GATE falls. The time step is held at 1 ps or less.

| printed figure | meaning |
|---|---|
| small_rise_boundary_ps, small_fall_boundary_ps | boundary at 0.5 fF, ps |
| large_rise_boundary_ps, large_fall_boundary_ps | boundary at 160 fF, ps |
| rise_shift_ps, fall_shift_ps | 160 fF boundary less the 0.5 fF one, ps |
| capture_shift_ps | the larger magnitude of the two shifts, ps |

The row latp_1_capture_shift holds capture_shift_ps under 2 ps at every corner. signoff runs the deck with `ngspice -b`, and a run takes 19 transients of 9.2 ns, or about 1 min for each corner.

## History

The middle nodes of the two feedback stacks (FP between MPF and MPFG, FN between MNF and MNFG) float while GATE is high, and they keep what they held when the latch last closed. A copy left transparent from the operating point starts them at levels that a written latch never has, and both its boundaries and its shift read low. The bench therefore closes every copy on the old D before it is written. The table below gives the shifts at ss_100C_1v60 under four histories, on the extracted layouts of the present sizes and of the sizes before them (GATE pfet 0.42 um, storage and output pfets 1.00 um, benches/latch_sizing.md).

| history before the D edge | rise / fall shift, sizes before | rise / fall shift, present sizes |
|---|---|---|
| transparent from the operating point, GATE falling at 1 ns | −1.926 / −1.869 | −1.678 / −1.774 |
| closed on the old D for 1 ns, then open for 4 ns (this bench) | −2.014 / −1.946 | −1.862 / −1.835 |
| closed for 5 ns, then open for 5 ns, as under a 10 ns clock | −2.022 / −1.968 | −1.881 / −1.846 |
| closed for 10 ns, then open for 5 ns | −2.026 / −1.972 | −1.884 / −1.850 |

The longer the latch has been closed, the larger the shift, by up to 0.023 ps beyond this bench's history. The last two rows take 14.2 and 19.2 ns transients, and the row holds under all four histories with the present sizes. The figures are from copies of the deck with the history changed, run by a script outside the repository (not kept) on 2026-12-21 on the netlists that `signoff extract` wrote for both layouts, with the kit's models as signoff loads them. Figures in ps.

## Results

From `taskset -c 6,7 signoff run signoff/iglatchslice.toml --only drc,lvs,pex,lef,abutment,original,spec,goals,faults,rebuilt` on 2026-12-21, on the working tree of this change, with the sizes chosen in benches/latch_sizing.md. Figures in ps.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| small_rise / large_rise boundary | 103.96 / 102.60 | 143.36 / 141.50 |
| small_fall / large_fall boundary | 71.349 / 69.544 | 96.251 / 94.416 |
| rise_shift | −1.3657 | −1.8616 |
| fall_shift | −1.8044 | −1.8349 |
| capture_shift | 1.8044 | 1.8616 |

The row holds at both corners, with 0.14 ps to spare at ss_100C_1v60. The boundary moves earlier at 160 fF on both edges. With a light load, Q swings while STORE is still deciding, and the output inverter's gate-drain capacitance and the wiring between Q and STORE (0.074 fF in this extraction) couple that edge back onto STORE against its own movement. On the schematic the same sizes give 1.27 ps (tt) and 1.55 ps (ss) in the run of benches/latch_sizing.py named there.

Three sizes keep the shift under the limit (benches/latch_sizing.md, run of 2026-12-21).

- The GATE inverter's pfet is 0.72 um. GATE_B then rises sooner after GATE falls, which closes the input stack and opens the feedback stack sooner, and that mostly shortens the D-fall shift. Past 0.72 um the cell takes a 13th site.
- The output pfet is 0.80 um, which lessens the Miller charge of a rising Q and shortens the D-rise shift.
- The storage pfet is 0.90 um, which shortens the D-fall shift and lengthens the D-rise one a little.

## Second measurement

tests/test_latch_load.py runs the bench once on the schematic at tt_025C_1v80. It then runs a separate deck, without a control block, with six copies of each of the four latches at fixed offsets 0.125, 0.375 and 0.625 ps either side of the bench's boundary, each written with the same GATE waveform as in the bench, which the deck states on its own. It reads the final Q of every copy from the raw file with python/iglatchslice/waveform.py, and python/iglatchslice/capture.py finds the step where the copies change from keeping to storing. Each boundary of the bench must lie inside that 0.25 ps step, and capture_shift_ps must agree with the sweep's shift within 0.25 ps. A swapped edge or a factor of 2 would put a boundary tens of ps outside its step. The same copies run once more with GATE high from the start, as a latch left open from the operating point, and at least one of the bench's boundaries must then lie outside its step, so a bench that loses its history fails. On the schematic at tt_025C_1v80 the history moves the boundaries by only 0.25 ps (D rise) to 0.5 ps (D fall), against 4.6 to 4.7 ps at ss_100C_1v60 after extraction, and all four of the bench's boundaries lie 0.125 to 0.375 ps outside the steps of the left-open sweep (run of 2026-12-21 through the test file's own functions). The file also holds unit tests on synthetic sweeps and bench logs, and a run of the bench on a stand-in cell that follows D whatever GATE does, which must print no figure.
