* icg_glitch: GCLK of igls_icg_1 and igls_icg_2 while GATE and SCE move at legal times in both CLK phases

.param vdd=1.8
.param slew=0.1n                      $ input 20 to 80%
.param ramp='slew/0.6'                $ input 0 to 100%
.param per=4n                         $ CLK period
.param first=2n                       $ first CLK rise, 50%
.param cycles=81                      $ 0 to 80

* Input edges are placed by their 50% point, o after the 50% point of the CLK rise of cycle k.
* Every o lies between 0.2n (hold) and 3.2n (0.8 ns setup to the next rise).
.func ramp_start(k, o) {first + k*per + o - ramp/2}
.func ramp_end(k, o) {first + k*per + o + ramp/2}

* SUPPLY AND CLOCK
Vpwr vpwr 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {first-ramp/2} {ramp} {ramp} {per/2-ramp} {per})

* GATE AND SCE
* The offsets 0.2n to 1.9n fall while CLK is high, 2n on its falling edge, and 2.1n to 3.2n
* while it is low. The first two groups pass them twice, so each offset sees a rising and a
* falling input.
Vgate gate 0 PWL(0 0
* cycles 0 to 21, SCE low
+ {ramp_start(0,0.2n)} 0 {ramp_end(0,0.2n)} {vdd}
+ {ramp_start(1,0.6n)} {vdd} {ramp_end(1,0.6n)} 0
+ {ramp_start(2,1n)} 0 {ramp_end(2,1n)} {vdd}
+ {ramp_start(3,1.5n)} {vdd} {ramp_end(3,1.5n)} 0
+ {ramp_start(4,1.9n)} 0 {ramp_end(4,1.9n)} {vdd}
+ {ramp_start(5,2n)} {vdd} {ramp_end(5,2n)} 0
+ {ramp_start(6,2.1n)} 0 {ramp_end(6,2.1n)} {vdd}
+ {ramp_start(7,2.4n)} {vdd} {ramp_end(7,2.4n)} 0
+ {ramp_start(8,2.7n)} 0 {ramp_end(8,2.7n)} {vdd}
+ {ramp_start(9,3n)} {vdd} {ramp_end(9,3n)} 0
+ {ramp_start(10,3.2n)} 0 {ramp_end(10,3.2n)} {vdd}
+ {ramp_start(11,0.2n)} {vdd} {ramp_end(11,0.2n)} 0
+ {ramp_start(12,0.6n)} 0 {ramp_end(12,0.6n)} {vdd}
+ {ramp_start(13,1n)} {vdd} {ramp_end(13,1n)} 0
+ {ramp_start(14,1.5n)} 0 {ramp_end(14,1.5n)} {vdd}
+ {ramp_start(15,1.9n)} {vdd} {ramp_end(15,1.9n)} 0
+ {ramp_start(16,2n)} 0 {ramp_end(16,2n)} {vdd}
+ {ramp_start(17,2.1n)} {vdd} {ramp_end(17,2.1n)} 0
+ {ramp_start(18,2.4n)} 0 {ramp_end(18,2.4n)} {vdd}
+ {ramp_start(19,2.7n)} {vdd} {ramp_end(19,2.7n)} 0
+ {ramp_start(20,3n)} 0 {ramp_end(20,3n)} {vdd}
+ {ramp_start(21,3.2n)} {vdd} {ramp_end(21,3.2n)} 0
* cycle 44, ahead of the SCE toggles
+ {ramp_start(44,1n)} 0 {ramp_end(44,1n)} {vdd}
* cycles 56 to 66, SCE high
+ {ramp_start(56,0.2n)} {vdd} {ramp_end(56,0.2n)} 0
+ {ramp_start(57,0.6n)} 0 {ramp_end(57,0.6n)} {vdd}
+ {ramp_start(58,1n)} {vdd} {ramp_end(58,1n)} 0
+ {ramp_start(59,1.5n)} 0 {ramp_end(59,1.5n)} {vdd}
+ {ramp_start(60,1.9n)} {vdd} {ramp_end(60,1.9n)} 0
+ {ramp_start(61,2n)} 0 {ramp_end(61,2n)} {vdd}
+ {ramp_start(62,2.1n)} {vdd} {ramp_end(62,2.1n)} 0
+ {ramp_start(63,2.4n)} 0 {ramp_end(63,2.4n)} {vdd}
+ {ramp_start(64,2.7n)} {vdd} {ramp_end(64,2.7n)} 0
+ {ramp_start(65,3n)} 0 {ramp_end(65,3n)} {vdd}
+ {ramp_start(66,3.2n)} {vdd} {ramp_end(66,3.2n)} 0
* cycles 67 to 72, against SCE
+ {ramp_start(67,0.2n)} 0 {ramp_end(67,0.2n)} {vdd}
+ {ramp_start(68,1n)} {vdd} {ramp_end(68,1n)} 0
+ {ramp_start(69,1.9n)} 0 {ramp_end(69,1.9n)} {vdd}
+ {ramp_start(70,2n)} {vdd} {ramp_end(70,2n)} 0
+ {ramp_start(71,2.1n)} 0 {ramp_end(71,2.1n)} {vdd}
+ {ramp_start(72,3.2n)} {vdd} {ramp_end(72,3.2n)} 0
* cycles 74 to 79, with SCE
+ {ramp_start(74,0.2n)} 0 {ramp_end(74,0.2n)} {vdd}
+ {ramp_start(75,1n)} {vdd} {ramp_end(75,1n)} 0
+ {ramp_start(76,1.9n)} 0 {ramp_end(76,1.9n)} {vdd}
+ {ramp_start(77,2n)} {vdd} {ramp_end(77,2n)} 0
+ {ramp_start(78,2.1n)} 0 {ramp_end(78,2.1n)} {vdd}
+ {ramp_start(79,3.2n)} {vdd} {ramp_end(79,3.2n)} 0
+ )
Vsce sce 0 PWL(0 0
* cycles 22 to 43, GATE low
+ {ramp_start(22,0.2n)} 0 {ramp_end(22,0.2n)} {vdd}
+ {ramp_start(23,0.6n)} {vdd} {ramp_end(23,0.6n)} 0
+ {ramp_start(24,1n)} 0 {ramp_end(24,1n)} {vdd}
+ {ramp_start(25,1.5n)} {vdd} {ramp_end(25,1.5n)} 0
+ {ramp_start(26,1.9n)} 0 {ramp_end(26,1.9n)} {vdd}
+ {ramp_start(27,2n)} {vdd} {ramp_end(27,2n)} 0
+ {ramp_start(28,2.1n)} 0 {ramp_end(28,2.1n)} {vdd}
+ {ramp_start(29,2.4n)} {vdd} {ramp_end(29,2.4n)} 0
+ {ramp_start(30,2.7n)} 0 {ramp_end(30,2.7n)} {vdd}
+ {ramp_start(31,3n)} {vdd} {ramp_end(31,3n)} 0
+ {ramp_start(32,3.2n)} 0 {ramp_end(32,3.2n)} {vdd}
+ {ramp_start(33,0.2n)} {vdd} {ramp_end(33,0.2n)} 0
+ {ramp_start(34,0.6n)} 0 {ramp_end(34,0.6n)} {vdd}
+ {ramp_start(35,1n)} {vdd} {ramp_end(35,1n)} 0
+ {ramp_start(36,1.5n)} 0 {ramp_end(36,1.5n)} {vdd}
+ {ramp_start(37,1.9n)} {vdd} {ramp_end(37,1.9n)} 0
+ {ramp_start(38,2n)} 0 {ramp_end(38,2n)} {vdd}
+ {ramp_start(39,2.1n)} {vdd} {ramp_end(39,2.1n)} 0
+ {ramp_start(40,2.4n)} 0 {ramp_end(40,2.4n)} {vdd}
+ {ramp_start(41,2.7n)} {vdd} {ramp_end(41,2.7n)} 0
+ {ramp_start(42,3n)} 0 {ramp_end(42,3n)} {vdd}
+ {ramp_start(43,3.2n)} {vdd} {ramp_end(43,3.2n)} 0
* cycles 45 to 55, GATE high
+ {ramp_start(45,0.2n)} 0 {ramp_end(45,0.2n)} {vdd}
+ {ramp_start(46,0.6n)} {vdd} {ramp_end(46,0.6n)} 0
+ {ramp_start(47,1n)} 0 {ramp_end(47,1n)} {vdd}
+ {ramp_start(48,1.5n)} {vdd} {ramp_end(48,1.5n)} 0
+ {ramp_start(49,1.9n)} 0 {ramp_end(49,1.9n)} {vdd}
+ {ramp_start(50,2n)} {vdd} {ramp_end(50,2n)} 0
+ {ramp_start(51,2.1n)} 0 {ramp_end(51,2.1n)} {vdd}
+ {ramp_start(52,2.4n)} {vdd} {ramp_end(52,2.4n)} 0
+ {ramp_start(53,2.7n)} 0 {ramp_end(53,2.7n)} {vdd}
+ {ramp_start(54,3n)} {vdd} {ramp_end(54,3n)} 0
+ {ramp_start(55,3.2n)} 0 {ramp_end(55,3.2n)} {vdd}
* cycles 67 to 72, against GATE
+ {ramp_start(67,0.2n)} {vdd} {ramp_end(67,0.2n)} 0
+ {ramp_start(68,1n)} 0 {ramp_end(68,1n)} {vdd}
+ {ramp_start(69,1.9n)} {vdd} {ramp_end(69,1.9n)} 0
+ {ramp_start(70,2n)} 0 {ramp_end(70,2n)} {vdd}
+ {ramp_start(71,2.1n)} {vdd} {ramp_end(71,2.1n)} 0
+ {ramp_start(72,3.2n)} 0 {ramp_end(72,3.2n)} {vdd}
* cycle 73, then cycles 74 to 79 with GATE
+ {ramp_start(73,1n)} {vdd} {ramp_end(73,1n)} 0
+ {ramp_start(74,0.2n)} 0 {ramp_end(74,0.2n)} {vdd}
+ {ramp_start(75,1n)} {vdd} {ramp_end(75,1n)} 0
+ {ramp_start(76,1.9n)} 0 {ramp_end(76,1.9n)} {vdd}
+ {ramp_start(77,2n)} {vdd} {ramp_end(77,2n)} 0
+ {ramp_start(78,2.1n)} 0 {ramp_end(78,2.1n)} {vdd}
+ {ramp_start(79,3.2n)} {vdd} {ramp_end(79,3.2n)} 0
+ )

* CLOCK GATES WITH THEIR BALANCE LOADS
Xicg_1 clk gate sce 0 0 vpwr vpwr gclk_1 igls_icg_1
Cgclk_1 gclk_1 0 20f
Xicg_2 clk gate sce 0 0 vpwr vpwr gclk_2 igls_icg_2
Cgclk_2 gclk_2 0 40f

* The run ends a quarter period after the last CLK fall.
.tran 5p {first+cycles*per-per/4}

* benches/icg_glitch.py counts the glitches from this file.
.control
set wr_vecnames
set wr_singlescale
run
wrdata icg_glitch.dat v(clk) v(gate) v(sce) v(gclk_1) v(gclk_2) v(vpwr)
quit
.endc

.end
