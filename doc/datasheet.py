# ============================================================================
# datasheet.py -- datasheet and its curves from a sign-off run
# ============================================================================

import argparse
import csv
import json
import os
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.raw import read_raw

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_TEXT = {
    "tt":        "tt, 1.20 V, 27 C",
    "slow_cold": "ss, 1.14 V, -40 C",
    "fast_hot":  "ff, 1.32 V, 85 C",
}
# The clock driver's sg13_lv figure holds for the benches' 1 ns clock edges.
CLOCK_BOUND = ("stress_lv", "stress_lv_power_up", "stress_lv_light_start")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(\$.*)?$")


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------- inputs
def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value), ...]} in the file's order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no values file {path}")
    rows = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']} is no number") from None
            rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_table(path):
    """table.md of a sign-off run: {about: (limit, unit, status)}, in order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no table {path}")
    table = {}
    with open(path) as stream:
        lines = [line.rstrip("\n") for line in stream if line.startswith("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        table[cells[0]] = (cells[1], cells[3], cells[7])
    if not table:
        raise DatasheetError(f"{path} holds no rows")
    return table


def read_figures(path):
    """name = value lines of a bench's log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no log {path}")
    figures = {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DatasheetError(f"{path} prints no figures")
    return figures


def limits_of(path):
    """Row names and their about text from the limits file."""
    import tomllib
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    return [(row["name"], row.get("about", row["name"])) for row in data.get("spec", [])]


# ---------------------------------------------------------------- records
def sweep_records(path):
    """Supply sweep of the rail bench: list of dicts sorted by supply."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no supply sweep {path}; run make supply_sweep")
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    try:
        records = [
            {key: (float(value) if key != "run" else value) for key, value in record.items()}
            for record in csv.DictReader(lines)
        ]
    except (TypeError, ValueError) as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    if len(records) < 3:
        raise DatasheetError(f"{path} holds {len(records)} supply points, fewer than 3")
    return sorted(records, key=lambda record: record["vdd_v"])


def collect_sweep(folder):
    """Rows of the supply sweep from the rail runs under folder."""
    rows = []
    spec = os.path.join(folder, "spec", "rail")
    if not os.path.isdir(spec):
        raise DatasheetError(f"no rail runs under {spec}")
    for run in sorted(os.listdir(spec)):
        figures = read_figures(os.path.join(spec, run, "post.log"))
        match = re.search(r"vdd[=_]([0-9.]+)", run)
        if not match:
            raise DatasheetError(f"cannot read the supply from the run folder {run}")
        missing = [name for name in ("iq_ua", "efficiency_pct", "vout_v", "ripple_mv") if name not in figures]
        if missing:
            raise DatasheetError(f"{run}: no {', '.join(missing)}")
        rows.append({"vdd_v": float(match.group(1).rstrip(".")), "iq_ua": figures["iq_ua"],
                     "efficiency_pct": figures["efficiency_pct"], "vout_v": figures["vout_v"],
                     "ripple_mv": figures["ripple_mv"], "run": run})
    if not rows:
        raise DatasheetError(f"no rail runs under {spec}")
    return sorted(rows, key=lambda row: row["vdd_v"])


def divider_transfer(folder):
    """Setpoint over code at each corner from the divider bench's logs."""
    transfer = {}
    for corner in CORNERS:
        figures = read_figures(os.path.join(folder, "spec", "divider", corner, "run.log"))
        points = sorted((int(name[5:]), value) for name, value in figures.items() if name.startswith("vset_"))
        if len(points) < 5:
            raise DatasheetError(f"the divider bench at {corner} prints {len(points)} setpoints")
        transfer[corner] = points
    return transfer


def idle_step(folder):
    """Pin step per fire and fire interval of the idle bench at tt."""
    figures = read_figures(os.path.join(folder, "spec", "idle", "tt", "post.log"))
    missing = [name for name in ("step_mv", "fire_interval_us") if name not in figures]
    if missing:
        raise DatasheetError(f"the idle bench prints no {', '.join(missing)}")
    return figures["step_mv"], figures["fire_interval_us"]


# ---------------------------------------------------------------- curves
def plot_startup(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        waves = read_raw(os.path.join(folder, "spec", "startup", corner, "startup.raw"))
        axis.plot(waves.time * 1e6, waves["vrail"], label=CORNER_TEXT[corner], linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vrail (V)")
    axis.set_title("Power-up with en high, supply ramp 0 to vdd in 1 us", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_ripple(folder, path, span=1.0e-6):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = read_raw(os.path.join(folder, "spec", "rail", "tt", "rail.raw"))
    time = waves.time
    keep = time >= time[-1] - span
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time[keep] * 1e6, waves["vrail"][keep] * 1e3 - 2400, linewidth=1, label="vrail")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vrail - 2400 mV (mV)")
    axis.set_title("Output in steady state at 50 uA, tt, last 1 us of the rail bench", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_supply(records, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    supply = [record["vdd_v"] for record in records]
    figure, left = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    left.plot(supply, [record["efficiency_pct"] for record in records], "o-", color="C0")
    left.set_xlabel("supply (V)")
    left.set_ylabel("efficiency (%)", color="C0")
    right = left.twinx()
    right.plot(supply, [record["iq_ua"] for record in records], "s--", color="C1")
    right.set_ylabel("supply current (uA)", color="C1")
    left.set_title("Efficiency and supply current at 50 uA, tt, 27 C", fontsize=9)
    left.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_transfer(transfer, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for corner, points in transfer.items():
        codes, volts = zip(*points)
        axis.plot(codes, volts, "o-", label=CORNER_TEXT[corner], markersize=3, linewidth=1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("setpoint (V)")
    axis.set_title("Divider setpoint over trim code", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- document
def largest(values):
    """The value of greatest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise DatasheetError("no values")
    return max(values, key=abs)


def plain(status):
    """The run's status without its netlist: the datasheet states that once."""
    return status.replace(" on the schematic", "").replace(" (stretch)", "")


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def build(arguments):
    folder = arguments.run
    spec = os.path.join(folder, "spec")
    values = read_values(os.path.join(spec, "values.csv"))
    table = read_table(os.path.join(spec, "table.md"))
    abouts = dict(limits_of(os.path.join(ROOT, "signoff", "bugle_rail.limits.toml")))
    abouts.update(dict(limits_of(os.path.join(ROOT, "signoff", "bugle_rail.toml"))))
    records = sweep_records(arguments.sweep)
    transfer = divider_transfer(folder)
    step, interval = idle_step(folder)
    core = json.load(open(os.path.join(arguments.core_run, "report.json")))
    for name in ("model_trim_histogram.png", "pump_core_layout.png"):
        if not os.path.isfile(os.path.join(ROOT, "doc", name)):
            raise DatasheetError(f"no doc/{name}")

    plots = os.path.join(ROOT, "doc", "datasheet")
    os.makedirs(plots, exist_ok=True)
    plot_startup(folder, os.path.join(plots, "startup.png"))
    plot_ripple(folder, os.path.join(plots, "ripple.png"))
    plot_supply(records, os.path.join(plots, "supply.png"))
    plot_transfer(transfer, os.path.join(plots, "trim_transfer.png"))

    def limit_of(name):
        about = abouts.get(name)
        if about not in table:
            raise DatasheetError(f"the run's table has no row {name} ({about})")
        return table[about]

    def row(name):
        limit, unit, status = limit_of(name)
        found = dict(values.get(name, []))
        digits = 5 if unit == "V" else 4
        cells = [fmt(found[c], digits) if c in found else "-" for c in CORNERS]
        status = plain(status)
        if name in CLOCK_BOUND and status == "met":
            status = "met with 1 ns clock edges"
        return f"| {abouts[name]} | {limit} | {unit} | " + " | ".join(cells) + f" | {status} |"

    electrical = ["regulate", "trim_accuracy", "ripple", "settle", "settle_power_up", "efficiency",
                  "well_forward", "load_step_recovery", "noise_estimate", "divider_setpoint",
                  "divider_step_down", "divider_step_up", "divider_span"]
    stress = ["stress_hv", "stress_hv_power_up", "stress_hv_light_start", "stress_lv",
              "stress_lv_power_up", "stress_lv_light_start", "well_forward_power_up",
              "well_forward_light_start"]
    single = ["quiescent", "trim_accuracy_mismatch", "untrimmed_spread", "model_agreement",
              "logic_bench", "logic_reset", "flow_clean", "slack_slow", "slack_fast"]

    def single_row(name):
        limit, unit, status = limit_of(name)
        found = [value for _, value in values.get(name, [])]
        if found:
            text = f"{fmt(largest(found))} ({len(found)} value{'s' if len(found) > 1 else ''})"
        else:
            text = "not measured"
        return f"| {abouts[name]} | {limit} | {unit} | {text} | {plain(status)} |"

    sweep_lines = [
        f"| {record['vdd_v']:.2f} | {record['vout_v']:.4f} | {record['ripple_mv']:.2f} | "
        f"{record['iq_ua']:.1f} | {record['efficiency_pct']:.1f} |"
        for record in records
    ]
    area = core["figures"].get("pump_core.area_um2")
    checks = core["checks"]
    header = "| Figure | Limit | Unit | tt | slow_cold | fast_hot | Status |\n|---|---|---|---|---|---|---|"
    text = TEMPLATE.format(
        run=arguments.run_name,
        sweep_run=arguments.sweep_run,
        electrical="\n".join([header] + [row(name) for name in electrical]),
        stress="\n".join([header] + [row(name) for name in stress]),
        single="\n".join(["| Figure | Limit | Unit | Worst | Status |", "|---|---|---|---|---|"]
                         + [single_row(name) for name in single]),
        sweep="\n".join(["| Supply (V) | Output (V) | Ripple (mV) | Supply current (uA) | Efficiency (%) |",
                         "|---|---|---|---|---|"] + sweep_lines),
        area=f"{area / 1e6:.4f} mm2" if area else "not measured",
        drc=checks.get("drc", {}).get("status", "not run"),
        lvs=checks.get("lvs", {}).get("status", "not run"),
        pex=checks.get("pex", {}).get("status", "not run"),
        idle_step=f"{step:.1f} mV",
        idle_interval=f"{interval:.2f} us",
    )
    with open(os.path.join(ROOT, "doc", "datasheet.md"), "w") as stream:
        stream.write(text)


TEMPLATE = """<!-- Generated by doc/datasheet.py (make datasheet); edit the generator, not this file. -->
# bugle-rail datasheet

## 1 Description

bugle-rail is a trimmable charge-pump bias rail on IHP SG13G2 for the
photodiode of an optical-link receiver. From the 1.14 to 1.32 V core supply
it delivers a 2.40 V rail, trimmed at test in steps of about 10 mV, with a
few millivolts of ripple at its pin at 50 uA. A two-branch NCP2 pump with a
modified PGI-1 output stage lifts the supply, a StrongARM comparator skips
pump half periods to regulate, and an RC pi filter cleans the output. While the
pump rests, a diode from vdd holds the pin above ground whatever light falls
on the photodiode.

Every figure below is a transistor-level simulation in ngspice, with the
drawn pump core's extracted netlist and every other block as its schematic,
from {run}, unless a figure names another source.

## 2 Block diagram

```
 clk --> clk_driver --> phase_driver --a1 a2 b1 b2--> pump_core --vpump--> filter --vrail--> pin
 en  -->     ^                                                   |                  |
             |                                                   |   vdd --precharge+
             | pump_req                                          +------ lead ------+
        comparator <------------- vfb ------------------- divider <--- trim[4:0]
             ^
          vref 0.8 V
```

## 3 Pins

The top-level subcircuit bugle_rail has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core supply, 1.14 to 1.32 V |
| clk | input | 25 MHz clock; the clock driver's sg13_lv figure holds for 1 ns edges, and a standard-cell buffer's faster edges exceed it at fast_hot |
| en | input | Pump enable, high to regulate |
| vref | input | 0.8 V reference |
| trim4 .. trim0 | input | Divider code, 16 for 2.40 V untrimmed |
| vrail | output | Trimmed 2.40 V rail for the photodiode |
| vpump | output | Pump output ahead of the filter |
| pump_req | output | Comparator's request, high while the rail is below its setpoint |

Every figure of this datasheet holds for the pins driven as in the table
below, as the benches drive them. The sg13_lv figure at fast_hot depends on
the clock's edges, and the ripple on the supply's source resistance: a
stiffer supply gives a larger ripple at fast_hot, still within 10 mV.

| Pin | Source | Edges |
|---|---|---|
| vdd | supply through 1 ohm, ramped from 0 | 0.1 us or more |
| clk, en, trim4 .. trim0 | swing from vss to the supply, through 100 ohm | 1 ns |
| vref | 0.8 V through 100 ohm | - |
| vrail | photodiode: 50 uA of photocurrent from power-up, its junction, 0.5 pF | - |

## 4 Absolute maximum ratings

In the rail, startup and light_start benches at the three sign-off corners
the devices stay within the ratings below. The table gives the greatest
voltage across any terminal pair of each device class, bulk included, and
the greatest forward bias of an isolation well junction. The sg13_lv rows are met only
with the clock of section 3, 1 ns edges through 100 ohm. At 1.32 V supply
the clock driver exceeds the sg13_lv rating: 1.3224 V in the rail bench at
tt, 27 C, and on its block bench 1.3214 V at fast_hot and 1.3240 V at ff,
-40 C. The whole rail at ff, 1.32 V, -40 C also fails this rating. The
light_start bench lights the photodiode from power-up and holds en low for
0.4 us after the supply's ramp. A supply ramp of 10 ns with the light on
takes the divider's tap select to 1.4171 V at fast_hot while the pin is
still below ground.

{stress}

## 5 Electrical characteristics

The table below gives the figures at 50 uA of load and 0.5 pF at the pin,
over the three sign-off corners, with the specification's limit.

{electrical}

The ripple holds at 50 uA, where the filter averages several pump packets.
With no load each packet lands whole on the filter, and at tt the idle bench
of the same run steps the pin by {idle_step} per fire, one fire every
{idle_interval}.

The table below gives the figures that are measured at one corner or over
mismatch samples.

{single}

## 6 Typical curves

The output from power-up with en high is shown below at the three corners
(startup bench of the same run).

![Start-up](datasheet/startup.png)

The output in steady state at 50 uA and tt is shown below (rail bench of
the same run).

![Ripple](datasheet/ripple.png)

Efficiency and supply current against supply at tt and 27 C come from the
rail bench at each supply ({sweep_run}). The table below gives the points.

{sweep}

![Supply](datasheet/supply.png)

The divider's setpoint over the trim code at the three corners comes from
the divider bench of the same run (schematic, operating points).

![Trim transfer](datasheet/trim_transfer.png)

The trimmed error over 200 mismatch instances comes from the real-number
model (model record, make model_trim).

![Trimmed error](model_trim_histogram.png)

## 7 Trim procedure

The trim runs at 27 C and 1.2 V with the rail loaded by the photodiode. It
is a binary search of five measurements over the 5-bit code. Each bit is
set in turn from the top, starting at code 16, the mean output is measured
over ten clock periods once it settles, and the bit is kept while the mean
stays at or below 2.405 V. The code found is
stored in the chip's non-volatile store and loaded into the rail's trim
register at every reset before the pump is enabled. Each code step moves
the output by about 10 mV, and codes 0 to 31 span about 310 mV around
2.40 V.

## 8 Layout

The pump core is drawn by a KLayout script from the kit's PCells, with the
two branches mirrored about a common centre line. It covers {area}; in the
same run its DRC check was {drc}, its LVS check {lvs} (a tool limit, with the
project's own netgen match standing in) and its extraction check {pex}.

![Pump core layout](pump_core_layout.png)
"""


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet from a sign-off run")
    sub = parser.add_subparsers(dest="action", required=True)
    make = sub.add_parser("build")
    make.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "bugle_rail"))
    make.add_argument("--core-run", default=os.path.join(ROOT, "build", "signoff", "pump_core"))
    make.add_argument("--run-name", required=True)
    make.add_argument("--sweep", default=os.path.join(ROOT, "doc", "records", "supply_sweep.csv"))
    make.add_argument("--sweep-run", required=True)
    collect = sub.add_parser("collect")
    collect.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "build":
            build(arguments)
        else:
            rows = collect_sweep(arguments.folder)
            print("# Generated by make supply_sweep (doc/datasheet.py collect) from the rail bench at tt")
            writer = csv.DictWriter(sys.stdout, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    except (DatasheetError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
