detect_sweep  detected error of detect on floating nodes over level, e and arrival
* ============================================================================
* detect_sweep.sp  Detected error of detect over level, e and arrival
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp

.option reltol=1e-4

.param level  = 0.6
.param tshift = 0

* ----------------------------------------------------------------------------
* Supplies, bias and amplifier
* ----------------------------------------------------------------------------

* detect alone on VDDD; bias and error_amp on VDDA
vvdd  VDDD  0 {vdd}
vvdda VDDA  0 {vdd}
ven   EN    0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 {level}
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

* Reset switch inside PR, charge-out switch to 0.25 V from the 50 % point
* of PT, and the package as a current ramp over 1.5 ns to 1.8 ns plus the
* shift. The ramp's 1 ps top and fall add 1.5 ps to its 0.15 ns of area,
* so the current is scaled by 0.1515 ns; the charge takes a node of
* 1 pF + C_L from VRST to the level plus e. e steps 0, +20 mV, -20 mV,
* each for two P1 periods.
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 {1.5n + tshift} 0.3n 1p 1p 4n)
ve    E     0 pwl(0 0 16.5n 0 16.51n 20m 32.5n 20m 32.51n -20m)
vlow  LOW   0 0.25
.model resetsw    sw vt=0.5 vh=0 ron=100 roff=1e15
.model transfersw sw vt=0.5 vh=0 ron=50  roff=1e15

.subckt chargenode N RC TC PKG VRST LOW E
sreset N    VRST RC 0 resetsw
stake  N    TAKE TC 0 transfersw
vtake  TAKE LOW  0
bpkg   N    0    i = (1p + {cload}) * (v(VRST) - {level} - v(E)) / 0.1515n * v(PKG)
cnode  N    0    1p
.ends chargenode

xinp   INP   RC TC PKG VRST LOW E chargenode
xinn   INN   RC TC PKG VRST LOW E chargenode
xbarep BAREP RC TC PKG VRST LOW E chargenode
xbaren BAREN RC TC PKG VRST LOW E chargenode

xdut  VDDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Levels and arrivals
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* reset level, for the C_L that the lifts show
let vrst_v = @vvrst[dc]
print vrst_v

* Per level and arrival, for horim post detect-sweep: X+ - X- at the end
* of the sharing before each P1 (x_level_arrival_step), the lift of INP
* and INN over the bare pair at the end of the e = 0 P1 (lift_p_level_arrival,
* lift_n_level_arrival) and the CM of X after that sharing (xcm_level_arrival).
* Per level at the nominal arrival, the time from the sample gates' turn-off
* (the later of P1 and P1B through mid-supply) to the 50 % point of PT
* (gate_margin_level). Levels and shifts live in the const plot, so that
* they survive each reset.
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
    tran 10p 50.4n 0 20p
    let xd = v(xp) - v(xn)
    let xc = (v(xp) + v(xn)) / 2
    meas tran xzero find xd at=18.35n
    meas tran xpos  find xd at=34.35n
    meas tran xneg  find xd at=50.35n
    meas tran xcmz  find xc at=18.35n
    let liftpwave = v(inp) - v(barep)
    let liftnwave = v(inn) - v(baren)
    meas tran liftp find liftpwave at=11.35n
    meas tran liftn find liftnwave at=11.35n

    set level_index = "$&i"
    set arrival_index = "$&j"
    let x_{$level_index}_{$arrival_index}_0 = xzero
    let x_{$level_index}_{$arrival_index}_1 = xpos
    let x_{$level_index}_{$arrival_index}_2 = xneg
    let lift_p_{$level_index}_{$arrival_index} = liftp
    let lift_n_{$level_index}_{$arrival_index} = liftn
    let xcm_{$level_index}_{$arrival_index} = xcmz
    print x_{$level_index}_{$arrival_index}_0
    print x_{$level_index}_{$arrival_index}_1
    print x_{$level_index}_{$arrival_index}_2
    print lift_p_{$level_index}_{$arrival_index}
    print lift_n_{$level_index}_{$arrival_index}
    print xcm_{$level_index}_{$arrival_index}
    if j = 1
      meas tran offn when v(p1)=0.6 fall=2
      meas tran offp when v(xdut.p1b)=0.6 rise=2
      let gate_margin_{$level_index} = 3.55n + 8n - max(offn, offp)
      print gate_margin_{$level_index}
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc
