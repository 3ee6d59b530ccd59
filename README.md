# HORIM

HORIM sizes, netlists and lays out the common-mode control path of a
charge-domain pipelined ADC on IHP SG13G2, with the kit's 1.2 V devices. Its
central block, `cm_control`, is a feed-forward CM charge control: charge
sensors on the stage N charge nodes, a flying-capacitor sampler, an error
amplifier and a CM adjust Gm stage whose tail comes from a 6-bit
common-centroid current DAC. It drives the gate of M_IFF in stage N+1. A
sub-1 V current-mode reference is the neighbour block.

This release holds the gm/ID and rppd tables that HORIM builds with ngspice
from the kit's models (`horim tables`, checked against direct points by
`horim check tables`), the table-based sizing of the DAC unit and of the CM
adjust stage (`horim size`), the Gm prediction for every DAC code and corner
(`horim predict`), and two laid-out cells that pass drc, lvs and pex of
`signoff run`: the 11 x 11 common-centroid DAC array (`horim tile`, with its
own checks `horim check centroid` and `horim check guard-ring`) and
`cm_adjust`, its core drawn by cells/cm_adjust_core.py and placed above the
array by `horim compose cm-adjust`. The charge sensors and the sampler form
the cell `detect` (two CM-averaging sensors, revision 3), sized by
`horim size` against the error amplifier and the bias, and held to its own
rows on the schematic by the benches charge_load, detect_sweep, cm_diff and
detect_offset on floating charge nodes; it is not laid out yet
(doc/detect.rst). The bench cm_path runs the assembled path (bias, detect,
error_amp, track_hold and the extracted cm_adjust) for 1.2 us from enable
and holds its in-circuit gain, the sign of the VFF change, the Gm of
every code at the X CM that the run ends with and the VDD current at
code 63 (doc/error_amp.rst, Section 6). Schematics come from `horim netlist`. The
last line of `signoff run` is SIGNOFF OPEN, not SIGNOFF PASS: what is not
built or not met yet is listed in signoff/pending.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make` | builds HORIM, the tables, the sizes and predictions, the layouts and the netlists into build/ |
| `make test` | runs HORIM's tests, the table check, the own layout checks and `signoff run signoff/cm_control.toml` |

`make unit-sizes` draws the DAC unit for every size case in
tests/cases/dac_sizes/ and runs the kit's DRC on each (slow, not part of
`make test`). `make subset-tables` rewrites the small tables of the unit
tests in tests/cases/tables/.

CI runs `.ci/run`, which installs what is missing, calls both commands and
prints signoff/pending.

The tools needed are Rust (cargo), KLayout with the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command of this
machine, which runs the kit's KLayout DRC, Magic and netgen LVS, extraction
and ngspice. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

The committed schematics in netlist/ (dac_array, cm_adjust, detect, bias,
error_amp and track_hold) are written by
`target/release/horim netlist --out netlist` and must equal the ones that
`make` builds. The tables (about 160 MB) are built on every machine and
never committed; doc/tables.rst describes them.

## Layout

| Folder | Contents |
|---|---|
| horim/ | the Rust crate and the `horim` command |
| design/ | design targets (TOML) |
| cells/ | KLayout Python scripts of the unit cell and the cm_adjust core |
| benches/ | ngspice sign-off benches |
| netlist/ | committed schematics, written by `horim netlist` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| studies/ | probe decks and scripts behind the documents |
| tests/ | fault patches (tests/faults/) and own test inputs |
| doc/ | design review table, studies and reports |
