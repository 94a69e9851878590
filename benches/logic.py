#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sm_cal.sv"
MODEL = ROOT / "model" / "sm_model.sv"
PARAMS = ROOT / "model" / "sm_model_tt.txt"
BENCHES = ROOT / "benches" / "logic"

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+\w?s\)$")
FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def run(command, cwd, log):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def parse(stdout, figure, notes, failure_prefix=None):
    """The bench's one figure. Every other line must match one of the notes' patterns."""
    values = []
    failures = 0
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == figure:
            values.append(int(match.group(2)))
        elif failure_prefix and line.startswith(failure_prefix):
            failures += 1
            print(line, file=sys.stderr)
        elif FINISH.match(line) or any(pattern.match(line) for pattern in notes):
            print(line, file=sys.stderr)
        else:
            raise BenchError(f"line not understood: {line!r}")
    if len(values) != 1:
        raise BenchError(f"{figure} printed {len(values)} times")
    if failure_prefix and failures != values[0]:
        raise BenchError(f"{failures} failure lines against {figure} = {values[0]}")
    return values[0]


def logic_bench(work):
    for path in (RTL, MODEL, PARAMS, BENCHES / "sm_cal_tb.sv"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    run(["iverilog", "-g2012", f'-DSM_MODEL_PARAMS="{PARAMS}"', "-o", "sm_cal_tb.vvp",
         RTL, MODEL, BENCHES / "sm_cal_tb.sv"], work, work / "sm_cal_tb.compile.log")
    stdout = run(["vvp", "-n", "sm_cal_tb.vvp"], work, work / "sm_cal_tb.log")
    notes = [re.compile(r"^threshold -?[\d.]+ mV, code 16 at -?[\d.]+ mV, step -?[\d.]+ mV$"),
             re.compile(r"^calibrations \d+$")]
    return parse(stdout, "failures", notes, failure_prefix="FAIL ")


def reset_test(work):
    for path in (RTL, BENCHES / "sm_cal_reset_tb.sv"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    run(["iverilog", "-g2012", "-o", "sm_cal_reset_tb.vvp", RTL, BENCHES / "sm_cal_reset_tb.sv"],
        work, work / "sm_cal_reset_tb.compile.log")
    stdout = run(["vvp", "-n", "sm_cal_reset_tb.vvp"], work, work / "sm_cal_reset_tb.log")
    notes = [re.compile(r"^unknown output bit \d at [\d.]+ ns \(TRIM [01xz]{5} CMP_EN [01xz] DONE [01xz]\)$")]
    return parse(stdout, "unknown_outputs", notes)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(work)
        unknown = reset_test(work)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
