"""Supply current of each block, for the datasheet: `make branches` prints an rst table.

The whole circuit runs the wake bench's deck at tt on the restored schematics (the reference
too, so that its inner blocks can be split), with each block's vdda pin fed through its own
0 V source. The table is read from the last microsecond before en falls.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab.waveform import read_wrdata, window_mean  # noqa: E402

OUT = ROOT / "build" / "branches"
# (parent, instance) whose vdda pin gets a sense source; the first token after the name is vdda
SPLIT = {
    "mikab_bias": ("xbgr", "xvi", "xmirror"),
    "mikab_bgr": ("xqualifier", "xuvlo", "xstartup", "xcore", "xota1", "xready"),
}
NAMES = {
    "xvi": "converter (OTA2, MPV, Rvi)", "xmirror": "mirror bank, less the sourced outputs",
    "xqualifier": "enable qualifier", "xuvlo": "under-voltage lock-out", "xstartup": "start-up",
    "xcore": "core (MP1 to MP3)", "xota1": "OTA1", "xready": "ready",
}


def split(text, parent, instances):
    """The parent's text with each instance's vdda on a net of its own, fed by a 0 V source."""
    lines, sources = [], []
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", parent]:
            inside = True
        elif inside and tokens and tokens[0] == ".ends":
            lines += sources
            inside = False
        elif inside and tokens and tokens[0] in instances:
            if tokens[1] != "vdda":
                raise ValueError(f"{tokens[0]} does not take vdda first")
            tokens[1] = f"vdda_{tokens[0]}"
            sources.append(f"Vsupply_{tokens[0]} vdda vdda_{tokens[0]} 0")
            line = " ".join(tokens)
        lines.append(line)
    if len(sources) != len(instances):
        raise ValueError(f"{parent}: found {len(sources)} of {len(instances)} instances")
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    bias = split((ROOT / "cells" / "mikab_bias.spice").read_text(), "mikab_bias", SPLIT["mikab_bias"])
    bgr = split((ROOT / "build" / "schematic" / "netlists" / "tt" / "mikab_bgr.spice").read_text(),
                "mikab_bgr", SPLIT["mikab_bgr"])
    (OUT / "mikab_bias.spice").write_text(bias)
    (OUT / "mikab_bgr.spice").write_text(bgr)

    # ngspice names a source inside a subcircuit with its letter first
    probes = [f"v.xdut.vsupply_{name}" for name in SPLIT["mikab_bias"]]
    probes += [f"v.xdut.xbgr.vsupply_{name}" for name in SPLIT["mikab_bgr"]]
    deck = (ROOT / "benches" / "wake.sp").read_text()
    deck = deck.replace(".include cells/mikab_bgr.spice\n", f".include {OUT / 'mikab_bgr.spice'}\n")
    deck = deck.replace(".include cells/mikab_bias.spice\n", f".include {OUT / 'mikab_bias.spice'}\n")
    saves = " ".join(f"{p}#branch" for p in probes)
    deck = re.sub(r"^\.save ", f".save {saves} ", deck, count=1, flags=re.MULTILINE)
    deck = re.sub(r"^(wrdata wake\.dat .*)$", lambda m: m.group(1) + " " + saves, deck, count=1, flags=re.MULTILINE)
    (OUT / "branches.sp").write_text(deck)
    config = OUT / "branches.toml"
    # the reference is left out of the cells, so that the deck's split copy of it is kept
    text = (ROOT / "signoff" / "mikab.toml").read_text()
    text = re.sub(r'\[\[cell\]\]\nname = "mikab_bgr"\n.*?\n\n', "", text, count=1, flags=re.DOTALL)
    config.write_text(text.split("\n[[fault]]")[0] + '\n[[bench]]\nname = "branches"\n'
                      f'deck = "{(OUT / "branches.sp").relative_to(ROOT)}"\n')
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "branches", "--corner", "tt", "--samples", "0",
               "--out", str((OUT / "run").relative_to(ROOT))]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)

    data = read_wrdata(OUT / "run" / "spec" / "branches" / "tt" / "wake.dat")
    t = data["time"]
    stop = 44.9e-6

    def mean(name):
        return window_mean(t, data[name], stop - 1e-6, stop)

    rows = []
    for probe in probes:
        name = probe.rsplit("_", 1)[1]
        if name == "xbgr":
            continue
        rows.append((NAMES[name], mean(f"{probe}#branch")))
    sourced = mean("src0") + mean("src1")
    rows = [(label, value - sourced if label.startswith("mirror") else value) for label, value in rows]
    total = mean("isupply") - sourced
    print(f".. Printed by `make branches` (doc/branches.py): ``{' '.join(command)}``.")
    print()
    print(".. list-table::\n   :header-rows: 1\n\n   * - block\n     - uA at tt")
    for label, value in rows:
        print(f"   * - {label}\n     - {value * 1e6:.2f}")
    print(f"   * - total, outputs excluded\n     - {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
