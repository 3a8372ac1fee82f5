# ============================================================================
# rules.py -- latch-up reach and wide-line spacing on a GDS
# ============================================================================
#
# python3 layout/rules.py GDS [TOP [NETLIST]]
#
# lu_b_um is the largest distance from any point of an N+ area outside an
# n-well to the nearest p+ tie outside an n-well, as the kit's deck derives
# both (an isolated p-well counts as p-well). Each wide_space figure is the
# least space beside a line wider than the bar's width over a parallel run
# longer than the bar's run; the search reach is printed where no such pair
# lies within it. Given a netlist, every port of its TOP must be labelled in
# the layout, so that the figures belong to the circuit simulated.

import math
import re
import sys

import klayout.db as db

LAYER = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0),
         "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal2": (134, 0)}

# name, layers, wider than (um), run above (um), search reach (um)
BARS = [
    ("wide_space_metal1_um",    ["metal1"],                                  0.3,  1.0, 3.0),
    ("wide_space_metal2_5_um",  ["metal2", "metal3", "metal4", "metal5"],    0.39, 1.0, 3.0),
    ("wide_space_10um_um",      ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 5.0),
    ("wide_space_topmetal2_um", ["topmetal2"],                               5.0, 50.0, 20.0),
]
LABEL_PURPOSE = 25
GRID = 0.005
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def load(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(top) if top else (layout.top_cells() or [None])[0]
    if cell is None:
        raise RuleError(f"{path} has no cell {top or '(top)'}")
    return layout, cell


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()


# ---------------------------------------------------------------- latch-up reach
def latchup_reach(layout, cell):
    """Largest distance in um from N+ outside n-wells to a p+ tie outside n-wells."""
    activ, nwell = shapes(layout, cell, "activ"), shapes(layout, cell, "nwell")
    implant = shapes(layout, cell, "psd")
    n_plus = (activ - implant - shapes(layout, cell, "nsd_block")) - nwell
    ties = (activ & implant) - nwell
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ areas lie outside n-wells, but the layout has no substrate tie")

    # Bisect on the radius that grows the ties over every N+ area.
    low, high = 0, int(math.hypot(cell.bbox().width(), cell.bbox().height())) + 1
    step = round(GRID / layout.dbu)
    while high - low > step:
        radius = (low + high) // 2
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        if (n_plus - ties.minkowski_sum(circle)).is_empty():
            high = radius
        else:
            low = radius
    return high * layout.dbu


# ---------------------------------------------------------------- wide-line spacing
def least_space(layout, cell, layers, width, run, reach):
    """Least space in um beside a line wider than width over a run above run; reach if none is closer."""
    to_dbu = 1 / layout.dbu
    half = round((width + GRID) / 2 * to_dbu)
    found = reach
    for name in layers:
        metal = shapes(layout, cell, name)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        sides = wide.edges() & metal.edges()
        pairs = metal.space_check(round(reach * to_dbu), False, db.Metrics.Projection, None,
                                  round((run + GRID) * to_dbu), None, False)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                if (db.Edges([edge]) & sides).length() >= round((run + GRID) * to_dbu):
                    found = min(found, pair.distance() * layout.dbu)
                    break
    return found


def check_ports(layout, cell, netlist):
    """Every port of the netlist's subcircuit of cell is a label on metal in the top cell."""
    try:
        with open(netlist) as stream:
            text = stream.read().replace("\n+", " ")
    except OSError as error:
        raise RuleError(f"cannot read {netlist}: {error}") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text)
    if not found:
        raise RuleError(f"{netlist} has no subcircuit {cell.name}")
    labels = {text.string.lower() for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL_PURPOSE
              for text in db.Texts(cell.shapes(index)).each()}
    ports = [word.lower() for word in found[1].split() if "=" not in word]
    if missing := [port for port in ports if port not in labels]:
        raise RuleError(f"the layout of {cell.name} labels none of the ports {', '.join(missing)}")


def figures(path, top=None, netlist=None):
    layout, cell = load(path, top)
    if netlist:
        check_ports(layout, cell, netlist)
    values = {"lu_b_um": latchup_reach(layout, cell)}
    for name, layers, width, run, reach in BARS:
        values[name] = least_space(layout, cell, layers, width, run, reach)
    return values


def main(arguments):
    if len(arguments) not in (2, 3, 4):
        raise SystemExit("usage: rules.py GDS [TOP [NETLIST]]")
    try:
        values = figures(*arguments[1:])
    except RuleError as error:
        raise SystemExit(f"rules.py: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv)
