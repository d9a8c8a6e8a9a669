"""OTA input-range bench: gain of each OTA against its input level, beside the working circuit.

Each test OTA is a copy of the instance in its own loop (same parameters), biased
from the circuit's own nbias. A 1 GH feedback holds its output at the level the
real OTA drives (pg or vpg) for any input level, and a 1 V AC signal through 1 F
on the inverting input gives the open-loop gain at 10 Hz and at 100 kHz. An edge
is where either gain falls 3 dB below its value at the operating level, or where
the output can no longer be held within 50 mV.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab.deck import body, inline, nodesets, run  # noqa: E402
from mikab.netlist import instance_line  # noqa: E402
from mikab.waveform import common_mode_edges  # noqa: E402

# OTA, parent subcircuit, instance, its output net and its operating input net, as the top level sees them
OTAS = (
    ("ota1", "mikab_bgr", "xota1", "xdut.xbgr.pg", "xdut.vbg"),
    ("ota2", "mikab_vi", "xota2", "xdut.vpg", "xdut.vbg"),
)
OUTPUTS = ("src0", "src1", "snk0", "snk1")
STEP = 0.01


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_file = Path(os.environ["SIGNOFF_NETLIST"])
    cells = inline(cells_file.read_text(), cells_file.parent)
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = body(ROOT / "benches" / "ota_cm.sp", ROOT)
    levels = np.round(np.arange(0.1, vdd - 0.1 + STEP / 2, STEP), 4)

    lines = []
    for name, parent, instance, out_net, in_net in OTAS:
        tokens = instance_line(cells + "\n" + bench, parent, instance)
        params = " ".join(t for t in tokens if "=" in t)
        lines += [
            f"X{name} vdda 0 en xdut.enb inp_{name} inn_{name} out_{name} xdut.nbias mikab_ota {params}",
            f"Vcm_{name} inp_{name} 0 dc 0.7",
            f"Bfb_{name} fb_{name} 0 v=v(out_{name})+v(inp_{name})-v({out_net})",
            f"Lfb_{name} fb_{name} inn_{name} 1G",
            f"Cac_{name} inn_{name} ac_{name} 1",
            f"Vac_{name} ac_{name} 0 dc 0 ac 1",
        ]
    control = [
        ".control",
        "set num_threads=1",
        "op",
        "let src0 = i(vsense0)",
        "let src1 = i(vsense1)",
        "let snk0 = -i(vsense2)",
        "let snk1 = -i(vsense3)",
        "print src0 src1 snk0 snk1",
    ]
    for name, _, _, out_net, in_net in OTAS:
        control.append(f"echo operating_{name} $&v({in_net}) $&v({out_net})")
    for index, level in enumerate(levels):
        for name, *_ in OTAS:
            control.append(f"alter vcm_{name} dc = {level:g}")
        control.append("ac dec 1 10 100k")
        for name, *_ in OTAS:
            control.append(f"let g_{name} = db(mag(v(out_{name})))")
            control.append(f"echo gain_{name} {index} $&g_{name}[0] $&g_{name}[4]")
        control.append("op")
        for name, _, _, out_net, _ in OTAS:
            control.append(f"echo hold_{name} {index} $&v(out_{name}) $&v({out_net})")
    control.append(".endc")
    circuit = "\n".join(["Mikab OTA input range", header, cells, bench.rstrip(), *lines])
    seeds = nodesets(circuit, folder / "settle")
    stdout = run("\n".join([circuit, *seeds, *control, ".end"]), folder, "ota_cm")

    values = {}
    for line in stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in OUTPUTS:
            values[parts[0]] = float(parts[1])
    if sorted(values) != sorted(OUTPUTS) or not all(5e-6 < v < 20e-6 for v in values.values()):
        raise SystemExit(f"operating point is not the on state: {values}")

    margins = []
    for name, *_ in OTAS:
        found = re.findall(rf"^operating_{name} (\S+) (\S+)$", stdout, re.MULTILINE)
        gains = re.findall(rf"^gain_{name} (\d+) (\S+) (\S+)$", stdout, re.MULTILINE)
        holds = re.findall(rf"^hold_{name} (\d+) (\S+) (\S+)$", stdout, re.MULTILINE)
        if len(found) != 1 or len(gains) != len(levels) or len(holds) != len(levels):
            raise SystemExit(f"{name}: sweep printed {len(gains)} gains and {len(holds)} holds for {len(levels)} levels")
        operating = float(found[0][0])
        low_gain = np.array([float(g[1]) for g in gains])
        high_gain = np.array([float(g[2]) for g in gains])
        holding = np.array([abs(float(h[1]) - float(h[2])) < 0.05 for h in holds])
        low, high = common_mode_edges(levels, [low_gain, high_gain], holding, operating)
        margin = min(operating - low, high - operating)
        margins.append(margin)
        print(f"{name}_level_v = {operating:.4f}")
        print(f"{name}_low_v = {low:.4f}")
        print(f"{name}_high_v = {high:.4f}")
        print(f"{name}_margin_mv = {margin * 1000:.1f}")
    print(f"margin_mv = {min(margins) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
