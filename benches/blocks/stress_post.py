# ============================================================================
# stress_post.py -- worst terminal pair of a block bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure import netlist, stress
from measure.raw import RawError, read_raw


def figures(folder, bench, start, kinds):
    waves = read_raw(os.path.join(folder, f"{bench}.raw"))
    sources = [os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")]
    devices = netlist.devices_of(sources, search=(os.getcwd(),))
    lines = []
    for kind in kinds:
        worst = stress.terminal_stress(devices, waves, kind, start)
        lines.append(f"vmax_{kind}_v = {worst.value:.6g}    $ {worst.describe()}")
    return lines


def main(arguments):
    if len(arguments) < 4:
        raise ValueError("usage: stress_post.py BENCH START_SECONDS KIND...")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    for line in figures(folder, arguments[1], float(arguments[2]), arguments[3:]):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError, RawError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        sys.exit(1)
