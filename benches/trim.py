"""Trim bench: code search at 27 C and 1.8 V, then the trimmed outputs over temperature and supply.

Every run uses the cell netlist with the res_xhigh_po coefficient restored at its own temperature.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import body, from_signoff, run, set_conditions  # noqa: E402
from mikab.netlist import read_card, restore_tc  # noqa: E402
from mikab.waveform import read_wrdata, window_mean  # noqa: E402
from model.trim import range_margin, search  # noqa: E402

TARGET = 10e-6
TRIM_TEMP = 27
TRIM_VDD = 1.8
TEMPS = (-20, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
OUTPUTS = ("src0", "src1", "snk0", "snk1")


def main():
    folder, header, cells = from_signoff()
    card = read_card(os.environ["PDK_ROOT"])
    # the sweep restores its own copies, but what signoff hands over must be the corner's
    temperature.restored_for(cells, temperature.corner_temp())

    def point(code, temp, vdd):
        bits = {f"trim{k}": (code >> k) & 1 for k in range(5)}
        netlist, _ = restore_tc(cells, temp, card)
        deck = "\n".join([
            f"Mikab trim point, code {code}, {temp:g} C, {vdd:g} V",
            set_conditions(header, temp, vdd),
            netlist,
            body(ROOT / "benches" / "trim_point.sp", ROOT, bits, supplied=cells),
            ".end",
        ])
        tag = f"code{code}_t{temp:g}_v{vdd:g}"
        stdout = run(deck, folder / tag, "point")
        temperature.check(stdout, netlist, temp, sweep=True)
        data = read_wrdata(folder / tag / "point.dat")
        stop = data["time"][-1]
        values = {name: window_mean(data["time"], data[name], stop - 1e-6, stop) for name in OUTPUTS}
        print(f"* code {code:2d} at {temp:5g} C, {vdd:.2f} V: " + ", ".join(f"{n} {v * 1e6:.4f} uA" for n, v in values.items()))
        return values

    def mean_current(code):
        values = point(code, TRIM_TEMP, TRIM_VDD)
        return sum(values.values()) / len(values)

    code, runs = search(mean_current, TARGET)
    print("* search runs: " + ", ".join(f"{c}: {i * 1e6:.3f} uA" for c, i in runs))
    print(f"code = {code}")

    worst = 0.0
    for temp in TEMPS:
        for vdd in SUPPLIES:
            values = point(code, temp, vdd)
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
