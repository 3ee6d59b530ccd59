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

* sampled X+ - X- at the end of the sharing, before the next P1; the
* vectors live in the const plot so that they survive each reset
setplot const
let levels = vector(5) * 0.125 + 0.35
let shifts = vector(3) * 100p - 100p
let x = vector(45)
let row = 0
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
    let x[row] = xzero
    let x[row + 1] = xpos
    let x[row + 2] = xneg
    let row = row + 3
    let j = j + 1
  end
  let i = i + 1
end

* gain at 0.6 V, nominal arrival (level 2, shift 1)
let base = 3 * (2 * 3 + 1)
let gain = (x[base + 1] - x[base + 2]) / 40m
echo detect_gain = $&gain

* E(level, e) over the gain, in mV; CM sensitivity against 0.6 V, arrival
* shift against the nominal arrival at the same level and e
let sens = 0
let arrival = 0
let i = 0
while i < 5
  let k = 0
  while k < 3
    let nominal = x[3 * (3 * i + 1) + k] / gain * 1000
    let centre  = x[base + k] / gain * 1000
    let change  = abs(nominal - centre)
    if change > sens
      let sens = change
    end
    let early = x[3 * (3 * i) + k] / gain * 1000
    let late  = x[3 * (3 * i + 2) + k] / gain * 1000
    let change = abs(early - nominal)
    if change > arrival
      let arrival = change
    end
    let change = abs(late - nominal)
    if change > arrival
      let arrival = change
    end
    let k = k + 1
  end
  let i = i + 1
end
let offset = x[base] / gain * 1000
echo cm_sensitivity_mv = $&sens
echo arrival_shift_mv = $&arrival
echo offset_nominal_mv = $&offset
.endc
