# ============================================================================
# run_logic.py -- rail_ctrl bench and reset test in Icarus
# ============================================================================

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.logic import FigureError, count

DESIGN = "logic/rail_ctrl.sv"
MODEL  = "model/bugle_rail_model.sv"
OUT    = "build/logic"
SHOWN  = 20

BENCHES = (
    ("rail_ctrl_tb",       "logic/rail_ctrl_tb.sv",       "logic.failures", "failures"),
    ("rail_ctrl_reset_tb", "logic/rail_ctrl_reset_tb.sv", "logic.unknowns", "unknowns"),
)


class BenchError(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    with open(os.path.join(ROOT, log), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def bench(top, source, model, out):
    image = os.path.join(out, f"{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-I", "logic", "-s", top, "-o", image, DESIGN, source, model],
        os.path.join(out, f"{top}_compile.log"))
    return run(["vvp", "-n", image], os.path.join(out, f"{top}.log"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=MODEL, help="source of bugle_rail_model")
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args()

    os.makedirs(os.path.join(ROOT, options.out), exist_ok=True)
    for path in (DESIGN, options.model):
        if not os.path.isfile(os.path.join(ROOT, path)):
            print(f"logic: missing {path}", file=sys.stderr)
            return 1

    figures = []
    for top, source, printed, name in BENCHES:
        try:
            log = bench(top, source, options.model, options.out)
            figures.append((name, count(log, printed)))
        except (BenchError, FigureError, subprocess.TimeoutExpired) as error:
            print(f"logic: {top}: {error}", file=sys.stderr)
            return 1
        misses = [line for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in misses[:SHOWN]:
            print(line, file=sys.stderr)
        if len(misses) > SHOWN:
            print(f"... {len(misses) - SHOWN} more in {options.out}/{top}.log", file=sys.stderr)

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
