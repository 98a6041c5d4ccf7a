"""Worst margins of rule LU.b and of the wide-metal spacing rules on a GDS, as `name = number` lines."""

import math
import re
import sys

import klayout.db as kdb

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0
LU_B_TOLERANCE = 0.005
CIRCLE_POINTS = 128

# name, layers, width above, parallel run above, space (um)
WIDE_RULES = [
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mx_wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Neighbours are looked for up to this far beyond the required space. A wide
# line with none that close gets this as its margin, which is a lower bound.
SEARCH = 2.0


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"can't read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        raise RuleError(f"cell {top_name} in {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [kdb.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def reached(area, ties, radius):
    local = ties & kdb.Region(area.bbox().enlarged(radius + 1, radius + 1))
    if radius > 0:
        local = local.minkowski_sum(circle(radius))
    return (area - local).is_empty()


def farthest_from_ties(nplus, ties, dbu):
    # Ties are grown by a circle whose corners sit on the radius, so the grown
    # ties fall slightly short of it and the distance found errs on the long
    # side. Ties are clipped to a window around each N+ area, which keeps every
    # growth small on a large layout.
    tolerance = max(1, round(LU_B_TOLERANCE / dbu))
    worst = 0
    for polygon in nplus.each():
        area = kdb.Region(polygon)
        if reached(area, ties, worst):
            continue
        low, high = worst, max(2 * worst, round(1.0 / dbu))
        while not reached(area, ties, high):
            low, high = high, 2 * high
        while high - low > tolerance:
            middle = (low + high) // 2
            if reached(area, ties, middle):
                high = middle
            else:
                low = middle
        worst = high
    return worst * dbu


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    outside_wells = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK) - outside_wells).merged()
    ties = ((activ & psd) - outside_wells).merged()
    print(f"lu_b_nplus_count = {nplus.count()}")
    print(f"lu_b_tie_count = {ties.count()}")
    if nplus.is_empty():
        return
    if ties.is_empty():
        raise RuleError("LU.b: N+ active in the substrate and no substrate tie at all")
    distance = farthest_from_ties(nplus, ties, layout.dbu)
    print(f"lu_b_margin_um = {LU_B_REACH - distance:.3f}")


# Wide-metal spacing

def numbered(metal):
    # Each merged shape gets its own property value, so the check below can
    # skip pairs within one shape, such as the wide part against its own stubs.
    region = kdb.Region()
    for number, polygon in enumerate(metal.each()):
        region.insert(kdb.PolygonWithProperties(polygon, {1: number}))
    return region


def plainly_wide(metal, width):
    narrow = metal.width_check(width + 1, False, kdb.Region.Euclidian).polygons()
    return not (metal - narrow).with_area(width * width + 1, None, False).is_empty()


def wide_spacing(metal, width, run, reach):
    shapes_numbered = numbered(metal)
    half = width // 2
    wide = shapes_numbered.sized(-half).sized(half)
    pairs = wide.separation_check(
        shapes_numbered, reach, False, kdb.Region.Projection, None, run + 1, None,
        True, kdb.Region.NoOppositeFilter, kdb.Region.NoRectFilter, False,
        kdb.Region.DifferentPropertiesConstraint)
    distances = [pair.distance() for pair in pairs.each()]
    return wide.count(), min(distances, default=reach)


def wide_metal(layout, top, failures):
    dbu = layout.dbu
    for name, layers, width_um, run_um, space_um in WIDE_RULES:
        width = round(width_um / dbu)
        count = 0
        nearest = None
        for layer in layers:
            metal = shapes(layout, top, METALS[layer])
            if metal.is_empty():
                continue
            reach = round((space_um + SEARCH) / dbu)
            lines, distance = wide_spacing(metal, width, round(run_um / dbu), reach)
            if lines == 0:
                if plainly_wide(metal, width):
                    failures.append(f"{name}: {layer} has shapes wider than {width_um} um "
                                    "and no wide line was found")
                continue
            count += lines
            nearest = distance if nearest is None else min(nearest, distance)
        # A rule with no wide line prints no margin, so a row on it fails as missing.
        print(f"{name}_count = {count}")
        if nearest is not None:
            print(f"{name}_margin_um = {nearest * dbu - space_um:.3f}")


# The measured layout against the netlist that the benches simulate

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def netlist_nmos_width(path, top_name):
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as error:
        raise RuleError(f"can't read the netlist {path}: {error}")
    inside, total, found = False, 0.0, False
    for line in text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", top_name.lower()]:
            inside = found = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x") and "sg13_lv_nmos" in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            number, unit = re.fullmatch(r"([0-9.e+-]+?)([fpnum]?)", sizes["w"]).groups()
            total += float(number) * SCALE[unit] * 1e6
    if not found:
        raise RuleError(f"{path} holds no subcircuit {top_name}")
    return total


def layout_nmos_width(layout, top):
    # A gate's width is its border with the source and drain, which is twice
    # the width, whichever of its sides is the longer (trim units are 0.38 um
    # wide and 0.5 um long).
    activ = shapes(layout, top, ACTIV)
    poly = shapes(layout, top, GATPOLY)
    gates = (poly & activ) - shapes(layout, top, PSD) - shapes(layout, top, NWELL)
    border = gates.edges() & (activ - poly).edges()
    return border.length() * layout.dbu / 2


def same_circuit(layout, top, netlist):
    drawn, simulated = layout_nmos_width(layout, top), netlist_nmos_width(netlist, top.name)
    print(f"nmos_width_layout_um = {drawn:.2f}")
    print(f"nmos_width_netlist_um = {simulated:.2f}")
    if not math.isclose(drawn, simulated, rel_tol=0.01):
        raise RuleError(f"the layout has {drawn:.2f} um of NMOS gate and the netlist {simulated:.2f} um, "
                        "so the netlist is not this layout's")


def main(argv):
    if len(argv) not in (3, 4):
        print(f"usage: {argv[0]} layout.gds top_cell [netlist]", file=sys.stderr)
        return 2
    failures = []
    try:
        layout, top = load(argv[1], argv[2])
        if len(argv) == 4:
            same_circuit(layout, top, argv[3])
        try:
            latchup(layout, top)
        except RuleError as error:
            failures.append(str(error))
        wide_metal(layout, top, failures)
    except RuleError as error:
        failures.append(str(error))
    for failure in failures:
        print(f"rule_margins: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
