* clock_balance: rise and fall delay and slew mismatch of the clock inverters, the inverter pair and the clock gates

.param vdd=1.8
.param slew=0.1n                      $ input 20 to 80%
.param ramp='slew/0.6'                $ input 0 to 100%
.param period=4n                      $ CLK of the clock gates, 50% duty

* SUPPLIES AND INPUTS
Vpwr vpwr 0 {vdd}
Vin a 0 PULSE(0 {vdd} 1n {ramp} {ramp} 2n 6n)
Vclk clk 0 PULSE(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})

* SINGLE STAGES
Xinv2 a 0 0 vpwr vpwr y2 igls_clkinv_2
Cy2 y2 0 10f
Xinv4 a 0 0 vpwr vpwr y4 igls_clkinv_4
Cy4 y4 0 20f

* PAIR
Xpair2 a 0 0 vpwr vpwr mid igls_clkinv_2
Xpair4 mid 0 0 vpwr vpwr yp igls_clkinv_4
Cyp yp 0 20f

* CLOCK GATES, GATE HIGH AND SCE LOW
Xicg_1 clk vpwr 0 0 0 vpwr vpwr gclk_1 igls_icg_1
Cgclk_1 gclk_1 0 20f
Xicg_2 clk vpwr 0 0 0 vpwr vpwr gclk_2 igls_icg_2
Cgclk_2 gclk_2 0 40f

.tran 1p {1n+3*period}

* CLKINV_2, 10 FF
.meas tran clkinv_2_fall_delay trig v(a) val='vdd/2' rise=1 targ v(y2) val='vdd/2' fall=1
.meas tran clkinv_2_rise_delay trig v(a) val='vdd/2' fall=1 targ v(y2) val='vdd/2' rise=1
.meas tran clkinv_2_fall_slew trig v(y2) val='0.8*vdd' fall=1 targ v(y2) val='0.2*vdd' fall=1
.meas tran clkinv_2_rise_slew trig v(y2) val='0.2*vdd' rise=1 targ v(y2) val='0.8*vdd' rise=1
.meas tran clkinv_2_delay_mismatch_pct param='200*abs(clkinv_2_rise_delay-clkinv_2_fall_delay)/(clkinv_2_rise_delay+clkinv_2_fall_delay)'
.meas tran clkinv_2_slew_mismatch_pct param='200*abs(clkinv_2_rise_slew-clkinv_2_fall_slew)/(clkinv_2_rise_slew+clkinv_2_fall_slew)'

* CLKINV_4, 20 FF
.meas tran clkinv_4_fall_delay trig v(a) val='vdd/2' rise=1 targ v(y4) val='vdd/2' fall=1
.meas tran clkinv_4_rise_delay trig v(a) val='vdd/2' fall=1 targ v(y4) val='vdd/2' rise=1
.meas tran clkinv_4_fall_slew trig v(y4) val='0.8*vdd' fall=1 targ v(y4) val='0.2*vdd' fall=1
.meas tran clkinv_4_rise_slew trig v(y4) val='0.2*vdd' rise=1 targ v(y4) val='0.8*vdd' rise=1
.meas tran clkinv_4_delay_mismatch_pct param='200*abs(clkinv_4_rise_delay-clkinv_4_fall_delay)/(clkinv_4_rise_delay+clkinv_4_fall_delay)'
.meas tran clkinv_4_slew_mismatch_pct param='200*abs(clkinv_4_rise_slew-clkinv_4_fall_slew)/(clkinv_4_rise_slew+clkinv_4_fall_slew)'

* PAIR, 20 FF
.meas tran clkinv_pair_rise_delay trig v(a) val='vdd/2' rise=1 targ v(yp) val='vdd/2' rise=1
.meas tran clkinv_pair_fall_delay trig v(a) val='vdd/2' fall=1 targ v(yp) val='vdd/2' fall=1
.meas tran clkinv_pair_delay_mismatch_pct param='200*abs(clkinv_pair_rise_delay-clkinv_pair_fall_delay)/(clkinv_pair_rise_delay+clkinv_pair_fall_delay)'

* ICG_1, 20 FF, THIRD CLK CYCLE
.meas tran icg_1_rise_delay trig v(clk) val='vdd/2' rise=3 targ v(gclk_1) val='vdd/2' rise=3
.meas tran icg_1_fall_delay trig v(clk) val='vdd/2' fall=3 targ v(gclk_1) val='vdd/2' fall=3
.meas tran icg_1_rise_slew trig v(gclk_1) val='0.2*vdd' rise=3 targ v(gclk_1) val='0.8*vdd' rise=3
.meas tran icg_1_fall_slew trig v(gclk_1) val='0.8*vdd' fall=3 targ v(gclk_1) val='0.2*vdd' fall=3
.meas tran icg_1_delay_mismatch_pct param='200*abs(icg_1_rise_delay-icg_1_fall_delay)/(icg_1_rise_delay+icg_1_fall_delay)'
.meas tran icg_1_slew_mismatch_pct param='200*abs(icg_1_rise_slew-icg_1_fall_slew)/(icg_1_rise_slew+icg_1_fall_slew)'

* ICG_1, FIRST CLK CYCLE
.meas tran icg_1_first_rise_delay trig v(clk) val='vdd/2' rise=1 targ v(gclk_1) val='vdd/2' rise=1
.meas tran icg_1_first_fall_delay trig v(clk) val='vdd/2' fall=1 targ v(gclk_1) val='vdd/2' fall=1
.meas tran icg_1_first_delay_mismatch_pct param='200*abs(icg_1_first_rise_delay-icg_1_first_fall_delay)/(icg_1_first_rise_delay+icg_1_first_fall_delay)'

* ICG_2, 40 FF, THIRD CLK CYCLE
.meas tran icg_2_rise_delay trig v(clk) val='vdd/2' rise=3 targ v(gclk_2) val='vdd/2' rise=3
.meas tran icg_2_fall_delay trig v(clk) val='vdd/2' fall=3 targ v(gclk_2) val='vdd/2' fall=3
.meas tran icg_2_rise_slew trig v(gclk_2) val='0.2*vdd' rise=3 targ v(gclk_2) val='0.8*vdd' rise=3
.meas tran icg_2_fall_slew trig v(gclk_2) val='0.8*vdd' fall=3 targ v(gclk_2) val='0.2*vdd' fall=3
.meas tran icg_2_delay_mismatch_pct param='200*abs(icg_2_rise_delay-icg_2_fall_delay)/(icg_2_rise_delay+icg_2_fall_delay)'
.meas tran icg_2_slew_mismatch_pct param='200*abs(icg_2_rise_slew-icg_2_fall_slew)/(icg_2_rise_slew+icg_2_fall_slew)'

* ICG_2, FIRST CLK CYCLE
.meas tran icg_2_first_rise_delay trig v(clk) val='vdd/2' rise=1 targ v(gclk_2) val='vdd/2' rise=1
.meas tran icg_2_first_fall_delay trig v(clk) val='vdd/2' fall=1 targ v(gclk_2) val='vdd/2' fall=1
.meas tran icg_2_first_delay_mismatch_pct param='200*abs(icg_2_first_rise_delay-icg_2_first_fall_delay)/(icg_2_first_rise_delay+icg_2_first_fall_delay)'

.end
