# ============================================================================
# trim.py -- trim code search and accuracy figures of the rail
# ============================================================================

import math
import re

from measure.rail import MeasureError, mean

TARGET     = 2.400
THRESHOLD  = 2.405
CROSSINGS  = ("1v14_m40", "1v32_m40", "1v14_85", "1v32_85")
STATE_LINE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)


def _volts(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {number}")
    return number


# ---------------------------------------------------------------- windows
def settled_mean(time, value, stop, window):
    """Mean of value over the last window before stop."""
    if window <= 0:
        raise MeasureError(f"window {window} is not positive")
    return _volts(mean(time, value, stop - window, stop), f"mean before {stop}")


# ---------------------------------------------------------------- code
def code_bits(code, bits=5):
    """Levels of the code's bits, most significant first (trim4 .. trim0)."""
    if not 0 <= code < 1 << bits:
        raise MeasureError(f"code {code} outside {bits} bits")
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


def serial_load(code, start, period, edge, high=1.0, bits=5):
    """Levels of trim_load and trim_data that shift code in, most significant bit first.

    start is a falling clock edge past time 0. Each bit is held from one falling edge to
    the next, so the rising edge between them samples it; trim_load falls after the last
    bit, and the register takes the code at the rising edge that follows. Returns the load
    and data levels as (time, volts) lists from time 0, and the time of that edge.
    """
    levels = code_bits(code, bits)
    if not start > 0 or not period > edge > 0:
        raise MeasureError(f"serial load at {start} s with period {period} s and edge {edge} s")
    end = start + bits * period
    load = [(0.0, 0.0), (start, 0.0), (start + edge, high), (end, high), (end + edge, 0.0)]
    data = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(levels):
        when = start + index * period
        data += [(when, level), (when + edge, bit * high)]
        level = bit * high
    data += [(end, level), (end + edge, 0.0)]
    return load, data, end + period / 2


def pin_code(levels, supply, bits=5):
    """Code on the trim pins, most significant first, read against half the supply.

    A pin between a fifth and four fifths of the supply has no defined level, and fails.
    """
    if len(levels) != bits:
        raise MeasureError(f"{len(levels)} trim pins read, {bits} expected")
    supply = _volts(supply, "supply")
    if supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive")
    code = 0
    for index, level in enumerate(levels):
        share = _volts(level, f"trim pin {bits - 1 - index}") / supply
        if 0.2 < share < 0.8:
            raise MeasureError(f"trim pin {bits - 1 - index} at {share:.2f} of the supply")
        code = (code << 1) | (share >= 0.8)
    return code


def search(measure, bits=5, threshold=THRESHOLD):
    """Set each bit from the top; keep it while the measured rail stays at or below threshold.

    measure(code) returns the settled mean output at that code. The output rises with the
    code, so the result is the largest code whose output does not pass threshold. Returns
    the code and the list of (code, value) measurements in the order made.
    """
    if bits < 1:
        raise MeasureError(f"{bits} bits to search")
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        value = _volts(measure(trial), f"output at code {trial}")
        steps.append((trial, value))
        if value <= threshold:
            code = trial
    return code, steps


# ---------------------------------------------------------------- start state
def circuit_state(text, inside="xdut.", outputs=("vrail", "vpump", "pump_req")):
    """.ic lines for the circuit's own nodes, from a state that ngspice's wrnodev wrote.

    Nodes that a bench source drives are left out, so that a deck at another
    supply starts them from its own sources.
    """
    kept, names = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = STATE_LINE.fullmatch(line)
        if not found:
            raise MeasureError(f"state line {number} is not an initial condition: {line!r}")
        node, value = found.groups()
        if node.startswith(inside) or node in outputs:
            kept.append(f".ic v({node})={_volts(value, f'state of {node}'):.9g}")
            names.add(node)
    missing = [name for name in outputs if name not in names]
    if missing:
        raise MeasureError(f"the state holds no {', '.join(missing)}")
    if not any(name.startswith(inside) for name in names):
        raise MeasureError(f"the state holds no node inside {inside}")
    return kept


# ---------------------------------------------------------------- accuracy
def untrimmed_mv(value, target=TARGET):
    """Signed error of the untrimmed output, in mV."""
    return 1e3 * (_volts(value, "untrimmed output") - target)


def crossing_errors(means, target=TARGET):
    """|mean - target| in mV at each supply and temperature crossing.

    means maps each name of CROSSINGS to the settled mean in volts. Returns a dict keyed
    error_NAME_mv, in the order of CROSSINGS.
    """
    missing = [name for name in CROSSINGS if name not in means]
    if missing:
        raise MeasureError(f"no mean at {', '.join(missing)}")
    return {f"error_{name}_mv": 1e3 * abs(_volts(means[name], f"mean at {name}") - target)
            for name in CROSSINGS}


def worst(errors):
    """Name and value of the largest error."""
    if not errors:
        raise MeasureError("no errors to compare")
    checked = {name: _volts(value, name) for name, value in errors.items()}
    name = max(checked, key=checked.get)
    return name, checked[name]
