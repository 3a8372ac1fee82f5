# ============================================================================
# rail_post.py -- figures of the rail, startup and idle benches
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist, rail, stress
from measure.raw import read_raw

PERIOD      = 40e-9
FIRST_EDGE  = 10.5e-9
# Idle keeps its last 4 us: its first fires prime the pump's own nodes from
# their DC levels, which is start-up, not idling. Startup needs only its
# final level from its last 1 us, against which it is settled.
SETTLED     = {"rail": 3e-6, "startup": 1e-6, "idle": 4e-6}


# ---------------------------------------------------------------- inputs
def load(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    waves = read_raw(os.path.join(folder, f"{bench}.raw"))
    sources = [os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")]
    devices = netlist.devices_of(sources, search=(os.getcwd(),))
    return waves, devices


def report(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    $ {note}" if note else ""))


# ---------------------------------------------------------------- stress
def stress_figures(waves, devices, wells=True):
    for kind in ("hv", "lv"):
        worst = stress.terminal_stress(devices, waves, kind)
        report(f"vmax_{kind}_v", worst.value, worst.describe())
    if not wells:
        return
    well = stress.well_forward_bias(devices, waves)
    report("well_forward_v", well.value, well.describe())


# ---------------------------------------------------------------- regulation
def regulation_figures(waves, start, bench):
    time = waves.time
    stop = time[-1]
    begin = stop - SETTLED[bench]
    vrail = waves["vrail"]
    vout = rail.mean(time, vrail, begin, stop)
    report("vout_v", vout)
    report("ripple_mv", 1e3 * rail.ripple(time, vrail, begin, stop))
    if bench == "idle":
        return begin, stop
    # Let a run that never settles fail: its length after enable is no longer
    # above the 6 us limit, so that lower bound would read as a pass.
    report("settle_us", 1e6 * rail.settle_time(time, vrail, start, vout))
    flags = rail.fired_halves(time, waves["xdut.a2"], waves["xdut.b2"], PERIOD,
                              FIRST_EDGE, stop, 0.5 * waves["vdd"][-1])
    settled = flags[-int(SETTLED[bench] / (PERIOD / 2)):]
    report("burst", rail.longest_burst(settled), "longest run of fired halves, settled")
    report("fired_share", sum(settled) / len(settled))
    return begin, stop


def power_figures(waves, begin, stop):
    time = waves.time
    supply = waves["vdd"] * -waves["i(vsupply)"]
    report("iq_ua", 1e6 * rail.mean(time, -waves["i(vsupply)"], begin, stop))
    if "i(vload)" in waves:
        delivered = waves["vrail"] * waves["i(vload)"]
        report("efficiency_pct", 100 * rail.efficiency(time, delivered, supply, begin, stop))


def main(arguments):
    if len(arguments) != 3 or arguments[1] not in ("rail", "startup", "idle", "clk_driver_tb"):
        raise ValueError("usage: rail_post.py rail|startup|idle|clk_driver_tb START_SECONDS")
    bench = arguments[1]
    start = float(arguments[2])
    waves, devices = load(bench)
    # The clock driver's block bench has no rail and no isolation wells.
    if bench == "clk_driver_tb":
        stress_figures(waves, devices, wells=False)
        return
    stress_figures(waves, devices)
    begin, stop = regulation_figures(waves, start, bench)
    power_figures(waves, begin, stop)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"rail_post: {error}", file=sys.stderr)
        sys.exit(1)
