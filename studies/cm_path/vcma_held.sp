vcma_held  the assembled CM path with VCMA held by a source: the sampler's reset current
* ============================================================================
* vcma_held.sp  The path with VCMA held at the replica's value; i > 0 is sunk by the source
* ============================================================================

.include $ROOT/build/horim/detect_bench.sp

* 1 TOhm from every node to ground lets the operating point with EN low
* converge at ss_cold; on the 1 pF nodes that is a time constant of 1 s.
.option reltol=1e-4 rshunt=1e12

* level: input CM of the charge nodes and VREF. xcm and vffheld: X CM and
* VFF for the Gm chain, set from the run before the sweep of codes.
.param level   = 0.6
.param xcm     = 0.45
.param vffheld = 0.55
.param vcmaset = 0.339

* ----------------------------------------------------------------------------
* Supplies, enable and references
* ----------------------------------------------------------------------------

* The path on VDD; the clock buffers and the Gm chain on supplies of their own
vvdd  VDD   0 {vdd}
vvddc VDDC  0 {vdd}
vvddg VDDG  0 {vdd}
ven   EN    0 pwl(0 0 0.5n 0 0.55n {vdd})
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
vp1   P1S   0 pulse({vdd} 0 3.325n 50p 50p 7n 8n)
vp2   P2S   0 pulse(0 {vdd} 0.125n 50p 50p 1.15n 8n)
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
* The path, code 63
* ----------------------------------------------------------------------------

xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias
xdet  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBDET XP XN detect
xea   VDD 0 EN XP XN OUTP OUTN VCMA IBEA error_amp
xth   VDD 0 P2 OUTP OUTN HOLDP HOLDN track_hold
xcm   VDD 0 HOLDP HOLDN VFF 0 0 0 0 0 0 IBDAC IBOUT cm_adjust
cff   VFF   0 50f
vcmah VCMA  0 {vcmaset}

* ----------------------------------------------------------------------------
* Gm chain: error_amp with its inputs at xcm, track_hold in track, cm_adjust
* ----------------------------------------------------------------------------

* Its own bias and supply, so that it does not load the path. The code and
* the input difference are swept by dc after the transient run.
xbg   VDDG 0 VDDG GIBEA GIBDET GIBDAC GIBOUT bias
vgdet GIBDET 0 0.6
vgcm  GCM   0 {xcm}
vgd   GDIFF 0 0
egp   GINP  GCM GDIFF 0 0.5
egn   GINN  GCM GDIFF 0 -0.5
xeag  VDDG 0 VDDG GINP GINN GOUTP GOUTN GVCMA GIBEA error_amp
xthg  VDDG 0 VDDG GOUTP GOUTN GHP GHN track_hold
vgff  GVFF  0 {vffheld}

* bit b of code c is floor(c / 2^b) - 2 floor(c / 2^(b+1)), active low; half
* a code is added so that floor never sees a swept value just below an integer
vcode CODE  0 0
bswn0 SWN0  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 1) + 2 * floor((v(CODE) + 0.5) / 2))
bswn1 SWN1  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 2) + 2 * floor((v(CODE) + 0.5) / 4))
bswn2 SWN2  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 4) + 2 * floor((v(CODE) + 0.5) / 8))
bswn3 SWN3  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 8) + 2 * floor((v(CODE) + 0.5) / 16))
bswn4 SWN4  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 16) + 2 * floor((v(CODE) + 0.5) / 32))
bswn5 SWN5  0 v = v(VDDG) * (1 - floor((v(CODE) + 0.5) / 32) + 2 * floor((v(CODE) + 0.5) / 64))
xcmg  VDDG 0 GHP GHN GVFF SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 GIBDAC GIBOUT cm_adjust

* ----------------------------------------------------------------------------
* Run from enable, then the Gm of every code at the run's X CM
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 20p 250n 0 20p
let xc = (v(xp) + v(xn)) / 2
meas tran vcma_current_ua avg i(vcmah) from=186.35n to=250.35n
meas tran xcm_hold_v find xc at=242.35n
meas tran tail_v find v(xea.tail) at=242.35n
meas tran outp_v find v(outp) at=242.35n
meas tran sc_v find v(xdet.sc) at=242.35n
meas tran sr_v find v(xdet.sr) at=242.35n
meas tran vff_v find v(vff) at=242.35n
meas tran m2_vsd_v find v(xcm.s2) at=242.35n
let m2_vsd_v = m2_vsd_v - vff_v
print m2_vsd_v
let vcma_current_ua = 1e6 * vcma_current_ua
print vcma_current_ua
.endc
.end
