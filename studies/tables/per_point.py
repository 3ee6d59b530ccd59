# ============================================================================
# per_point.py  Per-point table sweep for the speed study
# ============================================================================
#
# python3 studies/tables/per_point.py [GRID]

import math
import os
import shutil
import statistics
import struct
import subprocess
import sys
import time
import tomllib

GRID = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/tables/subset.toml"
STUDY = os.path.join("build/study_speed", os.path.splitext(os.path.basename(GRID))[0])
NESTED = os.path.join(STUDY, "nested")
PER_POINT = os.path.join(STUDY, "per_point")
RUNS = 5
KIT_ROOT = "/opt/pdk"
ENVIRONMENT = {"PDK_ROOT": KIT_ROOT, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
QUANTITIES = ["ids", "gm", "gds", "gmb", "cgg", "vth", "vdss", "cjd", "cjs", "cgdol", "cgsol"]

with open(GRID, "rb") as handle:
    mos = tomllib.load(handle)["mos"]
if len(mos["corners"]) != 1:
    raise SystemExit(f"per_point: {GRID} must name one corner, the study times one deck")
corner = mos["corners"][0]


def values(axis):
    count = round((axis["stop"] - axis["start"]) / axis["step"]) + 1
    return [round(axis["start"] + index * axis["step"], 6) for index in range(count)]


def listing(numbers):
    return " ".join(f"{number:g}" for number in numbers)


# Bias axes
gates = values(mos["vgs"])
bulks = [0.0 - vsb for vsb in values(mos["vsb"])]
drains = mos["vds"]
biases = len(mos["temps"]) * len(bulks) * len(drains) * len(gates)

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# PMOS nodes mirror the NMOS ones, as in the horim deck
lines = [
    "* per_point.cir  one op per bias point, written by studies/tables/per_point.py",
    f".lib cornerMOSlv.lib mos_{corner}",
    "vg g 0 0",
    "vd d 0 0",
    "vb b 0 0",
    "egate gp 0 g 0 -1",
    "edrain dp 0 d 0 -1",
    "ebulk bp 0 b 0 -1",
]

# Devices
probes = []
for device in mos["devices"]:
    polarity = "n" if "nmos" in device else "p"
    nodes = "d g 0 b" if polarity == "n" else "dp gp 0 bp"
    for width_index, finger_width in enumerate(mos["finger_widths"]):
        for length_index, length in enumerate(mos["lengths"]):
            instance = f"x{polarity}_{width_index}_{length_index}"
            lines.append(f"{instance} {nodes} {device} w={finger_width}u l={length}u ng=1")
            probes.append(f"@n.{instance}.n{device}")
points = len(probes) * biases

# One plot per op
lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
lines += ["save " + " ".join(f"{probe}[{quantity}]" for quantity in QUANTITIES) for probe in probes]
lines += [
    f"foreach temperature {listing(mos['temps'])}",
    "option temp=$temperature",
    f"foreach bulk {listing(bulks)}",
    "alter vb dc=$bulk",
    f"foreach drain {listing(drains)}",
    "alter vd dc=$drain",
    f"foreach gate {listing(gates)}",
    "alter vg dc=$gate",
    "op",
    "write per_point.raw",
    "destroy all",
    "end",
    "end",
    "end",
    "end",
    ".endc",
    ".end",
]

# Deck and kit init
os.makedirs(PER_POINT, exist_ok=True)
shutil.copy(os.path.join(KIT_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), PER_POINT)
with open(os.path.join(PER_POINT, "per_point.cir"), "w") as handle:
    handle.write("\n".join(lines) + "\n")

# Nested deck from horim
nested = os.path.join(NESTED, f"run_mos_{corner}")
if not os.path.isfile(os.path.join(nested, "sweep.cir")):
    raise SystemExit(f"per_point: no {nested}/sweep.cir, run target/release/horim tables --grid {GRID} "
                     f"--out {NESTED} --jobs 1 first")

# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    start = 0
    while start < len(data):
        binary = data.find(b"Binary:\n", start)
        if binary < 0:
            raise SystemExit(f"per_point: {path} ends in a plot without data")
        text = data[start:binary].decode().splitlines()
        count = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        names = [line.split()[1] for line in text[text.index("Variables:") + 1:]]
        start = binary + len(b"Binary:\n")
        size = 8 * count * len(names)
        if start + size > len(data):
            raise SystemExit(f"per_point: {path} is cut short in plot {len(plots) + 1}")
        flat = struct.unpack_from(f"<{count * len(names)}d", data, start)
        plots.append({name: flat[column::len(names)] for column, name in enumerate(names)})
        start += size
    return plots


# Columns read @n.instance.model[quantity], some inside i() or v()
def counts(folder):
    tally = dict.fromkeys(QUANTITIES, 0)
    for name in sorted(os.listdir(folder)):
        if name.endswith(".raw"):
            for plot in read_raw(os.path.join(folder, name)):
                for vector, column in plot.items():
                    quantity = vector.rpartition("[")[2].partition("]")[0]
                    if quantity in tally:
                        tally[quantity] += sum(1 for value in column if math.isfinite(value))
    return tally


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

environment = dict(os.environ, **ENVIRONMENT)
setting = " ".join(f"{key}={value}" for key, value in ENVIRONMENT.items())


def run(folder, deck):
    # No stale raw files
    for name in os.listdir(folder):
        if name.endswith(".raw"):
            os.remove(os.path.join(folder, name))

    # Wall time
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    seconds = time.perf_counter() - start

    # Values per quantity
    tally = counts(folder)
    if result.returncode != 0 or any(tally[quantity] != points for quantity in QUANTITIES):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"per_point: ngspice -b {deck} in {folder} exited {result.returncode}, "
                         f"values per quantity {tally}, the grid holds {points}")
    return seconds


version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
times = {"nested": [], "per_point": []}

# Alternate the decks so drift in machine load hits both
for _ in range(RUNS):
    times["nested"].append(run(nested, "sweep.cir"))
    times["per_point"].append(run(PER_POINT, "per_point.cir"))

# Report
nested_median = statistics.median(times["nested"])
per_point_median = statistics.median(times["per_point"])
print(f"ngspice = {next(line.strip('* ') for line in version.splitlines() if 'ngspice-' in line)}")
print(f"points = {points}")
print(f"runs = {RUNS} each")
print(f"nested_runs_s = {listing(round(seconds, 3) for seconds in times['nested'])}")
print(f"per_point_runs_s = {listing(round(seconds, 3) for seconds in times['per_point'])}")
print(f"nested_median_s = {nested_median:.3f}")
print(f"per_point_median_s = {per_point_median:.3f}")
print(f"ratio_per_point_over_nested = {per_point_median / nested_median:.1f}")
print(f"nested_command = cd {nested} && {setting} ngspice -b sweep.cir")
print(f"per_point_command = cd {PER_POINT} && {setting} ngspice -b per_point.cir")
