* known_glitches: the icg_glitch bench's loads and dump with a short stimulus, for checking its glitch count

.param vdd=1.8
.param slew=0.1n
.param ramp='slew/0.6'
.param per=4n
.param first=2n
.param cycles=13

.func ramp_start(k, o) {first + k*per + o - ramp/2}
.func ramp_end(k, o) {first + k*per + o + ramp/2}

Vpwr vpwr 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {first-ramp/2} {ramp} {ramp} {per/2-ramp} {per})

* ENABLE CHANGES WHILE CLK IS HIGH
* The enable rises in cycles 1 and 9 and falls in cycles 7 and 11, each between 0.5 and 1.5 ns
* after the CLK rise. A clock gate whose latch is transparent while CLK is high passes each
* change to GCLK, 4 glitches in all. In cycles 3 to 6 an input moves while the other one holds
* the enable high, which must give no glitch whatever the latch.
Vgate gate 0 PWL(0 0
+ {ramp_start(1,1n)} 0 {ramp_end(1,1n)} {vdd}
+ {ramp_start(4,0.5n)} {vdd} {ramp_end(4,0.5n)} 0
+ {ramp_start(5,2.5n)} 0 {ramp_end(5,2.5n)} {vdd}
+ {ramp_start(7,1.5n)} {vdd} {ramp_end(7,1.5n)} 0
+ )
Vsce sce 0 PWL(0 0
+ {ramp_start(3,2.5n)} 0 {ramp_end(3,2.5n)} {vdd}
+ {ramp_start(6,2.5n)} {vdd} {ramp_end(6,2.5n)} 0
+ {ramp_start(9,0.5n)} 0 {ramp_end(9,0.5n)} {vdd}
+ {ramp_start(11,1n)} {vdd} {ramp_end(11,1n)} 0
+ )

Xicg_1 clk gate sce 0 0 vpwr vpwr gclk_1 igls_icg_1
Cgclk_1 gclk_1 0 20f
Xicg_2 clk gate sce 0 0 vpwr vpwr gclk_2 igls_icg_2
Cgclk_2 gclk_2 0 40f

.tran 5p {first+cycles*per-per/4}

.control
set wr_vecnames
set wr_singlescale
run
wrdata icg_glitch.dat v(clk) v(gate) v(sce) v(gclk_1) v(gclk_2) v(vpwr)
quit
.endc

.end
