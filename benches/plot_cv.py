"""Plot the varactor C-V runs that `make cv` collected, and list their figures."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURES = ["cmin_ff", "cmax_ff", "c_lo_ff", "c_hi_ff", "steep_vtune", "inv_edge_v", "acc_edge_v"]
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def read_columns(path):
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        sys.exit(f"{path}: expected two columns of data under a header")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def read_figures(path):
    found = {}
    for line in path.read_text().split("\n"):
        match = FIGURE_LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        sys.exit(f"{path}: no figure {', '.join(missing)}")
    return found


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plot_cv.py BUILD_DIR OUT.png CORNER...")
    build, out, corners = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    table = {}
    for corner in corners:
        run = build / corner
        for name in ("cv_tune.txt", "cv_gate.txt", "run.log"):
            if not (run / name).is_file():
                sys.exit(f"{run / name} is missing")
        table[corner] = read_figures(run / "run.log")
        vtune, c_tune = read_columns(run / "cv_tune.txt")
        vgw, c_gw = read_columns(run / "cv_gate.txt")
        left.plot(vtune, [c / 1000 for c in c_tune], label=corner)
        right.plot(vgw, [c / 1000 for c in c_gw], label=corner)

    # vtune window seen from the gate at vb = 0
    right.axvspan(-1.0, -0.2, color="0.9", zorder=0)

    left.set_xlabel("vtune (V), gate at 0 V")
    left.set_ylabel("C of one node (pF)")
    right.set_xlabel("gate-to-well voltage (V)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)

    width = max(len(name) for name in FIGURES)
    print(" ".join([f"{'':{width}}"] + [f"{corner:>9}" for corner in corners]))
    for name in FIGURES:
        print(" ".join([f"{name:{width}}"] + [f"{table[corner][name]:9.4g}" for corner in corners]))


if __name__ == "__main__":
    main()
