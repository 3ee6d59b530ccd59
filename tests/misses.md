# Listed misses

Test cases that fail stay in the tests and are listed here, with what fails
and why. They do not fail CI.

| Case | What fails | Why |
|---|---|---|
| `horim check tables`, point 9 (sg13_lv_nmos ff -40 C, wf 1 um, L 1 um, VGS 0.445 V, VDS 0.15 V, VSB 0.1 V) | gm/ID 4.26 % and id/W 5.23 % off the direct point (limits 2 % and 3 %) | id still bends with VDS between the 0.1 V and 0.2 V grid points in moderate inversion; the interpolation is linear there |
| `horim check tables`, point 18 (sg13_lv_pmos ss 125 C, wf 2 um, L 0.18 um, VGS 0.505 V, VDS 0.15 V, VSB 0.3 V) | id/W 3.46 % off | the same |
| `horim check tables`, point 28 (sg13_lv_pmos ff 125 C, wf 4 um, L 4 um, VGS 0.305 V, VDS 0.15 V, VSB 0.05 V) | gm/ID 2.10 % and id/W 3.75 % off | the same |
| `horim check tables`, point 29 (sg13_lv_nmos ss -40 C, wf 0.5 um, L 1 um, VGS 0.655 V, VDS 0.075 V, VSB 0.1 V) | id/W 5.92 % off | triode: id bends between the 0.05 V and 0.1 V grid points |
| Fault clamp_without_pt (signoff faults stage) | spec:charge_spread_fc is met with the fault: 0.23 fC at tt and 0.45 fC at ss_cold against 0.24 fC and 0.60 fC without it (studies/detect/rev3/run.sh on the patched netlist, 2026-12-21) | the CM-averaging sensor of revision 3 sees only the average of the nodes, so a gate that floats in PT moves the CM charge alone; the fault stays in the list and on signoff/pending |

The table misses are from the run of 2026-12-20 and are marked in
tests/cases/tables/check_points.toml, so that the check reports them and
fails if one of them starts to pass. Sizing keeps VDS at 0.2 V or more, or
on a grid point (doc/tables.rst, Section 4). The fault case is from the
runs of 2026-12-21. No other case fails at present (cargo tests of
2026-12-21).
