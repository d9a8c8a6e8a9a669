import numpy as np
import pytest

from mikab.post import glitch_figures, ready_faults, runs, starts_figures, wake_figures

VDD = 1.8
OUTPUTS = ("src0", "src1", "snk0", "snk1")


def figures(lines):
    return dict(line.split(" = ") for line in lines if not line.startswith("*"))


def test_runs_longer_than_minimum():
    t = np.arange(0, 1000) * 1e-9
    flag = np.zeros(1000, dtype=bool)
    flag[100:130] = True     # 29 ns
    flag[500:600] = True     # 99 ns
    flag[990:] = True        # runs to the end
    assert runs(t, flag, 50e-9) == [(pytest.approx(500e-9), pytest.approx(600e-9))]
    assert len(runs(t, flag, 5e-9)) == 3


def step_record(ready_delay, settle_tau, stop=30e-6, on=5e-6, off=None):
    """One start at `on`: outputs rise with settle_tau, ready rises ready_delay after on."""
    t = np.linspace(0, stop, int(stop / 5e-9) + 1)
    off = stop + 1 if off is None else off
    up = (t >= on) & (t < off)
    out = np.where(up, 10e-6 * (1 - np.exp(-(t - on) / settle_tau)), 0.0)
    data = {"time": t, "en": np.where(up, VDD, 0.0), "vdda": np.full_like(t, VDD),
            "ready": np.where((t >= on + ready_delay) & up, VDD, 0.0), "isupply": 30e-6 * up + 2 * out}
    for name in OUTPUTS:
        data[name] = out.copy()
    return data


def window(data, on=5e-6):
    t = data["time"]
    return [(t[0], on, t[-1], {name: 10e-6 for name in OUTPUTS})]


def count(data, windows=None):
    names = {name: data[name] for name in OUTPUTS}
    return int(figures(ready_faults(data["time"], names, data["ready"], windows or window(data), VDD))["ready_faults"])


def test_honest_ready_after_settling():
    # 1% band reached after tau ln 100 = 2.3 us; ready at 3 us is honest
    assert count(step_record(3e-6, 0.5e-6)) == 0


def test_early_ready_is_a_fault():
    assert count(step_record(1e-6, 0.5e-6)) == 1


def test_late_ready_is_a_fault():
    # ready 6 us after on misses the 5 us bound, though honest
    assert count(step_record(6e-6, 0.5e-6)) == 1


def test_ready_never_up_is_a_fault():
    assert count(step_record(40e-6, 0.5e-6)) == 1


def test_one_disturbed_output_in_either_position():
    for name in ("src0", "snk1"):
        data = step_record(3e-6, 0.5e-6)
        t = data["time"]
        data[name] = data[name] * np.where((t > 10e-6) & (t < 10.2e-6), 0.95, 1.0)
        assert count(data) == 1


def test_short_lag_at_turn_off_is_allowed():
    # outputs drop 20 ns before ready falls, inside the 50 ns allowance; 200 ns is not
    for lag, expected in ((20e-9, 0), (200e-9, 1)):
        first = step_record(3e-6, 0.5e-6, stop=45e-6, off=20e-6)
        second = step_record(3e-6, 0.5e-6, stop=45e-6, on=25e-6)
        t = first["time"]
        data = {name: first[name] + second[name] for name in OUTPUTS}
        ready = np.where(((t >= 8e-6) & (t < 20e-6 + lag)) | (t >= 28e-6), VDD, 0.0)
        settled = {name: 10e-6 for name in OUTPUTS}
        windows = [(t[0], 5e-6, 19.9e-6, settled), (19.9e-6, 25e-6, t[-1], settled)]
        found = ready_faults(t, data, ready, windows, VDD)
        assert found[0] == f"ready_faults = {expected}"


def test_wake_prints_ready_time():
    data = step_record(3e-6, 0.3e-6, stop=45.5e-6, on=20e-6, off=45e-6)
    found = figures(wake_figures(data, VDD))
    assert float(found["t_ready_us"]) == pytest.approx(3.0, abs=0.01)
    assert found["ready_faults"] == "0"


def test_missing_ready_fails():
    data = step_record(3e-6, 0.3e-6, stop=45.5e-6, on=20e-6, off=45e-6)
    del data["ready"]
    with pytest.raises(ValueError):
        wake_figures(data, VDD)
    with pytest.raises(ValueError):
        starts_figures(data, VDD)


def glitch_record(pulses, restart, settle_tau=0.3e-6, spike=1.0):
    """First start at 20 us; low pulses (start, width) in us; restart(width) tells whether one restarts."""
    stop = 20e-6 + 10e-6 + 8e-6 * len(pulses) + 1e-6
    t = np.linspace(0, stop, int(stop / 5e-9) + 1)
    en = np.where(t >= 20e-6, VDD, 0.0)
    out = np.where(t >= 20e-6, 10e-6 * (1 - np.exp(-(t - 20e-6) / settle_tau)), 0.0)
    ready = np.where(t >= 22e-6, VDD, 0.0)
    for start, width in pulses:
        a, b = start * 1e-6, (start + width) * 1e-6
        en[(t >= a) & (t < b)] = 0
        if restart(width):
            since = t >= b + 0.3e-6
            out = np.where((t >= a) & ~since, 0.0, out)
            out = np.where(since, np.minimum(out, spike * 10e-6 * (1 - np.exp(-(t - b - 0.3e-6) / settle_tau))), out)
            if spike > 1:
                bump = since & (t < b + 0.4e-6)
                out[bump] = spike * 10e-6
            ready[(t >= a + 20e-9) & (t < b + 2.5e-6)] = 0
    data = {"time": t, "en": en, "vdda": np.full_like(t, VDD), "ready": ready}
    for name in OUTPUTS:
        data[name] = out.copy()
    return data


PULSES = [(30 + 8 * k, width) for k, width in enumerate((0.010, 0.030, 0.060))]


def test_glitch_counts_restarts_and_segments():
    data = glitch_record(PULSES, lambda width: width > 0.02)
    found = figures(glitch_figures(data, VDD, (3, 0)))
    assert found["restarts"] == "2"
    assert found["failures"] == "0"
    assert found["ready_faults"] == "0"
    assert float(found["peak_pct"]) == pytest.approx(100.0, abs=0.1)


def test_glitch_peak_of_a_spiking_restart():
    data = glitch_record(PULSES, lambda width: width > 0.02, spike=2.0)
    assert float(figures(glitch_figures(data, VDD, (3, 0)))["peak_pct"]) == pytest.approx(200.0, abs=0.5)


def test_glitch_restart_that_stays_off_fails():
    data = glitch_record(PULSES, lambda width: width > 0.02)
    t = data["time"]
    for name in OUTPUTS:
        data[name] = np.where(t > 46e-6, 0.0, data[name])
    found = figures(glitch_figures(data, VDD, (3, 0)))
    assert int(found["failures"]) >= 4


def test_glitch_segments_must_match_the_deck():
    data = glitch_record(PULSES, lambda width: width > 0.02)
    with pytest.raises(ValueError):
        glitch_figures(data, VDD, (4, 0))
