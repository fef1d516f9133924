# Rows for the datasheet tests. The report beside this file is made up in the shape
# that signoff 1.6c writes (report.json and spec/values.csv), with round values.
kind = "cells"
kit = "sky130"

[[spec]]
name = "clkinv_2_area"
figure = "igls_clkinv_2.area_um2"
max = 5.0048
unit = "um2"
about = "no larger than sky130_fd_sc_hd__clkinv_2 (4 sites)"

[[spec]]
name = "clkinv_2_delay_vs_kit"
figure = "versus_kit.clkinv_2_delay_ratio"
max = 1.0
about = "delay over sky130_fd_sc_hd__clkinv_2 in the same deck"

[[spec]]
name = "clkinv_2_energy_vs_kit"
figure = "versus_kit.clkinv_2_energy_ratio"
max = 1.0
about = "energy per rise and fall over sky130_fd_sc_hd__clkinv_2"

[[spec]]
name = "clkinv_2_balance"
figure = "clock_balance.clkinv_2_delay_mismatch_pct"
max = 5
unit = "%"
about = "difference of rise and fall delay over their mean"
corners = ["tt_025C_1v80"]
reason = "the P/N ratio is set at tt"

[[spec]]
name = "clkinv_2_balance_corners"
figure = "clock_balance.clkinv_2_delay_mismatch_pct"
max = 20
unit = "%"
about = "as clkinv_2_balance, at every corner"

[[spec]]
name = "clkinv_2_balance_stretch"
figure = "clock_balance.clkinv_2_delay_mismatch_pct"
max = 2
unit = "%"
about = "as clkinv_2_balance"
corners = ["tt_025C_1v80"]
reason = "the stretch is set at tt"
stretch = true

[[spec]]
name = "clkinv_pair_balance"
figure = "clock_balance.clkinv_pair_delay_mismatch_pct"
max = 3
unit = "%"
about = "igls_clkinv_2 driving igls_clkinv_4 driving 20 fF"

[[spec]]
name = "icg_1_glitch"
figure = "icg_glitch.icg_1_glitches"
max = 0
about = "GCLK pulses that are not whole CLK-high phases"

[[spec]]
name = "latp_1_capture_shift"
figure = "latch_load.capture_shift_ps"
max = 2
unit = "ps"
cell = "igls_latp_1"
about = "movement of the capture boundary between Q loads of 0.5 fF and 160 fF"
