* latch_load: capture boundary of igls_latp_1 with Q loaded by 0.5 fF and by 160 fF

.param vdd=1.8
.param slew=0.1n                      $ input 20 to 80%
.param ramp='slew/0.6'                $ input 0 to 100%
.param tclose=0.2n                    $ start of the GATE fall that stores the old D
.param topen=1.2n                     $ start of the GATE rise
.param tgate=5.2n                     $ start of the GATE fall that captures
.param small_rise_ps=0 small_fall_ps=0 large_rise_ps=0 large_fall_ps=0

* SUPPLY AND GATE
Vpwr vpwr 0 {vdd}
Vgate gate 0 PWL(0 {vdd} {tclose} {vdd} {tclose+ramp} 0 {topen} 0 {topen+ramp} {vdd} {tgate} {vdd} {tgate+ramp} 0)

* LATCHES
* Every copy holds the old D for 1 ns before it is written, as a register file's
* latch is. A copy left transparent from the operating point would start its
* feedback stacks' middle nodes at levels that a written latch never has.
* Each D moves to the new value the named offset (50% to 50%) before GATE falls
* at tgate.
Vsmall_rise d_small_rise 0 PWL(0 0 {tgate-small_rise_ps*1p} 0 {tgate-small_rise_ps*1p+ramp} {vdd})
Xsmall_rise d_small_rise gate 0 0 vpwr vpwr q_small_rise igls_latp_1
Csmall_rise q_small_rise 0 0.5f

Vsmall_fall d_small_fall 0 PWL(0 {vdd} {tgate-small_fall_ps*1p} {vdd} {tgate-small_fall_ps*1p+ramp} 0)
Xsmall_fall d_small_fall gate 0 0 vpwr vpwr q_small_fall igls_latp_1
Csmall_fall q_small_fall 0 0.5f

Vlarge_rise d_large_rise 0 PWL(0 0 {tgate-large_rise_ps*1p} 0 {tgate-large_rise_ps*1p+ramp} {vdd})
Xlarge_rise d_large_rise gate 0 0 vpwr vpwr q_large_rise igls_latp_1
Clarge_rise q_large_rise 0 160f

Vlarge_fall d_large_fall 0 PWL(0 {vdd} {tgate-large_fall_ps*1p} {vdd} {tgate-large_fall_ps*1p+ramp} 0)
Xlarge_fall d_large_fall gate 0 0 vpwr vpwr q_large_fall igls_latp_1
Clarge_fall q_large_fall 0 160f

* Q of the 160 fF copies needs about 2.5 ns at ss_100C_1v60 to settle.
.tran 1p 9.2n 0 1p

.control
* BRACKET
* The new D must be lost when D moves 100 ps after GATE falls, and stored when it
* moves 400 ps before.
let low = -100
let high = 400
let small_rise_low = low
let small_rise_high = high
let small_fall_low = low
let small_fall_high = high
let large_rise_low = low
let large_rise_high = high
let large_fall_low = low
let large_fall_high = high
let bracketed = 1

foreach bracket_end low high
  let offset = $bracket_end
  alterparam small_rise_ps = $&offset
  alterparam small_fall_ps = $&offset
  alterparam large_rise_ps = $&offset
  alterparam large_fall_ps = $&offset
  reset
  run
  let last = length(time) - 1
  let half = v(vpwr)[last]/2
  let stored_small_rise = v(q_small_rise)[last] gt half
  let stored_small_fall = v(q_small_fall)[last] lt half
  let stored_large_rise = v(q_large_rise)[last] gt half
  let stored_large_fall = v(q_large_fall)[last] lt half
  let stored_all = stored_small_rise and stored_small_fall and stored_large_rise and stored_large_fall
  let stored_any = stored_small_rise or stored_small_fall or stored_large_rise or stored_large_fall
  if offset eq low
    if stored_any
      echo "latch_load: the new D is stored at $&offset ps, below the bracket"
      let bracketed = 0
    end
  else
    if not stored_all
      echo "latch_load: the new D is lost at $&offset ps, above the bracket"
      let bracketed = 0
    end
  end
  destroy all
end

* BISECTION
* 17 halvings of 500 ps leave under 4 fs. Every copy narrows its own bracket in
* the same run.
let step = 0
while step lt 17
  if bracketed eq 0
    break
  end
  let small_rise_mid = (small_rise_low + small_rise_high)/2
  let small_fall_mid = (small_fall_low + small_fall_high)/2
  let large_rise_mid = (large_rise_low + large_rise_high)/2
  let large_fall_mid = (large_fall_low + large_fall_high)/2
  alterparam small_rise_ps = $&small_rise_mid
  alterparam small_fall_ps = $&small_fall_mid
  alterparam large_rise_ps = $&large_rise_mid
  alterparam large_fall_ps = $&large_fall_mid
  reset
  run
  let last = length(time) - 1
  let half = v(vpwr)[last]/2
  if v(q_small_rise)[last] gt half
    let small_rise_high = small_rise_mid
  else
    let small_rise_low = small_rise_mid
  end
  if v(q_small_fall)[last] lt half
    let small_fall_high = small_fall_mid
  else
    let small_fall_low = small_fall_mid
  end
  if v(q_large_rise)[last] gt half
    let large_rise_high = large_rise_mid
  else
    let large_rise_low = large_rise_mid
  end
  if v(q_large_fall)[last] lt half
    let large_fall_high = large_fall_mid
  else
    let large_fall_low = large_fall_mid
  end
  destroy all
  let step = step + 1
end

* FIGURES
* The boundary is the upper end of each bracket, the least offset found that stores.
if bracketed
  let rise_shift = large_rise_high - small_rise_high
  let fall_shift = large_fall_high - small_fall_high
  let capture_shift = abs(rise_shift)
  if abs(fall_shift) gt capture_shift
    let capture_shift = abs(fall_shift)
  end
  echo "small_rise_boundary_ps = $&small_rise_high"
  echo "small_fall_boundary_ps = $&small_fall_high"
  echo "large_rise_boundary_ps = $&large_rise_high"
  echo "large_fall_boundary_ps = $&large_fall_high"
  echo "rise_shift_ps = $&rise_shift"
  echo "fall_shift_ps = $&fall_shift"
  echo "capture_shift_ps = $&capture_shift"
end
quit
.endc

.end
