#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, parse_number, read_table  # noqa: E402
from meas.grid import grid_points  # noqa: E402,F401
from meas.mac_error import COLUMNS as POINT_COLUMNS, measure as mac_measure  # noqa: E402

CHANNELS = 4
TRIM_CODES = 32
WEIGHT_CODES = list(range(-8, 8))
SAC_STEP_UA = 0.02
SAC_TOP_UA = 1.1
SAC_FIT_TOP_UA = 1.05
LOAD_STEP_UA = 0.5
LOAD_TOP_UA = 24.0
CAP_FREQUENCY = 1e6
SAC_FIXED_UA = 0.5
OUTPUT_DROP_V = 0.58            # first guess of the drop across a load at calibration
TRIM_SIDE_UA = 0.86             # trim current on each side at code 16
COMPARATOR_SPAN_MV = 20.0
FIT_ITERATIONS = 2000
FIT_RESTARTS = 4


class BenchError(Exception):
    pass


def point_key(pixels, codes):
    return tuple(round(current * 1e9, 3) for current in pixels) + tuple(int(code) for code in codes)


# TABLES
def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale), every row checked."""
    try:
        columns = read_table(path, names)
    except MeasurementError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None
    return columns


def read_points(path):
    try:
        return read_table(path, POINT_COLUMNS)
    except MeasurementError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def points_by_key(columns, what):
    table = {}
    for row in range(len(columns["vod"])):
        pixels = [columns[f"i{k}"][row] for k in range(CHANNELS)]
        codes = [columns[f"w{k}"][row] for k in range(CHANNELS)]
        key = (int(round(columns["role"][row])),) + point_key(pixels, codes)
        if key in table:
            raise BenchError(f"{what}: point {key} appears twice")
        table[key] = columns["vod"][row]
    return table


def agreement(model, transistors):
    """Mean |V_OD model - V_OD transistors| over the MAC points, in % of the transistor full scale.

    Both arguments are point tables (named columns as read_points returns), which must hold
    the same points. Returns (mean_pct, worst_pct).
    """
    model_points = points_by_key(model, "model points")
    transistor_points = points_by_key(transistors, "transistor points")
    if set(model_points) != set(transistor_points):
        missing = sorted(set(transistor_points) ^ set(model_points))
        raise BenchError(f"the model and transistor points differ, first at {missing[0]}")

    full_scale = {}
    for key, vod in transistor_points.items():
        if key[0] != 0:
            if key[0] in full_scale:
                raise BenchError(f"a second full-scale point of role {key[0]}")
            full_scale[key[0]] = vod
    if set(full_scale) != {1, -1}:
        raise BenchError("the transistor points lack a full-scale point")
    v_fs = (full_scale[1] - full_scale[-1]) / 2
    if v_fs <= 0:
        raise BenchError(f"transistor full scale {v_fs * 1e3:.3f} mV is not positive")

    errors = [abs(model_points[key] - vod) / v_fs * 100
              for key, vod in transistor_points.items() if key[0] == 0]
    if not errors:
        raise BenchError("no MAC point to compare")
    return sum(errors) / len(errors), max(errors)


# S-AC FORM
def sac_h(a, offsets, reference, c):
    """h solving sum_j ([a + O_j - h]+ + [r + O_j - h]+) = C."""
    branches = sorted([a + o for o in offsets] + [reference + o for o in offsets], reverse=True)
    total = 0.0
    for k, branch in enumerate(branches, start=1):
        total += branch
        h = (total - c) / k
        if k == len(branches) or h >= branches[k]:
            return h
    raise AssertionError("unreachable")


def nelder_mead(cost, start, scale, iterations):
    """Minimum of cost from start by the simplex method, stopped after a fixed count."""
    n = len(start)
    simplex = [list(start)]
    for i in range(n):
        vertex = list(start)
        vertex[i] += scale[i]
        simplex.append(vertex)
    values = [cost(v) for v in simplex]
    for _ in range(iterations):
        order = sorted(range(n + 1), key=lambda i: values[i])
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        centroid = [sum(v[i] for v in simplex[:-1]) / n for i in range(n)]
        worst = simplex[-1]

        def towards(factor):
            return [c + factor * (w - c) for c, w in zip(centroid, worst)]

        reflected = towards(-1.0)
        value = cost(reflected)
        if value < values[0]:
            expanded = towards(-2.0)
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            simplex[-1], values[-1] = reflected, value
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = towards(0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (v - b) for b, v in zip(best, vertex)]
                                    for vertex in simplex[1:]]
                values = [values[0]] + [cost(v) for v in simplex[1:]]
    best = min(range(n + 1), key=lambda i: values[i])
    return simplex[best], values[best]


def fit_sac(inputs, outputs):
    """Fit the unit's output current to G*h(a) - R with h of the three-spline form, in uA.

    G and R follow from h by least squares at every trial of the offsets, r and C, so the
    simplex searches those five alone. Returns (offsets, reference, c, gain, removal, rms).
    The restarts spread the offsets, since the simplex can stall with two splines on one
    breakpoint.
    """
    if len(inputs) != len(outputs) or len(inputs) < 8:
        raise BenchError("h(a) sweep too short to fit")

    def copy_fit(p):
        h = [sac_h(a, p[0:3], p[3], p[4]) for a in inputs]
        mean_h, mean_out = sum(h) / len(h), sum(outputs) / len(outputs)
        shh = sum((x - mean_h) ** 2 for x in h)
        if shh <= 1e-12:
            return None
        gain = sum((x - mean_h) * (y - mean_out) for x, y in zip(h, outputs)) / shh
        removal = gain * mean_h - mean_out
        error = sum((gain * x - removal - y) ** 2 for x, y in zip(h, outputs))
        return gain, removal, error

    def cost(p):
        if p[4] <= 0:
            return 1e9
        found = copy_fit(p)
        return 1e9 if found is None else found[2]

    # Design values in units of 15.6 nA: O of 8, 2 and 3, r of 25 and C of 43
    unit = 0.125 / 8
    start = [8 * unit, 2 * unit, 3 * unit, 25 * unit, 43 * unit]
    best, best_value = None, None
    for restart in range(FIT_RESTARTS):
        spread = 2 * unit * restart
        trial = [start[0] + spread, start[1] - spread, start[2], start[3], start[4] + spread]
        found, value = nelder_mead(cost, trial, [4 * unit] * 5, FIT_ITERATIONS)
        if best_value is None or value < best_value:
            best, best_value = found, value
    gain, removal, error = copy_fit(best)
    offsets = sorted(best[0:3], reverse=True)
    return offsets, best[3], best[4], gain, removal, math.sqrt(error / len(inputs))


def linear_fit(xs, ys):
    """Least-squares (slope, intercept, worst residual)."""
    xs, ys = numpy.asarray(xs, dtype=float), numpy.asarray(ys, dtype=float)
    if len(xs) < 2 or ys.shape != xs.shape:
        raise BenchError("too few points for a line")
    if numpy.ptp(xs) <= 0:
        raise BenchError("a line through points at one abscissa")
    slope, intercept = numpy.polyfit(xs, ys, 1)
    worst = numpy.max(numpy.abs(ys - slope * xs - intercept))
    return float(slope), float(intercept), float(worst)


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:g} lies outside the swept range {xs[0]:g} to {xs[-1]:g}")
    return float(numpy.interp(x, xs, ys))


# DECKS
def block_names():
    names = ["v(INDEX)", "v(WCODE)", "i(vtrimp)", "i(vtrimn)"]
    for k in range(CHANNELS):
        names += [f"i(v{node}_{k})" for node in ("xp1", "xp2", "xn1", "xn2", "wp1", "wp2", "wn1", "wn2")]
    return names


def unit_array(root):
    """The array's schematic under its own name, so that it can stand beside an extracted array."""
    text = (root / "spice" / "sm_array.spice").read_text()
    renamed, count = re.subn(r"^\.subckt\s+sm_array\b", ".subckt model_unit_array", text,
                             flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise BenchError("spice/sm_array.spice does not define sm_array once")
    return renamed


# The plain decks benches/model_unit.sp, model_blocks.sp and model_comparator.sp take their
# includes and operating voltages from model_setup.spi, written here beside them.
def write_setup(folder, header, netlist, **voltages):
    lines = [f".include {header}", f".include {netlist}",
             f".param afixed={SAC_FIXED_UA:g}u span={COMPARATOR_SPAN_MV:g}m"]
    lines += [f".param {name}={value:.4f}" for name, value in voltages.items()]
    lines += [f".csparam sac_top={SAC_TOP_UA:g}u", f".csparam sac_step={SAC_STEP_UA:g}u",
              f".csparam load_top={LOAD_TOP_UA:g}u", f".csparam load_step={LOAD_STEP_UA:g}u",
              f".csparam cap_frequency={CAP_FREQUENCY:g}"]
    (folder / "model_setup.spi").write_text("\n".join(lines) + "\n")


def copy_deck(root, folder, name):
    (folder / name).write_text((root / "benches" / name).read_text())


def transistor_deck(root, header, netlist, with_array):
    """The mac bench's deck with the header and netlist included, the deck itself unchanged."""
    source = (root / "benches" / "mac.sp").read_text().splitlines()
    lines = ["skymargin transistor grid for the model bench", f".include {header}",
             f".include {netlist}"]
    for line in source[1:]:
        if with_array and re.match(r"\.include\s+\$ROOT/spice/sm_array\.spice", line, re.IGNORECASE):
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def defines(netlist, cell):
    return re.search(rf"^\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


# SIMULATION
def ngspice(folder, deck_name):
    return subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(run, folder, log_name):
    output, _ = run.communicate()
    (folder / log_name).write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {run.returncode}"
        raise BenchError(f"ngspice failed ({reason}), see {log_name}")
    return output


def printed(output, name, log_name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{log_name}: expected one line '{name} = ...', found {len(found)}")
    try:
        return parse_number(found[0], f"{log_name}: {name}")
    except MeasurementError as error:
        raise BenchError(str(error)) from None


# CHARACTERISATION
def comparator_trip(output, vdd):
    """Trip point in mV, checked to lie inside the ramp with the output low just before it."""
    trip = printed(output, "trip_mv", "model_comparator.log")
    before = printed(output, "out_before_v", "model_comparator.log")
    if not abs(trip) < COMPARATOR_SPAN_MV / 2 or before > vdd / 2:
        raise BenchError(f"the comparator did not trip inside its ramp (trip {trip:.3f} mV, "
                         f"output {before:.3f} V before it), see model_comparator.log")
    return trip


def characterise(folder, vdd, hold_output):
    done = read_columns(folder / "blocks_done.txt", block_names())
    search = read_columns(folder / "blocks_search.txt", block_names())
    if len(done["v(INDEX)"]) != TRIM_CODES or len(search["v(INDEX)"]) != TRIM_CODES:
        raise BenchError("the block sweeps do not hold 32 points")
    params = {}

    # Input split, each copy a line in the pixel current
    pixels = [2.0 * k / 31 for k in range(TRIM_CODES)]
    input_error = 0.0
    for k in range(CHANNELS):
        for copy in (1, 2):
            plus = [-i * 1e6 for i in done[f"i(vxp{copy}_{k})"]]
            minus = [-i * 1e6 for i in done[f"i(vxn{copy}_{k})"]]
            gain, offset, worst = linear_fit(pixels, plus)
            params[("input_plus", k, copy)] = (gain, offset)
            input_error = max(input_error, worst)
            gain, offset, worst = linear_fit([2.0 - p for p in pixels], minus)
            params[("input_minus", k, copy)] = (gain, offset)
            input_error = max(input_error, worst)

    # Weight levels, each code met twice in each sweep
    for k in range(CHANNELS):
        for copy in (1, 2):
            for code in WEIGHT_CODES:
                rows = [n for n in range(TRIM_CODES) if round(done["v(WCODE)"][n]) == code]
                if len(rows) != 2:
                    raise BenchError(f"weight code {code} met {len(rows)} times in the sweep")
                plus = [-done[f"i(vwp{copy}_{k})"][n] * 1e6 for n in rows]
                minus = [-done[f"i(vwn{copy}_{k})"][n] * 1e6 for n in rows]
                params[("weight", k, copy, code)] = (sum(plus) / 2, sum(minus) / 2)

    # Trim levels with DONE high, and the half-step unit from the search sweep
    for code in range(TRIM_CODES):
        params[("trim", code)] = (-done["i(vtrimp)"][code] * 1e6, -done["i(vtrimn)"][code] * 1e6)
    halves = [(search["i(vtrimn)"][code] - done["i(vtrimn)"][code]) * -1e6 for code in range(TRIM_CODES)]
    params["trim_half_ua"] = sum(halves) / len(halves)
    if params["trim_half_ua"] <= 0:
        raise BenchError(f"half-step unit {params['trim_half_ua']:.4f} uA is not positive")

    # Load resistance, linear over the swept currents
    loads = read_columns(folder / "loads.txt", ["v(VDD)", "v(RLB)"])
    currents = [LOAD_STEP_UA * n for n in range(len(loads["v(RLB)"]))]
    drops = [(top - bottom) * 1e3 for top, bottom in zip(loads["v(VDD)"], loads["v(RLB)"])]
    resistance, _, _ = linear_fit(currents, drops)
    params["load_p_kohm"] = resistance
    params["load_n_kohm"] = resistance

    # S-AC unit, its output current fitted to the copy of a three-spline h. Both array
    # outputs are held at the same voltage, so their loads carry the same current and unit
    # 0 gives I(OUTN) less 7/8 of I(OUTP) of the units' sinks.
    sac = read_columns(folder / "sac.txt", ["v(A0PP)", "i(vsacp)", "i(vsacn)"])
    steps = len(sac["i(vsacn)"])
    if steps != round(SAC_TOP_UA / SAC_STEP_UA) + 1:
        raise BenchError(f"sac.txt holds {steps} points")
    inputs = [SAC_STEP_UA * n for n in range(steps)]
    load_current = (vdd - hold_output) * 1e3 / resistance
    out = [load_current / 8 - n * 1e6 + 7 / 8 * p * 1e6 for n, p in zip(sac["i(vsacn)"], sac["i(vsacp)"])]
    fitted = [n for n in range(steps) if inputs[n] <= SAC_FIT_TOP_UA + 1e-9]
    offsets, reference, c, gain, removal, rms = fit_sac([inputs[n] for n in fitted],
                                                        [out[n] for n in fitted])
    for j, offset in enumerate(offsets, start=1):
        params[("sac_offset", j)] = offset
    params["sac_reference_ua"] = reference
    params["sac_c_ua"] = c
    params["sac_gain"] = gain
    params["sac_removal_ua"] = removal
    out_error = max(abs(unit_output(params, inputs[n]) - out[n]) for n in fitted)

    params["output_cap_pf"] = capacitance_pf(folder / "capacitance.txt")

    figures = {
        "input_fit_error_na": input_error * 1e3,
        "sac_fit_rms_na": rms * 1e3,
        "sac_fit_worst_na": out_error * 1e3,
    }
    return params, figures


def operating_voltages(folder, vdd, hold_output):
    """Unit input voltage at the fixed input, and the output voltage at the calibration point.

    At calibration every unit input is W(0) plus X+ or X- at 0 A, near 0.25 and 0.75 uA.
    """
    loads = read_columns(folder / "loads.txt", ["v(VDD)", "v(RLB)"])
    currents = [LOAD_STEP_UA * n for n in range(len(loads["v(RLB)"]))]
    drops = [(top - bottom) * 1e3 for top, bottom in zip(loads["v(VDD)"], loads["v(RLB)"])]
    resistance, _, _ = linear_fit(currents, drops)
    sac = read_columns(folder / "sac.txt", ["v(A0PP)", "i(vsacp)", "i(vsacn)"])
    inputs = [SAC_STEP_UA * n for n in range(len(sac["i(vsacn)"]))]
    load_current = (vdd - hold_output) * 1e3 / resistance
    out = [load_current / 8 - n * 1e6 + 7 / 8 * p * 1e6 for n, p in zip(sac["i(vsacn)"], sac["i(vsacp)"])]
    side = CHANNELS * (interpolate(inputs, out, 0.25) + interpolate(inputs, out, 0.75)) + TRIM_SIDE_UA
    return interpolate(inputs, sac["v(A0PP)"], SAC_FIXED_UA), vdd - resistance * side * 1e-3


def capacitance_pf(path):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{Path(path).name} was not written") from None
    if len(rows) != 2 or len(rows[1]) != 3:
        raise BenchError(f"{Path(path).name}: expected one row of frequency, real and imaginary parts")
    try:
        frequency, _, imaginary = (parse_number(x, Path(path).name) for x in rows[1])
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    return abs(imaginary) / (2 * math.pi * frequency) * 1e12


def unit_output(params, a):
    offsets = [params[("sac_offset", j)] for j in (1, 2, 3)]
    h = sac_h(a, offsets, params["sac_reference_ua"], params["sac_c_ua"])
    return max(0.0, params["sac_gain"] * h - params["sac_removal_ua"])


# PARAMETER FILE
def parameter_lines(params, heading):
    lines = [heading]
    for k in range(CHANNELS):
        for copy in (1, 2):
            gain, offset = params[("input_plus", k, copy)]
            lines.append(f"input_plus {k} {copy} {gain:.7f} {offset:.7f}")
    for k in range(CHANNELS):
        for copy in (1, 2):
            gain, offset = params[("input_minus", k, copy)]
            lines.append(f"input_minus {k} {copy} {gain:.7f} {offset:.7f}")
    for k in range(CHANNELS):
        for copy in (1, 2):
            for code in WEIGHT_CODES:
                plus, minus = params[("weight", k, copy, code)]
                lines.append(f"weight {k} {copy} {code} {plus:.7f} {minus:.7f}")
    for j in (1, 2, 3):
        lines.append(f"sac_offset {j} {params[('sac_offset', j)]:.7f}")
    for name in ("sac_reference_ua", "sac_c_ua", "sac_gain", "sac_removal_ua",
                 "load_p_kohm", "load_n_kohm", "output_cap_pf"):
        lines.append(f"{name} {params[name]:.7f}")
    for code in range(TRIM_CODES):
        p, n = params[("trim", code)]
        lines.append(f"trim {code} {p:.7f} {n:.7f}")
    lines.append(f"trim_half_ua {params['trim_half_ua']:.7f}")
    lines.append(f"comparator_offset_mv {params['comparator_offset_mv']:.7f}")
    return "\n".join(lines) + "\n"


# MODEL RUN
def compile_model(root, folder):
    root = root.resolve()
    binary = folder / "sm_model_points.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), str(root / "model" / "sm_model.sv"),
               str(root / "model" / "sm_model_points.sv")]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sm_model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed, see sm_model_compile.log")
    return binary


def run_model(binary, folder, params_file, points, trim_code=None, stem="model"):
    inputs = folder / f"{stem}_inputs.txt"
    outputs = folder / f"{stem}_points.txt"
    inputs.write_text("".join(
        f"{role} " + " ".join(f"{i:.6e}" for i in pixels) + " " + " ".join(str(c) for c in codes) + "\n"
        for role, pixels, codes in points))
    command = ["vvp", "-n", str(binary), f"+sm_model_params={params_file}",
               f"+inputs={inputs}", f"+outputs={outputs}"]
    if trim_code is not None:
        command.append(f"+trim_code={trim_code}")
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR|error", run.stdout + run.stderr):
        raise BenchError(f"the model run failed, see {stem}_run.log")
    code = printed(run.stdout, "trim_code", f"{stem}_run.log")
    return read_points(outputs), int(code)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()

    runs = []
    try:
        netlist = netlist_path.read_text()
        with_array = defines(netlist, "sm_array")
        # The unit is characterised in the array's schematic, whose DC is that of the
        # extracted array, because the extraction is one flat cell.
        cells = folder / "model_cells.spice"
        text = netlist + "\n" + unit_array(root)
        if not defines(netlist, "sm_sac"):
            text += "\n" + (root / "spice" / "sm_sac.spice").read_text()
        cells.write_text(text)

        # Transistor grid in its own folder, alongside the block runs
        grid_folder = folder / "transistors"
        grid_folder.mkdir(exist_ok=True)
        (grid_folder / "mac_grid.sp").write_text(transistor_deck(root, header, netlist_path, with_array))
        runs.append(ngspice(grid_folder, "mac_grid.sp"))

        # The unit runs first, because its input voltage and the calibration common mode
        # set the voltages at which the other blocks' outputs are held.
        hold_output = vdd - OUTPUT_DROP_V
        write_setup(folder, header, cells, hold_output=hold_output)
        copy_deck(root, folder, "model_unit.sp")
        finish(ngspice(folder, "model_unit.sp"), folder, "model_unit.log")
        unit_input, common_mode = operating_voltages(folder, vdd, hold_output)

        write_setup(folder, header, cells, hold_output=hold_output, unit_input=unit_input,
                    common_mode=common_mode)
        copy_deck(root, folder, "model_blocks.sp")
        copy_deck(root, folder, "model_comparator.sp")
        runs.append(ngspice(folder, "model_blocks.sp"))
        comparator_output = finish(ngspice(folder, "model_comparator.sp"), folder, "model_comparator.log")
        finish(runs[1], folder, "model_blocks.log")
        params, figures = characterise(folder, vdd, hold_output)
        params["comparator_offset_mv"] = comparator_trip(comparator_output, vdd)
        figures["unit_input_v"] = unit_input
        figures["common_mode_v"] = common_mode

        heading = (f"# sm_model parameters at {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
                   f"{vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), written by the model bench: "
                   f"signoff sim signoff/skymargin.toml model --corner {corner}")
        params_file = folder / f"sm_model_{corner}.txt"
        params_file.write_text(parameter_lines(params, heading))

        grid_output = finish(runs[0], grid_folder, "mac_grid.log")
        transistor_code = int(printed(grid_output, "trim_code", "mac_grid.log"))
        transistors = read_points(grid_folder / "mac_points.txt")

        points = grid_points()
        binary = compile_model(root, folder)
        own, model_code = run_model(binary, folder, params_file, points, stem="model_search")
        model, _ = run_model(binary, folder, params_file, points, trim_code=transistor_code)
        mean, worst = agreement(model, transistors)
        model_error, model_full_scale, _ = mac_measure(model)
        own_error, _, _ = mac_measure(own)
        transistor_error, transistor_full_scale, _ = mac_measure(transistors)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for run in runs:
            if run.poll() is None:
                run.kill()
                run.communicate()

    results = [
        ("agreement_pct", mean),
        ("error_pct", model_error),
        ("worst_agreement_pct", worst),
        ("transistor_error_pct", transistor_error),
        ("own_search_error_pct", own_error),
        ("model_trim_code", model_code),
        ("transistor_trim_code", transistor_code),
        ("model_full_scale_mv", model_full_scale),
        ("transistor_full_scale_mv", transistor_full_scale),
        ("sac_gain", params["sac_gain"]),
        ("load_kohm", params["load_p_kohm"]),
        ("output_cap_pf", params["output_cap_pf"]),
        ("trim_unit_na", params["trim_half_ua"] * 1e3),
        ("comparator_offset_mv", params["comparator_offset_mv"]),
    ] + sorted(figures.items())
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
