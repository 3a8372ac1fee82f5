# ============================================================================
# clk_driver_post.py -- gating, non-overlap and stress of the clock driver
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import stress_post
from measure.raw import RawError, read_raw

# Halves are judged from the first clock edge after FIRST to the last one
# that leaves TAIL for its phases to close before the run ends.
FIRST  = 45e-9
TAIL   = 40e-9
# The decision taken at an edge gates its half: read the request this late.
SAMPLE = 4e-9
# An excursion is any move of a phase past a tenth of the supply from rest.
STIR   = 0.1
PHASES = ("a1", "a2", "b1", "b2")


# ---------------------------------------------------------------- crossings
def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def after(times, moment):
    later = times[times >= moment]
    return later[0] if len(later) else None


# ---------------------------------------------------------------- excursions
def excursions(time, values, vdd, rest_high):
    """Start time and depth of each move away from the rest level."""
    moved = values < (1 - STIR) * vdd if rest_high else values > STIR * vdd
    starts = np.nonzero(moved[1:] & ~moved[:-1])[0] + 1
    if moved[0]:
        starts = np.concatenate(([0], starts))
    ends = np.nonzero(~moved[1:] & moved[:-1])[0] + 1
    found = []
    for start in starts:
        stop = after(ends, start)
        stop = len(values) if stop is None else stop
        part = values[start:stop]
        depth = vdd - part.min() if rest_high else part.max()
        found.append((time[start], depth))
    return found


# ---------------------------------------------------------------- halves
def halves(waves, first=FIRST, tail=TAIL):
    """Judge each half: fired, against the request, skipped; and the gaps."""
    time = waves.time
    vdd = float(np.median(waves["vdd"]))
    level = 0.5 * vdd
    clock = waves["clk"]
    edges = [(t, "a") for t in crossings(time, clock, level, True)]
    edges += [(t, "b") for t in crossings(time, clock, level, False)]
    edges.sort()
    if not edges:
        raise ValueError("no clock edge in the run")
    last = time[-1] - tail
    judged = [(t, branch) for t, branch in edges if first <= t <= last]
    if not judged:
        raise ValueError("no clock edge inside the judged span")
    edge_times = np.array([t for t, _ in edges])

    def gated(moment):
        at = min(moment + SAMPLE, time[-1])
        return (np.interp(at, time, waves["pump_req"]) > level
                and np.interp(at, time, waves["en"]) > level)

    owned = {t: {name: [] for name in PHASES} for t, _ in judged}
    for name in PHASES:
        for start, depth in excursions(time, waves[name], vdd, name.endswith("1")):
            index = np.searchsorted(edge_times, start, side="right") - 1
            if index < 0:
                continue
            owner = edge_times[index]
            if owner in owned:
                owned[owner][name].append((start, depth))

    fired = wrong = 0
    swing = 0.0
    gaps = []
    for moment, branch in judged:
        own = (branch + "1", branch + "2")
        other = [name for name in PHASES if name not in own]
        stray = [depth for name in other for _, depth in owned[moment][name]]
        expect = gated(moment)
        moved = [owned[moment][name] for name in own]
        if not expect:
            stray += [depth for found in moved for _, depth in found]
        bad = bool(stray) or (expect and not all(moved))
        wrong += bad
        swing = max([swing] + stray)
        if expect and all(moved):
            fired += 1
            gaps += branch_gaps(time, waves, own, moved[0][0][0], level)
    return {"fired_halves": fired, "judged_halves": len(judged), "wrong_halves": wrong,
            "wrong_swing_v": swing, "gap_min_ns": 1e9 * min(gaps) if gaps else None,
            "gap_max_ns": 1e9 * max(gaps) if gaps else None}


def branch_gaps(time, waves, own, start, level):
    """Opening and closing gaps between 50% points of one fired half."""
    first, second = (waves[name] for name in own)
    first_fall = after(crossings(time, first, level, False), start)
    if first_fall is None:
        return []
    second_rise = after(crossings(time, second, level, True), first_fall)
    second_fall = None if second_rise is None else after(
        crossings(time, second, level, False), second_rise)
    first_rise = None if second_fall is None else after(
        crossings(time, first, level, True), second_fall)
    if first_rise is None:
        return []
    return [second_rise - first_fall, first_rise - second_fall]


# ---------------------------------------------------------------- report
def lines(folder, bench):
    waves = read_raw(os.path.join(folder, f"{bench}.raw"))
    found = halves(waves)
    if found["gap_min_ns"] is None:
        raise ValueError("no fired half closed inside the run")
    text = [f"{name} = {value:.6g}" for name, value in found.items()]
    return text + stress_post.figures(folder, bench, 0.0, ("lv", "hv"))


def main(arguments):
    if len(arguments) != 2:
        raise ValueError("usage: clk_driver_post.py BENCH")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    for line in lines(folder, arguments[1]):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError, RawError) as error:
        print(f"clk_driver_post: {error}", file=sys.stderr)
        sys.exit(1)
