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

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* differential error of periods 2 to 13 in fC and the nodes at the end of
* P1, for horim post charge-load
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

  * two-digit names
  if k < 10
    set period = "0$&k"
  else
    set period = "$&k"
  end
  let charge_diff_{$period} = ((qp - qbp) - (qn - qbn)) * 1e15
  let hold_p_{$period} = hp
  let hold_n_{$period} = hn
  print charge_diff_{$period}
  print hold_p_{$period}
  print hold_n_{$period}
  let k = k + 1
end
.endc
