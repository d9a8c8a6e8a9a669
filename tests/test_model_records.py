import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import equations, records
from model.equations import OUTPUTS, TARGET

CASES = Path(__file__).parent / "cases"
COUNT = 2000


def flat(vr=0.7, mirror=(0.0, 0.0, 0.0, 0.0), sigma=None):
    """A parameter set whose outputs are flat in temperature, exactly 10 uA at code 18 for vr = 0.7 V."""
    step = 5e3
    at_code18 = equations.MIRROR_GAIN * 0.7 / TARGET
    sigma = {"vbg": 0.0, "vos2": 0.0, "rvi": 0.0, "mirror": dict.fromkeys(OUTPUTS, 0.0), "mirror_common": 0.0,
             "mirror_own": dict.fromkeys(OUTPUTS, 0.0)} | (sigma or {})
    return {
        "veb": {"vg0": vr, "at_ref": vr, "eta": 0.0, "t_ref": 27.0},
        "delta_veb": {"ln_ratio": 0.0, "ln_ratio_slope": 0.0, "t_ref": 27.0},
        "r2_r1": 0.25,
        "vos": {"v0": 0.0, "slope": 0.0, "t_ref": 27.0},
        "rvi": {"r_code0": at_code18 + 18 * step, "step": step, "t_ref": 27.0, "tc1": 0.0, "tc2": 0.0},
        "mirror": {name: {"e0": error, "slope": 0.0, "t_ref": 27.0} for name, error in zip(OUTPUTS, mirror)},
        "sigma": {"samples": 30, **sigma},
    }


def at_tt(parameters):
    return {"tt": parameters, "ss_cold": parameters, "ff_hot": parameters}


def still(count=COUNT):
    """Draws with the process held at tt."""
    normals = records.draws(count)
    normals["z"] = np.zeros(count)
    return normals


def real():
    return json.loads((CASES / "model_records_tt.json").read_text())


# arrays against the scalar model

def test_sample_currents_are_the_model_currents():
    parameters = real()["parameters"]
    leaves = records.interpolate(at_tt(parameters), np.zeros(3))
    temps = (-20.0, 3.0, 27.0, 61.5, 85.0)
    codes = (0, 17, 31)
    got = records.currents(leaves, temps, codes)
    for row, code in enumerate(codes):
        for column, temp in enumerate(temps):
            for index, name in enumerate(OUTPUTS):
                expected = equations.output_current(temp, code, parameters, name)
                assert got[row, column, index] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vr", [0.66, 0.69, 0.7, 0.71, 0.74])
def test_sample_trim_is_the_model_trim(vr):
    # currents above and below the target at code 18
    parameters = flat(vr=vr, mirror=(0.01, -0.004, 0.002, 0.0))
    parameters["rvi"]["tc1"] = 1e-3
    leaves = records.interpolate(at_tt(parameters), np.zeros(2))
    codes = records.trim_codes(leaves, np.ones((2, len(OUTPUTS))))
    assert list(codes) == [equations.trim_code(parameters)] * 2


# known answers

def test_flat_curve_within_the_limit_yields_everything():
    corners = at_tt(flat(vr=0.7 * 1.04))
    assert records.sample_yield(corners, still())["yield"] == 1.0
    assert records.sample_yield(corners, still(), trimmed=False)["yield"] == 1.0


def test_six_percent_high_fails_untrimmed_and_is_trimmed_back():
    corners = at_tt(flat(vr=0.7 * 1.06))
    untrimmed = records.sample_yield(corners, still(), trimmed=False)
    trimmed = records.sample_yield(corners, still())
    assert untrimmed["yield"] == 0.0 and untrimmed["worst_pct"] == pytest.approx(6.0)
    assert trimmed["yield"] == 1.0 and trimmed["worst_pct"] < 1.0


def test_one_output_six_percent_off_the_mean_fails_after_trim():
    # the mean of the four stays at 10 uA, so trim keeps code 18 and cannot help src0
    corners = at_tt(flat(mirror=(0.06, -0.02, -0.02, -0.02)))
    result = records.sample_yield(corners, still())
    assert result["yield"] == 0.0 and result["codes"] == (18, 18)
    assert result["worst_pct"] == pytest.approx(6.0)


def test_process_spread_fails_beyond_two_and_a_half_sigma():
    # the corners sit 6% either side at 3 sigma, so a sample fails once |z| > 2.5
    corners = {"tt": flat(), "ss_cold": flat(vr=0.7 * 0.94), "ff_hot": flat(vr=0.7 * 1.06)}
    normals = records.draws(COUNT)
    result = records.sample_yield(corners, normals, trimmed=False)
    assert result["passed"] == int(np.sum(np.abs(normals["z"]) <= 2.5))
    assert 0.97 < result["yield"] < 0.999


# sigmas

def normal_share(sigma, limit=0.05):
    return math.erf(limit / sigma / math.sqrt(2))


@pytest.mark.parametrize("sigma", [0.025, 0.05])
def test_common_sigma_sets_the_untrimmed_yield(sigma):
    corners = at_tt(flat(sigma={"rvi": sigma}))
    got = records.sample_yield(corners, still(), trimmed=False)["yield"]
    assert got == pytest.approx(normal_share(sigma), abs=0.03)


def test_doubled_common_sigma_lowers_the_yield_as_expected():
    single = records.sample_yield(at_tt(flat(sigma={"rvi": 0.025})), still(), trimmed=False)["yield"]
    double = records.sample_yield(at_tt(flat(sigma={"rvi": 0.05})), still(), trimmed=False)["yield"]
    assert single - double == pytest.approx(normal_share(0.025) - normal_share(0.05), abs=0.03)


@pytest.mark.parametrize("sigma", [{"vbg": 0.025 * 0.7}, {"vos2": 0.025 * 0.7}])
def test_voltage_sigmas_are_taken_relative_to_vr(sigma):
    by_rvi = records.sample_yield(at_tt(flat(sigma={"rvi": 0.025})), still(), trimmed=False)
    by_voltage = records.sample_yield(at_tt(flat(sigma=sigma)), still(), trimmed=False)
    assert by_voltage["passed"] == by_rvi["passed"]


def test_common_sigmas_add_in_quadrature():
    both = records.sample_yield(at_tt(flat(sigma={"vbg": 0.03 * 0.7, "rvi": 0.04})), still(), trimmed=False)
    single = records.sample_yield(at_tt(flat(sigma={"rvi": 0.05})), still(), trimmed=False)
    assert both["passed"] == single["passed"]


def test_mirror_errors_are_drawn_for_each_output():
    # four independent outputs must all pass
    mirror = dict.fromkeys(OUTPUTS, 0.025)
    got = records.sample_yield(at_tt(flat(sigma={"mirror_own": mirror})), still(), trimmed=False)["yield"]
    assert got == pytest.approx(normal_share(0.025) ** 4, abs=0.03)


@pytest.mark.parametrize("name", OUTPUTS)
def test_doubled_mirror_sigma_of_one_output(name):
    mirror = dict.fromkeys(OUTPUTS, 0.0)
    results = []
    for sigma in (0.025, 0.05):
        mirror[name] = sigma
        results.append(records.sample_yield(at_tt(flat(sigma={"mirror_own": dict(mirror)})), still(),
                                            trimmed=False)["yield"])
    assert results[0] == pytest.approx(normal_share(0.025), abs=0.03)
    assert results[1] == pytest.approx(normal_share(0.05), abs=0.03)


def test_trim_takes_out_the_common_error():
    corners = at_tt(flat(sigma={"rvi": 0.05}))
    assert records.sample_yield(corners, still())["yield"] == 1.0


def test_common_mirror_error_is_trimmed_out():
    corners = at_tt(flat(sigma={"mirror_common": 0.05}))
    assert records.sample_yield(corners, still())["yield"] == 1.0
    assert records.sample_yield(corners, still(), trimmed=False)["yield"] < 0.9
    own = at_tt(flat(sigma={"mirror_own": dict.fromkeys(OUTPUTS, 0.05)}))
    assert records.sample_yield(own, still())["yield"] < 0.9


@pytest.mark.parametrize("rvi,mirror,expected", [
    (0.06, 0.02, {"rvi": 0.06}),
    (0.02, 0.06, {"mirror snk0": 0.06}),
    (0.02, 0.04, {}),
])
def test_a_sigma_no_output_could_meet_is_flagged(rvi, mirror, expected):
    parameters = flat(sigma={"rvi": rvi, "mirror": {"src0": 0.02, "src1": 0.02, "snk0": mirror, "snk1": 0.02}})
    assert records.implausible(parameters) == pytest.approx(expected)
    records.FAILED.clear()
    record = {"parameters": parameters, "code": 18}
    text = "\n".join(records.sigma_lines(["tt"], {"tt": (record, {}, [])}))
    assert ("suspect" in text) == bool(expected) and bool(records.FAILED) == bool(expected)


def test_spread_of_each_output():
    parameters = flat(sigma={"rvi": 0.01, "mirror": {"src0": 0.02, "src1": 0.0, "snk0": 0.0, "snk1": 0.0}})
    spread = records.spreads(parameters)
    assert spread["src0"] == pytest.approx(300 * math.sqrt(0.01 ** 2 + 0.02 ** 2))
    assert spread["src1"] == pytest.approx(3.0)


def test_draws_are_fixed_by_the_seed():
    first, second = records.draws(50), records.draws(50)
    assert all(np.array_equal(first[key], second[key]) for key in first)
    assert not np.array_equal(first["z"], records.draws(50, seed=2)["z"])


# process axis

@pytest.mark.parametrize("low,high", [(0.6, 0.8), (0.8, 0.6)])
def test_interpolation_follows_the_sign_of_z(low, high):
    corners = {"tt": flat(), "ss_cold": flat(vr=low), "ff_hot": flat(vr=high)}
    leaves = records.interpolate(corners, np.array([-3.0, -1.5, 0.0, 1.5, 3.0]))
    assert list(leaves["veb", "vg0"]) == pytest.approx([low, (0.7 + low) / 2, 0.7, (0.7 + high) / 2, high])


def test_interpolation_moves_the_sigmas_too():
    corners = {"tt": flat(sigma={"rvi": 0.01}), "ss_cold": flat(sigma={"rvi": 0.03}), "ff_hot": flat(sigma={"rvi": 0.02})}
    leaves = records.interpolate(corners, np.array([-3.0, 3.0, 6.0]))
    assert list(leaves["sigma", "rvi"]) == pytest.approx([0.03, 0.02, 0.03])


def test_interpolation_needs_every_corner_to_carry_sigmas():
    bare = flat()
    del bare["sigma"]
    with pytest.raises(ValueError):
        records.interpolate({"tt": flat(), "ss_cold": bare, "ff_hot": flat()}, np.zeros(2))


# worst figures

@pytest.mark.parametrize("mirror", [(0.03, 0.0, 0.0, -0.04), (-0.04, 0.0, 0.0, 0.03)])
def test_worst_error_takes_the_largest_either_side(mirror):
    corners = at_tt(flat(mirror=mirror))
    assert records.sample_yield(corners, still(), trimmed=False)["worst_pct"] == pytest.approx(4.0)
    summary = records.fine_summary(flat(mirror=mirror), 18)
    assert max(row["worst_pct"] for row in summary.values()) == pytest.approx(4.0)
    assert summary["src0"]["worst_pct"] == pytest.approx(100 * abs(mirror[0]))


@pytest.mark.parametrize("tc1", [-2e-3, 2e-3])
def test_fine_summary_least_and_greatest(tc1):
    # the current goes as 1 / (1 + tc1 (T - 27)) over -20 to 85 C
    parameters = flat()
    parameters["rvi"]["tc1"] = tc1
    row = records.fine_summary(parameters, 18)["snk1"]
    ends = [TARGET / (1 + tc1 * -47), TARGET / (1 + tc1 * 58)]
    assert row["min"] == pytest.approx(min(ends)) and row["max"] == pytest.approx(max(ends))
    assert row["worst_pct"] == pytest.approx(100 * max(abs(end / TARGET - 1) for end in ends))


@pytest.mark.parametrize("first,second", [(1.002, 0.995), (0.998, 1.005)])
def test_agreement_takes_the_largest_difference(first, second):
    compare = [{"temp": -20, "output": "src0", "model": first * 1e-5, "transistor": 1e-5},
               {"temp": 85, "output": "snk1", "model": second * 1e-5, "transistor": 1e-5}]
    differences, worst = records.agreement(compare)
    assert worst == pytest.approx(0.5)
    assert differences[-20]["src0"] == pytest.approx(100 * (first - 1))


# reading a run

def write_case(tmp_path, record):
    path = tmp_path / "model.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_real_run_reads():
    record = records.read_run(CASES / "model_records_tt.json")
    assert record["code"] == equations.trim_code(record["parameters"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        records.read_run(tmp_path / "model.json")


@pytest.mark.parametrize("text", ["", "{\"parameters\": {", "[1, 2]", "{\"code\": 17}"])
def test_garbled_run_fails(tmp_path, text):
    with pytest.raises(ValueError):
        records.read_run(write_case(tmp_path, text))


@pytest.mark.parametrize("change", [
    lambda record: record["parameters"]["rvi"].pop("step"),
    lambda record: record["parameters"]["veb"].update(eta=float("nan")),
    lambda record: record["parameters"]["mirror"].pop("snk1"),
    lambda record: record["parameters"].pop("sigma"),
    lambda record: record["parameters"]["sigma"]["mirror"].update(src1=None),
    lambda record: record.update(code=record["code"] + 1),
    lambda record: record.update(code="17"),
    lambda record: record.update(compare=[]),
    lambda record: record["compare"][0].update(output="src9"),
    lambda record: record["compare"][3].pop("transistor"),
])
def test_incomplete_run_fails(tmp_path, change):
    record = real()
    change(record)
    with pytest.raises(ValueError):
        records.read_run(write_case(tmp_path, record))


# the record itself

def runs_of(corners, failed=(), noise=True):
    record = real()
    if not noise:
        del record["parameters"]["noise"]
    return {corner: (None, None, []) if corner in failed else (record, {"code": str(record["code"])}, [])
            for corner in corners}


def test_failed_run_stays_in_the_record_and_fails_the_command():
    records.FAILED.clear()
    corners = ("tt", "ss_cold", "ff_hot")
    text = "\n".join(records.document(corners, runs_of(corners, failed=("ss_cold",))))
    assert "no yield without the runs at ss_cold" in text
    assert any(where == "yield" for where, _ in records.FAILED)
    assert "Model records" in text and "tt" in text


def test_bench_error_is_a_failure(monkeypatch, tmp_path):
    records.FAILED.clear()
    monkeypatch.setattr(records, "RUNS", tmp_path)
    record, _, _ = records.load("tt", "model tt: the command of bench model exited with 1: RuntimeError\n")
    assert record is None and records.FAILED[0][0] == "model tt"


def test_missing_model_json_after_a_good_line_is_a_failure(monkeypatch, tmp_path):
    records.FAILED.clear()
    monkeypatch.setattr(records, "RUNS", tmp_path)
    record, _, _ = records.load("tt", "model tt: code=17, agree_pct=0.03\n")
    assert record is None and "missing" in records.FAILED[0][1]


def test_record_without_noise_says_so_and_fails():
    records.FAILED.clear()
    corners = ("tt", "ss_cold", "ff_hot")
    text = "\n".join(records.document(corners, runs_of(corners, noise=False)))
    assert "not in the model yet" in text
    assert ("noise", "model.json at tt carries no noise parameters") in records.FAILED


def test_noise_at_the_decades_and_its_rms():
    parameters = flat()
    freq = np.logspace(0, 5, 51)
    # the converter stage alone, 2 pA/rtHz flat, and vbg noise falling as 1/sqrt(f)
    parameters["noise"] = {"freq": list(freq), "vbg": list(1e-6 / np.sqrt(freq)), "stage": [2e-12] * len(freq),
                           "gain": 1e-5}
    density, rms = records.noise_table(parameters)
    assert density[1.0] == pytest.approx(math.hypot(1e-11, 2e-12))
    assert density[1e5] == pytest.approx(math.hypot(1e-11 / math.sqrt(1e5), 2e-12))
    # 1e-22 ln(1e5) from the 1/f part, 4e-24 (1e5 - 1) from the flat part
    expected = math.sqrt(1e-22 * math.log(1e5) + 4e-24 * (1e5 - 1))
    assert rms == pytest.approx(expected, rel=0.01)


def test_noise_of_the_real_run():
    record = real()
    density, rms = records.noise_table(record["parameters"])
    assert rms == pytest.approx(equations.noise_rms(record["noise_freq"], record["noise_density"]))
    assert density[1.0] > density[1e3] > density[1e5] > 0


def test_noise_record_at_tt():
    records.FAILED.clear()
    record = real()
    freq = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
    record["parameters"]["noise"] = {"freq": freq, "vbg": [1e-7] * 6, "stage": [0.0] * 6, "gain": 1e-5}
    corners = ("tt", "ss_cold", "ff_hot")
    runs = {corner: (copy.deepcopy(record), {}, []) for corner in corners}
    for corner in ("ss_cold", "ff_hot"):
        del runs[corner][0]["parameters"]["noise"]
    text = "\n".join(records.noise_section(corners, runs))
    assert "1.000" in text and "not in the model yet" not in text
    assert "ss_cold, ff_hot carry no noise" in text
    assert not records.FAILED
