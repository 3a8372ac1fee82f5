# ============================================================================
# lvs.py -- netgen match of the extracted pump core
# ============================================================================
#
# python3 layout/lvs.py [--check] EXTRACTED SCHEMATIC [CELL]
#
# Compares the devices of the extracted netlist (Magic's, with the traced
# isolation boxes) with the schematic in netgen, under the kit's setup. The
# wiring capacitors are left out first, since they are no devices. With
# --check a mismatch also ends the script in failure.

import os
import re
import subprocess
import sys

SETUP = "$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"


def devices_only(source, target):
    with open(source) as stream:
        lines = [line for line in stream if not re.match(r"[Cc]w\d+\s", line)]
    with open(target, "w") as stream:
        stream.writelines(lines)


def counts(text, circuit):
    found = re.findall(rf"Contents of circuit {circuit}:.*?contains (\d+) device instances.*?contains (\d+) nets", text, re.S)
    if not found:
        raise RuntimeError(f"netgen printed no summary of circuit {circuit}")
    return tuple(map(int, found[-1]))


def main(arguments):
    strict = "--check" in arguments
    arguments = [word for word in arguments if word != "--check"]
    if len(arguments) not in (3, 4):
        raise SystemExit("usage: lvs.py [--check] EXTRACTED SCHEMATIC [CELL]")
    extracted, schematic = map(os.path.abspath, arguments[1:3])
    cell = arguments[3] if len(arguments) == 4 else "pump_core"
    for path in (extracted, schematic):
        if not os.path.exists(path):
            raise SystemExit(f"lvs.py: no file {path}")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join("build", "layout", "lvs"))
    os.makedirs(folder, exist_ok=True)
    layout = os.path.join(folder, "devices.spice")
    devices_only(extracted, layout)

    command = ["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}", os.path.expandvars(SETUP),
               os.path.join(folder, "netgen.out")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "netgen.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode or "LVS Done" not in done.stdout:
        raise SystemExit(f"lvs.py: netgen stopped early; see {folder}/netgen.log")

    devices, nets = counts(done.stdout, 1)
    wanted_devices, wanted_nets = counts(done.stdout, 2)
    print(f"devices_layout = {devices}")
    print(f"devices_schematic = {wanted_devices}")
    print(f"nets_layout = {nets}")
    print(f"nets_schematic = {wanted_nets}")
    match = "Circuits match uniquely." in done.stdout
    print(f"match = {int(match)}")
    if strict and not match:
        raise SystemExit(f"lvs.py: the netlists do not match; see {folder}/netgen.out")


if __name__ == "__main__":
    main(sys.argv)
