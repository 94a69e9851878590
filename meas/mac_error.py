import argparse
import sys

from meas import MeasurementError, fail, print_figures, read_table
from meas.grid import CODE_FULL_SCALE, PIXEL_MAX

CHANNELS = 4
PIXEL_MID = 1e-6  # x = I_pix / 1 uA - 1
CODE_MIN = -8
CODE_MAX = 7
INTEGER_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-12
MIN_FULL_SCALE = 1e-3
MAX_VOLTAGE = 5.0  # beyond any supply, so a sample that was never taken shows

PIXELS = [f"i{k}" for k in range(CHANNELS)]
WEIGHTS = [f"w{k}" for k in range(CHANNELS)]
COLUMNS = ["role"] + PIXELS + WEIGHTS + ["vod"]

# Full-scale points: pixel current and weight code on every channel
FULL_SCALE_INPUTS = {1: (0.0, CODE_FULL_SCALE), -1: (PIXEL_MAX, CODE_FULL_SCALE)}


def as_integer(value, what, row):
    nearest = round(value)
    if abs(value - nearest) > INTEGER_TOLERANCE:
        raise MeasurementError(f"data row {row}: {what} {value!r} is not an integer")
    return nearest


def check_row(columns, row):
    role = as_integer(columns["role"][row], "role", row + 1)
    if role not in (-1, 0, 1):
        raise MeasurementError(f"data row {row + 1}: role {role} is not -1, 0 or 1")

    pixels = []
    for name in PIXELS:
        current = columns[name][row]
        if not -CURRENT_TOLERANCE <= current <= PIXEL_MAX + CURRENT_TOLERANCE:
            raise MeasurementError(f"data row {row + 1}: {name} = {current!r} A is outside 0 to 2 uA")
        pixels.append(current)

    codes = []
    for name in WEIGHTS:
        code = as_integer(columns[name][row], name, row + 1)
        if not CODE_MIN <= code <= CODE_MAX:
            raise MeasurementError(f"data row {row + 1}: {name} = {code} is outside -8 to 7")
        codes.append(code)

    if role != 0:
        pixel, code = FULL_SCALE_INPUTS[role]
        wrong_pixel = any(abs(current - pixel) > CURRENT_TOLERANCE for current in pixels)
        if wrong_pixel or any(c != code for c in codes):
            raise MeasurementError(
                f"data row {row + 1}: role {role} needs every pixel at {pixel:g} A and every weight at {code}")
    return role, pixels, codes


def product_sum(pixels, codes):
    return sum((current / PIXEL_MID - 1.0) * (code / 8.0) for current, code in zip(pixels, codes))


def check_voltage(value, name, row):
    if abs(value) > MAX_VOLTAGE:
        raise MeasurementError(f"data row {row + 1}: {name} = {value!r} V is not a sampled voltage")
    return value


def measure(columns):
    """Return (error_pct, full_scale_mv, worst_pct) from the named columns of a points file."""
    count = len(columns["vod"])
    points = []
    full_scale = {}
    for row in range(count):
        role, pixels, codes = check_row(columns, row)
        vod = check_voltage(columns["vod"][row], "vod", row)
        if role == 0:
            points.append((product_sum(pixels, codes), vod))
        elif role in full_scale:
            raise MeasurementError(f"data row {row + 1}: a second row of role {role}")
        else:
            full_scale[role] = vod

    for role in (1, -1):
        if role not in full_scale:
            raise MeasurementError(f"no row of role {role}")
    if not points:
        raise MeasurementError("no MAC point (role 0)")

    v_fs = (full_scale[1] - full_scale[-1]) / 2.0
    if v_fs < MIN_FULL_SCALE:
        raise MeasurementError(
            f"full scale {v_fs * 1e3:.4f} mV is below 1 mV (no signal, or outputs swapped)")

    errors = [abs(vod - v_fs * s / 4.0) / v_fs * 100.0 for s, vod in points]
    return sum(errors) / len(errors), v_fs * 1e3, max(errors)


def measure_drift(columns, full_scale_mv):
    """Return (drift_pct, drift_mv), the largest change of vod between a point's two samples."""
    drifts = [abs(check_voltage(value, "drift", row)) for row, value in enumerate(columns["drift"])]
    drift_mv = max(drifts) * 1e3
    return drift_mv / full_scale_mv * 100.0, drift_mv


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.mac_error",
        description="MAC error in % of the full scale measured in the same run")
    parser.add_argument("points", help="points file with columns role i0..i3 w0..w3 vod")
    parser.add_argument("--drift", action="store_true",
                        help="also read a drift column (V) and print the largest drift")
    parser.add_argument("--prefix", default="", help="prepended to every figure name")
    args = parser.parse_args(argv)

    required = COLUMNS + ["drift"] if args.drift else COLUMNS
    try:
        columns = read_table(args.points, required)
        error_pct, full_scale_mv, worst_pct = measure(columns)
        figures = [("error_pct", error_pct),
                   ("full_scale_mv", full_scale_mv),
                   ("worst_pct", worst_pct)]
        if args.drift:
            drift_pct, drift_mv = measure_drift(columns, full_scale_mv)
            figures += [("drift_pct", drift_pct), ("drift_mv", drift_mv)]
    except MeasurementError as error:
        return fail(f"{args.points}: {error}")

    print_figures(figures, args.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
