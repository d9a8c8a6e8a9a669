import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from model_noise import check_gain, check_grid, density_at, frequency_grid, printed, read_spectrum  # noqa: E402
from model.equations import noise_rms as band_rms, output_noise_density  # noqa: E402

from mikab.deck import outputs_on  # noqa: E402

FLAT = 1e-12


def flat(value=FLAT):
    freq = frequency_grid()
    return freq, np.full_like(freq, value)



def combine(vbg, stage, gain):
    """Output density of the model from the two block spectra on the common grid."""
    noise = {"freq": frequency_grid().tolist(), "vbg": list(vbg), "stage": list(stage), "gain": gain}
    return output_noise_density({"noise": noise})[1]


# known answers

def test_flat_density_over_the_band():
    freq, density = flat()
    assert band_rms(freq, density) == pytest.approx(FLAT * math.sqrt(100e3 - 1), rel=1e-9)
    assert band_rms(freq, density) == pytest.approx(316.2e-12, rel=1e-4)


def test_flicker_density_is_integrated_exactly():
    # 1/f power over five decades gives K ln(1e5), which trapezoids would miss by 0.2%
    freq = frequency_grid()
    density = FLAT / np.sqrt(freq)
    assert band_rms(freq, density) == pytest.approx(FLAT * math.sqrt(math.log(1e5)), rel=1e-9)


def test_ngspice_divider_matches_its_own_total():
    # two 1k resistors in series, v(out) at their middle; ngspice printed onoise_total = 9.103818e-07
    freq, density = read_spectrum(CASES / "model_noise_spectrum.dat")
    check_grid(freq)
    assert density[0] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 500), rel=1e-4)
    assert band_rms(freq, density) == pytest.approx(9.103818e-07, rel=1e-5)


def test_density_between_points():
    freq = frequency_grid()
    density = FLAT / np.sqrt(freq)
    assert density_at(freq, density, 10.0) == pytest.approx(FLAT / math.sqrt(10), rel=1e-9)
    assert density_at(freq, density, 1500.0) == pytest.approx(FLAT / math.sqrt(1500), rel=1e-9)
    with pytest.raises(ValueError):
        density_at(freq, density, 200e3)


# factors of two

def test_shares_add_in_power():
    freq, density = flat()
    total = combine(density / 1e-5, density, 1e-5)
    assert band_rms(freq, total) == pytest.approx(math.sqrt(2) * 316.2e-12, rel=1e-4)


def test_gain_scales_the_amplitude_once():
    freq, vbg = flat(1e-7)
    quiet = np.full_like(freq, 1e-30)
    one = band_rms(freq, combine(vbg, quiet, 1e-5))
    two = band_rms(freq, combine(vbg, quiet, 2e-5))
    assert one == pytest.approx(316.2e-12, rel=1e-4)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_density_is_not_a_power():
    freq, density = flat()
    assert band_rms(freq, 2 * density) == pytest.approx(2 * band_rms(freq, density), rel=1e-9)


# ngspice output of a stage run

def test_stage_log_values():
    stdout = (CASES / "model_noise_stage.log").read_text()
    assert printed(stdout, "gain") == pytest.approx(1.4348402883e-05)
    assert outputs_on(stdout)["src0"] == pytest.approx(1.0115842463e-05)


def test_missing_value_fails():
    stdout = (CASES / "model_noise_stage.log").read_text()
    without = "\n".join(line for line in stdout.splitlines() if not line.startswith("gain"))
    with pytest.raises(RuntimeError):
        printed(without, "gain")


def test_repeated_value_fails():
    stdout = (CASES / "model_noise_stage.log").read_text()
    with pytest.raises(RuntimeError):
        printed(stdout + "\ngain = 1e-05\n", "gain")


@pytest.mark.parametrize("text", ["gain = nan", "gain = 1.43e-O5", "gain = inf"])
def test_bad_value_fails(text):
    with pytest.raises(RuntimeError):
        printed(text + "\n", "gain")


# missing or garbled spectra

@pytest.mark.parametrize("case", ["garbled", "nan", "zero", "columns", "short_row"])
def test_bad_spectrum_fails(case):
    with pytest.raises(ValueError):
        read_spectrum(CASES / f"model_noise_{case}.dat")


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("")
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "spectrum.dat")


def test_falling_frequencies_fail(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(" frequency onoise_spectrum\n 2.0 1e-9\n 1.0 1e-9\n")
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_other_grid_fails():
    freq = np.logspace(0, 5, 51)
    with pytest.raises(ValueError):
        check_grid(freq)
    with pytest.raises(ValueError):
        check_grid(frequency_grid()[:-1])


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan])
def test_rms_refuses_a_bad_density(bad):
    freq, density = flat()
    density[50] = bad
    with pytest.raises(ValueError):
        band_rms(freq, density)


def test_spectra_of_different_lengths_fail():
    with pytest.raises(ValueError):
        combine(np.ones(101), np.ones(100), 1e-5)


def test_gain_against_the_settled_current():
    # the stage run at tt: 14.35 uS at vbg 0.70555 V and 10.116 uA
    assert check_gain(14.35e-6, 0.70555, 10.116e-6) == 14.35e-6
    for gain in (2 * 14.35e-6, 14.35e-6 / 2, -14.35e-6, 0.0):
        with pytest.raises(RuntimeError):
            check_gain(gain, 0.70555, 10.116e-6)
