# ============================================================================
# trim.py -- production trim search and crossing runs of the rail
# ============================================================================

import math
import multiprocessing
import os
import resource
import shutil
import string
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import trim
from measure.rail import MeasureError
from measure.shared_ngspice import Session, SimulationError

TEMPLATE = os.path.join(ROOT, "benches", "trim_rail.sp")
CONTROL  = os.path.join(ROOT, "benches", "control.inc")
IMAGE    = os.path.join(ROOT, "build", "cosim", "rail_ctrl.vvp")

# ---------------------------------------------------------------- conditions
TRIM_SUPPLY  = 1.20
TRIM_TEMP    = 27
LOW_SUPPLY   = 1.14
HIGH_SUPPLY  = 1.32
EXTREMES     = (("m40", -40), ("85", 85))

# ---------------------------------------------------------------- timing
# The window holds 20 halves, whole fire patterns at one fire every 4 or 5
# halves. Each search step shifts its code into rail_ctrl, which takes it 5.5
# clock periods after the first falling edge. A step down falls at the load's
# rate, about 10 mV in 50 ns, so a step lasts STEP plus SLEW for each code of
# the change from there; the divider then settles with its 0.13 to 0.16 us
# time constant before the window opens. The supply step dips the rail by
# about 20 mV for 0.4 us, so the window at the high supply opens 0.6 us after it.
PERIOD       = 40e-9
POWER_UP     = 0.1e-6     # supply ramp from 0, so the operating point is unpowered
SETTLED      = 1.6e-6     # end of the search's first settling interval
RESETTLED    = 1.0e-6     # end of a crossing run's settling, from the search's last state
STEP         = 0.6e-6     # search step, from the code change, before SLEW
SLEW         = 50e-9      # added per code of the change
LOAD         = 7 * PERIOD # longest wait from a decision to its code
WINDOW       = 10 * PERIOD
DRIFT_SHIFT  = 0.1e-6     # drift: last window against the one this much earlier
RAMP         = 0.1e-6     # supply step of the crossing runs
HOLD         = 1.0e-6     # high supply, from the end of the step
MAX_STEP     = 250e-12
CLOCK_DELAY  = 10e-9
CLOCK_FALL   = CLOCK_DELAY + 20e-9    # first falling clock edge
EDGE         = 1e-9
PINS         = [f"trim{bit}" for bit in range(4, -1, -1)]
SAVED        = "v(vrail) v(supply) " + " ".join(f"v({pin})" for pin in PINS)

# ---------------------------------------------------------------- start
BELOW        = 0.05       # vfb exactly at vref stalls the comparator
FILTER_DROP  = 0.08       # 53 uA through the filter's 1.5 kOhm
WRITTEN      = "search_end.txt"
STATE        = "search_state.ic"


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds(children=False):
    """User time of this process, and of its ended children where asked."""
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    if children:
        used += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return used


# ---------------------------------------------------------------- environment
def header_options(path):
    """The header's .option line; the decks carry none of their own."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream]
    except OSError as problem:
        raise BenchError(f"cannot read the header {path}: {problem}") from None
    options = [line for line in lines if line.lower().startswith(".option")]
    if not options:
        raise BenchError(f"the header {path} sets no .option, and the trim decks set none")
    return options[0]


def environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "SEED")
    found = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name in names[:6] if not found[name]]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    for name in ("DIR", "HEADER", "NETLIST"):
        found[name] = os.path.abspath(found[name])
    return found


def open_session(folder, name):
    """A session working in folder, with the kit's OSDI models loaded."""
    # libngspice reads .spiceinit from the working folder only, not from SPICE_USERINIT_DIR
    os.chdir(folder)
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(init) and not os.path.exists(".spiceinit"):
        shutil.copyfile(init, ".spiceinit")
    session = Session(f"{name}.log")
    session.command("set filetype=binary")
    return session


# ---------------------------------------------------------------- decks
def pwl_points(points):
    return " ".join(f"{when:.6e} {volts:.6g}" for when, volts in points)


def level_pwl(points):
    return f"pwl({pwl_points(points)})"


def control_include(folder):
    """rail_ctrl's include, naming a copy of the logic image in folder."""
    # ngspice lowers the case of a model's strings, so name the image by a lower-case path
    if not os.path.isfile(IMAGE):
        raise BenchError(f"no logic image {IMAGE}; make cosim builds it")
    with open(CONTROL) as stream:
        text = stream.read()
    named = "$ROOT/" + os.path.relpath(IMAGE, ROOT)
    if named not in text:
        raise BenchError(f"{CONTROL} does not name the logic image {named}")
    shutil.copyfile(IMAGE, os.path.join(folder, "rail_ctrl.vvp"))
    path = os.path.join(folder, "control.inc")
    with open(path, "w") as stream:
        stream.write(text.replace(named, "./rail_ctrl.vvp"))
    return path


def write_deck(folder, name, fields):
    with open(TEMPLATE) as stream:
        text = string.Template(stream.read()).substitute(fields)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def common_fields(env, temperature, stop, start, stored):
    """Fields of both decks; stored is the store's code, or None for an unprogrammed part."""
    fields = {"header": env["HEADER"], "netlist": env["NETLIST"], "root": ROOT,
              "control": control_include(env["DIR"]), "temperature": temperature,
              "stop": f"{stop:.6e}", "max_step": f"{MAX_STEP:.3e}", "start": start,
              "valid": 0 if stored is None else 1}
    for bit, level in zip(range(4, -1, -1), trim.code_bits(stored or 0)):
        fields[f"store{bit}"] = level
    return fields


def search_deck(env, stop):
    """Whole rail at 1.2 V and 27 C from an unprogrammed store, so at code 16."""
    initial = trim.TARGET - BELOW
    start = f".ic v(vrail)={initial:.4f} v(vpump)={initial + FILTER_DROP:.4f}"
    fields = common_fields(env, TRIM_TEMP, stop, start, None)
    fields |= {"supply": level_pwl([(0, 0), (POWER_UP, TRIM_SUPPLY)]),
               "clock_high": TRIM_SUPPLY, "clock_step": "dc 0"}
    return write_deck(env["DIR"], "search", fields)


def crossing_deck(env, name, temperature, code):
    """Whole rail with code in the store, from the search's last state at the low supply,
    the supply stepped to high after settling."""
    stop = RESETTLED + RAMP + HOLD
    supply = [(0, LOW_SUPPLY), (RESETTLED, LOW_SUPPLY), (RESETTLED + RAMP, HIGH_SUPPLY)]
    # the clock's high level steps at the first clock period past the supply ramp
    periods = int((RESETTLED + RAMP - CLOCK_DELAY) / PERIOD) + 1
    start = f'.include "{os.path.join(env["DIR"], STATE)}"'
    fields = common_fields(env, temperature, stop, start, code)
    fields |= {"supply": level_pwl(supply), "clock_high": LOW_SUPPLY,
               "clock_step": (f"pulse(0 {HIGH_SUPPLY - LOW_SUPPLY:.6g} "
                              f"{CLOCK_DELAY + periods * PERIOD:.6e} 1n 1n 19n 40n)")}
    return write_deck(env["DIR"], name, fields), stop


def step_length(old, new):
    """Length of a search step from the code change, old to new."""
    return STEP + abs(new - old) * SLEW


def search_length():
    """Settling plus the four search steps, which change the code by 8, 4, 2 and 1."""
    return SETTLED + 4 * (LOAD + STEP) + 15 * SLEW


def next_fall(now):
    """First falling clock edge at least one edge past now."""
    periods = max(0, math.ceil((now + EDGE - CLOCK_FALL) / PERIOD))
    return CLOCK_FALL + periods * PERIOD


# ---------------------------------------------------------------- simulation
class Rail:
    """One whole-rail circuit in a libngspice session, advanced in steps."""

    def __init__(self, session, deck):
        self.session = session
        self.deck = deck
        session.command(f"source {deck}")
        self.now = 0.0
        self.started = False

    def pause_at(self, until):
        """Replace the pause point; the saves go with it, so name them again."""
        self.session.command("delete all")
        self.session.command(f"save {SAVED}")
        if until is not None:
            self.session.command(f"stop when time > {until:.6e}")

    def advance(self, until):
        """Run on to the first time point past until, and return the time reached."""
        self.pause_at(until)
        self.session.command("resume" if self.started else "run")
        self.started = True
        self.check_start()
        time = self.session.vector("time")
        if time[-1] < until:
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s, short of {until:.4g} s")
        self.now = float(time[-1])
        return self.now

    def check_start(self):
        """Fail where an initial condition names a net that the circuit lacks."""
        with open(self.session.log.name, errors="replace") as stream:
            missing = [line for line in stream if "non-existent node" in line]
        if missing:
            raise SimulationError(missing[0].strip())

    def finish(self, stop):
        """Run to the end of the transient."""
        self.pause_at(None)
        self.session.command("resume" if self.started else "run")
        self.started = True
        time = self.session.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s, short of {stop:.4g} s")
        self.now = float(time[-1])
        return self.now

    def mean(self, stop):
        return trim.settled_mean(self.session.vector("time"), self.session.vector("vrail"),
                                 stop, WINDOW)

    def drift_mv(self, stop):
        """Change of the mean over the last DRIFT_SHIFT; a check of settling."""
        return 1e3 * (self.mean(stop) - self.mean(stop - DRIFT_SHIFT))

    def pins(self):
        """Code on the trim pins at the last time point."""
        levels = [self.session.vector(pin)[-1] for pin in PINS]
        return trim.pin_code(levels, self.session.vector("supply")[-1])

    def expect_code(self, code):
        found = self.pins()
        if found != code:
            raise BenchError(f"the trim pins read code {found} at {self.now * 1e6:.3f} us, "
                             f"not code {code}")

    def load_code(self, code):
        """Shift code into rail_ctrl from the next falling clock edge; returns when it lands."""
        load, data, taken = trim.serial_load(code, next_fall(self.now), PERIOD, EDGE)
        for source, points in (("vload_level", load), ("vdata_level", data)):
            self.session.command(f"alter @{source}[pwl] = [ {pwl_points(points)} ]")
        return taken + EDGE

    def keep_state(self, written, kept):
        """Write the circuit's node voltages at the last time point as .ic lines."""
        if os.path.exists(written):
            os.remove(written)
        self.session.command(f"wrnodev {written}")
        try:
            with open(written) as stream:
                lines = trim.circuit_state(stream.read())
        except OSError as problem:
            raise SimulationError(f"wrnodev wrote no state: {problem}") from None
        with open(kept, "w") as stream:
            stream.write(f"* state of the search at {self.now * 1e6:.4f} us, written by trim.py\n")
            stream.write("\n".join(lines) + "\n")

    def close(self):
        """Keep the waveform beside the deck, and free the circuit."""
        self.session.command(f"write {os.path.splitext(self.deck)[0]}.raw {SAVED}")
        self.session.command("destroy all")
        self.session.command("remcirc")


def run_search(env):
    """Settle at code 16, then search; returns the code and the steps' codes and means."""
    session = open_session(env["DIR"], "search")
    # each step runs to the first time point past its end, so the run needs slack
    stop = search_length() + 0.1e-6
    rail = Rail(session, search_deck(env, stop))
    state = {"code": 16, "mean": None}
    start = cpu_seconds()
    rail.advance(SETTLED)
    rail.expect_code(16)
    state["mean"] = rail.mean(rail.now)
    state["cpu"] = cpu_seconds()
    log(f"search: code 16 settled at {rail.now * 1e6:.3f} us, mean {state['mean']:.5f} V, "
        f"drift {rail.drift_mv(rail.now):+.2f} mV, {state['cpu'] - start:.0f} s of CPU")

    def measure(code):
        # the first trial is code 16, already settled: its mean is the one just taken
        if code != state["code"]:
            taken = rail.load_code(code)
            rail.advance(taken + step_length(state["code"], code))
            rail.expect_code(code)
            state["code"] = code
            state["mean"] = rail.mean(rail.now)
            now = cpu_seconds()
            used, state["cpu"] = now - state["cpu"], now
            log(f"search: code {code:2d} loaded at {taken * 1e6:.3f} us, to {rail.now * 1e6:.3f} us, "
                f"mean {state['mean']:.5f} V, drift {rail.drift_mv(rail.now):+.2f} mV, "
                f"{used:.0f} s of CPU")
        return state["mean"]

    code, steps = trim.search(measure)
    rail.keep_state(WRITTEN, STATE)
    rail.close()
    session.close()
    return code, steps


def run_crossing(env, name, temperature, code):
    """Low and high supply means at one temperature; returns them by crossing name."""
    session = open_session(env["DIR"], f"crossing_{name}")
    deck, stop = crossing_deck(env, f"crossing_{name}", temperature, code)
    rail = Rail(session, deck)
    start = cpu_seconds()
    rail.advance(RESETTLED)
    rail.expect_code(code)
    low, low_drift = rail.mean(RESETTLED), rail.drift_mv(RESETTLED)
    low_cpu = cpu_seconds() - start
    # the last time point can fall a rounding short of stop
    end = rail.finish(stop)
    rail.expect_code(code)
    high, high_drift = rail.mean(end), rail.drift_mv(end)
    rail.close()
    session.close()
    log(f"crossing {name}: {temperature} C, mean {low:.5f} V at {LOW_SUPPLY} V "
        f"(drift {low_drift:+.2f} mV, {low_cpu:.0f} s of CPU), {high:.5f} V at {HIGH_SUPPLY} V "
        f"(drift {high_drift:+.2f} mV, {cpu_seconds() - start - low_cpu:.0f} s of CPU)")
    return {f"1v14_{name}": low, f"1v32_{name}": high}


# ---------------------------------------------------------------- own process
# The Icarus image in d_cosim cannot be started twice in one process, so each
# transient runs in a forked child with its own libngspice.
def _child(sender, work, arguments):
    try:
        outcome = ("result", work(*arguments))
    except (BenchError, MeasureError, SimulationError, OSError) as problem:
        outcome = ("error", f"{work.__name__}: {problem}")
    sender.send(outcome)
    sender.close()


def in_child(work, *arguments):
    """work(*arguments) in a forked process; a crash or an error there fails here."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=_child, args=(sender, work, arguments))
    process.start()
    sender.close()
    try:
        kind, value = receiver.recv()
    except EOFError:
        kind, value = "error", f"{work.__name__} ended with no result"
    process.join()
    if kind == "error":
        raise SimulationError(f"{value} (exit code {process.exitcode})")
    if process.exitcode != 0:
        raise SimulationError(f"{work.__name__} ended with exit code {process.exitcode}")
    return value


# ---------------------------------------------------------------- main
def main():
    env = environment()
    log(f"trim: corner {env['CORNER']} ({env['VDD']} V, {env['TEMP']} C), "
        f"sample {env['SEED'] or 'none'}; search at {TRIM_SUPPLY} V and {TRIM_TEMP} C")
    log(f"trim: header {header_options(env['HEADER'])}")
    start = cpu_seconds(children=True)
    code, steps = in_child(run_search, env)
    means = {}
    for name, temperature in EXTREMES:
        means |= in_child(run_crossing, env, name, temperature, code)
    errors = trim.crossing_errors(means)
    _, error = trim.worst(errors)
    figure("code", code)
    figure("untrimmed_mv", trim.untrimmed_mv(steps[0][1]))
    for name, value in errors.items():
        figure(name, value)
    figure("error_mv", error)
    log(f"trim: case took {cpu_seconds(children=True) - start:.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)
