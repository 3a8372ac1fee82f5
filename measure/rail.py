# ============================================================================
# rail.py -- mean, ripple, settling, efficiency and bursts of the rail
# ============================================================================

import numpy


class MeasureError(ValueError):
    pass


def _window(time, value, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start} to {stop} outside {time[0]} to {time[-1]}")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return time[inside], value[inside]


def mean(time, value, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    t, v = _window(time, value, start, stop)
    return numpy.trapezoid(v, t) / (t[-1] - t[0])


def ripple(time, value, start, stop):
    """Peak to peak over [start, stop]."""
    _, v = _window(time, value, start, stop)
    return float(v.max() - v.min())


def settle_time(time, value, enable, final, band=0.02):
    """Time from enable until value stays within band * final of final."""
    if time[-1] <= enable:
        raise MeasureError("run ends before enable")
    after = time >= enable
    outside = numpy.abs(value[after] - final) > band * abs(final)
    if not numpy.any(outside):
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise MeasureError("never settles within the band")
    return float(time[after][last + 1] - enable)


def efficiency(time, load_power, supply_power, start, stop):
    """Load power over supply power, both averaged over [start, stop]."""
    drawn = mean(time, supply_power, start, stop)
    if drawn <= 0:
        raise MeasureError("supply delivers no power")
    return mean(time, load_power, start, stop) / drawn


def fired_halves(time, phase_a, phase_b, period, first_edge, stop, threshold):
    """One flag for each half period: did the branch of that half transfer."""
    if not len(time) == len(phase_a) == len(phase_b):
        raise MeasureError("time and phases differ in length")
    flags = []
    half = period / 2
    edge = first_edge
    while edge + half <= stop:
        inside = (time >= edge) & (time < edge + half)
        phase = phase_a if len(flags) % 2 == 0 else phase_b
        flags.append(bool(numpy.any(phase[inside] > threshold)))
        edge += half
    return flags


def longest_burst(flags):
    """Longest run of consecutive fired halves."""
    longest = run = 0
    for fired in flags:
        run = run + 1 if fired else 0
        longest = max(longest, run)
    return longest


def settled_window(flags, first_edge, half, stop, fires=30):
    """Start of the window that ends at stop and holds the last `fires` fired halves."""
    fired = [index for index, flag in enumerate(flags) if flag]
    if len(fired) < fires:
        raise MeasureError(f"{len(fired)} fired halves in the run, fewer than {fires}")
    begin = first_edge + fired[-fires] * half
    if begin >= stop:
        raise MeasureError("window starts after the run")
    return begin


def drift(time, value, start, stop):
    """Mean of the window's second half less the mean of its first."""
    middle = start + (stop - start) / 2
    return mean(time, value, middle, stop) - mean(time, value, start, middle)


def fire_events(flags, first_edge, half):
    """Start time and size of each run of consecutive fired halves."""
    events = []
    run = 0
    for index, fired in enumerate(list(flags) + [False]):
        if fired:
            run += 1
        elif run:
            events.append((first_edge + (index - run) * half, run))
            run = 0
    return events


def steps_per_fire(time, value, events, settle):
    """Rise of value over each event, from its start to its peak within settle, per fired half."""
    steps = []
    for start, size in events:
        t, v = _window(time, value, start, start + settle)
        steps.append((v.max() - v[0]) / size)
    return steps
