import importlib.util
import shutil
import subprocess

import pytest

import helpers

ROOT = helpers.ROOT
CASES = helpers.CASES

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def points(name):
    return bench.read_points(CASES / name)


# S-AC FORM
def test_h_known_answer():
    # Branches 0.5, 0.4, 0.35 (r + O) and 0.1, 0, -0.05 (a + O at a = 0): the three reference
    # branches conduct and h = (1.25 - 0.7)/3
    assert bench.sac_h(0.0, [0.1, 0.0, -0.05], 0.4, 0.7) == pytest.approx(0.55 / 3, abs=1e-12)
    # At a = 0.4 all six conduct, and at a = 1 the three input branches alone
    assert bench.sac_h(0.4, [0.1, 0.0, -0.05], 0.4, 0.7) == pytest.approx(1.8 / 6, abs=1e-12)
    assert bench.sac_h(1.0, [0.1, 0.0, -0.05], 0.4, 0.7) == pytest.approx(2.35 / 3, abs=1e-12)


def test_fit_recovers_a_known_unit():
    offsets, reference, c, gain, removal = [0.12, 0.02, -0.03], 0.40, 0.70, 7.5, 1.0
    inputs = [0.02 * n for n in range(53)]
    outputs = [gain * bench.sac_h(a, offsets, reference, c) - removal for a in inputs]
    found = bench.fit_sac(inputs, outputs)
    fitted = [found[3] * bench.sac_h(a, found[0], found[1], found[2]) - found[4] for a in inputs]
    assert found[5] < 1e-3
    assert max(abs(x - y) for x, y in zip(fitted, outputs)) < 5e-3
    assert found[3] == pytest.approx(gain, rel=0.02)


def test_fit_needs_a_sweep():
    with pytest.raises(bench.BenchError):
        bench.fit_sac([0.0, 0.1, 0.2], [0.3, 0.4, 0.6])


# AGREEMENT
def test_agreement_known_answer():
    # 27 of the 81 grid rows are 3 mV (1% of 300 mV) off
    mean, worst = bench.agreement(points("model_points_third.txt"), points("model_points_transistors.txt"))
    assert mean == pytest.approx(1 / 3, abs=1e-6)
    assert worst == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name", ["model_points_worst_first.txt", "model_points_worst_last.txt"])
def test_agreement_worst_in_either_order(name):
    mean, worst = bench.agreement(points(name), points("model_points_transistors.txt"))
    assert mean == pytest.approx((80 * 1 + 2) / 81, abs=1e-6)
    assert worst == pytest.approx(2.0, abs=1e-6)


def test_agreement_is_of_the_transistor_full_scale():
    # The same 1% rows against a transistor grid whose roles are swapped must fail, not read
    # a negative full scale
    with pytest.raises(bench.BenchError):
        bench.agreement(points("model_points_third.txt"), points("model_points_roles_swapped.txt"))


def test_agreement_needs_every_point():
    with pytest.raises(bench.BenchError):
        bench.agreement(points("model_points_missing.txt"), points("model_points_transistors.txt"))


def test_garbled_points_fail():
    with pytest.raises(bench.BenchError):
        points("model_points_garbled.txt")


def test_garbled_sweep_fails():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_wrdata_garbled.txt", ["v(VDD)", "v(RLB)"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "sac.txt", ["v(A0PP)"])


# REAL-NUMBER MODEL
def reference_vod(params_path, pixels, codes, trim, done):
    """V_OD in mV of the parameter file's equations, written out independently of the model."""
    values = {}
    for line in params_path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            key = fields[:-2] if fields[0] in ("input_plus", "input_minus", "weight", "trim") else fields[:-1]
            values[tuple(key)] = [float(x) for x in fields[len(key):]]
    offsets = [values[("sac_offset", str(j))][-1] for j in (1, 2, 3)]

    def out(a):
        h = bench.sac_h(a, offsets, values[("sac_reference_ua",)][-1], values[("sac_c_ua",)][-1])
        return max(0.0, values[("sac_gain",)][-1] * h - values[("sac_removal_ua",)][-1])

    sink_p, sink_n = values[("trim", str(trim))]
    if not done:
        sink_n += values[("trim_half_ua",)][-1]
    for k, (pixel, code) in enumerate(zip(pixels, codes)):
        x = {}
        for copy in ("1", "2"):
            gain, offset = values[("input_plus", str(k), copy)]
            x["p" + copy] = gain * pixel + offset
            gain, offset = values[("input_minus", str(k), copy)]
            x["n" + copy] = gain * (2 - pixel) + offset
        w1 = values[("weight", str(k), "1", str(code))]
        w2 = values[("weight", str(k), "2", str(code))]
        sink_n += out(w1[0] + x["p1"]) + out(w1[1] + x["n1"])
        sink_p += out(w2[0] + x["n2"]) + out(w2[1] + x["p2"])
    return values[("load_n_kohm",)][-1] * sink_n - values[("load_p_kohm",)][-1] * sink_p


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed for the model tests")
    return bench.compile_model(ROOT, tmp_path_factory.mktemp("model"))


def test_model_matches_its_equations(model_binary, tmp_path):
    params = CASES / "model_params_design.txt"
    grid = [(0, [0.5e-6, 1.5e-6, 2e-6, 0.0], [-4, 3, 7, -1]), (0, [1e-6] * 4, [0] * 4)]
    found, code = bench.run_model(model_binary, tmp_path, params, bench.grid_points()[:2] + grid, trim_code=9)
    assert code == 9
    for row in range(len(found["vod"])):
        pixels = [found[f"i{k}"][row] * 1e6 for k in range(4)]
        codes = [int(found[f"w{k}"][row]) for k in range(4)]
        expected = reference_vod(params, pixels, codes, 9, True)
        assert found["vod"][row] * 1e3 == pytest.approx(expected, abs=1e-5)
    # The +4 point must be the positive one, and near the design's 300 mV
    assert 200 < found["vod"][0] * 1e3 < 400
    assert -400 < found["vod"][1] * 1e3 < -200


def test_model_search_lands_within_half_a_step(model_binary, tmp_path):
    params = CASES / "model_params_design.txt"
    found, code = bench.run_model(model_binary, tmp_path, params, bench.grid_points()[:2])
    step_mv = 2 * 0.044 * 37.5
    assert code in (15, 16)
    assert abs(reference_vod(params, [0.0] * 4, [0] * 4, code, True)) <= step_mv / 2 + 1e-6


@pytest.mark.parametrize("name", ["model_params_short.txt", "model_params_repeated.txt",
                                  "model_params_garbled.txt", "model_params_unknown.txt",
                                  "model_params_absent.txt"])
def test_model_stops_on_a_bad_parameter_file(model_binary, tmp_path, name):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("1 0 0 0 0 -8 -8 -8 -8\n")
    run = subprocess.run(["vvp", "-n", str(model_binary), f"+sm_model_params={CASES / name}",
                          f"+inputs={inputs}", f"+outputs={tmp_path / 'points.txt'}"],
                         capture_output=True, text=True)
    assert "FATAL" in run.stdout + run.stderr
    assert not (tmp_path / "points.txt").exists()
