float_nodes  detected error of detect with floating 1 pF charge nodes
* ============================================================================
* float_nodes.sp  Detected error with floating charge nodes, e = 0
* ============================================================================
*
* Study deck. The nodes are the floating 1 pF nodes of charge_load, with
* VREF equal to the level the package gives a bare node. Prints, for each
* level, X+ - X- at the end of the second sharing and the lift of INP over
* a bare node at the end of P1.

* The four-sensor form of this study is no longer built: detect_bias.sp
* and its netlist are gone, so the deck runs only on a checkout before
* revision 3. The floating-node study of revision 3 is studies/detect/rev3/.
.include $ROOT/build/horim/detect_bias.sp
.param level = 0.6

vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 {level}
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}
vlow  LOW   0 0.25
vlvl  LVL   0 {level}

vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)
cxp   XP    0 {cin}
cxn   XN    0 {cin}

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

xinp  INP   LVL RC TC PKG VRST LOW chargenode
xinn  INN   LVL RC TC PKG VRST LOW chargenode
xbare BARE  LVL RC TC PKG VRST LOW chargenode

xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect

.control
set num_threads=1
option reltol=1e-4
set numdgt=6
setplot const
let levels = vector(3) * 0.25 + 0.35
let i = 0
while i < 3
  let lev = levels[i]
  alterparam level = $&lev
  reset
  tran 10p 17.9n 0 40p
  let xd = v(xp) - v(xn)
  meas tran xfloat find xd at=17.85n
  let lf = v(inp) - v(bare)
  meas tran lift find lf at=11.45n
  echo "level $&lev x_float $&xfloat lift $&lift"
  let i = i + 1
end
.endc
