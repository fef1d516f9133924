# latch_load

igls_latp_1 has its own output inverter on Q, so the Q load should not reach the storage loop. This bench measures how far the capture boundary moves when the load on Q goes from 0.5 fF to 160 fF, the ends of the kit's delay table for sky130_fd_sc_hd__dlxtp_1. The capture boundary is the least offset of the D edge before the GATE fall at which the latch stores the new D. Offsets are taken between the 50% points, and both inputs are straight ramps of 0.1 ns (20 to 80%).

Four copies of the latch share one GATE ramp. Each copy starts transparent on the old D, and its D moves to the new value at its own offset before GATE falls at 1 ns.

| copy | new D | Q load |
|---|---|---|
| small_rise | high | 0.5 fF |
| small_fall | low | 0.5 fF |
| large_rise | high | 160 fF |
| large_fall | low | 160 fF |

The control block first checks the bracket. At −100 ps (D moving 100 ps after GATE falls) every copy must keep the old value, and at 400 ps every copy must store the new one. If either check fails it prints a line saying so and no figure, so the spec row has nothing to judge and fails. It then halves each copy's bracket 17 times, so every copy ends within 4 fs of its own boundary. A copy counts as storing when its Q is past vdd/2 on the new side at 5 ns, which is 4 ns after GATE falls. The time step is held at 1 ps or less.

| printed figure | meaning |
|---|---|
| small_rise_boundary_ps, small_fall_boundary_ps | boundary at 0.5 fF, ps |
| large_rise_boundary_ps, large_fall_boundary_ps | boundary at 160 fF, ps |
| rise_shift_ps, fall_shift_ps | 160 fF boundary less the 0.5 fF one, ps |
| capture_shift_ps | the larger magnitude of the two shifts, ps |

The row latp_1_capture_shift holds capture_shift_ps under 2 ps at every corner. signoff runs the deck with `ngspice -b`, and a run takes about 19 transients, or 1 min for each corner.

## Results

From `signoff sim signoff/iglatchslice.toml latch_load` on 2026-12-20, on the extracted layout of the sizes chosen in benches/latch_sizing.md (commit ae6d91e and its LEF). Figures in ps.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| small_rise / large_rise boundary | 103.31 / 101.89 | 141.16 / 139.24 |
| small_fall / large_fall boundary | 50.612 / 48.838 | 66.744 / 64.875 |
| rise_shift | −1.4152 | −1.9264 |
| fall_shift | −1.7738 | −1.8692 |
| capture_shift | 1.7738 | 1.9264 |

The row holds at both corners, with 0.07 ps to spare at ss_100C_1v60. The boundary moves earlier at 160 fF on both edges. With a light load, Q swings while STORE is still deciding, and the output inverter's gate-drain capacitance couples that edge back onto STORE against its own movement. On the schematic the same sizes give 1.30 ps (tt) and 1.65 ps (ss), from the run of benches/latch_sizing.py named there; the rest is the wiring between Q and STORE (0.074 fF in this extraction) and the other parasitics.

The first sizes of the study (output inverter 0.47/0.72 um) gave 2.64 ps at tt and 2.92 ps at ss after extraction, with 0.11 fF between Q and STORE. Adding 0.11 fF between Q and STORE to the schematic alone raised the ss figure from 1.65 to 2.28 ps. benches/latch_sizing.md lists the extracted runs that led to the chosen sizes.

## Second measurement

tests/test_latch_load.py runs the bench once on the schematic at tt_025C_1v80. It then runs a separate deck, without a control block, with six copies of each of the four latches at fixed offsets 0.125, 0.375 and 0.625 ps either side of the bench's boundary. It reads the final Q of every copy from the raw file with python/iglatchslice/waveform.py, and python/iglatchslice/capture.py finds the step where the copies change from keeping to storing. Each boundary of the bench must lie inside that 0.25 ps step, and capture_shift_ps must agree with the sweep's shift within 0.25 ps. A swapped edge or a factor of 2 would put a boundary tens of ps outside its step. The file also holds unit tests on synthetic sweeps and bench logs, and a run of the bench on a stand-in cell that follows D whatever GATE does, which must print no figure.
