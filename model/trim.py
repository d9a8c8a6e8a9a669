"""Trim procedure at 27 C and 1.8 V: successive approximation, one bit a run.

A higher code gives more current. After the five bit decisions the code and the
next one up are compared, and the one nearer the target is kept, so the residual
is at most half a step.
"""

import math

BITS = 5
TOP = (1 << BITS) - 1


def recorder(measure, runs):
    """measure, checked for a finite positive current and logged in runs as (code, current)."""
    def run(code):
        current = measure(code)
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
            raise ValueError(f"code {code}: measured current {current!r} is not a positive number")
        runs.append((code, current))
        return current
    return run


def search(measure, target):
    """Trim code nearest the target, and the (code, current) of every run made.

    measure(code) returns the current at that code; it must be a finite positive number.
    """
    runs = []
    run = recorder(measure, runs)

    code = 0
    below = None
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        current = run(trial)
        if current <= target:
            code = trial
            below = current

    if below is None:
        below = run(code)
    if code < TOP:
        above = run(code + 1)
        if abs(above - target) < abs(below - target):
            code += 1
    return code, runs


def range_margin(low, high, target):
    """How far the currents at codes 0 and 31 reach beyond the target, in percent (smaller side)."""
    if not 0 < low < high:
        raise ValueError(f"trim range {low!r} to {high!r} is not increasing")
    return min(100 * (target - low) / target, 100 * (high - target) / target)


def production(measure, step, target, nominal=18):
    """Production trim: measure at the nominal code, set the code the model's step gives, measure again.

    step is the model's relative change of Rvi per code at the nominal code. Because the
    current goes as 1/Rvi and Rvi falls linearly with the code, the code that meets the target
    is nominal + (1 - I(nominal) / target) / step. Returns (code, runs).
    """
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step <= 0:
        raise ValueError(f"trim step {step!r} is not a positive number")
    if not 0 <= nominal <= TOP:
        raise ValueError(f"nominal code {nominal} out of range")
    runs = []
    run = recorder(measure, runs)

    first = run(nominal)
    code = min(TOP, max(0, nominal + round((1 - first / target) / step)))
    run(code)
    return code, runs
