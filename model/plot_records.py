"""Plot the model's long records that model/records.tcl wrote."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def rows(path):
    table = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        table.append(line.split())
    if not table:
        sys.exit(f"{path}: no rows")
    return table


def imbalance(table, png):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for tank, colour in (("i", "tab:blue"), ("q", "tab:red")):
        model = [(float(r[1]), float(r[2])) for r in table if r[0] == tank and r[5] == "model"]
        points = [(float(r[1]), float(r[2])) for r in table if r[0] == tank and r[5] == "transistors"]
        if not model or not points:
            sys.exit(f"imbalance: tank {tank} has no model curve or no transistor points")
        axes.plot(*zip(*model), color=colour, label=f"model, {tank.upper()} tank")
        axes.plot(*zip(*points), "o", color=colour, label=f"transistors, {tank.upper()} tank")
    axes.set_xlabel("capacitance rise of one tank (%)")
    axes.set_ylabel("quadrature error (deg)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def tuning(table, png):
    corners = sorted({r[0] for r in table}, key=["slow", "typical", "fast"].index)
    figure, panels = plt.subplots(1, len(corners), figsize=(8.0, 3.2), sharey=True)
    for axes, corner in zip(panels, corners):
        for code in range(8):
            model = [(float(r[2]), float(r[3])) for r in table
                     if r[0] == corner and r[1] == str(code) and r[4] == "model"]
            ends = [(float(r[2]), float(r[3])) for r in table
                    if r[0] == corner and r[1] == str(code) and r[4] == "transistors"]
            if not model or len(ends) != 2:
                sys.exit(f"tuning: {corner} code {code} is incomplete")
            line, = axes.plot(*zip(*model), linewidth=1)
            axes.plot(*zip(*ends), "o", markersize=3, color=line.get_color())
        axes.axhspan(2400, 2484, color="0.85", zorder=0)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("imbalance", "tuning"):
        sys.exit("usage: plot_records.py imbalance|tuning TABLE PNG")
    {"imbalance": imbalance, "tuning": tuning}[sys.argv[1]](rows(sys.argv[2]), sys.argv[3])
