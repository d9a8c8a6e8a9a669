import math

import numpy as np
import pytest

from mikab.post import compliance_figures, judge_starts, starts_figures, up_intervals, wake_figures

VDD = 1.8


def record(pulses, responses, stop, supply=VDD, points_per_us=200):
    """en pulses [(on, off)] in us; response per pulse (final uA, tau us) for all four outputs."""
    t = np.linspace(0, stop * 1e-6, int(stop * points_per_us) + 1)
    en = np.zeros_like(t)
    out = np.zeros_like(t)
    ready = np.zeros_like(t)
    for (on, off), (final, tau) in zip(pulses, responses):
        on, off = on * 1e-6, off * 1e-6
        en[(t >= on) & (t < off)] = VDD
        # ready once the outputs are well inside 1%, down with en
        ready[(t >= on + 6 * tau * 1e-6) & (t < off)] = VDD
        # outputs follow en down a little later, as a real block does
        inside = (t >= on) & (t < off + 0.1e-6)
        out[inside] = final * 1e-6 * (1 - np.exp(-(t[inside] - on) / (tau * 1e-6)))
    data = {"time": t, "en": en, "vdda": np.full_like(t, supply), "ready": ready,
            "isupply": 25e-6 * (en > 0) + 2 * out + 40e-9}
    for name in ("src0", "src1", "snk0", "snk1"):
        data[name] = out.copy()
    return data


def test_up_intervals_known_pulses():
    data = record([(5, 6), (10, 20.5)], [(10, 0.2), (10, 0.2)], 25)
    found = up_intervals(data["time"], data["en"], data["vdda"], VDD)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(5e-6, abs=0.01e-6)
    assert found[1][1] - found[1][0] == pytest.approx(10.5e-6, abs=0.02e-6)


def test_supply_below_one_percent_is_not_up():
    data = record([(5, 20)], [(10, 0.2)], 25, supply=0.98 * VDD)
    assert up_intervals(data["time"], data["en"], data["vdda"], VDD) == []


def test_starts_count_failures():
    # judged starts: good, too slow (1 us tau takes 4.6 us... 2 us tau takes 9.2 us), wrong level
    pulses = [(2, 3), (3.2, 13.2), (15, 25), (30, 40), (45, 55)]
    responses = [(10, 0.3), (10, 0.3), (10, 2.0), (14, 0.3), (10, 0.5)]
    data = record(pulses, responses, 60)
    results, interrupted = judge_starts(data, VDD)
    assert interrupted == 1
    assert [result[1] for result in results] == [True, False, False, True]
    lines = starts_figures(data, VDD)
    assert "failures = 2" in lines
    assert "starts = 4" in lines
    assert any(line.startswith("start3_src0_ua = 14.000") for line in lines)


@pytest.mark.parametrize("slow", ["src0", "snk1"])
def test_slow_output_fails_in_any_position(slow):
    data = record([(5, 20)], [(10, 0.3)], 25)
    t = data["time"]
    on = t >= 5e-6
    data[slow] = np.where(on & (t < 20e-6), 10e-6 * (1 - np.exp(-(t - 5e-6) / 1.5e-6)), 0)
    results, _ = judge_starts(data, VDD)
    assert not results[0][1]


def test_starts_need_a_judged_start():
    data = record([(5, 10)], [(10, 0.3)], 25)
    with pytest.raises(ValueError):
        judge_starts(data, VDD)


def test_wake_known_exponential():
    tau = 0.4
    data = record([(20, 45)], [(10.2, tau)], 45.5)
    lines = wake_figures(data, VDD)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("*"))
    assert float(figures["t_wake_us"]) == pytest.approx(tau * math.log(100), rel=0.02)
    assert float(figures["i_dev_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["i_src1_ua"]) == pytest.approx(10.2, rel=1e-4)
    assert float(figures["idd_ua"]) == pytest.approx(25.04, rel=1e-4)
    assert float(figures["ioff_na"]) == pytest.approx(40.0, rel=1e-3)


def test_wake_never_settles_gives_no_time():
    data = record([(20, 45)], [(10, 30)], 45.5)
    lines = wake_figures(data, VDD)
    assert not any(line.startswith("t_wake_us") for line in lines)


def test_wake_missing_output_fails():
    data = record([(20, 45)], [(10, 0.3)], 45.5)
    del data["snk0"]
    with pytest.raises(ValueError):
        wake_figures(data, VDD)


def compliance_record(shift):
    # steps: (supply, output level, current) each 10 us
    steps = [(1.8, 0.9, 10.0), (1.8, 0.45, 10.0 * (1 - shift)), (1.8, 1.35, 10.0), (1.62, 0.81, 10.0), (1.98, 0.99, 10.0 * (1 + shift / 2))]
    t = np.linspace(0, 50e-6, 5001)
    index = np.minimum((t // 10e-6).astype(int), 4)
    data = {"time": t}
    data["vset"] = np.array([steps[i][0] for i in index])
    data["oset"] = np.array([steps[i][1] for i in index])
    for name in ("src0", "src1", "snk0", "snk1"):
        data[name] = np.array([steps[i][2] * 1e-6 for i in index])
    return data


@pytest.mark.parametrize("shift", [0.004, 0.02])
def test_compliance_worst_change(shift):
    lines = compliance_figures(compliance_record(shift), 1.8)
    assert f"dev_pct = {shift * 100:.4f}" in lines


def test_compliance_needs_reference_step():
    data = compliance_record(0.01)
    with pytest.raises(ValueError):
        compliance_figures(data, 1.7)


def test_starts_must_match_the_deck():
    # a start missed by the edge finder is an error, not one failure fewer
    pulses = [(2, 3), (3.2, 13.2), (15, 25)]
    data = record(pulses, [(10, 0.3)] * 3, 30)
    assert "failures = 0" in starts_figures(data, VDD, (2, 1))
    with pytest.raises(ValueError):
        starts_figures(data, VDD, (3, 1))
    with pytest.raises(ValueError):
        starts_figures(data, VDD, (2, 0))


def test_peak_of_each_start_known_spike():
    # a 25 uA spike 1 us before the second judged start belongs to that start, and only to it
    data = record([(5, 15), (20, 30)], [(10, 0.3), (10, 0.3)], 35)
    t = data["time"]
    data["snk1"] = np.where((t > 18.5e-6) & (t < 18.7e-6), 25e-6, data["snk1"])
    lines = starts_figures(data, VDD)
    assert "start1_peak_pct = 100.00" in lines
    assert "start2_peak_pct = 250.00" in lines
    assert "peak_pct = 250.00" in lines


@pytest.mark.parametrize("first", [True, False])
def test_peak_worst_in_either_order(first):
    data = record([(5, 15), (20, 30)], [(10, 0.3), (10, 0.3)], 35)
    t = data["time"]
    spike = (t > 6e-6) & (t < 6.2e-6) if first else (t > 21e-6) & (t < 21.2e-6)
    data["src0"] = np.where(spike, 13e-6, data["src0"])
    assert "peak_pct = 130.00" in starts_figures(data, VDD)


def test_wake_overshoot_is_peak():
    data = record([(20, 45)], [(10, 0.4)], 45.5)
    t = data["time"]
    data["src1"] = np.where((t > 21e-6) & (t < 21.5e-6), 11.1e-6, data["src1"])
    figures = dict(line.split(" = ") for line in wake_figures(data, VDD) if not line.startswith("*"))
    assert float(figures["peak_pct"]) == pytest.approx(111.0, abs=0.01)
