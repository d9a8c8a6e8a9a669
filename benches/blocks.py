"""Block and whole-circuit runs that the model and trim benches share.

Every run restores its own res_xhigh_po copies for the temperature it simulates and
checks that ngspice ran at that temperature.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import PRINT_TEMPERATURE, body, from_signoff, run, set_conditions  # noqa: E402
from mikab.netlist import read_card, restore_tc  # noqa: E402
from mikab.post import wake_figures  # noqa: E402
from mikab.waveform import read_wrdata, window_mean  # noqa: E402

OUTPUTS = ("src0", "src1", "snk0", "snk1")
NOMINAL = 18
SETTLE = 22e-6
# the probe is read at the end of the run, well after the en edge (2 us, or 4 us for the reference)
AT = 21.9e-6


@dataclass
class Context:
    folder: Path
    header: str
    cells: str
    card: dict

    @classmethod
    def from_signoff(cls):
        folder, header, cells = from_signoff()
        temperature.restored_for(cells, temperature.corner_temp())
        return cls(folder, header, cells, read_card(os.environ["PDK_ROOT"]))


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return {f"trim{k}": (code >> k) & 1 for k in range(5)}


def with_mismatch(header, seed):
    """Header with the kit's mismatch switched on and its own seed."""
    out, switched, seeded = [], 0, 0
    for line in header.splitlines():
        if re.match(r"^\.param\s+MC_MM_SWITCH\s*=", line, re.IGNORECASE):
            line, switched = ".param MC_MM_SWITCH=1", switched + 1
        elif re.match(r"^\.option\s.*\bseed\s*=\s*\d+", line, re.IGNORECASE):
            line, seeded = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line), seeded + 1
        out.append(line)
    if switched != 1 or seeded != 1:
        raise ValueError(f"header has {switched} MC_MM_SWITCH and {seeded} seed lines")
    return "\n".join(out)


def measures(stdout, names):
    """Values of `meas` lines, one each; a missing or failed one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"the run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def simulate(ctx, title, deck_body, probes, temp, vdd, tag, header=None, extra=(), saves=()):
    """One transient of a block deck, settled SETTLE after the supply ramp; returns the probes at AT."""
    netlist, _ = restore_tc(ctx.cells, temp, ctx.card)
    control = [".control", "set num_threads=1"]
    if saves:
        control.append("save all " + " ".join(saves))
    # waveforms are written before the measures, whose results would shadow nets of the same name
    # uic: from the zero state of the unpowered block, as in every bench that ramps the supply.
    # At a 50 ns step ceiling the reference alone wandered into a false state during the ramp at
    # ss_cold (vbg at -6 V, then "Timestep too small"); 20 ns is the whole-circuit benches' ceiling.
    control += [f"tran 10n {SETTLE:g} 0 20n uic", *PRINT_TEMPERATURE, *extra]
    control += [f"meas tran {name} find {probe} at={AT:g}" for name, probe in probes.items()]
    control.append(".endc")
    deck = "\n".join([title, set_conditions(header or ctx.header, temp, vdd), netlist, deck_body, *control, ".end"])
    stdout = run(deck, ctx.folder / tag, "block")
    temperature.check(stdout, netlist, temp, sweep=True)
    return measures(stdout, probes)


def core_probes(cells):
    """Probes of the core's nets; the extraction is flat (xcore_ea), the schematic is not (xcore.ea)."""
    flat = "xcore_ea" in cells
    net = (lambda name: f"v(xref.xcore_{name})") if flat else (lambda name: f"v(xref.xcore.{name})")
    return {"vbg": "v(vbg)", "nbias": "v(nbias)", "tb": "v(xref.tb)",
            "ea": net("ea"), "eb": net("eb"), "rb": net("rb")}


def core_point(ctx, temp, vdd=1.8, seed=None, waveform=False):
    """The reference alone: vbg, the emitters and the R2b, R1 taps, settled."""
    deck_body = body(ROOT / "benches" / "model_core.sp", ROOT, supplied=ctx.cells)
    tag = f"core_t{temp:g}" + (f"_seed{seed}" if seed else "") + (f"_wake_v{vdd:g}" if waveform else "")
    header = with_mismatch(ctx.header, seed) if seed else None
    extra = ["set wr_vecnames", "set wr_singlescale", "wrdata wake.dat v(en) v(vbg)"] if waveform else []
    values = simulate(ctx, f"Mikab reference block at {temp:g} C", deck_body, core_probes(ctx.cells), temp, vdd,
                      tag, header, extra)
    # the off state sits near 0 V and a false operating point far above
    if not all(0.4 < values[name] < 1.0 for name in ("vbg", "nbias", "ea")) or not values["eb"] < values["ea"]:
        raise RuntimeError(f"reference block is not on at {temp:g} C: {values}")
    values["temp"] = temp
    if waveform:
        values["waveform"] = str(ctx.folder / tag / "wake.dat")
    return values


def stage_point(ctx, temp, code, vbg, nbias, vdd=1.8, seed=None, ramp=None):
    """Converter and mirror bank on a given vbg and nbias: vr, the pass device's current, the outputs.

    With ramp (s), vbg and nbias rise in that time as en rises, and isrc0's waveform is kept.
    """
    params = {**code_bits(code), "vbg": vbg, "nbias": nbias, **({"ramp": ramp} if ramp else {})}
    deck_body = body(ROOT / "benches" / "model_stage.sp", ROOT, params, supplied=ctx.cells)
    probes = {"vr": "v(xvi.vr)", "ladder": "v(xvi.t4)", "ipass": "@m.xvi.xmpv.msky130_fd_pr__pfet_01v8[id]",
              "src0": "i(vsense0)", "src1": "i(vsense1)", "snk0": "i(vsense2)", "snk1": "i(vsense3)"}
    tag = f"stage_t{temp:g}_code{code}" + (f"_seed{seed}" if seed else "") + (f"_ramp{ramp:g}" if ramp else "")
    header = with_mismatch(ctx.header, seed) if seed else None
    extra = ["set wr_vecnames", "set wr_singlescale", "wrdata wake.dat v(en) i(vsense0)"] if ramp else []
    values = simulate(ctx, f"Mikab converter block at {temp:g} C, code {code}", deck_body, probes, temp, vdd,
                      tag, header, extra, saves=[probes["ipass"], "v(en)", "i(vsense0)"] if ramp else [probes["ipass"]])
    out = {"temp": temp, "code": code, "vbg": vbg, "vr": values["vr"], "ipass": abs(values["ipass"])}
    if ramp:
        out["waveform"] = str(ctx.folder / tag / "wake.dat")
    for name in OUTPUTS:
        out[name] = abs(values[name])
    if not all(1e-6 < out[name] < 1e-4 for name in ("ipass", *OUTPUTS)):
        raise RuntimeError(f"converter block is not on at {temp:g} C, code {code}: {out}")
    # res_xhigh_po allows a false operating point with the ladder below ground
    if not 0 <= values["ladder"] < values["vr"] or abs(values["vr"] - vbg) > 0.05:
        raise RuntimeError(f"converter block on a false operating point at {temp:g} C, code {code}: "
                           f"vr {values['vr']:.4f} V, ladder top {values['ladder']:.4f} V, vbg {vbg:.4f} V")
    return out


def circuit_wake(ctx, temp, vdd):
    """The whole circuit's wake-up time (s) at code 18 from the wake bench's deck, as its post reads it."""
    netlist, _ = restore_tc(ctx.cells, temp, ctx.card)
    deck = "\n".join([
        f"Mikab wake-up at {temp:g} C, {vdd:g} V",
        set_conditions(ctx.header, temp, vdd),
        netlist,
        body(ROOT / "benches" / "wake.sp", ROOT, supplied=ctx.cells),
        ".end",
    ])
    tag = f"wake_t{temp:g}_v{vdd:g}"
    stdout = run(deck, ctx.folder / tag, "wake")
    temperature.check(stdout, netlist, temp, sweep=True)
    lines = wake_figures(read_wrdata(ctx.folder / tag / "wake.dat"), vdd)
    found = [line.split(" = ")[1] for line in lines if line.startswith("t_wake_us = ")]
    if len(found) != 1:
        raise RuntimeError(f"the whole circuit did not settle at {temp:g} C: {lines}")
    return float(found[0]) * 1e-6


def circuit_point(ctx, code, temp, vdd, log=print):
    """The whole circuit at one code, temperature and supply: the four outputs, settled."""
    netlist, _ = restore_tc(ctx.cells, temp, ctx.card)
    deck = "\n".join([
        f"Mikab trim point, code {code}, {temp:g} C, {vdd:g} V",
        set_conditions(ctx.header, temp, vdd),
        netlist,
        body(ROOT / "benches" / "trim_point.sp", ROOT, code_bits(code), supplied=ctx.cells),
        ".end",
    ])
    tag = f"code{code}_t{temp:g}_v{vdd:g}"
    stdout = run(deck, ctx.folder / tag, "point")
    temperature.check(stdout, netlist, temp, sweep=True)
    data = read_wrdata(ctx.folder / tag / "point.dat")
    stop = data["time"][-1]
    values = {name: window_mean(data["time"], data[name], stop - 1e-6, stop) for name in OUTPUTS}
    log(f"* code {code:2d} at {temp:5g} C, {vdd:.2f} V: " + ", ".join(f"{n} {v * 1e6:.4f} uA" for n, v in values.items()))
    return values
