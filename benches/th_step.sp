th_step  track_hold acquisition of an error_amp output step
* ============================================================================
* th_step.sp  Track_hold acquisition of an error_amp output step
* ============================================================================

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
vdet  IBDET 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

* ----------------------------------------------------------------------------
* Clock and input step
* ----------------------------------------------------------------------------

* P2 high in the operating point and until 4 ns, low to 40 ns, then in
* frames
vp2a  P2    P2F   pwl(0 {vdd} 4n {vdd} 4.05n 0)
vp2b  P2F   0     pulse(0 {vdd} 40.15n 50p 50p 1.15n 8n)

* 2 mV across the inputs from 20 ns, around VCMA
vdiff DIFF  0 pwl(0 0 20n 0 20.05n 2m)
einp  INP   VCMA DIFF 0 0.5
einn  INN   VCMA DIFF 0 -0.5

* ----------------------------------------------------------------------------
* Amplifier, track_hold and cm_adjust at code 63
* ----------------------------------------------------------------------------

xea   VDD 0 EN INP INN OUTP OUTN VCMA IBEA error_amp
xth   VDD 0 P2 OUTP OUTN HOLDP HOLDN track_hold
vvff  VFF   0 0.55
xcm   VDD 0 HOLDP HOLDN VFF 0 0 0 0 0 0 IBDAC IBOUT cm_adjust

* ----------------------------------------------------------------------------
* Hold step over the first P2
* ----------------------------------------------------------------------------

.control
set num_threads=1

tran 10p 44n 0 50p
let follower_diff = v(outp) - v(outn)
let hold_diff = v(holdp) - v(holdn)
meas tran follower_start find follower_diff at=19.9n
meas tran follower_end   find follower_diff at=40.1n
meas tran hold_before    find hold_diff     at=40.1n
meas tran hold_after     find hold_diff     at=43.9n
if length(follower_start) + length(follower_end) + length(hold_before) + length(hold_after) = 4
else
  echo Error: hold levels not measured
  quit 1
end

let th_fraction = (hold_after - hold_before) / (follower_end - hold_before)
let th_step_mv = 1000 * (follower_end - follower_start)
print th_fraction
print th_step_mv
.endc
