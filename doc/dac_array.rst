==========================================
dac_array: 6-bit common-centroid DAC array
==========================================

1. Design
=========

``dac_array`` is the tail current DAC of the CM adjust stage. It holds 121
identical PMOS unit cells on an 11 x 11 grid: a 9 x 9 core of 71 active units
and 10 core dummies, inside one ring of 40 dummy units. Bit k switches 2^k
units onto OUT; 8 more units (Ib1) are always on. The LSB sits on the centre
site and every other group is made of point-symmetric pairs, so that every
group has its centroid on the centre site by construction.

Each unit is a current source and a series switch, both sg13_lv_pmos.
``horim size`` sizes both from the gm/ID tables (Section 6) and writes them
to build/horim/sizes.json, from which the unit script, the tiler and the
netlist writer take them. The sizes of the run of 2026-12-20 are given
below.

.. table:: Unit devices

   ==============  ======  ======  ========  ==========================
   Device          W (um)  L (um)  Fingers   Terminals
   ==============  ======  ======  ========  ==========================
   Current source  2.0     2.0     1         D = MID, G = VB, S = B = VDD
   Switch          0.5     0.13    1         D = OUT, G = SWNk, S = MID
   ==============  ======  ======  ========  ==========================

The switch gates are active low. A unit of bit k has its switch gate on
SWNk; an Ib1 unit has it on VSS. Dummies have every terminal on VDD. The
array ports are listed in the following table.

.. table:: Ports

   ===========  =========  ======================================================
   Port         Direction  Function
   ===========  =========  ======================================================
   VDD          supply     sources, n-well and well ties (n-well tie ring, Metal1)
   VSS          supply     substrate ring (Metal1) and the Ib1 switch gates
   VB           input      gate of every current source (Metal3 bus)
   SWN0..SWN5   input      switch gates of bits 0 to 5, low = on (Metal3 buses)
   OUT          output     sum of the switched currents (Metal2 bar)
   ===========  =========  ======================================================

2. Placement
============

``horim place`` prints the array, top row first (``..`` is a dummy, ``on`` an
Ib1 unit). The core dummies take the five outermost pairs. The active pairs
are dealt from the centre outwards, each to the group with the smallest share
of its pairs placed so far, so that every group spreads over every radius.

::

   .. .. .. .. .. .. .. .. .. .. ..
   .. .. .. b5 b2 b5 b5 on .. .. ..
   .. .. b5 b5 b5 on b4 b4 b4 b5 ..
   .. b4 b3 b5 b2 b5 b5 b4 b5 b3 ..
   .. b5 b1 b5 b3 b4 b5 b4 b5 b4 ..
   .. on b3 on b5 b0 b5 on b3 on ..
   .. b4 b5 b4 b5 b4 b3 b5 b1 b5 ..
   .. b3 b5 b4 b5 b5 b2 b5 b3 b4 ..
   .. b5 b4 b4 b4 on b5 b5 b5 .. ..
   .. .. .. on b5 b5 b2 b5 .. .. ..
   .. .. .. .. .. .. .. .. .. .. ..

3. Layout
=========

The unit cell is drawn by cells/dac_unit.py from the kit's SG13_dev ``pmos``
PCell. With the sizes above it is 5.99 um wide and 8.20 um high. The devices
sit in the lower part of the cell; nine horizontal Metal2 tracks run above
them and abut from cell to cell. The tracks and their heights in the cell are given below.

.. table:: Unit-cell tracks

   =====  ========  ====================================================
   Track  y (um)    Use
   =====  ========  ====================================================
   VDD    2.36      sources, well tie; dummy gates and drains
   VB     2.91      current-source gates
   VSS    3.46      switch gates of the Ib1 units
   SWN0   4.01      switch gates of bit 0, and so on up to
   SWN5   6.76      switch gates of bit 5
   =====  ========  ====================================================

The switch gate of every active unit is a Metal1 line under the seven
selector tracks. The tiler writes one cell per group (``dac_unit_b0`` to
``dac_unit_b5``, ``dac_unit_on``) that holds the unit and the single Via1 onto
that group's track, so a group can be found by cell name in the GDS. The
switch drain rises on a Via2 to a Metal3 column in each core column; the
columns meet a Metal2 bar above the array.

Every unit's switch gate runs under all seven selector tracks, and every
OUT column crosses them. A change of code therefore couples into the switch
gates of the other groups and into OUT. This is acceptable for a code that
is static while the block runs.

Every unit has its own n-well tie under the VDD track, because the kit's
latch-up rule LU.a allows at most 20 um from any p+ diffusion in the n-well
to a tie, and the array is 66 um wide and 90 um high. The array is then surrounded by an
n-well tie ring (0.6 um outside the units) and a substrate ring of Activ,
pSD, Cont and Metal1 (2.4 um outside). Row tracks carry VDD onto the well
tie ring and VSS onto the substrate ring at both ends, and VB and SWN0 to
SWN5 to Metal3 buses on the left. The cell measures 77.79 um x 97.30 um
(``horim tile``).

The array pins lie on three metals and on three sides: VB and SWN0 to SWN5
on the Metal3 buses at the left, OUT on the Metal2 bar at the top, and VDD
and VSS on the Metal1 rings. They are not on a routing grid yet. That must
change before the LEF abstract of ``dac_array`` is written
(``horim:view:lef``).

The unit script must draw any size on the 10 nm grid with fingers of 0.3 um
or more, because the table-based sizing may choose any of them. Wide cells
get extra well ties on their source strips, at most 10 um apart, and short
strips get wider Via1 pads to meet the Metal1 area rule. Eleven size cases in
tests/cases/dac_sizes/ (source L of 0.13 um to 4 um, 1 to 8 fingers, switch W
of 0.3 um to 2 um) are drawn by ``make -j4 unit-sizes``, which runs the kit's
DRC on both cells of each case (about 4 minutes a case, four at a time) and
is not part of ``make test``. A case prints "DRC clean", "clean except LU.b"
(a lone unit has no substrate tie) or the rules that failed, and a failed
unit script, DRC run or missing report fails the target. In the run of
2026-12-20 (all eleven cases, 617 s) both cells of every case were DRC
clean. LU.b did not fire on any cell: the kit's deck applies it to N+ Activ
in the p-well, and the unit holds PMOS devices alone.

4. Layout checks
================

``horim check centroid`` reads the array GDS and finds every unit by its
group cell. It takes the number of bits and of always-on units from
design/dac.toml, and fails when a group is missing, when a group holds
another number of units than the design (2^k for bit k, 8 for Ib1), when a
group is placed that the design does not have, and when any group's
centroid lies more than 0.1 um from the centre of all units. On a tie it
names the MSB first, then the lower bits, the always-on units and the
dummies.

``horim check guard-ring`` fails when Activ, pSD and Metal1 outside the
n-well do not form a closed ring around the units, when that ring crosses
the array, and when two neighbouring contacts on the ring lie more than
2 um apart. The distance is measured along the centre line of the ring,
halfway between its outer edge and the edge of the hole it encloses: every
contact centre is placed on that line and the stretch between neighbours is
taken along it, corners included. The 2 um limit is the project's own
choice, so that no point of the ring lies more than 1 um from a contact; the
kit's latch-up rules (LU.a, LU.b) only ask for a tie within 20 um. Both
checks print the group or the place that failed.

On the built array (``make test``, run of 2026-12-20) every group lies
0.0000 um from the centre (b5 is named), and the ring is closed with 924
contacts, the largest gap 0.645 um along it. The faults centroid_break and
guard_ring_removed (tests/faults/) are caught by the two checks in
``signoff run``.

5. Sign-off
===========

``signoff run signoff/cm_control.toml`` on this array (run of 2026-12-20 on
this machine, 8 cores) passed drc, lvs (242 devices and 10 ports match) and
pex (1582 fF of wiring capacitance); the sign-off figure
``dac_array.area_um2`` is 7586 um2. The checks of both listed cells took
20 s (drc), 3 s (lvs) and 3 s (pex), and the six faults of the configuration
142 s together.

6. Unit sizing
==============

The binary step from code 31 to 32 switches 32 units on and 31 off, so its
spread is sqrt(63) times the unit's. Every step stays positive at 3 sigma
when 3 sqrt(63) sigma(I)/I is below 1, and design/dac.toml asks for 0.5 or
less. ``horim size`` sizes the unit from the sg13_lv_pmos tables for the
targets of design/dac.toml, which are listed below.

.. table:: Unit targets

   ==============================  ====================================
   Target                          Value
   ==============================  ====================================
   Unit current Iu                 0.7 uA
   3 sqrt(63) sigma(I)/I           0.5 or less
   OUT level, highest              0.95 V (compliance of the array)
   Source VSD above VDsat          50 mV or more, every corner
   Switch drop at Iu               20 mV or less, every corner
   Candidates                      gm/ID 6 to 12, L 0.5 to 4 um,
                                   finger width 0.5 to 2 um
   ==============================  ====================================

For each candidate the source is sized at tt 27 C for the target gm/ID at a
VSD of 1.2 V less the highest OUT level and the switch drop, with the finger
count rounded to carry Iu. Its current mismatch is taken from the kit's
mismatch library (sg13g2_moslv_mismatch.lib, read by HORIM): sigma(I)/I is
the root sum of (gm/ID A_VT)^2 / WL, A_mu^2 / WL, (dW / W)^2 and
(dL / L)^2, with A_VT = 2.2 mV um, A_mu = 0.33 % um, dW = 4 nm and
dL = 2 nm for sg13_lv_pmos. At every corner of cornerMOSlv and at -40, 27
and 125 C, the unit is biased for Iu (its gate comes from a diode of the
bias) and its VSD is compared with the model's VDsat. The switch is the
narrowest finger whose on-resistance at the lowest tabulated VDS, with its
gate at VSS and its source at the highest OUT level, keeps the drop within
its limit. Of the candidates that meet every target, the one with the
smallest gate area is chosen, and on equal area the one with the larger
saturation margin. A routine that finds none fails and prints every
candidate with its reason. build/horim/size_report.txt holds the whole
report. The chosen unit of the run of 2026-12-20 is given below.

.. table:: Chosen unit

   ===============================  ===============================
   Figure                           Value
   ===============================  ===============================
   Source                           2 um / 2 um, one finger
   gm/ID at tt 27 C                 13.17
   sigma(I)/I, predicted            1.48 %
   3 sqrt(63) sigma(I)/I            0.35
   Worst saturation margin          54 mV (ss 125 C)
   Switch                           0.5 um / 0.13 um, one finger
   Worst switch drop                5.5 mV (ss 125 C)
   ===============================  ===============================

The compliance of 0.95 V comes from the CM adjust stage, whose pair sources
sit near 0.84 V so that M2 stays in saturation with its drain on VFF
(doc/cm_adjust.rst). It leaves the unit 0.25 V, which a unit at gm/ID 13
uses with 54 mV to spare at ss 125 C.

The prediction of sigma(I)/I was compared with a second simulation.
studies/dac/unit_mismatch.py places 200 units of the chosen size under one
diode with the kit's mismatch models (seed 11, 0.7 uA, OUT at 0.95 V,
27 C). Its figures of the run of 2026-12-20 are given below; at tt they lie
6 % above the prediction, inside the spread of a 200-sample estimate.

.. table:: Unit current spread, Monte Carlo

   ======  ===========  ==============  ====================
   Corner  Iu (uA)      sigma(I)/I (%)  3 sqrt(63) sigma/I
   ======  ===========  ==============  ====================
   tt      0.678        1.56            0.37
   ss      0.673        1.45            0.35
   ff      0.693        1.46            0.35
   ======  ===========  ==============  ====================

This is a study of the unit alone. The whole array is held to monotonic
steps under mismatch by the own row ``gm_min_step_mismatch_pct`` on the
extracted ``cm_adjust`` (doc/cm_adjust.rst).
