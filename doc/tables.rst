=============================
gm/ID and rppd tables
=============================

1. Design
=========

HORIM sizes every device from tables that it builds with ngspice from the
kit's own models, never from square-law estimates. ``horim tables`` reads the
grid from design/tables.toml, writes one ngspice deck per corner into its own
run folder under build/tables/ with the kit's ``.spiceinit`` beside it, runs
the decks in parallel (one ngspice thread each, up to the number of cores)
and writes one table per device and corner. The tables are built on every
machine and never committed.

Each MOS deck loads its corner of cornerMOSlv once and holds one single-finger
instance of sg13_lv_nmos and sg13_lv_pmos for every finger width and L. The
PMOS gate, drain and bulk follow the NMOS sources through unity-gain
inverting sources, so one nested dc sweep (VGS inner, VSB outer) drives both
devices at once. The deck repeats that sweep for every VDS and temperature
and writes each sweep as a binary raw file. The grid is given in the
following table.

.. table:: MOS grid

   =============  ==========================================
   Axis           Values
   =============  ==========================================
   Corner         tt, ss, ff, sf, fs (cornerMOSlv)
   Temperature    -40, 27, 125 C
   Finger width   0.5, 1, 2, 4 um
   L              0.13, 0.18, 0.26, 0.5, 1, 2, 4 um
   VSB            0 to 1.2 V in 0.2 V steps
   VDS            0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 V
   VGS            0 to 1.2 V in 10 mV steps
   =============  ==========================================

A table holds 569,184 points per device and corner, each with eleven
quantities of the PSP operating point for one finger. A PMOS is stored in
magnitudes, like an NMOS. The kit's cards do not scale with finger width, so
a device is sized at a tabulated finger width with an integer number of
fingers, and id, gm, gds, gmb and the capacitances scale with the finger
count. The quantities are listed in the following table, in their order in
the file.

.. table:: Table quantities

   ==========  ====  ===================================================
   Quantity    Unit  Meaning
   ==========  ====  ===================================================
   id          A     channel current (the PSP ``ids``)
   gm          S     gate transconductance
   gds         S     output conductance
   gmb         S     bulk transconductance
   cgg         F     intrinsic gate capacitance, without the overlaps
   vth         V     threshold voltage
   vdss        V     drain saturation voltage
   cjd         F     drain junction capacitance (drain to bulk)
   cjs         F     source junction capacitance (source to bulk)
   cgdol       F     gate-drain overlap capacitance, fringe included
   cgsol       F     gate-source overlap capacitance, fringe included
   ==========  ====  ===================================================

The gate of a finger therefore loads its driver with cgg + cgdol + cgsol.
At sg13_lv_nmos tt 27 C, wf 1 um, L 0.13 um, VGS = VDS = 0.6 V and VSB = 0,
the ac run of tests/cases/tables/capacitance_point.sp gives 1.603 fF at the
gate, and the table gives 0.363 fF of cgg and 1.240 fF of overlap.

The junction capacitances belong to a lone finger, whose drain and source
are end diffusions 0.34 um long (z1 of the kit's subcircuit). In a device of
several fingers the inner diffusions are 0.38 um long and shared by two
fingers, so the finger count times cjd or cjs overstates their bottom part
by up to 1.8 times (0.34 um of diffusion a finger against 0.19 um).

A table file starts with a plain-text header, followed by the data as
little-endian 32-bit floats. The header lines are listed below.

.. table:: Table header

   ============  ======================================================
   Line          Contents
   ============  ======================================================
   ``#``         ``horim gm/ID table``, with the command and grid file
   kit           ihp-sg13g2
   corner        the corner of cornerMOSlv
   device        sg13_lv_nmos or sg13_lv_pmos
   fingers       1 (every value is per finger)
   quantities    id gm gds gmb cgg vth vdss cjd cjs cgdol cgsol
   units         A S S S F V V F F F F
   temp ... vgs  the axis values
   order         temp wf l vsb vds vgs quantity, the last running fastest
   data          f32le and the number of values
   ============  ======================================================

A table that lacks a quantity of this list, such as one written before the
capacitances were added, fails to load with the missing quantities named;
no quantity is ever read as zero.

The ten MOS tables take 250 MB (25.0 MB each, 15.9 MB before the four
capacitances). The runs of 2026-12-21 on this machine (``horim tables
--jobs 4``, 8 cores, other work beside them) built all thirteen tables in
100 s, against 75 s to 86 s for the seven quantities of before.

The build fails with a message and a non-zero exit, and leaves no table
behind, when the kit is missing under PDK_ROOT, when the grid names a kit
that is not installed (``nokit`` in the tests) or a corner that the corner
library does not have, when ngspice fails or reports an error, and when a
raw file holds fewer points than the grid, another VGS order or a value that
is not a number. Tables are written under temporary names and renamed only
when every deck has succeeded.

2. Lookup
=========

A lookup is made at a tabulated temperature, finger width and L. Between
grid points, id, gm and gds are interpolated on a log scale and every other
quantity on a linear one, linearly along VGS, VDS and VSB. A value outside
the grid on any axis, or an L, finger width or temperature that is not
tabulated, fails with the device, corner and axis named.

gm/ID is not monotonic in VGS. In weak inversion it sits on a plateau close
to 1 / (n kT/q), rises slightly to a peak and then falls through moderate and
strong inversion. The peak is 40.5 for a 0.5 um sg13_lv_nmos at ss -40 C and
23.0 at ff 125 C (VDS 0.6 V, VSB 0). ``vgs_for_gm_id`` inverts only the
branch above the peak. A target above the peak fails with the corner, device
and peak named, and a target below the value at the top of the VGS grid
fails as well. ``vgs_for_id`` finds the VGS for a current per finger.

3. rppd table
=============

Each deck of a cornerRES corner (typ, bcs, wcs) holds straight rppd bodies
(b = 0) of 2, 4, 8, 16 and 32 um at widths of 0.5, 1, 2 and 4 um, each
driven by 0.1 V. For every width and temperature a straight line is fitted to
R against L. Its slope times the drawn width gives the resistance per drawn
square, and half its intercept the head resistance of one end. A point more
than 0.5 % off the line fails the build. The figures at 1 um are given below.

.. table:: rppd at a drawn width of 1 um (Ohm per square, Ohm a head)

   ======  ===============  ===============  ===============
   Corner  -40 C            27 C             125 C
   ======  ===============  ===============  ===============
   typ     254.5 / 37.2     256.9 / 35.0     262.2 / 31.7
   bcs     229.0 / 37.2     231.2 / 35.0     236.0 / 31.7
   wcs     279.9 / 37.2     282.6 / 35.0     288.4 / 31.7
   ======  ===============  ===============  ===============

The head resistance scales as 1 / W, and the sheet resistance per drawn
square rises slightly with width because the model adds 6 nm to the drawn
width.

The 27 C figures were compared once with a hand calculation from the kit's
model card (resistors_mod.lib and cornerRES.lib): a sheet of 260 Ohm (typ),
234 Ohm (bcs) and 286 Ohm (wcs) over an effective width of 1.006 um gives
258.4, 232.6 and 284.3 Ohm per drawn square, 0.6 % above the table, and the
contact term rzspec / w of 35e-6 Ohm m gives 35.0 Ohm a head at 1 um, as in
the table.

4. Check against direct points
==============================

``horim check tables`` (part of ``make test``) simulates the 30 points of
tests/cases/tables/check_points.toml directly with ngspice, one deck per
corner, and compares them with the interpolated tables. Every point lies off
the VGS, VDS and VSB grids at a tabulated finger width, L and temperature.
The points cover both devices, the tt, ss and ff corners, every finger
width, every L, VSB up to 1.15 V, and gm/ID from 2.6 (strong inversion) to
21 (moderate inversion). A point passes when gm/ID is within 2 % and id per
width within 3 %. A point that misses stays in the list with its reason, is
reported as a listed miss and is entered in tests/misses.md. A listed miss
that starts to pass fails the check, so that the list stays true.

In the run of 2026-12-20, 26 points passed, with a worst error of 0.76 % on
gm/ID and 1.20 % on id per width (point 13, sg13_lv_pmos tt -40 C, L 0.13 um).
Four points are listed misses, given in the following table.

.. table:: Listed misses of the table check

   =====  ==============================  =======  =====  ==================
   Point  Device and corner               VDS      gm/ID  Error (gm/ID, id)
   =====  ==============================  =======  =====  ==================
   9      sg13_lv_nmos ff -40 C, L 1      0.15 V   10.0   4.26 %, 5.23 %
   18     sg13_lv_pmos ss 125 C, L 0.18   0.15 V   13.2   1.42 %, 3.46 %
   28     sg13_lv_pmos ff 125 C, L 4      0.15 V   13.8   2.10 %, 3.75 %
   29     sg13_lv_nmos ss -40 C, L 1      0.075 V  4.8    0.03 %, 5.92 %
   =====  ==============================  =======  =====  ==================

All four lie below the 0.2 V grid point, where id still bends with VDS and
the straight line between grid points is short of it. Devices that HORIM
sizes from the tables therefore keep VDS at 0.2 V or more, or sit on a
tabulated VDS. Switches, which run in triode, are sized from their
on-resistance at the lowest tabulated VDS (0.05 V).

5. Build speed
==============

The nested sweeps were timed against a per-point loop of the kind that
common techsweep scripts use: the same devices and bias points, with the
gate, drain and bulk sources altered in nested ``foreach`` loops, one ``op``
per bias point and its values appended to a binary raw file.
studies/tables/per_point.py writes that deck for a grid file, runs it and
HORIM's own deck for the same grid (written first by ``horim tables --grid
GRID --out build/study_speed/NAME/nested --jobs 1``) five times each, in
turn, on one ngspice thread, checks that both decks return every value of
every point, and prints the median wall times. Both decks save the eleven
quantities of Section 1. The runs of 2026-12-21 on this machine (ngspice-45,
other work running beside them) are given below; with the seven quantities
of before, the runs of 2026-12-20 gave ratios of 2.6 and 4.4.

.. table:: Nested sweeps against a per-point loop

   ===================================  ======  ========  =========  =====
   Grid                                 Points  Nested    Per point  Ratio
   ===================================  ======  ========  =========  =====
   tests/cases/tables/subset.toml       2904    0.408 s   1.068 s    2.6
   studies/tables/speed_grid.toml       94864   4.819 s   18.045 s   3.7
   ===================================  ======  ========  =========  =====

The second grid is the tt, 27 C slice of the full grid at two VDS values.
The small subset is dominated by the start of ngspice and the loading of
the models, which both decks pay once, so the ratio grows with the size of
the grid. The per-point deck spends its time in one ``op``, ``write`` and
``destroy`` a point. Its values agreed with the nested table within the
rounding of 32-bit floats on the small subset. The build time is a
benchmark and no test times it.

6. Tests
========

The unit tests of the table module (horim/src/table.rs) include an
interpolation on a table with unequal entries, a quarter of the way between
grid points on every axis. The fault ``interp_minmax_swap``
(tests/faults/interp_minmax_swap.patch) swaps the lower and upper ends of
every grid interval, and ``signoff run`` shows that this test then fails.
horim/tests/tables.rs builds the committed subset in tests/cases/tables/
(``make subset-tables`` rewrites it from subset.toml) and compares it byte
for byte, runs the failing builds of Section 1 (a missing kit, ``nokit``, a
corner ``xx``, an ngspice that exits 1 and a wrapper that halves the VGS
points), and holds the gm/ID lookup on the subset to both branches, to a
target 0.1 % above and below the peak and to values just outside the grid.

Two more unit tests of the table module hold the capacitances. A table of
the seven quantities of before fails to load with cjd, cjs, cgdol and cgsol
named. The four capacitances of the subset at one grid point agree with the
ngspice run of tests/cases/tables/capacitance_point.sp within 2 %, and cjd
and cgdol with hand figures from the kit's card within 25 %, which a factor
of 2 cannot pass. The figures are given in the following table.

.. table:: Capacitance check (sg13_lv_nmos tt 27 C, wf 1 um, L 0.13 um, VGS = VDS = 0.6 V, VSB = 0)

   ========  ========  ========  ==================================================
   Quantity  ngspice   By hand   Parts by hand
   ========  ========  ========  ==================================================
   cjd       0.339 fF  0.336 fF  bottom 0.274, STI edge 0.036, gate edge 0.026 fF
   cjs       0.414 fF  --        --
   cgdol     0.607 fF  0.653 fF  overlap 0.453 fF (lov 29.4 nm), fringe 0.200 fF
   cgsol     0.634 fF  --        --
   ========  ========  ========  ==================================================

The hand junction figure takes each zero-bias part of the card (cjorbot
0.976 fF/um2 over 0.34 um2, cjorsti 0.0253 fF/um over 1.68 um, cjorgat
0.030 fF/um over 1 um), each reduced by (1 + VDB / vbir) to the power p of
its part. The hand overlap is 3.9 e0 lov / toxov over 1 um plus cfrw; at
VGD = 0 the overlap region is partly depleted, and ngspice gives 7 % less.
