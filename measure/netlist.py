# ============================================================================
# netlist.py -- flatten the SPICE sources into kit devices
# ============================================================================

import os
import re
import sys
from dataclasses import dataclass

KIT_TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "isolbox":      ("isosub", "nwell", "bn"),
    "rppd":         ("1", "2", "bn"),
    "cap_cmim":     ("plus", "minus"),
}

GROUNDS = {"0", "gnd", "vss!"}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict

    @property
    def kind(self):
        if self.model.startswith("sg13_hv"):
            return "hv"
        if self.model.startswith("sg13_lv"):
            return "lv"
        return self.model

    @property
    def channel(self):
        return self.model[-4:]


def _logical_lines(path, seen):
    path = os.path.abspath(path)
    if path in seen:
        return
    seen.add(path)
    if not os.path.exists(path):
        raise NetlistError(f"missing netlist file {path}")
    pending = None
    with open(path) as stream:
        for raw in stream:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if pending is None:
                    raise NetlistError(f"{path}: continuation with nothing before it")
                pending += " " + line[1:]
                continue
            if pending is not None:
                yield pending, path
            pending = line
    if pending is not None:
        yield pending, path


def read_sources(paths, search=()):
    """Subcircuit bodies and top-level instances of the given files."""
    subcircuits = {}
    top = []
    seen = set()
    queue = list(paths)
    while queue:
        current = None
        for line, origin in _logical_lines(queue.pop(0), seen):
            words = line.split()
            head = words[0].lower()
            if head == ".include":
                target = words[1].strip("'\"")
                for folder in (os.path.dirname(origin), *search):
                    candidate = os.path.join(folder, target)
                    if os.path.exists(candidate):
                        queue.append(candidate)
                        break
                continue
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = (words[1].lower(), ports, [])
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{origin}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
                continue
            if head.startswith("x"):
                (current[2] if current else top).append(words)
    return subcircuits, top


def _instance(words):
    plain = [w.lower() for w in words if "=" not in w]
    return plain[0], plain[1:-1], plain[-1]


def flatten(subcircuits, top):
    """Every kit device under the top-level instances, with hierarchical nets."""
    devices = []

    def resolve(node, prefix, ports):
        if node in GROUNDS:
            return "0"
        if node in ports:
            return ports[node]
        return prefix + node

    def expand(words, prefix, ports):
        name, nodes, model = _instance(words)
        full = prefix + name
        nets = [resolve(n, prefix, ports) for n in nodes]
        if model in KIT_TERMINALS:
            terminals = KIT_TERMINALS[model]
            if len(nets) != len(terminals):
                raise NetlistError(f"{full}: {len(nets)} nodes for {model}")
            devices.append(Device(full, model, dict(zip(terminals, nets))))
            return
        if model not in subcircuits:
            raise NetlistError(f"{full}: unknown subcircuit {model}")
        formal, body = subcircuits[model]
        if len(formal) != len(nets):
            raise NetlistError(f"{full}: {len(nets)} nodes for {len(formal)} ports of {model}")
        inner = dict(zip(formal, nets))
        for child in body:
            expand(child, full + ".", inner)

    for words in top:
        expand(words, "", {})
    return devices


def devices_of(paths, search=()):
    return flatten(*read_sources(paths, search))


def probe_nets(devices, kinds=("hv", "lv", "isolbox")):
    nets = set()
    for device in devices:
        if device.kind in kinds:
            nets.update(device.nets.values())
    nets.discard("0")
    return sorted(nets)


def drawn_spelling(net, cell):
    """A net inside the drawn cell instance as its extracted netlist names it (x1.n becomes x1_n)."""
    if not net.startswith(cell + "."):
        return net
    inner = net[len(cell) + 1:]
    return f"{cell}.{inner.replace('.', '_')}"


def main(arguments):
    """Print .save lines for every terminal net of the stressed devices."""
    arguments = list(arguments[1:])
    drawn = []
    while arguments[:1] == ["--drawn"] and len(arguments) > 1:
        drawn.append(arguments[1].lower())
        arguments = arguments[2:]
    if not arguments:
        raise SystemExit("usage: netlist.py [--drawn INSTANCE ...] BENCH_TOP.sp ... (files to flatten)")
    devices = devices_of(arguments, search=(os.getcwd(),))
    print("* " + "=" * 76)
    print("* probes.inc -- terminal nets of every stressed device")
    print("* " + "=" * 76)
    print("* Generated by python3 -m measure.netlist " + " ".join(sys.argv[1:]))
    print("* (make probes); do not edit. Nets inside a drawn cell are saved under both")
    print("* spellings, the schematic's and the extracted netlist's; ngspice skips the")
    print("* one that the simulated netlist lacks.")
    print()
    nets = probe_nets(devices)
    for net in nets:
        print(f".save v({net})")
    flat = sorted({drawn_spelling(net, cell) for net in nets for cell in drawn} - set(nets))
    for net in flat:
        print(f".save v({net})")


if __name__ == "__main__":
    main(sys.argv)
