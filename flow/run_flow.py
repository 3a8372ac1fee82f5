# ============================================================================
# run_flow.py -- rail_ctrl through the OpenROAD flow, then sign-off figures
# ============================================================================

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.logic import (FigureError, count, latches, route_violations, synthesis_problems,
                           worst_slack)

OUT      = os.path.join(ROOT, "build", "flow")
WORK     = os.path.join(OUT, "work")
PLATFORM = "ihp-sg13g2"
CORES    = "2"
CORNERS  = (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
            ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"))


class FlowError(RuntimeError):
    pass


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, timeout=3600)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise FlowError(f"{os.path.basename(command[0])} exited with {result.returncode}, "
                        f"see {log}:\n{text[-3000:]}")
    return text


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        print("flow: FLOW_HOME is not set to the OpenROAD flow", file=sys.stderr)
        return 1

    # ---------------------------------------------------------------- flow
    # Start from an empty work folder: the flow's make would keep stale steps.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"],
        os.path.join(OUT, "flow.log"))

    logs    = os.path.join(WORK, "logs", PLATFORM, "rail_ctrl", "base")
    results = os.path.join(WORK, "results", PLATFORM, "rail_ctrl", "base")
    reports = os.path.join(WORK, "reports", PLATFORM, "rail_ctrl", "base")

    # ---------------------------------------------------------------- netlist
    with open(os.path.join(reports, "synth_check.txt")) as stream:
        problems = synthesis_problems(stream.read())
    with open(os.path.join(results, "6_final.v")) as stream:
        latch_count = latches(stream.read())
    if problems or latch_count:
        raise FlowError(f"synthesis check found {problems} problems and {latch_count} latches")

    with open(os.path.join(logs, "5_2_route.log")) as stream:
        routing = route_violations(stream.read())

    # ---------------------------------------------------------------- antennas
    environment = dict(os.environ, ROUTED_DB=os.path.join(results, "6_final.odb"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                "flow/antennas.tcl"], os.path.join(OUT, "antennas.log"), environment)
    antennas = count(text, "antenna.nets")

    # ---------------------------------------------------------------- timing
    slacks = {}
    for corner, liberty in CORNERS:
        environment = dict(os.environ,
                           CORNER_LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty),
                           ROUTED_NETLIST=os.path.join(results, "6_final.v"),
                           ROUTED_SPEF=os.path.join(results, "6_final.spef"),
                           RAIL_CTRL_SDC=os.path.join(ROOT, "flow", "rail_ctrl.sdc"))
        text = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/corner_sta.tcl"],
                   os.path.join(OUT, f"sta_{corner}.log"), environment)
        slacks[corner] = worst_slack(text)

    print(f"violations = {routing + antennas}")
    for corner, _ in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, FigureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
