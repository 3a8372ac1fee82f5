# ============================================================================
# records.py -- long model records: mismatch trim and start-up sweep
# ============================================================================

import argparse
import glob
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import trim
from measure.rail import MeasureError
from model import bench, fit
from model.fit import FitError

# ---------------------------------------------------------------- trim record
INSTANCES     = 200
SEED          = 20261225
TRIM_SUPPLY   = 1.20
CROSSINGS     = (1.14, 1.32)
TRIM_STOP     = 4.0e-6
TRIM_WINDOW   = 1.0e-6
LIMIT_MV      = 25.0

# ---------------------------------------------------------------- start-up record
# Ramp, run and tail as the startup bench's, in model/bench.py.
SUPPLIES      = (1.14, 1.17, 1.20, 1.23, 1.26, 1.29, 1.32)
SETTLE_LIMIT  = 6.0

WORKERS       = 2             # Icarus runs at once


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------- mismatch
def sample_parameters(folder):
    """Fitted parameters of each mismatch sample under a signoff sim run folder.

    Returns them and the names of the sample folders that hold no fit.
    """
    folders = sorted(path for path in glob.glob(os.path.join(folder, "**", "*sample_*"),
                                                recursive=True) if os.path.isdir(path))
    fitted = [path for path in folders if os.path.isfile(os.path.join(path, "model.params"))]
    failed = [os.path.basename(path) for path in folders if path not in fitted]
    if len(fitted) < 3:
        raise RecordError(f"{len(fitted)} fitted mismatch samples under {folder}, fewer than 3")
    return [fit.read_parameters(os.path.join(path, "model.params")) for path in fitted], failed


def mismatch_sigma(samples):
    """Sample sigma of the comparator offset and of the divider ratio."""
    offsets = numpy.array([sample["OFFSET"] for sample in samples])
    ratios = numpy.array([sample["DIVIDER_RATIO"] for sample in samples])
    return {"OFFSET": float(offsets.std(ddof=1)),
            "DIVIDER_RATIO": float(ratios.std(ddof=1) / ratios.mean())}


def draw_instances(nominal, sigma, count, seed):
    """Parameter sets with offset and relative divider ratio drawn from normal laws."""
    generator = numpy.random.default_rng(seed)
    offsets = generator.normal(0.0, sigma["OFFSET"], count)
    ratios = generator.normal(0.0, sigma["DIVIDER_RATIO"], count)
    return [nominal | {"OFFSET": nominal["OFFSET"] + offset,
                       "DIVIDER_RATIO": nominal["DIVIDER_RATIO"] * (1.0 + ratio)}
            for offset, ratio in zip(offsets, ratios)]


def settled_mean(program, folder, name, parameters, vdd, code):
    time, vrail, _, _ = bench.run_model(program, folder, name, parameters, vdd=vdd,
                                        enable=bench.ENABLE, stop=TRIM_STOP, code=code)
    return trim.settled_mean(time, vrail, time[-1], TRIM_WINDOW)


def trim_instance(program, folder, index, parameters):
    """Search at 1.2 V, then the mean at each supply crossing; errors in mV."""
    name = f"instance_{index:03d}"
    untrimmed = settled_mean(program, folder, name, parameters, TRIM_SUPPLY, 16)
    known = {16: untrimmed}

    def measure(code):
        if code not in known:
            known[code] = settled_mean(program, folder, name, parameters, TRIM_SUPPLY, code)
        return known[code]

    code, _ = trim.search(measure)
    errors = [1e3 * abs(settled_mean(program, folder, name, parameters, supply, code) - trim.TARGET)
              for supply in CROSSINGS]
    for suffix in ("params", "samples"):
        os.remove(os.path.join(folder, f"{name}.{suffix}"))
    return {"code": code, "untrimmed_mv": trim.untrimmed_mv(untrimmed), "error_mv": max(errors),
            "offset_mv": 1e3 * parameters["OFFSET"], "ratio": parameters["DIVIDER_RATIO"]}


def yield_share(errors, limit):
    errors = numpy.asarray(errors, dtype=float)
    if errors.size == 0:
        raise RecordError("no instance to judge")
    return float(numpy.count_nonzero(errors <= limit) / errors.size)


def histogram(errors, path, limit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(4.5, 2.8), dpi=100)
    axes.hist(errors, bins=numpy.arange(0, max(max(errors), limit) + 2, 1.0), color="0.4")
    axes.axvline(limit, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("Worst trimmed error over supply (mV)")
    axes.set_ylabel("Instances")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def trim_record(options):
    nominal = fit.read_parameters(options.nominal)
    samples, failed = sample_parameters(options.samples)
    sigma = mismatch_sigma(samples)
    print(f"samples = {len(samples)}")
    print(f"samples_failed = {len(failed)}" + (f"    $ {', '.join(failed)}" if failed else ""))
    for sample in samples:
        print(f"sample offset {1e3 * sample['OFFSET']:+.2f} mV, ratio {sample['DIVIDER_RATIO']:.6f}")
    print(f"offset_sigma_mv = {1e3 * sigma['OFFSET']:.4g}")
    print(f"divider_sigma_pct = {100 * sigma['DIVIDER_RATIO']:.4g}")
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)
    program = bench.compile_model(folder)
    instances = draw_instances(nominal, sigma, options.instances, SEED)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda item: trim_instance(program, folder, *item),
                                enumerate(instances)))
    with open(os.path.join(folder, "trim_instances.csv"), "w") as stream:
        stream.write("instance,offset_mv,ratio,code,untrimmed_mv,error_mv\n")
        for index, result in enumerate(results):
            stream.write(f"{index},{result['offset_mv']:.4f},{result['ratio']:.6f},"
                         f"{result['code']},{result['untrimmed_mv']:.3f},{result['error_mv']:.3f}\n")
    errors = [result["error_mv"] for result in results]
    untrimmed = [result["untrimmed_mv"] for result in results]
    print(f"instances = {len(results)}")
    print(f"untrimmed_3sigma_mv = {3 * numpy.std(untrimmed, ddof=1):.4g}")
    print(f"error_mean_mv = {numpy.mean(errors):.4g}")
    print(f"error_max_mv = {max(errors):.4g}")
    print(f"yield_25mv = {yield_share(errors, LIMIT_MV):.4g}")
    if options.histogram:
        histogram(errors, options.histogram, LIMIT_MV)


# ---------------------------------------------------------------- start-up
def startup_record(options):
    parameters = fit.read_parameters(options.nominal)
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)
    program = bench.compile_model(folder, "startup_tb")
    failures = 0
    print("supply_v  enable_us  settle_us  vout_v")
    for supply in SUPPLIES:
        name = f"startup_{supply:.2f}".replace(".", "v")
        try:
            settle, final, enable = bench.model_startup(program, folder, name, parameters, supply)
        except (MeasureError, FitError) as problem:
            print(f"{supply:.2f}  fails: {problem}")
            failures += 1
            continue
        verdict = "" if settle <= SETTLE_LIMIT else "  over 6 us"
        failures += bool(verdict)
        print(f"{supply:.2f}  {enable:.3f}  {settle:.3f}  {final:.4f}{verdict}")
    print(f"failures = {failures}")


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Long records of the rail model.")
    commands = parser.add_subparsers(dest="record", required=True)
    trim_parser = commands.add_parser("trim", help="trim over mismatch instances")
    trim_parser.add_argument("--nominal", required=True, help="fitted parameters at tt")
    trim_parser.add_argument("--samples", required=True, help="signoff sim folder of the samples")
    trim_parser.add_argument("--instances", type=int, default=INSTANCES)
    trim_parser.add_argument("--histogram", help="PNG of the trimmed errors")
    trim_parser.add_argument("--out", required=True)
    startup_parser = commands.add_parser("startup", help="start-up across supply")
    startup_parser.add_argument("--nominal", required=True, help="fitted parameters at tt")
    startup_parser.add_argument("--out", required=True)
    options = parser.parse_args()
    if options.record == "trim":
        trim_record(options)
    else:
        startup_record(options)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, FitError, MeasureError, bench.BenchError, OSError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        sys.exit(1)
