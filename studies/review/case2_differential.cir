* case 2 differential input into four sensors and the flying-capacitor sampler
* ============================================================================
* case2_differential.cir  false CM error from slow sensor pull-down
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param vinp=0.6 vinn=0.6 vref=0.6 isink=3u kitsampler=0
.param vrst=0.9 vb=0.85 vcma=0.5 cc=150f cload=120f cf=30f cin=50f

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------

Vdd   vdd  0 1.2
Vrst  vrst 0 {vrst}
Vref  vref 0 {vref}
Vb    vb   0 {vb}
Vcma  vcma 0 {vcma}

* 8 ns frame: reset with P2, hold, reset, hold with P1
Vp2   p2   0 pulse(0 1.2 0.2n 50p 50p 1.55n 8n)
Vp2b  p2b  0 pulse(1.2 0 0.2n 50p 50p 1.55n 8n)
Vp1   p1   0 pulse(0 1.2 6.2n 50p 50p 1.55n 8n)
Vp1b  p1b  0 pulse(1.2 0 6.2n 50p 50p 1.55n 8n)

* charge nodes of stage N, driven
Vinp  inp  0 pulse({vrst} {vinp} 2n 30p 30p 1.94n 4n)
Vinn  inn  0 pulse({vrst} {vinn} 2n 30p 30p 1.94n 4n)

* ----------------------------------------------------------------------------
* Sensor with kit switches
* ----------------------------------------------------------------------------

.subckt sensor in out vdd vb p1b p2 p2b nbias
Cc    in   g    {cc}
Xsf   d    g    out  0    sg13_lv_nmos w=20u l=0.5u ng=10
Xdrn  d    p1b  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=2
Xgrn  g    p2   vb   0    sg13_lv_nmos w=2u l=0.13u ng=1
Xgrp  g    p2b  vb   vdd  sg13_lv_pmos w=8u l=0.13u ng=2
Xpd   out  p2   0    0    sg13_lv_nmos w=2u l=0.13u ng=1
Xsink out  nbias 0   0    sg13_lv_nmos w=1u l=1u ng=1 m={isink/1u}
Cload out  0    {cload}
.ends

* Sampler switches are ideal unless kitsampler=1. A 1u/2u kit gate does not
* settle the flying capacitors at ss -40 C and would hide the sensor error.
.subckt sampleswitch a b on onb vdd
.if (kitsampler == 1)
Xn    a    on   b    0    sg13_lv_nmos w=1u l=0.13u ng=1
Xp    a    onb  b    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
.else
Sw    a    b    on   0    idealsw
.endif
.ends
.model idealsw sw vt=0.6 vh=0 ron=100 roff=1e12

* Reference input switches are large because with a 1u/2u gate the sensor's
* bootstrap lifts its input above VRST in P1.
.subckt refswitch a b on onb vdd
Xn    a    on   b    0    sg13_lv_nmos w=10u l=0.13u ng=4
Xp    a    onb  b    vdd  sg13_lv_pmos w=20u l=0.13u ng=8
.ends

Iref  vdd  nbias {isink}
Xref  nbias nbias 0  0    sg13_lv_nmos w=1u l=1u ng=1 m={isink/1u}

XsP   inp  sp   vdd vb p1b p2 p2b nbias sensor
XsN   inn  sn   vdd vb p1b p2 p2b nbias sensor
XsRP  rinp srp  vdd vb p1b p2 p2b nbias sensor
XsRN  rinn srn  vdd vb p1b p2 p2b nbias sensor

* reference sensor inputs, VREF in P1 and VRST in P2
Xtr1  rinp vref p1 p1b vdd refswitch
Xtr2  rinp vrst p2 p2b vdd refswitch
Xtr3  rinn vref p1 p1b vdd refswitch
Xtr4  rinn vrst p2 p2b vdd refswitch

* ----------------------------------------------------------------------------
* Flying-capacitor sampler and error amplifier input
* ----------------------------------------------------------------------------

CF1   f1a  f1b  {cf}
CF2   f2a  f2b  {cf}

Xt1   f1a  sp   p1 p1b vdd sampleswitch
Xt2   f1b  srp  p1 p1b vdd sampleswitch
Xt3   f2a  sn   p1 p1b vdd sampleswitch
Xt4   f2b  srn  p1 p1b vdd sampleswitch
Xt5   xp   vcma p1 p1b vdd sampleswitch
Xt6   xm   vcma p1 p1b vdd sampleswitch

Xt7   f1a  xp   p2 p2b vdd sampleswitch
Xt8   f1b  xm   p2 p2b vdd sampleswitch
Xt9   f2a  xp   p2 p2b vdd sampleswitch
Xt10  f2b  xm   p2 p2b vdd sampleswitch

Cxp   xp   vcma {cin}
Cxm   xm   vcma {cin}

* ----------------------------------------------------------------------------
* Run: per sink, common mode 0.6 V +-10 mV for the path gain, then the
* differential input 0.85 V / 0.35 V. Samples are taken at the end of P2 in
* the last four frames and at the end of P1 for the sensor outputs.
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach sink 3u 5u 10u 20u 40u
  alterparam isink=$sink
  foreach case 1 2 3 4
    if $case eq 1
      alterparam vinp=0.61
      alterparam vinn=0.61
    end
    if $case eq 2
      alterparam vinp=0.59
      alterparam vinn=0.59
    end
    if $case eq 3
      alterparam vinp=0.6
      alterparam vinn=0.6
    end
    if $case eq 4
      alterparam vinp=0.85
      alterparam vinn=0.35
    end
    reset
    tran 2p 50n 0 5p
    meas tran p1 find v(xp) at=25.79n
    meas tran m1 find v(xm) at=25.79n
    meas tran p2 find v(xp) at=33.79n
    meas tran m2 find v(xm) at=33.79n
    meas tran p3 find v(xp) at=41.79n
    meas tran m3 find v(xm) at=41.79n
    meas tran p4 find v(xp) at=49.79n
    meas tran m4 find v(xm) at=49.79n
    meas tran op find v(sp) at=47.79n
    meas tran on find v(sn) at=47.79n
    meas tran orp find v(srp) at=47.79n
    meas tran orn find v(srn) at=47.79n
    meas tran xcm find v(xp) at=49.79n
    meas tran idd avg i(vdd) from=34n to=50n
    let d1 = (p1 - m1) * 1000
    let d2 = (p2 - m2) * 1000
    let d3 = (p3 - m3) * 1000
    let d4 = (p4 - m4) * 1000
    let vd = (d1 + d2 + d3 + d4) / 4
    let idd_ua = -idd * 1e6
    if $case eq 1
      set vd_hi = "$&vd"
    end
    if $case eq 2
      set vd_lo = "$&vd"
    end
    if $case eq 3
      set vd_cm = "$&vd"
    end
    echo "sink = $sink case = $case"
    echo "vd_mv = $&vd"
    echo "samples = $&d1 $&d2 $&d3 $&d4"
    echo "out_p = $&op"
    echo "out_n = $&on"
    echo "out_rp = $&orp"
    echo "out_rn = $&orn"
    echo "xp_end_p2 = $&xcm"
    echo "idd_ua = $&idd_ua"
  end
  let gain = (($vd_hi) - ($vd_lo)) / 20
  let false_cm_mv = (vd - ($vd_cm)) / gain
  echo "sink = $sink"
  echo "path_gain = $&gain"
  echo "false_cm_mv = $&false_cm_mv"
end
.endc

.end
