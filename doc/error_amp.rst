==================================================
error_amp, track_hold and bias: the amplifying half
==================================================

1. Design
=========

``error_amp`` amplifies the detected CM error held on the flying capacitors
of ``detect`` ("A 12-bit 250-MS/s Charge-Domain Pipelined Analog-to-Digital
Converter with Feed-Forward Common-Mode Charge Control", Section 3). A PMOS
pair M1, M2 with its n-well on the tail drives two rppd loads RL. The loads
return to a common node VL that a wide NMOS diode holds a few hundred mV
above VSS, and an NMOS bleed in parallel with each load takes part of the
pair current. NMOS source followers shift the outputs down before the T/H.
A replica of one half (half tail, RL, a half-size diode and a
diode-connected copy of M1 that carries the bleed current) makes VCMA, the
input CM that the sampler resets X+ and X- to. The amplifier is inverting:
INP above INN gives OUTP below OUTN.

``track_hold`` connects each follower output to a small MIM hold capacitor
and the gate of the cm_adjust pair through a transmission gate while P2 is
high. The gate capacitance of cm_adjust's 48 um pair is most of the hold.

``bias`` is a constant-gm (beta-multiplier) cell: MN1 and MN2 (four times
MN1) with RB in MN2's source and a PMOS mirror. Its unit current is 2 uA at
tt and scales as about 1 / (RB gm/ID), from 0.67 times at ss_cold to 1.60
times at ff_hot. EN low pulls NX to VDD and NB to VSS and holds the
start-up off.

The ports are listed in the following table.

.. table:: Ports

   ====================  ==========  ===============================================
   Port                  Direction   Function
   ====================  ==========  ===============================================
   VDD, VSS              supply      1.2 V, ground
   error_amp INP, INN    input       amplifier inputs (X+, X-), biased at VCMA
   error_amp OUTP, OUTN  output      follower outputs to track_hold
   error_amp VCMA        output      input CM for the sampler, decoupled by 0.6 pF
   error_amp IBIAS       bias        current into the NMOS bias diode (bias IBEA)
   track_hold P2         input       high: track
   track_hold OUTP/OUTN  output      hold nodes, the cm_adjust inputs
   bias EN               input       high: on
   bias IBEA, IBDET      output      2 uA sourced into error_amp and detect
   bias IBDAC, IBOUT     output      2.8 uA and 2.6 uA sunk from cm_adjust
   ====================  ==========  ===============================================

2. Why the form differs from the plan
=====================================

The plan (Section 4.3) puts the loads straight on VSS and a cascode on the
pair's drains. Neither fits the stack at every corner with the constant-gm
currents. With a flat gain, the drop across RL is A_EA / (gm/ID) and so
rises from about 0.31 V at ss_cold to 0.63 V at ff_hot (probes of
2026-12-21 with a 24 um / 0.75 um pair). At ss_cold the NMOS follower then
leaves its sink in triode, and at ff_hot the tail and the pair have no room
for a cascode or for the 60 mV movement of the input CM. The lift diode's
VGS falls with temperature while the drop across RL rises, so the output CM
stays at 0.49 V to 0.54 V over the corners (HORIM). The bleeds (0.67 of the
pair current at tt) lower the drop across RL at a given gain, which gives
the hot corners the headroom that the cascode would have taken. The cascode
is dropped, and the pair is cut to 10 um^2 a device to meet the 70 fF
input capacitance without it.

The replica first took VCMA from a tap on its load. That tap tracks the
drop across RL but not VSG, so the pair ran out of margin at ss_cold while
the tail ran out at ff_hot. RK between the replica's tail and its load,
with the replica pair device diode-connected below it, makes the pair's VSD
equal to the drop across RK plus a small VSG difference, whatever VSG is.

3. Sizes
========

HORIM sizes the three cells from design/error_amp.toml and design/bias.toml
with the tables (``horim size``); RL is set for 18.8 dB at tt and RK for a
pair margin of 155 mV at tt. The sizes are listed in the following table.

.. table:: Sizes (build/horim/size_report.txt)

   ======================  ===================================================
   Device                  Size
   ======================  ===================================================
   pair M1, M2             sg13_lv_pmos 10 um / 1 um, 5 fingers
   tail, replica tail      4 and 2 units of sg13_lv_pmos 32 um / 0.5 um
   bleeds, sinks           7 and 10 fingers of sg13_lv_nmos 2 um / 4 um
   IBIAS diode, PB feed    5 fingers each of the same unit
   followers               sg13_lv_nmos 16 um / 0.5 um, 8 fingers
   lift diodes             sg13_lv_nmos 160 um (pair) and 80 um (replica) / 0.5 um
   RL, RK                  rppd 0.5 um x 448.63 um (228 kOhm), 0.5 um x 344.98 um
   VCMA decoupling         cap_cmim 20 um x 20 um
   T/H switches            sg13_lv_nmos 4 um and sg13_lv_pmos 8 um / 0.13 um
   T/H hold                cap_cmim 3 um x 3 um
   bias MN1, MN2           sg13_lv_nmos 5 um and 20 um / 1 um
   bias RB                 rppd 1 um x 111.18 um (28.6 kOhm)
   ======================  ===================================================

4. Gain
=======

HORIM predicts A_EA = A_LS gm R_eff / (1 + gds R_eff), with R_eff the
parallel value of RL and the bleed's output resistance; VL is a virtual
ground for a differential signal. At tt the report gives gm = 71.45 uS,
gds = 0.788 uS, a bleed gds of 1.273 uS, RL = 227.96 kOhm and A_LS = 0.862.
By hand, R_eff = 1 / (4.387 uS + 1.273 uS) = 176.7 kOhm, gm R_eff = 12.62,
divided by 1 + 0.788 uS x 176.7 kOhm = 1.139 gives 11.08, and times A_LS
9.55 (19.60 dB), the figure HORIM prints. Without the gds terms the same
numbers give 16.3 x 0.862 = 14.0 (22.9 dB), so a dropped gds would show.

The predicted and simulated gains are given in the following table (ea_ac
on the schematic, ``signoff run signoff/cm_control.toml`` of 2026-12-21).

.. table:: Gain per corner

   ========  ============  ============  ===========  =============
   Corner    HORIM dB      ea_ac dB      error %      VCMA V (sim)
   ========  ============  ============  ===========  =============
   tt        19.60         20.49         10.7         0.528
   ss_cold   19.35         20.44         13.3         0.414
   ss_hot    19.51         20.24          8.8         0.604
   ff_cold   20.24         21.33         12.8         0.508
   ff_hot    20.01         20.57          6.7         0.701
   ========  ============  ============  ===========  =============

The bench lies 0.6 dB to 1.1 dB above HORIM at every corner. The pair
current is 9 % higher in the circuit than in the model, because HORIM reads
the PB feed at a fixed 0.6 V drain instead of its own level. A fix of that
level moved the sizing past the ±60 mV stack check and was not committed.

5. Own rows
===========

The own rows on the schematic are given in the following table (same run).

.. table:: Own rows

   ==============  =========  ===========================  =================
   Row             Limit      Bench                        HORIM at tt
   ==============  =========  ===========================  =================
   ea_cin_ff       70 fF      51.8 to 59.1 (tt 56.0), met  58.0 (4 % high)
   ea_offset_mv    ±2.5 mV    2.57 at 3 sigma, missed      3.5 (sigma 1.17)
   ea_settle       0.85       0.892 to 0.900, met          0.927
   th_step         0.4-0.7    0.556 to 0.646, met          not predicted
   bias_start_ns   20 ns      96.8 to 129.4, missed        not predicted
   bias_pd_ua      0.2 uA     0.0002 to 2.33, missed       not predicted
   ==============  =========  ===========================  =================

The offset of 40 samples has a mean of 0.01 mV and a sigma of 0.85 mV, so
the row misses by 0.07 mV. HORIM's sigma (1.15 mV to 1.19 mV) takes
0.98 mV for the pair alone from the kit's A_VT of 2.2 mV um; the bench
gives less than that, which is not understood yet. A larger pair would meet the offset and
miss the input capacitance. The start-up takes 97 ns to 129 ns because the
30 um pull-up lifts the start-up node slowly and the core overshoots to
about six times its current before it settles. The power-down current at
ff_hot is the leakage of the amplifier's tail and lift devices, which have
no power-down switches. All three stay on signoff/pending with these
figures.

6. Interface to cm_adjust
=========================

The follower outputs sit at 0.22 V to 0.43 V in ea_ac, 0.12 V to 0.17 V
below the input CM that gm_codes gives cm_adjust through its M1 replica
(0.37 V to 0.58 V). cm_adjust's M2 then keeps less than its 50 mV margin,
so the composition must either lift the followers or lower cm_adjust's
pair sources. The row ``horim:cm_adjust:input_cm`` of signoff/pending
holds the figures.
