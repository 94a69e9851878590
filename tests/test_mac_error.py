import pytest

import helpers
from helpers import figures

from meas import read_table
from meas.grid import WEIGHT_CODES as CODES
from meas.mac_error import COLUMNS, measure

ROOT = helpers.ROOT
CASES = helpers.CASES


def run(*args):
    return helpers.run("meas.mac_error", *args)


def measure_case(name):
    return measure(read_table(CASES / name, COLUMNS))


# KNOWN ANSWERS
def test_grid_with_planted_error():
    # 1% on nine rows and 2% on nine more: (9 * 1 + 9 * 2) / 81 = 1/3 %
    error_pct, full_scale_mv, max_error_pct = measure_case("mac_grid.txt")
    assert error_pct == pytest.approx(1 / 3, abs=1e-9)
    assert full_scale_mv == pytest.approx(300.0, abs=1e-9)
    assert max_error_pct == pytest.approx(2.0, abs=1e-9)


def test_cli_prints_figures():
    result = run(CASES / "mac_grid.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"error_pct": 0.3333, "full_scale_mv": 300.0, "worst_pct": 2.0}


def test_prefix_on_every_name():
    result = run(CASES / "mac_grid.txt", "--prefix", "mac_")
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"mac_error_pct", "mac_full_scale_mv", "mac_worst_pct"}


@pytest.mark.parametrize("name", ["mac_max_first.txt", "mac_max_last.txt"])
def test_max_at_either_end(name):
    error_pct, _, max_error_pct = measure_case(name)
    assert error_pct == pytest.approx(1.5, abs=1e-9)
    assert max_error_pct == pytest.approx(2.0, abs=1e-9)


def test_load_at_088_leaves_percentage():
    error_pct, full_scale_mv, max_error_pct = measure_case("mac_grid_rl088.txt")
    assert error_pct == pytest.approx(1 / 3, abs=1e-9)
    assert max_error_pct == pytest.approx(2.0, abs=1e-9)
    assert full_scale_mv == pytest.approx(264.0, abs=1e-9)


def test_shared_input_offset_shows():
    # An offset of 0.02 on every x moves a point by 0.02 * sum(w) / 4 of full scale, and the
    # weights sum to 2 (w_a + w_b), so each row reads |code_a + code_b| / 8 %.
    expected = sum(abs(a + b) for a in CODES for b in CODES) / 8 / 81
    error_pct, full_scale_mv, _ = measure_case("mac_grid_offset.txt")
    assert expected == pytest.approx(466 / 648)
    assert error_pct == pytest.approx(expected, abs=1e-9)
    assert error_pct > 0.5
    assert full_scale_mv == pytest.approx(300.0, abs=1e-9)


def test_drift_and_worst_point():
    result = run(CASES / "mac_drift.txt", "--drift")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"error_pct": 0.3333, "full_scale_mv": 300.0, "worst_pct": 2.0,
                                      "drift_pct": 2.0, "drift_mv": 6.0}


def test_drift_column_ignored_without_option():
    result = run(CASES / "mac_drift.txt")
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"error_pct", "full_scale_mv", "worst_pct"}


@pytest.mark.parametrize("name, message", [
    ("mac_drift_missing.txt", "missing column 'drift'"),
    ("mac_drift_unsampled.txt", "vod = 1000.0 V is not a sampled voltage"),
    ("mac_drift_unsampled_early.txt", "drift = 3999.5 V is not a sampled voltage"),
    ("mac_drift_garbled.txt", "is not a number"),
])
def test_broken_drift_fails(name, message):
    result = run(CASES / name, "--drift")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# BROKEN INPUT
@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "cannot read"),
    ("mac_empty.txt", "empty file"),
    ("mac_header_only.txt", "no data rows"),
    ("mac_missing_vod.txt", "missing column 'vod'"),
    ("mac_garbled_number.txt", "is not a number"),
    ("mac_nan.txt", "'nan' is not a number"),
    ("mac_inf.txt", "'inf' is not a number"),
    ("mac_overflow.txt", "is not finite"),
    ("mac_short_row.txt", "fields where the header has"),
    ("mac_two_plus.txt", "second row of role 1"),
    ("mac_no_points.txt", "no MAC point"),
    ("mac_roles_swapped.txt", "role -1 needs every pixel"),
    ("mac_role_two.txt", "role 2"),
    ("mac_code_range.txt", "outside -8 to 7"),
    ("mac_code_fraction.txt", "not an integer"),
    ("mac_current_range.txt", "outside 0 to 2 uA"),
    ("mac_flat.txt", "below 1 mV"),
    ("mac_inverted.txt", "below 1 mV"),
])
def test_broken_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cases_match_generator():
    generator = helpers.case_generator()
    for name, text in generator.mac_cases().items():
        assert (CASES / name).read_text() == text, name
