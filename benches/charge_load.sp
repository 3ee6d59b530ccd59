charge_load  charge that detect adds to two floating 1 pF nodes
* ============================================================================
* charge_load.sp  Charge error of detect on floating charge nodes
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp

* Tolerances for charge: identical periods agree within 0.01 fC at tt (the
* default tolerances leave 0.1 fC between them).
.option reltol=1e-4 abstol=1e-13 chgtol=1e-17

* ----------------------------------------------------------------------------
* Supplies, bias and amplifier
* ----------------------------------------------------------------------------

* detect alone on VDDD; bias and error_amp on VDDA
vvdd  VDDD  0 {vdd}
vvdda VDDA  0 {vdd}
ven   EN    0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 0.6
xb    VDDA 0 EN IBEA IBDET VDDA VDDA bias
vibd  IBDET IBIAS 0
xea   VDDA 0 EN XP XN OUTP OUTN VCMA IBEA error_amp

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* PR 0.1 ns to 1.4 ns, PT 3.55 ns to 4.1 ns, P1 2.4 ns to 3.35 ns of every
* other period (50 % points). PR and P1 start high, so that the clamps hold
* the sensor gates and the sampler holds X+ and X- in the operating point.
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.325n 50p 50p 7n 8n)

* ----------------------------------------------------------------------------
* Charge nodes of stage N
* ----------------------------------------------------------------------------

* Input pairs (0.85 V, 0.35 V), (0.6 V, 0.6 V), (0.35 V, 0.85 V), four
* periods each after two periods of warm-up; P1 in the even periods. The
* levels change inside PR.
vlvp  LVP   0 pwl(0 0.85 24.5n 0.85 24.6n 0.6 40.5n 0.6 40.6n 0.35)
vlvn  LVN   0 pwl(0 0.35 24.5n 0.35 24.6n 0.6 40.5n 0.6 40.6n 0.85)

* Reset switch inside PR, charge-out switch to 0.25 V from the 50 % point
* of PT, and the package as a current ramp over 1.5 ns to 1.8 ns. The
* ramp's 1 ps top and fall add 1.5 ps to its 0.15 ns of area, so the
* current is scaled by 0.1515 ns; the charge takes a node of 1 pF + C_L
* from VRST to v(LVL).
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 1.5n 0.3n 1p 1p 4n)
vlow  LOW   0 0.25
.model resetsw    sw vt=0.5 vh=0 ron=100 roff=1e15
.model transfersw sw vt=0.5 vh=0 ron=50  roff=1e15

.subckt chargenode N LVL RC TC PKG VRST LOW
sreset N    VRST RC 0 resetsw
stake  N    TAKE TC 0 transfersw
vtake  TAKE LOW  0
bpkg   N    0    i = (1p + {cload}) * (v(VRST) - v(LVL)) / 0.1515n * v(PKG)
cnode  N    0    1p
.ends chargenode

xinp   INP   LVP RC TC PKG VRST LOW chargenode
xinn   INN   LVN RC TC PKG VRST LOW chargenode
xbarep BAREP LVP RC TC PKG VRST LOW chargenode
xbaren BAREN LVN RC TC PKG VRST LOW chargenode

xdut  VDDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Charge error per period
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 56.2n 0 10p

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* Per period 2 to 13, for horim post charge-load: the differential error
* in fC over the charge-out window 3.5 ns to 4.1 ns (charge_diff_period)
* and the nodes at the end of P1 (hold_p_period, hold_n_period).
let k = 2
while k < 14
  let from = 4n * k + 3.5n
  let to = 4n * k + 4.1n
  let held = 4n * k + 3.35n
  meas tran qp  integ i(v.xinp.vtake)  from=$&from to=$&to
  meas tran qn  integ i(v.xinn.vtake)  from=$&from to=$&to
  meas tran qbp integ i(v.xbarep.vtake) from=$&from to=$&to
  meas tran qbn integ i(v.xbaren.vtake) from=$&from to=$&to
  meas tran hp  find v(inp) at=$&held
  meas tran hn  find v(inn) at=$&held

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

* Per period with P1: the lift of INP and INN over the bare pair at the end
* of P1 (lift_p_period, lift_n_period) and the CM of X just before P1
* (xcm_period).
let liftpwave = v(inp) - v(barep)
let liftnwave = v(inn) - v(baren)
let xc = (v(xp) + v(xn)) / 2
let k = 2
while k < 14
  let held = 4n * k + 3.35n
  let before = 4n * k + 2.35n
  meas tran liftp find liftpwave at=$&held
  meas tran liftn find liftnwave at=$&held
  meas tran xcmb  find xc at=$&before
  if k < 10
    set period = "0$&k"
  else
    set period = "$&k"
  end
  let lift_p_{$period} = liftp
  let lift_n_{$period} = liftn
  let xcm_{$period} = xcmb
  print lift_p_{$period}
  print lift_n_{$period}
  print xcm_{$period}
  let k = k + 2
end

* highest sensor gate after the first period
meas tran gcpeak max v(xdut.gc) from=4n to=56.2n
meas tran grpeak max v(xdut.gr) from=4n to=56.2n
let gate_peak_v = gcpeak
if grpeak > gcpeak
  let gate_peak_v = grpeak
end
print gate_peak_v
.endc
