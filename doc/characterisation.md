# Characterisation

The Liberty files liberty/iglatchslice__tt_025C_1v80.lib and liberty/iglatchslice__ss_100C_1v60.lib are written by `python -m iglatchslice.characterise` from ngspice runs on the netlists that `signoff extract` writes (build/extracted/CELL.spice), with the kit's combined models at the corner's process, voltage and temperature. `make liberty` runs one ngspice process for each cell and corner as a parallel job, and `make verilog` writes each cell's model with its specify delays from the typical file. `make views` copies both over the committed files.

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
- **Energy.** The internal energy of an output edge is the charge drawn from the copy's supply over the edge's window times vdd, less the leakage of the state after the edge over the window, and less C·vdd² of the load on a rising output. Input pins get energy tables over slew in a state where their edges move no output (hidden power): D of the latch while GATE is low, GATE of the latch while D and Q are high, A of the read driver while TE is low, and CLK, GATE and SCE of the clock gates while the gate is off or CLK is low.
- **Capacitance.** Rise and fall capacitance are the charge that the input source delivers on its edge over vdd, at a slew of 0.1224745 ns, on the copy with the smallest load. Z of the read driver is driven by a ramp while TE is low.
- **Leakage.** Leakage is the power of all sources at the operating point of the copies, before any edge. A transient reading was tried first and given up, because a node left floating between two off devices in a closed latch settles over microseconds, far longer than any window. At the operating point the latch is open and the clock gate's CLK is low, so the states listed are those, and the closed-latch states are not characterised.
- **Three-state arcs.** The enable arcs of igls_tbuf_1 start with Z at the other rail. The disable delay is the time from TE's 50% crossing until Z, pulled towards the other rail by 100 kΩ with no load, has moved by 10% of vdd, so it does not depend on the load and is negative at the slowest TE edges, as in the kit's own tables. signoff does not simulate disable arcs.

## Held against the kit

signoff/kitref.toml characterises the kit's sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__clkinv_4 and sky130_fd_sc_hd__ebufn_1 with the same code on their extracted layouts (`make kitref`, parasitics "c") and has signoff compare the tables with the kit's tt_025C_1v80 Liberty. Their description is liberty/kitref.toml. Its slew index has 1 ns added, because at the kit's step from 0.65 to 1.5 ns our clkinv_2 table interpolated 6.2% away from ngspice between points (signoff arcs check, before the point was added).

## Not done

- Setup, hold and pulse width of the latch and the clock gates come with the next issue, and signoff lists those items as open.
- Leakage of a closed latch and of a clock gate with CLK high.
- A cell with more than one output.
