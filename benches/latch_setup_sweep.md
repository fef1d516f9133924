# latch_setup_sweep

This bench is a second simulation of the setup of D to the falling GATE edge of igls_latp_1, next to the values that the characteriser wrote into the tt_025C_1v80 Liberty (rise_constraint and fall_constraint of setup_falling). It covers two slew pairs of the table's index, GATE 0.01 ns with D 0.5 ns and GATE 0.5 ns with D 0.01 ns, each D edge at the load on Q at which the characteriser searched it (liberty/constraint_loads.toml), and the entry at GATE and D 0.01 ns with D rising at loads off the table. benches/latch_setup_sweep.py writes its own ngspice deck and does not use the characteriser's code.

## Deck

The deck holds one copy of the extracted latch at tt, 25 C and 1.8 V, and the control section sets the load on Q for each lane. The simulator options are those of the characteriser (`method=gear reltol=1e-4 trtol=1 chgtol=1e-16`), with a 10 ps longest step, and ngspice runs once with one thread in its own folder. The copy runs one transient for each offset, and between transients the control section alters the PWL points of the GATE and D sources. The kit's models are therefore read once (about 5.6 s), and each transient holds a single D edge. An earlier form of the deck ran every offset as a copy of its own in one transient, and its cost grew with the square of the copies (70 s of CPU for 48 copies, against 18 s for the same 48 offsets as transients).

Both inputs are straight ramps whose whole length is the 20 to 80 % slew over 0.6. The D edge has its 50 % point x before GATE's. A lane is one history and D edge at one slew pair, and its first transient puts x at half the two ramps plus 1 ns, so that D's ramp ends 1 ns before GATE's begins. That is the passing end of the characteriser's bracket, and it gives the D to Q delay d. The lane then runs x in whole picoseconds from 12 ps under to 16 ps over the Liberty entry at GATE 0.01 ns, and from 60 ps under to 60 ps over it at GATE 0.5 ns, in 1 ps steps. A setup at a push-out of 5 or 20 % that lies beyond these ranges is printed as over or under the sweep's end. Under a heavy load Q's own edge after the new history's steps takes longer, so the reference ramp, and with it GATE, begins 25 ns per pF of load over 0.5 fF later.

ngspice measures the last crossing of vdd/2 by Q towards its new level and the level of Q 3 ns after GATE's 50 % point. Python takes the delay from D's 50 % point and judges each x. An offset passes when the crossing comes no later than d + 0.1 max(|d|, 100 ps) after D's 50 % point and Q ends within 10 % of vdd of its new rail. The setup is the least passing x, and the sweep must pass at its top offset, fail lower down and not pass again below its first failure, or the bench fails. The capture boundary is the greatest x at which Q does not end at its new rail. Note that the characteriser reads Q at the deadline instead of timing the crossing, which gives the same verdict when Q crosses vdd/2 only once.

## Histories

The middle nodes of the two feedback stacks (fp between MPF and MPFG, fn between MNF and MNFG) float while GATE is high. What they hold when GATE falls depends on what the latch stored before it opened, and that moves the setup by up to 9 ps. Every x is therefore simulated in three histories.

| history | before the D edge |
|---|---|
| old | GATE high with D on the old level, closed at 0.3 ns, open again at 0.9 ns |
| new | the same GATE, with D on the new level until 0.6 ns and then on the old one |
| open | GATE high from the start, from the operating point, as after a long open phase |

The characteriser's setup slot now closes the latch on the old level during its settling and opens it again before the search, so the Liberty is compared with the "old" history. The bench's steps fall at the same times as in that slot (1.2, 0.9 and 0.6 ns before the end of a 1.5 ns settling, with 50 ps steps), and the D ramp of the reference transient begins 0.1 ns after the settling, as at the passing end of the slot.

## Slew pairs

At GATE 0.01 ns and D 0.5 ns the pass gate turns off abruptly, and Q goes from missing its new rail to a delay within 10 % of d in one or two picoseconds of x. The capture boundary sets the setup there, and the push-out does not bind. A first pass over all nine pairs of the index, in the "old" history with 5 ps steps and the earlier form of the deck, showed the same at every D slew with GATE at 0.01 ns, where the delay came within 10 % of d one or two steps above the capture boundary. With GATE at 0.5 or 1.5 ns the delay grows smoothly as x shrinks, over tens of picoseconds, on the D rise at every D slew, and on the D fall at D 0.01 ns and at GATE 1.5 ns with D 0.5 ns. We added GATE 0.5 ns with D 0.01 ns, where the push-out sets the setup on both D edges. Near the 10 % point the delay there grows by 0.14 ps per ps of x on the rise and 0.45 ps per ps on the fall.

## Result

From the run of 2026-12-21, `.venv/bin/python benches/latch_setup_sweep.py --folder /tmp/latch_setup_sweep`, on the extracted netlist and the Liberty of the commit that resizes the latch for its capture shift, with each constraint searched at its own load. It ran 1206 transients in 110 s of ngspice CPU. Times in ps.

| GATE, D slew (ns) | Q load (fF) | history | D edge | D to Q delay | setup at 5 % | setup at 10 % | setup at 20 % | Liberty setup | sweep less Liberty at 10 % | Q first misses its new rail at |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01, 0.5 | 8.95 | old | rise | 253.07 | 195 | 181 | under 169 | 181.152 | −0.152 | under 169 |
| 0.01, 0.5 | 61.3 | old | fall | 632.30 | over 286 | 269 | under 258 | 269.507 | −0.507 | under 258 |
| 0.01, 0.5 | 8.95 | new | rise | 254.88 | over 197 | 183 | under 169 | 181.152 | +1.848 | under 169 |
| 0.01, 0.5 | 61.3 | new | fall | 632.10 | over 286 | under 258 | under 258 | 269.507 | −11.507 | under 258 |
| 0.01, 0.5 | 8.95 | open | rise | 254.70 | over 197 | 183 | under 169 | 181.152 | +1.848 | under 169 |
| 0.01, 0.5 | 61.3 | open | fall | 632.36 | over 286 | 263 | under 258 | 269.507 | −6.507 | under 258 |
| 0.5, 0.01 | 3.42 | old | rise | 103.39 | 361 | 315 | 266 | 315.405 | −0.405 | under 255 |
| 0.5, 0.01 | 61.3 | old | fall | 482.06 | 124 | 88 | 53 | 88.208 | −0.208 | under 28 |
| 0.5, 0.01 | 3.42 | new | rise | 103.67 | 362 | 315 | 266 | 315.405 | −0.405 | under 255 |
| 0.5, 0.01 | 61.3 | new | fall | 480.94 | 122 | 86 | 51 | 88.208 | −2.208 | under 28 |
| 0.5, 0.01 | 3.42 | open | rise | 103.61 | 362 | 315 | 266 | 315.405 | −0.405 | under 255 |
| 0.5, 0.01 | 61.3 | open | fall | 482.11 | 123 | 87 | 51 | 88.208 | −1.208 | under 28 |
| 0.01, 0.01 | 0.5 | old | rise | 77.50 | 58 | 55 | 55 | 80.794 | −25.794 | 54 |
| 0.01, 0.01 | 2 | old | rise | 91.73 | 67 | 64 | 61 | 80.794 | −16.794 | 54 |
| 0.01, 0.01 | 5 | old | rise | 115.28 | 79 | 74 | 69 | 80.794 | −6.794 | 54 |

- The "old" history, which the characteriser's setup slot uses, agrees with the Liberty within 0.51 ps at both pairs and on both edges, each at its own load.
- At GATE 0.01 ns, D 0.5 ns and D rising, at 8.95 fF, the other two histories need 183 ps against the Liberty's 181.152, and the D to Q delay after them is 1.8 ps longer. At 0.5 fF the old history needed the most.
- At GATE and D 0.01 ns the Liberty's entry holds at 0.5, 2 and 5 fF with 7 to 26 ps to spare. Searched at 0.5 fF alone, with the latch's earlier sizes, it was 55.3 ps, and the same sweep on that Liberty with 2 ps steps put the least passing setup at 63 ps with 2 fF and at 73 ps with 5 fF.
- Under these loads the push-out sets the setup at both pairs, GATE 0.01 ns included, and a 5 % or 20 % push-out moves every setup past the sweep's end or far from the Liberty.

## Agreement

tests/test_latch_setup_sweep.py runs a shorter sweep of its own and judges only what it simulates. Every lane runs at the load of its Liberty entry. The "old" history runs over the bench's ranges in 1 ps steps within 3 ps of each entry and 4 ps steps beyond. The "new" and "open" histories run only from the Liberty value plus 2 ps to 16 ps above it, where every offset must pass, and so does the entry at GATE and D 0.01 ns with D rising at 2 and 5 fF, from the Liberty value plus 5 % or 2 ps, whichever is more. That is 166 transients.

The test requires the "old" history to agree with the Liberty within 2 ps on both D edges at both pairs, with the least passing offset found to 1 ps. The sweep's value lies up to 1 ps above its own boundary on the grid. The characteriser's bracket starts at half the two ramps plus 1 ns on the passing side and plus 0.5 ns on the failing side, so after 11 halvings it is (0.85 ns + 1.5 ns) / 2048 = 1.15 ps wide at both pairs, and the Liberty's value lies up to 1.15 ps above the characteriser's boundary. That leaves 0.85 ps for the differences between the two decks. The four differences are −0.152, −0.507, −0.405 and −0.208 ps.

The bound is tight enough to catch each of these faults.

- Swapped rise and fall entries miss by 87.8 and 88.5 ps at GATE 0.01 ns and by 226.8 and 227.4 ps at GATE 0.5 ns.
- A wrong sign misses by at least 176.2 ps (the fall at GATE 0.5 ns, −88 against +88.208).
- A push-out off by a factor of 2 is caught at both pairs. At 5 % the setups at GATE 0.5 ns move to 361 and 124 ps (45.6 and 35.8 ps over the Liberty), and at 20 % to 266 and 53 ps, and at GATE 0.01 ns they move past the sweep's ends, which lie 16 ps over and 12 ps under the Liberty.

The spread of the reference delay over the three histories on two lanes, 1.81 ps at GATE 0.01 ns with D rising and 1.17 ps at GATE 0.5 ns with D falling, against 0.5 ps, stays in the test file as strict expected failures.

## Limits

- Only one corner and two of the nine slew pairs are swept, and the loads off the table only at one entry.
- On the rise at GATE 0.5 ns the delay grows by only 0.14 ps per ps of x at 0.5 fF, so a small difference between the two decks' delays moves the setup by the 0.85 ps left in the bound.
- The bench takes its history times and its reference offset from the characteriser's setup slot. A change to the slot's settling, its conditioning steps or its LEAD needs the same change here, or the two will disagree. Under a heavy load the bench delays its reference ramp by the characteriser's 25 ns per pF, but from the load over 0.5 fF, where the characteriser adds it to every slot.
