===================================================
detect: charge sensors and flying-capacitor sampler
===================================================

1. Design
=========

``detect`` is the front end of ``cm_control``. It senses the two floating
charge nodes of stage N without taking charge from them, compares their
average with VREF and leaves the difference on the error amplifier inputs
X+ and X- ("A 12-bit 250-MS/s Charge-Domain Pipelined Analog-to-Digital
Converter with Feed-Forward Common-Mode Charge Control", Section 3.2: four
charge sensors, a CM-insensitive sampling network and a differential
amplifier).

Each of the four sensors is an NMOS source follower (20 um / 0.5 um in 10
fingers, bulk on VSS) whose gate is coupled to its input through a MIM
capacitor Cc. The signal sensors P and N take INP and INN. The reference
sensors RP and RN have their input plates switched to VRST while PR is high
and to VREF otherwise, so that they see the same step as a node that falls
from VRST to VREF. Around each follower sit three switches:

- a PMOS drain switch to VDD, closed while PR is low;
- an NMOS output preset to VPRE, closed while PR is high;
- a gate clamp (PMOS 8 um / 0.13 um with a 1 um NMOS) to VRST, closed from
  the start of PT to the end of PR for the signal sensors and during PR for
  the reference sensors. Both clamp drivers are the same NOR gate and
  inverter; the reference NOR has its PT input on VSS.

While the gate is clamped the sensor is a capacitor Cc from the node to
VRST, so the charge it keeps from the node when stage N+1 takes the charge
out is the same in every period and at every level. The sensors run in
every 4 ns period, so the node sees the same bootstrap of the gate in
periods with P1 and without it.

The sampler holds two flying capacitors CF (55 fF). In P1, CF1 sits
between the outputs of P and RP, CF2 between those of N and RN, and X+ and
X- are reset to VCMA. When P1 is low, after the non-overlapping phase SH
rises, both capacitors sit across X+ and X-. CF2 is connected the other way
round from CF1, so that each X node has one top plate and one bottom plate.
The sample switches take their NMOS gate straight from P1 and their PMOS
gate from one inverter, because the node starts to move 50 ps after P1
falls.

VPRE comes from a flipped follower: a long NMOS diode sets VPR, a follower
from VPR puts VPRE about 0.2 V lower, and a wide NMOS sink takes the charge
that the outputs dump at the start of PR. A 600 fF MIM decouples it. The
cell takes one bias current into the diode XMB0; every current is a fixed
ratio of it.

2. Ports
========

The ports are listed in the following table, in the order of the
schematic.

.. table:: Ports

   ========  =========  ======================================================
   Port      Direction  Function
   ========  =========  ======================================================
   VDD, VSS  supply     1.2 V, ground (substrate)
   INP, INN  input      floating charge nodes of stage N
   VREF      input      CM target, 0.35 V to 0.85 V; takes the plate charge
   VRST      input      0.9 V reset level; the gate clamps pull to it
   VCMA      input      reset level of X+ and X-, from the amplifier replica
   PR, PT    input      the ADC's reset and charge-out phases, 250 MHz
   P1        input      sampling pulse, 125 MHz
   IBIAS     bias       current into the diode XMB0, 2 uA
   XP, XN    output     error amplifier inputs X+ and X-
   ========  =========  ======================================================

The average current into VREF is 12.2 uA to 16.1 uA at VREF = 0.6 V over
the five corners (run of Section 7). HORIM's figure for the port table is
2 f Cc [(1 - kc)(VRST - VREF) + kb (Vout - VPRE)], 11.5 uA to 14.6 uA at
0.6 V and up to 16.9 uA at 0.35 V (build/horim/detect_report.txt). The first
term is the plate charge through Cc in series with the gate; the second is
the bootstrap of the floating gate, which the clamp gives back through the
plate at every reset. A first model without the second term gave 6.1 uA at
tt against 13.8 uA in the bench.

3. Sizes
========

``horim size`` sizes the cell from design/detect.toml and the gm/ID
tables and writes build/horim/detect_report.txt. The sizes are given in the
following table.

.. table:: Sizes

   ====================  ==============================  =====================================
   Device                Size                            Sized by
   ====================  ==============================  =====================================
   Follower XMF_*        sg13_lv_nmos 20u / 0.5u, ng 10  W L of at least 10 um2
   Cc XCC_*              cap_cmim 8.19u x 8.19u, 102 fF  kc of 0.58 at tt
   Drain switch XMD_*    sg13_lv_pmos 4u / 0.13u, ng 2   1 kOhm at every corner
   Preset XMPS_*         sg13_lv_nmos 1u / 0.13u         2 kOhm at VPRE
   Clamp XMCP_*          sg13_lv_pmos 8u / 0.13u, ng 2   5 time constants within PT
   Clamp XMCN_*          sg13_lv_nmos 1u / 0.13u         fixed
   Sink XMSK_*           4 units of 1u / 2u, 4 uA        settling (Section 8)
   Plate TGs             2u / 4u at 0.13u                the first sizes, 22 kOhm limit
   Sample TGs XMT*       2u / 4u at 0.13u                the first sizes, 22 kOhm limit
   X reset, share        sg13_lv_nmos 1u / 0.13u         6.5 kOhm at VCMA
   CF XCF1, XCF2         cap_cmim 6u x 6u, 55 fF         kf of 0.59 with 60 fF per input
   ====================  ==============================  =====================================

The amplifier's input capacitance is a target of 60 fF per side until the
amplifier exists. The plate and sample gates still have the sizes of the
first netlist: their limit of 22 kOhm lets them through, although they
reach 20 kOhm near 0.6 V at ss_cold (Section 8).

4. Headroom
===========

HORIM solves the end of P1 for inputs of 0.35 V to 0.85 V at every corner:
Vg = VRST - kc (VRST - Vin) + kb (Vout - VPRE) and Vout = Vg - VGS(4 uA,
VSB = Vout). It fails, naming corner and device, when the output at 0.35 V
input is less than 0.15 V above VSS, when the clamp does not settle in
five time constants within PT, or when a budget line breaks. The windows are
given in the following table (build/horim/detect_report.txt).

.. table:: Windows at the end of P1

   ========  ========  ========  ==========  ==========  ===============  ======================
   Corner    VPRE (V)  kc        Vout(0.35)  Vout(0.85)  Clamp 5 tau      Follower VDS - VDsat
   ========  ========  ========  ==========  ==========  ===============  ======================
   tt        0.168     0.584     0.385 V     0.746 V     0.41 ns          340 mV to 702 mV
   ss_cold   0.129     0.603     0.249 V     0.621 V     0.55 ns          490 mV to 862 mV
   ss_hot    0.232     0.630     0.371 V     0.737 V     0.53 ns          317 mV to 684 mV
   ff_cold   0.128     0.537     0.438 V     0.791 V     0.30 ns          317 mV to 671 mV
   ff_hot    0.228     0.558     0.559 V     0.903 V     0.30 ns          149 mV to 494 mV
   ========  ========  ========  ==========  ==========  ===============  ======================

The clamp at ss_cold settles in 0.549 ns of the 0.55 ns PT, the narrowest
margin of the cell. At ff_hot with 0.85 V input the follower keeps only
149 mV above saturation, and the output sits at 0.90 V.

5. Gain
=======

The path gain G from the inputs to X+ - X- is kc_eff A_S kf. The hand
calculation at tt and 0.6 V uses the values of the report:

- Cc = 8.19^2 x 1.5 fF + 4 x 8.19 x 0.04 fF = 101.9 fF.
- The follower's cgg with the gate at VRST and the output at VPRE is
  71.8 fF, split as Cgs = 57.4 fF and Cgd = 14.4 fF; the clamp adds 0.9 fF.
- A_S = gm / (gm + gmb + gds + gds,sink) = 0.867 at 4 uA (gm 115 uS).
- kc_eff = 101.9 / (101.9 + 14.4 + 57.4 x 0.133 + 0.9) = 0.816, since the
  follower bootstraps Cgs.
- kf = 110 / (110 + 60 + 15) = 0.595.
- G = 0.816 x 0.867 x 0.595 = 0.421 V/V, positive: a higher input CM gives
  a higher X+ - X-.

HORIM predicts 0.421 at tt and 0.384 to 0.449 over the corners. The bench
measures 0.517 at tt and 0.481 to 0.517 over the corners (detect_gain of
detect_sweep, run of Section 7), 23 % above the prediction at tt and with
the same sign. The model takes cgg at the start of the hold window and a
fixed split of it; in the bench the gate rides up with the output, which
the linear model does not follow.

6. Supply current
=================

HORIM sums every line of the current budget at every corner. The lines
are given in the following table (build/horim/detect_report.txt).

.. table:: Budget lines (uA)

   ===========================================  ======  =======  ======  =======  ======
   Line                                         tt      ss_cold  ss_hot  ff_cold  ff_hot
   ===========================================  ======  =======  ======  =======  ======
   Sinks                                        16.0    16.0     16.0    16.0     16.0
   IBIAS, PB and VPRE branches                  6.0     6.0      6.0     6.0      6.0
   Output recharge                              29.8    24.5     25.9    33.9     35.1
   Drain recharge                               20.6    21.4     19.4    21.5     19.4
   Clamps and their drivers                     13.1    13.0     12.5    13.8     13.2
   PR drivers and their loads                   11.8    11.7     11.3    12.4     11.9
   P1 and share gates                           4.3     4.3      4.1     4.6      4.4
   Total                                        101.7   97.0     95.1    108.1    105.9
   Bench, cm_diff (Section 7)                   141.0   136.2    128.7   142.1    147.0
   ===========================================  ======  =======  ======  =======  ======

The model misses 33 uA to 41 uA. It leaves out the drain and wiring
capacitance of the clock nodes, the crowbar current of the gates and the
sinks' pull on VPRE, and it takes gate capacitance at one bias point. The
bench current includes the 2 uA fed into IBIAS. The cell breaks its
130 uA line at four corners.

7. Figures per corner
=====================

The own rows of ``detect`` (signoff/cm_control.toml) are measured by
three benches on the schematic, because the cell is not laid out yet. The
figures are given in the following table, from ``signoff run
signoff/cm_control.toml`` of 2026-12-21 (spec/values.csv of that run).

.. table:: Own rows of detect on the schematic

   ====================================  ===========  ======  =======  ======  =======  ======
   Row                                   Limit        tt      ss_cold  ss_hot  ff_cold  ff_hot
   ====================================  ===========  ======  =======  ======  =======  ======
   charge_spread_fc (fC)                 1            0.468   0.687    0.674   0.263    0.281
   charge_step_fc (fC)                   0.25         0.028   0.038    0.040   0.021    0.006
   hold_step_mv (mV)                     2            8.90    8.44     1.61    14.97    0.88
   charge_repeat_fc (fC)                 0.05         0.0006  0.0038   0.0047  0.0002   0.0008
   detect_cm_sensitivity_mv (mV)         3            3.06    19.80    10.85   1.27     0.87
   detect_offset_nominal_mv (mV)         +/-2         0.005   -21.22   -11.24  3.99     5.70
   detect_arrival_shift_mv (mV)          1            6.65    10.04    13.24   3.11     5.71
   cm_diff_error_mv (mV)                 +/-3         3.57    -6.03    0.96    2.75     -11.27
   detect_vref_current_ua (uA)           30           14.6    16.1     12.3    13.6     12.2
   detect_supply_ua (uA)                 130          141.0   136.2    128.7   142.1    147.0
   ====================================  ===========  ======  =======  ======  =======  ======

The charge rows hold at every corner. The sensors keep at most 0.69 fC of
differential charge spread from the nodes, and periods with and without P1
differ by 0.04 fC or less. Every row of the detected error misses at one
corner or more, most at ss_cold and ss_hot, and the supply misses at four
corners. These rows stay on signoff/pending with the figures above.

The fault clamp_without_pt, which drives the signal clamps from PR alone,
raises the charge spread to 1.79 fC to 2.20 fC and is caught by
charge_spread_fc on the schematic.

8. Design study
===============

Variants of the netlist were run through the same three benches at tt,
ss_cold and ff_hot. ``python3 studies/detect/variants.py`` writes the
netlists from studies/detect/base_detect.spice (the first netlist, with a
VB generator and plate switching from PRD) and from netlist/detect.spice,
and ``sh studies/detect/harness.sh benches/BENCH.sp CORNER TEMP
build/detect_study/netlists/NAME.spice NAME`` runs one bench with the
corner's libraries. The variants are listed in the following table.

.. table:: Variants

   ======  ===================================================================
   Name    Change
   ======  ===================================================================
   base    the first netlist: VB = VGS + VSG generator with 4 uA pull-up, 2 uA sinks
   prf     base with the plates switched from PRF, after the clamp release
   sink6   base with 6 uA sinks
   late6   base with 6 uA sinks and the followers enabled 0.55 ns after PR falls
   fourpc  base with four capacitors sampled against VCMA, precharged to VSS
   n2      this netlist (clamps to VRST, plates from PRF) with 2 uA sinks
   n4      this netlist as committed, 4 uA sinks
   n6      this netlist with 6 uA sinks
   nlf     n4 with the late enable of late6 and the four capacitors of fourpc,
           precharged through the output presets instead of extra switches
   prg     n4 with the VRST side of the plates opened on PRG, one inverter
           after PRF, so the VREF side is on before the VRST side is off
   prgw    prg with 8 um / 16 um plate gates
   ======  ===================================================================

The figures are given in the following table, in the order tt / ss_cold /
ff_hot (runs of 2026-12-21; base to n6 with a 20 ps largest step, nlf, prg
and prgw with the benches' 40 ps; fourpc's sweep did not run at ff_hot).

.. table:: Variant figures

   ======  ====================  ====================  ====================  =====================  ====================  =================
   Name    CM sensitivity (mV)   Offset (mV)           Arrival (mV)          False CM (mV)          Hold step (mV)        Supply (uA)
   ======  ====================  ====================  ====================  =====================  ====================  =================
   base    4.0 / 30.8 / 9.3      -3.2 / -31.8 / 4.6    13.8 / 21.1 / 18.7    3.0 / 11.0 / 14.2      6.3 / 3.3 / 0.6       136 / 140 / 127
   prf     4.7 / 32.2 / 7.8      -5.2 / -33.7 / 1.5    13.2 / 22.1 / 16.1    -0.2 / 8.1 / 11.2      6.5 / 3.5 / 0.6       142 / 145 / 133
   sink6   1.8 / 19.2 / 2.9      0.5 / -17.3 / 3.5     4.5 / 7.6 / 5.4       1.6 / 22.7 / 3.7       1.9 / 9.7 / 0.6       157 / 166 / 151
   late6   10.5 / 56.7 / 4.9     -13.6 / -51.2 / -5.7  3.5 / 7.0 / 2.5       0.9 / 19.1 / 2.5       3.8 / 4.0 / 0.6       166 / 167 / 165
   fourpc  4.6 / 36.8 / -        -2.8 / -8.9 / -       2.6 / 7.9 / -         -0.5 / 71.8 / 0.9      5.8 / 2.5 / 0.7       170 / 168 / 163
   n2      5.1 / 29.6 / 2.0      -3.6 / -35.4 / 5.7    14.8 / 25.6 / 9.2     1.4 / -7.2 / -13.4     9.3 / 5.0 / 1.0       131 / 127 / 135
   n4      3.1 / 20.2 / 0.8      0.1 / -21.2 / 5.9     6.7 / 9.6 / 5.5       3.6 / -6.1 / -10.9     8.9 / 8.4 / 0.9       141 / 136 / 147
   n6      2.7 / 16.5 / 1.4      0.5 / -17.0 / 5.6     4.6 / 6.2 / 4.3       1.9 / -12.9 / -9.1     3.8 / 8.8 / 0.9       152 / 145 / 160
   nlf     5.4 / 31.0 / 2.1      -5.5 / -31.4 / -0.2   2.1 / 4.6 / 2.2       5.0 / -11.9 / -2.8     4.9 / 8.1 / 1.4       151 / 142 / 173
   prg     2.9 / 19.3 / 0.8      -0.1 / -20.6 / 4.8    6.4 / 9.0 / 5.7       4.1 / -3.5 / -11.3     8.9 / 8.4 / 0.9       147 / 142 / 153
   prgw    1.8 / 9.0 / 1.2       -0.2 / -8.9 / 1.6     6.8 / 9.0 / 5.6       4.7 / -1.4 / -11.3     8.9 / 8.5 / 0.9       167 / 161 / 175
   ======  ====================  ====================  ====================  =====================  ====================  =================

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
4. The current model of HORIM misses 20 uA to 40 uA against every bench
   (Section 6), and no variant meets the 130 uA line.

The netlist keeps the two changes that hold at every corner and whose
reason is clear (clamps to VRST, plates from PRF), and 4 uA sinks, the most
that the sensor line of the budget allows. The next step is a sensor whose
outputs approach their levels from below in the sampled window at every
corner, for which the study points to an enable after the package and a
sampler that does not couple the outputs; design_review.rst, Section 7,
keeps the findings.

9. Benches
==========

All three benches drive PR, PT and P1 with the period of the plan (50 ps
edges) and start with PR and P1 high, so that the operating point holds the
sensor gates and X+ and X- on defined levels. The charge package is a
current ramp from 1.5 ns to 1.8 ns, so the node falls as the square of
time; the bench that moves it shifts the ramp by 100 ps either way. The
error amplifier inputs are 60 fF to VSS. VCMA is 0.45 V and IBIAS 2 uA at
every corner (build/horim/detect_bias.sp) until the amplifier and the bias
exist.

- ``charge_load`` runs one transient of 14 periods: two periods of warm-up,
  then the pairs (0.85 V, 0.35 V), (0.6 V, 0.6 V) and (0.35 V, 0.85 V) for
  four periods each. Ideal switches reset the nodes in PR and pull them to
  0.25 V from the 50 % point of PT, and a pair of bare nodes without the
  cell gives the reference charge. With reltol 1e-4, abstol 1e-13 and
  chgtol 1e-17 two identical periods agree within 0.005 fC; the own row
  charge_repeat_fc holds that resolution at 0.05 fC.
- ``detect_sweep`` runs 15 transients of 50 ns: the five levels at the
  nominal, early and late package, each stepping e from 0 to +20 mV and
  -20 mV and reading X+ - X- at the end of the sharing of the second P1 of
  each step.
- ``cm_diff`` runs the 0.6 V level with the same e steps for the gain and
  the reference sample, then INP at 0.85 V and INN at 0.35 V; it also gives
  the VDD and VREF currents over one 8 ns frame at e = 0.

The decks print only the measured samples, charges, node voltages and
currents, at 17 digits. ``horim post detect-sweep``, ``horim post
charge-load`` and ``horim post cm-diff`` (horim/src/detect_post.rs, run by
``signoff`` after each run) compute the figures from them and fail on a
missing, repeated or garbled value and on a zero gain. On the same tt run
they give the figures that the decks computed before, to every printed
digit.

The detect_sweep bench takes about 80 s a corner on one thread with a 40 ps
largest step; with a 20 ps step the figures moved by 0.1 mV or less at tt.
