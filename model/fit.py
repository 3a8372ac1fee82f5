# ============================================================================
# fit.py -- model parameters from the block simulations
# ============================================================================

import math
import re

import numpy

from measure import rail

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- printed figures
def read_figures(text, names):
    """Values printed as 'name = number'; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)} reads '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"not printed: {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not finite: {', '.join(bad)}")
    return found


# ---------------------------------------------------------------- parameter files
def write_parameters(path, parameters):
    with open(path, "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} {value:.9g}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise FitError(f"{path}:{number}: expected 'NAME value'")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}:{number}: '{fields[1]}' is not a number") from None
    if not parameters:
        raise FitError(f"{path} holds no parameter")
    return parameters


# ---------------------------------------------------------------- waveform helpers
def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(starts, ends, limit):
    """For each start, the delay to the first end after it, if within limit."""
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start <= limit:
            delays.append(later[0] - start)
    return numpy.array(delays)


def period_peaks(time, value, start, stop, period):
    """Mean over whole periods in [start, stop] of each period's maximum."""
    peaks = []
    begin = start
    while begin + period <= stop * (1 + 1e-12):
        inside = (time >= begin) & (time < begin + period)
        if numpy.count_nonzero(inside) < 2:
            raise FitError(f"fewer than two points in the period from {begin:.4g} s")
        peaks.append(value[inside].max())
        begin += period
    if not peaks:
        raise FitError(f"no whole period between {start:.4g} and {stop:.4g} s")
    return float(numpy.mean(peaks))


def positive_mean(time, value, start, stop):
    """Time average of the positive part of value over [start, stop]."""
    return rail.mean(time, numpy.maximum(value, 0.0), start, stop)


def line(x, y):
    """Intercept and slope of the least-squares line; needs two distinct x."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or numpy.ptp(x) == 0:
        raise FitError("a line needs two or more distinct points")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(intercept), float(slope)


def line_residual(x, y):
    """Largest distance of a point from its least-squares line."""
    intercept, slope = line(x, y)
    return float(numpy.max(numpy.abs(numpy.asarray(y) - intercept - slope * numpy.asarray(x))))


# ---------------------------------------------------------------- pump
def fit_pump(vdd, currents, stage1, stage2, output):
    """Per-stage gain and resistance from levels at two or more load currents.

    stage1 and stage2 are the mean peaks of the stage nodes, output the held
    vpump. Each level falls linearly with the current: V = V0 - R I.
    """
    currents = numpy.asarray(currents, dtype=float)
    if numpy.any(currents <= 0):
        raise FitError(f"the pump delivers no current at some level: {currents}")
    open1, slope1 = line(currents, stage1)
    open2, slope2 = line(currents, stage2)
    open3, slope3 = line(currents, output)
    fit = {"STAGE1_GAIN":       open1 / vdd - 1.0,
           "STAGE2_GAIN":       (open2 - open1) / vdd,
           "OUTPUT_GAIN":       (open3 - open2) / vdd,
           "STAGE1_RESISTANCE": -slope1,
           "STAGE2_RESISTANCE": slope1 - slope2,
           "OUTPUT_RESISTANCE": slope2 - slope3}
    if -slope3 <= 0:
        raise FitError(f"the pump's output resistance is {-slope3:.4g} ohm, not positive")
    if not 1.5 < open3 / vdd < 3.5:
        raise FitError(f"the pump's open-circuit gain is {open3 / vdd:.3f}, not near 3")
    return fit


def fit_bottom(vdd, period, capacitance, currents, pushed):
    """Bottom-plate ratio: load-free charge a phase pushes per period over C vdd."""
    intercept, _ = line(currents, pushed)
    ratio = intercept * period / (capacitance * vdd)
    if not 0 < ratio < 1:
        raise FitError(f"bottom-plate ratio {ratio:.4g} outside 0 to 1")
    return ratio


# ---------------------------------------------------------------- clock path
def clock_delays(time, clock, a_phase, b_phase, compare, vdd, start):
    """Clock edge to transfer start, transfer width and clock edge to comparator clock."""
    half = 0.5 * vdd
    keep = time >= start
    t = time[keep]
    rises = crossings(t, clock[keep], half, True)
    falls = crossings(t, clock[keep], half, False)
    a_up = crossings(t, a_phase[keep], half, True)
    a_down = crossings(t, a_phase[keep], half, False)
    b_up = crossings(t, b_phase[keep], half, True)
    edges = numpy.sort(numpy.concatenate([rises, falls]))
    phase = numpy.concatenate([following(rises, a_up, 20e-9), following(falls, b_up, 20e-9)])
    width = following(a_up, a_down, 20e-9)
    compare_up = crossings(t, compare[keep], 0.45 * vdd, True)
    compare_delay = following(edges, compare_up, 10e-9)
    for name, found in (("phase", phase), ("transfer width", width),
                        ("comparator clock", compare_delay)):
        if found.size < 4:
            raise FitError(f"{found.size} {name} edges found, fewer than 4")
    return {"PHASE_DELAY": float(phase.mean()), "TRANSFER_WIDTH": float(width.mean()),
            "compare_clock_delay": float(compare_delay.mean())}


# ---------------------------------------------------------------- comparator
def decision_delay(time, clock, request, clock_level, request_level, start, stop):
    """Mean delay from each clock rise in [start, stop] to the next request crossing."""
    keep = (time >= start) & (time <= stop)
    t = time[keep]
    edges = crossings(t, clock[keep], clock_level, True)
    changes = numpy.sort(numpy.concatenate([crossings(t, request[keep], request_level, True),
                                            crossings(t, request[keep], request_level, False)]))
    delays = following(edges, changes, 10e-9)
    if delays.size < max(4, edges.size // 2):
        raise FitError(f"{delays.size} decisions of {edges.size} changed the request")
    return float(delays.mean())


def threshold(time, clock, request, feedback, clock_level, request_level, start, stop, settle,
              rising=True):
    """Feedback level at which the request first turns in a sweep over [start, stop].

    A rising sweep starts with the request high and finds where it falls; a
    falling one the reverse. Each decision is read settle after its clock
    edge; the threshold lies halfway between the feedback of the last
    decision before the turn and the first after it, each read just before
    its clock edge.
    """
    edges = crossings(time, clock, clock_level, True)
    edges = edges[(edges >= start) & (edges <= stop) & (edges + settle <= time[-1])]
    if edges.size < 3:
        raise FitError("fewer than three decisions in the sweep")
    high = numpy.interp(edges + settle, time, request) > request_level
    level = numpy.interp(edges - 0.2e-9, time, feedback)
    held = high if rising else ~high
    if not held[0]:
        raise FitError("the request has already turned at the sweep's first decision")
    turned = numpy.nonzero(~held)[0]
    if turned.size == 0:
        raise FitError(f"the request never {'falls' if rising else 'rises'} in the sweep")
    first = turned[0]
    return float(0.5 * (level[first - 1] + level[first]))


# ---------------------------------------------------------------- divider and filter
def fit_divider(figures, codes, rail_voltage):
    """Ratio at code 16, its fall per code and the string's resistance."""
    low, high = min(codes), max(codes)
    ratio = {code: figures[f"ratio_{code}"] for code in codes}
    step = (ratio[low] - ratio[high]) / (high - low)
    if step <= 0:
        raise FitError(f"the ratio rises with the code: {ratio}")
    linear = ratio[low] - step * (16 - low)
    if abs(ratio[16] - linear) > 0.05 * step * (high - low):
        raise FitError(f"the ratio at code 16 is off the line by {ratio[16] - linear:.3g}")
    current = figures["current_16"]
    if current <= 0:
        raise FitError(f"the divider draws {current:.3g} A")
    return {"DIVIDER_RATIO": ratio[16], "DIVIDER_STEP": step,
            "DIVIDER_RESISTANCE": rail_voltage / current}


def fit_filter(figures):
    fit = {"FILTER_RESISTANCE":  figures["filter_resistance"],
           "RESERVOIR":          figures["reservoir"],
           "OUTPUT_CAPACITANCE": figures["output_capacitance"]}
    bad = [name for name, value in fit.items() if value <= 0]
    if bad:
        raise FitError(f"not positive: {', '.join(bad)}")
    return fit


# ---------------------------------------------------------------- settling
def first_high(time, flag):
    """Time of the first sample at which a 0/1 flag is 1."""
    flag = numpy.asarray(flag)
    if len(time) != flag.size or flag.size == 0:
        raise FitError("time and flag differ in length or are empty")
    if not numpy.all((flag == 0) | (flag == 1)):
        raise FitError("the flag holds values other than 0 and 1")
    high = numpy.nonzero(flag == 1)[0]
    if high.size == 0:
        raise FitError("the flag never rises")
    return float(time[high[0]])


def settle_us(time, value, enable, tail):
    """2% settling from enable against the mean of the last tail seconds."""
    final = rail.mean(time, value, time[-1] - tail, time[-1])
    return 1e6 * rail.settle_time(time, value, enable, final), final
