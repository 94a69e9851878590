#!/usr/bin/env python3
import argparse
import importlib.util
import math
import random
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasurementError, read_table  # noqa: E402
from meas.mac_error import measure as mac_measure  # noqa: E402

# The model bench's point runs and tables, loaded by path because model/ shares its name
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LEVELS = 33
SEEDS = range(1, 201)
RESIDUAL_LIMIT_PCT = 3.0

# Sigmas of the 20-seed runs at tt: the offset before trim from the offset bench
# (signoff sim signoff/skymargin.toml offset --corner tt --samples 20) and the comparator
# offset from the comparator bench (signoff sim signoff/skymargin.toml comparator --corner tt
# --samples 20).
PRETRIM_SIGMA_PCT = 8.4
COMPARATOR_SIGMA_MV = 2.37


# LINEARITY
def linearity_points():
    """Every code on each channel at 33 pixel levels, the other channels at 1 uA and code 0."""
    points = [(1, [0.0] * 4, [-8] * 4), (-1, [2e-6] * 4, [-8] * 4)]
    for channel in range(4):
        for code in range(-8, 8):
            for level in range(LEVELS):
                pixels = [1e-6] * 4
                codes = [0] * 4
                pixels[channel] = 2e-6 * level / (LEVELS - 1)
                codes[channel] = code
                points.append((0, pixels, codes))
    return points


def linearity(params, folder):
    binary = bench.compile_model(ROOT, folder)
    columns, code = bench.run_model(binary, folder, params, linearity_points(), stem="linearity")
    mean, full_scale, worst = mac_measure(columns)
    vod = columns["vod"]
    where = max(range(len(vod)), key=lambda n: abs(vod[n] - full_scale * 1e-3 * point_sum(columns, n) / 4)
                if columns["role"][n] == 0 else -1)
    pixels = [columns[f"i{k}"][where] * 1e6 for k in range(4)]
    codes = [int(columns[f"w{k}"][where]) for k in range(4)]
    print(f"trim_code = {code}")
    print(f"points = {len(vod) - 2}")
    print(f"full_scale_mv = {full_scale:.4f}")
    print(f"mean_error_pct = {mean:.4f}")
    print(f"worst_error_pct = {worst:.4f}")
    print(f"# worst at pixels {pixels} uA and codes {codes}")


def point_sum(columns, n):
    return sum((columns[f"i{k}"][n] / 1e-6 - 1) * columns[f"w{k}"][n] / 8 for k in range(4))


# YIELD
def draws(full_scale_mv):
    """Fixed-seed offsets in mV: one generator a seed, so every seed is repeatable alone."""
    rows = []
    for seed in SEEDS:
        generator = random.Random(seed)
        pretrim = generator.gauss(0.0, PRETRIM_SIGMA_PCT / 100 * full_scale_mv)
        comparator = generator.gauss(0.0, COMPARATOR_SIGMA_MV)
        rows.append((seed, pretrim, comparator))
    return rows


def model_full_scale(params, folder):
    binary = bench.compile_model(ROOT, folder)
    columns, _ = bench.run_model(binary, folder, params, bench.grid_points()[:2], stem="full_scale")
    full = {int(role): vod for role, vod in zip(columns["role"], columns["vod"])}
    return (full[1] - full[-1]) / 2 * 1e3


def residuals(path):
    names = ["seed", "pretrim_mv", "comparator_mv", "code", "cycles", "residual_mv", "full_scale_mv"]
    try:
        return read_table(path, names)
    except MeasurementError as error:
        raise bench.BenchError(f"{Path(path).name}: {error}") from None


def yield_record(params, folder):
    full_scale = model_full_scale(params, folder)
    offsets = folder / "yield_offsets.txt"
    offsets.write_text("# seed pretrim_mv comparator_mv\n" + "".join(
        f"{seed} {pretrim:.6f} {comparator:.6f}\n" for seed, pretrim, comparator in draws(full_scale)))

    binary = folder / "sm_model_yield.vvp"
    sources = [ROOT / "model" / "sm_model.sv", ROOT / "rtl" / "sm_cal.sv", ROOT / "model" / "sm_model_yield.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise bench.BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    outputs = folder / "yield_residuals.txt"
    run = subprocess.run(["vvp", "-n", str(binary), f"+sm_model_params={params}",
                          f"+offsets={offsets}", f"+outputs={outputs}"], capture_output=True, text=True)
    (folder / "yield_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise bench.BenchError("the yield run failed, see yield_run.log")

    table = residuals(outputs)
    count = len(table["seed"])
    if count != len(SEEDS):
        raise bench.BenchError(f"{count} seeds in {outputs.name}, expected {len(SEEDS)}")
    percent = [abs(r) / table["full_scale_mv"][n] * 100 for n, r in enumerate(table["residual_mv"])]
    unfinished = [int(table["seed"][n]) for n in range(count) if table["code"][n] < 0]
    failing = [int(table["seed"][n]) for n in range(count) if percent[n] > RESIDUAL_LIMIT_PCT]
    worst = max(range(count), key=lambda n: percent[n])
    print(f"seeds = {count}")
    print(f"full_scale_mv = {full_scale:.4f}")
    print(f"yield_pct = {(count - len(failing)) / count * 100:.2f}")
    print(f"worst_residual_pct = {percent[worst]:.4f}")
    print(f"residual_sigma_pct = {statistics.pstdev(table['residual_mv']) / full_scale * 100:.4f}")
    print(f"calibration_cycles_max = {max(table['cycles']):.0f}")
    print(f"# worst at seed {int(table['seed'][worst])}: {table['pretrim_mv'][worst]:.2f} mV before trim, "
          f"comparator {table['comparator_mv'][worst]:.2f} mV, code {int(table['code'][worst])}")
    print(f"# seeds over {RESIDUAL_LIMIT_PCT:g}%: {failing if failing else 'none'}")
    if unfinished:
        print(f"# seeds without DONE in 40 cycles: {unfinished}")
    if not math.isfinite(percent[worst]):
        raise bench.BenchError("a residual is not finite")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/records.py",
                                     description="long records on the real-number model")
    parser.add_argument("record", choices=["linearity", "yield"])
    parser.add_argument("params", help="parameter file of sm_model")
    parser.add_argument("--out", default="build/model", help="working folder")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    if not params.is_file():
        print(f"error: {args.params} not found", file=sys.stderr)
        return 1
    try:
        if args.record == "linearity":
            linearity(params, folder)
        else:
            yield_record(params, folder)
    except (bench.BenchError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
