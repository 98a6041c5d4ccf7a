"""Writes small layouts with known rule margins, and the figures expected of each, for rule_margins_test.py."""

import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD_block": (7, 21), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}
TOP = "rule_case"


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


# Every N+ area sits at a known distance from its nearest tie, and every wide
# line has one neighbour that sets the margin plus some that must be ignored.
CLEAN = [
    # N+ strip whose far end is 16 um from its tie
    ("Activ", 0, 0, 15, 2), *tie(-5, -1, -1, 3),
    # N+ square whose far side is 18 um from its tie, with a PMOS well between that is no tie
    ("Activ", 50, 0, 52, 2), *tie(68, 0, 70, 2),
    ("NWell", 54, -1, 61, 3), ("Activ", 55, 0, 60, 2), ("pSD", 54.8, -0.2, 60.2, 2.2),
    # N+ square diagonally off a tie, 18.385 um from its corner
    ("Activ", 413, 13, 414, 14), *tie(400, 0, 401, 1),
    # NWell tap and nSD-blocked active, neither is N+ in the substrate
    ("NWell", 200, 0, 206, 6), ("Activ", 202, 2, 204, 4),
    ("Activ", 300, 0, 302, 2), ("nSD_block", 299, -1, 303, 3),

    # Metal1 line of two boxes, 0.25 from a neighbour over 5 um
    ("Metal1", 0, 10, 1, 22), ("Metal1", 0, 20, 1, 30),
    ("Metal1", 1.25, 12, 1.45, 17),
    # a short neighbour and an end-of-line bar, both 0.2 away over a run of 1 um or less
    ("Metal1", -0.4, 20, -0.2, 20.8), ("Metal1", -1, 30.2, 2, 30.4),
    # narrow lines at minimum space
    ("Metal1", 5, 10, 5.2, 20), ("Metal1", 5.38, 10, 5.58, 20),

    ("Metal2", 0, 10, 0.5, 20), ("Metal2", 0.8, 10, 1.0, 20),
    ("Metal3", 10, 10, 22, 40), ("Metal3", 22.7, 15, 22.9, 35),
    ("TopMetal2", 0, 100, 6, 160), ("TopMetal2", 12, 100, 18, 160),
]

VIOLATIONS = [
    # N+ strip 1 um from its tie at one end and 31 um at the other
    ("Activ", 0, 0, 30, 2), *tie(-3, -1, -1, 3),
    ("Metal1", 0, 10, 0.4, 20), ("Metal1", 0.6, 12, 0.8, 14),
    ("Metal2", 0, 10, 0.2, 20), ("Metal2", 0.4, 10, 0.6, 20),
    # third line 4 um from the second over 40 um only
    ("TopMetal2", 0, 100, 6, 160), ("TopMetal2", 10, 100, 16, 160), ("TopMetal2", 20, 100, 26, 140),
]

UNTIED = [
    ("Activ", 0, 0, 10, 2),
    ("Metal1", 0, 10, 0.2, 20),
]

CASES = {
    "clean": (CLEAN, {
        "exit": 0,
        "lu_b_nplus_count": 3, "lu_b_tie_count": 3, "lu_b_margin_um": 1.615,
        "m1_wide_count": 1, "m1_wide_margin_um": 0.03,
        "mx_wide_count": 2, "mx_wide_margin_um": 0.06,
        "mx_wide10_count": 1, "mx_wide10_margin_um": 0.1,
        "tm2_wide_count": 2, "tm2_wide_margin_um": 1.0,
    }),
    "violations": (VIOLATIONS, {
        "exit": 0,
        "lu_b_nplus_count": 1, "lu_b_tie_count": 1, "lu_b_margin_um": -11.0,
        "m1_wide_count": 1, "m1_wide_margin_um": -0.02,
        "mx_wide_count": 0, "mx_wide_margin_um": None,
        "mx_wide10_count": 0, "mx_wide10_margin_um": None,
        "tm2_wide_count": 3, "tm2_wide_margin_um": -1.0,
    }),
    # N+ with no tie anywhere can't be measured, so the script must fail
    "untied": (UNTIED, {
        "exit": 1,
        "lu_b_nplus_count": 1, "lu_b_tie_count": 0, "lu_b_margin_um": None,
        "m1_wide_count": 0, "m1_wide_margin_um": None,
    }),
}


def write_case(directory, name, boxes, expected):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(directory / f"{name}.gds"))

    # None means the script must print no line of that name
    lines = [f"{key} = {'absent' if value is None else value}" for key, value in expected.items()]
    (directory / f"{name}.expected").write_text("\n".join(lines) + "\n")


def main():
    root = Path(__file__).resolve().parents[3]
    directory = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "rules_dev" / "cases"
    directory.mkdir(parents=True, exist_ok=True)
    for name, (boxes, expected) in CASES.items():
        write_case(directory, name, boxes, expected)
        print(directory / f"{name}.gds")


if __name__ == "__main__":
    main()
