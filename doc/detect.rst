===================================================
detect: charge sensors and flying-capacitor sampler
===================================================

1. Design
=========

``detect`` is the front end of ``cm_control``. It senses the common mode of
the two floating charge nodes of stage N without taking charge from them,
compares it with VREF and leaves the difference on the error amplifier
inputs X+ and X-. The seed paper ("A 12-bit 250-MS/s Charge-Domain
Pipelined Analog-to-Digital Converter with Feed-Forward Common-Mode Charge
Control", Section 3.2) uses four charge sensors. Revision 3 of the cell
uses two, as the plan sets out (Sections 4.1 and 4.2).

The two sensors are NMOS source followers, XMF_C and XMF_R, with the drain
on VDD and the bulk on VSS. They run all the time, each on a sink XMSK_*
that mirrors the bias diode XMB0. The gate GC of sensor C is coupled to INP
and to INN through one half cap of Cc/2 each (XCC_CP, XCC_CN). GC thus moves
with the mean of the two nodes, and no nonlinear device sees their
difference. The gate GR of sensor R is coupled in the same way to two
reference plates (XCC_RP, XCC_RN). Each reference plate is reset to VRST in
PR and joined to VREF for the rest of the period, which gives it the step of
a node that falls from VRST to VREF. The difference of the two outputs, S_C
- S_R, is the detected CM error.

All four half caps reach their sources through identical plate networks
(P, N, RP and RN). A reset PMOS XMPA_* holds the plate at VRST while PR is
high, and a transmission gate XMPN_* and XMPP_* joins it to its source
(INP, INN, VREF and VREF) outside PR. When the clamps open, signal and
reference plates are driven through the same devices. Each plate TG
has a complementary dummy TG XMQN_* and XMQP_* of the same size, with
source and drain both on the source node and its gates driven by the
opposite phases. In the first hand netlist, which had no dummies, the
turn-on charge of the TG after PR landed on the floating node and pulled it
down by a constant 6.5 mV to 8 mV, about 7 fC, at all levels (run 1 of
Section 9). The dummies take that charge back.

PR drives a chain of five inverters (PRA, PRD, PRV, PRF and PRB). The
clamps open one gate delay after PR falls, PRV turns the reset PMOS off at
the third gate, PRF turns the PMOS of the TG on at the fourth and PRB its
NMOS at the fifth. The plates are thus held at VRST while the gates are
released, and float for one gate delay only before the TG conducts. With
the reset PMOS opened together with the clamps, the plates floated for
three to four gate delays and the release charge of the clamps lifted gates
and plates by up to 90 mV, to a gate level of 1.28 V (run 2). With the
present order the gates reached 1.22 V to 1.23 V in the probe.

Each sensor gate has a PMOS clamp XMCP_* to VDD and a dummy XMCD_* of half
its width, with source and drain on the gate and driven by the complement,
which takes back the charge of the clamp when it opens. The clamp of C is
on from the start of PT to the end of PR. While charge leaves the nodes, C
is then a fixed capacitance from the nodes to VDD. Because PT and PR abut,
the clamp of C is driven from a NOR latch (XMLA*, XMLB*), which PT sets and
PR clears. CLBS = NOR(PR, Q) drives the clamp, and its inverted copy CLS
drives the dummy. The clamp is then held from PT until PR has taken
over, whatever the skew between the fall of PT and the rise of PR. The
clamp of R is driven by CLBR = NOR(PR, VSS), through gates of the same
sizes, and is on during PR. Both clamps open one NOR delay after PR
falls, from the same state.

The sampler has one crossed pair of flying caps, CF1 from A1 to B1 and CF2
from B2 to A2. P1 is high from 2.4 ns to 3.35 ns of every other period. In
P1 the sample TGs XMT1 to XMT4 (gates P1 and P1B) connect A1 and A2 to the
output of C and B1 and B2 to that of R, and XMXP and XMXN reset X+ and X-
to VCMA. After P1 falls and a delay of four inverters (P1D), SH =
NOR(P1, P1D) closes the share switches XMS1 to XMS4, which put A1 and A2 on
X+ and B1 and B2 on X-. X+ thus takes the top plate of CF1 and the bottom
plate of CF2, and X- the other two. The difference X+ - X- is then
kf (S_C - S_R) until the next P1. P1 ends 0.2 ns ahead of PT, which leaves
the sample TGs time to turn off before the nodes fall (Section 5 gives the
margin).

In all four benches X+ and X- are loaded by the netlist of ``error_amp``, VCMA
comes from the replica of ``error_amp``, and IBIAS is the current IBDET of
``bias``. The sinks therefore scale with the bias over the corners. The
cell has no enable.

2. Ports
========

The ports are listed in the following table, in the order of the
subcircuit.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 10 26 52

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V, 0 V
     - supply and ground (substrate), VDD also the level of the clamps
   * - INP, INN
     - input
     - VRST in PR, 0.35 V to 0.85 V in the hold window, 0.25 V after PT
     - floating charge nodes of stage N; for their common mode each is
       loaded by the linear capacitance C_L of 65.7 fF at tt, while a
       differential signal sees on each node the whole half cap Cc/2
       (80.9 fF at tt) plus the plate and TG junctions
   * - VREF
     - input
     - 0.35 V to 0.85 V
     - CM target and source of the reference plates (current below)
   * - VRST
     - input
     - 0.9 V
     - reset level of the four plates
   * - VCMA
     - input
     - 0.25 V to 0.50 V over the corners (HORIM)
     - reset level of X+ and X- in P1, from the VCMA buffer of
       ``error_amp``, which sinks the reset charge
   * - PR, PT
     - input
     - 1.2 V logic, 250 MHz
     - reset phase (0.1 ns to 1.4 ns) and charge-out phase (3.55 ns to
       4.1 ns) of the ADC
   * - P1
     - input
     - 1.2 V logic, 125 MHz
     - sampling pulse, 2.4 ns to 3.35 ns of every other period
   * - IBIAS
     - bias
     - current into the diode XMB0
     - IBDET of ``bias``, 1.35 uA to 3.26 uA (table below)
   * - XP, XN
     - output
     - X CM of Section 5
     - X+ and X-, the inputs of ``error_amp``

For the common mode of the two nodes, where the gate of sensor C moves with
them, the sensors load each node as a linear capacitance C_L; a differential
signal leaves the gate of C in place, so each node then sees the whole half
cap Cc/2 (80.9 fF at tt) plus the junctions of its plate and TG. A floating
node of 1 pF is then lifted by C_L / (1 pF + C_L) of its fall from VRST.
HORIM counts in C_L the share Cc/2 (1 - kc_eff) of the half cap, the
junctions of the plate, the junctions of the TG and its dummy and the
channel of the TG, all at 0.6 V. It gives 65.7 fF at tt and 63.3 fF to 68.5
fF over the corners (build/horim/detect_report.txt). The benches take the tt
figure from build/horim/detect_bench.sp and charge each node as 1 pF + C_L.
In detect_sweep (signoff sim run of 2026-12-21 13:28, on the netlists before
the VCMA buffer of ``error_amp``) the lift of INP over the bare node at the
end of P1, divided by VRST minus the level, gives 64.9 fF to 65.4 fF at 0.35
V to 0.6 V at tt, within 1 % of HORIM. The same ratio at 0.85 V is 51 fF,
because it divides a lift of 2.6 mV by 50 mV and so carries the constant
part of the lift. The largest distance of a lift from a straight line
through the five levels is 0.14 mV to 0.25 mV, depending on the corner.

The reference plates move between VRST and VREF once a period, and VREF
supplies their charge, a current that grows as the level falls. The bias
current and the VREF current are given in the following table. The figures
of HORIM are from
build/horim/detect_report.txt, the IBIAS of the bench from the supply split
of Section 7 and the VREF current of the bench from cm_diff (signoff sim
run of 13:28, before the VCMA buffer), which measures at 0.6 V only.

.. list-table:: Bias and reference currents (uA)
   :header-rows: 1

   * - Current
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - IBIAS, HORIM
     - 2.06
     - 1.35
     - 2.35
     - 1.55
     - 3.26
   * - IBIAS, bench
     - 2.14
     - 1.40
     - 2.42
     - 1.65
     - 3.41
   * - VREF at 0.6 V, HORIM
     - 9.85
     - 9.78
     - 10.27
     - 9.49
     - 9.97
   * - VREF at 0.35 V, HORIM
     - 17.99
     - 17.86
     - 18.76
     - 17.34
     - 18.22
   * - VREF at 0.6 V, cm_diff
     - 11.6
     - 7.9
     - 12.1
     - 11.8
     - 15.1

In the bench the VREF current lies 19 % below the model at ss_cold and
18 % to 51 % above it at the other corners. Both stay under the 30 uA limit of
the row.

3. Sizes
========

``horim size`` sizes the cell from design/detect.toml, the limits of
signoff/cm_control.limits.toml and the gm/ID tables, and writes
build/horim/detect_report.txt. ``horim netlist`` writes netlist/detect.spice
from the same sizes. The sized devices are given in the following table.

.. list-table:: Sized devices
   :header-rows: 1
   :widths: 22 28 50

   * - Device
     - Instances
     - Size
   * - Follower
     - XMF_C, XMF_R
     - sg13_lv_nmos 20 um / 2 um in 10 fingers (W L of 40 um2)
   * - Half cap
     - XCC_CP, XCC_CN, XCC_RP, XCC_RN
     - cap_cmim 7.29 um x 7.29 um, 80.9 fF at typ (Cc of 161.8 fF a sensor)
   * - Clamp
     - XMCP_C, XMCP_R
     - sg13_lv_pmos 12 um / 0.13 um in 3 fingers, to VDD
   * - Clamp dummy
     - XMCD_C, XMCD_R
     - sg13_lv_pmos 6 um / 0.13 um in 3 fingers, source and drain on the gate
   * - Sink
     - XMSK_C, XMSK_R
     - 8 units of sg13_lv_nmos 1 um / 2 um
   * - Bias diode
     - XMB0
     - 2 units of sg13_lv_nmos 1 um / 2 um
   * - Plate reset
     - XMPA_P, XMPA_N, XMPA_RP, XMPA_RN
     - sg13_lv_pmos 4 um / 0.13 um in 2 fingers
   * - Plate TG
     - XMPN_*, XMPP_*
     - NMOS 4 um / 0.13 um in 2 fingers, PMOS 8 um / 0.13 um in 4 fingers
   * - Plate dummy TG
     - XMQN_*, XMQP_*
     - the same as the plate TG
   * - Sample TG
     - XMT1N to XMT4N, XMT1P to XMT4P
     - NMOS 2 um / 0.13 um in 1 finger, PMOS 4 um / 0.13 um in 2 fingers
   * - X reset and share switches
     - XMXP, XMXN, XMS1 to XMS4
     - sg13_lv_nmos 1 um / 0.13 um
   * - Flying cap
     - XCF1, XCF2
     - cap_cmim 5.1 um x 5.1 um, 39.8 fF at typ

The clock gates have fixed sizes in design/detect.toml. They are given in
the following table, all at L = 0.13 um.

.. list-table:: Clock gates
   :header-rows: 1
   :widths: 34 36 15 15

   * - Gate
     - Instances
     - NMOS
     - PMOS
   * - PR input (PR to PRA)
     - XMIPRA*
     - 0.5 um
     - 1 um
   * - PR chain (PRA to PRD)
     - XMIPRD*
     - 1 um
     - 2 um
   * - Plate drivers (PRV, PRF, PRB)
     - XMIPRV*, XMIPRF*, XMIPRB*
     - 1 um
     - 2 um, 2 fingers
   * - Latch NORs (Q, QB)
     - XMLA*, XMLB*
     - 0.5 um
     - 1 um
   * - Clamp NORs (CLBS, CLBR)
     - XMNS*, XMNR*
     - 1 um
     - 4 um, 2 fingers
   * - Clamp inverters (CLS, CLR)
     - XMIS*, XMIR*
     - 0.5 um
     - 1 um
   * - P1 inverter (P1B)
     - XMIP1*
     - 2 um
     - 4 um, 2 fingers
   * - Delay (P1X, P1Y, P1D)
     - XMID1* to XMID3*
     - 0.5 um
     - 1 um
   * - Share NOR (SH)
     - XMSH*
     - 0.5 um
     - 2 um

4. Sizing and trade
===================

HORIM sizes the parts of the cell as follows.

- The followers get the area that their offset share asks,
  W L = 2 (A_VT / (sigma kc))^2, with A_VT of 3.9 mV um and a share of
  1.4 mV for the pair, input-referred. At kc = 0.65 this is 36.7 um2,
  which 2 um fingers at L = 2 um round up to 40 um2.
- Cc follows from kc, since kc_eff = Cc / (Cc + gate load) at tt. With the
  gate load of 87.1 fF, kc = 0.65 gives 161.8 fF, split into two square
  half caps.
- The clamps settle in eight time constants within PT (0.55 ns) at all
  corners, in 4 um fingers, and the dummies are half their width.
- The plate TGs carry the fall of the node in PT while the gate of C is
  clamped. They settle in 14 time constants at the charge-out level within
  PT at the ss corners, in 2 um fingers with the PMOS twice the NMOS. The
  reset PMOS brings the plate back to VRST in eight time constants within
  PR (1.3 ns).
- kc, the flying caps, the sample TGs and the sinks come from a trade over
  kc of 0.50 to 0.70 in steps of 0.05, CF sides of 3.5 um, 4.2 um and
  5.1 um, one to three sample TG units and 8 to 16 sink units in steps of
  two. Each of the 225 candidates is evaluated at the five corners with the
  IBIAS of that corner.

The sizing fails, naming the corner and the device, when the output at
0.35 V input lies less than 0.15 V above VSS, a follower or a sink comes
within 50 mV of saturation, a clamp or plate network does not settle in its
phase, or the latch keeps less than 0.2 ns of margin. It also fails when no
candidate keeps within 130 uA at the worst corner and within 30 uA into VREF
at the lowest input. Among the candidates within both lines HORIM takes the
one with the fewest missed targets, and among those the least predicted
offset of the block, the sigma that includes the share of ``error_amp``.
51 of the 225 candidates keep within 130 uA, all with their worst current
at ff_hot. Each of them misses three targets, so the offset decides.

The chosen candidate and its neighbours in kc, CF, sample TG units and sink
units are given in the following table, with the columns of the report.
The carry and settle columns give the worst corner and the current column
names its corner, while the other figures are at tt. The columns sig_f to
sig_r are the offset shares of the followers, the sinks, the switches,
``error_amp`` and the rest, and Sigma is their sum in quadrature.

.. list-table:: Candidates near the chosen one
   :header-rows: 1

   * - kc
     - CF side (um)
     - TG units
     - Sink units
     - Follower
     - Cc (fF)
     - G
     - tau (ns)
     - Carry (%)
     - Settle (ns)
     - Sink (uA)
     - C_L (fF)
     - sig_f (mV)
     - sig_sk (mV)
     - sig_sw (mV)
     - sig_ea (mV)
     - sig_r (mV)
     - Sigma (mV)
     - Worst (uA)
     - Misses
   * - 0.60
     - 5.1
     - 1
     - 8
     - 22 um / 2 um, 11 fingers
     - 136.8
     - 0.209
     - 1.241
     - 41.585
     - 3.56
     - 8.22
     - 64.7
     - 1.39
     - 1.85
     - 0.19
     - 3.40
     - 0.40
     - 4.13
     - 120.3 ff_hot
     - 3
   * - 0.65
     - 4.2
     - 1
     - 8
     - 20 um / 2 um, 10 fingers
     - 161.8
     - 0.177
     - 0.864
     - 41.836
     - 3.59
     - 8.22
     - 65.7
     - 1.34
     - 1.75
     - 0.26
     - 4.02
     - 0.40
     - 4.61
     - 120.4 ff_hot
     - 3
   * - 0.65 (chosen)
     - 5.1
     - 1
     - 8
     - 20 um / 2 um, 10 fingers
     - 161.8
     - 0.226
     - 1.268
     - 41.717
     - 3.59
     - 8.22
     - 65.7
     - 1.34
     - 1.75
     - 0.18
     - 3.14
     - 0.40
     - 3.86
     - 120.4 ff_hot
     - 3
   * - 0.65
     - 5.1
     - 2
     - 8
     - 20 um / 2 um, 10 fingers
     - 161.8
     - 0.224
     - 1.137
     - 36.845
     - 3.95
     - 8.22
     - 65.7
     - 1.34
     - 1.75
     - 0.23
     - 3.17
     - 0.40
     - 3.89
     - 124.0 ff_hot
     - 3
   * - 0.65
     - 5.1
     - 1
     - 10
     - 20 um / 2 um, 10 fingers
     - 161.8
     - 0.222
     - 1.122
     - 40.990
     - 3.17
     - 10.28
     - 66.5
     - 1.36
     - 1.71
     - 0.18
     - 3.19
     - 0.40
     - 3.89
     - 127.2 ff_hot
     - 3
   * - 0.70
     - 5.1
     - 1
     - 8
     - 16 um / 2 um, 8 fingers
     - 182.2
     - 0.244
     - 1.337
     - 42.088
     - 3.41
     - 8.22
     - 82.7
     - 1.39
     - 1.75
     - 0.16
     - 2.91
     - 0.40
     - 3.70
     - 136.8 ff_hot
     - 3

A kc of 0.70 would lower the sigma to 3.70 mV but draws 136.8 uA at
ff_hot. Two more sink units shorten the settling from 3.59 ns to 3.17 ns
for 6.8 uA more at ff_hot. Within 130 uA the shortest settling of the
trade is 3.14 ns and the least carry 23.1 %. Over all 225 candidates,
within the line or not, they are 2.35 ns and 15.5 %.

The chosen candidate misses the following targets of the report, each
named at its worst corner.

- The outputs settle to 0.2 mV in 3.59 ns after the late package at
  ss_cold, against the 0.8 ns from the late package (1.6 ns) to P1
  (2.4 ns). The target is missed at all five corners (Section 5). The sinks
  are ratios of IBDET, which is 2.4 times as large at ff_hot as at
  ss_cold. A sink unit added for ss_cold therefore costs 2.4 times its
  current at ff_hot, where the 130 uA line binds. The followers are sized
  for their offset share, which raises the loads that the sinks, clamps
  and plates must drive and with them the current of the cell. This is
  finding W2 of the design review of the plan (Design review of the plan,
  Section 6).
- The flying caps keep 41.7 % of the last sample after P1 at ss_cold,
  against 2 %, and 24 % to 42 % over the corners. The loop of the flying
  caps is 2 CF (R_TG + 2/gm), with the 1/gm of the followers at the sink
  currents that the line allows. CF is large because the input capacitance
  of ``error_amp`` (116.6 fF at tt) sets kf, and with it the path gain and
  the share of the amplifier in the offset, which is the largest share
  (3.14 mV). This is finding W1 of the same review.
- The followers' offset share is 1.46 mV sigma at ff_hot, against 1.4 mV.
  The area is set at kc = 0.65, and at ff_hot kc_eff falls to 0.596,
  because Cc is 10 % smaller at the bcs MIM corner and the gate load grows
  to 98.8 fF. Larger followers would raise the gate load with their area
  (W2).

These misses are listed in the report and on signoff/pending
(``horim:detect:settle``, ``horim:detect:carry``,
``horim:detect:follower_sigma``) rather than failing the sizing. With sinks
scaled from the bias, the supply line and the settling targets conflict
(W2), and no candidate meets both. This departs from a hard failure of the
sizing on these targets.

5. Headroom
===========

HORIM solves the end of P1 for inputs of 0.35 V to 0.85 V at each corner,
with Vg = VDD - kc_eff (VRST - Vin) and the VGS of the follower at its sink
current and VSB. The outputs slew on the sink from the release level to the
level of the lowest input and then settle on 1/gm. The windows, margins and
timing are given in the following table (build/horim/detect_report.txt) with
the limits that the sizing applies. The last three rows come from
detect_sweep in the signoff sim run of 13:28 (before the VCMA buffer), over
all levels and arrivals; cm_path prints the X CM of the running path
(doc/error_amp.rst, Section 6).

.. list-table:: Headroom and timing per corner
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Sink current (uA)
     -
     - 8.22
     - 5.42
     - 9.42
     - 6.22
     - 13.03
   * - Output at release (V)
     -
     - 0.837
     - 0.782
     - 0.840
     - 0.854
     - 0.895
   * - Gate at 0.35 V input (V)
     -
     - 0.842
     - 0.819
     - 0.836
     - 0.851
     - 0.872
   * - Gate at 0.85 V input (V)
     -
     - 1.167
     - 1.165
     - 1.167
     - 1.168
     - 1.170
   * - Output at 0.35 V input (V)
     - 0.15 or more
     - 0.521
     - 0.443
     - 0.522
     - 0.543
     - 0.608
   * - Output at 0.85 V input (V)
     -
     - 0.808
     - 0.751
     - 0.811
     - 0.826
     - 0.869
   * - Follower above saturation, least (mV)
     - 50 or more
     - 266
     - 354
     - 222
     - 277
     - 155
   * - Sink above saturation, least (mV)
     - 50 or more
     - 374
     - 333
     - 325
     - 430
     - 397
   * - Output load (fF)
     -
     - 43.0
     - 39.2
     - 45.9
     - 39.9
     - 49.3
   * - Slew before P1 (ns)
     -
     - 1.384
     - 2.188
     - 1.197
     - 1.760
     - 0.792
   * - Slew and settle to 0.2 mV (ns)
     - 0.80 (target)
     - 2.892
     - 3.586
     - 3.291
     - 3.027
     - 2.556
   * - Clamp, 8 tau (ns)
     - 0.55 (PT)
     - 0.344
     - 0.378
     - 0.472
     - 0.235
     - 0.292
   * - Plate TGs in PT, 14 tau (ns)
     - 0.55 (PT)
     - 0.361
     - 0.459
     - 0.503
     - 0.280
     - 0.328
   * - Plate reset in PR, 8 tau (ns)
     - 1.3 (PR)
     - 0.637
     - 0.879
     - 0.886
     - 0.430
     - 0.448
   * - Latch set (ns)
     -
     - 0.060
     - 0.060
     - 0.078
     - 0.052
     - 0.069
   * - Latch margin (ns)
     - 0.2 or more
     - 0.490
     - 0.490
     - 0.472
     - 0.498
     - 0.481
   * - Sample TG, worst (kOhm)
     -
     - 3.28
     - 20.23
     - 3.75
     - 2.30
     - 1.25
   * - P1 loop tau (ns)
     -
     - 1.268
     - 2.969
     - 1.675
     - 1.042
     - 0.948
   * - Carry after P1 (%)
     - 2 (target)
     - 29.04
     - 41.72
     - 32.84
     - 26.25
     - 23.97
   * - Sharing tau (ns)
     -
     - 0.176
     - 0.153
     - 0.334
     - 0.128
     - 0.271
   * - VCMA (V)
     -
     - 0.343
     - 0.254
     - 0.422
     - 0.316
     - 0.493
   * - X CM after sharing, 0.35 V input (V)
     -
     - 0.394
     - 0.311
     - 0.453
     - 0.377
     - 0.526
   * - X CM after sharing, 0.85 V input (V)
     -
     - 0.477
     - 0.403
     - 0.543
     - 0.454
     - 0.599
   * - X CM in detect_sweep, lowest (V)
     -
     - 0.464
     - 0.371
     - 0.517
     - 0.464
     - 0.631
   * - X CM in detect_sweep, highest (V)
     -
     - 0.564
     - 0.467
     - 0.611
     - 0.563
     - 0.691
   * - Sample TGs off to PT, detect_sweep (ps)
     -
     - 165
     - 162
     - 159
     - 170
     - 169

The narrowest device margin is 155 mV, for the follower at ff_hot. The latch
sets Q within 78 ps and keeps at least 0.47 ns of margin. The clamps and
the plate networks settle within their phases at all five corners, the plate
TGs with 47 ps to spare at ss_hot.

After the sharing the CM of X sits 53 mV (0.35 V input) to 136 mV (0.85 V
input) above VCMA at tt by HORIM, because the plates of the flying caps
bring the level of the sensor outputs onto X. HORIM puts those plates at the
sensor level. In the bench the X CM lies 64 mV to 108 mV above the figure of
HORIM at the same corner and end of the range, and run 5 of Section 9 found
the turn-off charge of the sample TGs lifting those plates. The stack of
``error_amp`` at the X CM of HORIM is given in the following table, as the
least margin above saturation and the device that sets it.

.. list-table:: error_amp at the X CM after the sharing (mV)
   :header-rows: 1

   * - Corner
     - 0.35 V input
     - 0.85 V input
   * - tt
     - 118 (pair)
     - 140 (tail)
   * - ss_cold
     - 111 (buffer mirror)
     - 111 (buffer mirror)
   * - ss_hot
     - 74 (buffer tail)
     - 29 (tail)
   * - ff_cold
     - 133 (pair)
     - 165 (buffer mirror)
   * - ff_hot
     - 56 (buffer tail)
     - 34 (tail)

The tail keeps 29 mV at ss_hot (X at 0.543 V) and 34 mV at ff_hot (X at
0.599 V), against 50 mV. Both are on signoff/pending (``horim:detect:x_cm``).
The tail sets the margin at the high end of the range, where the bench
puts X higher still. cm_path simulates the stack in the running path,
where X sits 0.62 V to 0.68 V at ss_hot and ff_hot at 0.85 V and the gain
holds (doc/error_amp.rst, Section 6).

6. Gain
=======

The path gain from the inputs to X+ - X- is G = kc_eff A_S kf. The hand
calculation at tt uses the capacitances of the report, with the MIM density
of 1.5 fF/um2 and the sidewall of 40 aF/um of design/detect.toml.

- Each half cap is 7.29^2 x 1.5 fF + 4 x 7.29 x 0.040 fF = 80.9 fF, and
  Cc = 161.8 fF.
- The gate load is 87.1 fF. It is made of the overlap Cgd, Cgb, the part
  Cgs (1 - A_S) that the follower does not bootstrap, half the gate
  capacitance of the clamp in its off state, that of the dummy in its on
  state, and their junctions.
- kc_eff = 161.8 / (161.8 + 87.1) = 0.650. It sets the gate window of
  Section 5, Vg(0.35 V) = 1.2 V - 0.650 x 0.55 V = 0.842 V.
- A_S = 0.870 at tt.
- Each flying cap is 5.1^2 x 1.5 fF + 4 x 5.1 x 0.040 fF = 39.8 fF.
- kf = 2 CF / (2 CF + C_in,EA + half the X nodes' parasitics)
  = 79.7 / (79.7 + 116.6 + 2.8) = 0.400. C_in,EA is the input capacitance
  of ``error_amp`` at tt (116.6 fF, from the report of HORIM for
  ``error_amp`` in build/horim/size_report.txt). The report prints no
  figure for the X nodes' parasitics, and 2.8 fF is the remainder that its
  kf of 0.4002 implies.
- G = 0.650 x 0.870 x 0.400 = 0.226 V/V. The sign is positive. An input CM
  above VREF leaves the gate of C above that of R, so S_C - S_R and X+ - X-
  are positive.

A probe of 13:47 (tt, 0.35 V) moved the gate of R from 1.2002 V to
0.8375 V for the plate step of 0.55 V, a kc_eff of 0.659 against 0.650 in
the model. The gate ends about 5 mV below the window of Section 5.

The predicted G is the gain of one settled sample. The benches read X+ - X- two
P1 after each step of e, because the flying caps keep part of the last
sample (Section 5). Taking the carry c as the part of the last sample that
is left in each new one, a step from e = 0 reads (1 - c^2) G two P1 later,
0.207 at tt with c = 29 %. That is the reading of detect_offset. The gain
G0 of detect_sweep and cm_diff is taken between the +20 mV and -20 mV
samples, and the -20 mV step starts from a +20 mV sample that has not
settled. The same carry then gives (1 - c^2)(1 - c^2/2) G, 0.199 at tt.
G0 in the bench is 0.190 at tt (signoff sim run of 13:28, before the VCMA
buffer), 8 % below the first
figure and 4 % below the second, with the same sign. The figures per corner
are given in the following table.

.. list-table:: Path gain per corner
   :header-rows: 1

   * - Corner
     - G, HORIM
     - Carry c (%)
     - (1 - c^2) G
     - (1 - c^2)(1 - c^2/2) G
     - G0, detect_sweep
     - G0 against the last
   * - tt
     - 0.226
     - 29.0
     - 0.207
     - 0.199
     - 0.190
     - -4.1 %
   * - ss_cold
     - 0.262
     - 41.7
     - 0.216
     - 0.198
     - 0.157
     - -20.6 %
   * - ss_hot
     - 0.245
     - 32.8
     - 0.219
     - 0.207
     - 0.185
     - -10.5 %
   * - ff_cold
     - 0.204
     - 26.3
     - 0.190
     - 0.183
     - 0.188
     - +2.8 %
   * - ff_hot
     - 0.189
     - 24.0
     - 0.178
     - 0.173
     - 0.176
     - +1.7 %

At ss_cold the gain at 0.6 V is the lowest of the five levels (Section 8).
The benches do not separate A_S, kf and the carry, and the difference at
the ss corners is not assigned to one of them.

7. Supply current
=================

HORIM sums the lines of the budget at each corner. The clock lines are C V f
of each internal clock node, with the gates it drives at their levels, the
drain junctions of its driver and the Miller overlaps. PR, PT and P1 come
from outside and are left out. The TG channels are traded with those of the
dummies, and each follower recharges its output load from the nominal level
to the release level once a period.

A second simulation splits the current by group of devices.
``sh studies/detect/rev3/supply_split.sh CORNER NETLIST PARAMS TAG`` moves
the VDD connections of each group onto a 0 V source
(studies/detect/rev3/split.py) and averages the currents over two P1
periods at 0.6 V and e = 0, in the circuit of detect_sweep. The groups are
the followers, the clamps and dummies together with the latch and the clamp
drivers, the PR chain, which drives the plate devices, and the P1 chain.
The model and the split are given in the following table as HORIM / bench
(model error), from runs of 2026-12-21 on the committed netlist. The bench
total is the VDD current of the split plus the current fed into IBIAS.

.. list-table:: Supply current by group (uA), HORIM / bench
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Sinks and follower outputs
     - 20.2 / 21.0 (-4 %)
     - 14.5 / 14.0 (+3 %)
     - 22.8 / 22.7 (+1 %)
     - 15.8 / 17.4 (-9 %)
     - 29.9 / 32.1 (-7 %)
   * - Clamps, dummies, latch and drivers
     - 27.0 / 28.9 (-7 %)
     - 26.5 / 27.9 (-5 %)
     - 26.1 / 28.5 (-8 %)
     - 27.9 / 30.2 (-8 %)
     - 27.4 / 30.9 (-11 %)
   * - Plate networks and the PR chain
     - 50.5 / 45.6 (+11 %)
     - 49.7 / 43.7 (+14 %)
     - 48.8 / 43.5 (+12 %)
     - 52.4 / 47.9 (+9 %)
     - 51.2 / 48.0 (+7 %)
   * - Sampler gates and the P1 chain
     - 8.4 / 7.8 (+8 %)
     - 8.0 / 7.6 (+5 %)
     - 8.1 / 7.6 (+7 %)
     - 8.7 / 8.1 (+8 %)
     - 8.7 / 8.2 (+6 %)
   * - IBIAS
     - 2.06 / 2.14 (-4 %)
     - 1.35 / 1.40 (-4 %)
     - 2.35 / 2.42 (-3 %)
     - 1.55 / 1.65 (-6 %)
     - 3.26 / 3.41 (-4 %)
   * - Total
     - 108.1 / 105.4 (+2 %)
     - 100.0 / 94.7 (+6 %)
     - 108.2 / 104.7 (+3 %)
     - 106.3 / 105.2 (+1 %)
     - 120.5 / 122.7 (-2 %)

The largest error of a group is +14 %, on the plates and the PR chain at
ss_cold, within the 20 % that the plan asks (Section 4.1). Before the plate
devices were taken at their levels and the TG channels paired with the
dummies, that line read +22 % to +26 %. The row detect_supply_ua of cm_diff
measures 94.6 uA to 123.0 uA (Section 8), within 0.3 uA of the totals of
the split, and keeps 7.0 uA of the 130 uA line at ff_hot. At ff_hot the
total of HORIM lies 2 % below the bench.

8. Figures per corner
=====================

The own rows of ``detect`` (signoff/cm_control.toml) are measured on the
schematic by charge_load, detect_sweep, cm_diff and detect_offset, because
the cell is not laid out yet. The rows at the five corners are given in the
following table, from ``signoff run signoff/cm_control.toml`` of
2026-12-21 23:42 on the committed netlists, with the VCMA buffer of
``error_amp`` (doc/error_amp.rst, Section 6). The margin is the limit less
the worst figure and is negative where the row is missed.

.. list-table:: Own rows of detect on the schematic
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - Charge spread, charge_spread_fc (fC)
     - 1
     - 0.240
     - 0.604
     - 0.460
     - 0.160
     - 0.172
     - 0.396
   * - Charge step, charge_step_fc (fC)
     - 0.25
     - 0.014
     - 0.01064
     - 0.00107
     - 0.00037
     - 0.00016
     - 0.236
   * - Hold step, hold_step_mv (mV)
     - 2
     - 1.25
     - 1.06
     - 1.29
     - 1.27
     - 1.40
     - 0.598
   * - Charge repeat, charge_repeat_fc (fC)
     - 0.05
     - 0.0016
     - 0.0038
     - 0.0030
     - 0.0012
     - 0.0011
     - 0.0462
   * - Gate peak, gate_peak_v (V)
     - 1.3
     - 1.265
     - 1.252
     - 1.263
     - 1.261
     - 1.268
     - 0.0317
   * - CM sensitivity, detect_cm_sensitivity_mv (mV)
     - 3
     - 2.28
     - 8.22
     - 3.09
     - 2.31
     - 0.86
     - -5.2
   * - Offset without mismatch, detect_offset_nominal_mv (mV)
     - +/-2
     - -1.05
     - -1.03
     - -0.26
     - -1.28
     - -1.01
     - 0.717
   * - Arrival shift, detect_arrival_shift_mv (mV)
     - 1
     - 1.47
     - 0.69
     - 0.50
     - 2.42
     - 3.00
     - -2.0
   * - False CM error, cm_diff_error_mv (mV)
     - +/-3
     - 1.99
     - 2.79
     - 3.08
     - 1.28
     - 1.15
     - -0.0754
   * - VREF current, detect_vref_current_ua (uA)
     - 30
     - 11.6
     - 7.9
     - 12.1
     - 11.8
     - 15.1
     - 14.9
   * - Cell current, detect_supply_ua (uA)
     - 130
     - 105.6
     - 94.5
     - 104.6
     - 105.2
     - 123.0
     - 7.0

The charge rows, the hold step, the gate peak, the offset without mismatch,
the VREF current and the cell current are met at all five corners. The CM
sensitivity is missed at ss_cold and ss_hot, the arrival shift at tt,
ff_cold and ff_hot, and the false CM error at ss_hot, by 0.08 mV. These
rows stay on signoff/pending with the figures above, and Section 9 records
the attempts on them.

Two features of the sweep (signoff sim run of 13:28, before the VCMA
buffer) show where the misses arise. At ss_cold the gain read at each
level runs from 0.157 at 0.6 V to 0.183 at 0.35 V and
0.211 at 0.85 V, and E for e = +20 mV at 0.85 V lies 8.5 mV above its
value at 0.6 V, which sets the CM sensitivity there. The worst sample TG
resistance of Section 5, 20.2 kOhm, is also at ss_cold, and the plan
(Section 4.2) puts that worst point near mid-rail. No run has tied the
dip at 0.6 V to it. The arrival shift comes from the late package at all
five corners and is largest at the low levels of the ff corners (+3.00 mV at
0.35 V at ff_hot), while the early package moves E by 0.82 mV at most.

detect_offset ran 40 mismatch samples of ``detect`` alone at tt in the same
sign-off run. Its figures are given in the following table beside the
prediction of HORIM, whose shares add in quadrature.

.. list-table:: Offset of detect alone at 0.6 V, tt (mV)
   :header-rows: 1

   * - Figure
     - detect_offset, 40 samples
     - HORIM
   * - Mean
     - -0.63
     -
   * - Sigma
     - 2.66
     - 2.25
   * - Sinks
     -
     - 1.75
   * - Followers
     -
     - 1.34
   * - Switches
     -
     - 0.18
   * - Rest (half caps, clamps and dummies)
     -
     - 0.40
   * - Mean - 3 sigma to mean + 3 sigma
     - -8.63 to +7.36
     -
   * - Limit
     - +/-5
     -

The row detect_offset_mv is missed, by 3.63 mV at the low end. The sigma
of the bench is 18 % above the prediction, in which the share of the sinks
exceeds that of the followers. The detect rows are open because the cell
has no layout, the missed rows above are on signoff/pending with their
figures, and the fault clamp_without_pt is open (Section 9).

9. Design study of revision 3
=============================

Revision 3 was built on 2026-12-21 from hand netlists, a first HORIM
netlist and the committed netlist. The study files are in
studies/detect/rev3. The hand netlists hand*.spice take their sizes from
params*.sp, ``sh studies/detect/rev3/run.sh BENCH CORNER NETLIST PARAMS
TAG`` runs one bench of benches/ on a study netlist, probe.sh prints node
voltages of detect_sweep at one level, supply.sh and supply_split.sh give
the currents, and figures.py reads the figures of a detect_sweep log. The
runs were at tt unless a corner is named, and found the following.

1. The first hand netlist (hand.spice, followers 28 um / 1 um, half caps of
   9 um, plate TGs 6 um / 12 um, no dummies) gave an offset without mismatch
   of -5.7 mV, a CM sensitivity of 8.8 mV, an arrival shift of 2.1 mV and a
   G0 of 0.32. The nodes were pulled down by a constant 6.5 mV to 8 mV,
   about 7 fC, at all levels, because the turn-on charge of the TGs after PR
   landed on the floating node.
2. With the reset PMOS opened one gate after PR together with the clamps,
   the plates floated until the TG conducted, three to four gate delays, and
   the release charge of the clamps lifted gates and plates by up to 90 mV
   (gate at 1.28 V). The order was changed to the clamps at the first gate,
   the reset PMOS at the third and the TG at the fourth and fifth, which
   left the gates at 1.22 V to 1.23 V in the probe.
3. Complementary dummy TGs on the source side (hand_a) brought the node
   error to -0.45 mV from about -7 mV, with a C_L of about 84 fF for 6 um /
   12 um TGs. A half-size dummy on the reset PMOS as well (hand_b)
   overcompensated to -3.9 mV and was dropped.
4. The flying caps keep about 39 % of the last sample through P1. In a
   probe on the first hand netlist (hand.spice), one P1 after a step of
   +20 mV read 2.81 mV and two P1 read 3.91 mV, so 1 / (1 + carry) is
   0.72. The loop is 2 CF (R_TG + 2/gm), and the 1/gm of
   the followers at 8 uA to 16 uA dominates it. The benches read the gain
   two P1 after each step (Section 11).
5. The turn-off charge of the sample TGs lifts the floating plates of the
   flying caps, to 1.0 V at the end of P1 with 8 um / 16 um TGs, and the
   parasitics of the plates share onto X. The X CM after the sharing was
   0.45 V to 0.69 V against a VCMA of 0.25 V to 0.50 V. Dummies on the
   sample gates changed it by 10 mV to 50 mV only.
6. With 24 sink units and 6 um / 12 um plate TGs the cell drew 180 uA at tt
   and 224 uA at ff_hot. The variant e2 (followers 14 um / 2 um, half caps
   of 7 um, 2 um / 4 um TGs with dummies, 8 um clamps, 12 sink units) drew
   113 uA at tt and 118 uA at ff_hot.
7. The first HORIM netlist (followers 22 um / 2 um, half caps of 7.17 um, 16
   um clamps, 2 um / 4 um plate TGs, 10 sink units, CF of 5.1 um) gave a
   charge spread of 1.15 fC at tt, 4.48 fC at ss_cold and 3.14 fC at ss_hot,
   because the plate TGs were too slow in PT. The bench's C_L was 49 fF to
   52 fF against HORIM's 40 fF, which left out the TG channel. The CM
   sensitivity was 3.5 mV to 11.1 mV, the offset without mismatch +1.7 mV to
   +2.8 mV, the arrival shift 1.8 mV to 4.2 mV, and detect_offset gave a
   sigma of 3.58 mV and a 3 sigma figure of 12.9 mV. The committed netlist
   sizes the plate TGs for 14 time constants in PT and counts the TG channel
   in C_L (Sections 2 and 4).
8. The fault clamp_without_pt drives the clamp of C from PR alone. On the
   CM-averaging sensor it makes the differential charge spread smaller, not
   larger, with 0.57 fC against 1.15 fC on the first HORIM netlist at tt,
   and 0.23 fC at tt and 0.45 fC at ss_cold against 0.24 fC and 0.60 fC on
   the committed netlist. A gate of C that floats in PT follows the average
   of the nodes and moves only the CM charge. With the clamp on, the plate
   TG carries Cc/2 in PT, so its lag, which depends on the level, shows
   more. charge_spread_fc cannot catch the fault in this form, which stays
   on signoff/pending (``cm_control:faults:clamp_without_pt``).

The rows that the committed netlist misses were measured on three
netlists. The figures are given in the following table, as the range over
the corners where more than one corner was run.

.. list-table:: Recorded attempts on the missed rows
   :header-rows: 1
   :widths: 28 20 24 28

   * - Row
     - Hand netlist (run 1, tt)
     - First HORIM netlist (run 7)
     - Committed netlist (Section 8)
   * - CM sensitivity (3 mV)
     - 8.8 mV
     - 3.5 mV to 11.1 mV
     - 1.03 mV to 8.55 mV
   * - Arrival shift (1 mV)
     - 2.1 mV
     - 1.8 mV to 4.2 mV
     - 0.49 mV to 3.00 mV
   * - False CM error (+/-3 mV)
     - no figure recorded
     - no figure recorded
     - 1.15 mV to 3.02 mV
   * - Offset, 40 samples at tt (+/-5 mV)
     - no figure recorded
     - sigma 3.58 mV, 3 sigma 12.9 mV
     - sigma 3.15 mV, -10.84 mV to +8.04 mV
   * - Offset without mismatch (+/-2 mV, met now)
     - -5.7 mV
     - +1.7 mV to +2.8 mV
     - -1.34 mV to -0.31 mV

None of the three netlists meets these rows, and no candidate of the trade
(Section 4) reaches the settling and carry targets within the line. The
lever of the next revision must address the following.

- Sink mismatch. HORIM puts the sinks' share (1.75 mV sigma) above the
  followers' (1.34 mV), and the sigma of 3.15 mV in the bench lies 40 % above
  the prediction of 2.25 mV. The lever must reduce the share of the sinks
  as well as that of the followers.
- Slew of the followers. The outputs settle 2.6 ns to 3.6 ns after the
  late package by HORIM against 0.8 ns, and no candidate within the line
  comes under 3.14 ns. The arrival shift misses at tt and the ff corners,
  where HORIM predicts the shortest settling, and that time alone does not
  predict the row.
- Sampler memory. The flying caps keep 24 % to 42 % of the last sample by
  HORIM against 2 %, and at least 23.1 % within the line, because the
  followers' 1/gm at the allowed sink currents sets the loop.
- X CM. The bench puts X at 0.37 V to 0.69 V against a VCMA of 0.25 V to
  0.50 V, 64 mV to 108 mV above the model, and the tail of ``error_amp``
  keeps only 33 mV and 34 mV even at the X CM of the model.

10. Earlier forms
=================

Before revision 3 the cell had four sensors (P, N, RP and RN), each an NMOS
follower of 20 um / 0.5 um coupled to its own input through a Cc, with CF1
between the outputs of P and RP and CF2 between those of N and RN. The
studies of that form are kept below. They ran on 2026-12-21 with the
benches of that time, in which detect_sweep drove the nodes as ideal
sources, X+ and X- were loaded by 60 fF to VSS, and VCMA (0.45 V) and
IBIAS (2 uA) were fixed at all corners. Their figures are therefore not
comparable one for one with those of Section 8. On that form the fault
clamp_without_pt raised the charge spread to 1.31 fC to 1.78 fC at the five
corners and was caught by charge_spread_fc.

10.1 First study
----------------

Variants of the first netlist were run through the three benches of that
time at tt, ss_cold and ff_hot. ``python3 studies/detect/variants.py``
writes the netlists from studies/detect/base_detect.spice (the first
netlist, with a VB generator and plate switching from PRD) and from
studies/detect/n4_detect.spice (the netlist of that study, n4), and ``sh
studies/detect/harness.sh benches/BENCH.sp CORNER TEMP
build/detect_study/netlists/NAME.spice NAME`` runs one bench with the
corner's libraries. The variants are listed in the following table.

.. list-table:: Variants
   :header-rows: 1

   * - Name
     - Change
   * - base
     - the first netlist: VB = VGS + VSG generator with 4 uA pull-up, 2 uA sinks
   * - prf
     - base with the plates switched from PRF, after the clamp release
   * - sink6
     - base with 6 uA sinks
   * - late6
     - base with 6 uA sinks and the followers enabled 0.55 ns after PR falls
   * - fourpc
     - base with four capacitors sampled against VCMA, precharged to VSS
   * - n2
     - the netlist of the study (clamps to VRST, plates from PRF) with 2 uA sinks
   * - n4
     - that netlist as committed then, 4 uA sinks
   * - n6
     - that netlist with 6 uA sinks
   * - nlf
     - n4 with the late enable of late6 and the four capacitors of fourpc, precharged through the output presets instead of extra switches
   * - prg
     - n4 with the VRST side of the plates opened on PRG, one inverter after PRF, so the VREF side is on before the VRST side is off
   * - prgw
     - prg with 8 um / 16 um plate gates

The figures are given in the following table, in the order tt / ss_cold /
ff_hot (runs of 2026-12-21; base to n6 with a 20 ps largest step, nlf, prg
and prgw with the benches' 40 ps; fourpc's sweep did not run at ff_hot).

.. list-table:: Variant figures
   :header-rows: 1

   * - Name
     - CM sensitivity (mV)
     - Offset (mV)
     - Arrival (mV)
     - False CM (mV)
     - Hold step (mV)
     - Supply (uA)
   * - base
     - 4.0 / 30.8 / 9.3
     - -3.2 / -31.8 / 4.6
     - 13.8 / 21.1 / 18.7
     - 3.0 / 11.0 / 14.2
     - 6.3 / 3.3 / 0.6
     - 136 / 140 / 127
   * - prf
     - 4.7 / 32.2 / 7.8
     - -5.2 / -33.7 / 1.5
     - 13.2 / 22.1 / 16.1
     - -0.2 / 8.1 / 11.2
     - 6.5 / 3.5 / 0.6
     - 142 / 145 / 133
   * - sink6
     - 1.8 / 19.2 / 2.9
     - 0.5 / -17.3 / 3.5
     - 4.5 / 7.6 / 5.4
     - 1.6 / 22.7 / 3.7
     - 1.9 / 9.7 / 0.6
     - 157 / 166 / 151
   * - late6
     - 10.5 / 56.7 / 4.9
     - -13.6 / -51.2 / -5.7
     - 3.5 / 7.0 / 2.5
     - 0.9 / 19.1 / 2.5
     - 3.8 / 4.0 / 0.6
     - 166 / 167 / 165
   * - fourpc
     - 4.6 / 36.8 / -
     - -2.8 / -8.9 / -
     - 2.6 / 7.9 / -
     - -0.5 / 71.8 / 0.9
     - 5.8 / 2.5 / 0.7
     - 170 / 168 / 163
   * - n2
     - 5.1 / 29.6 / 2.0
     - -3.6 / -35.4 / 5.7
     - 14.8 / 25.6 / 9.2
     - 1.4 / -7.2 / -13.4
     - 9.3 / 5.0 / 1.0
     - 131 / 127 / 135
   * - n4
     - 3.1 / 20.2 / 0.8
     - 0.1 / -21.2 / 5.9
     - 6.7 / 9.6 / 5.5
     - 3.6 / -6.1 / -10.9
     - 8.9 / 8.4 / 0.9
     - 141 / 136 / 147
   * - n6
     - 2.7 / 16.5 / 1.4
     - 0.5 / -17.0 / 5.6
     - 4.6 / 6.2 / 4.3
     - 1.9 / -12.9 / -9.1
     - 3.8 / 8.8 / 0.9
     - 152 / 145 / 160
   * - nlf
     - 5.4 / 31.0 / 2.1
     - -5.5 / -31.4 / -0.2
     - 2.1 / 4.6 / 2.2
     - 5.0 / -11.9 / -2.8
     - 4.9 / 8.1 / 1.4
     - 151 / 142 / 173
   * - prg
     - 2.9 / 19.3 / 0.8
     - -0.1 / -20.6 / 4.8
     - 6.4 / 9.0 / 5.7
     - 4.1 / -3.5 / -11.3
     - 8.9 / 8.4 / 0.9
     - 147 / 142 / 153
   * - prgw
     - 1.8 / 9.0 / 1.2
     - -0.2 / -8.9 / 1.6
     - 6.8 / 9.0 / 5.6
     - 4.7 / -1.4 / -11.3
     - 8.9 / 8.5 / 0.9
     - 167 / 161 / 175

The study shows the following.

1. The followers start to rise as soon as PR falls, while the node and the
   reference plate fall afterwards. The outputs then approach their levels
   from above, where only the sink pulls, so the sample depends on when the
   package arrives. More sink current cuts the arrival shift (14.8 mV to
   4.6 mV at tt from n2 to n6) but costs 4 uA a unit at every corner.
   Enabling the followers 0.55 ns after PR falls (late6) brings the
   arrival shift to 2.5 mV to 7.0 mV but leaves large offsets, because the
   flying capacitors then couple outputs that rise together from VPRE.
2. At ss_cold and ss_hot the offset and the CM sensitivity stay large in
   every variant. At ss_cold the reference plate floats between the VRST
   and VREF gates for a moment, is kicked by their gate edges to 1.35 V,
   and then settles to VREF through the VREF gate, which has 20 kOhm
   near 0.6 V; at the end of P1 the reference output is still 9 mV high.
   Wider plate gates alone made it worse (offset -43 mV with 8 um / 16 um),
   because their edges kick harder. Opening the VRST side one inverter
   later (prg) keeps the plate driven and halves the kick; with wide gates
   on top (prgw) the ss_cold offset falls to -8.9 mV, at 20 uA more. The
   VREF gate needs a constant gate drive that does not depend on the
   level, such as a bootstrapped switch.
3. The four-capacitor sampler referenced to VCMA removes the coupling
   between sensor outputs (false CM error 0.9 mV at ff_hot, -0.5 mV at tt)
   but halves the gain and costs about 30 uA. With the late enable (nlf)
   the outputs rise from VPRE with their capacitors, and at ff_hot every
   detected-error row but the arrival shift (2.2 mV) is met, while the
   cell draws 173 uA.
4. HORIM's current model of that time missed 20 uA to 40 uA against every
   bench, and no variant met the 130 uA line.

The netlist kept the two changes that held at every corner and whose
reason was clear (clamps to VRST, plates from PRF), and 4 uA sinks, the most
that the sensor line of the budget allowed. The study pointed to a sensor
whose outputs approach their levels from below in the sampled window, with
an enable after the package and a sampler that does not couple the
outputs. doc/design_review.rst, Section 7, keeps the findings.

10.2 Second study
-----------------

The second study enabled the followers after the latest package, so that the
outputs approach their levels from below with the strong pull-up. It ran on
2026-12-21 with the same benches at all five corners. ``python3
studies/detect/variants.py`` writes the variants from n4, ``sh
studies/detect/study.sh NAME`` runs the three benches on one variant at the
five corners, and ``sh studies/detect/wave.sh CORNER TEMP NETLIST TAG``
prints the gate, output, plate and CF1 waveforms of one P1 period for the
nominal and the late package. The variants are listed in the following
table.

.. list-table:: Variants of the second study
   :header-rows: 1

   * - Name
     - Change from n4
   * - v3w
     - reference clamps on PT alone and reference plates moved to VREF at the end of PT, 6 um / 12 um VREF plate gates, and the late enable of the first study (DENB: the drain switches open and the presets closed until four slow inverters after PR falls)
   * - v4
     - the late enable, the VRST side of the plates opened one inverter after the VREF side is on, and 6 um / 12 um VREF plate gates
   * - v4g
     - v4 with the sinks switched off during PR (gated sinks)
   * - n4g
     - n4 with gated sinks only
   * - v5
     - v4 with the outputs preset to VSS; the VPRE generator removed
   * - v6
     - v5 with always-on gates of the VREF gates' size between INP, INN and the signal capacitors
   * - d5s1
     - v5 with the sample switches closed only after the enable
   * - d6s1
     - v6 with the sample switches closed only after the enable

The figures are given in the following table: for each row the worst
figure over the five corners and, in brackets, the number of corners at
which the row is met (d5s1 and d6s1 ran detect_sweep at tt and ss_cold
only, v3w ran the waveform deck only).

.. list-table:: Second study, worst corner and corners met
   :header-rows: 1

   * - Name
     - Spread (fC)
     - Step (fC)
     - Hold (mV)
     - CM sens.
     - Arrival
     - Offset
     - False CM
     - VREF (uA)
     - VDD (uA)
   * - n4
     - 0.687 (5)
     - 0.040 (5)
     - 15.0 (2)
     - 19.8 (2)
     - 13.2 (0)
     - -21.2 (1)
     - -11.3 (2)
     - 16.1 (5)
     - 147 (1)
   * - n4g
     - 0.703 (5)
     - 0.039 (5)
     - 16.6 (2)
     - 16.7 (2)
     - 11.0 (0)
     - -17.0 (1)
     - -9.9 (2)
     - 14.1 (5)
     - 148 (0)
   * - v4
     - 0.693 (5)
     - 0.037 (5)
     - 12.0 (2)
     - 20.9 (0)
     - 4.5 (0)
     - -26.4 (0)
     - -6.3 (0)
     - 15.7 (5)
     - 177 (0)
   * - v4g
     - 0.712 (5)
     - 0.034 (5)
     - 12.9 (2)
     - 33.9 (0)
     - 4.4 (0)
     - -42.7 (0)
     - -29.8 (2)
     - 16.8 (5)
     - 177 (0)
   * - v5
     - 0.642 (5)
     - 0.038 (5)
     - 1.23 (5)
     - 38.8 (0)
     - 6.2 (0)
     - -42.9 (1)
     - -95.7 (0)
     - 27.0 (5)
     - 231 (0)
   * - v6
     - 1.34 (3)
     - 0.043 (5)
     - 0.78 (5)
     - 16.8 (0)
     - 16.6 (0)
     - -10.5 (3)
     - -99.8 (1)
     - 27.0 (5)
     - 231 (0)
   * - d5s1
     - \-
     - \-
     - \-
     - 8719
     - 41.7
     - 6402
     - \-
     - \-
     - \-
   * - d6s1
     - \-
     - \-
     - \-
     - 33.4 (tt)
     - 0.73 (tt)
     - -26.9 (tt)
     - \-
     - \-
     - \-

The waveforms and the figures show the following.

1. v3w fails by construction. A reference gate released at the end of PT,
   while its follower still runs, keeps a different channel charge from a
   signal gate released at the end of PR with its output on VPRE. At tt and
   0.35 V the reference gate fell by 0.42 V for a 0.55 V plate step, the
   signal gate by 0.26 V to 0.29 V, and the outputs at the end of P1
   differed by 0.18 V to 0.35 V. The reference clamps must open at the same
   moment and in the same state as the signal clamps.
2. VPRE is not where HORIM puts it. In n4 the four sinks pull the preset
   outputs, and with them VPRE, while PR is high, and the flipped follower
   sources only its 1 uA: the operating point gives VPRE = 5 mV at tt, and
   in operation the outputs dump charge into it, so that it sits near 0.3 V
   during PR (0.298 V at tt), against 0.168 V in the report of that form.
   With the late enable VPRE then differs between packages (0.207 V against
   0.187 V at the enable, tt), and the gate keeps that difference through
   its bootstrap. Sinks switched off during PR (n4g) hold VPRE to the
   flipped follower, but change the rows little.
3. A preset to VSS makes the gates' final levels independent of the arrival
   (1.0127 V for both packages at tt and 0.35 V) and meets the hold step at
   every corner (v5, v6: 1.23 mV and 0.78 mV at worst). It lifts the gate
   window by the larger bootstrap, kb of about 0.5 over an output swing of
   0.68 V at tt, so that at ff_hot the gate reaches 1.17 V at 0.35 V input
   and the top of the range compresses (false CM error -96 mV), and it draws
   190 uA to 230 uA.
4. When the followers start, the reference gate's bootstrap kicks its plate
   through Cc by about 0.1 V (6 um / 12 um gates, tt), while the signal node
   of the bench is an ideal source. The two outputs then rise differently by
   up to 40 mV, and CF1 stores the difference. Gates of the same size in
   series with the signal capacitors (v6) bring the tt offset to -1.9 mV and
   the CM sensitivity to 3.1 mV, but at ss_cold their resistance delays the
   signal plate and the arrival shift grows to 16.6 mV.
5. The differential voltage of CF1 settles with a time constant of about 0.9
   ns at tt: in v5 at 0.35 V it went from -26.5 mV 0.1 ns after the enable
   to -17.4 mV, -9.7 mV and -6.0 mV 0.4 ns, 0.9 ns and 1.35 ns after it. CF1
   (55 fF) sits in a loop through the two sample gates and the two
   followers, so the loop has about 16 kOhm, and the followers' 1/gm sets
   most of it (2/gm = 17 kOhm with HORIM's 115 uS at 4 uA). Every difference
   between the signal and reference trajectories early in P1 decays with
   this time constant, and P1 leaves 1.35 ns after the late enable, or 2.05
   ns after PR falls, in which to settle. Closing the sample switches only
   after the enable (d5s1, d6s1) keeps the early trajectories out of CF1
   (arrival 0.73 mV at tt) but leaves CF1 too little time, so that each
   sample keeps part of the last one and the offsets grow.
6. The clock drivers drew 3 times what HORIM modelled then, so no variant
   with more gates fitted 130 uA.

The rows need every differential transient to settle to about 0.5 mV of
a 0.1 V disturbance within P1, five time constants of CF1's loop in
1.35 ns, so a time constant of 0.27 ns and a loop of about 5 kOhm: 1/gm of
about 2 kOhm a follower, which takes some 18 uA per sensor at a gm/ID of
28, and sample gates far wider than the 2 um / 4 um of that form (20 kOhm
near 0.6 V at ss_cold). The sinks alone would then take 72 uA of the 130 uA
line, before the clock drivers are paid. Three attempts are recorded for
the detected-error rows: the sink current (n2, n4, n6), the plate
switching (prf, prg, prgw) and the late enable (late6, nlf, v3w, v4, v4g,
v5, v6, d5s1, d6s1). None met those rows at every corner within the
line, and the committed netlist stayed n4, which met the most rows.
doc/design_review.rst, Section 7 (D6 to D8), keeps the findings and the
change that the next step needed, a sampler in which the sensors do not
have to settle differentially through the flying capacitors within P1.

10.3 Families A and B
---------------------

Two more families on n4 were run the same day, each at all five corners.
``python3 studies/detect/family_a.py`` writes family A, in which the signal
capacitors reach INP and INN through copies of the reference plates'
switches, so that all four plates see the same network; ``python3
studies/detect/family_b.py`` writes family B, a four-capacitor sampler
against VCMA with the late enable. Their best variants are given in the
following table, in the form of the table above.

.. list-table:: Best variants of families A and B
   :header-rows: 1

   * - Name
     - Spread (fC)
     - Step (fC)
     - Hold (mV)
     - CM sens.
     - Arrival
     - Offset
     - False CM
     - VREF (uA)
     - VDD (uA)
   * - a_w6_vpre_p4_bbm
     - 1.77 (3)
     - 0.033 (5)
     - 14.0 (2)
     - 10.9 (4)
     - 2.27 (2)
     - -0.43 (5)
     - -62.0 (0)
     - 23.0 (5)
     - 207 (0)
   * - a_w6_vpre_p8_bbm_s6_t8
     - 1.87 (2)
     - 0.158 (5)
     - 15.4 (2)
     - 16.0 (2)
     - 0.59 (5)
     - -0.15 (5)
     - -21.9 (1)
     - 22.9 (5)
     - 238 (0)
   * - b_pr_s2
     - 0.591 (5)
     - 0.047 (5)
     - 1.80 (5)
     - 11.7 (1)
     - 1.90 (0)
     - -8.25 (3)
     - -9.95 (0)
     - 23.6 (5)
     - 211 (0)

Symmetric plates bring the offset within +/-0.43 mV at every corner, and
with wide sample gates the arrival shift within 0.59 mV, but the late
enable's current breaks the supply line in both families, and the plate
switches between the node and the sensor raise the charge spread at the
ss corners. The four-capacitor sampler settles faster with smaller
capacitors (26 fF), but its offset at the ss corners is set at the release
of the gates and its false CM error misses everywhere.

10.4 Always-on family
---------------------

The same day a third family was run, which keeps the followers running
all the time. Each follower's drain is on VDD, the drain switches, presets
and VPRE generator are gone, and the clamps pull the gates to VDD through
a PMOS. variants.py writes these variants too, and every variant of the
second study and of this family starts from studies/detect/n4_detect.spice
(n4). The variants are listed in the following table. h1 was the
committed netlist of the four-sensor form.

.. list-table:: Variants of the always-on family
   :header-rows: 1

   * - Name
     - Change from n4
   * - c_vdd8
     - followers always on, clamps to VDD (PMOS 8 um), 8 uA sinks
   * - c_vdd12
     - c_vdd8 with 12 uA sinks
   * - c2d
     - c_vdd8 with 2 um clamps and 1 um dummies
   * - c2d_cf4tg4
     - c2d with 4.5 um CF and 4 um / 8 um sample gates
   * - c8d
     - c_vdd8 with 4 um dummies
   * - c8d_cf4tg4
     - c8d with 4.5 um CF and 4 um / 8 um sample gates
   * - h1
     - the committed netlist then: c8d without the unused VPRE generator, Cc of 8.37 um and dummies of two 2 um fingers
   * - h1w
     - h1 with 16 um VRST PMOS on the reference plates
   * - h1cf
     - h1 with 4.5 um CF and 4 um / 8 um sample gates
   * - h2
     - h1 with the symmetric plates of family A on all four capacitors, 6 um / 12 um gates, the VRST side a PMOS alone that opens one inverter after PR falls
   * - h2b
     - h2 with 2 um / 4 um plate gates
   * - h3a
     - h1 with always-on 24 um / 48 um gates between INP, INN and the signal capacitors, and the reference plates of h2
   * - h3b
     - h3a with 12 um / 24 um always-on gates
   * - h2e
     - h2 with 12 um / 24 um gates on the INP and INN sides
   * - h2f
     - h2e with 2 um / 4 um VREF gates and 4 um VRST PMOS
   * - h2g
     - h2f with 6 um / 12 um gates on the INP and INN sides

The figures are given in the following table, in the form of the second
study's table (runs of 2026-12-21 at all five corners).

.. list-table:: Always-on family, worst corner and corners met
   :header-rows: 1

   * - Name
     - Spread (fC)
     - Step (fC)
     - Hold (mV)
     - CM sens.
     - Arrival
     - Offset
     - False CM
     - VREF (uA)
     - VDD (uA)
   * - c_vdd8
     - 0.326 (5)
     - 0.015 (5)
     - 0.91 (5)
     - 12.4 (4)
     - 5.5 (0)
     - 13.2 (1)
     - 11.1 (2)
     - 6.9 (5)
     - 116 (5)
   * - c_vdd12
     - 0.337 (5)
     - 0.011 (5)
     - 0.87 (5)
     - 10.5 (4)
     - 5.6 (0)
     - 12.6 (0)
     - -6.4 (1)
     - 6.9 (5)
     - 134 (3)
   * - c2d
     - 1.61 (1)
     - 0.042 (5)
     - 0.90 (5)
     - 8.7 (4)
     - 3.8 (0)
     - -4.3 (2)
     - 13.5 (2)
     - 6.1 (5)
     - 106 (5)
   * - c2d_cf4tg4
     - 1.72 (0)
     - 0.148 (5)
     - 1.29 (5)
     - 7.6 (0)
     - 2.2 (1)
     - 4.9 (1)
     - 22.5 (1)
     - 6.1 (5)
     - 109 (5)
   * - c8d
     - 0.312 (5)
     - 0.007 (5)
     - 0.82 (5)
     - 12.4 (4)
     - 5.5 (0)
     - 12.0 (1)
     - 10.9 (2)
     - 6.8 (5)
     - 121 (5)
   * - c8d_cf4tg4
     - 0.408 (5)
     - 0.040 (5)
     - 1.19 (5)
     - 9.6 (0)
     - 5.5 (0)
     - 13.3 (0)
     - 19.3 (2)
     - 6.8 (5)
     - 125 (5)
   * - h1
     - 0.343 (5)
     - 0.008 (5)
     - 0.84 (5)
     - 12.4 (4)
     - 5.3 (0)
     - 12.0 (1)
     - 11.3 (2)
     - 6.9 (5)
     - 116 (5)
   * - h1w
     - 0.343 (5)
     - 0.009 (5)
     - 0.85 (5)
     - 19.7 (4)
     - 5.0 (0)
     - -10.9 (0)
     - 11.0 (2)
     - 10.9 (5)
     - 125 (5)
   * - h1cf
     - 0.447 (5)
     - 0.044 (5)
     - 1.22 (5)
     - 9.5 (0)
     - 5.3 (0)
     - 13.4 (0)
     - 20.0 (2)
     - 6.9 (5)
     - 120 (5)
   * - h2
     - 1.64 (3)
     - 0.014 (5)
     - 0.51 (5)
     - 2.97 (5)
     - 2.7 (0)
     - 0.71 (5)
     - 15.9 (1)
     - 18.0 (5)
     - 151 (0)
   * - h2b
     - 10.4 (0)
     - 0.064 (5)
     - 0.35 (5)
     - 7.3 (4)
     - 6.6 (0)
     - 4.7 (4)
     - 13.7 (1)
     - 9.5 (5)
     - 124 (5)
   * - h3a
     - 0.718 (5)
     - 0.009 (5)
     - 0.62 (5)
     - 6.2 (3)
     - 3.7 (0)
     - 42.5 (0)
     - 10.2 (2)
     - 20.6 (5)
     - 130 (5)
   * - h3b
     - 0.740 (5)
     - 0.010 (5)
     - 0.60 (5)
     - 5.6 (3)
     - 4.1 (0)
     - 40.8 (0)
     - 10.2 (1)
     - 20.6 (5)
     - 130 (5)
   * - h2e
     - 0.830 (5)
     - 0.010 (5)
     - 0.61 (5)
     - 4.3 (3)
     - 2.1 (1)
     - 2.5 (2)
     - 16.4 (1)
     - 21.3 (5)
     - 162 (0)
   * - h2f
     - 0.788 (5)
     - 0.012 (5)
     - 0.61 (5)
     - 12.4 (4)
     - 2.4 (0)
     - 8.0 (0)
     - 14.8 (1)
     - 11.6 (5)
     - 143 (1)
   * - h2g
     - 1.51 (3)
     - 0.019 (5)
     - 0.53 (5)
     - 9.4 (4)
     - 3.2 (0)
     - 4.4 (0)
     - 14.0 (2)
     - 10.5 (5)
     - 132 (4)

``python3 studies/detect/family_h.py`` writes h1w to h3b from h1. The
family met the charge rows, the hold step, the
VREF current and the supply at every corner, and the CM sensitivity at
four, so it replaced n4 as the committed netlist (h1), which met 32 of
the 45 row and corner pairs against 23 for n4. The waveforms and the
variants show the following.

1. The follower output is settled when the clamp opens, so the floating
   node is lifted by 5 mV to 15 mV in c_vdd8 at tt
   (studies/detect/float_nodes.sp), against 30 mV to 40 mV in n4
   (doc/design_review.rst, D7).
2. The offset of about +10 mV at tt, ss_hot and the ff corners comes from
   the release. The clamp's edge lifts the gates by about 18 mV, and the
   reference plate, held to VRST only through its plate gate while that
   gate opens, is lifted by 24 mV with them. The reference gate keeps
   6.6 mV less than the signal gate at 0.6 V and tt (studies/detect/wave.sp
   at 0.6 V). Smaller clamps (c2d) lift less and bring the offset to
   -4.3 mV at worst, but miss the charge spread.
3. The arrival shift of 3.6 mV to 5.3 mV remains: the outputs come down
   through the sink and are not settled when P1 starts, and what is left
   settles through the flying capacitors (D8). More sink (c_vdd12) did not
   help; smaller flying capacitors with wider sample gates did, with a
   2 um clamp (c2d_cf4tg4, 2.2 mV), but broke the charge and false CM
   rows.
4. Symmetric plates on the always-on sensors (h2) remove the release
   asymmetry: the offset is within 0.71 mV and the CM sensitivity within
   2.97 mV at every corner, and the arrival shift falls to 1.1 mV to
   2.7 mV. The plate gate between the node and the signal capacitor then
   carries the node's fall in PT, and at the ss corners it does not settle
   in PT, so the charge spread misses (1.64 fC at ss_cold; 10.4 fC with
   2 um / 4 um gates in h2b). The six plate networks at 250 MHz take the
   supply to 136 uA to 151 uA. Always-on gates in the same place (h3a,
   h3b) cost no clock current but leave an offset of 25 mV to 43 mV.
   Wider VRST gates on the reference plates alone (h1w) move the offset
   between corners rather than removing it.
5. In h2 the differential charge error is linear in the input difference
   (-0.81 fC for 0.85 V against 0.35 V, +0.81 fC the other way round, at
   ss_cold): the signal plate has not followed the node to 0.25 V by the
   end of PT. Wider gates on the signal side alone (h2e, 12 um / 24 um)
   bring the spread to 0.83 fC, but then the signal and reference plates
   no longer see the same gates and the offset returns (2.5 mV in h2e,
   8.0 mV in h2f with narrow reference and VRST gates), while the
   supply stays at 132 uA to 162 uA.

The symmetric plates remained the next step. They needed plate gates that
settle the node's fall within PT at the ss corners on all four plates
alike, and clock drivers cheap enough for the 130 uA line. Revision 3
(Section 1) took them up with two sensors instead of four.


11. Benches
===========

The four benches of ``detect`` share one arrangement of the charge nodes
and the loads, which is as follows.

- ``detect`` runs alone on VDDD, while ``bias`` and ``error_amp`` run on
  VDDA. IBIAS is fed from IBDET of ``bias`` through a 0 V source, X+ and X-
  are the inputs of ``error_amp``, and VCMA comes from its buffer. VRST is
  0.9 V and VREF is the level of the run.
- PR, PT and P1 have the period of Section 2 with 50 ps edges. PR and P1
  start high, so that the operating point holds the sensor gates clamped
  and X+ and X- at VCMA.
- INP and INN are floating nodes of 1 pF. A 100 Ohm switch resets each to
  VRST inside PR, a current ramp over 1.5 ns to 1.8 ns (moved by the
  arrival shift) brings the charge (1 pF + C_L) (VRST - level - e), and
  from the 50 % point of PT a 50 Ohm switch pulls the node to 0.25 V. C_L
  is the figure of HORIM in build/horim/detect_bench.sp.
- A pair of bare nodes with the same packages and switches runs beside the
  loaded pair and gives the reference charge and level.
- The decks print their values at 17 digits, and ``horim post
  detect-sweep``, ``horim post charge-load`` and ``horim post cm-diff``
  (horim/src/detect_post.rs) compute the figures. A missing, repeated or
  garbled value or a zero gain fails the post.

The benches are given in the following table with what each deck prints
and what its post computes.

.. list-table:: Benches of detect
   :header-rows: 1
   :widths: 14 28 34 24

   * - Bench
     - Runs
     - Prints
     - Figures
   * - benches/charge_load.sp
     - one transient of 56.2 ns (14 periods, largest step 10 ps), VREF at
       0.6 V, the pairs (0.85 V, 0.35 V), (0.6 V, 0.6 V) and (0.35 V,
       0.85 V) for four periods each after two periods of warm-up, P1 in
       the even periods
     - charge_diff_02 to charge_diff_13, the differential charge error
       against the bare pair over 3.5 ns to 4.1 ns of each period (fC),
       hold_p and hold_n, the nodes at 3.35 ns of each period, lift_p,
       lift_n and xcm of the periods with P1, and gate_peak_v, the highest
       voltage of GC or GR after the first period
     - charge_spread_fc, charge_step_fc, hold_step_mv, charge_repeat_fc,
       gate_peak_v
   * - benches/detect_sweep.sp
     - 15 transients of 50.4 ns, the levels 0.35 V to 0.85 V in steps of
       0.125 V with the package 100 ps early, on time and late, VREF at the
       level, e of 0, +20 mV and -20 mV for two P1 each
     - vrst_v, x_LEVEL_ARRIVAL_STEP, X+ - X- at 18.35 ns, 34.35 ns and
       50.35 ns, two P1 after each step, lift_p and lift_n at the end of
       the e = 0 P1, xcm after its sharing, and gate_margin per level, the
       time from the turn-off of the sample gates to the 50 % point of PT
     - detect_gain, cm_sensitivity_mv, arrival_shift_mv,
       offset_nominal_mv, lift_cl_min_ff, lift_cl_max_ff, lift_line_mv,
       xcm_min_v, xcm_max_v, gate_margin_ps
   * - benches/cm_diff.sp
     - two transients, both nodes at 0.6 V with the e steps of
       detect_sweep (50.4 ns), then INP at 0.85 V and INN at 0.35 V
       (18.4 ns), VREF at 0.6 V
     - sample_zero, sample_pos, sample_neg and sample_diff, the VDDD current
       plus the current fed into IBIAS over 8.1 ns to 16.1 ns of each run,
       vref_equal_ua, lift_p, lift_n and xcm of each run
     - detect_gain, cm_diff_error_mv, supply_current_ua (the larger run),
       vref_current_ua, xcm_min_v, xcm_max_v
   * - benches/detect_offset.sp
     - one transient of 34.4 ns per mismatch sample at 0.6 V, e from 0 to
       +20 mV at 16.5 ns, 40 samples at tt in sign-off
     - detect_gain, read two P1 after the step, and offset_mv, X+ - X- at
       e = 0 over that gain (the deck stops on a zero gain)
     - offset_mv as printed, judged as mean +/- 3 sigma

The detected error is E = (X+ - X-) / G0, with G0 from the +20 mV and
-20 mV samples at 0.6 V and the nominal package. The CM sensitivity is the
largest change of E against 0.6 V over the levels at the nominal package,
for each e. The arrival shift is the largest change of E with the package
100 ps earlier or later, at the same level and e, and the offset without
mismatch is E at 0.6 V and e = 0. In charge_load the charge spread is the
highest less the lowest differential charge error over periods 2 to 13.
The charge step and the hold step set the last period with P1 of each pair
against the period after it, and the charge repeat sets that period
against the one two before it, which has no P1 either.

Tolerances are set by .option lines of the decks, because an option given
inside .control is lost at each reset (the plan, Section 7.2). All four
decks set reltol=1e-4. charge_load adds abstol=1e-13 and chgtol=1e-17, with
which two identical periods agree within 0.01 fC at tt, against 0.1 fC with
the default tolerances. The row charge_repeat_fc holds that resolution at
0.05 fC.
