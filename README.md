# iglatchslice

iglatchslice is a SKY130 cell library drawn by its own generator, and a latch register bank built from it: 8 words of 8 bits, tiled by abutment, with one integrated clock gate per word so that a word's latches see one short gated clock and idle words draw no clock power. Every cell is also an ordinary row cell on the kit's unithd site, so it abuts sky130_fd_sc_hd cells and routes beside them.

The generator reads a hand-written CDL schematic and a layout intent for each cell, pairs and orders the transistors with CP-SAT (a row's diffusion may pass under a column whose gate is only in the other row), routes each multi-terminal net on the middle li1 track or a free met1 track with CP-SAT, compacts the rectangles in x against the design-rule table (rules/sky130A.toml), straightens jogs where no other edge moves, adds the met2 strap patches, proves the result with z3 and has Magic write GDS and LEF. Several routings of one placement are compacted and the narrowest is kept.

## Tools

These must be on PATH: Magic 8.3 with the sky130A tech under $PDK_ROOT, ngspice, KLayout, netgen, Icarus Verilog (iverilog, vvp), OpenROAD and Yosys with OpenROAD-flow-scripts in $FLOW_HOME, and `signoff`, the sign-off command of this machine. Python 3.11 with venv is needed to build the project's environment from requirements.txt.

`signoff run signoff/iglatchslice.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists what is not built or not met yet.

## Commands

On a fresh machine, from the repository's root:

    make          # builds the Python environment and every cell into build/cells
    make check    # rebuilds the cells, runs the z3 proof on every layout and the pytest suite

`make liberty` characterises the six cells at tt_025C_1v80 and ss_100C_1v60 into build/liberty, setup, hold and pulse width of the latch and the clock gates included (one ngspice process for each cell and corner, and for the constraints one more for each load at which they are searched, so `make -j` shares the cores), `make verilog` writes the Verilog models with their specify delays and timing checks from the typical Liberty, and `make kitref` characterises the kit's clkinv_2, clkinv_4, ebufn_1, dlxtp_1 and sdlclkp_1 with the same code for `signoff run signoff/kitref.toml`, which holds our tables, setup and hold included, against the kit's. doc/characterisation.md gives the conventions. `make block` takes rtl/igls_block.v, two latch words on every row cell among sky130_fd_sc_hd cells, through OpenROAD-flow-scripts ($FLOW_HOME) on the sky130hd platform into build/block, reading the committed LEF and Liberty and the GDS that `make cells` writes (flow/igls/README.md). `make datasheets` writes each cell's one-page datasheet and layout picture (cells/CELL/CELL.md and CELL.png) from the committed views and doc/figures.csv, which `make figures` copies from a sign-off run. `make signoff` runs the sign-off on the cells and the block just built, and `make views` copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones after a change. `.ci/run` does all of this from a clean clone and prints each stage's time.

Three studies run outside CI. `make constraint-loads` runs every constraint search of the latch, the clock gates and the kit's dlxtp_1 and sdlclkp_1 at each load of its delay table and writes the load at which each needs the largest offset (liberty/constraint_loads.toml and liberty/kitref_constraint_loads.toml, generated), which `make liberty` and `make kitref` then use. It must be run again after a constrained cell changes size, since the characteriser fails on a cell whose transistors differ from those the file was made for (doc/characterisation.md, Loads). `make density` builds the small gates of tests/cases/density and scores their widths against the kit's (doc/density.md), and `PYTHONPATH=python .venv/bin/python -m iglatchslice.widthpath CELL` prints the longest path of a cell's compaction arcs, the rules on it and the spans between gates (doc/icg_area.md).

## Cells

| cell | function | sites | area (um²) | kit counterpart |
|---|---|---|---|---|
| igls_clkinv_2 | clock inverter X2 | 4 | 5.0048 | clkinv_2 (4 sites) |
| igls_clkinv_4 | clock inverter X4 | 7 | 8.7584 | clkinv_4 (7 sites) |
| igls_latp_1 | positive D latch, Q follows D while GATE is high | 12 | 15.0144 | dlxtp_1 (12 sites) |
| igls_tbuf_1 | tri-state read driver, Z follows A while TE is high and floats while TE is low | 8 | 10.0096 | ebufn_1 (8 sites, active-low enable) |
| igls_icg_1 | integrated clock gate X1, GCLK follows CLK while GATE or SCE, latched while CLK is low, is high | 19 | 23.7728 | sdlclkp_1 (15 sites) |
| igls_icg_2 | integrated clock gate X2, the same with a two-finger output inverter | 20 | 25.024 | sdlclkp_2 (16 sites) |

The latch's D meets the write-data strap (WD, met1 at y = 0.51 um) through a met1 patch, and its GATE has a met1 patch on a met2 track for the word's GCLK strap. The read driver's Z meets the near half of the read bit line (RBL_NEAR, met1 at y = 1.87 um), and its TE has a met1 stub with a patch on a met2 track for the column's RE strap. The clock gates sit in the bank's ICG row: CLK meets the row's CLK trunk (met1 at y = 0.51 um), SCE its TE line (met1 at y = 2.21 um), and GCLK has a met1 patch on a met2 track for the word's GCLK strap. Both clock gates miss their area rows by four sites (signoff/pending says why). The areas are those that `signoff run` reports for the layouts built by `make`; doc/budget.md names the run.

## Layout

| path | holds |
|---|---|
| spec/template.toml | the cell template: height, rails, wells, rows, tracks, P/N ratios |
| rules/sky130A.toml | the design-rule table, with the Magic tech rule and SKY130 rule ID of each entry |
| cells/CELL/ | CELL.cdl (schematic), CELL.toml (layout intent: fingers, pin straps, nets kept apart, the bank row of a control cell and a column order where one is given), CELL.lef, CELL.v (generated from the Liberty) |
| liberty/ | the Liberty of both corners (generated), cells.toml (each cell's logic and table loads for the characteriser), kitref.toml (the same for the kit's cells) and the load of each constraint search for both (constraint_loads.toml and kitref_constraint_loads.toml, generated). Each Liberty file holds at its own corner only. Neither bounds other supplies or temperatures, and slow devices at 1.6 V below 100 C are not characterised. |
| python/iglatchslice/ | the generator, the characteriser (characterise/) and the Verilog writer (views.py) |
| benches/ | ngspice benches of the specification rows |
| signoff/ | the sign-off configurations (the library and the kit reference), the locked limits and the pending list |
| doc/ | the design review table, budgets and studies |
