"""Model parameters fitted to the block runs of one corner."""

import math

import numpy as np

from model.equations import KELVIN, OUTPUTS, TOP, thermal_voltage

T_REF = 27.0


def _column(rows, key):
    values = []
    for row in rows:
        value = row.get(key) if isinstance(row, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"block run {row!r} has no number {key}")
        values.append(float(value))
    return np.array(values)


def _least_squares(columns, values, names):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} points for {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - values)))
    return dict(zip(names, (float(v) for v in solution))), residual


def _temperatures(rows):
    temps = _column(rows, "temp")
    if len(set(temps)) != len(temps) or len(temps) < 3:
        raise ValueError(f"need three or more distinct temperatures, got {list(temps)}")
    return temps


def fit_veb(temps, values):
    """vg0, at_ref and eta of VEB(T); linear in all three."""
    ratio = (np.asarray(temps) + KELVIN) / (T_REF + KELVIN)
    ut = thermal_voltage(np.asarray(temps))
    found, residual = _least_squares([1 - ratio, ratio, -ut * np.log(ratio)], np.asarray(values),
                                     ("vg0", "at_ref", "eta"))
    return {**found, "t_ref": T_REF}, residual


def fit_delta_veb(temps, values):
    """ln(N) at T_REF and its slope: dVEB / Ut, linear in temperature."""
    temps = np.asarray(temps)
    found, residual = _least_squares([np.ones_like(temps), temps - T_REF], np.asarray(values) / thermal_voltage(temps),
                                     ("ln_ratio", "ln_ratio_slope"))
    return {**found, "t_ref": T_REF}, residual * thermal_voltage(T_REF)


def fit_line(temps, values, names=("v0", "slope")):
    temps = np.asarray(temps)
    found, residual = _least_squares([np.ones_like(temps), temps - T_REF], np.asarray(values), names)
    return {**found, "t_ref": T_REF}, residual


def fit_drift(temps, values):
    """tc1 and tc2 of values(T) / values(T_REF)."""
    temps = np.asarray(temps)
    at_ref = [v for t, v in zip(temps, values) if t == T_REF]
    if len(at_ref) != 1:
        raise ValueError(f"no single point at {T_REF} C")
    dt = temps - T_REF
    found, residual = _least_squares([dt, dt * dt], np.asarray(values) / at_ref[0] - 1, ("tc1", "tc2"))
    return found, residual


def core_parameters(core):
    """VEB1, dVEB, R2/R1 and the core's offset from the reference block's runs."""
    temps = _temperatures(core)
    ea, eb, rb, tb, vbg = (_column(core, key) for key in ("ea", "eb", "rb", "tb", "vbg"))
    delta = ea - eb
    # R2b and R1 carry the same current, so their drops give R2/R1
    ratios = (tb - rb) / (rb - eb)
    if np.any(rb - eb <= 0) or np.any(tb - rb <= 0):
        raise ValueError("the core's resistor drops are not positive: the block is not on")
    ratio = float(np.mean(ratios))
    veb_fit, veb_residual = fit_veb(temps, ea)
    delta_fit, delta_residual = fit_delta_veb(temps, delta)
    core_offset = vbg - ea - ratio * delta
    return {"temps": temps, "veb": veb_fit, "delta_veb": delta_fit, "r2_r1": ratio, "core_offset": core_offset,
            "residuals": {"veb": veb_residual, "delta_veb": delta_residual,
                          "r2_r1_spread": float(np.max(ratios) - np.min(ratios))}}


def ladder_parameters(ends):
    """Rvi at code 0 and the ladder's mean step, from converter runs at T_REF at codes 0 and TOP."""
    by_code = {int(row["code"]): row for row in ends}
    if sorted(by_code) != [0, TOP] or any(row["temp"] != T_REF for row in ends):
        raise ValueError(f"need converter runs at codes 0 and {TOP} at {T_REF} C")
    r_end = {code: row["vr"] / row["ipass"] for code, row in by_code.items()}
    if not r_end[0] > r_end[TOP] > 0:
        raise ValueError(f"converter resistance does not fall with the code: {r_end}")
    return {"r_code0": r_end[0], "step": (r_end[0] - r_end[TOP]) / TOP, "t_ref": T_REF, "tc1": 0.0, "tc2": 0.0}


def parameters(core, stage, ends, wake=None, noise=None, sigma=None, corner="tt"):
    """The model's parameter set from the block runs.

    core: reference runs over temperature; stage: converter runs at the nominal code over the
    same temperatures, each on its own temperature's vbg and nbias; ends: converter runs at
    T_REF at codes 0 and TOP.
    """
    fitted = core_parameters(core)
    temps = fitted["temps"]
    stage = sorted(stage, key=lambda row: row["temp"])
    if list(_column(stage, "temp")) != sorted(temps):
        raise ValueError("the converter runs are not at the reference runs' temperatures")
    order = np.argsort(temps)
    codes = {int(row["code"]) for row in stage}
    if len(codes) != 1:
        raise ValueError(f"converter runs at several codes {sorted(codes)}")

    # offsets, referred to vr
    ota2 = _column(stage, "vr") - _column(stage, "vbg")
    vos, vos_residual = fit_line(temps[order], fitted["core_offset"][order] + ota2)

    # converter resistance
    rvi = _column(stage, "vr") / _column(stage, "ipass")
    drift, drift_residual = fit_drift(temps[order], rvi)
    ladder = ladder_parameters(ends)

    # mirror errors
    mirror, mirror_residual = {}, 0.0
    for name in OUTPUTS:
        error = _column(stage, name) / (4 * _column(stage, "ipass")) - 1
        mirror[name], residual = fit_line(temps[order], error, ("e0", "slope"))
        mirror_residual = max(mirror_residual, residual)

    result = {
        "corner": corner,
        "veb": fitted["veb"],
        "delta_veb": fitted["delta_veb"],
        "r2_r1": fitted["r2_r1"],
        "vos": vos,
        "rvi": {**ladder, **drift},
        "mirror": mirror,
        "residuals": {**fitted["residuals"], "vos": vos_residual, "rvi_drift": drift_residual,
                      "mirror": mirror_residual},
    }
    if wake is not None:
        result["wake"] = wake
    if noise is not None:
        result["noise"] = noise
    if sigma is not None:
        result["sigma"] = sigma
    return result


def wake_parameters(time, value, start, error0=0.05, floor=0.002):
    """Delay to the error error0 and the time constant of the settling below it.

    time and value are a transient after en rises at start; the error is taken against
    the last value. The time constant is fitted to ln(error) between error0 and floor.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 10 or not 0 < floor < error0:
        raise ValueError("wake transient is too short or the bands are wrong")
    final = value[-1]
    if final == 0:
        raise ValueError("wake transient ends at zero")
    error = np.abs(value / final - 1)
    after = time > start
    above = np.nonzero(after & (error >= error0))[0]
    if len(above) == 0:
        raise ValueError(f"the error never reaches {error0:g} after {start:g} s")
    last = above[-1]
    if last + 1 >= len(time):
        raise ValueError(f"the error is still {error0:g} at the end")
    # the band crossing, interpolated in ln(error)
    e_a, e_b = error[last], error[last + 1]
    t_a, t_b = time[last], time[last + 1]
    cross = t_a + (t_b - t_a) * (math.log(e_a) - math.log(error0)) / (math.log(e_a) - math.log(max(e_b, 1e-12)))
    tail = np.nonzero((time > time[last]) & (error < error0) & (error > floor))[0]
    if len(tail) < 3:
        raise ValueError("too few points between the error bands for a time constant")
    slope, _ = np.polyfit(time[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise ValueError("the error does not fall after the start")
    return {"delay": float(cross - start), "tau": float(-1 / slope), "error0": error0}
