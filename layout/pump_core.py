# ============================================================================
# pump_core.py -- pump core layout from the kit's PCells
# ============================================================================
#
# klayout -zz -r layout/pump_core.py -rd out=build/layout/pump_core.gds
# (KLAYOUT_PATH on the kit's klayout folder, run from the project's root)
#
# Devices, sizes and nets come from spice/pump_core.spice. The NMOS of one
# p-well share its isolation box, the PMOS of one bulk net share an n-well,
# and every terminal drops a Metal3 stub into a channel of Metal4 tracks, one
# track a net. Capacitor top plates reach their tracks on TopMetal1. Branch B
# is the cell pump_branch, branch A its mirror about the centre line.

import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from measure.netlist import read_sources  # noqa: E402

SCHEMATIC = "spice/pump_core.spice"
OUTPUT    = globals().get("out", "build/layout/pump_core.gds")

# ---------------------------------------------------------------- layers
LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),      "cont": (6, 0),     "psd": (14, 0),
    "nwell": (31, 0),  "tgo": (44, 0),      "metal1": (8, 0),   "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0),     "metal3": (30, 0),  "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0),     "metal5": (67, 0),  "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
LABEL_PURPOSE = 25

# ---------------------------------------------------------------- floorplan, um
MARGIN       = 0.7     # well or box edge to activ
GATE_REACH   = 0.6     # gate contact left of its activ
DEVICE_GAP   = 1.4     # activ to the next device's activ
GROUP_GAP    = 3.0     # between wells and boxes of different nets
TRACK_PITCH  = 0.7
TRACK_WIDTH  = 0.3
STUB_WIDTH   = 0.2
STRAP_WIDTH  = 2.0     # TopMetal1 and Metal5 straps
MIM_JOINT    = 1.4     # between plates joined on both sides
MIM_GAP      = 4.0     # between capacitors on different nets
COLUMN_GAP   = 12.0    # one strap between capacitor columns, 5 um from each
RING_CLEAR   = 3.0     # substrate ring to the nearest well

# Channel order, from the devices down. Quiet nets lie between the pumped ones,
# which would otherwise couple to their neighbours in antiphase.
TRACKS = ["pw1", "g1", "vdd", "g2", "pw2", "go", "vref", "ns", "vhigh", "na", "vwell",
          "n2", "vpump", "n1", "pw3", "pw4"]
SHARED = {"vdd", "vss", "vpump", "vwell", "vhigh", "vref"}

# Groups from the centre line outward, by bulk net.
BRANCH_ROW = ["pw4", "vwell", "pw3", "ns", "na", "pw2", "n2", "pw1"]
CENTRE_ROW = ["vwell", "vref"]


# KLayout ends a script quietly on SystemExit, so faults raise this instead.
class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- schematic
class Instance:
    def __init__(self, words):
        plain = [word.lower() for word in words if "=" not in word]
        self.name, self.nets, self.model = plain[0], plain[1:-1], plain[-1]
        self.params = dict(word.lower().split("=", 1) for word in words if "=" in word)

    def size(self, key):
        text = self.params[key]
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def instances(subcircuit):
    return [Instance(words) for words in read_sources([SCHEMATIC])[0][subcircuit][1]]


# ---------------------------------------------------------------- drawing
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.library = pya.Library.library_by_name("SG13_dev")

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(text, x, y))

    def pcell(self, name, x, y, **params):
        declaration = self.library.layout().pcell_id(name)
        variant = self.layout.add_pcell_variant(self.library, declaration, {k: str(v) for k, v in params.items()})
        self.cell.insert(pya.DCellInstArray(variant, pya.DTrans(x, y)))
        return self.layout.cell(variant)

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: box.left)

    # Via cuts with their landing pads
    def via(self, level, x, y):
        below, cut, above = {1: ("metal1", "via1", "metal2"), 2: ("metal2", "via2", "metal3"),
                             3: ("metal3", "via3", "metal4"), 4: ("metal4", "via4", "metal5")}[level]
        self.square(below, x, y, 0.38 if level > 1 else 0.3)
        self.square(cut, x, y, 0.19)
        self.square(above, x, y, 0.38)

    def top_via(self, x, y):
        self.square("metal5", x, y, 0.62)
        self.square("topvia1", x, y, 0.42)
        self.square("topmetal1", x, y, 1.64)

    def contacts(self, x1, y1, x2, y2):
        """Contacts of 0.16 at 0.36 pitch, centred in the box, 0.07 inside it."""
        columns = max(1, int((x2 - x1 - 0.3) / 0.36) + 1)
        rows = max(1, int((y2 - y1 - 0.3) / 0.36) + 1)
        left = (x1 + x2) / 2 - (columns - 1) * 0.18
        bottom = (y1 + y2) / 2 - (rows - 1) * 0.18
        for i in range(columns):
            for j in range(rows):
                self.square("cont", left + 0.36 * i, bottom + 0.36 * j, 0.16)


# ---------------------------------------------------------------- devices
def place_mos(canvas, device, x, y):
    """Activ's lower left at (x, y). Returns the right edge and the stub starts."""
    nmos = device.model.endswith("nmos")
    ng = int(device.params.get("ng", "1"))
    cell = canvas.pcell("nmosHV" if nmos else "pmosHV", x, y,
                        w=f"{device.size('w'):g}u", l=f"{device.size('l'):g}u", ng=ng)
    activ = canvas.shapes(cell, "activ")[0].moved(x, y)
    strips = [box.moved(x, y) for box in canvas.shapes(cell, "metal1")]
    drain, gate, source = device.nets[:3]
    stubs = []

    # Source and drain
    if ng == 1:
        middle = activ.center().y
        for strip, net in zip(strips, (source, drain)):
            canvas.via(1, strip.center().x, middle)
            stubs.append((net, strip.center().x, middle))
    else:
        for parity, net, height in ((0, source, 0.35), (1, drain, 0.9)):
            own = strips[parity::2]
            level = activ.bottom + height
            for strip in own:
                canvas.via(1, strip.center().x, level)
            canvas.rect("metal2", own[0].center().x - 0.19, level - 0.15, own[-1].center().x + 0.19, level + 0.15)
            stubs.append((net, own[0].center().x, level))

    # Gate bar and contact
    fingers = [box.moved(x, y) for box in canvas.shapes(cell, "poly")]
    gate_x, gate_y = activ.left - 0.45, activ.top + 0.28
    canvas.rect("poly", gate_x - 0.15, activ.top + 0.1, fingers[-1].right, activ.top + 0.46)
    canvas.square("cont", gate_x, gate_y, 0.16)
    canvas.via(1, gate_x, gate_y)
    stubs.append((gate, gate_x, gate_y))
    return activ.right, stubs


def place_tap(canvas, net, x, y, p_type):
    """A 0.6 by 1.2 um tie with its lower left at (x, y)."""
    canvas.rect("activ", x, y, x + 0.6, y + 1.2)
    if p_type:
        canvas.rect("psd", x - 0.1, y - 0.1, x + 0.7, y + 1.3)
    canvas.contacts(x, y, x + 0.6, y + 1.2)
    canvas.rect("metal1", x + 0.12, y + 0.05, x + 0.48, y + 1.15)
    canvas.via(1, x + 0.3, y + 0.6)
    return [(net, x + 0.3, y + 0.6)]


def place_devices(canvas, devices, x, y):
    """Devices side by side from activ (x, y); returns the right edge and the stubs."""
    stubs = []
    for device in devices:
        right, more = place_mos(canvas, device, x + GATE_REACH, y)
        stubs += more
        x = right + DEVICE_GAP - GATE_REACH
    return x - DEVICE_GAP + GATE_REACH, stubs


def tallest(devices):
    return max(device.size("w") / int(device.params.get("ng", "1")) for device in devices)


def isolation_group(canvas, well, devices, box, x, y):
    """The NMOS of one p-well in their isolation box. (x, y) is the box's lower left."""
    length, width = box.size("l"), box.size("w")
    inner_x, inner_y = x + 1.05, y + 1.05
    right, stubs = place_devices(canvas, devices, inner_x + MARGIN, inner_y + MARGIN)
    stubs += place_tap(canvas, well, right + 1.0, inner_y + MARGIN, True)
    needed = (right + 1.6 + MARGIN - inner_x + 2.1, MARGIN + tallest(devices) + 1.3 + 2.1)
    if needed[0] > length + 1e-6 or needed[1] > width + 1e-6:
        raise LayoutError(f"{box.name}: the devices of {well} need an isolation box of l={needed[0]:.2f}u "
                         f"w={needed[1]:.2f}u, the schematic gives l={length:g}u w={width:g}u")
    canvas.pcell("isolbox", inner_x, inner_y, l=f"{length:g}u", w=f"{width:g}u", cont_ring="O")
    canvas.rect("tgo", inner_x + 0.1, inner_y + 0.1, x + length - 1.15, y + width - 1.15)

    # Ring tie, at the box's lower left corner
    ring_x, ring_y = inner_x - 0.54, inner_y - 0.54
    canvas.via(1, ring_x, ring_y)
    stubs.append((box.nets[1], ring_x, ring_y))
    return x + length, stubs


def well_group(canvas, well, devices, x, y):
    """The PMOS of one bulk net in their n-well. (x, y) is the well's lower left."""
    # A second tie at the left end keeps every P+ area of a long row within 20 um of one.
    start, stubs = x + MARGIN, []
    if sum(device.size("l") * int(device.params.get("ng", "1")) for device in devices) > 10.0:
        stubs += place_tap(canvas, well, start, y + MARGIN, False)
        start += 1.6
    right, more = place_devices(canvas, devices, start, y + MARGIN)
    stubs += more + place_tap(canvas, well, right + 1.0, y + MARGIN, False)
    top, end = y + MARGIN + tallest(devices) + 1.3, right + 1.6 + MARGIN
    canvas.rect("nwell", x, y, end, top)
    canvas.rect("tgo", x, y, end, top)
    return end, stubs


def device_row(canvas, row, devices, boxes, x, baseline):
    """Groups of a row from x; activ of every device starts at baseline. Returns the end and the stubs."""
    stubs = []
    for well in row:
        members = [device for device in devices if device.nets[3] == well]
        if well in boxes:
            x, more = isolation_group(canvas, well, members, boxes[well], x, baseline - MARGIN - 1.05)
        else:
            x, more = well_group(canvas, well, members, x, baseline - MARGIN)
        stubs += more
        x += GROUP_GAP
    grouped = {device.name for device in devices if device.nets[3] in row}
    if missing := [device.name for device in devices if device.name not in grouped]:
        raise LayoutError(f"no group in the floorplan holds {', '.join(missing)}")
    return x - GROUP_GAP, stubs


# ---------------------------------------------------------------- channel
def track_y(net, top):
    return top - 0.5 - TRACK_PITCH * TRACKS.index(net)


def channel(canvas, stubs, drops, top, spans=()):
    """Stubs down to their tracks, Metal5 drops onto them, and the tracks. Returns each track's extent."""
    reach = {net: [x1, x2] for net, x1, x2 in spans}
    for net, x, y in stubs:
        if net not in TRACKS:
            raise LayoutError(f"net {net} has no track in the channel")
        level = track_y(net, top)
        canvas.via(2, x, y)
        canvas.rect("metal3", x - STUB_WIDTH / 2, y + 0.145, x + STUB_WIDTH / 2, level - 0.145)
        canvas.square("via3", x, level, 0.19)
        reach.setdefault(net, [x, x])
        reach[net] = [min(reach[net][0], x), max(reach[net][1], x)]
    for net, x in drops:
        canvas.square("via4", x, track_y(net, top), 0.19)
        reach.setdefault(net, [x, x])
        reach[net] = [min(reach[net][0], x), max(reach[net][1], x)]
    for net, (x1, x2) in reach.items():
        level = track_y(net, top)
        canvas.rect("metal4", x1 - 0.4, level - TRACK_WIDTH / 2, x2 + 0.4, level + TRACK_WIDTH / 2)
    return reach


def strap(canvas, net, x, y, top, drops):
    """A TopMetal1 strap from (x, y) up to the track of net, with its stack onto the track."""
    level = track_y(net, top)
    canvas.rect("topmetal1", x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, level + 0.82)
    canvas.top_via(x, level)
    drops.append((net, x))


def arm(canvas, x1, x2, y):
    canvas.rect("topmetal1", x1, y - STRAP_WIDTH / 2, x2, y + STRAP_WIDTH / 2)


# ---------------------------------------------------------------- capacitors
def place_capacitor(canvas, device, x, y):
    """One MIM with its lower left at (x, y); returns its MIM box."""
    width, length = device.size("w"), device.size("l")
    canvas.pcell("cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return pya.DBox(x, y, x + width, y + length)


def capacitor_pair(canvas, halves, x, top):
    """The halves of one capacitor stacked down from top, plates joined. Returns the outline."""
    boxes = []
    for half in halves:
        box = place_capacitor(canvas, half, x, top - half.size("l"))
        boxes.append(box)
        top = box.bottom - MIM_JOINT
    outline = boxes[0] + boxes[-1]
    middle = outline.center().x
    canvas.rect("metal5", outline.left - 0.6, outline.bottom - 0.6, outline.right + 0.6, outline.top + 0.6)
    canvas.rect("topmetal1", middle - STRAP_WIDTH, outline.bottom + 1, middle + STRAP_WIDTH, outline.top - 1)
    return outline


def all_placed(capacitors, placed):
    if missing := [device.name for device in capacitors if device not in placed]:
        raise LayoutError(f"no place in the floorplan for the capacitors {', '.join(missing)}")


def by_plate(capacitors, top_net):
    found = [device for device in capacitors if device.nets[0] == top_net]
    if not found:
        raise LayoutError(f"no capacitor has its top plate on {top_net}")
    return found


# ---------------------------------------------------------------- branch
def draw_branch(canvas, top):
    """Branch B from x = 0 outward. Returns the places of its phase ports and inner nets."""
    branch = instances("pump_branch")
    devices = [device for device in branch if device.model.startswith("sg13_")]
    boxes = {device.nets[0]: device for device in branch if device.model == "isolbox"}
    capacitors = [device for device in branch if device.model == "cap_cmim"]
    baseline = top + 2.75
    _, stubs = device_row(canvas, BRANCH_ROW, devices, boxes, 1.5, baseline)

    # Capacitors: n1 over n2 in the inner column, na over ns in the outer one
    drops, column_top = [], top - 0.5 - TRACK_PITCH * len(TRACKS) - 3.0
    first = capacitor_pair(canvas, by_plate(capacitors, "n1"), 1.5, column_top)
    second = capacitor_pair(canvas, by_plate(capacitors, "n2"), 1.5, first.bottom - MIM_GAP)
    outer_x = first.right + COLUMN_GAP
    auxiliary_device, storage_device = by_plate(capacitors, "na")[0], by_plate(capacitors, "ns")[0]
    auxiliary = place_capacitor(canvas, auxiliary_device, outer_x, column_top - auxiliary_device.size("l"))
    storage = place_capacitor(canvas, storage_device, outer_x, second.top - storage_device.size("l"))
    all_placed(capacitors, [*by_plate(capacitors, "n1"), *by_plate(capacitors, "n2"), auxiliary_device, storage_device])

    # Top plates
    strap(canvas, "n1", first.center().x, first.top - 1.0, top, drops)
    strap(canvas, "na", auxiliary.center().x, auxiliary.top - 1.0, top, drops)
    gap_x = first.right + COLUMN_GAP / 2
    arm(canvas, second.right - 1.0, gap_x + STRAP_WIDTH / 2, second.top - 3.0)
    strap(canvas, "n2", gap_x, second.top - 3.0 - STRAP_WIDTH / 2, top, drops)
    outer_strap_x = auxiliary.right + COLUMN_GAP / 2
    arm(canvas, storage.right - 1.0, outer_strap_x + STRAP_WIDTH / 2, storage.top - 3.0)
    strap(canvas, "ns", outer_strap_x, storage.top - 3.0 - STRAP_WIDTH / 2, top, drops)

    # Bottom plates: x1 joins first and auxiliary, x2 joins second and storage
    canvas.rect("metal5", first.right, auxiliary.center().y - 5, auxiliary.left, auxiliary.center().y + 5)
    canvas.rect("metal5", second.right, storage.center().y - 5, storage.left, storage.center().y + 5)
    ports = {"x1": ("metal5", (first.right + auxiliary.left) / 2, auxiliary.center().y),
             "x2": ("metal5", (second.right + storage.left) / 2, storage.center().y)}

    # Shared tracks run on to the centre cell's edge at x = 0
    used = {stub[0] for stub in stubs} & SHARED
    reach = channel(canvas, stubs, drops, top, [(net, 0.4, 0.4) for net in used])
    inner = {net: ("metal4", x1, track_y(net, top)) for net, (x1, _) in reach.items() if net not in SHARED}
    return ports, inner


# ---------------------------------------------------------------- centre
def draw_centre(canvas, top):
    """Well supply, output gate reference and their capacitors, from x = 0. Returns the width and labels."""
    core = instances("pump_core")
    devices = [device for device in core if device.model.startswith("sg13_")]
    capacitors = [device for device in core if device.model == "cap_cmim"]
    row_end, stubs = device_row(canvas, CENTRE_ROW, devices, {}, 1.5, top + 2.75)
    width = max(row_end + 1.5, max(device.size("w") for device in capacitors) + 2 * (1.5 + STRAP_WIDTH + 1.0))
    middle = width / 2

    # Reference over well reservoir over peak hold
    drops, column_top = [], top - 0.5 - TRACK_PITCH * len(TRACKS) - 3.0
    reference_device = by_plate(capacitors, "vref")[0]
    reservoir_device, hold_device = by_plate(capacitors, "vwell")[0], by_plate(capacitors, "vhigh")[0]
    reference = place_capacitor(canvas, reference_device, middle - reference_device.size("w") / 2,
                                column_top - reference_device.size("l"))
    reservoir = place_capacitor(canvas, reservoir_device, middle - reservoir_device.size("w") / 2,
                                reference.bottom - MIM_GAP - reservoir_device.size("l"))
    hold = place_capacitor(canvas, hold_device, middle - hold_device.size("w") / 2,
                           reservoir.bottom - MIM_JOINT - hold_device.size("l"))
    canvas.rect("metal5", hold.left - 0.6, hold.top, hold.right + 0.6, reservoir.bottom)
    all_placed(capacitors, [reference_device, reservoir_device, hold_device])
    if {reference_device.nets[1], reservoir_device.nets[1], hold_device.nets[1]} != {"vpump", "vss"} or \
            reservoir_device.nets[1] != hold_device.nets[1]:
        raise LayoutError("the centre column expects the reference on vpump and the other plates on vss")

    strap(canvas, "vref", middle - 6.0, reference.top - 1.0, top, drops)
    canvas.rect("metal5", middle + 5.0, reference.top, middle + 5.0 + STRAP_WIDTH, track_y("vpump", top) + 0.31)
    drops.append(("vpump", middle + 6.0))
    side = reservoir.right + 1.5 + STRAP_WIDTH / 2
    arm(canvas, reservoir.right - 1.0, side + STRAP_WIDTH / 2, reservoir.center().y)
    strap(canvas, "vwell", side, reservoir.center().y - STRAP_WIDTH / 2, top, drops)
    side = middle - (side - middle)
    arm(canvas, hold.left + 1.0, side - STRAP_WIDTH / 2, hold.center().y)
    strap(canvas, "vhigh", side, hold.center().y - STRAP_WIDTH / 2, top, drops)

    channel(canvas, stubs, drops, top, [(net, 0.4, width - 0.4) for net in SHARED if net in TRACKS])
    labels = [(net, "metal4", middle, track_y(net, top)) for net in ("vdd", "vpump", "vwell", "vhigh", "vref")]
    return width, labels, (middle, hold.bottom)


# ---------------------------------------------------------------- substrate ring
def substrate_ring(canvas, box):
    """A p+ tie ring of 0.6 um activ around box, under Metal1."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    for (a, b, c, d) in ((x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2)):
        canvas.rect("activ", a, b, c, d)
        canvas.rect("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        canvas.rect("metal1", a + 0.12, b + 0.12, c - 0.12, d - 0.12)
    for x in [x1 + 0.3 + 0.9 * i for i in range(int((x2 - x1 - 0.6) / 0.9) + 1)]:
        canvas.square("cont", x, y1 + 0.3, 0.16)
        canvas.square("cont", x, y2 - 0.3, 0.16)
    for y in [y1 + 1.2 + 0.9 * i for i in range(int((y2 - y1 - 2.4) / 0.9) + 1)]:
        canvas.square("cont", x1 + 0.3, y, 0.16)
        canvas.square("cont", x2 - 0.3, y, 0.16)


def stack_down(canvas, x, y):
    """Metal5 to Metal1 at (x, y)."""
    for level in (4, 3, 2, 1):
        canvas.via(level, x, y)


# ---------------------------------------------------------------- top
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top_cell = layout.create_cell("pump_core")
    top = 0.0

    centre_cell = layout.create_cell("pump_centre")
    width, labels, hold_bottom = draw_centre(Canvas(layout, centre_cell), top)
    branch_cell = layout.create_cell("pump_branch")
    ports, inner = draw_branch(Canvas(layout, branch_cell), top)

    half = width / 2
    top_cell.insert(pya.DCellInstArray(centre_cell.cell_index(), pya.DTrans(-half, 0)))
    placements = {"xb": pya.DTrans(half, 0), "xa": pya.DTrans(pya.DTrans.M90, -half, 0)}
    for place in placements.values():
        top_cell.insert(pya.DCellInstArray(branch_cell.cell_index(), place))

    canvas = Canvas(layout, top_cell)
    phases = {"xa": {"x1": "a1", "x2": "a2"}, "xb": {"x1": "b1", "x2": "b2"}}
    for branch, place in placements.items():
        for net, (layer, x, y) in list(ports.items()) + list(inner.items()):
            point = place * pya.DPoint(x, y)
            canvas.label(layer, phases[branch].get(net, f"{branch}_{net}"), point.x, point.y)
    for net, layer, x, y in labels:
        canvas.label(layer, net, x - half, y)

    # Substrate ring, tied to the plates on vss
    outline = top_cell.dbbox().enlarged(RING_CLEAR, RING_CLEAR)
    substrate_ring(canvas, outline)
    tie_x = hold_bottom[0] - half
    canvas.rect("metal5", tie_x - STRAP_WIDTH / 2, outline.bottom + 0.1, tie_x + STRAP_WIDTH / 2, hold_bottom[1])
    stack_down(canvas, tie_x, outline.bottom + 0.3)
    canvas.label("metal1", "vss", outline.left + 0.3, outline.center().y)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"pump_core: {outline.width():.1f} x {outline.height():.1f} um, written to {OUTPUT}")


main()
