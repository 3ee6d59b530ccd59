# ============================================================================
# unit_mismatch.py  Monte Carlo spread of the DAC unit current
# ============================================================================
#
# python3 studies/dac/unit_mismatch.py RUNDIR [corner]
#
# Writes RUNDIR/unit_mismatch.sp (200 units under one diode, kit mismatch
# models) from build/horim/sizes.json and design/dac.toml, runs ngspice and
# prints the figures.

import json
import os
import shutil
import subprocess
import sys
import tomllib

UNITS = 200
SEED = 11

run = sys.argv[1]
corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
with open("design/dac.toml", "rb") as handle:
    targets = tomllib.load(handle)
with open("build/horim/sizes.json", "rb") as handle:
    design = json.load(handle)["dac_unit"]
unit_current = f"{targets['unit']['current_ua']}u"
output_level = targets["unit"]["out_max"]


def device(section):
    return f"w={section['w']}u l={section['l']}u ng={section['ng']}"


source = device(design["source"])
switch = device(design["switch"])

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

lines = [
    f"* unit_mismatch.sp  {UNITS} DAC units, written by studies/dac/unit_mismatch.py",
    f".lib cornerMOSlv.lib mos_{corner}_mismatch",
    "vdd vdd 0 1.2",
    f"vout out 0 {output_level}",
    f"ibias vb 0 {unit_current}",
    f"xdiode vb vb vdd vdd sg13_lv_pmos {source}",
]
for k in range(UNITS):
    lines += [
        f"xs{k} m{k} vb vdd vdd sg13_lv_pmos {source}",
        f"xw{k} d{k} 0 m{k} vdd sg13_lv_pmos {switch}",
        f"vm{k} d{k} out 0",
    ]
lines += [".control", "set num_threads=1", f"set rndseed={SEED}", "op", f"let current = vector({UNITS})"]
lines += [f"let current[{k}] = vm{k}#branch" for k in range(UNITS)]
lines += [
    "let average = mean(current)",
    "let spread = sqrt(mean((current - average)^2))",
    "let unit_current_ua = 1e6 * average",
    "let unit_sigma_pct = 100 * spread / average",
    "let step_3sigma_units = 3 * sqrt(63) * spread / average",
    "echo unit_current_ua = $&unit_current_ua",
    "echo unit_sigma_pct = $&unit_sigma_pct",
    "echo step_3sigma_units = $&step_3sigma_units",
    ".endc",
    ".end",
]

os.makedirs(run, exist_ok=True)
shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), run)
with open(os.path.join(run, "unit_mismatch.sp"), "w") as handle:
    handle.write("\n".join(lines) + "\n")

result = subprocess.run(["ngspice", "-b", "unit_mismatch.sp"], cwd=run, capture_output=True, text=True,
                        env=dict(os.environ, PDK="ihp-sg13g2"))
figures = [line for line in result.stdout.splitlines() if " = " in line and line.split(" = ")[0] in
           ("unit_current_ua", "unit_sigma_pct", "step_3sigma_units")]
if result.returncode != 0 or len(figures) != 3:
    sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
    raise SystemExit("unit_mismatch: ngspice failed or printed no figures")
print(f"corner = {corner}")
print("\n".join(figures))
