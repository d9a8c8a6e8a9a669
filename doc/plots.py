"""Datasheet plots from a finished `signoff run`: `python3 doc/plots.py [build/signoff/mikab]`."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab.waveform import crossing, read_wrdata  # noqa: E402
from model.equations import noise_rms  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
OUTPUTS = ("src0", "src1", "snk0", "snk1")
TARGET_UA = 10.0
NOMINAL_CODE = 18
TRIM_POINT = re.compile(
    r"^\* code\s+(\d+) at\s+(\S+) C, (\S+) V: "
    r"src0 (\S+) uA, src1 (\S+) uA, snk0 (\S+) uA, snk1 (\S+) uA"
)


def new_figure():
    return plt.subplots(figsize=(6, 3.4), dpi=100)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def trim_log(spec, corner):
    """(code found, {(code, temp, vdd): {output: uA}}) from the trim bench's log."""
    lines = (spec / "trim" / corner / "command.log").read_text().splitlines()
    found = [int(line.split("=")[1]) for line in lines if line.startswith("code = ")]
    if len(found) != 1:
        raise ValueError(f"trim/{corner}: expected one 'code = N' line, found {len(found)}")
    points = {}
    for line in lines:
        match = TRIM_POINT.match(line)
        if match:
            key = (int(match.group(1)), float(match.group(2)), float(match.group(3)))
            points[key] = dict(zip(OUTPUTS, map(float, match.groups()[3:])))
    if not points:
        raise ValueError(f"trim/{corner}: no trim points in the log")
    return found[0], points


def model_record(spec, corner="tt"):
    """The model bench's record at a corner, or None with a note when the run has none."""
    path = spec / "model" / corner / "model.json"
    if not path.exists():
        print(f"note: {path} is missing, so the model curve is left out")
        return None
    return json.loads(path.read_text())


def post_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# wake-up

def wake(spec):
    figure, axis = new_figure()
    for corner in CORNERS:
        data = read_wrdata(spec / "wake" / corner / "wake.dat")
        vdd = data["vdda"][-1]
        on = crossing(data["time"], data["en"], vdd / 2)
        keep = data["time"] > on - 1e-6
        time = (data["time"][keep] - on) * 1e6
        colour = COLOURS[corner]
        axis.plot(time, data["src0"][keep] * 1e6, color=colour, label=f"{corner} isrc0")
        axis.plot(time, data["snk0"][keep] * 1e6, "--", color=colour, alpha=0.7, label=f"{corner} isnk0")
    axis.axvline(5, color="grey", linewidth=0.8)
    axis.set_xlim(-1, 12)
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Wake-up at code 18, extracted reference")
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    save(figure, "wake.png")


# trimmed current against temperature

def trim(spec):
    figure, axis = new_figure()
    markers = {1.62: "v", 1.8: "o", 1.98: "^"}
    for corner in CORNERS:
        code, points = trim_log(spec, corner)
        colour = COLOURS[corner]
        for vdd, marker in markers.items():
            series = sorted((temp, values["src0"]) for (c, temp, v), values in points.items()
                            if c == code and v == vdd)
            if not series:
                continue
            temps, currents = zip(*series)
            label = f"{corner}, code {code}" if vdd == 1.8 else None
            style = "-" if vdd == 1.8 else "none"
            axis.plot(temps, currents, linestyle=style, marker=marker, markersize=4,
                      color=colour, label=label)

    record = model_record(spec)
    if record is not None:
        axis.plot(record["temps_fine"], np.array(record["model_fine"]["src0"]) * 1e6, ":",
                  color="black", label=f"model, tt, code {record.get('code', '?')}, 1.8 V")
        check = sorted((row["temp"], row["transistor"]) for row in record["compare"] if row["output"] == "src0")
        if check:
            temps, currents = zip(*check)
            axis.plot(temps, np.array(currents) * 1e6, "x", color="black", label="transistors at that code")

    for fraction, style in ((0.05, "-"), (0.03, ":")):
        for sign in (-1, 1):
            axis.axhline(TARGET_UA * (1 + sign * fraction), color="grey", linewidth=0.8, linestyle=style)
    axis.set_ylim(9.4, 10.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("isrc0 (uA)")
    axis.set_title("Trimmed at 27 C; 1.62, 1.8 and 1.98 V; extracted reference", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, "trim.png")


# trim ladder

def ladder(code):
    return 1.36 - 0.61 * code / 31


def trim_code(spec):
    figure, axis = new_figure()
    codes = np.arange(32)
    for corner in CORNERS:
        found, points = trim_log(spec, corner)
        measured = {c: values["src0"] for (c, temp, vdd), values in points.items() if temp == 27 and vdd == 1.8}
        if not measured:
            raise ValueError(f"trim/{corner}: no point at 27 C and 1.8 V")
        colour = COLOURS[corner]

        # The search does not visit code 18 at every corner, so the ideal line goes
        # through the visited code nearest to it.
        anchor = min(measured, key=lambda c: (abs(c - NOMINAL_CODE), c))
        ideal = measured[anchor] * ladder(anchor) / ladder(codes)
        axis.plot(codes, ideal, "--", color=colour, linewidth=0.8)
        listed = sorted(measured.items())
        axis.plot([c for c, _ in listed], [i for _, i in listed], "o", markersize=4, color=colour,
                  label=f"{corner}, ideal through code {anchor}")
        axis.plot([found], [measured[found]], "o", markersize=9, markerfacecolor="none", color=colour)

    axis.axhline(TARGET_UA, color="grey", linewidth=0.8)
    axis.set_xlim(-1, 32)
    axis.set_xlabel("trim code")
    axis.set_ylabel("isrc0 (uA)")
    axis.set_title("Trim search at 27 C and 1.8 V, extracted reference (ringed: code found)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, "trim_code.png")


# noise

def noise(spec):
    figure, axis = new_figure()
    transistors = post_figures(spec / "noise" / "tt" / "command.log").get("in_rms_na")
    record = model_record(spec)
    if record is not None:
        freq = np.asarray(record["noise_freq"], dtype=float)
        density = np.asarray(record["noise_density"], dtype=float)
        label = "model"
        label += f", {noise_rms(freq, density) * 1e9:.2f} nA rms in 1 Hz to 100 kHz"
        axis.loglog(freq, density * 1e12, color="black", label=label)
    else:
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlim(1, 1e5)
        axis.set_ylim(1, 1e3)
        axis.text(0.5, 0.5, "no model record in this run", transform=axis.transAxes,
                  ha="center", color="grey")
    if transistors is not None:
        axis.plot([], [], " ", label=f"noise bench, extracted reference: {transistors:.2f} nA rms")
    axis.axvspan(1, 1e5, color="grey", alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("isrc0 noise (pA/rtHz)")
    axis.set_title("Output current noise density at tt, code 18", fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, "noise.png")


# mismatch spread

def spread(spec):
    samples = sorted((spec / "wake").glob("tt_sample_*/post.log"))
    if not samples:
        raise ValueError(f"{spec / 'wake'}: no mismatch samples at tt")
    currents = {name: [] for name in OUTPUTS}
    for path in samples:
        figures = post_figures(path)
        for name in OUTPUTS:
            currents[name].append(figures[f"i_{name}_ua"])
    nominal = post_figures(spec / "wake" / "tt" / "post.log")

    figure, axis = new_figure()
    jitter = np.random.default_rng(1).uniform(-0.12, 0.12, len(samples))
    for index, name in enumerate(OUTPUTS):
        values = np.array(currents[name])
        mean = values.mean()
        sigma = values.std(ddof=1)
        axis.plot(index + jitter, values, "o", markersize=3, color="tab:blue", alpha=0.7)
        axis.errorbar(index + 0.3, mean, yerr=3 * sigma, fmt="_", color="black", capsize=4)
        axis.text(index + 0.36, mean, f"{100 * sigma / mean:.1f}%", fontsize=7, va="center")
        axis.plot([index - 0.2, index + 0.2], [nominal[f"i_{name}_ua"]] * 2, color="tab:red")
    axis.axhline(TARGET_UA, color="grey", linewidth=0.8)
    axis.set_xticks(range(len(OUTPUTS)), [f"i{name}" for name in OUTPUTS])
    axis.set_xlim(-0.5, len(OUTPUTS) - 0.2)
    axis.set_ylabel("output current (uA)")
    axis.set_title(f"Untrimmed, code 18, {len(samples)} mismatch samples at tt, extracted reference"
                   "\nred: no mismatch; bar: mean and 3 sigma, with sigma over mean", fontsize=9)
    save(figure, "spread.png")


# restart after an en glitch

def glitch(spec, corner="tt", width_ns=30):
    """The glitch bench's restart after its 30 ns pulse: en, ready and two outputs."""
    data = read_wrdata(spec / "glitch" / corner / "glitch.dat")
    time, en = data["time"], data["en"]
    vdd = data["vdda"][-1]
    falls = []
    after = 0.0
    while True:
        try:
            fall = crossing(time, en, vdd / 2, rising=False, after=after)
        except ValueError:
            break
        rise = crossing(time, en, vdd / 2, rising=True, after=fall)
        falls.append((fall, rise))
        after = rise
    picked = [fall for fall, rise in falls if abs((rise - fall) * 1e9 - width_ns) < 1]
    if not picked:
        raise ValueError(f"glitch/{corner}: no {width_ns} ns pulse in the record")
    start = picked[0]
    keep = (time > start - 0.5e-6) & (time < start + 5.5e-6)
    shown = (time[keep] - start) * 1e6
    figure, axis = new_figure()
    axis.plot(shown, data["src0"][keep] * 1e6, label="isrc0")
    axis.plot(shown, data["snk0"][keep] * 1e6, "--", label="isnk0")
    axis.set_xlabel(f"time after en falls for {width_ns} ns (us)")
    axis.set_ylabel("output current (uA)")
    flags = axis.twinx()
    flags.plot(shown, en[keep], color="grey", linewidth=0.8, label="en")
    flags.plot(shown, data["ready"][keep], color="black", linewidth=0.8, label="ready")
    flags.set_ylabel("en, ready (V)")
    axis.set_title(f"Restart after a {width_ns} ns glitch on en, {corner}, extracted reference")
    lines = axis.get_legend_handles_labels()
    more = flags.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center right")
    save(figure, "glitch.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "mikab"),
                        help="folder of a finished signoff run of signoff/mikab.toml")
    spec = Path(parser.parse_args().run) / "spec"
    if not spec.is_dir():
        parser.error(f"{spec} is not a folder of a finished run")
    wake(spec)
    trim(spec)
    trim_code(spec)
    noise(spec)
    spread(spec)
    glitch(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main())
