"""Figures of the transient benches, computed from the waveforms a deck writes.

Run after each deck as `python3 -m mikab.post BENCH`; it reads BENCH.dat from
$SIGNOFF_DIR and prints `name = value` lines.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from mikab import temperature
from mikab.deck import inline
from mikab.waveform import crossing, judge_start, read_wrdata, settle_time, window_mean

OUTPUTS = ("src0", "src1", "snk0", "snk1")
TARGET = 10e-6
FAIL_LOW = 7e-6
FAIL_HIGH = 13e-6
BAND = 0.01
DEADLINE = 5e-6
JUDGED = 10e-6
EDGE_SLACK = 0.05e-6
# the outputs may start to fall as soon as en crosses the inverter's threshold,
# so each judged window ends this long before en falls through vdd/2
GUARD = 0.1e-6
# ready may fall this long after the outputs start to move, as its own fall bound allows
READY_LAG = 50e-9
# a glitch bench's segment between en pulses is judged at its end when it is at least this long
SEGMENT = 5.5e-6


def up_intervals(t, enable, supply, vdd):
    """Intervals in which en is above vdd/2 and the supply within 1% of vdd."""
    up = (enable > vdd / 2) & (supply > 0.99 * vdd)
    intervals = []
    start = None
    for i in range(len(t)):
        if up[i] and start is None:
            start = t[i] if i == 0 else _edge(t, i, enable, supply, vdd)
        elif not up[i] and start is not None:
            intervals.append((start, _edge(t, i, enable, supply, vdd)))
            start = None
    if start is not None:
        intervals.append((start, t[-1]))
    return intervals


def _edge(t, i, enable, supply, vdd):
    # interpolate whichever condition changed between samples i-1 and i
    best = t[i]
    for signal, level in ((enable, vdd / 2), (supply, 0.99 * vdd)):
        a, b = signal[i - 1] - level, signal[i] - level
        if (a > 0) != (b > 0) and a != b:
            best = min(best, t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return best


def ready(data):
    if "ready" not in data:
        raise ValueError("waveform lacks ready")
    return data["ready"]


def currents(data):
    missing = [name for name in OUTPUTS if name not in data]
    if missing:
        raise ValueError(f"waveform lacks {', '.join(missing)}")
    return {name: data[name] for name in OUTPUTS}


def peak_pct(t, currents, start, stop, settled):
    """Largest output current from start to stop, as a percentage of that output's settled value."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {start:g} to {stop:g}")
    worst = 0.0
    for name, current in currents.items():
        if settled[name] == 0:
            raise ValueError(f"{name} settles at zero")
        worst = max(worst, float(np.max(np.abs(current[inside]))) / abs(settled[name]))
    return 100 * worst


def runs(t, flag, minimum):
    """(start, stop) of every run of flag that lasts longer than minimum."""
    flag = np.asarray(flag, dtype=bool)
    found = []
    edges = np.flatnonzero(np.diff(flag.astype(int)))
    starts = [0] if flag[0] else []
    starts += [i + 1 for i in edges if flag[i + 1]]
    for first in starts:
        later = np.flatnonzero(~flag[first:])
        last = first + later[0] if len(later) else len(flag) - 1
        if t[last] - t[first] > minimum:
            found.append((float(t[first]), float(t[last])))
    return found


def ready_faults(t, currents, ready, windows, vdd):
    """False highs and missed rises of ready over judged windows (since, on, stop, settled).

    A false high is a run longer than READY_LAG in which ready is above vdd/2 while an output lies
    outside 1% of its settled value, anywhere from since to stop. A window is missed when ready is
    low at its stop, or rose last later than DEADLINE after on.
    """
    high = np.asarray(ready) > vdd / 2
    false_high, missed = [], []
    for since, on, stop, settled in windows:
        inside = (t >= since) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples from {since:g} to {stop:g}")
        outside = np.zeros(len(t), dtype=bool)
        for name, current in currents.items():
            outside |= np.abs(current - settled[name]) > BAND * abs(settled[name])
        false_high += runs(t[inside], (high & outside)[inside], READY_LAG)
        after = (t >= on) & (t <= stop)
        rises = np.flatnonzero(np.diff(high[after].astype(int)) > 0)
        if not high[after][-1] or (len(rises) and t[after][rises[-1] + 1] - on > DEADLINE):
            missed.append(on)
    lines = [f"ready_faults = {len(false_high) + len(missed)}"]
    lines += [f"* ready high from {a * 1e6:.3f} to {b * 1e6:.3f} us with an output outside 1%" for a, b in false_high]
    lines += [f"* ready not up within 5 us of the start at {on * 1e6:.3f} us, or not up at its end" for on in missed]
    return lines


def ready_rise(t, ready, on, vdd):
    """First time after on at which ready rises through vdd/2."""
    return crossing(t, ready, vdd / 2, rising=True, after=on)


def judge_starts(data, vdd):
    """Judged starts: every up interval at least 10 us long, judged on its last 0.5 us."""
    t = data["time"]
    intervals = up_intervals(t, data["en"], data["vdda"], vdd)
    judged = [(on, off) for on, off in intervals if off - on >= JUDGED - EDGE_SLACK]
    if not judged:
        raise ValueError("no start stays up for 10 us")
    results = []
    # each start's peak is taken from the end of the judged start before it, so that it holds
    # the supply ramp or the cut-short pulses that lead up to it
    since = t[0]
    for on, off in judged:
        stop = min(off, t[-1]) if off >= t[-1] else off - GUARD
        ok, settled, time = judge_start(t, currents(data), on, stop, FAIL_LOW, FAIL_HIGH, BAND, DEADLINE)
        results.append((on, ok, settled, time, peak_pct(t, currents(data), since, stop, settled), since, stop))
        since = stop
    return results, len(intervals) - len(judged)


def starts_figures(data, vdd, expected=None):
    """Failure count and settled currents; expected is (judged starts, interruptions) the deck drives."""
    results, interrupted = judge_starts(data, vdd)
    if expected is not None and (len(results), interrupted) != expected:
        raise ValueError(
            f"found {len(results)} judged starts and {interrupted} interruptions, the deck drives {expected[0]} and {expected[1]}"
        )
    # the totals come first: signoff prints a bench's first figures and cuts the rest
    lines = [
        f"failures = {sum(not result[1] for result in results)}",
        f"peak_pct = {max(result[4] for result in results):.2f}",
        f"starts = {len(results)}",
        f"interruptions = {interrupted}",
    ]
    windows = [(since, on, stop, settled) for on, _, settled, _, _, since, stop in results]
    faults = ready_faults(data["time"], currents(data), ready(data), windows, vdd)
    lines.insert(2, faults[0])
    lines += faults[1:]
    for number, (on, ok, settled, time, peak, _, _) in enumerate(results, 1):
        shown = "inf" if math.isinf(time) else f"{time * 1e6:.3f}"
        lines.append(
            f"* start {number} at {on * 1e6:.2f} us: {'ok' if ok else 'FAILED'}, settles in {shown} us, "
            + ", ".join(f"{name} {value * 1e6:.4f} uA" for name, value in settled.items())
        )
        for name, value in settled.items():
            lines.append(f"start{number}_{name}_ua = {value * 1e6:.5f}")
        lines.append(f"start{number}_peak_pct = {peak:.2f}")
    return lines


def wake_figures(data, vdd):
    """Wake-up from the single judged start that follows the long off time."""
    t = data["time"]
    intervals = up_intervals(t, data["en"], data["vdda"], vdd)
    if len(intervals) != 1:
        raise ValueError(f"expected one enable pulse, found {len(intervals)}")
    on, off = intervals[0]
    if off - on < JUDGED:
        raise ValueError("enable pulse shorter than 10 us")
    if off < t[-1]:
        off -= GUARD
    settled = {name: window_mean(t, current, off - 1e-6, off) for name, current in currents(data).items()}
    times = {name: settle_time(t, currents(data)[name], on, off, settled[name], BAND) for name in OUTPUTS}

    lines = []
    for name in OUTPUTS:
        lines.append(f"i_{name}_ua = {settled[name] * 1e6:.5f}")
    deviation = max(abs(value - TARGET) / TARGET for value in settled.values())
    lines.append(f"i_dev_pct = {deviation * 100:.4f}")

    lines.append(f"peak_pct = {peak_pct(t, currents(data), on, off, settled):.2f}")
    worst = max(times.values())
    for name in OUTPUTS:
        shown = "never" if math.isinf(times[name]) else f"{times[name] * 1e6:.4f} us"
        lines.append(f"* {name} within 1% after {shown}")
    if math.isinf(worst):
        lines.append("* no wake-up time: an output is still outside 1% at the end of the record")
    else:
        lines.append(f"t_wake_us = {worst * 1e6:.4f}")

    lines += ready_faults(t, currents(data), ready(data), [(t[0], on, off, settled)], vdd)
    try:
        lines.append(f"t_ready_us = {(ready_rise(t, ready(data), on, vdd) - on) * 1e6:.4f}")
    except ValueError:
        lines.append("* ready never rises")

    supply = data["isupply"]
    on_current = window_mean(t, supply, off - 1e-6, off) - settled["src0"] - settled["src1"]
    lines.append(f"idd_ua = {on_current * 1e6:.4f}")
    off_current = window_mean(t, supply, on - 5e-6, on - 0.5e-6)
    lines.append(f"ioff_na = {off_current * 1e9:.4f}")
    return lines


def glitch_figures(data, vdd, expected):
    """Peak, failed restarts and ready faults over a train of en low pulses.

    The first up interval is a plain start of at least 10 us, whose settled currents are the
    reference. Every later segment between pulses at least SEGMENT long must end within 1% of
    it, and shorter ones (pulses during a start) are covered by the peak alone. expected is
    (judged segments, shorter ones) as the deck drives them.
    """
    t = data["time"]
    outputs = currents(data)
    intervals = up_intervals(t, data["en"], data["vdda"], vdd)
    if not intervals or intervals[0][1] - intervals[0][0] < JUDGED - EDGE_SLACK:
        raise ValueError("the record does not begin with a start of 10 us")
    on, off = intervals[0]
    stop = off - GUARD
    reference = {name: window_mean(t, current, stop - 0.5e-6, stop) for name, current in outputs.items()}
    judged = [(a, b) for a, b in intervals[1:] if b - a >= SEGMENT]
    if (len(judged), len(intervals) - 1 - len(judged)) != expected:
        raise ValueError(
            f"found {len(judged)} judged segments and {len(intervals) - 1 - len(judged)} shorter ones, "
            f"the deck drives {expected[0]} and {expected[1]}"
        )
    windows = [(t[0], on, stop, reference)]
    failed = []
    since = stop
    for a, b in judged:
        stop = min(b - GUARD, t[-1])
        for name, current in outputs.items():
            level = window_mean(t, current, stop - 0.5e-6, stop)
            if abs(level - reference[name]) > BAND * abs(reference[name]):
                failed.append((a, name, level))
        windows.append((since, a, stop, reference))
        since = stop
    high = ready(data) > vdd / 2
    after = t >= on
    restarts = int(np.count_nonzero(np.diff(high[after].astype(int)) < 0))
    faults = ready_faults(t, outputs, ready(data), windows, vdd)
    lines = [
        f"failures = {len(failed)}",
        f"peak_pct = {peak_pct(t, outputs, on, t[-1], reference):.2f}",
        faults[0],
        f"segments = {len(judged)}",
        f"restarts = {restarts}",
    ]
    lines += faults[1:]
    lines += [f"* segment from {a * 1e6:.3f} us ends with {name} at {level * 1e6:.4f} uA" for a, name, level in failed]
    return lines


def plateaus(t, setpoints, minimum):
    """(start, stop) of every stretch at least `minimum` long over which all setpoints are constant."""
    change = np.zeros(len(t), dtype=bool)
    for values in setpoints:
        change[1:] |= np.abs(np.diff(values)) > 1e-9
    edges = [0] + list(np.nonzero(change)[0]) + [len(t) - 1]
    found = []
    for a, b in zip(edges[:-1], edges[1:]):
        start, stop = t[a], t[b - 1] if b - 1 > a else t[b]
        if stop - start >= minimum:
            found.append((start, stop))
    return found


def compliance_figures(data, vdd):
    """Worst relative change of any output over the supply and output-voltage steps."""
    t = data["time"]
    steps = plateaus(t, [data["vset"], data["oset"]], 5e-6)
    if len(steps) < 4:
        raise ValueError(f"only {len(steps)} steps found")
    rows = []
    for start, stop in steps:
        supply = window_mean(t, data["vset"], stop - 1e-6, stop)
        level = window_mean(t, data["oset"], stop - 1e-6, stop)
        values = {name: window_mean(t, current, stop - 1e-6, stop) for name, current in currents(data).items()}
        rows.append((supply, level, values))
    supply, level, base = rows[0]
    if abs(supply - vdd) > 1e-3 or abs(level - vdd / 2) > 1e-3:
        raise ValueError("the first step is not at the corner supply with outputs at mid-rail")
    lines = []
    worst = 0.0
    for supply, level, values in rows:
        change = {name: abs(values[name] - base[name]) / abs(base[name]) for name in OUTPUTS}
        worst = max(worst, *change.values())
        lines.append(
            f"* vdda {supply:.3f} V, outputs {level:.3f} V: "
            + ", ".join(f"{name} {values[name] * 1e6:.4f} uA" for name in OUTPUTS)
        )
    lines.append(f"dev_pct = {worst * 100:.4f}")
    return lines


FIGURES = {
    "wake": wake_figures,
    "ramp_fast": lambda data, vdd: starts_figures(data, vdd, (3, 0)),
    "ramp_slow": lambda data, vdd: starts_figures(data, vdd, (2, 0)),
    "toggle": lambda data, vdd: starts_figures(data, vdd, (10, 6)),
    "glitch": lambda data, vdd: glitch_figures(data, vdd, (12, 2)),
    "glitch_sweep": lambda data, vdd: glitch_figures(data, vdd, (31, 2)),
    "brownout": lambda data, vdd: starts_figures(data, vdd, (7, 0)),
    "brownout_sweep": lambda data, vdd: starts_figures(data, vdd, (14, 0)),
    "compliance": compliance_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        sys.exit(f"usage: python3 -m mikab.post {{{','.join(FIGURES)}}}")
    bench = argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = folder / "cells.spice"
    temperature.check((folder / "run.log").read_text(), inline(cells.read_text(), cells.parent), temperature.corner_temp())
    data = read_wrdata(folder / f"{bench}.dat")
    for line in FIGURES[bench](data, vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
