import copy
import math

import numpy as np
import pytest

from model import equations, fit
from model.equations import (
    BOLTZMANN_OVER_Q, KELVIN, converter_resistance, delta_veb, noise_rms, output_current, spread_3sigma,
    trimmed_error, veb, wake_time,
)
from model.trim import TOP, production, search

T0 = 27.0


def ideal(vg0=1.2, r2_r1=None, r_code0=480e3 + 18 * 5e3, step=5e3):
    """A PTAT and CTAT pair that cancels: VEB falls linearly to vg0 at 0 K, R2/R1 dVEB rises to match."""
    at_ref = 0.69
    ctat_slope = (vg0 - at_ref) / (T0 + KELVIN)
    ptat_slope = BOLTZMANN_OVER_Q * math.log(8)
    return {
        "veb": {"vg0": vg0, "at_ref": at_ref, "eta": 0.0, "t_ref": T0},
        "delta_veb": {"ln_ratio": math.log(8), "ln_ratio_slope": 0.0, "t_ref": T0},
        "r2_r1": ctat_slope / ptat_slope if r2_r1 is None else r2_r1,
        "vos": {"v0": 0.0, "slope": 0.0, "t_ref": T0},
        "rvi": {"r_code0": r_code0, "step": step, "t_ref": T0, "tc1": 0.0, "tc2": 0.0},
        "mirror": {name: {"e0": 0.0, "slope": 0.0, "t_ref": T0} for name in equations.OUTPUTS},
    }


# equations

def test_ptat_and_ctat_cancel():
    params = ideal()
    currents = [output_current(t, 18, params) for t in range(-20, 86, 5)]
    assert max(currents) - min(currents) < 1e-12 * currents[0]
    # vr is vg0 at every temperature, so I = 4 * 1.2 V / 480 kOhm = 10 uA
    assert currents[0] == pytest.approx(10e-6, rel=1e-9)


def test_ptat_share_moves_the_drift():
    # more PTAT share than the pair needs makes the current rise with temperature
    params = ideal()
    params["r2_r1"] *= 1.5
    assert output_current(85, 18, params) > output_current(-20, 18, params)


def test_factor_of_two_is_caught():
    params = ideal()
    assert output_current(T0, 18, params) == pytest.approx(10e-6, rel=1e-6)
    params["rvi"]["r_code0"] *= 2
    params["rvi"]["step"] *= 2
    assert output_current(T0, 18, params) == pytest.approx(5e-6, rel=1e-6)


def test_veb_and_delta_veb_known_values():
    params = ideal()
    assert veb(T0, params["veb"]) == pytest.approx(0.69)
    assert veb(-273.15 + 1e-9, params["veb"]) == pytest.approx(1.2, abs=1e-9)
    assert delta_veb(T0, params["delta_veb"]) == pytest.approx(BOLTZMANN_OVER_Q * (T0 + KELVIN) * math.log(8))
    assert delta_veb(T0, params["delta_veb"]) == pytest.approx(0.05378, abs=1e-5)


def test_ladder_direction_and_step():
    rvi = ideal()["rvi"]
    assert converter_resistance(T0, 0, rvi) == pytest.approx(570e3)
    assert converter_resistance(T0, 31, rvi) == pytest.approx(570e3 - 31 * 5e3)
    # a higher code gives less resistance, so more current
    assert converter_resistance(T0, 19, rvi) < converter_resistance(T0, 18, rvi)


def test_resistor_drift():
    rvi = dict(ideal()["rvi"], tc1=-2.47e-3, tc2=2.7e-6)
    assert converter_resistance(85, 18, rvi) / converter_resistance(T0, 18, rvi) == pytest.approx(
        1 - 2.47e-3 * 58 + 2.7e-6 * 58 ** 2)


@pytest.mark.parametrize("path", [("veb", "eta"), ("delta_veb", "ln_ratio"), ("rvi", "step"), ("vos", "v0"),
                                  ("mirror", "snk1")])
def test_missing_parameter_fails(path):
    params = ideal()
    del params[path[0]][path[1]]
    with pytest.raises(ValueError):
        output_current(T0, 18, params, "snk1")


@pytest.mark.parametrize("bad", ["0.69", None, math.nan, math.inf, True, [0.69]])
def test_garbled_parameter_fails(bad):
    params = ideal()
    params["veb"]["at_ref"] = bad
    with pytest.raises(ValueError):
        output_current(T0, 18, params)


@pytest.mark.parametrize("code", [-1, 32, 17.5, "18", None])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        converter_resistance(T0, code, ideal()["rvi"])


def test_trim_code_and_direction():
    params = ideal()
    assert equations.trim_code(params) == 18
    params["veb"]["vg0"] = 1.2 * 1.05
    params["veb"]["at_ref"] = 0.69 * 1.05
    # five percent too much current needs a lower code
    assert equations.trim_code(params) < 18


def test_trimmed_error_worst_in_both_orders():
    params = ideal()
    params["mirror"]["src0"]["e0"] = 0.02
    params["mirror"]["snk1"]["e0"] = -0.03
    assert trimmed_error(params, 18, [T0]) == pytest.approx(3.0, rel=1e-6)
    assert trimmed_error(params, 18, [T0], outputs=("snk1", "src0")) == pytest.approx(3.0, rel=1e-6)
    assert trimmed_error(params, 18, [T0], outputs=("src0",)) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        trimmed_error(params, 18, [])


def test_spread_3sigma():
    assert spread_3sigma({"a": 0.01, "b": 0.02}) == pytest.approx(300 * math.sqrt(5e-4))
    assert spread_3sigma({"a": 0.02}) == pytest.approx(2 * spread_3sigma({"a": 0.01}))
    for bad in ({}, {"a": -0.01}, {"a": math.nan}, {"a": "0.01"}):
        with pytest.raises(ValueError):
            spread_3sigma(bad)


def test_output_sigmas():
    params = ideal()
    params["sigma"] = {"vbg": 1.2e-3, "vos2": 2.4e-3, "rvi": 0.003, "mirror": {n: 0.01 for n in equations.OUTPUTS}}
    sigmas = equations.output_sigmas(params, "src0")
    assert sigmas["vbg"] == pytest.approx(1e-3)
    assert sigmas["ota2"] == pytest.approx(2e-3)
    del params["sigma"]["mirror"]["src0"]
    with pytest.raises(ValueError):
        equations.output_sigmas(params, "src0")


def test_wake_time():
    params = {"delay": 1e-6, "tau": 0.5e-6, "error0": 0.05}
    assert wake_time(params) == pytest.approx(1e-6 + 0.5e-6 * math.log(5))
    assert wake_time(dict(params, tau=1e-6)) - 1e-6 == pytest.approx(2 * (wake_time(params) - 1e-6))
    for bad in (dict(params, tau=0), dict(params, error0=0.005), {"delay": 1e-6, "tau": 0.5e-6}):
        with pytest.raises(ValueError):
            wake_time(bad)


def test_output_wake_time_of_two_parts():
    slow = {"delay": 1e-6, "tau": 0.5e-6, "error0": 0.05}
    quick = {"delay": 0.2e-6, "tau": 0.05e-6, "error0": 0.05}
    # the converter starts at the core's delay, so a quick one adds almost nothing to a slow core,
    # and a slow converter behind a quick core takes its own time after the core's delay
    assert equations.output_wake_time({"core": slow, "converter": quick}) == pytest.approx(wake_time(slow), rel=0.01)
    assert equations.output_wake_time({"core": quick, "converter": slow}) == pytest.approx(0.2e-6 + wake_time(slow), rel=0.01)
    # two equal parts, the second one delay later
    both = equations.output_wake_time({"core": slow, "converter": slow})
    assert both == pytest.approx(1e-6 + 0.5e-6 * math.log(5 * (1 + math.exp(2))), rel=1e-6)


def test_output_wake_time_needs_both_parts():
    slow = {"delay": 1e-6, "tau": 0.5e-6, "error0": 0.05}
    with pytest.raises(KeyError):
        equations.output_wake_time({"core": slow})
    with pytest.raises(ValueError):
        equations.output_wake_time({"core": slow, "converter": dict(slow, tau=-1e-6)})


def test_noise_rms_known_answer():
    freq = np.logspace(0, 5, 101)
    flat = np.full_like(freq, 1e-12)
    assert noise_rms(freq, flat) == pytest.approx(1e-12 * math.sqrt(1e5 - 1), rel=1e-9)
    assert noise_rms(freq, 2 * flat) == pytest.approx(2 * noise_rms(freq, flat))
    # a 1/f density: its power from 1 Hz to 100 kHz is ln(1e5) times its power at 1 Hz, for 1 Hz
    pink = 1e-12 / np.sqrt(freq)
    assert noise_rms(np.logspace(0, 5, 5001), 1e-12 / np.sqrt(np.logspace(0, 5, 5001))) == pytest.approx(
        1e-12 * math.sqrt(math.log(1e5)), rel=1e-3)
    assert noise_rms(freq, pink) < noise_rms(freq, flat)


@pytest.mark.parametrize("case", ["short", "nan", "negative", "falling", "length"])
def test_noise_rms_bad_input_fails(case):
    freq = np.logspace(0, 5, 101)
    density = np.full_like(freq, 1e-12)
    if case == "short":
        freq = np.logspace(1, 5, 101)
    elif case == "nan":
        density[3] = math.nan
    elif case == "negative":
        density[3] = -1e-12
    elif case == "falling":
        freq = freq[::-1]
    elif case == "length":
        density = density[:-1]
    with pytest.raises(ValueError):
        noise_rms(freq, density)


def test_output_noise_density_adds_in_power():
    params = {"noise": {"freq": [1, 10], "vbg": [1e-6, 1e-6], "stage": [3e-12, 3e-12], "gain": 4e-6}}
    _, density = equations.output_noise_density(params)
    assert density == pytest.approx([5e-12, 5e-12])
    params["noise"]["stage"] = [3e-12]
    with pytest.raises(ValueError):
        equations.output_noise_density(params)


# fits

TEMPS = (-20, 0, 27, 45, 65, 85)


def synthetic_runs(params, vos_core=0.4e-3, vos2=-0.3e-3, r1=36.2e3):
    core, stage = [], []
    for temp in TEMPS:
        ea = veb(temp, params["veb"])
        delta = delta_veb(temp, params["delta_veb"])
        eb = ea - delta
        current = delta / r1
        rb = eb + current * r1
        tb = rb + current * r1 * params["r2_r1"]
        vbg = ea + params["r2_r1"] * delta + vos_core
        core.append({"temp": temp, "ea": ea, "eb": eb, "rb": rb, "tb": tb, "vbg": vbg, "nbias": 0.65})
        vr = vbg + vos2
        ipass = vr / converter_resistance(temp, 18, params["rvi"])
        row = {"temp": temp, "code": 18, "vbg": vbg, "vr": vr, "ipass": ipass}
        for name in equations.OUTPUTS:
            row[name] = 4 * ipass * (1 + equations.mirror_error(temp, name, params["mirror"]))
        stage.append(row)
    ref = next(row for row in core if row["temp"] == T0)
    ends = []
    for code in (0, TOP):
        vr = ref["vbg"] + vos2
        ends.append({"temp": T0, "code": code, "vbg": ref["vbg"], "vr": vr,
                     "ipass": vr / converter_resistance(T0, code, params["rvi"])})
    return core, stage, ends


def realistic():
    params = ideal(r2_r1=0.25)
    params["veb"].update(vg0=1.135, eta=2.9)
    params["delta_veb"].update(ln_ratio=2.137, ln_ratio_slope=1e-5)
    params["rvi"].update(r_code0=368.5e3, step=4982.0, tc1=-2.457e-3, tc2=2.62e-6)
    params["mirror"]["snk0"].update(e0=5e-4, slope=2e-6)
    return params


def test_fit_round_trip():
    truth = realistic()
    core, stage, ends = synthetic_runs(truth)
    fitted = fit.parameters(core, stage, ends)
    assert fitted["r2_r1"] == pytest.approx(0.25, rel=1e-9)
    assert fitted["veb"]["eta"] == pytest.approx(2.9, rel=1e-6)
    assert fitted["vos"]["v0"] == pytest.approx(0.1e-3, abs=1e-9)
    assert fitted["rvi"]["step"] == pytest.approx(4982.0, rel=1e-9)
    # the runs carry 0.4 mV of core offset and -0.3 mV of OTA2's
    truth["vos"]["v0"] = 0.1e-3
    for temp in (-20, -7, 33, 85):
        for name in equations.OUTPUTS:
            assert output_current(temp, 17, fitted, name) == pytest.approx(output_current(temp, 17, truth, name), rel=1e-7)


def test_fit_refuses_bad_runs():
    core, stage, ends = synthetic_runs(realistic())
    with pytest.raises(ValueError):
        fit.parameters(core, stage[:-1], ends)
    with pytest.raises(ValueError):
        fit.parameters(core, stage, ends[:1])
    broken = copy.deepcopy(core)
    broken[2]["ea"] = "0.69"
    with pytest.raises(ValueError):
        fit.parameters(broken, stage, ends)
    swapped = [dict(ends[0], code=TOP), dict(ends[1], code=0)]
    with pytest.raises(ValueError):
        fit.parameters(core, stage, swapped)
    with pytest.raises(ValueError):
        fit.parameters(core[:2], stage[:2], ends)


def test_wake_parameters_of_an_exponential():
    start, tau = 2e-6, 0.4e-6
    time = np.linspace(0, 20e-6, 4001)
    value = np.where(time < start, 0.0, 0.7 * (1 - 0.5 * np.exp(-(time - start) / tau)))
    found = fit.wake_parameters(time, value, start)
    assert found["tau"] == pytest.approx(tau, rel=1e-3)
    assert found["delay"] == pytest.approx(tau * math.log(0.5 / 0.05), rel=1e-3)
    # twice the time constant is seen as such
    slow = np.where(time < start, 0.0, 0.7 * (1 - 0.5 * np.exp(-(time - start) / (2 * tau))))
    assert fit.wake_parameters(time, slow, start)["tau"] == pytest.approx(2 * tau, rel=1e-3)
    with pytest.raises(ValueError):
        fit.wake_parameters(time, np.full_like(time, 0.7), start)


# production trim

def ladder(gain):
    return lambda code: 10e-6 * gain / (1.33 - 0.018 * code)


STEP = 0.018 / (1.33 - 0.018 * 18)


@pytest.mark.parametrize("gain", [0.8, 0.9, 0.97, 1.0, 1.04, 1.1, 1.2])
def test_production_lands_within_a_step_of_the_search(gain):
    measure = ladder(gain)
    best, _ = search(measure, 10e-6)
    code, runs = production(measure, STEP, 10e-6)
    assert abs(code - best) <= 1
    assert [c for c, _ in runs] == [18, code]


def test_production_direction_and_step_size():
    assert production(ladder(1.1), STEP, 10e-6)[0] < 18 < production(ladder(0.9), STEP, 10e-6)[0]
    # a step taken twice too large moves the code half as far
    far = production(ladder(1.15), STEP, 10e-6)[0]
    near = production(ladder(1.15), 2 * STEP, 10e-6)[0]
    assert 18 - near == pytest.approx((18 - far) / 2, abs=1)
    assert production(ladder(2.0), STEP, 10e-6)[0] == 0
    assert production(ladder(0.5), STEP, 10e-6)[0] == TOP


@pytest.mark.parametrize("step", [0, -0.018, math.nan, None, "0.018"])
def test_production_bad_step_fails(step):
    with pytest.raises(ValueError):
        production(ladder(1.0), step, 10e-6)


@pytest.mark.parametrize("bad", [math.nan, -1e-6, 0.0, None, "10u"])
def test_production_bad_measurement_fails(bad):
    with pytest.raises(ValueError):
        production(lambda code: bad, STEP, 10e-6)
