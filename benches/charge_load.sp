charge_load  charge that detect adds to two floating 1 pF nodes
* ============================================================================
* charge_load.sp  Charge error of detect on floating charge nodes
* ============================================================================

.include $ROOT/build/horim/detect_bias.sp

* ----------------------------------------------------------------------------
* Supplies, bias and clocks
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 0.6
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}
vlow  LOW   0 0.25

* PR and P1 start high, so that the clamps hold the sensor gates and the
* sampler holds X+ and X- in the operating point
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)

cxp   XP    0 {cin}
cxn   XN    0 {cin}

* ----------------------------------------------------------------------------
* The ADC, modelled by ideal elements
* ----------------------------------------------------------------------------

* Input pairs (0.85 V, 0.35 V), (0.6 V, 0.6 V), (0.35 V, 0.85 V), four
* periods each after two periods of warm-up; P1 falls in every other period.
vlvp  LVP   0 pwl(0 0.85 24.5n 0.85 24.6n 0.6 40.5n 0.6 40.6n 0.35)
vlvn  LVN   0 pwl(0 0.35 24.5n 0.35 24.6n 0.6 40.5n 0.6 40.6n 0.85)

* Reset switch closed inside PR, charge-transfer switch from the 50 % point
* of PT to just before PR, and the charge package as a current ramp that
* would take a bare 1 pF node from VRST to its level.
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 1.5n 0.3n 1p 1p 4n)
.model resetsw    sw vt=0.5 vh=0 ron=10 roff=1e15
.model transfersw sw vt=0.5 vh=0 ron=50 roff=1e15

.subckt chargenode N LVL RC TC PKG VRST LOW
sreset N    VRST RC 0 resetsw
stake  N    TAKE TC 0 transfersw
vtake  TAKE LOW  0
bpkg   N    0    i = 2 * 1p * (v(VRST) - v(LVL)) / 0.3n * v(PKG)
cnode  N    0    1p
.ends chargenode

xinp  INP   LVP RC TC PKG VRST LOW chargenode
xinn  INN   LVN RC TC PKG VRST LOW chargenode
xbarep BAREP LVP RC TC PKG VRST LOW chargenode
xbaren BAREN LVN RC TC PKG VRST LOW chargenode

xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Charge error per period
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Tolerances for charge: identical periods agree within 0.01 fC at tt (the
* default tolerances leave 0.1 fC between them).
option reltol=1e-4 abstol=1e-13 chgtol=1e-17
tran 5p 56.2n 0 10p

* differential error of periods 2 to 13 in fC, and the node at the end of P1
let diff = vector(12)
let holdp = vector(12)
let holdn = vector(12)
let k = 2
while k < 14
  let from = 4n * k + 3.5n
  let to = 4n * k + 4.1n
  meas tran qp  integ i(v.xinp.vtake)  from=$&from to=$&to
  meas tran qn  integ i(v.xinn.vtake)  from=$&from to=$&to
  meas tran qbp integ i(v.xbarep.vtake) from=$&from to=$&to
  meas tran qbn integ i(v.xbaren.vtake) from=$&from to=$&to
  meas tran hp  find v(inp) at=$&from
  meas tran hn  find v(inn) at=$&from
  let diff[k - 2] = ((qp - qbp) - (qn - qbn)) * 1e15
  let holdp[k - 2] = hp
  let holdn[k - 2] = hn
  let k = k + 1
end
print diff

let charge_spread_fc = vecmax(diff) - vecmin(diff)

* Periods 2, 4, ... have P1. Per input pair, the last period with P1 against
* the last one without, and two periods without P1 for the resolution.
let step = 0
let hold = 0
let repeat = 0
let pair = 0
while pair < 3
  let with = 4 * pair + 2
  let without = 4 * pair + 3
  let change = abs(diff[with] - diff[without])
  if change > step
    let step = change
  end
  let change = abs(holdp[with] - holdp[without]) * 1000
  if change > hold
    let hold = change
  end
  let change = abs(holdn[with] - holdn[without]) * 1000
  if change > hold
    let hold = change
  end
  let change = abs(diff[without] - diff[without - 2])
  if change > repeat
    let repeat = change
  end
  let pair = pair + 1
end
echo charge_spread_fc = $&charge_spread_fc
echo charge_step_fc = $&step
echo hold_step_mv = $&hold
echo charge_repeat_fc = $&repeat
.endc
