cm_diff  false CM error of detect from a 0.5 V differential input
* ============================================================================
* cm_diff.sp  False CM error of detect from a differential input
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp

.option reltol=1e-4

.param levelp = 0.6
.param leveln = 0.6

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

* Reset switch inside PR, charge-out switch to 0.25 V from the 50 % point
* of PT, and the package as a current ramp over 1.5 ns to 1.8 ns. The
* ramp's 1 ps top and fall add 1.5 ps to its 0.15 ns of area, so the
* current is scaled by 0.1515 ns; the charge takes a node of 1 pF + C_L
* from VRST to v(LVL), its level plus e. e steps 0, +20 mV, -20 mV on
* both nodes, each for two P1 periods.
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 1.5n 0.3n 1p 1p 4n)
ve    E     0 pwl(0 0 16.5n 0 16.51n 20m 32.5n 20m 32.51n -20m)
vlvp  LVP   E {levelp}
vlvn  LVN   E {leveln}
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
* Both inputs at 0.6 V, then 0.85 V and 0.35 V
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* For horim post cm-diff, per run: X+ - X- at the end of the sharing
* before a P1 (sample_*), the VDDD current plus the current fed into IBIAS
* over 8.1 ns to 16.1 ns (supply_*_ua), the current into VREF
* (vref_equal_ua), the lift of INP and INN over the bare pair at the end
* of the e = 0 P1 (lift_p_*, lift_n_*) and the CM of X after that sharing
* (xcm_*).
tran 10p 50.4n 0 20p
let xd = v(xp) - v(xn)
let xc = (v(xp) + v(xn)) / 2
let liftpwave = v(inp) - v(barep)
let liftnwave = v(inn) - v(baren)
meas tran xzero  find xd at=18.35n
meas tran xpos   find xd at=34.35n
meas tran xneg   find xd at=50.35n
meas tran xcmz   find xc at=18.35n
meas tran liftp  find liftpwave at=11.35n
meas tran liftn  find liftnwave at=11.35n
meas tran supply avg i(vvdd)  from=8.1n to=16.1n
meas tran feed   avg i(vibd)  from=8.1n to=16.1n
meas tran vrefin avg i(vvref) from=8.1n to=16.1n
let sample_zero = xzero
let sample_pos = xpos
let sample_neg = xneg
let supply_equal_ua = (feed - supply) * 1e6
let vref_equal_ua = vrefin * 1e6
let lift_p_equal = liftp
let lift_n_equal = liftn
let xcm_equal = xcmz
print sample_zero
print sample_pos
print sample_neg
print supply_equal_ua
print vref_equal_ua
print lift_p_equal
print lift_n_equal
print xcm_equal

alterparam levelp = 0.85
alterparam leveln = 0.35
reset
tran 10p 18.4n 0 20p
let xd = v(xp) - v(xn)
let xc = (v(xp) + v(xn)) / 2
let liftpwave = v(inp) - v(barep)
let liftnwave = v(inn) - v(baren)
meas tran xdiff  find xd at=18.35n
meas tran xcmd   find xc at=18.35n
meas tran liftp  find liftpwave at=11.35n
meas tran liftn  find liftnwave at=11.35n
meas tran supply avg i(vvdd)  from=8.1n to=16.1n
meas tran feed   avg i(vibd)  from=8.1n to=16.1n
let sample_diff = xdiff
let supply_diff_ua = (feed - supply) * 1e6
let lift_p_diff = liftp
let lift_n_diff = liftn
let xcm_diff = xcmd
print sample_diff
print supply_diff_ua
print lift_p_diff
print lift_n_diff
print xcm_diff
.endc
