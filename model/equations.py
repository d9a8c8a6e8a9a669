"""Mikab's output current, error, spread, wake-up and noise as functions of the block parameters.

Each output is four times the converter current, and that is the core's output over Rvi:

    I(T, code) = 4 * (VEB1(T) + (R2/R1) * dVEB(T) + Vos(T)) / Rvi(T, code) * (1 + e_mirror(T))

The parameters are a nested dict that model.fit builds from block simulations at one corner.
"""

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
BITS = 5
TOP = (1 << BITS) - 1
OUTPUTS = ("src0", "src1", "snk0", "snk1")
MIRROR_GAIN = 4
TARGET = 10e-6


def number(parameters, *keys):
    """parameters[k0][k1]..., which must be there and be a finite number."""
    value = parameters
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"parameter {'.'.join(keys)} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {'.'.join(keys)} is {value!r}, not a finite number")
    return float(value)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + KELVIN)


def veb(temp, parameters):
    """VEB1 of the core's Q1 at its own current (V).

    VEB = VG0 - (VG0 - VEB(T0)) T/T0 - eta Ut ln(T/T0); eta takes in both the saturation
    current's curvature and the core current's own drift with temperature.
    """
    vg0 = number(parameters, "vg0")
    at_ref = number(parameters, "at_ref")
    eta = number(parameters, "eta")
    ratio = (temp + KELVIN) / (number(parameters, "t_ref") + KELVIN)
    return vg0 - (vg0 - at_ref) * ratio - eta * thermal_voltage(temp) * math.log(ratio)


def delta_veb(temp, parameters):
    """VEB1 - VEB2 (V): Ut ln(N), with ln(N) allowed a linear drift for the base currents and series resistance."""
    ln_ratio = number(parameters, "ln_ratio") + number(parameters, "ln_ratio_slope") * (temp - number(parameters, "t_ref"))
    return thermal_voltage(temp) * ln_ratio


def offset(temp, parameters):
    """Vos (V): the core's and OTA2's systematic offset, referred to vr."""
    return number(parameters, "v0") + number(parameters, "slope") * (temp - number(parameters, "t_ref"))


def reference_voltage(temp, parameters):
    """vr = VEB1 + (R2/R1) dVEB + Vos (V)."""
    return (veb(temp, parameters["veb"]) + number(parameters, "r2_r1") * delta_veb(temp, parameters["delta_veb"])
            + offset(temp, parameters["vos"]))


def converter_resistance(temp, code, parameters):
    """Rvi (ohm) at a trim code: the ladder's mean step below code 0, times the res_xhigh_po drift."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {TOP}")
    dt = temp - number(parameters, "t_ref")
    at_ref = number(parameters, "r_code0") - code * number(parameters, "step")
    if at_ref <= 0:
        raise ValueError(f"converter resistance {at_ref:g} ohm at code {code}")
    return at_ref * (1 + number(parameters, "tc1") * dt + number(parameters, "tc2") * dt * dt)


def mirror_error(temp, output, parameters):
    """e_mirror of one output: its current over four times the converter's, less one."""
    if output not in OUTPUTS:
        raise ValueError(f"no output {output!r}")
    entry = parameters.get(output) if isinstance(parameters, dict) else None
    if entry is None:
        raise ValueError(f"parameter mirror.{output} is missing")
    return number(entry, "e0") + number(entry, "slope") * (temp - number(entry, "t_ref"))


def output_current(temp, code, parameters, output="src0"):
    """One output's current (A) at a temperature and trim code, at 1.8 V."""
    vr = reference_voltage(temp, parameters)
    rvi = converter_resistance(temp, code, parameters["rvi"])
    return MIRROR_GAIN * vr / rvi * (1 + mirror_error(temp, output, parameters["mirror"]))


def mean_current(temp, code, parameters):
    return sum(output_current(temp, code, parameters, name) for name in OUTPUTS) / len(OUTPUTS)


def trim_code(parameters, target=TARGET, temp=27.0):
    """The code whose mean output at the trim temperature is nearest the target."""
    return min(range(TOP + 1), key=lambda code: abs(mean_current(temp, code, parameters) - target))


def trim_step(parameters, code, temp=27.0):
    """The ladder's step as a fraction of Rvi at a code: the current's gain per code near it."""
    rvi = parameters["rvi"]
    return number(rvi, "step") / converter_resistance(temp, code, rvi)


def trimmed_error(parameters, code, temps, target=TARGET, outputs=OUTPUTS):
    """Largest |I - target| / target over the temperatures and outputs, in percent."""
    temps = list(temps)
    if not temps:
        raise ValueError("no temperatures")
    return 100 * max(abs(output_current(t, code, parameters, name) - target) / target
                     for t in temps for name in outputs)


def spread_3sigma(sigmas):
    """Three sigma of an output, in percent, from the relative sigmas of its independent causes."""
    if not sigmas:
        raise ValueError("no sigmas")
    total = 0.0
    for name, value in sigmas.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"sigma {name} is {value!r}")
        total += value * value
    return 300 * math.sqrt(total)


def output_sigmas(parameters, output, temp=27.0, code=18):
    """Relative sigmas of one output's causes, from the block mismatch runs."""
    sigma = parameters["sigma"]
    vr = reference_voltage(temp, parameters)
    return {
        "vbg": number(sigma, "vbg") / vr,
        "ota2": number(sigma, "vos2") / vr,
        "rvi": number(sigma, "rvi"),
        "mirror": number(sigma, "mirror", output),
    }


def wake_time(parameters, band=0.01):
    """Time from en to the last error band (s): a delay to the error e0, then one time constant."""
    delay = number(parameters, "delay")
    tau = number(parameters, "tau")
    error0 = number(parameters, "error0")
    if tau <= 0 or not 0 < band < error0:
        raise ValueError(f"wake-up with tau {tau:g} and error {error0:g} against the band {band:g}")
    return delay + tau * math.log(error0 / band)


def settling_error(parameters, time):
    """Relative error of one settling process at a time after en: error0 until its delay, then falling with tau."""
    delay = number(parameters, "delay")
    tau = number(parameters, "tau")
    return number(parameters, "error0") * math.exp(-max(time - delay, 0.0) / tau)


def output_wake_time(wake, band=0.01):
    """Time from en until the outputs stay within band: the core's error on vbg, which the
    converter passes on one to one, plus the converter loop's own. The converter's run had vbg
    and nbias at once, so in the whole circuit its settling starts when the core comes within
    its error0, at the core's delay."""
    core, converter = wake["core"], wake["converter"]
    for part in (core, converter):
        if number(part, "tau") <= 0 or not 0 < band < number(part, "error0"):
            raise ValueError(f"wake-up part {part} against the band {band:g}")

    start = number(core, "delay")

    def error(time):
        return settling_error(core, time) + settling_error(converter, time - start)

    # the summed error only falls, so the band is crossed once; bisect on it
    low, high = 0.0, wake_time(core, band) + wake_time(converter, band)
    while error(high) > band:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > band else (low, middle)
    return high


def output_noise_density(parameters):
    """(frequencies, isrc0's current density in A/rtHz) at 27 C and code 18, where the blocks'
    .noise runs are: the core's vbg noise through the converter's gain, and the converter and
    mirror's own noise, added in power."""
    noise = parameters["noise"]
    freq = np.asarray(noise["freq"], dtype=float)
    vbg = np.asarray(noise["vbg"], dtype=float)
    stage = np.asarray(noise["stage"], dtype=float)
    gain = number(noise, "gain")
    if not (len(freq) == len(vbg) == len(stage)) or len(freq) < 2:
        raise ValueError("noise spectra do not share one frequency grid")
    return freq, np.sqrt((gain * vbg) ** 2 + stage ** 2)


def noise_rms(freq, density, low=1.0, high=100e3):
    """rms of a density (unit/rtHz) from low to high.

    The power density is taken as a power law between grid points, as ngspice integrates
    onoise_total, so that a 1/f spectrum on a coarse grid comes out exact.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("frequency and density must be two lists of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density <= 0) or np.any(freq <= 0):
        raise ValueError("frequency or density holds nan, inf, zero or a negative value")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise ValueError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    keep = (freq >= low * 0.9999) & (freq <= high * 1.0001)
    freq, power = freq[keep], density[keep] ** 2
    ratio = freq[1:] / freq[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flicker = np.abs(exponent) < 1e-9
    safe = np.where(flicker, 1.0, exponent)
    pieces = power[:-1] * freq[:-1] * np.where(flicker, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(math.sqrt(np.sum(pieces)))
