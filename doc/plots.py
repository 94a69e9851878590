import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})

# The measurement package sits at the project root, one level above this file.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, parse_number, read_table  # noqa: E402
from meas.mac_error import COLUMNS as MAC_COLUMNS, check_row, measure, product_sum  # noqa: E402
from meas.settling import measure as measure_settling, value_at  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SEEDS = 20
CODES = 32
SETTLING_BAND = 0.02
SETTLING_VIEW_NS = (100, 400)
SIZE = (5, 3.5)
DPI = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TABLE_ROW = re.compile(r"^(\d+)\t(\S+)\t(\S*)\t?$")


class PlotError(Exception):
    pass


# INPUTS

def bench_root(runs, bench):
    return runs.get(bench, runs[None]) / "spec" / bench


def bench_folder(runs, bench, corner):
    folder = bench_root(runs, bench) / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    return folder


def read_text(path):
    try:
        return path.read_text(encoding="utf-8", errors="strict")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not UTF-8 text") from None


def read_points(path, columns):
    try:
        return read_table(path, columns)
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None


def printed_figures(path, names):
    """Figures printed once each as 'name = value' in a bench log."""
    found = {name: [] for name in names}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise PlotError(f"{path}: '{name}' printed {len(values)} times, expected once")
        try:
            figures[name] = parse_number(values[0], f"'{name}'")
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None
    return figures


def printed_vector(path, name, length):
    """The vector that ngspice's print wrote as 'Index scale name' rows, by index."""
    lines = read_text(path).splitlines()
    values = {}
    inside = False
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "Index" and fields[2] == name:
            inside = True
            continue
        match = TABLE_ROW.match(line) if inside else None
        if not match or not match.group(3):
            continue
        index = int(match.group(1))
        if index in values:
            raise PlotError(f"{path}: '{name}' has index {index} twice")
        try:
            values[index] = parse_number(match.group(3), f"'{name}' at index {index}")
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None
    if not inside:
        raise PlotError(f"{path}: no printed vector '{name}'")
    if sorted(values) != list(range(length)):
        raise PlotError(f"{path}: '{name}' has indices {sorted(values)}, expected 0 to {length - 1}")
    return [values[index] for index in range(length)]


def present_corners(runs, bench, required):
    corners = []
    for corner in CORNERS:
        if (bench_root(runs, bench) / corner).is_dir() or corner in required:
            corners.append(corner)
    return corners


# PLOTS

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, path, sources):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"{path} ({size // 1024} kB) from {', '.join(str(s) for s in sources)}")


def plot_mac(runs):
    figure, (transfer, error) = new_figure(2, 1, sharex=True, height_ratios=[2, 1])
    sources = []
    for corner in present_corners(runs, "mac", ["tt"]):
        path = bench_folder(runs, "mac", corner) / "mac_points.txt"
        columns = read_points(path, MAC_COLUMNS)
        try:
            error_pct, full_scale_mv, _ = measure(columns)
            rows = [check_row(columns, row) for row in range(len(columns["vod"]))]
        except MeasurementError as problem:
            raise PlotError(f"{path}: {problem}") from None
        sums, vods = [], []
        for row, (role, pixels, codes) in enumerate(rows):
            if role == 0:
                sums.append(product_sum(pixels, codes))
                vods.append(columns["vod"][row] * 1e3)
        errors = [(vod - full_scale_mv * total / 4) / full_scale_mv * 100 for total, vod in zip(sums, vods)]
        colour = COLOURS[corner]
        transfer.plot([-4, 4], [-full_scale_mv, full_scale_mv], color=colour, linewidth=0.8, alpha=0.6)
        transfer.plot(sums, vods, "o", color=colour, markersize=2.5,
                      label=f"{corner}, mean error {error_pct:.2f}%")
        error.plot(sums, errors, "o", color=colour, markersize=2.5)
        sources.append(path)
    transfer.set_ylabel("V_OD (mV)")
    transfer.set_title("MAC transfer, 81-point grid (lines: V_FS times sum / 4)")
    transfer.legend(loc="upper left")
    error.axhline(0, color="grey", linewidth=0.5)
    error.set_xlabel("ideal sum of x times w")
    error.set_ylabel("error (% FS)")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure, "mac_transfer.png", sources


def settling_edges(command_path, option="--edges"):
    match = re.search(option + r"\s+(\S+)", read_text(command_path))
    if not match:
        if option == "--edges":
            raise PlotError(f"{command_path}: no --edges in the post command")
        return []
    fields = match.group(1).strip("'\"").split(",")
    try:
        return [parse_number(field, option) for field in fields]
    except MeasurementError as error:
        raise PlotError(f"{command_path}: {error}") from None


def plot_settling(runs):
    figure, (wave, detail) = new_figure(1, 2)
    sources = []
    for corner in ["ss_cold", "tt"]:
        folder = bench_folder(runs, "settling", corner)
        path = folder / "settling_wave.txt"
        columns = read_points(path, ["time", "vod"])
        edges = settling_edges(folder / "post.log.cmd")
        every_edge = sorted(edges + settling_edges(folder / "post.log.cmd", "--weight-edges"))
        try:
            results = dict(zip(every_edge, measure_settling(columns, every_edge, SETTLING_BAND)))
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None
        times, vods = columns["time"], columns["vod"]
        colour = COLOURS[corner]
        wave.plot([t * 1e6 for t in times], [v * 1e3 for v in vods], color=colour, linewidth=0.8, label=corner)

        ends = every_edge[1:] + [times[-1]]
        ends = [ends[every_edge.index(edge)] for edge in edges]
        for k, (start, end) in enumerate(zip(edges, ends)):
            initial, final = value_at(times, vods, start), value_at(times, vods, end)
            step = final - initial
            window = [(t, v) for t, v in zip(times, vods) if start <= t <= start + SETTLING_VIEW_NS[1] * 1e-9]
            after = [(t - start) * 1e9 for t, _ in window]
            residue = [(v - final) / abs(step) * 100 for _, v in window]
            settled = results[start][0]
            style = "-" if k == 0 else "--"
            detail.plot(after, residue, style, color=colour, linewidth=0.8,
                        label=f"{corner} edge {k + 1}, {settled:.0f} ns")
            detail.axvline(settled, color=colour, linestyle=style, linewidth=0.5)
        sources += [path, folder / "post.log.cmd"]
    wave.set_xlabel("time (us)")
    wave.set_ylabel("V_OD (mV)")
    wave.set_title("full-scale steps")
    wave.legend()
    for limit in (SETTLING_BAND * 100, -SETTLING_BAND * 100):
        detail.axhline(limit, color="grey", linewidth=0.6)
    detail.set_ylim(-10, 10)
    detail.set_xlim(*SETTLING_VIEW_NS)
    detail.set_xlabel("time after edge (ns)")
    detail.set_ylabel("V_OD - final (% of step)")
    detail.set_title("2% band")
    detail.legend(fontsize=6, loc="lower right")
    for axes in (wave, detail):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure, "settling.png", sources


def plot_trim(runs):
    figure, (levels, steps) = new_figure(2, 1, sharex=True, height_ratios=[2, 1])
    sources = []
    codes = list(range(CODES))
    for corner in present_corners(runs, "trim", ["tt"]):
        path = bench_folder(runs, "trim", corner) / "run.log"
        full_scale_mv = printed_figures(path, ["full_scale_mv"])["full_scale_mv"]
        if full_scale_mv <= 0:
            raise PlotError(f"{path}: full scale {full_scale_mv} mV is not positive")
        percent = [value / full_scale_mv * 100 for value in printed_vector(path, "trim_mv", CODES)]
        falls = [percent[code] - percent[code + 1] for code in codes[:-1]]
        colour = COLOURS[corner]
        levels.plot(codes, percent, "o-", color=colour, markersize=2.5, linewidth=0.8,
                    label=f"{corner}, V_FS {full_scale_mv:.0f} mV")
        steps.plot([code + 0.5 for code in codes[:-1]], falls, "o-", color=colour, markersize=2, linewidth=0.8)
        sources.append(path)
    levels.axhline(0, color="grey", linewidth=0.5)
    levels.set_ylabel("V_OD (% FS)")
    levels.set_title("trim transfer, zero inputs, DONE high")
    levels.legend()
    steps.set_xlabel("trim code")
    steps.set_ylabel("step (% FS)")
    for axes in (levels, steps):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure, "trim_codes.png", sources


def plot_offset(runs):
    root = bench_root(runs, "offset")
    names = ["pretrim_signed_pct", "residual_signed_pct", "trim_code"]
    seeds = list(range(1, SEEDS + 1))
    found = sorted(path.name for path in root.glob("tt_sample_*")) if root.is_dir() else []
    expected = sorted(f"tt_sample_{seed}" for seed in seeds)
    if found != expected:
        raise PlotError(f"{root}: sample folders {found or 'none'}, expected tt_sample_1 to tt_sample_{SEEDS}")
    paths = [root / f"tt_sample_{seed}" / "run.log" for seed in seeds]
    figures = [printed_figures(path, names) for path in paths]

    figure, (before, after) = new_figure(2, 1, sharex=True)
    before.bar(seeds, [f["pretrim_signed_pct"] for f in figures], color="tab:grey", width=0.6)
    residuals = [f["residual_signed_pct"] for f in figures]
    after.bar(seeds, residuals, color="tab:blue", width=0.6)
    after.set_ylim(min(residuals + [0]) * 1.3 - 0.5, max(residuals + [0]) * 1.3 + 0.5)
    for seed, f in zip(seeds, figures):
        if int(f["trim_code"]) in (0, CODES - 1):
            after.annotate(f"code {int(f['trim_code'])}", (seed, f["residual_signed_pct"]),
                           xytext=(0, 2), textcoords="offset points", fontsize=6, ha="center",
                           va="bottom" if f["residual_signed_pct"] >= 0 else "top")
    before.set_ylabel("before (% FS)")
    before.set_title(f"offset at tt, {SEEDS} mismatch seeds, before and after trim")
    after.set_ylabel("after (% FS)")
    after.set_xlabel("seed")
    after.set_xticks(seeds)
    for axes in (before, after):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    return figure, "offset_seeds.png", [f"{root}/tt_sample_1 to {SEEDS}/run.log"]


# MAIN

def parse_override(text):
    bench, separator, folder = text.partition("=")
    if not separator or not bench or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not BENCH=FOLDER")
    return bench, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/plots.py",
        description="datasheet plots from the bench folders of a sign-off run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/skymargin"),
                        help="output folder of signoff run or signoff sim --out (default build/signoff/skymargin)")
    parser.add_argument("--bench", type=parse_override, action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one bench from another run folder, for example trim=build/trim")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"), help="folder for the PNGs (default doc/plots)")
    args = parser.parse_args(argv)

    runs = {None: args.run}
    runs.update(dict(args.bench))
    for folder in runs.values():
        if not (folder / "spec").is_dir():
            print(f"error: {folder}: no spec folder, so not a signoff output folder", file=sys.stderr)
            return 1

    # Every input is read before any PNG is written, so a failed run leaves the old set whole.
    try:
        plots = [plot(runs) for plot in (plot_mac, plot_settling, plot_trim, plot_offset)]
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for figure, name, sources in plots:
        save(figure, args.out / name, sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
