# ============================================================================
# rail_post.py -- figures of the rail, startup, idle and loop-sign benches
# ============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist, rail, stress
from measure.raw import read_raw

PERIOD       = 40e-9
HALF         = PERIOD / 2
FIRST_EDGE   = 10.5e-9
# The rail's window runs back from the end until it holds this many fired
# halves, so that it sees enough of the loop's pattern to bound the ripple.
WINDOW_FIRES = 30
# Startup needs only its final level from its last 1 us, against which it is
# settled. Idle skips its first fires, which prime the pump's own nodes from
# their DC levels: that is start-up, not idling.
STARTUP_TAIL = 1e-6
IDLE_PRIMED  = 1e-6
IDLE_FIRES   = 3
# A fire's packet reaches the pin through the filter within about 0.3 us.
FIRE_SETTLE  = 0.5e-6
# The loop-sign benches count the halves from 0.3 us: until 0.23 us after
# power-up the comparator requests whatever its inputs (fast_hot).
SIGN_FROM    = 0.3e-6
# The hold level before enable, over the light bench's last 0.1 us of hold.
LIGHT_HOLD   = 0.1e-6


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
def fired(waves, instance="xdut"):
    return rail.fired_halves(waves.time, waves[f"{instance}.a2"], waves[f"{instance}.b2"],
                             PERIOD, FIRST_EDGE, waves.time[-1], 0.5 * waves["vdd"][-1])


def rail_figures(waves, start):
    time = waves.time
    stop = time[-1]
    vrail = waves["vrail"]
    flags = fired(waves)
    begin = rail.settled_window(flags, FIRST_EDGE, HALF, stop, WINDOW_FIRES)
    window = flags[int(round((begin - FIRST_EDGE) / HALF)):]
    vout = rail.mean(time, vrail, begin, stop)
    report("vout_v", vout)
    report("ripple_mv", 1e3 * rail.ripple(time, vrail, begin, stop))
    report("window_us", 1e6 * (stop - begin), f"last {WINDOW_FIRES} fired halves")
    report("drift_mv", 1e3 * rail.drift(time, vrail, begin, stop),
           "second half less first half of the window; above 1 mV it is not settled")
    report("burst", rail.longest_burst(window), "longest run of fired halves in the window")
    report("fired_share", sum(window) / len(window))
    # Let a run that never settles fail: its length after enable is no longer
    # above the 6 us limit, so that lower bound would read as a pass.
    report("settle_us", 1e6 * rail.settle_time(time, vrail, start, vout))
    return begin, stop


def startup_figures(waves, start):
    time = waves.time
    stop = time[-1]
    begin = stop - STARTUP_TAIL
    vrail = waves["vrail"]
    vout = rail.mean(time, vrail, begin, stop)
    report("vout_v", vout)
    report("ripple_mv", 1e3 * rail.ripple(time, vrail, begin, stop))
    report("settle_us", 1e6 * rail.settle_time(time, vrail, start, vout))
    settled = fired(waves)[-int(round(STARTUP_TAIL / HALF)):]
    report("burst", rail.longest_burst(settled), "longest run of fired halves, last 1 us")
    report("fired_share", sum(settled) / len(settled))
    return begin, stop


def idle_figures(waves):
    time = waves.time
    stop = time[-1]
    events = [event for event in rail.fire_events(fired(waves), FIRST_EDGE, HALF)
              if IDLE_PRIMED <= event[0] <= stop - FIRE_SETTLE]
    if len(events) < IDLE_FIRES:
        raise rail.MeasureError(f"{len(events)} fires after priming, fewer than {IDLE_FIRES}")
    events = events[-IDLE_FIRES:]
    steps = rail.steps_per_fire(time, waves["vrail"], events, FIRE_SETTLE)
    begin, end = events[0][0], events[-1][0]
    report("vout_v", rail.mean(time, waves["vrail"], begin, end))
    report("step_mv", 1e3 * max(steps), f"largest pin step per fired half, last {IDLE_FIRES} fires")
    report("fire_interval_us", 1e6 * (end - begin) / (IDLE_FIRES - 1))
    return begin, end


def sign_figures(waves):
    counted = fired(waves)[math.ceil((SIGN_FROM - FIRST_EDGE) / HALF):]
    if not counted:
        raise rail.MeasureError(f"the run ends before {SIGN_FROM * 1e6:.2f} us")
    report("fired_pct", 100 * sum(counted) / len(counted),
           f"{len(counted)} halves from {SIGN_FROM * 1e6:.2f} us")


def light_figures(waves, start):
    time = waves.time
    vrail = waves["vrail"]
    if time[-1] <= start:
        raise rail.MeasureError(f"the run ends before enable at {start * 1e6:.2f} us")
    report("pin_hold_v", rail.mean(time, vrail, start - LIGHT_HOLD, start),
           f"mean over the last {LIGHT_HOLD * 1e6:.1f} us before enable")
    after = time >= start
    report("pin_low_v", float(vrail[after].min()), "lowest from enable on")


def power_figures(waves, begin, stop):
    time = waves.time
    supply = waves["vdd"] * -waves["i(vsupply)"]
    report("iq_ua", 1e6 * rail.mean(time, -waves["i(vsupply)"], begin, stop))
    if "i(vload)" in waves:
        delivered = waves["vrail"] * waves["i(vload)"]
        report("efficiency_pct", 100 * rail.efficiency(time, delivered, supply, begin, stop))


def main(arguments):
    benches = ("rail", "startup", "idle", "light_start", "polarity_below", "polarity_above",
               "clk_driver_tb")
    if len(arguments) != 3 or arguments[1] not in benches:
        raise ValueError(f"usage: rail_post.py {'|'.join(benches)} START_SECONDS")
    bench = arguments[1]
    start = float(arguments[2])
    waves, devices = load(bench)
    if bench.startswith("polarity"):
        sign_figures(waves)
        return
    # The clock driver's block bench has no rail and no isolation wells.
    if bench == "clk_driver_tb":
        stress_figures(waves, devices, wells=False)
        return
    stress_figures(waves, devices)
    if bench == "light_start":
        light_figures(waves, start)
        return
    if bench == "rail":
        begin, stop = rail_figures(waves, start)
    elif bench == "startup":
        begin, stop = startup_figures(waves, start)
    else:
        begin, stop = idle_figures(waves)
    power_figures(waves, begin, stop)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"rail_post: {error}", file=sys.stderr)
        sys.exit(1)
