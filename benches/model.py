"""Model bench: fit the error model to block runs, trim it at 27 C, and hold it against the whole circuit."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from mikab.netlist import restore_tc  # noqa: E402
from mikab.waveform import crossing, read_wrdata  # noqa: E402
from model import equations, fit  # noqa: E402
from model_noise import block_noise  # noqa: E402
from noise import SHEET  # noqa: E402

# block runs for the fit, and the temperatures the prediction is checked at; five of the
# eight checks fall between the fitted points
FIT_TEMPS = (-20, 0, 27, 45, 65, 85)
CHECK_TEMPS = (-20, -5, 10, 27, 40, 55, 70, 85)
FINE_TEMPS = tuple(range(-20, 86, 5))
VDD = 1.8
STAGE_RAMP = 0.2e-6


def block_parameters(ctx, samples=0):
    """The model's parameters at the context's corner, from its block runs."""
    core = [blocks.core_point(ctx, t, VDD) for t in FIT_TEMPS]
    at = {row["temp"]: row for row in core}
    stage = [blocks.stage_point(ctx, t, blocks.NOMINAL, at[t]["vbg"], at[t]["nbias"], VDD) for t in FIT_TEMPS]
    ref = at[fit.T_REF]
    ends = [blocks.stage_point(ctx, fit.T_REF, code, ref["vbg"], ref["nbias"], VDD) for code in (0, equations.TOP)]

    wake = wake_parameters(ctx)

    sheet = SHEET.get(os.environ.get("SIGNOFF_RES", ""), 2000.0)
    cells, _ = restore_tc(ctx.cells, fit.T_REF, ctx.card)
    noise = block_noise(ctx.folder, ctx.header, cells, fit.T_REF, sheet, ctx.card, ref["vbg"], ref["nbias"])

    sigma = mismatch_sigmas(ctx, ref, samples) if samples else None
    params = fit.parameters(core, stage, ends, wake=wake, noise=noise, sigma=sigma,
                            corner=os.environ.get("SIGNOFF_CORNER", ""))
    return params, core, stage


def wake_parameters(ctx):
    """Settling of the reference's vbg and of the converter's output after en, at the corner's own
    temperature and supply, where the wake bench runs. The converter's vbg and nbias arrive in
    0.2 us, so its run holds the converter loop's own settling and little of the core's."""
    temp, vdd = corner_conditions()
    core = blocks.core_point(ctx, temp, vdd, waveform=True)
    stage = blocks.stage_point(ctx, temp, blocks.NOMINAL, core["vbg"], core["nbias"], vdd, ramp=STAGE_RAMP)
    found = {}
    for part, row, column in (("core", core, "v(vbg)"), ("converter", stage, "i(vsense0)")):
        data = read_wrdata(row["waveform"])
        start = crossing(data["time"], data["v(en)"], vdd / 2)
        found[part] = fit.wake_parameters(data["time"], np.abs(data[column]), start)
    return found


def corner_conditions():
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def mismatch_sigmas(ctx, ref, samples):
    """Sigmas of vbg, OTA2's offset, Rvi and each mirror output from seeded block runs at 27 C."""
    vbg, vos2, rvi, ratios = [], [], [], []
    for seed in range(1, samples + 1):
        core = blocks.core_point(ctx, fit.T_REF, VDD, seed=seed)
        vbg.append(core["vbg"])
        # the converter on the nominal vbg, so its own offset is seen apart from the core's
        stage = blocks.stage_point(ctx, fit.T_REF, blocks.NOMINAL, ref["vbg"], ref["nbias"], VDD, seed=seed)
        vos2.append(stage["vr"] - stage["vbg"])
        rvi.append(stage["vr"] / stage["ipass"])
        ratios.append([stage[name] / (4 * stage["ipass"]) for name in equations.OUTPUTS])
    ratios = np.array(ratios)
    spread = lambda values: float(np.std(values, ddof=1))  # noqa: E731

    # MPV is the master of all four outputs and the sinks share their copy, so the mirror
    # errors are split into the part common to the four and each output's own
    common = ratios.mean(axis=1)
    own = ratios / common[:, None]
    names = equations.OUTPUTS
    return {"samples": samples, "vbg": spread(vbg), "vos2": spread(vos2),
            "rvi": spread(rvi) / float(np.mean(rvi)),
            "mirror": {name: spread(ratios[:, k]) / float(np.mean(ratios[:, k])) for k, name in enumerate(names)},
            "mirror_common": spread(common) / float(np.mean(common)),
            "mirror_own": {name: spread(own[:, k]) for k, name in enumerate(names)}}


def main():
    ctx = blocks.Context.from_signoff()
    samples = int(os.environ.get("MODEL_MISMATCH_SAMPLES", "0"))
    params, core, stage = block_parameters(ctx, samples)

    print("* block runs, reference alone and converter at code 18:")
    for row, conv in zip(core, stage):
        print(f"*   {row['temp']:5g} C: VEB1 {row['ea'] * 1e3:8.3f} mV, dVEB {(row['ea'] - row['eb']) * 1e3:7.3f} mV, "
              f"vbg {row['vbg'] * 1e3:8.3f} mV, vr {conv['vr'] * 1e3:8.3f} mV, "
              f"Rvi {conv['vr'] / conv['ipass'] / 1e3:8.3f} kOhm")
    print(f"* R2/R1 {params['r2_r1']:.5f}, VEB fit vg0 {params['veb']['vg0']:.4f} V eta {params['veb']['eta']:.3f}, "
          f"ln N {params['delta_veb']['ln_ratio']:.4f}, Vos {params['vos']['v0'] * 1e3:.3f} mV "
          f"{params['vos']['slope'] * 1e6:+.2f} uV/K")
    print(f"* Rvi code 0 {params['rvi']['r_code0'] / 1e3:.3f} kOhm, step {params['rvi']['step']:.1f} Ohm, "
          f"tc1 {params['rvi']['tc1']:.4e}, tc2 {params['rvi']['tc2']:.4e}")
    print("* fit residuals: " + ", ".join(f"{k} {v:.3g}" for k, v in params["residuals"].items()))

    code = equations.trim_code(params)
    print(f"* model trims to code {code} at 27 C")
    print(f"code = {code}")

    compare = []
    worst = 0.0
    for temp in CHECK_TEMPS:
        measured = blocks.circuit_point(ctx, code, temp, VDD)
        for name in equations.OUTPUTS:
            predicted = equations.output_current(temp, code, params, name)
            difference = 100 * (predicted - measured[name]) / measured[name]
            worst = max(worst, abs(difference))
            compare.append({"temp": temp, "output": name, "model": predicted, "transistor": measured[name]})
            print(f"*   {temp:5g} C {name}: model {predicted * 1e6:.4f} uA, transistors {measured[name] * 1e6:.4f} uA, "
                  f"{difference:+.3f}%")

    fine = {name: [equations.output_current(t, code, params, name) for t in FINE_TEMPS] for name in equations.OUTPUTS}
    freq, density = equations.output_noise_density(params)
    record = {"parameters": params, "code": code, "compare": compare, "temps_fine": list(FINE_TEMPS),
              "model_fine": fine, "noise_freq": freq.tolist(), "noise_density": density.tolist()}
    (ctx.folder / "model.json").write_text(json.dumps(record, indent=1))

    print(f"trimmed_error_pct = {equations.trimmed_error(params, code, FINE_TEMPS):.4f}")
    temp, vdd = corner_conditions()
    model_wake = equations.output_wake_time(params["wake"])
    circuit_wake = blocks.circuit_wake(ctx, temp, vdd)
    print(f"* wake-up at {temp:g} C and {vdd:g} V: core alone {equations.wake_time(params['wake']['core']) * 1e6:.3f} us, "
          f"converter alone {equations.wake_time(params['wake']['converter']) * 1e6:.3f} us")
    print(f"wake_us = {model_wake * 1e6:.4f}")
    print(f"wake_circuit_us = {circuit_wake * 1e6:.4f}")
    print(f"wake_gap_pct = {100 * (model_wake - circuit_wake) / circuit_wake:.2f}")
    print(f"noise_rms_na = {equations.noise_rms(freq, density) * 1e9:.4f}")
    print(f"agree_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
