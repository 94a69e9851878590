import math

import pytest

import helpers
from helpers import figures

from meas import read_table
from meas.settling import measure

ROOT = helpers.ROOT
CASES = helpers.CASES
EDGES = "50e-9,450e-9"

# 2% band of an exponential: tau * ln(50)
FAST_NS = 20 * math.log(50)
SLOW_NS = 30 * math.log(50)


def run(*args):
    return helpers.run("meas.settling", *args)


def measure_case(name, band=0.02):
    return measure(read_table(CASES / name, ["time", "vod"]), [50e-9, 450e-9], band)


# KNOWN ANSWERS
def test_slower_edge_second():
    result = run(CASES / "settle_slow_second.txt", "--edges", EDGES)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_ns_edge1"] == pytest.approx(FAST_NS, abs=0.05)
    assert values["time_ns_edge2"] == pytest.approx(SLOW_NS, abs=0.05)
    assert values["time_ns"] == values["time_ns_edge2"]


def test_slower_edge_first():
    result = run(CASES / "settle_slow_first.txt", "--edges", EDGES)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_ns_edge1"] == pytest.approx(SLOW_NS, abs=0.05)
    assert values["time_ns_edge2"] == pytest.approx(FAST_NS, abs=0.05)
    assert values["time_ns"] == values["time_ns_edge1"]


def test_narrower_band():
    (fast, _), (slow, _) = measure_case("settle_slow_second.txt", band=0.01)
    assert fast == pytest.approx(20 * math.log(100), abs=0.05)
    assert slow == pytest.approx(30 * math.log(100), abs=0.05)


def test_coarse_samples_with_extra_column():
    (fast, _), (slow, _) = measure_case("settle_coarse.txt")
    assert fast == pytest.approx(FAST_NS, abs=0.2)
    assert slow == pytest.approx(SLOW_NS, abs=0.2)


def test_exponential_has_no_overshoot():
    result = run(CASES / "settle_slow_second.txt", "--edges", EDGES)
    assert figures(result.stdout)["overshoot_mv"] == 0.0


def test_overshoot_past_final_value():
    # 30 mV past +0.3 V on the rising edge, 12 mV below -0.3 V on the falling one; the
    # band is 12 mV, so each edge settles when the decay from its peak reaches the band.
    (rise_ns, rise_mv), (fall_ns, fall_mv) = measure_case("settle_overshoot.txt")
    assert rise_mv == pytest.approx(30.0, abs=1e-6)
    assert fall_mv == pytest.approx(12.0, abs=1e-6)
    assert rise_ns == pytest.approx(10 + 20 * math.log(30 / 12), abs=0.05)
    assert fall_ns == pytest.approx(10.0, abs=0.05)
    result = run(CASES / "settle_overshoot.txt", "--edges", EDGES)
    assert figures(result.stdout)["overshoot_mv"] == 30.0


def test_weight_edges_judged_apart():
    result = run(CASES / "settle_overshoot.txt", "--edges", "450e-9", "--weight-edges", "50e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_ns"] == pytest.approx(10.0, abs=0.05)
    assert values["overshoot_mv"] == 12.0
    assert values["weight_step_ns"] == pytest.approx(10 + 20 * math.log(30 / 12), abs=0.05)
    assert values["weight_overshoot_mv"] == 30.0


def test_prefix_on_every_name():
    result = run(CASES / "settle_slow_second.txt", "--edges", EDGES, "--prefix", "step_")
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"step_time_ns", "step_overshoot_mv",
                                           "step_time_ns_edge1", "step_time_ns_edge2"}


# BROKEN INPUT
@pytest.mark.parametrize("name, edges, message", [
    ("no_such_file.txt", EDGES, "cannot read"),
    ("settle_empty.txt", EDGES, "empty file"),
    ("settle_missing_vod.txt", EDGES, "missing column 'vod'"),
    ("settle_nan.txt", EDGES, "'nan' is not a number"),
    ("settle_garbled_number.txt", EDGES, "is not a number"),
    ("settle_time_repeated.txt", EDGES, "time not increasing"),
    ("settle_time_backwards.txt", EDGES, "time not increasing"),
    ("settle_coarse.txt", "0,450e-9", "outside the data"),
    ("settle_coarse.txt", "50e-9,900e-9", "outside the data"),
    ("settle_coarse.txt", "450e-9,50e-9", "does not follow"),
    ("settle_coarse.txt", "50n,450n", "is not a number"),
    ("settle_ramp.txt", EDGES, "holds it for only"),
    ("settle_small_step.txt", EDGES, "below 1 mV"),
])
def test_broken_input_fails(name, edges, message):
    result = run(CASES / name, "--edges", edges)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("edges, weight_edges, message", [
    (EDGES, "450e-9", "both as a pixel edge and as a weight edge"),
    ("", "50e-9", "no edge given"),
    ("50e-9", "450e-9,460n", "is not a number"),
    ("50e-9", "800e-9,450e-9", "does not follow"),
    ("50e-9", "450e-9", "holds it for only"),
])
def test_broken_weight_edges_fail(edges, weight_edges, message):
    # The last case puts a weight edge on a waveform whose second step ramps over its whole window.
    name = "settle_ramp.txt" if message.startswith("holds") else "settle_coarse.txt"
    result = run(CASES / name, "--edges", edges, "--weight-edges", weight_edges)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_band_out_of_range_fails():
    result = run(CASES / "settle_coarse.txt", "--edges", EDGES, "--band", "1.5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "band" in result.stderr


def test_cases_match_generator():
    generator = helpers.case_generator()
    for name, text in generator.settling_cases().items():
        assert (CASES / name).read_text() == text, name
