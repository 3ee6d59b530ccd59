bias_settle  small-signal settling of the constant-gm core
* ============================================================================
* settle.sp  Settling of the bias core after a kick into NB
* ============================================================================

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
vdet  IBDET 0 0.6
vea   IBEA  0 0.3
vdac  IBDAC 0 0.6
vout  IBOUT 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

* 5 uA for 2 ns into NB from the settled point
iq    0 XB.NB pulse(0 5u 5n 0.1n 0.1n 2n 1)

.control
set num_threads=1
tran 10p 150n
let current = -i(vdet)
meas tran final avg current from=140n to=150n
let error = abs(current / final - 1)
meas tran peak min current
meas tran settled when error=0.01 cross=last
let settle_ns = (settled - 7.1n) * 1e9
print settle_ns
.endc
