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
       the sensor design. Not built yet (``horim:review:sensor_kickback``).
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
       sinks sized so that outputs can fall within 1.4 ns. Not built yet
       (``horim:review:differential_cm``).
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
       ss -40 C. Not built yet (``horim:review:sampler_switches``).
   * - R8
     - The four sensors with their flying-capacitor loads draw about 82 uA
       at tt with 3 uA sinks, about twice their 40 uA budget line
       (doc/review_cases.rst, Section 3).
     - HORIM's budget counts the sensors' recharge current from the sizes.
       Not built yet (``horim:review:sensor_current``).
   * - R9
     - At the same 0.6 V input, sensor P and sensor RP differ by 10 mV at
       ss -40 C, because the input of P steps at the start of the hold
       window and that of RP at the start of P1, and the followers do not
       settle within P1; the probe's offset reads -16.6 mV there
       (doc/review_cases.rst, Section 3).
     - The signal and reference sensors see the same input timing, or
       settle within P1 at every corner. Not built yet
       (``horim:review:sensor_timing``).
