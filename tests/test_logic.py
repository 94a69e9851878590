import importlib.util
import re

import pytest

import helpers

spec = importlib.util.spec_from_file_location("logic_bench", helpers.ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NOTES = [re.compile(r"^calibrations \d+$")]
FINISH = "/work/benches/logic/sm_cal_tb.sv:256: $finish called at 507010000 (1ps)"


def test_clean_run():
    stdout = "\n".join(["calibrations 121", "failures = 0", FINISH])
    assert logic.parse(stdout, "failures", NOTES, failure_prefix="FAIL ") == 0


def test_failures_counted():
    stdout = "\n".join(["FAIL inside the range at 1.0000 mV: code 3, expected 4",
                        "FAIL reset in cycle 4 at -42.9000 mV: DONE high in cycles 13 14",
                        "failures = 2", FINISH])
    assert logic.parse(stdout, "failures", NOTES, failure_prefix="FAIL ") == 2


def test_failure_lines_must_match_the_count():
    stdout = "\n".join(["FAIL inside the range at 1.0000 mV: code 3, expected 4", "failures = 0"])
    with pytest.raises(logic.BenchError):
        logic.parse(stdout, "failures", NOTES, failure_prefix="FAIL ")


def test_unparsed_line():
    stdout = "\n".join(["ERROR: sm_cal_tb.sv:80: bad", "failures = 0"])
    with pytest.raises(logic.BenchError):
        logic.parse(stdout, "failures", NOTES, failure_prefix="FAIL ")


def test_missing_figure():
    with pytest.raises(logic.BenchError):
        logic.parse("calibrations 121\n" + FINISH, "failures", NOTES, failure_prefix="FAIL ")


def test_repeated_figure():
    with pytest.raises(logic.BenchError):
        logic.parse("unknown_outputs = 0\nunknown_outputs = 0", "unknown_outputs", [])


def test_other_figure_is_not_taken():
    with pytest.raises(logic.BenchError):
        logic.parse("failures = 0", "unknown_outputs", [])
