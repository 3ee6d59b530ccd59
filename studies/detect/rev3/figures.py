# ============================================================================
# figures.py  detect_sweep figures of one study log, for quick reading
# ============================================================================
import re
import sys

values = {}
for line in open(sys.argv[1], errors="replace"):
    m = re.match(r"^([a-z_0-9]+) += (\S+)", line)
    if m and (m.group(1).startswith(("x_", "lift_", "xcm_", "gate_margin_"))):
        values[m.group(1)] = float(m.group(2))

x = lambda i, j, k: values[f"x_{i}_{j}_{k}"]
gain = (x(2, 1, 1) - x(2, 1, 2)) / 0.04
error = lambda i, j, k: x(i, j, k) / gain * 1e3
levels = sorted({int(k.split("_")[1]) for k in values if k.startswith("x_") and all(f"x_{k.split('_')[1]}_1_{s}" in values for s in range(3))})
sens = max(abs((error(i, 1, k) - error(2, 1, k))) for i in levels for k in (1, 2))
shift = max(abs(error(i, j, k) - error(i, 1, k)) for i in levels for j in (0, 2) for k in range(3) if f"x_{i}_{j}_{k}" in values)
print(f"G0 {gain:.4f}  offset {error(2, 1, 0):+.2f} mV  cm_sens {sens:.2f} mV  arrival {shift:.2f} mV")
for i in levels:
    lev = 0.35 + 0.125 * i
    g = (x(i, 1, 1) - x(i, 1, 2)) / 0.04
    lift = values[f"lift_p_{i}_1"]
    print(f"  {lev:.3f} V  gain {g:.4f}  E0 {error(i, 1, 0):+6.2f}  E+ {error(i, 1, 1):+6.2f}  E- {error(i, 1, 2):+6.2f}"
          f"  lift {1e3 * lift:6.2f} mV  C_L {lift / (0.9 - lev) * 1e3 if lev < 0.9 else 0:.1f} fF"
          f"  xcm {values[f'xcm_{i}_1']:.3f}  margin {1e12 * values.get(f'gate_margin_{i}', float('nan')):.0f} ps"
          f"  early {error(i, 0, 0) - error(i, 1, 0):+.2f} late {error(i, 2, 0) - error(i, 1, 0) if f'x_{i}_2_0' in values else float('nan'):+.2f}")
