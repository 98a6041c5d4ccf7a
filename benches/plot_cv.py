"""Plot the varactor C-V runs that `make cv` collected, and list their figures."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURES = [
    "vgw_lo_v", "vgw_hi_v", "c_lo_ff", "c_hi_ff", "cnode_lo_ff", "cnode_hi_ff",
    "steep_vtune", "floor_ff", "floor_v", "inv_edge_v", "acc_edge_v",
]
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def read_columns(path, count):
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        sys.exit(f"{path}: expected {count} columns of data under a header")
    return [[float(row[column]) for row in rows] for column in range(count)]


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
        vtune, c_device, c_node = read_columns(run / "cv_tune.txt", 3)
        vgw, c_gw = read_columns(run / "cv_gate.txt", 2)
        line, = left.plot(vtune, [c / 1000 for c in c_device], label=corner)
        left.plot(vtune, [c / 1000 for c in c_node], linestyle="--", color=line.get_color())
        right.plot(vgw, [c / 1000 for c in c_gw], label=corner)

    # gate-to-well range that vtune covers
    right.axvspan(0.2, 1.0, color="0.9", zorder=0)

    left.set_xlabel("vtune (V), well on vss")
    left.set_ylabel("C of one node (pF)")
    left.set_title("device (solid), at the tank (dashed)", fontsize=8)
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
