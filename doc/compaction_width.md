# Compacted width of igls_clkinv_2 by hand

The generator compacts igls_clkinv_2 to a least width of 1.810 um, which rounds up to 4 unithd sites (1.84 um). This note sums the same width by hand from the rule table, so that a rule that the compactor counts twice or misses shows as a difference. tests/test_build.py repeats the sum from the values in rules/sky130A.toml and compares it with the compactor's least width exactly.

The cell has three pfet fingers of 0.92 um and two nfet fingers of 0.50 um on one gate net. The pfet row is the longer one: a source at each end, three gates, and a contacted source or drain between each pair of gates. The nfet row sits under the two right gates, and the polycont of A sits in the middle track over the left end, where it is narrower than the pfet row. The pfet row therefore sets the width.

| step | rule | internal units | um |
|---|---|---|---|
| cell edge to diffusion | half of diff/tap.3 (0.27 um), rounded up | 27 | 0.135 |
| diffusion around the end contact | licon.5a | 8 | 0.04 |
| end contact | licon.1 | 34 | 0.17 |
| contact to gate | licon.11 | 11 | 0.055 |
| gate | poly.1a, held exact by the gate-length rule | 30 | 0.15 |
| contact between gates, twice | licon.11 + licon.1 + licon.11 | 2 x 56 | 2 x 0.28 |
| two more gates | poly.1a | 2 x 30 | 2 x 0.15 |
| contact to gate | licon.11 | 11 | 0.055 |
| end contact | licon.1 | 34 | 0.17 |
| diffusion around the end contact | licon.5a | 8 | 0.04 |
| diffusion to cell edge | half of diff/tap.3, rounded up | 27 | 0.135 |
| total | | 362 | 1.810 |

The sum is 2 x (27 + 8 + 34 + 11) + 3 x 30 + 2 x 56 = 362 units, or 1.810 um. The compactor's least width for igls_clkinv_2 is 362 units in the run of `make cells` whose output doc/budget.md records, so the two agree exactly.
