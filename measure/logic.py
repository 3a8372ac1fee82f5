# ============================================================================
# logic.py -- figures from the logic bench and flow logs
# ============================================================================

import re


class FigureError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(text, name, kind=float):
    """The one value printed as 'name = value' in text."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise FigureError(f"no line '{name} = value'")
    if len(found) > 1:
        raise FigureError(f"'{name}' printed {len(found)} times")
    value = found[0]
    if kind is int and not re.fullmatch(r"[-+]?\d+", value):
        raise FigureError(f"'{name}' is not an integer: {value!r}")
    if kind is float and not re.fullmatch(NUMBER, value):
        raise FigureError(f"'{name}' is not a number: {value!r}")
    return kind(value)


def count(text, name):
    """A non-negative count printed as 'name = N'."""
    value = figure(text, name, int)
    if value < 0:
        raise FigureError(f"'{name}' is negative: {value}")
    return value


def route_violations(text):
    """Violations left by the detailed router: its last count in the log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FigureError("no count of routing violations")
    return int(found[-1])


def worst_slack(text):
    """Worst of setup and hold slack from one corner's timing log, in ns."""
    return min(figure(text, "corner.setup_ns"), figure(text, "corner.hold_ns"))


LATCH_CELLS = ("sg13g2_dlhq", "sg13g2_dlhr", "sg13g2_dlhrq", "sg13g2_dllr", "sg13g2_dllrq",
               "sg13g2_sighold", "sg13g2_lgcp", "sg13g2_slgcp")


def latches(netlist):
    """Instances of the library's latch cells in a gate netlist."""
    pattern = re.compile(r"^\s*(sg13g2_\w+?)_\d+\s+\S+\s*\(", re.MULTILINE)
    return sum(1 for cell in pattern.findall(netlist) if cell in LATCH_CELLS)


def synthesis_problems(text):
    """Problems that Yosys's check pass reported."""
    found = re.findall(r"Found and reported (\d+) problems\.", text)
    if not found:
        raise FigureError("no result of Yosys's check pass")
    return int(found[-1])
