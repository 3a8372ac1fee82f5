# ============================================================================
# bench.py -- model bench: block fits, Icarus run, transistor settling
# ============================================================================

import argparse
import os
import resource
import shutil
import string
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rail import MeasureError
from measure.raw import RawError, read_raw
from measure.shared_ngspice import Session, SimulationError
from measure import rail as rail_measure
from model import fit
from model.fit import FitError

DECKS   = os.path.join(ROOT, "benches", "model")
MODEL   = os.path.join(ROOT, "model", "bugle_rail_model.sv")
BENCHES = {"rail_tb":    [os.path.join(ROOT, "model", "rail_tb.sv")],
           "startup_tb": [os.path.join(ROOT, "model", "startup_tb.sv"),
                          os.path.join(ROOT, "logic", "rail_ctrl.sv")]}

# ---------------------------------------------------------------- rail conditions
PERIOD          = 40e-9
ENABLE          = 0.3e-6
MODEL_STOP      = 6.3e-6
REFERENCE       = 0.8

# ---------------------------------------------------------------- startup conditions
# The startup bench's: supply ramp, then rail_ctrl enables the pump once
# the power-on reset lets go at the ramp's end. Settling from the ramp's end.
STARTUP_RAMP    = 1.0e-6
STARTUP_STOP    = 7.0e-6
STARTUP_TAIL    = 1.0e-6

# ---------------------------------------------------------------- pump deck
# vpump held at each fraction of vdd in turn; the first hold also primes
# the pump's own nodes. Each level is read over its last five periods.
# The levels span the rail's start-up: below 1.5 vdd the pump's current
# falls short of the line through the upper levels alone, by a quarter at
# 0.8 vdd, and the model settled 0.3 to 0.4 us early with such a fit.
PUMP_LEVELS     = (0.8, 1.2, 1.6, 2.0, 2.3)
PUMP_FIRST      = 0.5e-6
PUMP_HOLD       = 0.3e-6
PUMP_SPARE      = 5e-9        # the run's last point can fall a rounding short
PUMP_WINDOW     = 5 * PERIOD
PUMP_RAMP       = 10e-9
STAGE_CAPACITOR = 8.9e-12     # each stage of a branch, at typical MIM
CLOCK_START     = 0.2e-6      # phase edges read from here on

# ---------------------------------------------------------------- comparator deck
# A mismatch sample's offset reached -11 mV, so the toggles and the sweep
# reach well past it.
TOGGLE_END      = 200e-9
TOGGLE_OVER     = 20e-3
SWEEP_START     = 210e-9      # up, then down: the two thresholds give offset and hysteresis
SWEEP_TURN      = 1.49e-6
SWEEP_STOP      = 2.77e-6
SWEEP_SPAN      = 16e-3       # either side of vref, 0.5 mV a decision
COMPARE_STOP    = 2.79e-6
COMPARE_SETTLE  = 12e-9       # decision read this long after its clock edge

# ---------------------------------------------------------------- divider deck
DIVIDER_CODES   = (0, 16, 31)
RAIL_TEST       = 2.4

# ---------------------------------------------------------------- transistor settling
FIRST_LOOK      = 2.0e-6
LOOK_STEP       = 0.25e-6
TAIL            = 0.4e-6      # final level: mean of the last TAIL
MARGIN          = 0.6e-6      # run on past the settling time by this much
RAIL_LIMIT      = 9.0e-6


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    $ {note}" if note else ""), flush=True)


def cpu(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- environment
def environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP")
    found = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in found.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    for name in ("DIR", "HEADER", "NETLIST"):
        found[name] = os.path.abspath(found[name])
        if name != "DIR" and not os.path.isfile(found[name]):
            raise BenchError(f"SIGNOFF_{name} names no file: {found[name]}")
    found["VDD"] = float(found["VDD"])
    return found


def spice_init(folder):
    # libngspice reads .spiceinit from the working folder only
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    target = os.path.join(folder, ".spiceinit")
    if os.path.isfile(init) and not os.path.exists(target):
        shutil.copyfile(init, target)


def write_deck(env, name, fields):
    with open(os.path.join(DECKS, f"{name}.sp")) as stream:
        text = string.Template(stream.read()).substitute(
            fields, header=env["HEADER"], netlist=env["NETLIST"], root=ROOT)
    path = os.path.join(env["DIR"], f"model_{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def run_deck(env, path):
    """ngspice in batch; its output, which must hold no error."""
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=env["DIR"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as stream:
        stream.write(output)
    errors = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{os.path.basename(path)}: "
                              f"{errors[0] if errors else f'ngspice exit {result.returncode}'}")
    return output


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6e} {value:.6g}" for when, value in points) + ")"


# ---------------------------------------------------------------- pump and clock path
def pump_schedule(vdd):
    """Held levels and the window in which each is read."""
    points, windows = [], []
    begin = 0.0
    for index, share in enumerate(PUMP_LEVELS):
        level = share * vdd
        hold = PUMP_FIRST if index == 0 else PUMP_HOLD
        points += [(begin + (PUMP_RAMP if index else 0.0), level), (begin + hold, level)]
        windows.append((level, begin + hold - PUMP_WINDOW, begin + hold))
        begin += hold
    return points, windows


def stage_probes(env):
    """Names of the stage nodes, drawn or schematic."""
    with open(env["NETLIST"]) as stream:
        extracted = "pump_core_xa" in stream.read()
    if extracted:
        return {(branch, node): f"xpump.x{branch}_{node}" for branch in "ab" for node in ("n1", "n2")}
    return {(branch, node): f"xpump.x{branch}.{node}" for branch in "ab" for node in ("n1", "n2")}


def fit_pump_deck(env):
    vdd = env["VDD"]
    points, windows = pump_schedule(vdd)
    probes = stage_probes(env)
    deck = write_deck(env, "pump", {
        "levels": pwl(points),
        "stop": f"{windows[-1][2] + PUMP_SPARE:.6e}",
        "probes": " ".join(f"v({name})" for name in probes.values())})
    run_deck(env, deck)
    waves = read_raw(os.path.join(env["DIR"], "pump.raw"))
    time = waves.time
    currents, stage1, stage2, output, pushed1, pushed2 = [], [], [], [], [], []
    for level, start, stop in windows:
        currents.append(rail_measure.mean(time, waves["i(vmeter)"], start, stop))
        stage1.append(numpy.mean([fit.period_peaks(time, waves[probes[b, "n1"]], start, stop, PERIOD)
                                  for b in "ab"]))
        stage2.append(numpy.mean([fit.period_peaks(time, waves[probes[b, "n2"]], start, stop, PERIOD)
                                  for b in "ab"]))
        output.append(level)
        pushed1.append(0.5 * sum(fit.positive_mean(time, waves[f"i(vm{p})"], start, stop)
                                 for p in ("a1", "b1")))
        pushed2.append(0.5 * sum(fit.positive_mean(time, waves[f"i(vm{p})"], start, stop)
                                 for p in ("a2", "b2")))
        log(f"pump: vpump {level:.3f} V, {1e6 * currents[-1]:.2f} uA, stage peaks "
            f"{stage1[-1]:.3f} and {stage2[-1]:.3f} V")
    parameters = fit.fit_pump(vdd, currents, stage1, stage2, output)
    figure("pump_fit_residual_mv", 1e3 * fit.line_residual(currents, output))
    parameters["STAGE1_BOTTOM"] = fit.fit_bottom(vdd, PERIOD, STAGE_CAPACITOR, currents, pushed1)
    parameters["STAGE2_BOTTOM"] = fit.fit_bottom(vdd, PERIOD, STAGE_CAPACITOR, currents, pushed2)
    delays = fit.clock_delays(time, waves["clk"], waves["a2"], waves["b2"], waves["cmp_clk"],
                              vdd, CLOCK_START)
    parameters["PHASE_DELAY"] = delays["PHASE_DELAY"]
    parameters["TRANSFER_WIDTH"] = delays["TRANSFER_WIDTH"]
    return parameters, delays["compare_clock_delay"]


# ---------------------------------------------------------------- comparator
def comparator_inputs():
    tap = []
    for period in range(int(TOGGLE_END / PERIOD)):
        start = 13e-9 + period * PERIOD
        tap += [(start, REFERENCE - TOGGLE_OVER), (start + 1e-9, REFERENCE + TOGGLE_OVER),
                (start + 20e-9, REFERENCE + TOGGLE_OVER), (start + 21e-9, REFERENCE - TOGGLE_OVER)]
    tap = [(0.0, REFERENCE - TOGGLE_OVER)] + tap
    tap += [(SWEEP_START, REFERENCE - SWEEP_SPAN), (SWEEP_TURN, REFERENCE + SWEEP_SPAN),
            (SWEEP_STOP, REFERENCE - SWEEP_SPAN)]
    rail = [(when, RAIL_TEST + 3 * (level - REFERENCE)) for when, level in tap]
    return tap, rail


def fit_comparator_deck(env, clock_delay):
    vdd = env["VDD"]
    tap, rail = comparator_inputs()
    deck = write_deck(env, "comparator", {"tap": pwl(tap), "rail": pwl(rail),
                                          "stop": f"{COMPARE_STOP:.6e}"})
    run_deck(env, deck)
    waves = read_raw(os.path.join(env["DIR"], "comparator.raw"))
    swing = vdd - 0.08
    # Take the threshold at the tap, the divider's settled level: the gate
    # itself still carries some 4 mV of the last decision's kick.
    when, level = zip(*tap)
    settled_tap = numpy.interp(waves.time, when, level)
    delay = fit.decision_delay(waves.time, waves["clk"], waves["req"], 0.5 * swing, 0.5 * swing,
                               20e-9, TOGGLE_END)
    rising, falling = (fit.threshold(waves.time, waves["clk"], waves["req"], settled_tap,
                                     0.5 * swing, 0.5 * swing, start, stop, COMPARE_SETTLE, up)
                       for start, stop, up in ((SWEEP_START, SWEEP_TURN, True),
                                               (SWEEP_TURN, SWEEP_STOP, False)))
    log(f"comparator: request falls at {1e3 * (rising - REFERENCE):+.2f} mV, "
        f"rises at {1e3 * (falling - REFERENCE):+.2f} mV")
    return {"OFFSET": 0.5 * (rising + falling) - REFERENCE, "HYSTERESIS": rising - falling,
            "DECISION_DELAY": clock_delay + delay}


# ---------------------------------------------------------------- divider and filter
def fit_divider_deck(env):
    codes = "( " + " ".join(str(code) for code in DIVIDER_CODES) + " )"
    output = run_deck(env, write_deck(env, "divider", {"codes": codes, "supply": env["VDD"]}))
    names = [f"ratio_{code}" for code in DIVIDER_CODES] + ["current_16"]
    return fit.fit_divider(fit.read_figures(output, names), DIVIDER_CODES, RAIL_TEST)


def fit_filter_deck(env):
    output = run_deck(env, write_deck(env, "filter", {}))
    names = ("filter_resistance", "reservoir", "output_capacitance")
    return fit.fit_filter(fit.read_figures(output, names))


def fit_blocks(env):
    parameters, clock_delay = fit_pump_deck(env)
    parameters |= fit_comparator_deck(env, clock_delay)
    parameters |= fit_divider_deck(env)
    parameters |= fit_filter_deck(env)
    return parameters


# ---------------------------------------------------------------- model in Icarus
def compile_model(folder, top="rail_tb"):
    program = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", top,
               "-o", program, MODEL]
    result = subprocess.run(command + BENCHES[top], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return program


def run_model(program, folder, name, parameters, **settings):
    """One Icarus run; returns time, vrail, vpump and pump_req (pump_en) samples."""
    params = os.path.join(folder, f"{name}.params")
    out = os.path.join(folder, f"{name}.samples")
    fit.write_parameters(params, parameters)
    arguments = ["vvp", "-n", program, f"+params={params}", f"+out={out}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    said = (result.stdout + result.stderr).upper()
    if result.returncode != 0 or "FATAL" in said or "ERROR" in said:
        raise BenchError(f"model run {name}: {(result.stdout + result.stderr).strip()[-400:]}")
    data = numpy.loadtxt(out, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 4:
        raise BenchError(f"model run {name} wrote {data.shape[0]} samples")
    return data.T


def model_startup(program, folder, name, parameters, vdd):
    """Settling in us from the ramp's end, final level, and pump enable in us from it."""
    time, vrail, _, enable = run_model(program, folder, name, parameters, vdd=vdd,
                                       ramp=STARTUP_RAMP, stop=STARTUP_STOP)
    settle, final = fit.settle_us(time, vrail, STARTUP_RAMP, STARTUP_TAIL)
    return settle, final, 1e6 * (fit.first_high(time, enable) - STARTUP_RAMP)


# ---------------------------------------------------------------- transistor settling
class Rail:
    """The whole rail in a libngspice session, run on until its settling is known."""

    def __init__(self, session, deck):
        self.session = session
        session.command(f"source {deck}")
        self.started = False

    def advance(self, until):
        self.session.command("delete all")
        self.session.command("save v(vrail)")
        self.session.command(f"stop when time > {until:.6e}")
        self.session.command("resume" if self.started else "run")
        self.started = True
        time = self.session.vector("time")
        if time[-1] < until:
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s, short of {until:.4g} s")
        return time, self.session.vector("vrail")


def settled(time, vrail):
    """Settling time in us once known with MARGIN to spare, else None."""
    if time[-1] < FIRST_LOOK:
        return None
    try:
        settle, final = fit.settle_us(time, vrail, ENABLE, TAIL)
    except MeasureError:
        return None
    if ENABLE + 1e-6 * settle + MARGIN > time[-1]:
        return None
    return settle, final


def transistor_settling(env):
    os.chdir(env["DIR"])
    deck = write_deck(env, "rail", {"stop": f"{RAIL_LIMIT:.6e}"})
    session = Session("model_rail.log")
    try:
        session.command("set filetype=binary")
        rail = Rail(session, deck)
        until = FIRST_LOOK
        while True:
            time, vrail = rail.advance(until)
            found = settled(time, vrail)
            if found:
                session.command("write model_rail.raw v(vrail)")
                session.command("rusage time accept rejected")
                return found + (float(time[-1]),)
            if until + LOOK_STEP > RAIL_LIMIT:
                raise BenchError(f"the rail has not settled by {RAIL_LIMIT * 1e6:.1f} us")
            until += LOOK_STEP
    finally:
        session.close()


# ---------------------------------------------------------------- report
UNITS = {"RESISTANCE": (1.0, "ohm"), "RESERVOIR": (1e12, "pf"), "CAPACITANCE": (1e12, "pf"),
         "DELAY": (1e9, "ns"), "WIDTH": (1e9, "ns"), "OFFSET": (1e3, "mv"),
         "HYSTERESIS": (1e3, "mv")}


def print_parameters(parameters):
    for name, value in parameters.items():
        scale, unit = next(((s, u) for key, (s, u) in UNITS.items() if key in name), (1.0, ""))
        figure(name.lower() + (f"_{unit}" if unit else ""), value * scale)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Model bench of the rail.")
    parser.add_argument("--blocks", action="store_true", help="fit the blocks only")
    options = parser.parse_args()
    env = environment()
    spice_init(env["DIR"])
    log(f"model: corner {env['CORNER']} ({env['VDD']} V, {env['TEMP']} C)")

    start = cpu(resource.RUSAGE_CHILDREN)
    parameters = fit_blocks(env)
    blocks_cpu = cpu(resource.RUSAGE_CHILDREN) - start
    fit.write_parameters(os.path.join(env["DIR"], "model.params"), parameters)
    print_parameters(parameters)
    figure("blocks_cpu_s", blocks_cpu)
    if options.blocks:
        return

    start = cpu(resource.RUSAGE_CHILDREN)
    program = compile_model(env["DIR"])
    time, vrail, _, _ = run_model(program, env["DIR"], "model", parameters, vdd=env["VDD"],
                                  enable=ENABLE, stop=MODEL_STOP, code=16)
    model_settle, model_final = fit.settle_us(time, vrail, ENABLE, 1e-6)
    startup = compile_model(env["DIR"], "startup_tb")
    startup_settle, _, startup_enable = model_startup(startup, env["DIR"], "model_startup",
                                                      parameters, env["VDD"])
    model_cpu = cpu(resource.RUSAGE_CHILDREN) - start
    figure("model_vout_v", model_final)
    figure("startup_enable_us", startup_enable, "model, pump_en from the ramp's end")
    figure("startup_settle_us", startup_settle, "model, from the ramp's end")
    figure("model_cpu_s", model_cpu)

    start = cpu(resource.RUSAGE_SELF)
    transistor_settle, transistor_final, reached = transistor_settling(env)
    rail_cpu = cpu(resource.RUSAGE_SELF) - start
    figure("transistor_vout_v", transistor_final, f"mean of the last {TAIL * 1e6:.1f} us")
    figure("transistor_stop_us", 1e6 * reached)
    figure("transistor_cpu_s", rail_cpu)

    figure("settle_us", model_settle, "model")
    figure("transistor_settle_us", transistor_settle)
    figure("settle_error_us", abs(model_settle - transistor_settle))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, MeasureError, RawError, SimulationError, OSError,
            KeyError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
