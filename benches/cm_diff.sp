cm_diff  false CM error of detect from a 0.5 V differential input
* ============================================================================
* cm_diff.sp  False CM error of detect from a differential input
* ============================================================================

.include $ROOT/build/horim/detect_bias.sp

.param levelp = 0.6
.param leveln = 0.6

* ----------------------------------------------------------------------------
* Supplies, bias and clocks
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 0.6
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}

* PR and P1 start high, so that the clamps hold the sensor gates and the
* sampler holds X+ and X- in the operating point
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)

cxp   XP    0 {cin}
cxn   XN    0 {cin}

* ----------------------------------------------------------------------------
* Charge nodes of stage N
* ----------------------------------------------------------------------------

* As in detect_sweep; e steps 0, +20 mV, -20 mV on both nodes.
vramp RAMP  0 pulse(0 1 1.5n 0.3n 10p 2.3n 4n)
vpull PULL  0 pulse(0 1 3.55n 100p 10p 0.45n 4n)
ve    E     0 pwl(0 0 16.5n 0 16.51n 20m 32.5n 20m 32.51n -20m)
binp  INP   0 v = v(VRST) + ({levelp} + v(E) - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {levelp} - v(E)) * v(PULL)
binn  INN   0 v = v(VRST) + ({leveln} + v(E) - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {leveln} - v(E)) * v(PULL)

xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Both inputs at 0.6 V, then 0.85 V and 0.35 V
* ----------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4

* Values go out by print at 17 digits, because echo rounds to 6 and the
* post takes differences of them.
set numdgt=17

* samples and currents for horim post cm-diff
tran 10p 50n 0 40p
let xd = v(xp) - v(xn)
meas tran xzero find xd at=17.85n
meas tran xpos  find xd at=33.85n
meas tran xneg  find xd at=49.85n

* VDD current includes the bias current fed into IBIAS
meas tran supply avg i(vvdd) from=8.1n to=16.1n
meas tran vref   avg i(vvref) from=8.1n to=16.1n
let sample_zero = xzero
let sample_pos = xpos
let sample_neg = xneg
let supply_equal_ua = -supply * 1e6
let vref_equal_ua = vref * 1e6
print sample_zero
print sample_pos
print sample_neg
print supply_equal_ua
print vref_equal_ua

alterparam levelp = 0.85
alterparam leveln = 0.35
reset
tran 10p 18n 0 40p
let xd = v(xp) - v(xn)
meas tran xdiff find xd at=17.85n
meas tran supply avg i(vvdd) from=8.1n to=16.1n
let sample_diff = xdiff
let supply_diff_ua = -supply * 1e6
print sample_diff
print supply_diff_ua
.endc
