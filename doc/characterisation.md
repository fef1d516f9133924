# Characterisation

The Liberty files liberty/iglatchslice__tt_025C_1v80.lib and liberty/iglatchslice__ss_100C_1v60.lib are written by `python -m iglatchslice.characterise` from ngspice runs on the netlists that `signoff extract` writes (build/extracted/CELL.spice), with the kit's combined models at the corner's process, voltage and temperature. `make liberty` runs one ngspice process for each cell and corner as a parallel job, and one more for the constraints of each latch and clock gate. `make verilog` writes each cell's model from the typical file, with its specify delays and, for the latch and the clock gates, `$setuphold` and `$width` at 0.122475 ns on both pins, interpolated in the constraint tables. `$setuphold` is used rather than `$setup` and `$hold`, because only it takes the negative holds. `make views` copies both over the committed files.

Each file holds at its own corner only. Neither bounds other supplies or temperatures, and slow devices at 1.6 V below 100 C are not characterised.

## Deck

A cell's deck holds one copy of the cell for each table load of each arc and side state, each with its own supply source, input sources and load capacitor, so that the supply charge and the input charge of every copy can be read apart. The models are loaded once, and the process runs one transient for each input slew, changing the slew with `alterparam` and `reset`. Every input edge that is measured starts at t1 = 2 ns or t2 = t1 + 10 ns + two ramps, so each output has about 10 ns to settle before the next edge. An output that is not within 10% of vdd of its rail at the end of its window stops the run, naming the cell, corner and point.

The transient uses Gear integration with reltol 1e-4, trtol 1, chgtol 1e-16 and a longest step of 100 ps. With these settings the 20% and 80% crossings of igls_tbuf_1 agreed within 1% or 1 ps with a run whose longest step was 5 ps, at a third of its time. The trapezoidal rule was given up because it left capacitor currents ringing long after an edge.

## Conventions

These follow the kit's hd Liberty.

| item | convention |
|---|---|
| delay | 50% of vdd on the input to 50% on the output |
| slew | 20% to 80% of vdd, with slew_derate_from_library 1.0 |
| input edge | a straight ramp whose 20 to 80% time is the table's slew |
| slews (ns) | 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5, the kit's own index |
| loads (pF) | the index of the kit counterpart at the same drive (clkinv_2, clkinv_4, the power tables of ebufn_1, dlxtp_1, sdlclkp_1, sdlclkp_2), so our tables meet the kit's at the same points |
| units | ns, pF, nW for leakage, pJ for energy |

The loads of igls_tbuf_1 are external to Z. The kit's ebufn_1 timing tables add Z's own 2.26 fF to their load index, and we do not.

## Figures

- **Side states.** Where more than one state of the other inputs lets an input move the output, every such state is simulated and each table point takes the state with the largest delay, with that state's slew and energy. Only the clock gates have more than one (GATE and SCE in the three states that enable the gate).
- **Clock gates on a running clock.** The operating point leaves the stack node between a clock gate's NAND transistors MNA and MNB high, and a running clock pulls it low in every high phase, so the first CLK rise from the operating point is slower than every later one (by 9.3 ps for igls_icg_2 at ss_100C_1v60 and 0.5 fF). Each copy that measures a CLK arc therefore gets a CLK pulse from 0.4 to 0.6 ns, before its first measured edge at 2 ns. On the extracted igls_icg_2 the rise after this pulse came within 0.4 % of the rise on a 10 ns clock at tt_025C_1v80 and 0.5 fF and at ss_100C_1v60 with 0.5 fF and 0.3 pF, where GCLK is back within 7 mV of ground by 2 ns (ngspice decks of 2026-12-21 outside the repository, on the sizes of the running-clock change).
- **Energy.** The internal energy of an output edge is the charge drawn from the copy's supply over the edge's window times vdd, less the leakage of the state after the edge over the window, and less C·vdd² of the load on a rising output. Input pins get energy tables over slew in a state where their edges move no output (hidden power): D of the latch while GATE is low, GATE of the latch while D and Q are high, A of the read driver while TE is low, and CLK, GATE and SCE of the clock gates while the gate is off or CLK is low.
- **Capacitance.** Rise and fall capacitance are the charge that the input source delivers on its edge over vdd, at a slew of 0.1224745 ns, on the copy with the smallest load. A three-state output is driven by a ramp in every state in which it floats, and each edge takes the larger. For igls_tbuf_1 these are TE low with A low and with A high. With A high, A_B is low and MPZA joins Z to ZP, so Z also carries the drain of the off MPZE. That state is the larger, at 2.78 fF rise and 2.70 fF fall against 2.29 fF with A low at tt_025C_1v80 (`python -m iglatchslice.characterise ... cell igls_tbuf_1` of 2026-12-21 on the working tree of the commit that characterises every floating state). tests/test_tbuf_zcap.py simulates both states in a deck of its own, with Z driven through 10 Ω, and holds the Liberty's rise, fall and rise less fall within 5 % of the larger state's figures, and no edge more than 5 % below either state.
- **Leakage.** Leakage is the power of all sources at the operating point of the copies, before any edge. A transient reading was tried first and given up, because a node left floating between two off devices in a closed latch settles over microseconds, far longer than any window. At the operating point the latch is open and the clock gate's CLK is low, so the states listed are those, and the closed-latch states are not characterised.
- **Three-state arcs.** The enable arcs of igls_tbuf_1 start with Z at the other rail. The disable delay is the time from TE's 50% crossing until Z, pulled towards the other rail by 100 kΩ with no load, has moved by 10% of vdd from the level that it held before TE moved, so it does not depend on the load. The pull itself lowers that level, by 12% of vdd for igls_tbuf_1 at ss_100C_1v60, so a fixed threshold at 90% of vdd would lie beyond it and is negative at the slowest TE edges, as in the kit's own tables. signoff does not simulate disable arcs.

## Constraints

Setup and hold of D to the falling edge of GATE, and the least high pulse of GATE, are found for igls_latp_1. Setup and hold of GATE and SCE to the rising edge of CLK, and the least low pulse of CLK, are found for the clock gates, each enable pin with the other held low. The tables are 3 x 3 over the related pin's slew (index_1) and the constrained pin's (index_2), at the kit's 0.01, 0.5 and 1.5 ns, and the pulse tables run over the same slews. Setup and hold are taken between the 50 % points of the two edges, and a pulse width between the 50 % points of its own two edges.

A constraint is the least offset at which the cell still does the right thing:

- An output that must switch crosses 50 % of vdd no later than its nominal delay plus 10 % of it, and ends within 10 % of vdd of its new rail. The nominal delay is the one at the far end of the search, taken from D's edge for the latch's setup, from CLK's rising edge for the clock gates and from GATE's rising edge for the latch's pulse. A slow D edge can move Q before D's own 50 % point, and 10 % of so short a delay is less than the simulator resolves, so the push-out is at least 10 ps (10 % of 100 ps).
- An output that must stand never moves by more than 10 % of vdd. After a clock gate's low pulse GCLK must stay low, but it follows CLK down at the pulse's first edge and under a heavy load may still be falling when the pulse ends. It is judged from the later of the pulse's end and the time at which it came within 5 % of vdd of ground at the far end of the search.

The latch's setup, the clock gates' setup of a rising enable, their hold of a falling enable and both pulses are switching cases. The latch's hold and the clock gates' setup of a falling enable and hold of a rising one are standing cases. A pulse is searched for both levels that it can store, and the table takes the wider. The kit's hd Liberty states the same 10 % push-out (violation_delay_degrade_pct) for its latches and clock gates.

Each cell and corner takes one ngspice process on the extracted netlist for each load at which its searches run (Loads, below), with the same integration settings as the delay tables. Without chgtol = 1e-16 the latch's setups moved by up to 9 ps, and with ngspice's default tolerances and a long step one came out at 1.70 ns instead of 0.15 ns. A single copy of the cell runs every search in a time slot of its own: its inputs step to the starting levels, the cell settles for 1.5 ns, the search's edges follow, and the output has 2 ns after the last of them. A heavy load slows the output's own edges (at 0.16 pF and ss_100C_1v60 the latch's Q takes about 3.7 ns from GATE's edge to come within 10 % of vdd of its rail), so every wait in which the output settles is lengthened by 25 ns per pF of load, twice in the settling and once after the last edge. One copy is much cheaper than one copy per search, because each time point of a transient evaluates every copy, and every copy's edges add time points.

The middle nodes of the feedback stacks float while a latch is open and keep what they held when it last closed. With the latch closed on the old level the setup of a D fall at GATE 0.01 ns and D 0.5 ns comes out more than 11 ps later than with it closed on the new one, at 61.3 fF (benches/latch_setup_sweep.md), and without care each slot would inherit that state from the search before it, at whatever offset that search had reached. So each setup and hold slot closes the latch and opens it again during its settling, a setup slot on the old level and a hold slot on the new one, which is the harder case for each at 0.5 fF. At 8.95 fF, with GATE at 0.01 ns and D at 0.5 ns rising, latch_setup_sweep found the other two histories up to 2 ps harder than the old one, inside the 2 ps that it allows the Liberty.

Each search's offset is a parameter. The process simulates the far end of every bracket, which must pass, and the near end, which must fail, then halves every bracket 11 times with `alterparam`, one transient a step. The brackets reach 1 ns past both ramps on the side where the constrained edge comes first and 0.5 ns on the other, at most 6.5 ns in all, so the last bracket is under 3.2 ps wide (under 1.2 ps where one slew is 0.01 ns and the other at most 0.5 ns), and its passing end is the table entry. A bracket whose ends do not pass and fail stops the run with an error that names the cell, pin, corner and slews, and so does a result line that is missing, repeated, not a number or still wider than 11 halvings leave. A pulse may already pass at its floor, the width of its own ramps (a narrower pulse would not reach the other rail), and then the floor is the entry, as in the kit's own tables. PWL breakpoints are rounded to 0.1 ps, because two edges that meet in exact arithmetic but not in the last bit of their sums made ngspice stop with a timestep too small.

### Loads

A constraint table has no load index, so STA applies each entry at whatever load the output drives, up to its max_capacitance. Near the capture boundary the latch's STORE resolves slowly, and the Q inverter's delay then grows with its load faster than the nominal delay does. With GATE and D at 0.01 ns and D rising at tt_025C_1v80, the least passing setup was 56 ps with 0.5 fF on Q, 64 ps with 2 fF and 72 ps with 5 fF (benches/latch_setup_sweep.md).

Each search therefore runs at the load of the delay table at which it needs the largest offset, and the tables hold by the criterion above at all seven loads of each cell's delay table, from 0.5 fF to 0.16 pF (0.30 pF for igls_icg_2). Between two loads of the table no search was run. `make constraint-loads` runs every search at each of the seven loads, one ngspice process a load, and writes the load of the largest offset for each search into liberty/constraint_loads.toml, and into liberty/kitref_constraint_loads.toml for the kit's cells. Equal offsets keep the lesser load. The file also holds a digest of each cell's transistors (model, width and length), and the characteriser stops on a netlist whose transistors differ, so a resized cell must be studied again before it is characterised.

An offset is known only to the width of its last bracket (Constraints, above), so of the loads whose offsets lie within that width of the largest the least is kept. In the studies of 2026-12-21 (`make constraint-loads` on the working tree of the commit that added it, 129 CPU-minutes, the clock gates' 28 runs again on the sizes of the running-clock change, 87 CPU-minutes, and the latch's 14 runs again on the sizes of its capture-shift change, 10 CPU-minutes), the searches ran at these loads, counted by the load's place in the delay table, and the last column gives the most that any entry grew over its value at the least load:

| cell | corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | most over the least load |
|---|---|---|---|---|---|---|---|---|---|
| igls_latp_1 | tt_025C_1v80 | 23 | 0 | 3 | 4 | 2 | 10 | 0 | 130 ps |
| igls_latp_1 | ss_100C_1v60 | 22 | 2 | 0 | 2 | 5 | 11 | 0 | 187 ps |
| igls_icg_1 | tt_025C_1v80 | 68 | 2 | 7 | 0 | 0 | 1 | 0 | 3 ps |
| igls_icg_1 | ss_100C_1v60 | 71 | 0 | 0 | 0 | 0 | 4 | 3 | 2 ps |
| igls_icg_2 | tt_025C_1v80 | 72 | 4 | 1 | 0 | 1 | 0 | 0 | 2 ps |
| igls_icg_2 | ss_100C_1v60 | 69 | 0 | 0 | 1 | 0 | 3 | 5 | 3 ps |
| sky130_fd_sc_hd__dlxtp_1 | tt_025C_1v80 | 31 | 1 | 3 | 7 | 0 | 0 | 0 | 8 ps |
| sky130_fd_sc_hd__sdlclkp_1 | tt_025C_1v80 | 75 | 1 | 0 | 0 | 1 | 1 | 0 | 14 ps |

Every hold of the latch needed the most at the least load, and most of its setups and pulses at 8.95 to 61.3 fF. In the clock gates the latch drives only an input of the NAND, so the GCLK load does not reach it, and no entry moved by more than 4 ps between loads, about two widths of the last bracket. The kit's latch moved by at most 8 ps, and its clock gate's pulse of a stored 0 by 14 ps, so our latch is far more sensitive to its load than the kit's.

The same code characterises the kit's sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__sdlclkp_1 for the kit reference. In the `signoff run signoff/kitref.toml` of 2026-12-21 on the working tree of the constraints commit, the reference check put their constraints at a median of 19 % from the kit's own tables at tt_025C_1v80 (114 entries), against the goal of 25 % in signoff/kitref.toml. The latch's tables lie at medians of 11 to 18 % and its pulse at 0 %, and the clock gate's holds at 6 to 16 %. The clock gate's setups lie 29 to 47 % above the kit's and its pulse 76 % above (233 against 132 ps), so our criterion is the more cautious for a clock gate.

## Held against the kit

signoff/kitref.toml characterises the kit's sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__clkinv_4, sky130_fd_sc_hd__ebufn_1, sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__sdlclkp_1 with the same code on their extracted layouts (`make kitref`, parasitics "c") and has signoff compare the tables with the kit's tt_025C_1v80 Liberty. Their description is liberty/kitref.toml. Its slew index has 1 ns added, because at the kit's step from 0.65 to 1.5 ns our clkinv_2 table interpolated 6.2% away from ngspice between points (signoff arcs check, before the point was added).

## Not done

- Leakage of a closed latch and of a clock gate with CLK high.
- A high pulse width of a clock gate's CLK, which the kit does not give either, and a low pulse of the latch's GATE.
- A cell with more than one output.
