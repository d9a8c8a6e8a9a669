"""Waveform measurements of the benches: wake-up, start judging and loop gain."""

import math

import numpy as np


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: empty waveform file")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(header)} named columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: not a number table ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing(t, y, level, rising=True, after=0.0):
    """First time after `after` at which y passes level in the given direction."""
    t = np.asarray(t)
    y = np.asarray(y)
    sign = 1.0 if rising else -1.0
    d = sign * (y - level)
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if d[i - 1] < 0 <= d[i]:
            return t[i - 1] + (t[i] - t[i - 1]) * (-d[i - 1]) / (d[i] - d[i - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, which must lie inside the record."""
    t = np.asarray(t)
    y = np.asarray(y)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} is outside the record {t[0]:g} to {t[-1]:g}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def settle_time(t, y, start, stop, settled, band):
    """Time from start until y last enters and then stays within band (relative) of settled.

    Returns math.inf when y is outside the band at stop.
    """
    t = np.asarray(t)
    y = np.asarray(y)
    inside = (t >= start) & (t <= stop)
    times = t[inside]
    values = y[inside]
    if len(times) < 2:
        raise ValueError("settling window holds fewer than two points")
    limit = band * abs(settled)
    error = np.abs(values - settled) - limit
    if error[-1] > 0:
        return math.inf
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    entry = times[i] + (times[i + 1] - times[i]) * error[i] / (error[i] - error[i + 1])
    return float(entry - start)


def judge_start(t, currents, on, stop, low, high, band=0.01, deadline=5e-6, average=0.5e-6):
    """Judge one start: settled currents, their settling time from `on`, pass or fail.

    A start fails when any settled current lies outside low to high, or when any
    output is not within band of its settled value from on + deadline to stop.
    """
    settled = {}
    times = {}
    for name, current in currents.items():
        settled[name] = window_mean(t, current, stop - average, stop)
        times[name] = settle_time(t, current, on, stop, settled[name], band)
    failed = any(not low <= value <= high for value in settled.values())
    failed = failed or max(times.values()) > deadline
    return (not failed), settled, max(times.values())


def middlebrook(tv, ti):
    """Loop gain from the voltage and current return ratios of a double injection."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain that is large at the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz, not above one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 60:
        raise ValueError(f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:g} Hz: positive feedback or wrong sign")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls to one")
    i = below[0]
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    y0, y1 = math.log10(magnitude[i - 1]), math.log10(magnitude[i])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + phase[i - 1] + share * (phase[i] - phase[i - 1])
    return unity, margin


def loop_gain(va, vb, ia, injected=1.0):
    """Loop gain of a break with a series source from a (driver) to b (load) and a shunt current into b.

    va and vb come from the run with the voltage source driven; ia is the current
    from a into the source in the run with the shunt current source driven.
    """
    va = np.asarray(va, dtype=complex)
    vb = np.asarray(vb, dtype=complex)
    ia = np.asarray(ia, dtype=complex)
    return middlebrook(-va / vb, -ia / (ia + injected))


def common_mode_edges(levels, gains, holding, operating, drop_db=3.0):
    """Lower and upper input levels at which the OTA stops working, walking out from `operating`.

    gains is a list of gain curves in dB over levels (for example at 10 Hz and at
    100 kHz); an edge is the first level at which any curve has fallen drop_db below
    its value at the operating level, or at which the OTA no longer holds its output
    (holding false). Levels must rise; the operating level must lie inside them.
    """
    levels = np.asarray(levels, dtype=float)
    holding = np.asarray(holding, dtype=bool)
    curves = [np.asarray(g, dtype=float) for g in gains]
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError("input levels must rise")
    if not levels[0] < operating < levels[-1]:
        raise ValueError(f"operating level {operating:g} V lies outside the sweep")
    references = [float(np.interp(operating, levels, curve)) for curve in curves]
    start = int(np.searchsorted(levels, operating))
    if not (holding[start - 1] and holding[start]):
        raise ValueError(f"the OTA does not hold its output at its operating level {operating:g} V")

    def failing(i):
        return (not holding[i]) or any(curve[i] < ref - drop_db for curve, ref in zip(curves, references))

    def edge(indices):
        previous = None
        for i in indices:
            if failing(i):
                if previous is None:
                    return levels[i]
                if not holding[i]:
                    return levels[previous]
                # interpolate where the worst curve crosses its limit between previous and i
                shares = []
                for curve, ref in zip(curves, references):
                    a, b = curve[previous] - (ref - drop_db), curve[i] - (ref - drop_db)
                    if b < 0 <= a:
                        shares.append(a / (a - b))
                share = min(shares) if shares else 1.0
                return levels[previous] + share * (levels[i] - levels[previous])
            previous = i
        return None

    low = edge(range(start - 1, -1, -1))
    high = edge(range(start, len(levels)))
    if low is None or high is None:
        raise ValueError("the sweep does not reach an edge on both sides")
    return float(low), float(high)
