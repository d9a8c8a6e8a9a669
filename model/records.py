"""Records of the error model at the locked corners, written to doc/records/model.rst by `python3 -m model.records`."""

import json
import os
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mikab.records import bench_lines, row_lines, table, write
from model import equations
from model.equations import KELVIN, OUTPUTS, TARGET, TOP, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mikab.toml"
LIMITS = "signoff/mikab.limits.toml"
RUNS = ROOT / "build" / "records" / "model"
RECORD = ROOT / "doc" / "records" / "model.rst"
MISMATCH_SAMPLES = 30
# two corners at once, each bench running its block decks one after the other
PARALLEL_RUNS = 2

FINE_TEMPS = tuple(range(-20, 86))
TRIM_TEMP = 27.0
NOMINAL = 18
# trimmed accuracy, and sigma/mean of one output
LIMIT = 0.05
SPREAD_LIMIT = 0.05
SAMPLES = 10_000
SEED = 1
SIDES = ("ss_cold", "ff_hot")
DECADES = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5)

# sigma/mean of the 30-sample rows spread_src0..spread_snk1 at tt, signoff run of commit 0567367
TRANSISTOR_SPREAD = {"src0": 0.02396, "src1": 0.02229, "snk0": 0.03472, "snk1": 0.03338}

MODEL_LEAVES = (
    ("veb", "vg0"), ("veb", "at_ref"), ("veb", "eta"), ("veb", "t_ref"),
    ("delta_veb", "ln_ratio"), ("delta_veb", "ln_ratio_slope"), ("delta_veb", "t_ref"),
    ("r2_r1",),
    ("vos", "v0"), ("vos", "slope"), ("vos", "t_ref"),
    ("rvi", "r_code0"), ("rvi", "step"), ("rvi", "t_ref"), ("rvi", "tc1"), ("rvi", "tc2"),
    *(("mirror", name, key) for name in OUTPUTS for key in ("e0", "slope", "t_ref")),
)
SIGMA_LEAVES = (("sigma", "vbg"), ("sigma", "vos2"), ("sigma", "rvi"), *(("sigma", "mirror", name) for name in OUTPUTS),
                ("sigma", "mirror_common"), *(("sigma", "mirror_own", name) for name in OUTPUTS))

FAILED = []


# model.json of one run

def read_run(path):
    """The record the model bench wrote, checked for what the records use."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    except ValueError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise ValueError(f"{path} has no parameters")
    parameters = record["parameters"]
    flatten(parameters, MODEL_LEAVES + SIGMA_LEAVES)
    code = record.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP:
        raise ValueError(f"{path} has the trim code {code!r}")
    if equations.trim_code(parameters) != code:
        raise ValueError(f"{path} gives code {code}, but its parameters trim to {equations.trim_code(parameters)}")
    compare = record.get("compare")
    if not isinstance(compare, list) or not compare:
        raise ValueError(f"{path} has no comparison with the transistors")
    for entry in compare:
        if not isinstance(entry, dict) or entry.get("output") not in OUTPUTS:
            raise ValueError(f"{path} has the comparison entry {entry!r}")
        for key in ("temp", "model", "transistor"):
            equations.number(entry, key)
        if entry["transistor"] <= 0:
            raise ValueError(f"{path} has a transistor current of {entry['transistor']!r}")
    return record


def flatten(parameters, leaves):
    """{keys: value} of the named numbers; a missing or non-finite one is an error."""
    return {keys: equations.number(parameters, *keys) for keys in leaves}


# trimmed current over the fine grid

def fine_summary(parameters, code, temps=FINE_TEMPS):
    """Per output: least and greatest current (A) and worst error from the target (%)."""
    rows = {}
    for name in OUTPUTS:
        currents = [equations.output_current(t, code, parameters, name) for t in temps]
        rows[name] = {"min": min(currents), "max": max(currents),
                      "worst_pct": 100 * max(abs(i - TARGET) for i in currents) / TARGET}
    return rows


def agreement(compare):
    """{temp: {output: model less transistors, % of transistors}} and the largest magnitude."""
    differences = {}
    for entry in compare:
        difference = 100 * (entry["model"] - entry["transistor"]) / entry["transistor"]
        differences.setdefault(entry["temp"], {})[entry["output"]] = difference
    worst = max(abs(value) for row in differences.values() for value in row.values())
    return differences, worst


# process and mismatch samples

def draws(count, seed=SEED):
    """Standard normals of every sample: process z, the common error, and each output's mirror."""
    rng = np.random.default_rng(seed)
    return {"z": rng.standard_normal(count), "common": rng.standard_normal(count),
            "mirror": rng.standard_normal((count, len(OUTPUTS)))}


def interpolate(corners, z):
    """Per-sample leaves, moved from tt toward ss_cold (z < 0) or ff_hot (z > 0) by |z|/3."""
    z = np.asarray(z, dtype=float)
    leaves = MODEL_LEAVES + SIGMA_LEAVES
    base = flatten(corners["tt"], leaves)
    low = flatten(corners["ss_cold"], leaves)
    high = flatten(corners["ff_hot"], leaves)
    fraction = np.abs(z) / 3
    return {keys: base[keys] + fraction * (np.where(z < 0, low[keys], high[keys]) - base[keys]) for keys in leaves}


# model.equations on arrays of samples; the tests hold the two against each other

def reference_voltage(leaves, temps):
    """vr of every sample (rows) at every temperature (columns)."""
    def leaf(*keys):
        return leaves[keys][:, None]

    temps = np.asarray(temps, dtype=float)[None, :]
    ut = thermal_voltage(temps)
    ratio = (temps + KELVIN) / (leaf("veb", "t_ref") + KELVIN)
    veb = leaf("veb", "vg0") - (leaf("veb", "vg0") - leaf("veb", "at_ref")) * ratio - leaf("veb", "eta") * ut * np.log(ratio)
    delta = ut * (leaf("delta_veb", "ln_ratio") + leaf("delta_veb", "ln_ratio_slope") * (temps - leaf("delta_veb", "t_ref")))
    offset = leaf("vos", "v0") + leaf("vos", "slope") * (temps - leaf("vos", "t_ref"))
    return veb + leaf("r2_r1") * delta + offset


def currents(leaves, temps, codes):
    """Output currents (A), shaped (samples, temperatures, outputs), each sample at its own code."""
    def leaf(*keys):
        return leaves[keys][:, None]

    codes = np.asarray(codes)[:, None]
    temps = np.asarray(temps, dtype=float)[None, :]
    at_ref = leaf("rvi", "r_code0") - codes * leaf("rvi", "step")
    if np.any(at_ref <= 0):
        raise ValueError("a sample's converter resistance is not positive")
    dt = temps - leaf("rvi", "t_ref")
    rvi = at_ref * (1 + leaf("rvi", "tc1") * dt + leaf("rvi", "tc2") * dt * dt)
    core = equations.MIRROR_GAIN * reference_voltage(leaves, temps[0]) / rvi
    mirror = [1 + leaf("mirror", name, "e0") + leaf("mirror", name, "slope") * (temps - leaf("mirror", name, "t_ref"))
              for name in OUTPUTS]
    return core[:, :, None] * np.stack(mirror, axis=2)


def mismatch_factors(leaves, normals):
    """(1 + common error)(1 + own error) of every sample and output, from the 27 C sigmas.

    The common error takes in vbg, OTA2's offset, Rvi and the mirror error that the four
    outputs share through MPV; the own error is what is left of each output's mirror.
    """
    vr = reference_voltage(leaves, [TRIM_TEMP])[:, 0]
    common = np.sqrt((leaves["sigma", "vbg"] / vr) ** 2 + (leaves["sigma", "vos2"] / vr) ** 2
                     + leaves["sigma", "rvi"] ** 2 + leaves["sigma", "mirror_common"] ** 2)
    own = np.stack([leaves["sigma", "mirror_own", name] for name in OUTPUTS], axis=1)
    return (1 + common * normals["common"])[:, None] * (1 + own * normals["mirror"])


def trim_codes(leaves, factors):
    """The code whose mean of the four outputs at 27 C, mismatch included, is nearest the target."""
    count = len(factors)
    means = np.stack([(currents(leaves, [TRIM_TEMP], np.full(count, code))[:, 0, :] * factors).mean(axis=1)
                      for code in range(TOP + 1)], axis=1)
    return np.argmin(np.abs(means - TARGET), axis=1)


def sample_yield(corners, normals, trimmed=True, temps=FINE_TEMPS, limit=LIMIT):
    """Share of samples whose every output stays within the limit over the temperatures."""
    leaves = interpolate(corners, normals["z"])
    factors = mismatch_factors(leaves, normals)
    count = len(factors)
    codes = trim_codes(leaves, factors) if trimmed else np.full(count, NOMINAL)
    outputs = currents(leaves, temps, codes) * factors[:, None, :]
    worst = np.abs(outputs / TARGET - 1).max(axis=(1, 2))
    passed = int(np.sum(worst <= limit))
    return {"samples": count, "passed": passed, "yield": passed / count, "worst_pct": 100 * float(worst.max()),
            "codes": (int(codes.min()), int(codes.max())), "at_ends": int(np.sum((codes == 0) | (codes == TOP)))}


def spreads(parameters):
    """Untrimmed three sigma of each output (%), from the model's sigmas."""
    return {name: equations.spread_3sigma(equations.output_sigmas(parameters, name)) for name in OUTPUTS}


def implausible(parameters):
    """Causes whose relative sigma alone exceeds the specification's limit for a whole output."""
    found = {}
    for name in OUTPUTS:
        for cause, value in equations.output_sigmas(parameters, name).items():
            if value > SPREAD_LIMIT:
                found[cause if cause != "mirror" else f"mirror {name}"] = value
    return found


# noise

def noise_table(parameters):
    """Density (A/rtHz) at the decades, and the rms (A) from 1 Hz to 100 kHz, of src0."""
    freq, density = equations.output_noise_density(parameters)
    rms = equations.noise_rms(freq, density)
    # the grid need not hold the decades themselves, so read them off in log-log
    points = np.exp(np.interp(np.log(DECADES), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return dict(zip(DECADES, (float(value) for value in points))), rms


# runs

def corner_names():
    with open(ROOT / LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def command_of(corner):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", f"build/records/model/{corner}"]


def shown(corner):
    return f"MODEL_MISMATCH_SAMPLES={MISMATCH_SAMPLES} " + " ".join(command_of(corner))


def simulate(corner):
    """Run the model bench at one corner; returns what signoff printed."""
    print(f"$ {shown(corner)}", flush=True)
    environment = os.environ | {"MODEL_MISMATCH_SAMPLES": str(MISMATCH_SAMPLES), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(command_of(corner), cwd=ROOT, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{corner}.log").write_text(f"$ {shown(corner)}\n{output}")

    # signoff empties the run folder on the next run, so keep model.json beside it
    written = RUNS / corner / "spec" / "model" / corner / "model.json"
    kept = RUNS / corner / "model.json"
    kept.unlink(missing_ok=True)
    if written.exists():
        shutil.copyfile(written, kept)
    return output


def load(corner, output):
    """(model.json record, bench figures, judged rows) of one corner, or None and a failure."""
    figures, error = bench_lines(output, "model", corner)
    if error is None:
        try:
            return read_run(RUNS / corner / "model.json"), figures, row_lines(output)
        except ValueError as problem:
            error = str(problem)
    FAILED.append((f"model {corner}", error))
    return None, None, row_lines(output)


# document

def microamps(value):
    return f"{value * 1e6:.4f}"


def document(corners, runs):
    """The record's lines from every corner's (record, figures, rows); None where a run failed."""
    out = [
        "..",
        "   Generated by `make model-records` (model/records.py) from the runs it names; do not edit.",
        "",
        "Model records",
        "=============",
        "",
        "Every figure on this page comes from the Python error model, not from a transistor run.",
        "The model bench fits the model to block runs of the reference and the converter at one",
        "corner, trims it at 27 C, and compares it with the whole circuit at eight temperatures.",
        f"We ran it at each locked corner with {MISMATCH_SAMPLES} mismatch samples of both blocks at",
        "27 C, which give the model its sigmas. The bench always runs at 1.8 V and sweeps its own",
        "temperatures, so a corner here stands for its process and its resistor and capacitor models.",
        "",
    ]
    rows = []
    for corner in corners:
        record, figures, _ = runs[corner]
        folder = f"build/records/model/{corner}/spec/model/{corner}"
        rows.append([corner, f"``{shown(corner)}``", folder if record else "FAILED, see the failures below"])
    out += table(["corner", "command", "run folder"], rows) + [""]

    out += fine_section(corners, runs)
    out += agreement_section(corners, runs)
    out += yield_section(corners, runs)
    out += noise_section(corners, runs)
    if FAILED:
        out += ["Failures", "--------", ""]
        out += table(["run", "error"], [[where, error[:300]] for where, error in FAILED]) + [""]
    return out


def fine_section(corners, runs):
    out = [
        "Trimmed current over temperature",
        "--------------------------------",
        "",
        "At each corner the model is trimmed at 27 C to the code whose mean of the four outputs is",
        "nearest 10 uA, the same code the bench held against the transistors. Each output is then",
        "evaluated at that code from -20 to 85 C in steps of 1 C. The worst error is the largest",
        "distance from 10 uA over the grid, in percent.",
        "",
    ]
    rows = []
    for corner in corners:
        record = runs[corner][0]
        if record is None:
            rows.append([corner, "FAILED", "", "", "", ""])
            continue
        for name, row in fine_summary(record["parameters"], record["code"]).items():
            rows.append([corner, record["code"], name, microamps(row["min"]), microamps(row["max"]), f"{row['worst_pct']:.3f}"])
    out += table(["corner", "code", "output", "least (uA)", "greatest (uA)", "worst error (%)"], rows) + [""]
    return out


def agreement_section(corners, runs):
    out = [
        "Model against transistors",
        "-------------------------",
        "",
        "The bench simulates the whole circuit at the model's code at eight temperatures. Each table",
        "gives the model's current less the transistors', in percent of the transistors'. The",
        "specification asks for at most 1% at tt.",
        "",
    ]
    for corner in corners:
        record, figures, judged = runs[corner]
        out += [corner, "~" * len(corner), ""]
        if record is None:
            out += ["FAILED, no comparison.", ""]
            continue
        differences, worst = agreement(record["compare"])
        printed = ", ".join(f"{key} {value}" for key, value in figures.items())
        out += [f"Largest difference {worst:.4f}%. The bench printed {printed}.", ""]
        rows = [[f"{temp:g}", *(f"{row[name]:+.4f}" if name in row else "" for name in OUTPUTS)]
                for temp, row in sorted(differences.items())]
        out += table(["temperature (C)", *(f"{name} (%)" for name in OUTPUTS)], rows) + [""]
        if judged:
            out += table(["row", "status", "figure"], [[row, status, rest[:160]] for row, status, rest in judged]) + [""]
    return out


def yield_section(corners, runs):
    out = [
        "Yield over mismatch and process",
        "-------------------------------",
        "",
        f"We drew {SAMPLES:,} samples with numpy's default generator, seed {SEED}, and held every output",
        "of each sample against 10 uA within 5% from -20 to 85 C in steps of 1 C at 1.8 V. A sample",
        "is built as follows:",
        "",
        "* Process. A standard normal z moves every parameter, sigmas included, in a straight line from",
        "  tt toward ss_cold (z below 0) or ff_hot (z above 0) by ``|z|/3``. This treats those two corners",
        "  as the 3-sigma points of one combined process and resistor axis, which is an assumption of",
        "  ours, not a figure of the kit. Beyond 3 sigma the line is extended.",
        "* Mismatch common to the four outputs. One relative error whose sigma combines vbg/vr, OTA2's",
        "  offset over vr, Rvi and the mirror error that the four outputs share in quadrature. They",
        "  share the converter's pass device, the master of the bank, and the two sinks also share",
        "  their copy and diode.",
        "* Mismatch of each output. What is left of its mirror error once the mean of the four is",
        "  taken out, with its own sigma from the same block runs.",
        "",
        "The sigmas come from the block runs at 27 C. The model carries no mismatch of the temperature",
        "drift, so a sample's error is the same at every temperature. Each sample is trimmed at 27 C",
        "to the code whose mean of the four outputs, its own errors included, is nearest 10 uA. For",
        "contrast the same samples are also held at code 18 without trim. The supply is not in the",
        "model, and the compliance row bounds the change over 1.62 to 1.98 V separately.",
        "",
    ]
    missing = [name for name in ("tt", *SIDES) if name not in runs or runs[name][0] is None]
    if missing:
        out += [f"FAILED, no yield without the runs at {', '.join(missing)}.", ""]
        FAILED.append(("yield", f"no model run at {', '.join(missing)}"))
        return out

    out += sigma_lines(corners, runs)
    parameters = {name: runs[name][0]["parameters"] for name in ("tt", *SIDES)}
    try:
        normals = draws(SAMPLES)
        cases = [("trimmed at 27 C", sample_yield(parameters, normals)),
                 (f"untrimmed, code {NOMINAL}", sample_yield(parameters, normals, trimmed=False))]
    except ValueError as error:
        out += [f"FAILED: {error}", ""]
        FAILED.append(("yield", str(error)))
        return out
    rows = [[case, f"{result['yield'] * 100:.2f}%", f"{result['samples'] - result['passed']}",
             f"{result['worst_pct']:.2f}", f"{result['codes'][0]} to {result['codes'][1]}", result["at_ends"]]
            for case, result in cases]
    out += table(["case", "yield", "failing samples", "worst error (%)", "codes", "codes at 0 or 31"], rows) + [""]

    out += [
        "The model's untrimmed spread of each output is three times the quadrature sum of its four",
        "relative sigmas at 27 C. Beside it is three times the transistors' sigma over mean from the",
        "30-sample rows spread_src0 to spread_snk1 of the sign-off run at tt (commit 0567367).",
        "",
    ]
    model_spreads = {name: spreads(runs[name][0]["parameters"]) for name in corners if runs[name][0] is not None}
    rows = [[name, *(f"{model_spreads[corner][name]:.2f}" for corner in model_spreads),
             f"{300 * TRANSISTOR_SPREAD[name]:.2f}"] for name in OUTPUTS]
    header = ["output", *(f"model at {corner} (%)" for corner in model_spreads), "transistors at tt (%)"]
    out += table(header, rows) + [""]
    return out


def sigma_lines(corners, runs):
    """The sigmas of every corner, and a note on any that no whole output could meet."""
    out = [f"The sigmas of each corner, from {MISMATCH_SAMPLES} block runs at 27 C:", ""]
    rows, notes = [], []
    for corner in corners:
        record = runs[corner][0]
        if record is None:
            continue
        sigma = record["parameters"]["sigma"]
        rows.append([corner, f"{sigma['vbg'] * 1e3:.3f}", f"{sigma['vos2'] * 1e3:.3f}", f"{sigma['rvi'] * 100:.3f}",
                     *(f"{sigma['mirror'][name] * 100:.3f}" for name in OUTPUTS),
                     f"{sigma['mirror_common'] * 100:.3f}"])
        found = implausible(record["parameters"])
        if found:
            causes = ", ".join(f"{cause} {value:.3f}" for cause, value in found.items())
            notes.append(f"At {corner} the relative sigma of {causes} alone exceeds the specification's {SPREAD_LIMIT:g} "
                         "for a whole output, so a block run behind it is suspect, and so are the figures below that "
                         "use it.")
            FAILED.append((f"sigma {corner}", f"relative sigma {causes} above {SPREAD_LIMIT:g}"))
    header = ["corner", "vbg (mV)", "OTA2 offset (mV)", "Rvi (%)", *(f"mirror {name} (%)" for name in OUTPUTS),
              "mirror, common to the four (%)"]
    out += table(header, rows) + [""]
    for note in notes:
        out += [*textwrap.wrap(note, 95), ""]
    return out


def noise_section(corners, runs):
    out = ["Output noise", "------------", ""]
    carried = [corner for corner in corners if runs[corner][0] is not None and "noise" in runs[corner][0]["parameters"]]
    if "tt" not in carried:
        out += ["The noise is not in the model yet, so this record has no noise spectrum.", ""]
        FAILED.append(("noise", "model.json at tt carries no noise parameters"))
        return out
    out += [
        "The output density is the core's vbg noise through the converter's gain and the converter",
        "and mirror's own noise, added in power. The blocks' .noise runs are at 27 C and code 18",
        "at every corner, with a noise twin across every res_xhigh_po body. The rms is taken from",
        "1 Hz to 100 kHz.",
        "",
    ]
    rows, totals = {}, {}
    for corner in carried:
        record = runs[corner][0]
        try:
            rows[corner], totals[corner] = noise_table(record["parameters"])
        except (ValueError, KeyError, TypeError) as error:
            FAILED.append((f"noise {corner}", str(error)))
    shown_corners = list(rows)
    body = [[f"{freq:g}", *(f"{rows[corner][freq] * 1e12:.3f}" for corner in shown_corners)] for freq in DECADES]
    body.append(["rms, 1 Hz to 100 kHz (nA)", *(f"{totals[corner] * 1e9:.3f}" for corner in shown_corners)])
    out += table(["frequency (Hz)", *(f"{corner} (pA/rtHz)" for corner in shown_corners)], body) + [""]
    left = [corner for corner in corners if corner not in carried]
    if left:
        out += [f"The runs at {', '.join(left)} carry no noise parameters.", ""]
    return out


def main(argv):
    if argv:
        sys.exit("usage: python3 -m model.records")
    FAILED.clear()
    corners = corner_names()
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        outputs = dict(zip(corners, pool.map(simulate, corners)))
    runs = {corner: load(corner, outputs[corner]) for corner in corners}
    write(RECORD, document(corners, runs))
    for where, error in FAILED:
        print(f"FAILED {where}: {error}", file=sys.stderr)
    return 1 if FAILED else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
