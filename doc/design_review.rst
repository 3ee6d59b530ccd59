=========================
Design review of the plan
=========================

1. Scope
========

The plan of HORIM was reviewed before any design work, against the
specification tables, in three parallel reviews: ordinary operation, limits
and mode changes, and budgets. A second review of the plan, by reading only,
followed. This table keeps every finding that held, the change made to the
plan or the design, and the test or run that covers it. A finding whose test
or run does not exist yet says so, and its key in signoff/pending is given.

2. First review: serious findings
=================================

The serious findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 27 40

   * - No.
     - Failing case
     - Change
     - Covered by
   * - S1
     - At code 63 the CM adjust pair, fed straight from a resistor-loaded
       amplifier (output CM 0.67 V to 0.86 V), needs its source at 1.12 V to
       1.21 V. Rs and the DAC units are left without headroom and the top
       codes lose 40 % to 55 % of their current.
     - NMOS source followers shift the amplifier outputs down; VCMA comes
       from a replica. HORIM checks the code-63 stack and the amplifier stack
       at every corner and fails the sizing when either does not fit.
     - ``horim size`` checks the code-63 stack at every corner and fails,
       naming the corner (unit test
       ``a_stack_just_past_the_supply_fails_and_names_the_corner``); the
       worst stack is 1.138 V at ss_hot. gm_codes runs at all five corners
       on the extracted ``cm_adjust`` in ``signoff run`` (doc/cm_adjust.rst).
   * - S2
     - A 3.6 ns P1 at 250 MS/s spans a node reset. The sensor gate returns to
       VB and only the sink pulls the output back, which takes about 6 ns.
     - P1 and P2 are 1.6 ns pulses inside one hold window and the following
       reset window, at 125 MHz. Benches drive the inputs with the 4 ns node
       waveform.
     - Not built yet: the cm_sweep and offset benches
       (``cm_control:spec:cm_sensitivity_mv``, ``cm_control:spec:offset_mv``).
   * - S3
     - A 9 x 8 core has no centre site, so the LSB centroid lies half a pitch
       from the centre and the centroid check fails on a clean array.
     - A 9 x 9 core with the LSB on the centre site, 35 point-symmetric
       pairs of active units and 5 of dummies, in a dummy ring (11 x 11).
     - ``horim check centroid`` passes on the built array (every group at
       0.0000 um) and fails under the fault centroid_break in ``signoff
       run``; the unit test ``centroid_fails_with_the_lsb_one_site_off``.
   * - S4
     - In P2 a sensor with its gate at 1.1 V, its drain on VDD and its output
       pulled to VSS carries 0.6 mA to 4.4 mA.
     - A PMOS drain switch conducts only in P1; its drop enters the headroom
       report and its gate load the current budget.
     - Not built yet: the supply bench and a sensor bench that prints the
       follower current in P2 (``cm_control:spec:supply_current_ua``,
       ``horim:cell:charge_sensor``).
   * - S5
     - The Rs strap of rs_short_gain was drawn by the top composer, so the
       ``cm_adjust`` GDS, on which the Gm rows are held, did not change.
       With x = Gm2 Rs below 0.35 the Gm error stays under 15 % anyway.
     - The strap is drawn in the cm_adjust cell script. x at code 63 lies
       between 0.5 and 1.5 at every corner and HORIM prints it.
     - The faults rs_short_lvs and rs_short_gain (tests/faults/rs_short.patch
       on cells/cm_adjust_core.py) in every ``signoff run``; x at code 63
       lies between 0.62 and 1.00 and ``horim predict`` prints it for every
       code and corner (doc/cm_adjust.rst).
   * - S6
     - gm/ID against VGS has two roots for a target below its peak (one in
       leakage, with an absurd width) and none above it.
     - The lookup inverts only the branch above the peak and fails, naming
       corner and device, above it.
     - The unit tests ``gm_id_lookup_takes_the_branch_above_the_peak``,
       ``a_gm_id_target_just_above_the_peak_fails_and_names_the_device`` and
       ``a_gm_id_target_below_the_top_of_the_grid_fails`` on the committed
       table subset (horim/tests/tables.rs, doc/tables.rst).
   * - S7
     - Bias-derived currents scale as 1 / (R_B gm/ID), 1.46 times their tt
       value at ff 125 C, so a 296 uA budget at tt becomes 364 uA.
     - The budget is summed at every corner; the worst corner must stay at
       300 uA or less.
     - Not built yet: HORIM's budget report and the supply bench at ff_hot
       (``cm_control:spec:supply_current_ua``).
   * - S8
     - 135 long transients and 80 offset runs came to 75 minutes on two
       cores before DRC, LVS and extraction.
     - Benches start from a settled point and step e within one run; offset
       uses one short run per sample. Bench times are measured on the first
       extracted block.
     - The CI wall time is measured on a clean clone at every issue;
       doc/ci_budget.rst is not written yet (``horim:doc:ci_budget``).

3. First review: moderate findings
==================================

The moderate findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Change
     - Covered by
   * - M1
     - The supply figure came from the wake-up bench at code 32, 31 units
       below the largest tail, so a block at 360 uA would read about 330 uA.
     - An own bench ``supply`` at code 63.
     - Not built yet (``cm_control:spec:supply_current_ua``).
   * - M2
     - The follower's VSB reaches 0.83 V to 1.0 V at ff 125 C, beyond a
       0.4 V table axis.
     - VSB axis 0 to 1.2 V; a lookup outside the grid fails; check points at
       high VSB.
     - The VSB axis of ``horim tables`` runs to 1.2 V; the unit tests
       ``values_just_outside_the_grid_fail`` and
       ``lookups_just_outside_the_subset_grid_fail``; ``horim check tables``
       holds points at VSB of 0.9 V to 1.15 V (doc/tables.rst).
   * - M3
     - The kit's cards do not scale with finger width (0.455 V against
       0.535 V of VGS for the same 24 um PMOS in 3 fingers or one).
     - Finger width is a table axis; sizing picks a tabulated finger width
       and the netlist writer uses it.
     - Finger width is a table axis; ``horim size`` picks a tabulated finger
       width and a finger count for the DAC unit, and the netlist writer and
       the unit script take both from build/horim/sizes.json.
   * - M4
     - A_EA = gm RL ignores gds; at gm/ID 15 and L = 0.5 um the gain is 16 %
       below the formula.
     - A_EA = gm RL / (1 + gds RL), gds from the tables at the actual bias.
     - Not built yet (``cm_control:spec:gain_model_error_pct``).
   * - M5
     - The T/H filter removes only 14 % of a 10 MHz disturbance.
     - The design target is at least 75 % removal below 2 MHz.
     - A statement of the plan; no bench measures the loop band yet.

4. Second review
================

The second review raised six cases by reading the plan. Each was checked
with the shortest run that could show it, or by analysis where the part is
not built. The cases are listed in the following table; the rule each one
adds is kept with the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Case
     - Outcome
     - Rule and cover
   * - R1
     - Sensors clocked every other ADC period kick charge into the floating
       charge nodes in one period only, so odd and even samples differ.
     - Holds. In a probe with the plan's sensor values the node moves
       50.7 mV (58 fC) in a hold window with P1 and 0.4 mV without it, at
       0.85 V and tt 27 C, and 43.5 mV to 59.4 mV at ss -40 C and ff 125 C
       (doc/review_cases.rst, Section 2).
     - Rule for the sensors: the charge moved into a charge node in a
       period with P1 and in one without must agree within a limit set with
       the sensor design. Covered on the schematic of ``detect`` by the own
       rows charge_spread_fc, charge_step_fc and hold_step_mv of
       ``charge_load``: spread 0.26 fC to 0.69 fC and P1 step 0.04 fC or
       less at every corner; the hold step misses (up to 15.0 mV at
       ff_cold). The fault clamp_without_pt fails charge_spread_fc
       (doc/detect.rst, Section 7). The layout items stay on pending.
       Revision 3: the charge rows are met at every corner on the
       schematic (spread 0.16 fC to 0.60 fC, hold step 1.05 mV to 1.37 mV),
       and clamp_without_pt is no longer caught (Section 10, G8).
   * - R2
     - With INP and INN 0.5 V apart about 0.6 V, the sensor outputs push
       each other through the flying capacitors and the weak P1 sinks cannot
       pull them back, which gives a false CM error.
     - Partly. RP is pushed up by 1.6 mV to 2.4 mV, but the false CM error
       with 3 uA sinks is -0.90 mV at tt 27 C, -0.63 mV at ss -40 C and
       -2.21 mV at ff 125 C, mostly from the P and N followers' curvature;
       40 uA sinks bring ff 125 C to 0.56 mV (doc/review_cases.rst,
       Section 3).
     - Rule: a CM sweep with a 0.5 V differential input, held to 6 mV, and
       sinks sized so that outputs can fall within 1.4 ns. The own row
       cm_diff_error_mv (3 mV) on ``detect`` misses at ff_hot (-11.3 mV) and
       ss_cold (-6.0 mV) (``horim:review:differential_cm``). Revision 3:
       1.15 mV to 2.84 mV at four corners and 3.02 mV at ss_hot
       (``cm_control:spec:cm_diff_error_mv/schematic``, Section 10, K1).
   * - R3
     - The sign from input CM to VFF is not defined. Exchanging X+ and X-
       in both views passes every row, yet drives stage N+1 the wrong way.
     - Holds by analysis: every row is either a magnitude or referred to a
       gain of the same sign.
     - Rule: the port table states the direction of VFF for an input CM
       above VREF, and an own top-level check measures sign and size of the
       VFF change for e = +20 mV and -20 mV. Not built yet
       (``horim:review:vff_sign``).
   * - R4
     - The reference sensors switch Cc between VRST and VREF at 125 MHz and
       load VREF with about 17 uA, which a resistive reference output
       cannot absorb.
     - Holds. The two reference sensors push 18.2 uA into an ideal VREF at
       tt 27 C; a 30 kOhm source moves VREF by +238 mV on average, and only
       350 Ohm keeps the shift near 6 mV (doc/review_cases.rst, Section 4).
     - Rule: ``reference`` gets a buffered output sized for that load, the
       VREF load goes into the port table, and a bench joins ``reference``
       to the extracted ``cm_control``. Not built yet
       (``horim:review:vref_load``).
   * - R5
     - DAC monotonicity is simulated without mismatch, and the units have
       no matching budget. The step from code 31 to 32 has a spread of
       sqrt(63) unit sigmas.
     - Holds for the plan. The hand-sized unit of the first release
       (2 um / 2 um in 2 fingers) gave sigma(I)/I of 1.58 % at tt, so
       3 sqrt(63) sigma/I was 0.38 (a Monte Carlo study of 200 units).
     - Rule: HORIM sizes the unit for 3 sqrt(63) sigma(I)/I below 1. Done:
       ``horim size`` asks for 0.5 or less and gives 0.35, and a Monte Carlo
       study of 200 units gives 0.37 at tt (doc/dac_array.rst, Section 6).
       The own row ``gm_min_step_mismatch_pct`` runs gm_codes with 40
       mismatch samples on the extracted ``cm_adjust`` in ``signoff run
       signoff/cm_control.toml`` (run of 2026-12-20: every sample 39.4 % or
       more, doc/cm_adjust.rst).
   * - R6
     - The run budget counts offset samples at one corner, while the row
       binds at five; 275 runs at 40 s would take 92 minutes on two cores.
     - Open. The run count depends on how ``signoff`` runs Monte Carlo
       samples at the corners, which is measured on the first offset bench.
     - Rule: a limit of about 13 s per extracted transient run, met by
       extraction detail, time step and netlist size, is set before the
       block layout starts (``horim:doc:ci_budget``).

5. Findings of the review probes
================================

The probes of R1, R2 and R4 showed three more weaknesses of parts that are
not built yet. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - Rule and cover
   * - R7
     - With 1 um / 2 um kit gates as sampler switches the false CM error
       reaches -21 mV at ss -40 C, because neither flying capacitor settles
       (doc/review_cases.rst, Section 3).
     - The sampler switches are sized from the tables for settling at
       ss -40 C. HORIM prints the on-resistance of every switch over its
       range at every corner; the sample and plate gates reach 20 kOhm near
       0.6 V at ss_cold, and wider gates did not help there (finding D4,
       ``horim:review:sampler_switches``).
   * - R8
     - The four sensors with their flying-capacitor loads draw about 82 uA
       at tt with 3 uA sinks, about twice their 40 uA budget line
       (doc/review_cases.rst, Section 3).
     - HORIM's budget counts the sensors' recharge current from the sizes.
       Done in ``horim size``, but the model gives 95 uA to 108 uA where the
       bench measures 129 uA to 147 uA (finding D5,
       ``horim:review:sensor_current``). Revision 3: the model is within
       14 % of the bench's split in every group (Section 10, G7).
   * - R9
     - At the same 0.6 V input, sensor P and sensor RP differ by 10 mV at
       ss -40 C, because the input of P steps at the start of the hold
       window and that of RP at the start of P1, and the followers do not
       settle within P1; the probe's offset reads -16.6 mV there
       (doc/review_cases.rst, Section 3).
     - The signal and reference sensors see the same input timing, or
       settle within P1 at every corner. The own row
       detect_arrival_shift_mv (1 mV) misses at every corner, 3.1 mV to
       13.2 mV (finding D3, ``horim:review:sensor_timing``).

6. Review of the revision
=========================

The plan was revised after a review of the revision (V1 to V5). The cover
of each case in the built ``detect`` is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Case
     - Cover
   * - V1
     - A smaller clamp on the reference sensors gives them a different kc
       and a different gate step at release.
     - The netlist writer gives all four sensors the same clamp devices
       and the same NOR and inverter; the reference NOR has its PT input on
       VSS (unit test ``the_netlist_of_the_template_sizes``). The rows
       detect_offset_nominal_mv and detect_cm_sensitivity_mv on the
       schematic hold at tt and ff but miss at ss_cold and ss_hot
       (doc/detect.rst, Section 7).
   * - V2
     - The reference plates step when PR falls, before the charge package,
       as a step and not a ramp.
     - The benches move the package 100 ps either way and drive it as a
       current ramp; detect_arrival_shift_mv misses at every corner (finding
       D3).
   * - V3
     - The amplifier has only P2 to settle if its inputs are reset in P1.
     - Not built yet: the amplifier is the next issue
       (``horim:own:ea_settle``).
   * - V4
     - The wake-up budget has no line for VB and its capacitor.
     - Changed again: the clamps pull to VRST, which has no wake-up of its
       own in this block (finding D1).
   * - V5
     - The current budget did not close with the probe's sensors.
     - HORIM sums every line at every corner and fails the sizing above
       130 uA; the bench breaks 130 uA at four corners (finding D5).

7. Findings of the detect design
================================

Sizing and simulating ``detect`` found the following. Each was checked
with the benches and the studies of doc/detect.rst as it stood before
revision 3. The section numbers of doc/detect.rst cited in Sections 4 to 8
are those of that version; its studies are now Section 10 of the
document, and Sections 1 to 9 describe revision 3.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - Change and cover
   * - D1
     - VB cannot come from an NMOS source follower: a 20 um / 0.13 um
       sg13_lv_nmos with its gate on VDD and its source at 0.8 V carries
       35 nA at ss -40 C. The first netlist used a PMOS follower with a
       4 uA pull-up instead, and VB sagged from 0.93 V to 0.73 V under the
       clamp pulses (about 50 fC a sensor and period) at ss_cold.
     - The clamps pull to VRST, the ADC's low-impedance 0.9 V supply, which
       already takes the charge of the node resets. The charge spread and
       step rows hold at every corner with it. At ff_hot the follower keeps only 149 mV
       above saturation at 0.85 V input, which a lower clamp level would
       ease. Superseded by Section 8: with followers that run all the time
       the clamps pull to VDD.
   * - D2
     - The reference plates switched from PRD moved while the clamp was
       still opening, and the reference gate kept part of that step: 2.4 mV
       of offset at tt in a probe.
     - The plates switch from PRF, one inverter after PRB, once the clamps
       are open (unit test of the plate gates). detect_offset_nominal_mv is
       0.005 mV at tt.
   * - D3
     - The followers start to rise when PR falls, before the node and the
       reference plate fall, so the outputs reach their levels from above,
       where only the sink pulls. The sample then depends on the arrival of
       the package: 13.8 mV at tt with 2 uA sinks.
     - 4 uA sinks halve the shift at tt (6.7 mV). Open: an enable of the
       followers after the latest package, with a sampler that does not
       couple the outputs, is the next design step
       (``horim:review:sensor_timing``). Revision 3: the outputs of the two
       followers of Section 10 still come down through their sinks alone,
       and detect_sweep gives an arrival shift of 1.46 mV, 2.40 mV and
       3.00 mV at tt, ff_cold and ff_hot against 1 mV (K3), so the finding
       stays open (``horim:review:sensor_timing``).
   * - D4
     - At ss_cold and ss_hot the offset (-21.2 mV and -11.2 mV) and the CM
       sensitivity (19.8 mV and 10.9 mV) stay large. At ss_cold the
       reference plate floats for a moment between its VRST and VREF gates,
       is kicked to 1.35 V by their edges and settles through a VREF gate of
       20 kOhm near 0.6 V; 8 um / 16 um plate gates alone made the offset
       worse (-43 mV).
     - Open (``horim:review:sampler_switches`` and the detect rows on
       pending). Opening the VRST side after the VREF side is on and wider
       plate gates bring the ss_cold offset to -8.9 mV at 20 uA more
       (doc/detect.rst, Section 8); a VREF switch with a constant gate
       drive is the next step. Revision 3: the identical plate networks of
       Section 10 (K2) bring the offset without mismatch in detect_sweep to
       -1.12 mV at ss_cold and -0.31 mV at ss_hot, while the CM sensitivity
       of 8.55 mV at ss_cold (3.24 mV at ss_hot) against 3 mV stays open
       where HORIM gives the sample TGs 20 kOhm
       (``horim:review:sampler_switches``).
   * - D5
     - HORIM's current model gives 95 uA to 108 uA, the bench 129 uA to
       147 uA. The model leaves out clock-node wiring and drain
       capacitance, crowbar current and the sinks' pull on VPRE.
     - Open (``horim:review:sensor_current``); the supply row of
       ``detect`` stays on pending. A split of the bench current by group
       (doc/detect.rst, Section 6) puts the miss in the clock drivers: the
       PR drivers draw 34 uA against 11.8 uA modelled and the clamp drivers
       31 uA against 13.1 uA, while the follower lines are 9 uA below the
       model. Revision 3: closed, because HORIM's budget of Section 10
       agrees with the bench's split by group within 14 % at every corner
       (studies/detect/rev3/supply_split.sh, G7).
   * - D6
     - VPRE does not hold its level. While PR is high the four sinks pull
       the preset outputs and VPRE down, and the flipped follower sources
       only 1 uA: the operating point gives 5 mV at tt, and in operation
       VPRE sits near 0.3 V during PR against the 0.168 V of HORIM's
       report. With a late enable, VPRE at the enable differs with the
       package's arrival, and the gates keep the difference.
     - Closed by the always-on sensors of Section 8, which have no preset
       and no VPRE. Before that, sinks switched off during PR held VPRE to
       its generator but changed the rows little (n4g, doc/detect.rst,
       Section 9). Revision 3: the form of Section 10 has no preset and no
       VPRE either, so the finding stays closed.
   * - D7
     - The kick on the reference plates comes from the followers' own
       bootstrap. When a follower starts, its gate rises by about half of
       the output swing through Cgs, and a reference plate that is floating
       (n4, between its two gates) or held through a gate of some kOhm
       (v4, v5) is lifted with it: to 1.39 V at 0.35 V in n4 at tt, by
       0.1 V with 6 um / 12 um gates in v5. The signal node of the benches
       is an ideal source and is not lifted. In the ADC the node floats
       with about 1 pF and keeps the lift, while a driven reference plate
       returns. A study deck with the floating 1 pF nodes of charge_load
       and VREF at the level of a bare node (studies/detect/float_nodes.sp,
       n4, tt) gives nodes 30 mV to 40 mV above the bare node at the end of
       P1 and X+ - X- of 18.7 mV to 19.8 mV at e = 0 over 0.35 V to 0.85 V,
       36 mV to 38 mV at the input with the bench gain of 0.517, against
       -0.84 mV to 1.58 mV of X+ - X- with the ideal node sources of
       detect_sweep. The lift is charge of the sensor, which the clamp
       returns in PT, so the loop would set the CM charge about 37 mV off.
     - Open (``horim:review:bootstrap_kick``). D4's cause is this kick, not
       the edges of the plate gates alone. The detected-error rows miss
       with it (doc/detect.rst, Section 9, item 4). The rows and benches of
       the plan drive the nodes as ideal sources and do not see the
       floating-node offset. The change that removes it needs the same
       review as D8. Reference plates that float on 1 pF like the node
       would take about 75 uA each from VREF. Releasing the clamps and
       starting the followers inside PR, while the ADC still drives the
       node, keeps the bootstrap and its gate window off the node, but then
       the outputs must follow the falling node, which needs some 18 uA a
       follower for the settling of D8. Revision 3: closed, because every
       detect bench now drives floating 1 pF nodes loaded by HORIM's C_L,
       and the lift in detect_sweep lies within 0.14 mV to 0.25 mV of a
       straight line at every corner (Section 10, K4).
   * - D8
     - The flying-capacitor sampler settles a differential disturbance
       with about 0.9 ns at tt: CF1 in a loop of about 16 kOhm, mostly the
       two followers' 1/gm at 4 uA. The detected-error rows need about
       0.27 ns, which takes some 18 uA per sensor and much wider sample
       gates, over the 130 uA line. Three recorded attempts (sink current,
       plate switching, late enable; doc/detect.rst, Sections 8 and 9) did
       not meet the rows at every corner.
     - Open. The rows stay on pending with their best figures. The next
       step changes the architecture of Section 4.2 and takes a review
       first: a sampler in which the sensors do not settle differentially
       through the flying capacitors within P1, for example each output
       sampled on its own capacitor against a fixed level, with the
       flying connection made in the sharing phase. Revision 3: P1 now
       starts 2.4 ns into the period and the rows are read two P1s after
       each step, but the flying caps still keep about 39 % of the last
       sample in a probe on the first hand netlist and 24 % to 42 % by
       HORIM on the committed one, so the
       finding stays open (``horim:review:sampler_settling``,
       ``horim:detect:carry``).


8. Review of the always-on sensors
==================================

The studies of Section 7 replaced the sensors of the plan (Section 4.1 of
the plan: drain switch, output preset and gate clamp) by followers that run
all the time, with their drains on VDD and 8 uA sinks, and gate clamps that
pull to VDD through an 8 um PMOS with a half-width dummy on the gate
(doc/detect.rst, Sections 1 and 9). The drain switches, the presets and the
VPRE generator are gone. The change was reviewed by reading the plan, the
review cases and the new netlist before it was committed, and the findings
that were then checked by simulation carry the run that checked them. The
findings are listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - No.
     - Finding
     - Change and cover
   * - A1
     - The detected-error rows still miss. The outputs start each hold
       window at VDD - VGS and come down through the sink alone, and what
       is left when P1 starts settles through the flying capacitors (D3,
       D8).
     - Open; the rows stay on pending with the figures of doc/detect.rst,
       Section 7. The sink is a target of design/detect.toml, not sized
       from a settling model. Revision 3: HORIM now chooses the sinks with a
       slew and settling model, yet the rows of Section 10 still miss the
       arrival shift at tt and the ff corners (up to 3.00 mV in
       detect_sweep), the CM sensitivity at the ss corners (up to 8.55 mV in
       detect_sweep) and the false CM error at ss_hot (3.02 mV in cm_diff),
       and D3 and D8 stay open (``horim:review:sensor_timing``,
       ``horim:review:sampler_settling``).
   * - A2
     - The gates rise above VDD. When the node is reset from 0.25 V to
       VRST in 10 ps, the clamped gate of a signal sensor peaks at 1.59 V
       at tt, 1.61 V at ss_cold and 1.56 V at ff_hot (studies/detect/wave.sp
       with 5 ps steps, the new netlist, 2026-12-21), so the clamp's gate
       oxide sees up to 1.6 V and its drain junction to the n-well is
       forward-biased for a moment. The first netlist peaked at 1.31 V to
       1.35 V on the signal gates and 1.41 V to 1.55 V on the reference
       gates, whose plates were kicked while floating (D7).
     - Open (``horim:review:gate_overshoot``). No bench or row holds the
       peak gate voltage yet; the reset edge of the ADC and the kit's
       voltage limits for sg13_lv devices set what is allowed. Revision 3:
       closed by the own row gate_peak_v of charge_load, which reads 1.25 V
       to 1.27 V at the five corners against 1.3 V (Section 10, W5).
   * - A3
     - The floating-node lift of D7 is smaller but not gone: 15 mV, 10 mV
       and 5 mV at 0.35 V, 0.6 V and 0.85 V in the study variant c_vdd8 at
       tt (studies/detect/float_nodes.sp), against 30 mV to 40 mV in the
       first netlist. Its spread over the levels is larger than the CM
       sensitivity row would allow if the row used floating nodes.
     - Revision 3: closed as D7 (Section 10, K4). Before: open
       (``horim:review:bootstrap_kick``); float_nodes has not been
       run on the committed netlist at every corner. Revision 3: closed as
       D7, since the floating-node benches of Section 10 measure the lift
       and find it linear within 0.25 mV at every corner (K4).
   * - A4
     - ``detect`` has no enable. With the drain switches gone only IBIAS
       stops the followers, and the sinks are 16 times IBIAS, so the
       power-down current rests on IBIAS being pulled fully to VSS.
     - Open (``horim:stretch:pd_current_ua``); the constant-gm bias and
       its power-down come with the error amplifier. Revision 3: the bias
       now exists with its EN input and feeds IBDET, but ``detect`` still
       has no enable of its own, and the power-down row stays open
       (``horim:stretch:pd_current_ua``).
   * - A5
     - HORIM's current model gives 60 uA to 63 uA against 104 uA to 116 uA
       in the bench; the clock lines are 2 to 3 times low, as before (D5).
       The cell meets its 130 uA line in the bench.
     - Open (``horim:review:sensor_current``). Revision 3: closed as D5,
       with HORIM's total of 100.0 uA to 120.4 uA against 93.3 uA to
       119.3 uA in the bench split (Section 10, G7).
   * - A6
     - HORIM's VREF current (1.4 uA at 0.6 V) is about a quarter of the
       bench's; its kc_eff of 0.91 is higher than the bench's 0.73 to
       0.76.
     - doc/detect.rst, Section 2, gives the bench's figure beside the
       model's; the row's limit of 30 uA is more than four times the
       bench's 6.9 uA.
   * - A7
     - The clamps now return about 70 fC each at the end of PT to VDD, so
       a VDD bounce at that edge reaches the nodes through Cc. It is
       common to the P and N nodes to first order; the benches use an
       ideal VDD.
     - Open; the layout gives the four clamps one VDD strap with local
       decoupling (issue of the layout).
   * - A8
     - Each floating gate now carries p+ diffusion in an n-well on VDD
       (the clamp's drain and the dummy), whose leakage at 125 C and whose
       level-dependent capacitance load the gate. The dummy's capacitance
       also changes with the gate level.
     - The charge rows hold at every corner on the schematic
       (doc/detect.rst, Section 7); the extracted cell and guard rings come
       with the layout.
   * - A9
     - The clamp settles faster: the PMOS sees 1.2 V of gate drive at every
       corner, 192 Ohm to 330 Ohm, ten time constants in 0.24 ns to
       0.46 ns of the 0.55 ns PT.
     - charge_spread_fc and charge_step_fc (doc/detect.rst, Section 7) and
       the fault clamp_without_pt, which now gives 1.31 fC to 1.78 fC at
       the five corners against the 1 fC row (faults stage of the run of
       doc/detect.rst, Section 7). Revision 3: the clamp of C is held by
       the latch, and the fault is no longer caught (Section 10, G8).

9. Review of the amplifier's form
=================================

The error amplifier, the T/H and the bias were sized against the plan
(Sections 4.3, 4.5 and 4.6) and changed where the stack did not fit
(doc/error_amp.rst, Section 2). The first table lists the changes with the
runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - No.
     - Finding
     - Change and cover
   * - E1
     - With constant-gm currents and a flat gain, the drop across loads on
       VSS rises from 0.31 V (ss_cold) to 0.63 V (ff_hot): the follower's
       sink is in triode at ss_cold and no cascode fits at ff_hot.
     - Loads to a lifted node (NMOS diode) and degenerated NMOS bleeds;
       no cascode. HORIM's stack check from VCMA to VCMA + 60 mV (56 mV
       worst) and ea_ac at five corners.
   * - E2
     - A VCMA tapped from the replica's load tracks the drop across RL but
       not VSG: the pair and the tail run out of margin at opposite
       corners.
     - RK above the replica's load and a diode-connected replica pair
       device; HORIM's VCMA agrees with ea_ac within 16 mV at every corner.
   * - E3
     - A 10 um^2 pair meets the 70 fF row and misses the offset row, on
       which the fault ea_input_wide depends.
     - Pair of 24 um^2; ea_cin_ff stays on pending with its figures.
   * - E4
     - The bias core at 2 uA settled 100 ns to 116 ns after EN; its
       small-signal time constant was 25 ns.
     - Core at 4 uA with 0.5 um devices and SU held high in power-down;
       bias_start at five corners.

A reviewer then read the three cells, their benches and the sizing report,
and probed them with ngspice at tt and the corners named below, on the
netlists before the bias core change of E4 (2026-12-21). The findings are
listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - No.
     - Finding
     - Change and cover
   * - F1
     - VCMA settles within 1 % 628 ns after EN at tt and 672 ns at
       ss_cold, the differential output 388 ns and 450 ns: the 150 ns
       wake-up row cannot be met.
     - Open (horim:review:vcma_impedance); VCMA needs a low-impedance
       source and a smaller capacitor.
   * - F2
     - The bias currents settled 100 ns to 116 ns after EN, after a kick to
       20 times the final current; an EN glitch of 0.25 ns repeats it.
     - Core change E4 (bias_start at five corners). The glitch case is not
       benched.
   * - F3
     - VCMA is a node of 228 kOhm to 313 kOhm (RK and RR behind the replica
       device). With 27.5 fF flying capacitors and 6 fF of assumed plate
       parasitics, the reset kicks lifted VCMA from 0.347 V to 0.445 V at
       tt and left X 133 mV above the replica level.
     - VCR, the replica's node, is buffered onto VCMA by a PMOS pair of
       five units in unity gain, which sinks the reset charge; cm_path runs
       the assembled path from enable (doc/error_amp.rst, Section 6).
   * - F4
     - EN low draws 1.75 uA at ff_hot and 0.215 uA at ss_hot: MN2 and the
       start-up sense device leak against the pull-ups of NX and SU, and
       the amplifier's feed, followers and tail leak.
     - Open (bias_pd_ua on pending); footers on those branches.
   * - F5
     - The follower outputs sit 0.19 V to 0.25 V below the input CM of
       cm_adjust's sizing; its M2 margin falls to -35 mV to +8 mV and Gm(0)
       by 8 % to 15 %, which gm_codes cannot see.
     - A lift diode of 3 fingers puts the follower outputs 60 mV to 100 mV
       higher; cm_path holds the Gm of every code at the run's X CM
       (horim:cm_adjust:input_cm while a row misses).
   * - F6
     - The NMOS mirror outputs of the bias run 24 % to 37 % high (DIBL at
       0.6 V to 0.9 V against 0.26 V on MN1); with the real bias Gm(0) at
       tt is 19 % above HORIM's prediction.
     - IBEA is read at its own drain by HORIM, and IBDAC and IBOUT are
       sized at theirs (F11); the outputs still scale with the core
       (horim:cm_adjust:bias).
   * - F7
     - error_amp draws 29.4 uA at tt and 47.8 uA at ff_hot against 24 uA
       and 35 uA; with cm_adjust at code 63 and the plan's detect line the
       block comes to about 332 uA at ff_hot, over the 300 uA target.
     - Open (horim:review:supply_budget); the block's supply row is met
       (F11).
   * - F8
     - bias_start timed a bias that never started (47 ns) and ea_ac took
       the magnitude of the gain, so neither could fail on a dead bias or a
       lost inversion.
     - bias_start fails below 0.5 uA of final current; ea_ac prints the
       signed gain, which HORIM predicts negative.
   * - F9
     - The lift diode sits at 41 mV (ff_hot) and 114 mV (ss_hot), below
       saturation, so VL there is set by leakage-level currents.
     - The lift diode of 3 fingers sits at 0.14 V to 0.34 V (HORIM).
   * - F10
     - In continuous operation each reset returned the sharing's charge
       into VCMA, whose replica sits behind several hundred kOhm; VCMA and
       X climbed for 400 ns to 600 ns until the tail left saturation.
     - VCMA buffer (F3); the rows path_* of cm_path.
   * - F11
     - With the VCMA buffer the block drew 364.7 uA at ff_hot against
       350 uA; IBDAC ran 2.4 times its nominal there.
     - Bias outputs sized at their drains; cm_path row path_supply_ua.

10. Revision 3 of the detector
==============================

Revision 3 of the plan replaced the four sensors of Sections 7 and 8 by a
CM-averaging pair of followers (Sections 4.1, 4.2 and 4.6 of the plan).
Sensor C has its gate coupled to INP and INN through two half caps and
sensor R to two reference plates, and all four caps reach their sources
through identical plate networks. The clamp of C is held by a latch, and P1
runs from 2.4 ns to 3.35 ns at the end of the hold window. This section
gives the cover of the findings that came with the revision (K1 to K4 from
the probes that led to it, W1 to W5 from a reading of the revised plan) and
the cases that building the form found. It is the designer's own study,
made while the form was sized and built, and not an independent review.

The bench figures are from ``signoff sim --schematic`` on the committed
netlist (runs of 2026-12-21, 13:28 to 13:34), and the figures per level
from studies/detect/rev3/figures.py on the logs of those runs. HORIM's
figures are from its sizing report (build/horim/detect_report.txt), and the
study figures from the hand netlists and scripts of studies/detect/rev3.
Figures are at tt unless a corner is named.

The findings of the revision are listed in the following table, each with
the change made in ``detect`` and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding or failing case
     - Change and cover
   * - K1
     - The differential input reached four nonlinear followers before the
       flying caps averaged their outputs, and the false CM error of the
       four-sensor form reached 11.3 mV.
     - Sensor C takes INP and INN through two half caps of 80.9 fF, sensor R
       takes the reference plates PLRP and PLRN, and two followers replace
       the four. In cm_diff the false CM error is 1.15 mV (ff_hot) to
       3.02 mV (ss_hot), so the +/-3 mV row is met at four corners and
       missed by 0.02 mV at ss_hot
       (``cm_control:spec:cm_diff_error_mv/schematic``). The charge spread
       in charge_load is 0.16 fC to 0.60 fC against 1 fC.
   * - K2
     - Only the reference plates reached their sources through a switch that
       opened with the clamps, so the signal and reference gates were
       released into different impedances, which gave about 10 mV of offset
       at four corners.
     - All four caps reach their sources through the same network of a reset
       PMOS to VRST, a transmission gate to the source and a dummy
       transmission gate of the same size. In detect_sweep the offset
       without mismatch is -0.31 mV (ss_hot) to -1.34 mV (ff_cold), inside
       the +/-2 mV row at every corner.
   * - K3
     - The flying caps were joined to the outputs while the sinks were still
       pulling them down, and the difference settled through a loop of about
       0.9 ns, which gave an arrival shift of 3.6 mV to 5.3 mV.
     - P1 starts 2.4 ns into the period. HORIM trades the sink units with
       kc, CF and the sample TGs against its targets for settling, carry and
       offset inside the 130 uA line. In detect_sweep the arrival shift is
       0.49 mV (ss_hot) to 3.00 mV (ff_hot), so the 1 mV row misses at tt
       (1.46 mV), ff_cold (2.40 mV) and ff_hot
       (``cm_control:spec:detect_arrival_shift_mv/schematic``). By HORIM the
       outputs of the 40 um^2 followers slew on 8 sink units and settle
       2.6 ns to 3.6 ns after the late package, against the 0.8 ns window
       before P1 (``horim:review:sensor_timing``, ``horim:detect:settle``).
   * - K4
     - The detect benches drove the nodes from ideal sources, so a sensor
       that lifted a floating node went unseen, which hid 6 mV to 7 mV of
       offset and CM sensitivity on the four-sensor form.
     - Every detect bench drives floating 1 pF nodes, with a 100 Ohm reset
       switch in PR, a current ramp as the package, a 50 Ohm charge-out in
       PT and a bare pair beside. The package is set for a node loaded by
       HORIM's C_L, VREF sits at the level, and the tolerances are .option
       lines. HORIM gives C_L as 65.7 fF a node, and in detect_sweep the
       lift over VRST minus the level gives 64.9 fF to 65.4 fF from 0.35 V
       to 0.6 V. The lift lies within 0.14 mV (ff_hot) to 0.25 mV (ff_cold)
       of a straight line at each corner. At 0.85 V the lift is only about
       2.5 mV and its constant part sets the quotient (47 fF to 54 fF). C_L
       is about twice the 34 fF of the probe in Section 4.1 of the plan.
   * - W1
     - An amplifier pair sized for its own offset share puts 200 fF to
       300 fF across X+ and X-, which lowers kf and the path gain and raises
       the amplifier's input-referred share above what the 8 mV offset row
       allows.
     - The benches load X+ and X- with the netlist of error_amp, and HORIM
       prints every offset share for every candidate. In detect_sweep the
       path gain G0 is 0.176 to 0.190 at four corners and 0.157 at ss_cold.
       HORIM gives 0.207 at tt for a reading two P1s after a step, and the
       bench's 0.190 is 8 % below it. By HORIM the amplifier's share is
       2.73 mV to 3.72 mV sigma at the input, and the block's 3 sigma comes
       to 10.4 mV to 13.4 mV against the 8 mV row. The offset bench of the
       block is not built (``cm_control:spec:offset_mv``), and the follower
       offset storage of Section 4.2 of the plan is not part of this form.
   * - W2
     - Followers large enough for their offset share (about 28 um^2) raise
       the gate load that Cc, the clamps and the plate networks must match,
       and the detect current with it.
     - HORIM keeps only the candidates inside the 130 uA line and the VREF
       line, takes among them the one with the fewest missed targets and
       then the least offset, and fails the sizing when none fits. The
       followers are 20 um / 2 um in 10 fingers (40 um^2). In cm_diff the
       supply current is 94.6 uA (ss_cold) to 123.0 uA (ff_hot) against
       130 uA, and HORIM gives 100.0 uA to 120.4 uA. HORIM's list of missed
       targets keeps the followers' share at ff_hot, 1.46 mV sigma against
       1.4 mV (``horim:detect:follower_sigma``), and the offset of the
       detector misses its row (G6).
   * - W3
     - P1 ended 50 ps before PT, and the PMOS halves of the sample gates,
       driven through an inverter, turn off up to 80 ps after P1 falls at
       ss, so the 50 Ohm charge-out could start while they still conduct.
     - P1 runs from 2.4 ns to 3.35 ns, and detect_sweep prints the margin
       from the sample gates' turn-off to PT at every level. The margin is
       159 ps (ss_hot) to 171 ps (ff_cold and ff_hot). No row holds it.
   * - W4
     - The flying-cap plates' parasitics are charged to the sensor level in
       P1 and shared onto X, so the CM of X moves over the input range and
       can take the amplifier's pair or tail out of saturation, which ea_ac
       at VCMA does not see.
     - HORIM computes the X CM after the sharing at both ends of the range
       at every corner and checks the stack of error_amp there, and
       detect_sweep prints the X CM at every level. The bench gives 0.37 V
       (ss_cold, 0.35 V) to 0.69 V (ff_hot, 0.85 V), above HORIM's 0.31 V to
       0.60 V (G4). At HORIM's levels the tail of error_amp keeps 33 mV at
       ff_hot and 34 mV at ss_hot above saturation against 50 mV, and the
       check has not been run at the bench's higher levels
       (``horim:detect:x_cm``).
   * - W5
     - PT and PR abut, so a clamp made from PT or PR opens for the skew
       between the two edges while the reset lifts the node, and the gate
       rises by about 0.1 V more for 25 ps of skew.
     - The clamp of C is driven from a NOR latch that PT sets and PR clears,
       and the clamp of R from the same gates with VSS in place of the latch
       output, so both open one NOR delay after PR falls. HORIM gives a
       latch margin of 0.47 ns to 0.50 ns. The own row gate_peak_v of
       charge_load reads 1.25 V to 1.27 V at the five corners against 1.3 V.

Building the form found eight more cases. They are listed in the following
table, each with the change made or with the key under which it stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding or failing case
     - Change and cover
   * - G1
     - In the first hand netlist (6 um / 12 um plate TGs without dummies)
       the TGs' turn-on charge after PR landed on the floating nodes and
       pulled them down by a constant 6.5 mV to 8 mV, about 7 fC, at every
       level (studies/detect/rev3/hand.spice).
     - Each plate TG has a complementary dummy TG of the same size with
       source and drain on the source node, driven by the opposite phases.
       The node error fell to -0.45 mV in hand_a.spice. A half-size dummy on
       the reset PMOS as well overcompensated to -3.9 mV (hand_b.spice) and
       was dropped. On the committed netlist the pull is part of the lift
       that detect_sweep prints (K4), and the offset without mismatch holds
       at every corner (K2).
   * - G2
     - With the reset PMOS opened one gate after PR, together with the
       clamps, the plates floated for three to four gate delays until the
       TGs conducted. The clamps' release charge then lifted gates and
       plates by up to 90 mV, to a gate peak of 1.28 V (a probe in
       studies/detect/rev3).
     - The PR chain opens the clamps after one gate, the reset PMOS after
       three and the two halves of the TG after four and five, so the plates
       float for one gate delay only. The probe then gave gate peaks of
       1.22 V to 1.23 V, and gate_peak_v of charge_load holds the committed
       netlist at 1.25 V to 1.27 V (W5).
   * - G3
     - The flying caps keep about 39 % of the last sample through P1 (a
       probe on the first hand netlist, one P1 after a step reading 2.81 mV
       and two reading 3.91 mV). The time constant of the P1 loop is 2 CF (R_TG
       + 2/gm), in which the followers' 1/gm at 8 uA to 16 uA dominates.
     - The benches detect_sweep and detect_offset read the gain and the
       error two P1s after each step. HORIM models the carry as (1 - kf)
       exp(-(P1 - one gate delay) / tau) and gives 24 % (ff_hot) to 42 %
       (ss_cold) against its 2 % target, which no candidate inside the line
       reaches. Open (``horim:review:sampler_settling``,
       ``horim:detect:carry``).
   * - G4
     - The turn-off charge of the sample TGs lifts the floating flying-cap
       plates at the end of P1, to 1.0 V with 8 um / 16 um TGs, and the
       plates' parasitics share the lift onto X. In the study X sat at
       0.45 V to 0.69 V after the sharing against a VCMA of 0.25 V to 0.50 V
       (hand netlists of studies/detect/rev3).
     - Dummies on the sample gates moved the X CM by 10 mV to 50 mV only and
       were not kept. On the committed netlist detect_sweep gives 0.37 V to
       0.69 V. HORIM divides the X CM between VCMA and the sensor level on
       the plates, has no term for the turn-off charge and gives 0.31 V to
       0.60 V. Open with W4 (``horim:detect:x_cm``).
   * - G5
     - The followers' bulk is on VSS. While the gate holds still and the
       output slews, the bulk share of the follower's channel charge moves
       with the source and loads the output, so the 40 um^2 followers slow
       their own outputs on the sinks. The first HORIM model left this load
       out.
     - HORIM's output load counts the source junction and 0.2 of the
       follower's intrinsic cgg as the bulk share, with the sink drains and
       the sample TGs, 39.2 fF (ss_cold) to 49.3 fF (ff_hot). It gives
       2.6 ns to 3.6 ns of slew and settling after the late package (K3).
       The arrival shift in detect_sweep is largest at the ff corners, where
       HORIM's settling is shortest, so the model does not yet explain the
       order of the corners. Open (``horim:detect:settle``,
       ``horim:review:sensor_timing``).
   * - G6
     - By HORIM the mismatch of the sinks, not of the followers, sets most
       of the detector's offset. In detect_offset the sigma of 40 samples is
       3.15 mV (mean -1.4 mV, -10.84 mV to +8.04 mV at 3 sigma) against
       +/-5 mV. HORIM gives 2.25 mV, of which 1.75 mV comes from the sinks,
       1.34 mV from the followers, 0.18 mV from the switches and 0.40 mV
       from the rest.
     - HORIM prints the shares of the sinks and the switches for every
       candidate. The bench's sigma is 40 % above HORIM's, and no run has
       split it by device yet. Open
       (``cm_control:spec:detect_offset_mv/schematic``), with the change
       left to the next issue.
   * - G7
     - On the first HORIM netlist HORIM's C_L was 40 fF against the bench's
       49 fF to 52 fF, because the TG channel was left out. The plate TGs
       were too slow in PT there, and the charge spread reached 4.48 fC at
       ss_cold and 3.14 fC at ss_hot against 1 fC. Until the last model
       change HORIM's plate and PR-chain line read 22 % to 26 % above the
       bench split.
     - C_L counts the TG channel, 65.7 fF against 64.9 fF to 65.4 fF in
       detect_sweep (K4). The plate TGs are sized for 14 time constants
       within PT, and charge_load gives 0.16 fC to 0.60 fC. The budget takes
       the plate devices at their levels and pairs the TG channels with
       their dummies, and every group now lies within 14 % of the bench
       split (studies/detect/rev3/supply_split.sh), the largest at the
       plates at ss_cold. kc_eff is 0.650 by HORIM against 0.659 in a probe
       at tt.
   * - G8
     - The fault clamp_without_pt, which drives the clamp of C from PR
       alone, no longer fails charge_spread_fc. On the committed netlist the
       spread is 0.23 fC at tt and 0.45 fC at ss_cold with the fault against
       0.24 fC and 0.60 fC without it (studies/detect/rev3/run.sh on the
       patched netlist), and on the first HORIM netlist 0.57 fC against
       1.15 fC. A gate of C that floats in PT follows the average of the two
       nodes and moves only the CM charge. With the clamp on, the plate TG
       carries Cc/2 in PT, so the TG's level-dependent lag shows more with
       the clamp than without it.
     - Open (``cm_control:faults:clamp_without_pt``). The case is listed in
       tests/misses.md, and a fault and a row that fit the CM-averaging
       sensor are still to be chosen.
