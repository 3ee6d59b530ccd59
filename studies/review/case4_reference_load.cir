* case 4 switched VREF input of the two reference sensors
* ============================================================================
* case4_reference_load.cir  VREF current and shift from reference sensors
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param rth=1m cdec=0
.param vrst=0.9 vb=0.85 cc=150f cload=120f isink=3u

* ----------------------------------------------------------------------------
* Supplies, clocks and the VREF source
* ----------------------------------------------------------------------------

Vdd   vdd  0 1.2
Vrst  vrst 0 {vrst}
Vb    vb   0 {vb}

* 8 ns frame: reset with P2, hold, reset, hold with P1
Vp2   p2   0 pulse(0 1.2 0.2n 50p 50p 1.55n 8n)
Vp2b  p2b  0 pulse(1.2 0 0.2n 50p 50p 1.55n 8n)
Vp1   p1   0 pulse(0 1.2 6.2n 50p 50p 1.55n 8n)
Vp1b  p1b  0 pulse(1.2 0 6.2n 50p 50p 1.55n 8n)

* Thevenin VREF, the decoupling capacitor is optional
Vref  vsrc 0 0.6
Rth   vsrc vref {rth}
Cdec  vref 0 {cdec}

* ----------------------------------------------------------------------------
* Two reference sensors with kit switches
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

.subckt refswitch a b on onb vdd
Xn    a    on   b    0    sg13_lv_nmos w=10u l=0.13u ng=4
Xp    a    onb  b    vdd  sg13_lv_pmos w=20u l=0.13u ng=8
.ends

Iref  vdd  nbias {isink}
Xref  nbias nbias 0  0    sg13_lv_nmos w=1u l=1u ng=1 m={isink/1u}

XsRP  rinp srp  vdd vb p1b p2 p2b nbias sensor
XsRN  rinn srn  vdd vb p1b p2 p2b nbias sensor

Xtr1  rinp vref p1 p1b vdd refswitch
Xtr2  rinp vrst p2 p2b vdd refswitch
Xtr3  rinn vref p1 p1b vdd refswitch
Xtr4  rinn vrst p2 p2b vdd refswitch

* ----------------------------------------------------------------------------
* Run: ideal VREF, then 30 k, 3 k and 350 Ohm, without and with 10 pF.
* Averages over the last four frames (32 ns to 64 ns).
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach dec 0 10p
  alterparam cdec=$dec
  foreach res 1m 30k 3k 350
    alterparam rth=$res
    reset
    tran 2p 64n 0 5p
    meas tran iavg avg i(vref) from=32n to=64n
    meas tran vavg avg v(vref) from=32n to=64n
    meas tran vp1 find v(vref) at=63.79n
    meas tran vmax max v(vref) from=56n to=64n
    meas tran vmin min v(vref) from=56n to=64n
    meas tran orp find v(srp) at=63.79n
    let iavg_ua = iavg * 1e6
    let q_fc = iavg * 8e-9 * 1e15
    let vavg_mv = (vavg - 0.6) * 1000
    let vp1_mv = (vp1 - 0.6) * 1000
    if $res eq 1m
      set orp0 = "$&orp"
    end
    let dout_mv = (orp - ($orp0)) * 1000
    echo "cdec = $dec rth = $res"
    echo "iref_pushed_ua = $&iavg_ua"
    echo "charge_per_frame_fc = $&q_fc"
    echo "vref_avg_shift_mv = $&vavg_mv"
    echo "vref_p1_end_shift_mv = $&vp1_mv"
    echo "vref_min = $&vmin"
    echo "vref_max = $&vmax"
    echo "out_rp_p1_end = $&orp"
    echo "out_rp_shift_mv = $&dout_mv"
  end
end
.endc

.end
