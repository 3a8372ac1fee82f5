# ============================================================================
# extract.py -- pump core netlist from Magic, with isolation boxes
# ============================================================================
#
# python3 layout/extract.py GDS SCHEMATIC OUTPUT
#
# Magic extracts the devices and the wiring capacitance but no isolation box.
# Each box is measured on the GDS instead (its n-well ring's outline), and
# its three terminals are traced from the drawn shapes: the ring, the p-well
# inside it and the substrate, each through its ties and metal to a label.
# Devices take the schematic's names and hierarchy where their nets and sizes
# match, so that a bench probes the same instances on both netlists.

import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.netlist import read_sources  # noqa: E402

MAGIC_RC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TOP      = "pump_core"

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read flat.gds
load {top}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt
"""

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
         "topmetal1": (126, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]


class ExtractionError(Exception):
    pass


def si(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def microns(text):
    return si(text) * 1e6


def word(net):
    return re.sub(r"[^\w\[\]]", "_", net)


# ---------------------------------------------------------------- magic
def run_magic(gds, folder):
    """Flatten the layout, since Magic finds devices only in one cell, and extract it."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(TOP)
    if cell is None:
        raise ExtractionError(f"{gds} has no cell {TOP}")
    cell.flatten(True)
    layout.write(os.path.join(folder, "flat.gds"))
    with open(os.path.join(folder, "extract.tcl"), "w") as stream:
        stream.write(MAGIC_SCRIPT.format(top=TOP))
    with open(os.path.join(folder, "extract.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(MAGIC_RC), "extract.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    path = os.path.join(folder, "magic.spice")
    if not os.path.exists(path):
        raise ExtractionError(f"Magic wrote no netlist; see {folder}/extract.log")
    return path


def read_magic(path):
    """Devices as (nets, model, params) and capacitors as (a, b, value)."""
    devices, capacitors = [], []
    with open(path) as stream:
        text = stream.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            devices.append(([word(net) for net in plain[:-1]], plain[-1].lower(), params))
        elif words[0][0] in "Cc":
            capacitors.append((word(words[1]), word(words[2]), words[3]))
    return devices, capacitors


# ---------------------------------------------------------------- isolation boxes
def trace_boxes(gds):
    """Every isolation box as (l, w, p-well net, ring net, substrate net), traced from the drawn shapes."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(TOP)
    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged() for name, spec in LAYER.items()}
    rings = db.Region([polygon for polygon in region["nwell"].interacting(region["nbulay"]).each() if polygon.holes()])
    wells = db.Region([db.Polygon(list(polygon.each_point_hole(0))) for polygon in rings.each()])
    inside = wells - region["nwell"]
    substrate = db.Region(cell.bbox().enlarged(1000, 1000)) - region["nwell"] - inside

    tracer = db.LayoutToNetlist(TOP, layout.dbu)
    ptap = (region["activ"] & region["psd"]) - region["nwell"]
    ntap = (region["activ"] - region["psd"]) & region["nwell"]
    diffusion = (region["activ"] - region["poly"]) - ptap - ntap
    layers = {"inside": inside, "substrate": substrate, "nwell": region["nwell"], "ptap": ptap, "ntap": ntap,
              "diffusion": diffusion, "poly": region["poly"]}
    layers.update({name: region[name] for name in ("cont", *METALS, "via1", "via2", "via3", "via4", "topvia1")})
    for name, shapes in layers.items():
        tracer.register(shapes, name)
        tracer.connect(shapes)
    for a, b in (("inside", "ptap"), ("substrate", "ptap"), ("nwell", "ntap"), ("ptap", "cont"), ("ntap", "cont"),
                 ("diffusion", "cont"), ("poly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2"),
                 ("metal2", "via2"), ("via2", "metal3"), ("metal3", "via3"), ("via3", "metal4"), ("metal4", "via4"),
                 ("via4", "metal5"), ("metal5", "topvia1"), ("topvia1", "topmetal1")):
        tracer.connect(layers[a], layers[b])
    for name in METALS:
        labels = db.Texts(cell.begin_shapes_rec(layout.layer(LAYER[name][0], 25)))
        tracer.register(labels, name + "_label")
        tracer.connect(layers[name], labels)
    tracer.extract_netlist()

    def net_at(layer, polygon):
        point = next(polygon.each_point_hull())
        for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            net = tracer.probe_net(layers[layer], db.Point(point.x + dx * 10, point.y + dy * 10))
            if net is not None:
                return net.expanded_name() if net.name else f"untraced_{layer}_{point.x}_{point.y}"
        raise ExtractionError(f"no {layer} net at {point}")

    boxes = []
    for ring in rings.each():
        hole = db.Polygon(list(ring.each_point_hole(0)))
        outline = ring.bbox()
        boxes.append((outline.width() * layout.dbu, outline.height() * layout.dbu,
                      word(net_at("inside", hole)), word(net_at("nwell", ring)),
                      word(net_at("substrate", next(substrate.each())))))
    return boxes


# ---------------------------------------------------------------- schematic
def schematic(path):
    """Flat devices as (hierarchy, name, model, nets, params), nets named as ngspice flattens them."""
    subcircuits, _ = read_sources([path])
    ports, body = subcircuits[TOP]
    found = []

    def walk(lines, prefix, outer):
        for words in lines:
            plain = [w.lower() for w in words if "=" not in w]
            name, nodes, model = plain[0], plain[1:-1], plain[-1]
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            nets = [outer.get(node, (prefix + "_" if prefix else "") + node) for node in nodes]
            if model in subcircuits:
                inner_ports, inner_body = subcircuits[model]
                walk(inner_body, name, dict(zip(inner_ports, nets)))
            else:
                found.append((prefix, name, model, nets, params))

    walk(body, "", {port: port for port in ports})
    return ports, found


# ---------------------------------------------------------------- naming
def mos_key(nets, model, length):
    drain, gate, source, bulk = nets
    return model, round(length, 3), gate, bulk, frozenset((drain, source))


def assign(wanted, magic_devices, boxes):
    """Lines for each schematic device from the drawn ones, and the drawn ones that match none."""
    pool = defaultdict(list)
    for nets, model, params in magic_devices:
        if model.startswith("sg13_"):
            pool[mos_key(nets, model, microns(params["l"]))].append((nets, params))
        else:
            size = tuple(sorted((microns(params["w"]), microns(params["l"]))))
            pool[model, tuple(nets[:2]), size].append((nets, params))
    boxes = list(boxes)
    lines = defaultdict(list)
    for prefix, name, model, nets, params in wanted:
        if model.startswith("sg13_"):
            fingers, width, target = [], 0.0, microns(params["w"])
            candidates = pool[mos_key(nets, model, microns(params["l"]))]
            while candidates and width < target - 1e-3:
                fingers.append(candidates.pop(0))
                width += microns(fingers[-1][1]["w"])
            if not fingers:
                continue
            lines[prefix].append(mos_line(name, nets, model, params, fingers, width))
        elif model == "cap_cmim":
            size = tuple(sorted((microns(params["w"]), microns(params["l"]))))
            if pool[model, tuple(nets[:2]), size]:
                pool[model, tuple(nets[:2]), size].pop(0)
                lines[prefix].append(f"{name} {nets[0]} {nets[1]} cap_cmim w={params['w']} l={params['l']}")
        elif model == "isolbox":
            match = next((box for box in boxes if list(box[2:]) == nets), None)
            if match:
                boxes.remove(match)
                lines[prefix].append(f"{name} {' '.join(nets)} isolbox l={match[0]:.6g}u w={match[1]:.6g}u")
    leftover = [(nets, key[0], params) for key, entries in pool.items() for nets, params in entries]
    return lines, leftover, boxes


def mos_line(name, nets, model, params, fingers, width):
    """The fingers as one device. Junction areas and perimeters add up, each on its own net."""
    drain, gate, source, bulk = nets
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for (finger_drain, _, finger_source, _), values in fingers:
        area[finger_drain] += si(values["ad"]) * 1e12
        perimeter[finger_drain] += microns(values["pd"])
        area[finger_source] += si(values["as"]) * 1e12
        perimeter[finger_source] += microns(values["ps"])
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:.6g}u l={params['l']} ng={len(fingers)} "
            f"ad={area[drain]:.6g}p pd={perimeter[drain]:.6g}u as={area[source]:.6g}p ps={perimeter[source]:.6g}u "
            f"pre_layout=0")


# ---------------------------------------------------------------- netlist
def write(path, ports, lines, leftover, boxes, capacitors):
    out = [f"* {TOP}, extracted by layout/extract.py: Magic's devices and wiring capacitance,",
           "* isolation boxes measured and traced on the GDS; generated by make layout, not committed",
           f".subckt {TOP} {' '.join(ports)}"]
    branches = [prefix for prefix in lines if prefix]
    for prefix in branches:
        nets = sorted({net for line in lines[prefix] for net in nets_of(line)})
        out.append(f"{prefix} {' '.join(nets)} {TOP}_{prefix}")
    out += lines[""]
    for n, (nets, model, params) in enumerate(leftover):
        values = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(f"xunmatched{n} {' '.join(nets)} {model} {values}".rstrip())
    for n, (length, width, *nets) in enumerate(boxes):
        out.append(f"xunmatched_box{n} {' '.join(nets)} isolbox l={length:.6g}u w={width:.6g}u")
    for n, (a, b, value) in enumerate(wiring(capacitors)):
        out.append(f"Cw{n} {a} {b} {value}")
    out.append(f".ends {TOP}")
    for prefix in branches:
        nets = sorted({net for line in lines[prefix] for net in nets_of(line)})
        out += ["", f".subckt {TOP}_{prefix} {' '.join(nets)}", *lines[prefix], f".ends {TOP}_{prefix}"]
    with open(path, "w") as stream:
        stream.write("\n".join(out) + "\n")


def wiring(capacitors):
    """Capacitors between two nets in one order: Magic lists them in another
    order, and each pair either way round, from one run to the next, and a
    reordered matrix moves a transient's time steps."""
    return sorted((min(a, b), max(a, b), value) for a, b, value in capacitors if a != b)


def nets_of(line):
    plain = [w for w in line.split() if "=" not in w]
    return plain[1:-1]


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: extract.py GDS SCHEMATIC OUTPUT")
    gds, schematic_path, output = arguments[1:]
    folder = os.path.join(os.path.dirname(os.path.abspath(output)), "magic")
    os.makedirs(folder, exist_ok=True)
    magic_devices, capacitors = read_magic(run_magic(os.path.abspath(gds), folder))
    boxes = trace_boxes(gds)
    ports, wanted = schematic(schematic_path)
    lines, leftover, unmatched_boxes = assign(wanted, magic_devices, boxes)
    write(output, ports, lines, leftover, unmatched_boxes, capacitors)
    print(f"{output}: {sum(map(len, lines.values()))} devices named, {len(leftover)} unmatched, "
          f"{len(boxes)} isolation boxes, {len(capacitors)} capacitors")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ExtractionError, OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"extract.py: {error}")
