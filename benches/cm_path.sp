cm_path  the assembled CM path from enable: bias, detect, error_amp, track_hold and cm_adjust
* ============================================================================
* cm_path.sp  The assembled CM path over a microsecond of operation
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp
.include $ROOT/build/horim/cm_adjust_bias.sp

* 1 TOhm from every node to ground lets the operating point with EN low
* converge at ss_cold; on the 1 pF nodes that is a time constant of 1 s.
.option reltol=1e-4 rshunt=1e12

* level: input CM of the charge nodes and VREF. gmrun = 1 turns the run into
* the Gm chain of the codes: EN and P2 high, P1 low, X+ and X- driven from
* xcm -+ half the difference through switches, VFF held at {vff} of
* cm_adjust_bias.sp, as in gm_codes.
.param level   = 0.6
.param gmrun   = 0
.param xcm     = 0.45

* ----------------------------------------------------------------------------
* Supplies, enable and references
* ----------------------------------------------------------------------------

* The path on VDD, the clock buffers on a supply of their own
vvdd  VDD   0 {vdd}
vvddc VDDC  0 {vdd}
ven   EN    0 pwl(0 {gmrun * vdd} 0.5n {gmrun * vdd} 0.55n {vdd})
vrefs VREFS 0 {level}
rref  VREFS VREF 100
cref  VREF  0 1p
vrsts VRSTS 0 {vrst}
rrst  VRSTS VRST 100
crst  VRST  0 1p

* ----------------------------------------------------------------------------
* Clocks, each through a kit buffer
* ----------------------------------------------------------------------------

* PR 0.1 ns to 1.4 ns, PT 3.55 ns to 4.1 ns, P1 2.4 ns to 3.35 ns of every
* other period and P2 0.15 ns to 1.35 ns of the same periods (50 % points of
* the sources), so that P2 ends 1.05 ns before P1.
vpr   PRS   0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PTS   0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1S   0 pulse({(1 - gmrun) * vdd} 0 3.325n 50p 50p 7n 8n)
vp2   P2S   0 pulse({gmrun * vdd} {vdd} 0.125n 50p 50p 1.15n 8n)
xbpr  PR    PRS   VDDC 0 sg13g2_buf_4
xbpt  PT    PTS   VDDC 0 sg13g2_buf_4
xbp1  P1    P1S   VDDC 0 sg13g2_buf_4
xbp2  P2    P2S   VDDC 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Charge nodes of stage N
* ----------------------------------------------------------------------------

* As in detect_sweep: reset to VRST in PR, the package at 1.5 ns to 1.8 ns
* takes a node of 1 pF + C_L from VRST to the level plus e, charge-out to
* 0.25 V from PT. e is 0 up to 1000 ns, +20 mV for twelve P1 periods and
* -20 mV after that.
vrc   RC    0 pulse(1 0 1.35n 10p 10p 2.79n 4n)
vtc   TC    0 pulse(0 1 3.55n 10p 10p 0.5n 4n)
vpkg  PKG   0 pulse(0 1 1.5n 0.3n 1p 1p 4n)
ve    E     0 pwl(0 0 1000.5n 0 1000.51n 20m 1096.5n 20m 1096.51n -20m)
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

xinp  INP   RC TC PKG VRST LOW E chargenode
xinn  INN   RC TC PKG VRST LOW E chargenode

* ----------------------------------------------------------------------------
* The path
* ----------------------------------------------------------------------------

* Each cell takes VDD through a meter of its own, and detect takes VREF and
* VRST through meters, so that the supply of each cell is printed.
vmb   VDD VDDB  0
vmdet VDD VDDD  0
vmea  VDD VDDE  0
vmth  VDD VDDT  0
vmcm  VDD VDDM  0
vmref VREF VREFD 0
vmrst VRST VRSTD 0
xb    VDDB 0 EN IBEA IBDET IBDAC IBOUT bias
xdet  VDDD 0 INP INN VREFD VRSTD VCMA PR PT P1 IBDET XP XN detect
xea   VDDE 0 EN XP XN OUTP OUTN VCMA IBEA error_amp
xth   VDDT 0 P2 OUTP OUTN HOLDP HOLDN track_hold
xcm   VDDM 0 HOLDP HOLDN VFF SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 IBDAC IBOUT cm_adjust
cff   VFF   0 50f

* DAC switch lines from the code, 63 in the run: bit b of code c is
* floor(c / 2^b) - 2 floor(c / 2^(b+1)), active low; half a code is added so
* that floor never sees a swept value just below an integer
vcode CODE  0 63
bswn0 SWN0  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 1) + 2 * floor((v(CODE) + 0.5) / 2))
bswn1 SWN1  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 2) + 2 * floor((v(CODE) + 0.5) / 4))
bswn2 SWN2  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 4) + 2 * floor((v(CODE) + 0.5) / 8))
bswn3 SWN3  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 8) + 2 * floor((v(CODE) + 0.5) / 16))
bswn4 SWN4  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 16) + 2 * floor((v(CODE) + 0.5) / 32))
bswn5 SWN5  0 v = v(VDDC) * (1 - floor((v(CODE) + 0.5) / 32) + 2 * floor((v(CODE) + 0.5) / 64))

* Gm chain drive, open in the run
.model gmsw sw vt=0.5 vh=0 ron=10 roff=1e15
vgon  GON   0 {gmrun}
vgcm  GCM   0 {xcm}
vgd   GDIFF 0 0
egp   GXP   GCM GDIFF 0 0.5
egn   GXN   GCM GDIFF 0 -0.5
sgp   XP    GXP GON 0 gmsw
sgn   XN    GXN GON 0 gmsw
vgff  GVFF  0 {vff}
sgff  VFF   GVFF GON 0 gmsw

* ----------------------------------------------------------------------------
* Run from enable, then the Gm of every code at the run's X CM
* ----------------------------------------------------------------------------

.control
set num_threads=1

tran 50p 1187n

* X in the hold 50 ps before a P1, and the held output then (P2 ended 1.05 ns
* earlier), for the last four samples of each e: e = 0 up to the sharing
* of the P1 at 994.4 ns, +20 mV up to 1090.4 ns and -20 mV up to 1178.4 ns.
* VFF is averaged over the last four held periods of each e.
let xd = v(xp) - v(xn)
let xc = (v(xp) + v(xn)) / 2
let hd = v(holdp) - v(holdn)
let xsum_z = 0
let xsum_p = 0
let xsum_n = 0
let hsum_p = 0
let hsum_n = 0
let k = 0
while k < 4
  let tz = 978.35n + k * 8n
  let tp = 1074.35n + k * 8n
  let tn = 1162.35n + k * 8n
  meas tran xz find xd at=$&tz
  meas tran xp_k find xd at=$&tp
  meas tran xn_k find xd at=$&tn
  meas tran hp_k find hd at=$&tp
  meas tran hn_k find hd at=$&tn
  if length(xz) + length(xp_k) + length(xn_k) + length(hp_k) + length(hn_k) = 5
  else
    echo Error: X or the held output was not measured
    quit 1
  end
  let xsum_z = xsum_z + xz
  let xsum_p = xsum_p + xp_k
  let xsum_n = xsum_n + xn_k
  let hsum_p = hsum_p + hp_k
  let hsum_n = hsum_n + hn_k
  let k = k + 1
end
meas tran vff_z avg v(vff) from=976.15n to=1008.15n
meas tran vff_p avg v(vff) from=1072.15n to=1104.15n
meas tran vff_n avg v(vff) from=1152.15n to=1184.15n
meas tran xcm_hold_v find xc at=1002.35n
meas tran vcma_end_v find v(vcma) at=1002.35n
meas tran tail_end_v find v(xea.tail) at=1002.35n
meas tran holdcm_end_v find v(holdp) at=1002.35n
if length(vff_z) + length(vff_p) + length(vff_n) + length(xcm_hold_v) + length(vcma_end_v) = 5
else
  echo Error: VFF, X CM or VCMA was not measured
  quit 1
end
* VDD current of the path at code 63, averaged over the 16 samples (128 ns)
* before e steps, as the plan defines the supply current; each cell's share,
* and the current that detect draws from VREF and from VRST (negative where
* it returns current), which the figure does not count
meas tran path_supply avg i(vvdd) from=872.35n to=1000.35n
meas tran bias_supply avg i(vmb) from=872.35n to=1000.35n
meas tran detect_supply avg i(vmdet) from=872.35n to=1000.35n
meas tran ea_supply avg i(vmea) from=872.35n to=1000.35n
meas tran th_supply avg i(vmth) from=872.35n to=1000.35n
meas tran cm_supply avg i(vmcm) from=872.35n to=1000.35n
meas tran ref_draw avg i(vmref) from=872.35n to=1000.35n
meas tran rst_draw avg i(vmrst) from=872.35n to=1000.35n
if length(path_supply) + length(bias_supply) + length(detect_supply) + length(ea_supply) + length(th_supply) + length(cm_supply) + length(ref_draw) + length(rst_draw) = 8
else
  echo Error: a supply current was not measured
  quit 1
end
let path_supply_ua = -1e6 * path_supply
let bias_supply_ua = 1e6 * bias_supply
let detect_supply_ua = 1e6 * detect_supply
let ea_supply_ua = 1e6 * ea_supply
let th_supply_ua = 1e6 * th_supply
let cm_supply_ua = 1e6 * cm_supply
let vref_draw_ua = 1e6 * ref_draw
let vrst_draw_ua = 1e6 * rst_draw
print path_supply_ua
print bias_supply_ua
print detect_supply_ua
print ea_supply_ua
print th_supply_ua
print cm_supply_ua
print vref_draw_ua
print vrst_draw_ua

let xd_zero_mv = 1000 * xsum_z / 4
print xd_zero_mv
print xcm_hold_v
print vcma_end_v
print tail_end_v
print holdcm_end_v

* gain from the X difference to the held output, and the VFF fall per CM
* error of each sign, positive in the documented sense
let path_gain = (hsum_p - hsum_n) / (xsum_p - xsum_n)
let path_gain_db = 20 * log10(abs(path_gain))
let vff_fall_pos = -(vff_p - vff_z) / 20m
let vff_fall_neg = (vff_n - vff_z) / 20m
print path_gain
print path_gain_db
print vff_fall_pos
print vff_fall_neg

* Gm of cm_adjust, dI(VFF) / d(HOLDP - HOLDN), at every code, with X+ and
* X- around the run's X CM and VFF held as in gm_codes
print vff_z
alterparam gmrun = 1
alterparam xcm = $&xcm_hold_v
reset
dc vgd -0.1m 0.1m 0.2m vcode 0 63 1
let current = i(vgff)
let hdiff = v(holdp) - v(holdn)
let gm = vector(64)
let code = 0
while code < 64
  let gm[code] = (current[2 * code + 1] - current[2 * code]) / (hdiff[2 * code + 1] - hdiff[2 * code])
  let code = code + 1
end
let steps = gm[1,63] - gm[0,62]
let mean_step = (gm[63] - gm[0]) / 63
let path_gm_min_step_pct = 100 * vecmin(steps) / abs(mean_step)
let path_gm_ratio = vecmax(gm) / vecmin(gm)
print path_gm_min_step_pct
print path_gm_ratio
.endc
