# Latch with D and GATE swapped in the layout intent

The variant of the latch_d_gate_swap fault that the design review (finding R6)
keeps as a listed case. The layout intent names pin straps only, so a swap
moves the strap access and leaves every label on its own net.

- `swapped.toml` exchanges the two pins' straps. D has one polycont, so its
  GCLK patch needs a met1 stub, and track assignment finds no room for it
  beside the other joins. The build stops there.
- `wd_on_gate.toml` gives GATE the WD strap and D nothing. The cell builds,
  the WD patch lands on GATE, and the labels stay on their nets, so LVS has
  nothing to find.

tests/test_build.py builds both.
