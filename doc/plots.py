"""Plots for the README from a finished `signoff run` (build/signoff/mikab).

Writes doc/wake.png (output current after en rises, three corners) and
doc/trim.png (trimmed output current against temperature, three corners).
Run `python3 doc/plots.py` after `make test`; needs matplotlib. The reference in that run is
the restored extraction of its layout.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab.waveform import crossing, read_wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "mikab" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")


def wake():
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        data = read_wrdata(RUN / "wake" / corner / "wake.dat")
        vdd = data["vdda"][-1]
        on = crossing(data["time"], data["en"], vdd / 2)
        keep = data["time"] > on - 1e-6
        time = (data["time"][keep] - on) * 1e6
        axis.plot(time, data["src0"][keep] * 1e6, label=f"{corner} isrc0")
        axis.plot(time, data["snk0"][keep] * 1e6, "--", label=f"{corner} isnk0")
    axis.axvline(5, color="grey", linewidth=0.8)
    axis.set_xlim(-1, 12)
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Wake-up, extracted reference, nominal code 18")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake.png")


def trim():
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    pattern = re.compile(r"^\* code\s+(\d+) at\s+(\S+) C, (\S+) V: src0 (\S+) uA")
    for corner in CORNERS:
        lines = (RUN / "trim" / corner / "command.log").read_text().splitlines()
        code = int(next(l for l in lines if l.startswith("code = ")).split("=")[1])
        points = {}
        for line in lines:
            match = pattern.match(line)
            if match and int(match.group(1)) == code:
                points.setdefault(float(match.group(3)), []).append((float(match.group(2)), float(match.group(4))))
        color = None
        for vdd, values in sorted(points.items()):
            values = sorted(set(values))
            if len(values) < 3:
                continue
            label = f"{corner}, code {code}" if color is None else None
            line, = axis.plot([t for t, _ in values], [i for _, i in values], marker="o", color=color, label=label)
            color = line.get_color()
    axis.axhspan(9.5, 10.5, color="grey", alpha=0.15)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("isrc0 (uA)")
    axis.set_title("Trimmed at 27 C, 1.62 to 1.98 V, extracted reference, coefficient restored")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim.png")


if __name__ == "__main__":
    wake()
    trim()
