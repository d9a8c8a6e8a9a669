import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mikab.waveform import (
    crossing,
    judge_start,
    loop_gain,
    phase_margin,
    read_wrdata,
    settle_time,
    window_mean,
)

CASES = Path(__file__).parent / "cases"


def exponential(tau, final=10e-6, on=1e-6, stop=20e-6, points=4001):
    t = np.linspace(0, stop, points)
    y = np.where(t < on, 0.0, final * (1 - np.exp(-(t - on) / tau)))
    return t, y


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time a b\n 0 1 2\n 1e-6 3 4\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "a", "b"]
    assert data["b"][1] == 4


@pytest.mark.parametrize("text", ["", " time a\n", " time a\n 0 1 2\n", " time a\n 0 x\n", " time a\n 0 nan\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.dat")


def test_crossing_edges():
    t = np.linspace(0, 4, 401)
    y = np.where((t > 1) & (t < 3), 1.0, 0.0)
    assert crossing(t, y, 0.5) == pytest.approx(1.005, abs=0.006)
    assert crossing(t, y, 0.5, rising=False) == pytest.approx(3.0, abs=0.006)
    with pytest.raises(ValueError):
        crossing(t, y, 0.5, after=3.5)


def test_window_mean():
    t = np.linspace(0, 2, 201)
    assert window_mean(t, 3 * t, 0.5, 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        window_mean(t, t, 1.5, 2.5)


def test_settle_time_known_exponential():
    # 1% of an exponential is reached after ln(100) time constants
    tau = 0.5e-6
    t, y = exponential(tau)
    assert settle_time(t, y, 1e-6, 20e-6, 10e-6, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_never():
    t = np.linspace(0, 1, 101)
    assert settle_time(t, t, 0, 1, 0.5, 0.01) == math.inf


def test_settle_time_from_above():
    # overshoot: settling measured from the last exit of the band
    t = np.linspace(0, 10, 10001)
    y = 1 + 0.5 * np.exp(-t)
    assert settle_time(t, y, 0, 10, 1.0, 0.01) == pytest.approx(math.log(50), rel=0.01)


def test_judge_start_pass_and_band():
    t, y = exponential(0.5e-6)
    ok, settled, time = judge_start(t, {"a": y}, 1e-6, 20e-6, 7e-6, 13e-6)
    assert ok and settled["a"] == pytest.approx(10e-6, rel=1e-4)
    assert time == pytest.approx(0.5e-6 * math.log(100), rel=0.02)
    ok, _, _ = judge_start(t, {"a": y * 1.4}, 1e-6, 20e-6, 7e-6, 13e-6)
    assert not ok
    ok, _, _ = judge_start(t, {"a": y * 0.6}, 1e-6, 20e-6, 7e-6, 13e-6)
    assert not ok


@pytest.mark.parametrize("order", [0, 1])
def test_judge_start_worst_output_either_order(order):
    # the slow output decides, whichever position it has
    t, fast = exponential(0.3e-6)
    _, slow = exponential(1.5e-6)
    pair = [("fast", fast), ("slow", slow)]
    currents = dict(pair if order == 0 else pair[::-1])
    ok, _, time = judge_start(t, currents, 1e-6, 20e-6, 7e-6, 13e-6)
    assert not ok
    assert time == pytest.approx(1.5e-6 * math.log(100), rel=0.02)


def test_phase_margin_two_poles():
    f = np.logspace(0, 9, 2000)
    s = 2j * np.pi * f
    gain = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    unity, margin = phase_margin(f, gain)
    assert unity == pytest.approx(786e3, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(0.786)), abs=0.5)


def test_phase_margin_wrong_sign_fails():
    f = np.logspace(0, 9, 500)
    gain = -1e3 / (1 + 2j * np.pi * f / 1e3)
    with pytest.raises(ValueError):
        phase_margin(f, gain)


def test_phase_margin_no_crossing_fails():
    f = np.logspace(0, 3, 50)
    with pytest.raises(ValueError):
        phase_margin(f, 100 * np.ones(50))


def test_loop_gain_known_circuit(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "loop_known.sp")], cwd=tmp_path, check=True, capture_output=True)
    v = read_wrdata(tmp_path / "voltage.dat")
    c = read_wrdata(tmp_path / "current.dat")
    f = v["frequency"]
    gain = loop_gain(v["vr"] + 1j * v["vi"], v["br"] + 1j * v["bi"], c["ir"] + 1j * c["ii"])
    s = 2j * np.pi * f
    load = 1 / (1 / 100e3 + s * 10e-12 + 1 / (1e6 + 1 / (s * 1e-12)))
    expected = 1000 * load / (load + 10e3) / (1 + s * 1e-6)
    assert np.max(np.abs(gain / expected - 1)) < 1e-4
    unity, margin = phase_margin(f, gain)
    assert unity == pytest.approx(15.87e6, rel=0.01)
    assert margin == pytest.approx(6.93, abs=0.2)
