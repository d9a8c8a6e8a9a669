"""Noise bench: .noise of isrc0 from 1 Hz to 100 kHz, with and without the res_xhigh_po body noise.

ngspice gives the res_xhigh_po body no noise, so the reported figure comes from a
copy of the netlist in which a noise twin stands across every body. The figure
of the plain netlist is printed beside it.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import body, from_signoff, nodesets, outputs_on, run, split_control  # noqa: E402
from mikab.netlist import add_body_noise, read_card  # noqa: E402

SHEET = {"low": 1700.0, "high": 2300.0}


def total(stdout):
    found = re.findall(r"^onoise_total\s*=\s*(\S+)", stdout, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit("no onoise_total printed")
    return float(found[0])


def main():
    folder, header, cells = from_signoff()
    temp = float(os.environ["SIGNOFF_TEMP"])
    sheet = SHEET.get(os.environ.get("SIGNOFF_RES", ""), 2000.0)
    bench = body(ROOT / "benches" / "noise.sp", ROOT, supplied=cells)

    circuit, control = split_control(cells + "\n" + bench)
    circuit = "\n".join(["Mikab noise", header, circuit])
    seeds = nodesets(circuit, folder / "settle")
    plain = run("\n".join([circuit, *seeds, control, ".end"]), folder / "plain", "noise")
    noisy, count = add_body_noise(circuit, temp, sheet, read_card(os.environ["PDK_ROOT"]))
    added = run("\n".join([noisy, *seeds, control, ".end"]), folder / "bodies", "noise")

    for stdout in (plain, added):
        outputs_on(stdout)
        temperature.check(stdout, cells, temperature.corner_temp())

    print(f"* {count} res_xhigh_po bodies given their thermal noise by twins")
    print(f"in_rms_na_plain = {total(plain) * 1e9:.4f}")
    print(f"in_rms_na = {total(added) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
