"""Output noise of the model's blocks: vbg of the reference alone, and isrc0 of the converter and mirror bank."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from mikab import temperature  # noqa: E402
from blocks import code_bits  # noqa: E402
from mikab.deck import body, nodesets, outputs_on, run, set_conditions, split_control  # noqa: E402
from mikab.netlist import add_body_noise  # noqa: E402

CORE_DECK = ROOT / "benches" / "model_core_noise.sp"
STAGE_DECK = ROOT / "benches" / "model_stage_noise.sp"
SPECTRUM = "spectrum.dat"

# the grid of `noise ... dec 20 1 100k` in both decks
LOW = 1.0
HIGH = 100e3
PER_DECADE = 20

# vbg and nbias of a reference that is up; the off state sits near 0 V, a false one far above
ON_LEVELS = (0.4, 1.0)


def frequency_grid():
    count = round(math.log10(HIGH / LOW) * PER_DECADE) + 1
    return np.logspace(math.log10(LOW), math.log10(HIGH), count)


def printed(stdout, name):
    """The one value an ngspice run printed as `name = number`; it must be a finite number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the run printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"{name} printed as {found[0]}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is {value}")
    return value


def read_spectrum(path):
    """(frequencies, density) of an onoise_spectrum that wrdata wrote with wr_vecnames and wr_singlescale.

    Every density must be a positive number and the frequencies must rise.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: not a wrdata file of frequency and onoise_spectrum")
    rows = lines[1:]
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: expected rows of two numbers, found {len(rows)} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: not a number table ({error})") from None
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds nan or inf")
    if np.any(density <= 0):
        raise ValueError(f"{path}: density is zero or negative at {freq[density <= 0][0]:g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return freq, density


def check_grid(freq):
    expected = frequency_grid()
    if len(freq) != len(expected) or not np.allclose(freq, expected, rtol=1e-6):
        raise ValueError(f"spectrum has {len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not {len(expected)} from {LOW:g} to {HIGH:g} Hz")


def check_gain(gain, vbg, current, tolerance=0.2):
    """The transconductance from vbg to isrc0, which must match the settled current over vbg.

    The output is 4 vbg / Rvi to within OTA2's offset, so gain * vbg / current is close to 1;
    a DC sweep that fell onto another state would read far from it.
    """
    if not gain > 0 or not vbg > 0 or not current > 0:
        raise RuntimeError(f"transconductance {gain:g} A/V at vbg {vbg:g} V and {current:g} A")
    ratio = gain * vbg / current
    if abs(ratio - 1) > tolerance:
        raise RuntimeError(f"transconductance {gain:g} A/V is {ratio:.3f} times the settled current over vbg")
    return gain


def density_at(freq, density, at):
    """Density at one frequency inside the grid, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the spectrum")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def assemble(deck, header, cells, params=None):
    """(circuit, control) of a block deck on the supplied cells, with its own title line."""
    title = Path(deck).read_text().splitlines()[0]
    circuit, control = split_control(cells + "\n" + body(deck, ROOT, params, supplied=cells))
    return "\n".join([title, header, circuit]), control


def noise_run(folder, header, cells, temp, sheet, card, deck, params=None):
    """One block's .noise with a twin across every res_xhigh_po body, from its settled state."""
    circuit, control = assemble(deck, header, cells, params)
    seeds = nodesets(circuit, folder / "settle")
    noisy, count = add_body_noise(circuit, temp, sheet, card)
    if count == 0:
        raise RuntimeError("no res_xhigh_po body found for the noise twins")

    # a spectrum left by an earlier run would pass for this one's
    spectrum = folder / "noise" / SPECTRUM
    spectrum.unlink(missing_ok=True)
    stdout = run("\n".join([noisy, *seeds, control, ".end"]), folder / "noise", "noise")

    # another temperature than the corner's is allowed, so corner_temp goes unchecked
    temperature.check(stdout, cells, temp, sweep=True)
    freq, density = read_spectrum(spectrum)
    check_grid(freq)
    return stdout, freq, density, count


def block_noise(folder, header, cells, temp, sheet, card, vbg, nbias, code=18):
    """Noise spectra of the two model blocks at temp, on one grid from 1 Hz to 100 kHz.

    cells must be restored for temp. vbg and nbias are the levels the converter block
    is held at, and gain is its transconductance from vbg to isrc0 at those levels.
    """
    folder = Path(folder)
    header = set_conditions(header, temp=temp)

    # reference alone
    stdout, freq, core, count = noise_run(folder / f"core_noise_t{temp:g}", header, cells, temp, sheet, card, CORE_DECK)
    levels = {name: printed(stdout, f"{name}_level") for name in ("vbg", "nbias")}
    if not all(ON_LEVELS[0] < value < ON_LEVELS[1] for value in levels.values()):
        raise RuntimeError(f"the reference is not on: {levels}")

    # converter and mirror bank
    params = {**code_bits(code), "vbg": vbg, "nbias": nbias}
    stdout, stage_freq, stage, _ = noise_run(folder / f"stage_noise_t{temp:g}_code{code}", header, cells, temp, sheet,
                                             card, STAGE_DECK, params)
    currents = outputs_on(stdout)
    gain = check_gain(printed(stdout, "gain"), vbg, currents["src0"])
    if not np.array_equal(freq, stage_freq):
        raise RuntimeError("the two noise runs gave different frequency grids")

    return {"freq": freq.tolist(), "vbg": core.tolist(), "stage": stage.tolist(), "bodies": count, "gain": gain}

