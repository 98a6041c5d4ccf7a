"""Plot the wake bench's slowest-phase record: plot_wake.py RUN_FOLDER PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

folder, png = Path(sys.argv[1]), sys.argv[2]
marks = {}
for line in (folder / "wake_marks.txt").read_text().splitlines():
    name, value = line.split()
    marks[name] = float(value)
for name in ("t_enable", "t_ready_slow"):
    if name not in marks:
        sys.exit(f"{folder}/wake_marks.txt has no {name}")

time, in_phase, quadrature = [], [], []
for line in (folder / "wake_slow.txt").read_text().splitlines()[1:]:
    fields = line.split()
    if len(fields) != 3:
        sys.exit(f"wake_slow.txt: unreadable line {line!r}")
    time.append((float(fields[0]) - marks["t_enable"]) * 1e9)
    in_phase.append(float(fields[1]))
    quadrature.append(float(fields[2]))
if not time:
    sys.exit("wake_slow.txt has no data")

ready = (marks["t_ready_slow"] - marks["t_enable"]) * 1e9
figure, (whole, detail) = plt.subplots(2, 1, figsize=(6.0, 4.2))
whole.plot(time, in_phase, linewidth=0.3, label="I")
whole.plot(time, quadrature, linewidth=0.3, label="Q")
whole.axvline(0, color="k", linewidth=0.8)
whole.axvline(ready, color="tab:green", linewidth=0.8)
whole.text(0.5, 0.62, "enable", fontsize=7)
whole.text(ready + 0.5, 0.62, f"ready {ready:.1f} ns", fontsize=7)
whole.set_xlim(min(time), max(time))
whole.set_ylabel("mixer gate (V, diff.)")
whole.legend(fontsize=7, loc="lower left")

window = [i for i, t in enumerate(time) if ready - 1.0 <= t <= ready + 1.5]
detail.plot([time[i] for i in window], [in_phase[i] for i in window], label="I")
detail.plot([time[i] for i in window], [quadrature[i] for i in window], label="Q")
detail.axvline(ready, color="tab:green", linewidth=0.8)
detail.set_xlabel("time from enable (ns)")
detail.set_ylabel("mixer gate (V, diff.)")
for axes in (whole, detail):
    axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(png, dpi=110)
