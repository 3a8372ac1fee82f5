# ============================================================================
# gds_cases.py -- small layouts with known rule figures
# ============================================================================

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


def _cell(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return layout


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def pair(layer, width, space, run, x=0.0, y=0.0):
    """Two lines of width side by side, space apart, over run."""
    return [(layer, x, y, x + width, y + run), (layer, x + width + space, y, x + 2 * width + space, y + run)]


CASES = {
    # latch-up reach: the far edge of the N+ area to the near edge of the tie
    "tie_19": n_plus(0, 0, 1, 1) + tie(19, 0, 20, 1),
    "tie_21": n_plus(0, 0, 1, 1) + tie(21, 0, 22, 1),
    "ties_near_first": n_plus(24, 0, 25, 1) + n_plus(0, 0, 1, 1) + tie(21, 0, 22, 1),
    "ties_far_first": n_plus(-25, 0, -24, 1) + tie(-22, 0, -21, 1) + n_plus(-1, 0, 0, 1),
    "n_plus_in_well": n_plus(0, 0, 1, 1) + tie(2, 0, 3, 1) + n_plus(40, 0, 41, 1) + [(NWELL, 39, -1, 42, 2)],
    "tie_in_well": n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1) + tie(2, 0, 3, 1) + [(NWELL, 1.5, -1, 3.5, 2)],
    # wide-line spacing
    "metal1_021": pair(METAL1, 1.0, 0.21, 5.0),
    "metal1_023": pair(METAL1, 1.0, 0.23, 5.0),
    "metal1_both_orders": pair(METAL1, 1.0, 0.23, 5.0) + pair(METAL1, 1.0, 0.21, 5.0, x=10.0),
    "metal1_both_reversed": pair(METAL1, 1.0, 0.21, 5.0) + pair(METAL1, 1.0, 0.23, 5.0, x=10.0),
    "metal1_narrow": pair(METAL1, 0.2, 0.18, 5.0),
    "metal1_short_run": pair(METAL1, 1.0, 0.21, 0.8),
    "metal2_023": pair(METAL2, 1.0, 0.23, 5.0),
    "metal3_wide_05": pair(METAL3, 12.0, 0.5, 12.0),
}


def write_cases(folder):
    """Write every case as NAME.gds under folder; returns {name: path}."""
    paths = {}
    for name, boxes in CASES.items():
        path = folder / f"{name}.gds"
        _cell(boxes).write(str(path))
        paths[name] = path
    return paths
