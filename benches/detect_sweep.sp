detect_sweep  detected error of detect over input CM, e and arrival
* ============================================================================
* detect_sweep.sp  Detected error of detect over level, e and arrival
* ============================================================================

.include $ROOT/build/horim/detect_bias.sp

.param level  = 0.6
.param tshift = 0

* ----------------------------------------------------------------------------
* Supplies, bias and clocks
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 {level}
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}

* PR and P1 start high, so that the clamps hold the sensor gates and the
* sampler holds X+ and X- in the operating point
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)

* error amplifier inputs
cxp   XP    0 {cin}
cxn   XN    0 {cin}

* ----------------------------------------------------------------------------
* Charge nodes of stage N
* ----------------------------------------------------------------------------

* VRST in PR, then the charge package as a current ramp (the node falls as
* the square of time) to the level plus e, then pulled to 0.25 V from the
* 50 % point of PT. e steps 0, +20 mV, -20 mV, each for two P1 periods.
vramp RAMP  0 pulse(0 1 {1.5n + tshift} 0.3n 10p 2.3n 4n)
vpull PULL  0 pulse(0 1 3.55n 100p 10p 0.45n 4n)
ve    E     0 pwl(0 0 16.5n 0 16.51n 20m 32.5n 20m 32.51n -20m)
binp  INP   0 v = v(VRST) + ({level} + v(E) - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level} - v(E)) * v(PULL)
binn  INN   0 v = v(VRST) + ({level} + v(E) - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level} - v(E)) * v(PULL)

xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Levels and arrivals
* ----------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* X+ - X- sampled at the end of the sharing, before the next P1, printed as
* x_level_arrival_step for horim post detect-sweep. Levels and shifts live
* in the const plot so that they survive each reset.
setplot const
let levels = vector(5) * 0.125 + 0.35
let shifts = vector(3) * 100p - 100p
let i = 0
while i < 5
  let j = 0
  while j < 3
    let lev = levels[i]
    let sh = shifts[j]
    alterparam level = $&lev
    alterparam tshift = $&sh
    reset
    tran 10p 50n 0 40p
    let xd = v(xp) - v(xn)
    meas tran xzero find xd at=17.85n
    meas tran xpos  find xd at=33.85n
    meas tran xneg  find xd at=49.85n
    set level_index = "$&i"
    set arrival_index = "$&j"
    let x_{$level_index}_{$arrival_index}_0 = xzero
    let x_{$level_index}_{$arrival_index}_1 = xpos
    let x_{$level_index}_{$arrival_index}_2 = xneg
    print x_{$level_index}_{$arrival_index}_0
    print x_{$level_index}_{$arrival_index}_1
    print x_{$level_index}_{$arrival_index}_2
    let j = j + 1
  end
  let i = i + 1
end
.endc
