=====================================
Review cases for the sensors and VREF
=====================================

The second review of the plan raised cases about the charge sensors, the
flying-capacitor sampler and the switched VREF input of ``cm_control`` that
had not been simulated. Three of them were probed with short ngspice decks in
``studies/review/``. The sensors, the sampler and the reference are not built
yet, so the decks use the probe values of the sensor section with simple
switches around them. None of the figures below is a sign-off result, and no
bench of the block was run.

1. Probe set-up
===============

Every deck contains the same sensor, built from kit devices except for its
capacitors. Its parts are given in the following table.

=========================  ====================================================
Part                       Device or value
=========================  ====================================================
Follower                   sg13_lv_nmos w=20u l=0.5u ng=10, bulk on VSS
Coupling capacitor Cc      150 fF, ideal
Output load                120 fF, ideal
Sink                       mirror of sg13_lv_nmos 1u/1u units, 1 uA per unit
Drain switch, on in P1     sg13_lv_pmos w=4u l=0.13u ng=2
Gate reset to VB, in P2    sg13_lv_nmos 2u/0.13u with sg13_lv_pmos 8u/0.13u ng=2
Output pull-down, in P2    sg13_lv_nmos w=2u l=0.13u
Reference input switches   sg13_lv_nmos 10u/0.13u ng=4 with sg13_lv_pmos 20u/0.13u ng=8
VRST, VB, VDD              0.9 V, 0.85 V, 1.2 V
=========================  ====================================================

The decks repeat an 8 ns frame of two ADC periods, laid out as follows. P1
and P2 are 1.6 ns wide at 50 % with 50 ps edges, and the clocks and their
complements are ideal sources.

==============  ===================================  =======================
Interval        Charge node                          Clock
==============  ===================================  =======================
0 ns to 2 ns    reset to VRST                        P2 from 0.2 ns to 1.8 ns
2 ns to 4 ns    hold                                 none
4 ns to 6 ns    reset to VRST                        none
6 ns to 8 ns    hold                                 P1 from 6.2 ns to 7.8 ns
==============  ===================================  =======================

Two kinds of ideal switch are used, and both are named again where they
appear. The charge node of case 1 is driven through an ideal switch (10 Ohm
on, 1e14 Ohm off) because that switch belongs to the ADC. The sampler of
case 2 uses ideal switches (100 Ohm on) unless ``kitsampler=1`` selects kit
gates of sg13_lv_nmos 1u/0.13u and sg13_lv_pmos 2u/0.13u.

Each deck is run by ``sh studies/review/run.sh DECK CORNER TEMP``, which copies
the deck with its MOS corner and temperature changed, together with the kit's
``.spiceinit``, into ``build/review/`` and runs ngspice 45 in batch with
one thread. Only the MOS corner and the temperature were varied.

2. Case 1: sensor kick-back into the floating charge node
=========================================================

Deck ``case1_kickback.cir`` holds one sensor on a 1 pF charge node. The node
is driven to VRST in the reset windows and to its level for the first 150 ps
of each hold window, and then floats. The sensor moves the floating node
through Cc, by the bootstrap of its gate when P1 pulls its output up and by
the drain node that the drain switch charges to VDD. The movement is taken
from 50 ps after the node is released to 50 ps before the next reset. The
charge is the movement times 1.15 pF, which counts Cc as part of the node as
the review did. The ADC's own node switch, its charge injection and
its leakage were not simulated.

The following table gives the movement in the hold window without P1 and in
the hold window with P1, with the sensor output and gate at the end of P1
(deck ``case1_kickback.cir``, corners as listed).

===========  =====  ==========  ==========  ==========  ==========  ========  ========
Corner       Level  No P1 (mV)  No P1 (fC)  P1 (mV)     P1 (fC)     Out (V)   Gate (V)
===========  =====  ==========  ==========  ==========  ==========  ========  ========
tt 27 C      0.35   4.9         5.6         33.3        38.3        0.480     0.777
tt 27 C      0.60   2.4         2.8         42.3        48.7        0.670     0.997
tt 27 C      0.85   0.4         0.4         50.7        58.3        0.858     1.217
ss -40 C     0.35   5.3         6.1         25.7        29.5        0.341     0.718
ss -40 C     0.60   2.7         3.1         35.0        40.2        0.535     0.939
ss -40 C     0.85   0.4         0.5         43.5        50.0        0.727     1.160
ff 125 C     0.35   4.2         4.8         43.2        49.6        0.649     0.852
ff 125 C     0.60   2.1         2.4         51.7        59.4        0.834     1.071
ff 125 C     0.85   0.3         0.4         59.4        68.3        1.014     1.286
===========  =====  ==========  ==========  ==========  ==========  ========  ========

The node moves up in every case. Nearly all of the kick is in place at the end
of P1 and stays until the reset, because the 3 uA sink discharges the output
by only a few millivolts in the 0.2 ns that remain. The kick grows with the
level, by 18 mV over the input range at tt, so it is a signal-dependent error
and not a fixed offset. Odd and even samples differ by 50 mV at 0.85 V and
tt.

The small movement without P1 has its own cause. When the node steps from
VRST down to its level, the floating gate pulls the follower output, which
is left at VSS after P2, down to -0.16 V at 0.35 V (every corner). The sink
device then conducts in reverse and recharges the output, and that charge
returns to the node through Cgs and Cc. At ff 125 C and 0.85 V the gate
reaches 1.29 V at the end of P1, above VDD.

Verdict: **holds**. At 0.85 V the node moves by 50.7 mV (58 fC) in a hold
window with P1 against 0.4 mV without it (tt 27 C), and by 43.5 mV to 59.4 mV
at ss -40 C and ff 125 C (deck ``case1_kickback.cir``).

3. Case 2: differential input and sensors that cannot settle
============================================================

Deck ``case2_differential.cir`` holds four sensors and the flying-capacitor
sampler. The charge nodes of sensors P and N are driven by ideal sources (VRST
in the reset windows, the level in the hold windows), and the reference
sensors RP and RN take VREF = 0.6 V in P1 and VRST in P2 through their own kit
switches. The error amplifier, the T/H and sized sampler switches were
not simulated. In P1, CF1 is connected between the outputs of P and RP and CF2
between N and RN, while X+ and X- are reset to VCMA = 0.5 V. In P2 both
capacitors are connected across X+ and X-, each of which carries 50 fF to
VCMA. The sensor outputs keep their 120 fF load in addition to CF.

CF was chosen as 30 fF. With 25 fF of differential input capacitance this
gives kf = 2 CF / (2 CF + 25 fF) = 0.71, and the path gain divided by the
measured sensor gain gives 0.69 to 0.73. The path gain G is the sampled
differential for a common-mode step of 20 mV (0.59 V to 0.61 V on both
inputs). The sampled differential is the mean of X+ - X- at the end of P2 over
the last four frames. The false CM error is the sampled differential at
INP = 0.85 V, INN = 0.35 V minus that at INP = INN = 0.6 V, divided by G.

The results for each corner and sink are given in the following table (deck
``case2_differential.cir``, ideal sampler switches, and the kit-switch column
from the same deck with ``kitsampler=1``). RP and RN are the changes of those
outputs at the end of P1 against the 0.6 V run. The offset column is the
sampled differential of the 0.6 V run divided by G, and the VDD current
includes the sink reference branch.

========  =====  =====  ==========  =======  =======  ==========  ===========  ========
Corner    Sink   G      False CM    RP       RN       Offset      False CM,    VDD
          (uA)          (mV)        (mV)     (mV)     (mV)        kit (mV)     (uA)
========  =====  =====  ==========  =======  =======  ==========  ===========  ========
tt 27 C   3      0.515  -0.90       +1.7     -1.3     -5.9        -1.5         85
tt 27 C   5      0.509  -0.95       +1.3     -1.0     -5.4        -1.5         90
tt 27 C   10     0.511  -0.84       +0.7     -0.5     -4.7        -1.4         102
tt 27 C   20     0.511  -0.46       +0.4     -0.1     -4.5        -1.3         128
tt 27 C   40     0.499  +0.18       +0.1     0.0      -4.4        -1.2         178
ss -40 C  3      0.515  -0.63       +2.4     -1.7     -16.6       -20.9        72
ss -40 C  5      0.520  -0.13       +1.6     -1.2     -13.1       -22.4        76
ss -40 C  10     0.517  -0.06       +0.7     -0.4     -9.0        -25.7        88
ss -40 C  20     0.517  +0.06       +0.2     0.0      -6.5        -26.3        111
ss -40 C  40     0.508  +0.27       0.0      0.0      -5.6        -18.5        158
ff 125 C  3      0.502  -2.21       +1.6     -1.4     -3.2        -3.3         102
ff 125 C  5      0.501  -2.06       +1.4     -1.1     -3.1        -3.1         107
ff 125 C  10     0.498  -1.74       +0.9     -0.7     -3.2        -2.9         120
ff 125 C  20     0.499  -1.34       +0.5     -0.3     -3.4        -2.5         147
ff 125 C  40     0.501  -0.56       +0.2     -0.1     -3.4        -1.8         200
========  =====  =====  ==========  =======  =======  ==========  ===========  ========

The sensor outputs at the end of P1 with a 3 uA sink are given in the
following table (deck ``case2_differential.cir``, ideal sampler switches).

========  ======  ======  ======  ======  ===========  ===========
Corner    P (V)   N (V)   RP (V)  RN (V)  P at 0.6 V   RP at 0.6 V
========  ======  ======  ======  ======  ===========  ===========
tt 27 C   0.815   0.450   0.636   0.633   0.633        0.635
ss -40 C  0.688   0.317   0.515   0.511   0.503        0.513
ff 125 C  0.966   0.612   0.792   0.789   0.791        0.790
========  ======  ======  ======  ======  ===========  ===========

RP is pushed up, but by only 1.6 mV to 2.4 mV at the end of P1, and RN is
pulled down by nearly as much, so the reference average moves by 0.4 mV or
less. Most of the false CM error comes from the P and N sensors, whose
average at 0.85 V and 0.35 V falls below their output at 0.6 V (by 1.4 mV at
ff 125 C). A larger sink reduces it slowly. At ff 125 C the error stays above
1 mV up to 20 uA and reaches 0.56 mV at 40 uA, which costs about 100 uA more
VDD current in this probe. The VDD column also shows that the four sensors
with their CF loads draw 82 uA at tt with 3 uA sinks (85 uA less the 3 uA
reference branch), about twice the 40 uA of the budget. That current was not
broken down further.

Two findings lie outside the claim. With the 1u/2u kit gates in the sampler
the false CM error reaches -21 mV at ss -40 C, because the gates conduct
poorly near mid-supply at that corner and neither CF settles in P1 nor
shares fully in P2. The sampler switches therefore need sizing of their own
from the tables. Also, at the same input of 0.6 V, P and RP differ by 10 mV
at ss -40 C and 3 uA before the falling edge of P1. The input of P steps at
the start of the hold window while that of RP steps at the start of P1, and
the followers have not settled within P1. Part of the offset column also
arises at the falling edge of P1, which this probe shares between the sampler,
the drain switches and the reference input switches. That part largely cancels
in the false CM error but would count in the offset row.

Verdict: **partly**. RP is pushed up as claimed, but the false CM error from
the 3 uA sinks is -0.90 mV at tt 27 C, -0.63 mV at ss -40 C and -2.21 mV at
ff 125 C (deck ``case2_differential.cir``, ideal sampler switches), not
several millivolts. No larger sink is needed to stay within a few
millivolts, and about 40 uA is needed to bring ff 125 C below 1 mV.

4. Case 4: reference driving the switched VREF input
====================================================

Deck ``case4_reference_load.cir`` holds the two reference sensors with their
kit input switches, which take VREF in P1 and VRST in P2. VREF is an ideal
0.6 V source behind a resistor, with an optional decoupling capacitor from the
VREF node to VSS. Currents and averages are taken over the last four frames,
and the end of P1 is 10 ps before its falling edge. Only tt 27 C was run, and the ``reference`` circuit
itself was not simulated. In P1 the input plates of
Cc move from VRST down to VREF, and the bootstrap of the gates then pushes
more charge out, so the current flows into VREF.

The current and the shift of the VREF node are given in the following table
(deck ``case4_reference_load.cir``, tt 27 C). The last column is the change
of the RP output at the end of P1 against the ideal source.

===========  =========  ==========  ==========  ============  ===========  ==========
Resistor     Capacitor  Current     Charge per  Average       Shift at     RP output
                        into VREF   frame       shift         end of P1    shift
===========  =========  ==========  ==========  ============  ===========  ==========
0            none       18.2 uA     146 fC      0             0            0
30 kOhm      none       7.9 uA      63 fC       +238 mV       +576 mV      +435 mV
3 kOhm       none       17.5 uA     140 fC      +53 mV        +63 mV       +179 mV
350 Ohm      none       18.3 uA     146 fC      +6.4 mV       +0.2 mV      +6.0 mV
30 kOhm      10 pF      2.5 uA      20 fC       +74 mV        +99 mV       +72 mV
3 kOhm       10 pF      13.6 uA     109 fC      +41 mV        +50 mV       +37 mV
350 Ohm      10 pF      18.1 uA     145 fC      +6.3 mV       +10.2 mV     +8.4 mV
===========  =========  ==========  ==========  ============  ===========  ==========

Without decoupling the node is lifted as soon as P1 connects it. With
30 kOhm it reaches 1.26 V and is still at 1.18 V at the end of P1. With
3 kOhm it peaks at 1.08 V 0.3 ns into P1 and decays to 0.66 V, but the
followers have followed the peak up and their 3 uA sinks cannot bring them
back down within P1, so the RP output ends 179 mV high. The pushed current
falls as VREF rises (13.6 uA at 0.641 V, 2.5 uA at 0.674 V), so a plain
product of current and resistance overstates the averaged shift once the node
is decoupled. The current includes the charge of the 10u/20u input switches.
Note that the current flows into the reference, where a mirror current into
an output resistor can only take it through that resistor.

Verdict: **holds**. The two sensors push 18.2 uA into an ideal VREF (tt
27 C), and a 30 kOhm source moves VREF by +238 mV on average and by +576 mV
at the end of P1 without decoupling, or by +74 mV with 10 pF (deck
``case4_reference_load.cir``, tt 27 C). Only the 350 Ohm source keeps the
shift near 6 mV, which is already the size of the 6 mV CM sensitivity
limit.

5. What was not simulated
=========================

The probes leave the following out, and each can change the figures above.

- The error amplifier, the T/H and the loop. Case 2 stops at the sampled
  differential on a 50 fF per side capacitor model.
- Real sampler and reference input switch sizing. The gates used are probe
  choices, and the sampler is ideal unless stated.
- Clock buffers, clock overlap and early or late phases. All P1 switches
  open on the same ideal edge.
- The ADC's charge node driver, which is ideal in case 1 and an ideal source
  in cases 2 and 4.
- MIM, rppd and HBT corners, layout parasitics and Monte Carlo mismatch.
  Capacitors are ideal, and only the MOS corner and temperature were varied.
- Case 4 at corners other than tt 27 C, and the ``reference`` circuit itself.
