"""Trim bench: code search at 27 C and 1.8 V, the production trim beside it, then the trimmed
outputs over temperature and supply.

Every run uses the cell netlist with the res_xhigh_po coefficient restored at its own temperature.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from model import equations, fit  # noqa: E402
from model.trim import production, range_margin, search  # noqa: E402

TARGET = 10e-6
TRIM_TEMP = 27
TRIM_VDD = 1.8
TEMPS = (-20, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)


def model_step(ctx):
    """The model's relative step per code at the nominal code, from the converter block at codes 0 and 31."""
    core = blocks.core_point(ctx, fit.T_REF, TRIM_VDD)
    ends = [blocks.stage_point(ctx, fit.T_REF, code, core["vbg"], core["nbias"], TRIM_VDD) for code in (0, equations.TOP)]
    return equations.trim_step({"rvi": fit.ladder_parameters(ends)}, blocks.NOMINAL)


def main():
    ctx = blocks.Context.from_signoff()
    measured = {}

    def mean_current(code):
        if code not in measured:
            values = blocks.circuit_point(ctx, code, TRIM_TEMP, TRIM_VDD)
            measured[code] = sum(values.values()) / len(values)
        return measured[code]

    code, runs = search(mean_current, TARGET)
    print("* search runs: " + ", ".join(f"{c}: {i * 1e6:.3f} uA" for c, i in runs))
    print(f"code = {code}")

    step = model_step(ctx)
    chosen, steps = production(mean_current, step, TARGET, blocks.NOMINAL)
    print(f"* production trim, model step {step * 100:.3f}% of Rvi per code: "
          + ", ".join(f"{c}: {i * 1e6:.3f} uA" for c, i in steps))
    print(f"procedure_code = {chosen}")
    print(f"procedure_off = {abs(chosen - code)}")

    worst = 0.0
    for temp in TEMPS:
        for vdd in SUPPLIES:
            values = blocks.circuit_point(ctx, code, temp, vdd)
            worst = max(worst, *(abs(v - TARGET) / TARGET for v in values.values()))
    print(f"error_pct = {worst * 100:.4f}")

    low = mean_current(0)
    high = mean_current(31)
    print(f"range_low_pct = {100 * (low - TARGET) / TARGET:.3f}")
    print(f"range_high_pct = {100 * (high - TARGET) / TARGET:.3f}")
    print(f"range_margin_pct = {range_margin(low, high, TARGET):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
