# ============================================================================
# stress.py -- worst terminal-pair voltage and junction forward bias
# ============================================================================

import itertools
from dataclasses import dataclass

import numpy

MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass
class Worst:
    value: float
    device: str
    pair: str
    time: float

    def describe(self):
        return f"{self.device} {self.pair} at {self.time * 1e6:.3f} us"


def _difference(waves, first, second):
    return waves[first] - waves[second]


def _update(best, value, device, pair, time):
    if best is None or value > best.value:
        return Worst(float(value), device, pair, float(time))
    return best


def terminal_stress(devices, waves, kind, start=0.0):
    """Largest |V| across any terminal pair, bulk included, of devices of one kind."""
    time = waves.time
    keep = time >= start
    cache = {}
    best = None
    for device in devices:
        if device.kind != kind:
            continue
        for a, b in itertools.combinations(MOS_TERMINALS, 2):
            nets = (device.nets[a], device.nets[b])
            if nets[0] == nets[1]:
                continue
            key = tuple(sorted(nets))
            if key not in cache:
                span = numpy.abs(_difference(waves, *key))[keep]
                at = int(numpy.argmax(span))
                cache[key] = (span[at], time[keep][at])
            value, at = cache[key]
            best = _update(best, value, device.name, f"{a}-{b}", at)
    if best is None:
        raise ValueError(f"no {kind} devices to judge")
    return best


def well_forward_bias(devices, waves, start=0.0):
    """Largest forward bias of an isolation box: p-well over its n-well, or substrate over it."""
    time = waves.time
    keep = time >= start
    best = None
    for device in devices:
        if device.model != "isolbox":
            continue
        for anode, cathode in (("isosub", "nwell"), ("bn", "nwell")):
            bias = _difference(waves, device.nets[anode], device.nets[cathode])[keep]
            at = int(numpy.argmax(bias))
            best = _update(best, bias[at], device.name, f"{anode}-{cathode}", time[keep][at])
    if best is None:
        raise ValueError("no isolation boxes to judge")
    return best


def bulk_forward_bias(devices, waves, kind, start=0.0):
    """Largest forward bias of a MOS source or drain junction to its bulk."""
    time = waves.time
    keep = time >= start
    best = None
    for device in devices:
        if device.kind != kind:
            continue
        for terminal in ("s", "d"):
            bias = _difference(waves, device.nets["b"], device.nets[terminal])
            if device.channel == "pmos":
                bias = -bias
            bias = bias[keep]
            at = int(numpy.argmax(bias))
            best = _update(best, bias[at], device.name, f"b-{terminal}", time[keep][at])
    if best is None:
        raise ValueError(f"no {kind} devices to judge")
    return best
