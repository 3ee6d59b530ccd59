==========================================
cm_adjust: CM adjust transconductor
==========================================

1. Design
=========

``cm_adjust`` turns the held error voltage into a current into VFF, the
gate of M_IFF in stage N+1 ("A 12-bit 250-MS/s Charge-Domain Pipelined
Analog-to-Digital Converter with Feed-Forward Common-Mode Charge Control",
Section 3.2). A PMOS pair M1, M2 with rppd source resistors R1 = R2 = Rs
takes its tail from ``dac_array``: 8 always-on units and 63 switched units
of 0.7 uA, so the tail spans 5.6 uA to 49.7 uA over the 64 codes. An NMOS
mirror M3, M4 folds the pair into one output current into VFF. A PMOS
source M0 (I0 = 10 uA) and a diode-connected NMOS, a replica of M_IFF, set
VFF near 0.55 V at balance. The pair sits in its own n-well, tied to the
tail node, so that it has no body bias but the small drop across Rs.

The cell takes its bias as currents out of diode-connected devices inside
it. IBDAC feeds four DAC units, drawn as a diode with their switches on,
which set the gate line VB of the array. IBOUT feeds the diode of the I0
mirror (ratio 1 to 4). Until the constant-gm bias exists, the benches feed
the nominal currents at every corner (2.8 uA and 2.5 uA), and HORIM's
prediction uses the same currents. The ports are listed in the following
table.

.. table:: Ports

   ===========  =========  ==================================================
   Port         Direction  Function
   ===========  =========  ==================================================
   VDD, VSS     supply     1.2 V, ground; the array's rings
   INP, INN     input      gates of M1 and M2
   VFF          output     output current, replica diode of M_IFF
   SWN0..SWN5   input      DAC switch lines, low = on (the array's buses)
   IBDAC        bias       current out of the DAC reference diode, 2.8 uA
   IBOUT        bias       current out of the I0 bias diode, 2.5 uA
   ===========  =========  ==================================================

Gm of a code is dI(VFF)/dV(INP - INN) with VFF held at 0.55 V. It is
positive when the current into VFF rises with V(INP) - V(INN): a higher INP
turns M1 down, so the mirror takes less from VFF while M2 gives more. An
exchanged pair gives a negative Gm, which fails the ratio and model rows.
Which amplifier output drives INP is fixed at the top level, where VFF must
fall when the input CM lies above VREF.

2. Input level and headroom
===========================

M2 has its drain on VFF, so its source must sit at least one saturation
voltage above 0.55 V at every code, while the tail at code 63 must stay
within the 0.95 V compliance of the array. A first sizing with a fixed input
CM of 0.25 V left M2 with 29 mV of VSD at tt and code 0, and with its source
below VFF at ff 125 C, where it conducted backwards; the ratio there fell to
2.03. The spread of VSG(M1) over the corners (0.30 V to 0.50 V at code 63)
is larger than the window between the two limits, so no fixed input CM
serves all corners.

The input CM is therefore defined against a replica: a diode-connected
device of M1's size, its source and bulk held at 0.84 V, carrying the half
tail of code 32 (14 uA). Its gate sets the input CM, so the pair sources sit
near 0.84 V at every corner. The error amplifier's source followers will
have to deliver that level; until they exist, design/cm_adjust.toml holds it
and gm_codes builds the same replica. HORIM fails the sizing, naming the
corner, when the stack at code 63 (input CM, VSG of M1, the drop across Rs,
VDsat of the DAC unit and its switch drop) needs more than 1.2 V, when the
tail at code 63 lies above the array's compliance, or when M2 is less than
50 mV above its VDsat at any code.

3. Sizing
=========

``horim size`` sizes the stage from the gm/ID tables at tt 27 C for the
tail at code 63 (targets in design/cm_adjust.toml) and checks it at the five
corners of the specification. The sizes of the run of 2026-12-20 are given
below.

.. table:: Sizes

   ==================  ==============  ========  =========  =======  ================
   Device              Kind            W (um)    L (um)     Fingers  Note
   ==================  ==============  ========  =========  =======  ================
   M1, M2              sg13_lv_pmos    48        0.5        24
   R1, R2              rppd            1         7.9                 2100 Ohm at tt
   M3, M4              sg13_lv_nmos    5         1          5
   M0 (I0)             sg13_lv_pmos    4         1          4
   I0 bias diode       sg13_lv_pmos    1         1          1
   M_IFF replica       sg13_lv_nmos    0.5       1          1
   DAC reference       sg13_lv_pmos    2 / 0.5   2 / 0.13   1        4 units, switch on
   ==================  ==============  ========  =========  =======  ================

The pair is sized for gm/ID 18 at code 63, in moderate inversion, so that
its Gm grows faster than the square root of the tail. Rs is
chosen for x = Gm2 Rs of 0.8 at code 63 at tt. HORIM's figures at code 63
for every corner (``horim predict``, run of 2026-12-20) are given below; x
is printed for every code in build/horim/predict_report.txt.

.. table:: Stage at code 63

   ========  =======  ======  =====  =====  =======  =====  =======  ========  =====
   Corner    In CM V  Rs Ohm  VT V   VSG V  Stack V  x      Gm(0)    Gm(63)    Ratio
                                                            (uS)     (uS)
   ========  =======  ======  =====  =====  =======  =====  =======  ========  =====
   tt        0.457    2100    0.928  0.420  1.085    0.794  65.6     210.8     3.21
   ss_cold   0.374    2286    0.929  0.499  1.062    0.979  78.2     216.4     2.77
   ss_hot    0.482    2342    0.943  0.404  1.138    0.714  51.2     177.9     3.48
   ff_cold   0.469    2286    0.928  0.403  1.057    0.995  78.0     218.2     2.80
   ff_hot    0.581    1928    0.930  0.302  1.121    0.617  52.4     198.0     3.78
   ========  =======  ======  =====  =====  =======  =====  =======  ========  =====

x at code 63 lies between 0.62 and 1.00 and the ratio Gm(63) / Gm(0) is
2.77 or more at every corner, against the targets of 0.5 to 1.5 and 2.5.
M2 is 64 mV or more above its VDsat at every code (worst at code 0,
ff_hot).

4. Gm prediction
================

With its bulk on the tail, M1's small-signal current at a short-circuited
drain is i = gm vg - (gm + gmb + gds) vs, and vs = i Rs. Then

   Gm = Gm2 / (1 + Gm2 Rs),  Gm2 = gm / (1 + (gmb + gds) Rs),

exactly, with gm, gmb and gds of all fingers of M1 at half the tail, at its
VSD (drain at the mirror's diode voltage) and VSB (the drop across Rs), from
the tables of the corner, and Rs from the rppd table of the corner and
temperature. The tail of a code is (8 + code) unit currents, each unit
biased by the reference diode at its own VSD. ``horim predict`` writes Gm,
x and the tail of every code and corner, the bias currents and the input
CM to build/horim/predictions.csv.

The hand calculation at code 0, tt, from the table values that
``horim predict`` prints for M1 (2.79 uA, VSG 0.319 V, VSD 0.497 V, VSB
5.9 mV):

   gm = 78.563 uS, gmb = 15.008 uS, gds = 0.235 uS, Rs = 2099.6 Ohm

   Gm2 = 78.563 / (1 + 15.243e-6 x 2099.6) = 78.563 / 1.03200 = 76.127 uS

   x = 76.127e-6 x 2099.6 = 0.1598, Gm = 76.127 / 1.1598 = 65.64 uS

which equals the prediction of 65.636 uS. Without the degeneration the
figure would be 78.6 uS (20 % higher), and gm_codes measures 69.0 uS on the
schematic (Section 5).

5. Benches
==========

benches/gm_codes.sp holds VFF at 0.55 V, biases the inputs at the replica's
level, sweeps a differential input of +-1 mV at every code in one dc sweep
(reltol 1e-5) and prints the signed Gm of every code, gm_min_step_pct (the
smallest step in percent of the magnitude of the mean step, so that a Gm
falling with the code gives a negative figure) and gm_ratio (largest over
smallest signed Gm). ``horim post gm-codes`` reads that output and
build/horim/predictions.csv for SIGNOFF_CORNER and prints
gm_model_error_pct, the largest magnitude of simulated / predicted - 1 over the 64
codes, with its code.

On the schematic (``signoff sim signoff/cm_control.toml gm_codes --corner
CORNER --schematic``, runs of 2026-12-20) every corner meets the three rows,
as given below.

.. table:: gm_codes on the schematic

   ========  ===============  ========  =====================
   Corner    Min step (%)     Ratio     Model error (%)
   ========  ===============  ========  =====================
   tt        41.2             3.04      5.14
   ss_cold   36.9             2.65      3.49
   ss_hot    43.6             3.29      4.33
   ff_cold   36.3             2.64      6.31
   ff_hot    46.9             3.40      10.76 (code 0)
   ========  ===============  ========  =====================

The largest model error is at code 0 at ff 125 C, where the simulated Gm is
58.1 uS against 52.4 uS predicted.

The own row ``gm_min_step_mismatch_pct`` runs gm_codes with the kit's
mismatch models, 40 samples at tt. On the schematic (``signoff sim
signoff/cm_control.toml gm_codes --corner tt --schematic --samples 40``, run
of 2026-12-20) the smallest step of every sample lay between 39.6 % and
42.0 % of the mean step.

6. Layout
=========

cells/cm_adjust_core.py draws the core from the kit's PCells with the sizes
of build/horim/sizes.json; ``horim compose cm-adjust`` places it 3.6 um
above the array, with TAIL over the array's output bar and the core's supply
pins over the right-hand ends of the array's rings, and wires TAIL, IBDAC
(the array's VB bus, extended on Metal3) and the supplies. The core measures
51.15 um x 24.10 um. Its floorplan, from the bottom, is given below.

.. table:: Core floorplan

   ========================  ==================================================
   Band                      Contents
   ========================  ==================================================
   Bottom                    R1 and R2 side by side between two dummy
                             resistors (both heads on the substrate ring); the
                             four reference units in a VDD well beside them
   Pair                      dummy, M1 half (12 fingers), M2 (24), M1 half (12),
                             dummy, in one n-well on TAIL with a tie strip
                             under the whole row
   Channel                   S1, S2, INP, INN, D1, VFF and IBOUT tracks
   Top                       M3 and M4 interdigitated between dummies with
                             substrate ties, the replica; M0 and its bias
                             diode in a VDD well
   ========================  ==================================================

A substrate ring runs round the core on VSS. M1 is split into two halves on
either side of M2, so that both share one centroid in one row. With an odd
finger count the two halves of M1 would differ by one finger, and with an odd mirror finger count (5 here) M3 and M4 lie 0.28 um
apart in centroid; the mirror error that this leaves is part of the model
error below. The kit's ntap1 draws nBuLay around its Activ, which sets the
3.2 um spacing between wells of different nets (NBL.c).

7. Sign-off
===========

``signoff run signoff/cm_control.toml`` (run of 2026-12-20) passed drc, lvs
(259 devices and 13 ports match) and pex (1684 fF of wiring) of
``cm_adjust``; its area figure is 9744 um2. gm_codes on the extracted cell
met the three rows at every corner, as given below.

.. table:: gm_codes on the extracted cm_adjust

   ========  ========  ========  ==============  ===============  =========
   Corner    Gm(0)     Gm(63)    Min step (%)    Ratio            Model
             (uS)      (uS)                                       error (%)
   ========  ========  ========  ==============  ===============  =========
   tt        69.0      209.6     41.2            3.04             5.14
   ss_cold   81.0      214.7     36.9            2.65             3.49
   ss_hot    53.4      175.9     43.6            3.29             4.33
   ff_cold   83.0      218.7     36.3            2.64             6.32
   ff_hot    58.1      197.3     46.9            3.40             10.77
   ========  ========  ========  ==============  ===============  =========

The smallest step with mismatch (``gm_min_step_mismatch_pct``, 40 samples at
tt on the extracted cell) was 39.4 % or more in every sample. The worst
model error, 10.77 % at code 0 at ff 125 C, leaves 4.2 points to the 15 %
row.

The three faults of the stage are caught in the same run. dac_msb_16
(tests/faults/dac_msb_16.patch: half of the MSB units become dummies in the
placement that both the tiler and the netlist writer use) gives a smallest
step of -1640 % to -1799 % of the mean step. rs_short_lvs and rs_short_gain
share tests/faults/rs_short.patch, a Metal1 strap across R1 in the core
script: lvs of ``cm_adjust`` fails (one rppd in the layout against two in
the schematic), and the model error rises to 23.1 % to 32.0 %, as x / (2 + x)
predicts for x of 0.6 to 1.0.

The bench holds one kit device that no layout holds: the replica of M1 that
sets the input CM (Section 2), which ``signoff`` notes. The bias currents are
the nominal ones at every corner. Both stand in for cells not built yet and
are listed in signoff/pending.
