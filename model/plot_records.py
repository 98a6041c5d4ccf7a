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


CORNER_ORDER = ["slow", "typical", "fast"]
CORNER_COLOUR = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}


def residual(table, png):
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True)
    for axes, setting, title in zip(panels, ("band", "qmc"), ("code 3, 0.6 V", "qmc setting")):
        for corner in CORNER_ORDER:
            points = [(float(r[3]), float(r[5])) for r in table if r[0] == corner and r[1] == setting]
            if not points:
                sys.exit(f"residual: {corner} {setting} has no rows")
            axes.plot(*zip(*points), ".", markersize=3, color=CORNER_COLOUR[corner], label=corner)
        axes.axhspan(-0.5, 0.5, color="0.9", zorder=0)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("untrimmed error (deg)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("residual after the search (deg)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def trim(table, png):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for corner in CORNER_ORDER:
        model = [(int(r[1]), float(r[2])) for r in table if r[0] == corner and r[3] == "model"]
        points = [(int(r[1]), float(r[2])) for r in table if r[0] == corner and r[3] != "model"]
        if not model or not points:
            sys.exit(f"trim: {corner} has no model curve or no transistor points")
        axes.plot(*zip(*sorted(model)), color=CORNER_COLOUR[corner], label=f"model, {corner}")
        axes.plot(*zip(*sorted(points)), "o", markersize=4, color=CORNER_COLOUR[corner],
                  label=f"transistors, {corner}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("quadrature error (deg)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


PLOTS = {"imbalance": imbalance, "tuning": tuning, "residual": residual, "trim": trim}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit("usage: plot_records.py imbalance|tuning|residual|trim TABLE PNG")
    PLOTS[sys.argv[1]](rows(sys.argv[2]), sys.argv[3])
