import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = ".. BEGIN RESULTS"
END = ".. END RESULTS"
STATUS = {"pass": "met", "fail": "missed", "error": "not measured", "open": "open"}


class ResultsError(Exception):
    pass


# CONFIGURATION
def load_rows(config, seen=None):
    """Every [[spec]] row of the configuration, those of its included files first."""
    seen = set() if seen is None else seen
    path = Path(config)
    if path in seen:
        return []
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(ROOT / name, seen)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = short_unit(row.get("unit", ""))
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("corners") and row["corners"] != CORNERS:
        text += " at " + ", ".join(row["corners"])
    return text


def short_unit(unit):
    if unit.startswith("%"):
        return "%"
    words = unit.split()
    if len(words) > 2:
        words = words[:1]
    return " " + " ".join(words) if words else ""


# RUN
def load_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: not JSON ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no spec check with its items ({error})") from None
    return verdict, items, notes


def load_values(path):
    """Values by row and corner, as lists, from the values.csv beside the report."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: no header with row, where and value")
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: line {line}: '{record['value']}' is not a number") from None
                corner = record["where"].replace(",", " ").split()[0] if record["where"] else ""
                values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    return values


def row_status(row, items, notes):
    name = row["name"]
    if row.get("stretch"):
        for note in notes:
            if note.startswith(f"stretch row {name}, "):
                state = note[len(f"stretch row {name}, "):].split(":")[0]
                return ("met" if state == "pass" else "missed") + " (stretch)"
        return "not reported (stretch)"
    if name not in items:
        return "not reported"
    item = items[name]
    if "pending" in item:
        return "open"
    return STATUS.get(item["status"], item["status"])


def worst(row, numbers):
    def margin(value):
        return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)
    return min(numbers, key=margin)


def figure_text(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


# TABLE
def table(rows, items, notes, values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 16 10 10 10 20", "",
             "   * - Row (figure)", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Status"]
    for row in rows:
        unit = short_unit(row.get("unit", ""))
        by_corner = values.get(row["name"], {})
        lines.append(f"   * - ``{row['name']}`` (``{row['figure']}``)")
        lines.append(f"     - {limit_text(row)}")
        for corner in CORNERS:
            numbers = by_corner.get(corner)
            lines.append(f"     - {figure_text(worst(row, numbers))}{unit}" if numbers else "     -")
        lines.append(f"     - {row_status(row, items, notes)}")
    return lines


def render(report_path, config):
    verdict, items, notes = load_report(report_path)
    values = load_values(Path(report_path).parent / "spec" / "values.csv")
    rows = load_rows(config)
    lines = [BEGIN,
             "",
             f"This table is generated by ``make results`` (doc/results.py) from {report_path}",
             f"and spec/values.csv beside it. That run ended SIGNOFF {verdict}. A row with samples",
             "gives its worst sample or statistic at each corner.",
             ""]
    lines += table(rows, items, notes, values)
    lines += ["", END]
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ResultsError(f"the datasheet needs exactly one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + block.rstrip("\n") + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results.py",
                                     description="results table of a whole sign-off run, into the datasheet")
    parser.add_argument("--report", default="build/signoff/skymargin/report.json")
    parser.add_argument("--config", default="signoff/skymargin.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst",
                        help="file whose results block is replaced, or - to print the block")
    args = parser.parse_args(argv)

    try:
        block = render(args.report, args.config)
        if args.datasheet == "-":
            sys.stdout.write(block)
            return 0
        path = Path(args.datasheet)
        path.write_text(replace_block(path.read_text(), block))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
