# Bank rules carried into Release 2

The 8x8 bank is not built yet. These rules come from the second review of the plan and bind the tiler, the control rows and the bank benches when they are built. Each is listed on signoff/pending under the bank's rows.

## Read decode and the split bit line

Each read bit line is split into two halves of four words. If RE were decoded from all three address bits, a held RADDR would leave the unselected half with no driver for as long as the address is held, and leakage would take it towards mid-rail. The read decoders therefore decode RADDR[1:0] only, so exactly one driver in each half is on at any time, and RADDR[2] selects the half in the read output stage. The read-decode row then carries two address pairs (spec/template.toml, bank rows).

## Write-address drivers

The write-address lines are gated by WE in their drivers, so the drivers are AND gates of an address bit and WE (in true and complement form), not plain buffers. igls_buf_2 drives write data only. The bank benches include a stored-data row: every word is written and read back with WE high and with WE low, against rtl/regfile.v, and the figure is the number of mismatching bits, with a limit of 0.

## Control-row tracks

A decode row has six met1 tracks. Its three address pairs would fill all six and leave no landing for a decoder output that must reach met2. The write-decode row runs one address pair on met3. The tiler's track check counts the decoder output landings together with the lines that pass through, and fails with the row's name when they do not fit.

## Strap tracks in the bit rows

Over columns 4 to 7 a bit row carries WD, the bit-line half of words 4 to 7, and the half of words 0 to 3 on its way to the output stage. The template reserves three met1 tracks for these straps (WD, RBL_NEAR and RBL_FAR), and the latch and the tri-state driver are drawn with all three kept free.
