import argparse
import sys

import numpy

from meas import MeasurementError, fail, parse_number, print_figures, read_table

MIN_STEP = 1e-3


def value_at(times, values, instant):
    """Linear interpolation of values at an instant inside the data."""
    return float(numpy.interp(instant, times, values))


def check_waveform(times, values):
    if len(times) < 2:
        raise MeasurementError("fewer than two samples")
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            raise MeasurementError(
                f"time not increasing at data row {k + 1} ({times[k - 1]!r} then {times[k]!r})")


def check_edges(times, edges):
    if not edges:
        raise MeasurementError("no edge given")
    for k, edge in enumerate(edges):
        if not times[0] < edge < times[-1]:
            raise MeasurementError(
                f"edge {k + 1} at {edge!r} s lies outside the data ({times[0]!r} to {times[-1]!r} s)")
        if k and edge <= edges[k - 1]:
            raise MeasurementError(f"edge {k + 1} at {edge!r} s does not follow edge {k}")


def settle_edge(times, values, start, end, band):
    """Settling time in s and overshoot in V of the edge at start, judged up to end."""
    initial = value_at(times, values, start)
    final = value_at(times, values, end)
    step = abs(final - initial)
    if step < MIN_STEP:
        raise MeasurementError(
            f"edge at {start!r} s: step of {step * 1e3:.4f} mV is below 1 mV")
    limit = band * step

    window = [(start, initial)]
    window += [(t, v) for t, v in zip(times, values) if start < t < end]
    window.append((end, final))

    direction = 1.0 if final > initial else -1.0
    overshoot = max(0.0, max(direction * (v - final) for _, v in window))
    last_outside = max(k for k, (_, v) in enumerate(window) if abs(v - final) > limit)

    # Interpolate the exit on the side of the band that was crossed.
    (t0, v0), (t1, v1) = window[last_outside], window[last_outside + 1]
    boundary = final + limit if v0 > final else final - limit
    settled = t0 + (boundary - v0) / (v1 - v0) * (t1 - t0)
    elapsed = settled - start

    # The value at the window end only stands for the final value if the waveform then
    # holds the band for at least as long as it took to enter it.
    if end - settled < elapsed:
        raise MeasurementError(
            f"edge at {start!r} s: enters the band {elapsed * 1e9:.4f} ns after the edge "
            f"but holds it for only {(end - settled) * 1e9:.4f} ns before the window ends")
    return elapsed, overshoot


def measure(columns, edges, band=0.02):
    """Return (settling time in ns, overshoot in mV) of each edge, in the order given."""
    times, values = columns["time"], columns["vod"]
    if not 0 < band < 1:
        raise MeasurementError(f"band {band!r} is not between 0 and 1")
    check_waveform(times, values)
    check_edges(times, edges)
    ends = edges[1:] + [times[-1]]
    results = []
    for start, end in zip(edges, ends):
        elapsed, overshoot = settle_edge(times, values, start, end, band)
        results.append((elapsed * 1e9, overshoot * 1e3))
    return results


def parse_edges(text, option="--edges"):
    if not text:
        return []
    edges = [parse_number(field.strip(), option) for field in text.split(",")]
    for k in range(1, len(edges)):
        if edges[k] <= edges[k - 1]:
            raise MeasurementError(f"{option}: edge {k + 1} at {edges[k]!r} s does not follow edge {k}")
    return edges


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.settling",
        description="settling time of vod after each edge, to within a band of its step")
    parser.add_argument("waveform", help="waveform file with columns time and vod")
    parser.add_argument("--edges", required=True, help="pixel edge times in s, comma-separated")
    parser.add_argument("--weight-edges", default="",
                        help="weight write edge times in s, comma-separated, judged apart")
    parser.add_argument("--band", default="0.02", help="band as a fraction of the step (default 0.02)")
    parser.add_argument("--prefix", default="", help="prepended to every figure name")
    args = parser.parse_args(argv)

    try:
        pixel_edges = parse_edges(args.edges)
        weight_edges = parse_edges(args.weight_edges, "--weight-edges")
        band = parse_number(args.band, "--band")
        if not pixel_edges:
            raise MeasurementError("--edges: no edge given")
        if set(pixel_edges) & set(weight_edges):
            raise MeasurementError("an edge is given both as a pixel edge and as a weight edge")
    except MeasurementError as error:
        return fail(error)

    # Every edge ends the window of the one before it, whichever kind it is.
    edges = sorted(pixel_edges + weight_edges)
    try:
        results = dict(zip(edges, measure(read_table(args.waveform, ["time", "vod"]), edges, band)))
    except MeasurementError as error:
        return fail(f"{args.waveform}: {error}")

    pixel = [results[edge] for edge in pixel_edges]
    figures = [("time_ns", max(time for time, _ in pixel)),
               ("overshoot_mv", max(overshoot for _, overshoot in pixel))]
    figures += [(f"time_ns_edge{k + 1}", time) for k, (time, _) in enumerate(pixel)]
    if weight_edges:
        weight = [results[edge] for edge in weight_edges]
        figures += [("weight_step_ns", max(time for time, _ in weight)),
                    ("weight_overshoot_mv", max(overshoot for _, overshoot in weight))]
        figures += [(f"weight_step_ns_edge{k + 1}", time) for k, (time, _) in enumerate(weight)]
    print_figures(figures, args.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
