* case 1 sensor kick-back into a floating charge node
* ============================================================================
* case1_kickback.cir  sensor kick-back into a floating 1 pF node
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param level=0.85
.param vrst=0.9 vb=0.85 cc=150f cload=120f isink=3u cnode=1p

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------

Vdd   vdd  0 1.2
Vrst  vrst 0 {vrst}
Vb    vb   0 {vb}

* 8 ns frame: reset with P2, hold, reset, hold with P1
Vp2   p2   0 pulse(0 1.2 0.2n 50p 50p 1.55n 8n)
Vp2b  p2b  0 pulse(1.2 0 0.2n 50p 50p 1.55n 8n)
Vp1   p1   0 pulse(0 1.2 6.2n 50p 50p 1.55n 8n)
Vp1b  p1b  0 pulse(1.2 0 6.2n 50p 50p 1.55n 8n)

* ----------------------------------------------------------------------------
* Charge node of stage N
* ----------------------------------------------------------------------------

* The node is driven to VRST in the reset window and to its level for the
* first 150 ps of the hold window, then floats. The switch is ideal so that
* only the sensor moves the node while it floats.
Vdrv  drv  0 pulse({vrst} {level} 2n 30p 30p 1.94n 4n)
Vnsw  nsw  0 pulse(1 0 2.15n 10p 10p 1.84n 4n)
Snode inp drv nsw 0 adcsw
.model adcsw sw vt=0.5 vh=0 ron=10 roff=1e14
Cnode inp 0 {cnode}

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

Cc    inp  g    {cc}
Xsf   d    g    out  0    sg13_lv_nmos w=20u l=0.5u ng=10
Xdrn  d    p1b  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=2

* gate reset to VB and output pull-down in P2
Xgrn  g    p2   vb   0    sg13_lv_nmos w=2u l=0.13u ng=1
Xgrp  g    p2b  vb   vdd  sg13_lv_pmos w=8u l=0.13u ng=2
Xpd   out  p2   0    0    sg13_lv_nmos w=2u l=0.13u ng=1

* sink mirror, 1 uA units
Iref  vdd  nbias {isink}
Xref  nbias nbias 0  0    sg13_lv_nmos w=1u l=1u ng=1 m={isink/1u}
Xsink out  nbias 0   0    sg13_lv_nmos w=1u l=1u ng=1 m={isink/1u}
Cload out  0    {cload}

* ----------------------------------------------------------------------------
* Run, measured in the fifth frame (32 ns to 40 ns)
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach lev 0.35 0.6 0.85
  alterparam level=$lev
  reset
  tran 2p 40n 0 5p
  meas tran a0 find v(inp) at=34.2n
  meas tran a1 find v(inp) at=35.95n
  meas tran b0 find v(inp) at=38.2n
  meas tran b1 find v(inp) at=39.95n
  meas tran bp find v(inp) at=39.8n
  meas tran bmax max v(inp) from=38.2n to=39.95n
  meas tran out1 find v(out) at=39.8n
  meas tran g0 find v(g) at=38.2n
  meas tran g1 find v(g) at=39.8n
  meas tran outmin min v(out) from=32n to=40n
  let nop_mv = (a1 - a0) * 1000
  let p1_mv = (b1 - b0) * 1000
  let p1end_mv = (bp - b0) * 1000
  let peak_mv = (bmax - b0) * 1000
  let p1_fc = (b1 - b0) * 1150
  let nop_fc = (a1 - a0) * 1150
  echo "level = $lev"
  echo "hold_nop_mv = $&nop_mv"
  echo "hold_nop_fc = $&nop_fc"
  echo "hold_p1_mv = $&p1_mv"
  echo "hold_p1_fc = $&p1_fc"
  echo "p1_end_mv = $&p1end_mv"
  echo "p1_peak_mv = $&peak_mv"
  echo "out_p1_end = $&out1"
  echo "gate_hold_start = $&g0"
  echo "gate_p1_end = $&g1"
  echo "out_min_frame = $&outmin"
end
.endc

.end
