detect_offset  input-referred offset of detect alone at 0.6 V
* ============================================================================
* detect_offset.sp  Input-referred offset of detect alone at 0.6 V
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp

.option reltol=1e-4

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
* from VRST to v(LVL), 0.6 V plus e. e steps from 0 to +20 mV before the
* P1 of period 4.
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 1.5n 0.3n 1p 1p 4n)
ve    E     0 pwl(0 0 16.5n 0 16.51n 20m)
vlvl  LVL   E 0.6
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

xinp   INP   LVL RC TC PKG VRST LOW chargenode
xinn   INN   LVL RC TC PKG VRST LOW chargenode
xbarep BAREP LVL RC TC PKG VRST LOW chargenode
xbaren BAREN LVL RC TC PKG VRST LOW chargenode

xdut  VDDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 34.4n 0 20p

* X+ - X- at the end of the sharing before the P1 of period 4 (e = 0) and
* of period 8 (two P1 after the step). The flying caps keep part of the
* last sample through P1, so the second P1 is taken for the gain.
let xd = v(xp) - v(xn)
meas tran xzero find xd at=18.35n
meas tran xstep find xd at=34.35n
let detect_gain = (xstep - xzero) / 0.02
if detect_gain = 0
  echo Error: X+ - X- does not move with e, so no offset can be referred to the input
  quit 1
end
let offset_mv = xzero / detect_gain * 1000
print detect_gain
print offset_mv
.endc
