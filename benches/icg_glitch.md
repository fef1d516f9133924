# icg_glitch

Both clock gates sit side by side on one CLK, GATE and SCE. igls_icg_1 drives 20 fF and igls_icg_2 drives 40 fF, the loads of their balance rows. CLK has a 4 ns period and 50% duty, and every input has a 20 to 80% time of 0.1 ns. The deck moves GATE and SCE at many points of both CLK phases, always at least 0.8 ns before (setup) and 0.2 ns after (hold) a CLK rise, and writes CLK, GATE, SCE, both GCLKs and VPWR to icg_glitch.dat in the run folder with wrdata. benches/icg_glitch.py reads that file and prints the figures. The counting is done by python/iglatchslice/glitch.py.

The period leaves room in each 2 ns phase for a whole GCLK edge (the CLK to GCLK delay is under 0.35 ns at ss_100C_1v60 on the schematic), and the 0.8 ns setup still leaves 1.2 ns of the low phase for input edges. Glitches in this cell depend on where an input edge falls against the CLK edges and not on the period, so a faster clock would only crowd the offsets.

## Stimulus

Input edges are placed by their 50% point, at an offset after the 50% point of the CLK rise of their cycle. The offsets are 0.2, 0.6, 1.0, 1.5 and 1.9 ns (CLK high), 2.0 ns (on the CLK fall, where the latch opens) and 2.1, 2.4, 2.7, 3.0 and 3.2 ns (CLK low). The shorter list 0.2, 1.0, 1.9, 2.0, 2.1 and 3.2 ns is used where both inputs move in one cycle.

| cycles | inputs | enable (GATE or SCE) |
|---|---|---|
| 0 to 21 | GATE toggles once a cycle through the offsets twice, SCE low | toggles |
| 22 to 43 | SCE toggles the same way, GATE low | toggles |
| 44 | GATE rises at 1.0 ns | rises |
| 45 to 55 | SCE toggles through the offsets once, GATE high | high |
| 56 to 66 | GATE toggles through the offsets once, SCE high | high |
| 67 to 72 | GATE and SCE move in opposite directions at the same offset | high |
| 73 | SCE falls at 1.0 ns | falls |
| 74 to 79 | GATE and SCE rise or fall together | toggles |
| 80 | none | low |

There are eleven offsets, so in the first two groups each offset is passed once with a rising and once with a falling input. In all, GATE and SCE each move 22 times while CLK is high and 24 times while it is low, and 54 CLK phases are enabled.

## Setup and hold

We assume a setup of 0.8 ns and a hold of 0.2 ns, from the input's 50% point to that of the CLK rise. There is no ICG Liberty yet, so these margins are not taken from a characterisation. They come from a sweep of the schematic (one copy of each cell per offset, 25 ps apart, in a separate script that is not kept), with the CDL sizes of 2026-12-20.

- A new enable is captured when it arrives about 0.21 ns before the CLK rise at ss_100C_1v60 (about 0.16 ns at tt_025C_1v80), in either direction. From 0.3 ns ahead the GCLK rise moves by less than 1 ps. The 0.8 ns setup is about four times the capture point.
- The input clocked inverter is cut by CLK itself and by CLK_B one inverter later, so the hold only has to cover the CLK to CLK_B delay. In the sweep an input that moved at most 0.1 ns before the CLK rise, or at any time after it, left the old enable in the latch at both corners and moved the GCLK rise by at most 4.3 ps, so the hold is negative. 0.2 ns after the rise is well clear of it.

benches/icg_glitch.py checks every GATE and SCE edge against these margins and fails, printing no figure, if one is closer to a CLK rise. It also fails when either input has no edge in one of the two phases.

## What is counted

Every signal is read at vdd/2, with vdd taken from the VPWR column. A GCLK pulse is whole when it rises within 1 ns after a CLK rise, falls within 1 ns after the next CLK fall, and its rise and fall delays each lie within 40 ps of the median delays of all such pulses of that cell. The 40 ps is 2% of the CLK-high phase. It is also more than three times the largest spread of the whole pulses in the runs below (11.0 ps, igls_icg_2 extracted at ss_100C_1v60), where the first GCLK rise after a disabled phase comes later than the rest. The enable is GATE or SCE, sampled at each CLK rise. Glitches are counted per cell:

- every GCLK pulse that is not whole,
- every whole pulse in a phase whose enable was low, and every pulse beyond the first in a phase,
- every phase whose enable was high and that has no GCLK pulse.

A pulse that is cut short counts once, not also as a missing one. A GCLK pulse before the first CLK rise or still high at the end of the run is a glitch. A runt that stays below vdd/2 is not counted.

| printed figure | meaning |
|---|---|
| icg_1_glitches, icg_2_glitches | glitches as above, rows icg_1_glitch and icg_2_glitch (at most 0) |
| icg_1_pulses, icg_2_pulses | GCLK pulses seen |
| icg_1_expected_pulses, icg_2_expected_pulses | CLK phases with the enable high at the rise |

## Checks of the counter

tests/test_icg_glitch.py tests the counter on synthetic waveforms with a 20 ps tolerance (a runt and an enable just under and just over vdd/2, a pulse 1 ps inside and outside the tolerance, the lag and the CLK fall, missing, extra, cut and early pulses, the odd pulse first or last, either input enabling) and the script on missing, empty, truncated and garbled files. It also runs ngspice at tt_025C_1v80 on the schematic:

- tests/cases/icg_glitch/known_glitches.sp changes the enable four times while CLK is high, and moves an input four times while the other holds the enable high. On the drawn cells it gives 0 glitches and 8 pulses. On a copy of each cell whose latch is transparent while CLK is high (the clocked inverters' CLK and CLK_B swapped), it gives exactly 4 for each cell.
- The bench's own stimulus on that wrong-phase copy changes the enable 18 times between 0.2 and 1.5 ns after a CLK rise, so at least 18 glitches must be counted. It gave 31 for each cell with the CDL sizes of 2026-12-20.

## Results

The schematic figures are from `signoff sim signoff/iglatchslice.toml icg_glitch --schematic` on 2026-12-20, with the CDL sizes of that day (igls_icg_1 output stage MNO 0.42 um and MPO 0.84 um, igls_icg_2 MNO 0.84 um and MPO 1.46 um). The extracted figures are from `signoff sim signoff/iglatchslice.toml icg_glitch` on the same day, on the layouts that `make cells` had built from those CDLs. Both runs cover both corners. The medians and spreads were read from the runs' icg_glitch.dat.

| figure | schematic tt | schematic ss | extracted tt | extracted ss |
|---|---|---|---|---|
| icg_1_glitches | 0 | 0 | 0 | 0 |
| icg_2_glitches | 0 | 0 | 0 | 0 |
| pulses / expected, each cell | 54 / 54 | 54 / 54 | 54 / 54 | 54 / 54 |
| igls_icg_1 median rise / fall delay, ps | 202.7 / 199.0 | 284.9 / 294.0 | 238.4 / 240.7 | 341.3 / 359.1 |
| igls_icg_2 median rise / fall delay, ps | 244.0 / 230.2 | 342.4 / 320.5 | 274.1 / 286.9 | 399.0 / 427.7 |
| largest distance from the medians, ps | 5.3 | 4.3 | 3.8 | 11.0 |

Both rows are met at both corners, on the schematic and on the extracted netlists. Here tt is tt_025C_1v80 and ss is ss_100C_1v60.
