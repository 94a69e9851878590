#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

PIXELS = [0.0, 0.1e-6, 0.5e-6, 1e-6, 2e-6]
CODES = [-8, 0, 7]
SWEEP = "ac dec 10 1k 10g"

# LOOP BREAKS
# Each loop is cut at one node of one block: every MOSFET gate on that node moves to a
# new node, and the Tian probe joins the two (a 0 V source and a current injection).
BREAKS = {
    "sm_input": ["LOOP", "DIFF"],
    "sm_wdac": ["SP", "SN"],
    "sm_bias": ["IREF"],
}

# PROBED LOOPS
# Channel 0 stands for all four, which see the same pixel current and code here. Each loop
# runs only at the points that reach it: the input stage sees the pixel current alone, the
# weight DAC its code alone and the reference neither. A unit's loop depends on its own
# input a alone, so a point whose nominal a another unit has already met is not rerun.
EVERY_POINT = [(pixel, code) for pixel in PIXELS for code in CODES]
PIXEL_POINTS = [(pixel, 0) for pixel in PIXELS]
CODE_POINTS = [(1e-6, code) for code in CODES]


def unit_inputs(pixel, code):
    """Nominal a of units 0 to 3 in uA: W+ + X+, W- + X-, W+ + X-, W- + X+."""
    x_plus, x_minus = 0.25 * pixel * 1e6, 0.25 * (2 - pixel * 1e6)
    w_plus, w_minus = 0.25 * (1 + code / 8), 0.25 * (1 - code / 8)
    return [w_plus + x_plus, w_minus + x_minus, w_plus + x_minus, w_minus + x_plus]


def unit_points():
    points = [[] for _ in range(4)]
    seen = set()
    for pixel, code in EVERY_POINT:
        for unit, a in enumerate(unit_inputs(pixel, code)):
            if round(a, 6) not in seen:
                seen.add(round(a, 6))
                points[unit].append((pixel, code))
    return points


UNIT_POINTS = unit_points()
LOOPS = [
    ("input_regulation", "xdut.xin0", "LOOP", "xdut.xin0.loop", PIXEL_POINTS),
    ("input_difference", "xdut.xin0", "DIFF", "xdut.xin0.diff", PIXEL_POINTS),
    ("wdac_positive", "xdut.xdac0", "SP", "xdut.xdac0.sp", CODE_POINTS),
    ("wdac_negative", "xdut.xdac0", "SN", "xdut.xdac0.sn", CODE_POINTS),
    ("bias_reference", "xdut.xbias", "IREF", "iref", [(1e-6, 0)]),
]


class BenchError(Exception):
    pass


def defines(netlist, cell):
    return re.search(rf"^\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


# S-AC UNIT LOOPS
# The drawn array arrives as one flat subcircuit, where unit u's node S is xu<u>_s.
def add_unit_loops(netlist):
    if not defines(netlist, "sm_sac"):
        BREAKS["sm_array"] = [f"xu{u}_s" for u in range(4)]
        units = [(f"sac_unit{u}", "xdut.xarr", f"xu{u}_s", f"xdut.xarr.xu{u}_s", UNIT_POINTS[u])
                 for u in range(4)]
    else:
        BREAKS["sm_sac"] = ["S"]
        units = [(f"sac_unit{u}", f"xdut.xarr.xu{u}", "S", f"xdut.xarr.xu{u}.s", UNIT_POINTS[u])
                 for u in range(4)]
    LOOPS[:0] = units


# NETLIST COPY WITH PROBES
def probe_name(node):
    return f"tian_{node.lower()}"


def is_fet(fields):
    return len(fields) > 5 and fields[0][0] in "xX" and "fet_" in fields[5].lower()


def insert_probes(netlist):
    """Return the netlist with every break of BREAKS cut and probed, all probes idle."""
    result = []
    cell = None
    moved = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1]
            moved.update({(cell, node): 0 for node in BREAKS.get(cell, [])})
        elif fields and fields[0].lower() == ".ends" and cell in BREAKS:
            for node in BREAKS[cell]:
                name = probe_name(node)
                result.append(f"v{name} {node} {node}_TIAN DC 0 AC 0")
                result.append(f"i{name} 0 {node} DC 0 AC 0")
            cell = None
        elif cell in BREAKS and is_fet(fields) and fields[2] in BREAKS[cell]:
            moved[(cell, fields[2])] += 1
            fields[2] += "_TIAN"
            line = " ".join(fields)
        result.append(line)

    for cell, nodes in BREAKS.items():
        for node in nodes:
            if not moved.get((cell, node)):
                raise BenchError(f"{cell}: no gate on node {node} to move behind the probe")
    return "\n".join(result) + "\n"


# DECK
def code_bits(code):
    unsigned = code % 16
    return [(unsigned >> bit) & 1 for bit in range(4)]


def bias_lines(pixel, code, vdd):
    lines = [f"alter ipix{k} dc = {pixel:g}" for k in range(4)]
    return lines + [f"alter vbit{b} dc = {vdd * bit:g}" for b, bit in enumerate(code_bits(code))]


def probed_points():
    return [point for point in EVERY_POINT if any(point in points for *_, points in LOOPS)]


def operating_point_lines(vdd):
    lines = []
    for pixel, code in probed_points():
        lines += bias_lines(pixel, code, vdd) + ["op", f"wrnodev {point_stem(pixel, code)}_op.txt"]
    return lines


def point_lines(vdd, nodesets):
    lines = []
    for pixel, code in probed_points():
        lines += [f"alterparam nodeset{k} = {value}" for k, value in enumerate(nodesets[(pixel, code)].values())]
        # reset rebuilds the circuit with the new nodesets, and drops the solver option and
        # every alter with the old one, so all three are set again here.
        lines += ["reset", "option klu"] + bias_lines(pixel, code, vdd)
        for loop, path, cut, node, points in LOOPS:
            if (pixel, code) not in points:
                continue
            source = f"{path}.v{probe_name(cut)}"
            inject = f"{path}.i{probe_name(cut)}"
            vectors = f"v({node}) i(v.{source})"
            stem = data_stem(loop, pixel, code)
            lines += [
                f"alter @v.{source}[acmag] = 1",
                SWEEP,
                f"wrdata {stem}_v.txt {vectors}",
                f"alter @v.{source}[acmag] = 0",
                f"alter @i.{inject}[acmag] = 1",
                SWEEP,
                f"wrdata {stem}_i.txt {vectors}",
                f"alter @i.{inject}[acmag] = 0",
                "destroy all",
            ]
    return lines


# NODESETS
# ngspice solves the operating point again for every AC run, and from its junction guesses
# the whole macro needs 800 to 1300 iterations of gmin stepping. A first run therefore solves
# each point once and writes it out, and the AC runs of that point start from it as
# nodesets, from which Newton iteration converges in about 30 iterations to the same point.
# Each nodeset makes the early iterations slower, so only the nets that Newton iteration
# was found to need are held: the top-level nets, every net of the input stages, the
# reference, the trim DAC and the comparator, and the branch nodes NP and NN of the weight
# DACs. With fewer, an AC run can fail from its nodesets and fall back to gmin stepping,
# which then takes longer than without nodesets.
HELD = re.compile(r"(xdut\.)?[^.]+|xdut\.x(in\d+|bias|trim|comp)\..+|xdut\.xdac\d+\.n[np]\d+")


def read_nodesets(folder):
    nodesets = {}
    for pixel, code in probed_points():
        name = f"{point_stem(pixel, code)}_op.txt"
        try:
            text = (folder / name).read_text()
        except OSError:
            raise BenchError(f"{name} was not written") from None
        found = re.findall(r"^\.ic v\((\S+)\) = (\S+)$", text, re.MULTILINE)
        nodesets[(pixel, code)] = {node: value for node, value in found if HELD.fullmatch(node)}
    if len({tuple(held.keys()) for held in nodesets.values()}) != 1 or not all(nodesets.values()):
        raise BenchError("the operating points do not hold the same nodes")
    return nodesets


# The values are parameters so that alterparam and reset can move them to the next point
# without loading the deck again.
def nodeset_lines(nodesets):
    first = next(iter(nodesets.values()))
    return ([f".param nodeset{k} = {value}" for k, value in enumerate(first.values())]
            + [f".nodeset v({node}) = {{nodeset{k}}}" for k, node in enumerate(first)])


# The deck's points depend on which loops reach them, which .param cannot carry, so the
# include paths, the saved vectors and the control lines of each point are filled in here.
def deck(root, header, cells, vdd, with_array, nodesets, points):
    text = (root / "benches" / "stability_tian.sp").read_text()
    array = "* sm_array from the configured netlist" if with_array else f".include {root}/spice/sm_array.spice"
    save = ".save " + " ".join(f"v({node}) i(v.{path}.v{probe_name(cut)})" for _, path, cut, node, _ in LOOPS)
    filled = {"$HEADER": str(header), "$CELLS": str(cells), "$ARRAY": array, "$ROOT": str(root),
              "$NODESETS": "\n".join(nodesets), "$SAVE": save, "$POINTS": "\n".join(points)}
    for marker, value in filled.items():
        if marker not in text:
            raise BenchError(f"stability_tian.sp: no {marker} to fill")
        text = text.replace(marker, value)
    return text


def point_stem(pixel, code):
    return f"{pixel * 1e9:.0f}na_{code:+d}".replace("+", "p").replace("-", "m")


def data_stem(loop, pixel, code):
    return f"{loop}_{point_stem(pixel, code)}"


# LOOP GAIN
def read_complex(path):
    """Frequency and two complex columns from a wrdata file."""
    try:
        rows = Path(path).read_text().splitlines()[1:]
    except OSError:
        raise BenchError(f"{path.name} was not written") from None
    data = []
    for row in rows:
        try:
            fields = [float(x) for x in row.split()]
        except ValueError:
            fields = []
        if len(fields) != 5 or not all(math.isfinite(x) for x in fields):
            raise BenchError(f"{path.name}: bad row '{row.strip()}'")
        data.append((fields[0], complex(fields[1], fields[2]), complex(fields[3], fields[4])))
    if len(data) < 2:
        raise BenchError(f"{path.name}: no sweep")
    return data


def loop_gain(voltage_run, current_run):
    if len(voltage_run) != len(current_run):
        raise BenchError("the two injections swept different frequencies")
    gains = []
    for (f, v1, i1), (f2, v2, i2) in zip(voltage_run, current_run):
        if f != f2:
            raise BenchError("the two injections swept different frequencies")
        d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        gains.append((f, -1 / (1 - 1 / d)))
    return gains


def margin(gains):
    """Least phase margin over the unity-gain crossings, or None without a crossing."""
    f0, t0 = gains[0]
    if t0.real < 0 and abs(t0) > 1:
        raise BenchError(f"positive feedback with a gain of {abs(t0):.3g} at {f0:g} Hz")

    phases = [math.degrees(cmath.phase(t0))]
    for _, t in gains[1:]:
        step = math.degrees(cmath.phase(t)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)

    least = None
    for k in range(1, len(gains)):
        m0, m1 = abs(gains[k - 1][1]), abs(gains[k][1])
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        a = math.log(m0) / (math.log(m0) - math.log(m1))
        frequency = gains[k - 1][0] * (gains[k][0] / gains[k - 1][0]) ** a
        phase = phases[k - 1] + a * (phases[k] - phases[k - 1])
        value = 180 + phase
        if least is None or value < least[0]:
            least = (value, frequency)
    return least


def simulate(folder, name):
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {run.returncode}"
        raise BenchError(f"ngspice failed ({reason}), see {name}.log")
    return run.stdout + run.stderr


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        text = netlist.read_text()
        add_unit_loops(text)
        cells = folder / "cells_tian.spice"
        cells.write_text(insert_probes(text))
        with_array = defines(text, "sm_array")

        (folder / "operating_points.sp").write_text(
            deck(Path.cwd(), header, cells, vdd, with_array, [], operating_point_lines(vdd)))
        simulate(folder, "operating_points")
        nodesets = read_nodesets(folder)
        (folder / "stability.sp").write_text(
            deck(Path.cwd(), header, cells, vdd, with_array, nodeset_lines(nodesets),
                 point_lines(vdd, nodesets)))
        log = simulate(folder, "stability")
        runs = sum(2 * len(points) for *_, points in LOOPS)
        print(f"# {log.count('Starting dynamic gmin stepping')} of {runs} AC runs fell back to gmin stepping")

        figures = {}
        for loop, _, _, _, points in LOOPS:
            for pixel, code in points:
                where = f"{loop} at {pixel * 1e6:g} uA, code {code}"
                stem = folder / data_stem(loop, pixel, code)
                gains = loop_gain(read_complex(Path(f"{stem}_v.txt")),
                                  read_complex(Path(f"{stem}_i.txt")))
                try:
                    found = margin(gains)
                except BenchError as error:
                    raise BenchError(f"{where}: {error}") from None
                if found is None:
                    print(f"# {where}: loop gain {abs(gains[0][1]):.3g} at 1 kHz, no unity crossing")
                    continue
                print(f"# {where}: {found[0]:.1f} deg at {found[1] / 1e6:.3g} MHz, "
                      f"loop gain {abs(gains[0][1]):.3g} at 1 kHz")
                figures[loop] = min(found[0], figures.get(loop, found[0]))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not figures:
        print("error: no loop crosses unity gain", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {min(figures.values()):.2f}")
    for loop, value in figures.items():
        print(f"{loop}_deg = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
