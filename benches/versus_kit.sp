* versus_kit: delay, energy and input capacitance of each central cell beside its sky130_fd_sc_hd counterpart

.param vdd=1.8
.param slew=0.1n                      $ input 20 to 80%
.param ramp='slew/0.6'                $ input 0 to 100%
.param load=5f
.param first=1n                       $ start of the first input ramp
.param gap=2n                         $ between input edges

* Every cell has its own supply and input sources, so that the charge each one
* draws can be told apart. The switched input rises at first and falls at
* first+gap, and the energy window runs from first to first+2*gap.

* CLKINV_2
Vpwr_clkinv_2_ours pwr_clkinv_2_ours 0 {vdd}
Vin_clkinv_2_ours a_clkinv_2_ours 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xclkinv_2_ours a_clkinv_2_ours 0 0 pwr_clkinv_2_ours pwr_clkinv_2_ours y_clkinv_2_ours igls_clkinv_2
Cclkinv_2_ours y_clkinv_2_ours 0 {load}
Vpwr_clkinv_2_kit pwr_clkinv_2_kit 0 {vdd}
Vin_clkinv_2_kit a_clkinv_2_kit 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xclkinv_2_kit a_clkinv_2_kit 0 0 pwr_clkinv_2_kit pwr_clkinv_2_kit y_clkinv_2_kit sky130_fd_sc_hd__clkinv_2
Cclkinv_2_kit y_clkinv_2_kit 0 {load}

* CLKINV_4
Vpwr_clkinv_4_ours pwr_clkinv_4_ours 0 {vdd}
Vin_clkinv_4_ours a_clkinv_4_ours 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xclkinv_4_ours a_clkinv_4_ours 0 0 pwr_clkinv_4_ours pwr_clkinv_4_ours y_clkinv_4_ours igls_clkinv_4
Cclkinv_4_ours y_clkinv_4_ours 0 {load}
Vpwr_clkinv_4_kit pwr_clkinv_4_kit 0 {vdd}
Vin_clkinv_4_kit a_clkinv_4_kit 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xclkinv_4_kit a_clkinv_4_kit 0 0 pwr_clkinv_4_kit pwr_clkinv_4_kit y_clkinv_4_kit sky130_fd_sc_hd__clkinv_4
Cclkinv_4_kit y_clkinv_4_kit 0 {load}

* CLOCK GATES, GATE HIGH AND SCE LOW
* A CLK pulse before the measured edges leaves each gate as a running clock does.
* From the operating point the NAND's stack node sits higher, and the first rise
* is slower than every later one.
Vpwr_icg_1_ours pwr_icg_1_ours 0 {vdd}
Vin_icg_1_ours clk_icg_1_ours 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.3n {vdd} 0.35n 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0)
Xicg_1_ours clk_icg_1_ours pwr_icg_1_ours 0 0 0 pwr_icg_1_ours pwr_icg_1_ours gclk_icg_1_ours igls_icg_1
Cicg_1_ours gclk_icg_1_ours 0 {load}
Vpwr_icg_1_kit pwr_icg_1_kit 0 {vdd}
Vin_icg_1_kit clk_icg_1_kit 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.3n {vdd} 0.35n 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0)
Xicg_1_kit clk_icg_1_kit pwr_icg_1_kit 0 0 0 pwr_icg_1_kit pwr_icg_1_kit gclk_icg_1_kit sky130_fd_sc_hd__sdlclkp_1
Cicg_1_kit gclk_icg_1_kit 0 {load}

Vpwr_icg_2_ours pwr_icg_2_ours 0 {vdd}
Vin_icg_2_ours clk_icg_2_ours 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.3n {vdd} 0.35n 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0)
Xicg_2_ours clk_icg_2_ours pwr_icg_2_ours 0 0 0 pwr_icg_2_ours pwr_icg_2_ours gclk_icg_2_ours igls_icg_2
Cicg_2_ours gclk_icg_2_ours 0 {load}
Vpwr_icg_2_kit pwr_icg_2_kit 0 {vdd}
Vin_icg_2_kit clk_icg_2_kit 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.3n {vdd} 0.35n 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0)
Xicg_2_kit clk_icg_2_kit pwr_icg_2_kit 0 0 0 pwr_icg_2_kit pwr_icg_2_kit gclk_icg_2_kit sky130_fd_sc_hd__sdlclkp_2
Cicg_2_kit gclk_icg_2_kit 0 {load}

* READ DRIVERS, ENABLED
* Our TE is active high and the kit's TE_B active low.
Vpwr_tbuf_1_ours pwr_tbuf_1_ours 0 {vdd}
Vin_tbuf_1_ours a_tbuf_1_ours 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xtbuf_1_ours a_tbuf_1_ours pwr_tbuf_1_ours 0 0 pwr_tbuf_1_ours pwr_tbuf_1_ours z_tbuf_1_ours igls_tbuf_1
Ctbuf_1_ours z_tbuf_1_ours 0 {load}
Vpwr_tbuf_1_kit pwr_tbuf_1_kit 0 {vdd}
Vin_tbuf_1_kit a_tbuf_1_kit 0 PULSE(0 {vdd} {first} {ramp} {ramp} {gap-ramp} {8*gap})
Xtbuf_1_kit a_tbuf_1_kit 0 0 0 pwr_tbuf_1_kit pwr_tbuf_1_kit z_tbuf_1_kit sky130_fd_sc_hd__ebufn_1
Ctbuf_1_kit z_tbuf_1_kit 0 {load}

* LATCHES
* GATE is high while D rises and falls (D to Q and the energy window). From
* first+2*gap it runs low, D rises, GATE rises (GATE to Q, Q rising), GATE
* falls, D falls and GATE rises again (GATE to Q, Q falling).
.param gate_low_1='first+2*gap' gate_high_1='first+3*gap'
.param gate_low_2='first+4*gap' gate_high_2='first+5*gap'
.param d_high='gate_low_1+gap/2' d_low='gate_low_2+gap/2'
Vpwr_latp_1_ours pwr_latp_1_ours 0 {vdd}
Vd_latp_1_ours d_latp_1_ours 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0
+ {d_high} 0 {d_high+ramp} {vdd} {d_low} {vdd} {d_low+ramp} 0)
Vgate_latp_1_ours gate_latp_1_ours 0 PWL(0 {vdd} {gate_low_1} {vdd} {gate_low_1+ramp} 0
+ {gate_high_1} 0 {gate_high_1+ramp} {vdd} {gate_low_2} {vdd} {gate_low_2+ramp} 0
+ {gate_high_2} 0 {gate_high_2+ramp} {vdd})
Xlatp_1_ours d_latp_1_ours gate_latp_1_ours 0 0 pwr_latp_1_ours pwr_latp_1_ours q_latp_1_ours igls_latp_1
Clatp_1_ours q_latp_1_ours 0 {load}
Vpwr_latp_1_kit pwr_latp_1_kit 0 {vdd}
Vd_latp_1_kit d_latp_1_kit 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+gap} {vdd} {first+gap+ramp} 0
+ {d_high} 0 {d_high+ramp} {vdd} {d_low} {vdd} {d_low+ramp} 0)
Vgate_latp_1_kit gate_latp_1_kit 0 PWL(0 {vdd} {gate_low_1} {vdd} {gate_low_1+ramp} 0
+ {gate_high_1} 0 {gate_high_1+ramp} {vdd} {gate_low_2} {vdd} {gate_low_2+ramp} 0
+ {gate_high_2} 0 {gate_high_2+ramp} {vdd})
Xlatp_1_kit d_latp_1_kit gate_latp_1_kit 0 0 pwr_latp_1_kit pwr_latp_1_kit q_latp_1_kit sky130_fd_sc_hd__dlxtp_1
Clatp_1_kit q_latp_1_kit 0 {load}

.tran 1p {first+6*gap}

* CLKINV_2
.meas tran clkinv_2_ours_rise_delay trig v(a_clkinv_2_ours) val='vdd/2' fall=1 targ v(y_clkinv_2_ours) val='vdd/2' rise=1
.meas tran clkinv_2_ours_fall_delay trig v(a_clkinv_2_ours) val='vdd/2' rise=1 targ v(y_clkinv_2_ours) val='vdd/2' fall=1
.meas tran clkinv_2_kit_rise_delay trig v(a_clkinv_2_kit) val='vdd/2' fall=1 targ v(y_clkinv_2_kit) val='vdd/2' rise=1
.meas tran clkinv_2_kit_fall_delay trig v(a_clkinv_2_kit) val='vdd/2' rise=1 targ v(y_clkinv_2_kit) val='vdd/2' fall=1
.meas tran clkinv_2_ours_supply_charge integ i(vpwr_clkinv_2_ours) from={first} to={first+2*gap}
.meas tran clkinv_2_kit_supply_charge integ i(vpwr_clkinv_2_kit) from={first} to={first+2*gap}
.meas tran clkinv_2_ours_a_rise_charge integ i(vin_clkinv_2_ours) from={first} to={first+gap}
.meas tran clkinv_2_ours_a_fall_charge integ i(vin_clkinv_2_ours) from={first+gap} to={first+2*gap}
.meas tran clkinv_2_kit_a_rise_charge integ i(vin_clkinv_2_kit) from={first} to={first+gap}
.meas tran clkinv_2_kit_a_fall_charge integ i(vin_clkinv_2_kit) from={first+gap} to={first+2*gap}
.meas tran clkinv_2_ours_energy param='-vdd*clkinv_2_ours_supply_charge - load*vdd*vdd'
.meas tran clkinv_2_kit_energy param='-vdd*clkinv_2_kit_supply_charge - load*vdd*vdd'
.meas tran clkinv_2_ours_a_cap param='(clkinv_2_ours_a_fall_charge - clkinv_2_ours_a_rise_charge)/(2*vdd)'
.meas tran clkinv_2_kit_a_cap param='(clkinv_2_kit_a_fall_charge - clkinv_2_kit_a_rise_charge)/(2*vdd)'
.meas tran clkinv_2_delay_ratio param='(clkinv_2_ours_rise_delay + clkinv_2_ours_fall_delay)/(clkinv_2_kit_rise_delay + clkinv_2_kit_fall_delay)'
.meas tran clkinv_2_energy_ratio param='clkinv_2_ours_energy/clkinv_2_kit_energy'
.meas tran clkinv_2_a_cap_ratio param='clkinv_2_ours_a_cap/clkinv_2_kit_a_cap'

* CLKINV_4
.meas tran clkinv_4_ours_rise_delay trig v(a_clkinv_4_ours) val='vdd/2' fall=1 targ v(y_clkinv_4_ours) val='vdd/2' rise=1
.meas tran clkinv_4_ours_fall_delay trig v(a_clkinv_4_ours) val='vdd/2' rise=1 targ v(y_clkinv_4_ours) val='vdd/2' fall=1
.meas tran clkinv_4_kit_rise_delay trig v(a_clkinv_4_kit) val='vdd/2' fall=1 targ v(y_clkinv_4_kit) val='vdd/2' rise=1
.meas tran clkinv_4_kit_fall_delay trig v(a_clkinv_4_kit) val='vdd/2' rise=1 targ v(y_clkinv_4_kit) val='vdd/2' fall=1
.meas tran clkinv_4_ours_supply_charge integ i(vpwr_clkinv_4_ours) from={first} to={first+2*gap}
.meas tran clkinv_4_kit_supply_charge integ i(vpwr_clkinv_4_kit) from={first} to={first+2*gap}
.meas tran clkinv_4_ours_a_rise_charge integ i(vin_clkinv_4_ours) from={first} to={first+gap}
.meas tran clkinv_4_ours_a_fall_charge integ i(vin_clkinv_4_ours) from={first+gap} to={first+2*gap}
.meas tran clkinv_4_kit_a_rise_charge integ i(vin_clkinv_4_kit) from={first} to={first+gap}
.meas tran clkinv_4_kit_a_fall_charge integ i(vin_clkinv_4_kit) from={first+gap} to={first+2*gap}
.meas tran clkinv_4_ours_energy param='-vdd*clkinv_4_ours_supply_charge - load*vdd*vdd'
.meas tran clkinv_4_kit_energy param='-vdd*clkinv_4_kit_supply_charge - load*vdd*vdd'
.meas tran clkinv_4_ours_a_cap param='(clkinv_4_ours_a_fall_charge - clkinv_4_ours_a_rise_charge)/(2*vdd)'
.meas tran clkinv_4_kit_a_cap param='(clkinv_4_kit_a_fall_charge - clkinv_4_kit_a_rise_charge)/(2*vdd)'
.meas tran clkinv_4_delay_ratio param='(clkinv_4_ours_rise_delay + clkinv_4_ours_fall_delay)/(clkinv_4_kit_rise_delay + clkinv_4_kit_fall_delay)'
.meas tran clkinv_4_energy_ratio param='clkinv_4_ours_energy/clkinv_4_kit_energy'
.meas tran clkinv_4_a_cap_ratio param='clkinv_4_ours_a_cap/clkinv_4_kit_a_cap'

* ICG_1, CLK TO GCLK
.meas tran icg_1_ours_rise_delay trig v(clk_icg_1_ours) val='vdd/2' td=0.9n rise=1 targ v(gclk_icg_1_ours) val='vdd/2' td=0.9n rise=1
.meas tran icg_1_ours_fall_delay trig v(clk_icg_1_ours) val='vdd/2' td=0.9n fall=1 targ v(gclk_icg_1_ours) val='vdd/2' td=0.9n fall=1
.meas tran icg_1_kit_rise_delay trig v(clk_icg_1_kit) val='vdd/2' td=0.9n rise=1 targ v(gclk_icg_1_kit) val='vdd/2' td=0.9n rise=1
.meas tran icg_1_kit_fall_delay trig v(clk_icg_1_kit) val='vdd/2' td=0.9n fall=1 targ v(gclk_icg_1_kit) val='vdd/2' td=0.9n fall=1
.meas tran icg_1_ours_supply_charge integ i(vpwr_icg_1_ours) from={first} to={first+2*gap}
.meas tran icg_1_kit_supply_charge integ i(vpwr_icg_1_kit) from={first} to={first+2*gap}
.meas tran icg_1_ours_clk_rise_charge integ i(vin_icg_1_ours) from={first} to={first+gap}
.meas tran icg_1_ours_clk_fall_charge integ i(vin_icg_1_ours) from={first+gap} to={first+2*gap}
.meas tran icg_1_kit_clk_rise_charge integ i(vin_icg_1_kit) from={first} to={first+gap}
.meas tran icg_1_kit_clk_fall_charge integ i(vin_icg_1_kit) from={first+gap} to={first+2*gap}
.meas tran icg_1_ours_energy param='-vdd*icg_1_ours_supply_charge - load*vdd*vdd'
.meas tran icg_1_kit_energy param='-vdd*icg_1_kit_supply_charge - load*vdd*vdd'
.meas tran icg_1_ours_clk_cap param='(icg_1_ours_clk_fall_charge - icg_1_ours_clk_rise_charge)/(2*vdd)'
.meas tran icg_1_kit_clk_cap param='(icg_1_kit_clk_fall_charge - icg_1_kit_clk_rise_charge)/(2*vdd)'
.meas tran icg_1_delay_ratio param='(icg_1_ours_rise_delay + icg_1_ours_fall_delay)/(icg_1_kit_rise_delay + icg_1_kit_fall_delay)'
.meas tran icg_1_energy_ratio param='icg_1_ours_energy/icg_1_kit_energy'
.meas tran icg_1_clk_cap_ratio param='icg_1_ours_clk_cap/icg_1_kit_clk_cap'

* ICG_2, CLK TO GCLK
.meas tran icg_2_ours_rise_delay trig v(clk_icg_2_ours) val='vdd/2' td=0.9n rise=1 targ v(gclk_icg_2_ours) val='vdd/2' td=0.9n rise=1
.meas tran icg_2_ours_fall_delay trig v(clk_icg_2_ours) val='vdd/2' td=0.9n fall=1 targ v(gclk_icg_2_ours) val='vdd/2' td=0.9n fall=1
.meas tran icg_2_kit_rise_delay trig v(clk_icg_2_kit) val='vdd/2' td=0.9n rise=1 targ v(gclk_icg_2_kit) val='vdd/2' td=0.9n rise=1
.meas tran icg_2_kit_fall_delay trig v(clk_icg_2_kit) val='vdd/2' td=0.9n fall=1 targ v(gclk_icg_2_kit) val='vdd/2' td=0.9n fall=1
.meas tran icg_2_ours_supply_charge integ i(vpwr_icg_2_ours) from={first} to={first+2*gap}
.meas tran icg_2_kit_supply_charge integ i(vpwr_icg_2_kit) from={first} to={first+2*gap}
.meas tran icg_2_ours_clk_rise_charge integ i(vin_icg_2_ours) from={first} to={first+gap}
.meas tran icg_2_ours_clk_fall_charge integ i(vin_icg_2_ours) from={first+gap} to={first+2*gap}
.meas tran icg_2_kit_clk_rise_charge integ i(vin_icg_2_kit) from={first} to={first+gap}
.meas tran icg_2_kit_clk_fall_charge integ i(vin_icg_2_kit) from={first+gap} to={first+2*gap}
.meas tran icg_2_ours_energy param='-vdd*icg_2_ours_supply_charge - load*vdd*vdd'
.meas tran icg_2_kit_energy param='-vdd*icg_2_kit_supply_charge - load*vdd*vdd'
.meas tran icg_2_ours_clk_cap param='(icg_2_ours_clk_fall_charge - icg_2_ours_clk_rise_charge)/(2*vdd)'
.meas tran icg_2_kit_clk_cap param='(icg_2_kit_clk_fall_charge - icg_2_kit_clk_rise_charge)/(2*vdd)'
.meas tran icg_2_delay_ratio param='(icg_2_ours_rise_delay + icg_2_ours_fall_delay)/(icg_2_kit_rise_delay + icg_2_kit_fall_delay)'
.meas tran icg_2_energy_ratio param='icg_2_ours_energy/icg_2_kit_energy'
.meas tran icg_2_clk_cap_ratio param='icg_2_ours_clk_cap/icg_2_kit_clk_cap'

* TBUF_1, A TO Z
.meas tran tbuf_1_ours_rise_delay trig v(a_tbuf_1_ours) val='vdd/2' rise=1 targ v(z_tbuf_1_ours) val='vdd/2' rise=1
.meas tran tbuf_1_ours_fall_delay trig v(a_tbuf_1_ours) val='vdd/2' fall=1 targ v(z_tbuf_1_ours) val='vdd/2' fall=1
.meas tran tbuf_1_kit_rise_delay trig v(a_tbuf_1_kit) val='vdd/2' rise=1 targ v(z_tbuf_1_kit) val='vdd/2' rise=1
.meas tran tbuf_1_kit_fall_delay trig v(a_tbuf_1_kit) val='vdd/2' fall=1 targ v(z_tbuf_1_kit) val='vdd/2' fall=1
.meas tran tbuf_1_ours_supply_charge integ i(vpwr_tbuf_1_ours) from={first} to={first+2*gap}
.meas tran tbuf_1_kit_supply_charge integ i(vpwr_tbuf_1_kit) from={first} to={first+2*gap}
.meas tran tbuf_1_ours_a_rise_charge integ i(vin_tbuf_1_ours) from={first} to={first+gap}
.meas tran tbuf_1_ours_a_fall_charge integ i(vin_tbuf_1_ours) from={first+gap} to={first+2*gap}
.meas tran tbuf_1_kit_a_rise_charge integ i(vin_tbuf_1_kit) from={first} to={first+gap}
.meas tran tbuf_1_kit_a_fall_charge integ i(vin_tbuf_1_kit) from={first+gap} to={first+2*gap}
.meas tran tbuf_1_ours_energy param='-vdd*tbuf_1_ours_supply_charge - load*vdd*vdd'
.meas tran tbuf_1_kit_energy param='-vdd*tbuf_1_kit_supply_charge - load*vdd*vdd'
.meas tran tbuf_1_ours_a_cap param='(tbuf_1_ours_a_fall_charge - tbuf_1_ours_a_rise_charge)/(2*vdd)'
.meas tran tbuf_1_kit_a_cap param='(tbuf_1_kit_a_fall_charge - tbuf_1_kit_a_rise_charge)/(2*vdd)'
.meas tran tbuf_1_delay_ratio param='(tbuf_1_ours_rise_delay + tbuf_1_ours_fall_delay)/(tbuf_1_kit_rise_delay + tbuf_1_kit_fall_delay)'
.meas tran tbuf_1_energy_ratio param='tbuf_1_ours_energy/tbuf_1_kit_energy'
.meas tran tbuf_1_a_cap_ratio param='tbuf_1_ours_a_cap/tbuf_1_kit_a_cap'

* LATP_1, D TO Q WITH GATE HIGH
.meas tran latp_1_ours_d_rise_delay trig v(d_latp_1_ours) val='vdd/2' rise=1 targ v(q_latp_1_ours) val='vdd/2' rise=1
.meas tran latp_1_ours_d_fall_delay trig v(d_latp_1_ours) val='vdd/2' fall=1 targ v(q_latp_1_ours) val='vdd/2' fall=1
.meas tran latp_1_kit_d_rise_delay trig v(d_latp_1_kit) val='vdd/2' rise=1 targ v(q_latp_1_kit) val='vdd/2' rise=1
.meas tran latp_1_kit_d_fall_delay trig v(d_latp_1_kit) val='vdd/2' fall=1 targ v(q_latp_1_kit) val='vdd/2' fall=1

* LATP_1, GATE TO Q
* GATE first rises at gate_high_1, where Q makes its second rise, and
* rises again at gate_high_2, where Q makes its second fall.
.meas tran latp_1_ours_gate_rise_delay trig v(gate_latp_1_ours) val='vdd/2' rise=1 targ v(q_latp_1_ours) val='vdd/2' rise=2
.meas tran latp_1_ours_gate_fall_delay trig v(gate_latp_1_ours) val='vdd/2' rise=2 targ v(q_latp_1_ours) val='vdd/2' fall=2
.meas tran latp_1_kit_gate_rise_delay trig v(gate_latp_1_kit) val='vdd/2' rise=1 targ v(q_latp_1_kit) val='vdd/2' rise=2
.meas tran latp_1_kit_gate_fall_delay trig v(gate_latp_1_kit) val='vdd/2' rise=2 targ v(q_latp_1_kit) val='vdd/2' fall=2

* LATP_1, ENERGY OF A D RISE AND FALL WITH GATE HIGH
.meas tran latp_1_ours_supply_charge integ i(vpwr_latp_1_ours) from={first} to={first+2*gap}
.meas tran latp_1_kit_supply_charge integ i(vpwr_latp_1_kit) from={first} to={first+2*gap}
.meas tran latp_1_ours_energy param='-vdd*latp_1_ours_supply_charge - load*vdd*vdd'
.meas tran latp_1_kit_energy param='-vdd*latp_1_kit_supply_charge - load*vdd*vdd'

* LATP_1, INPUT CAPACITANCE
* D with GATE high, and GATE over its rise at gate_high_1 and its fall at gate_low_2.
.meas tran latp_1_ours_d_rise_charge integ i(vd_latp_1_ours) from={first} to={first+gap}
.meas tran latp_1_ours_d_fall_charge integ i(vd_latp_1_ours) from={first+gap} to={first+2*gap}
.meas tran latp_1_kit_d_rise_charge integ i(vd_latp_1_kit) from={first} to={first+gap}
.meas tran latp_1_kit_d_fall_charge integ i(vd_latp_1_kit) from={first+gap} to={first+2*gap}
.meas tran latp_1_ours_gate_rise_charge integ i(vgate_latp_1_ours) from={gate_high_1} to={gate_low_2}
.meas tran latp_1_ours_gate_fall_charge integ i(vgate_latp_1_ours) from={gate_low_2} to={d_low}
.meas tran latp_1_kit_gate_rise_charge integ i(vgate_latp_1_kit) from={gate_high_1} to={gate_low_2}
.meas tran latp_1_kit_gate_fall_charge integ i(vgate_latp_1_kit) from={gate_low_2} to={d_low}
.meas tran latp_1_ours_d_cap param='(latp_1_ours_d_fall_charge - latp_1_ours_d_rise_charge)/(2*vdd)'
.meas tran latp_1_kit_d_cap param='(latp_1_kit_d_fall_charge - latp_1_kit_d_rise_charge)/(2*vdd)'
.meas tran latp_1_ours_gate_cap param='(latp_1_ours_gate_fall_charge - latp_1_ours_gate_rise_charge)/(2*vdd)'
.meas tran latp_1_kit_gate_cap param='(latp_1_kit_gate_fall_charge - latp_1_kit_gate_rise_charge)/(2*vdd)'

* LATP_1, RATIOS
* The delay figure is the worse of the D to Q and GATE to Q ratios.
.meas tran latp_1_d_delay_ratio param='(latp_1_ours_d_rise_delay + latp_1_ours_d_fall_delay)/(latp_1_kit_d_rise_delay + latp_1_kit_d_fall_delay)'
.meas tran latp_1_gate_delay_ratio param='(latp_1_ours_gate_rise_delay + latp_1_ours_gate_fall_delay)/(latp_1_kit_gate_rise_delay + latp_1_kit_gate_fall_delay)'
.meas tran latp_1_delay_ratio param='max(latp_1_d_delay_ratio, latp_1_gate_delay_ratio)'
.meas tran latp_1_energy_ratio param='latp_1_ours_energy/latp_1_kit_energy'
.meas tran latp_1_d_cap_ratio param='latp_1_ours_d_cap/latp_1_kit_d_cap'
.meas tran latp_1_gate_cap_ratio param='latp_1_ours_gate_cap/latp_1_kit_gate_cap'

.end
