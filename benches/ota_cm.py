"""OTA input-range bench: gain of each OTA against its input level, at the working circuit's bias.

The whole circuit is first brought up in a transient, which gives each OTA's
operating input level, the level its output drives (pg or vpg) and nbias. A copy
of each OTA (OTA1 at mikab_ota's defaults, OTA2 with its instance's parameters) is then
biased from that nbias, and a 1 MH feedback holds its output at the driven level for any
input level, while a 1 V AC signal through 1 mF on the inverting input gives the open-loop
gain at 10 Hz and at 100 kHz. A 1 GH and 1 F pair put twenty decades into the matrix, and
OTA2's 100 kHz gain then jumped between 0 and 50 dB from one level to the next. An edge is where either gain falls 3 dB below its value at the operating
level, or where the output can no longer be held within 50 mV.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import PRINT_TEMPERATURE, body, from_signoff, run, settled  # noqa: E402
from mikab.netlist import instance_line  # noqa: E402
from mikab.waveform import common_mode_edges  # noqa: E402

# OTA, parent subcircuit, instance, the net it drives and its operating input net, as the top level sees them.
# OTA1 is mikab_ota at its defaults, and the drawn reference's flat extraction has no instance to read.
OTAS = (
    ("ota1", None, None, "xdut.xbgr.pg", "xdut.vbg"),
    ("ota2", "mikab_vi", "xota2", "xdut.vpg", "xdut.vbg"),
)
CURRENTS = ("i(vsense0)", "i(vsense1)", "i(vsense2)", "i(vsense3)")
STEP = 0.01


def main():
    folder, header, cells = from_signoff()
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = body(ROOT / "benches" / "ota_cm.sp", ROOT, supplied=cells)

    # operating levels of the working circuit
    nets = sorted({net for ota in OTAS for net in ota[3:]} | {"xdut.nbias"})
    levels_on = settled("\n".join(["Mikab OTA input range, operating levels", header, cells, bench]), folder / "settle", [*nets, *CURRENTS])
    currents = [abs(levels_on[name]) for name in CURRENTS]
    for name, value in zip(CURRENTS, currents):
        print(f"* {name} settled at {value * 1e6:.4f} uA")
    if not all(5e-6 < value < 20e-6 for value in currents):
        raise SystemExit("the circuit did not come up to its on state")

    # test copies of the two OTAs
    lines = [
        "Vsupply vdda 0 dc {vdd}",
        "Ven en 0 dc {vdd}",
        "Venb enb 0 dc 0",
        f"Vnbias nbias 0 dc {levels_on['xdut.nbias']:.6g}",
    ]
    for name, parent, instance, out_net, _ in OTAS:
        tokens = instance_line(cells + "\n" + bench, parent, instance) if parent else []
        params = " ".join(t for t in tokens if "=" in t)
        lines += [
            f"X{name} vdda 0 en enb inp_{name} inn_{name} out_{name} nbias mikab_ota {params}",
            f"Vtarget_{name} target_{name} 0 dc {levels_on[out_net]:.6g}",
            f"Vcm_{name} inp_{name} 0 dc 0.7",
            f"Bfb_{name} fb_{name} 0 v=v(out_{name})+v(inp_{name})-v(target_{name})",
            f"Lfb_{name} fb_{name} inn_{name} 1Meg",
            f"Cac_{name} inn_{name} ac_{name} 1m",
            f"Vac_{name} ac_{name} 0 dc 0 ac 1",
        ]
    levels = np.round(np.arange(0.1, vdd - 0.1 + STEP / 2, STEP), 4)
    lines.append(f".include {ROOT / 'benches' / 'temperature.spice'}")
    control = [".control", "set num_threads=1", "op", *PRINT_TEMPERATURE, "destroy all"]
    for index, level in enumerate(levels):
        for name, *_ in OTAS:
            control.append(f"alter vcm_{name} dc = {level:g}")
        control.append("ac dec 1 10 100k")
        for name, *_ in OTAS:
            control.append(f"let g_{name} = db(mag(v(out_{name})))")
            control.append(f"let low_{name} = g_{name}[0]")
            control.append(f"let high_{name} = g_{name}[4]")
            control.append(f"echo gain_{name} {index} $&low_{name} $&high_{name}")
        control.append("op")
        for name, *_ in OTAS:
            control.append(f"echo hold_{name} {index} $&v(out_{name}) $&v(target_{name})")
        control.append("destroy all")
    control.append(".endc")
    stdout = run("\n".join(["Mikab OTA input range, sweep", header, cells, *lines, *control, ".end"]), folder, "ota_cm")

    temperature.check(stdout, cells, temperature.corner_temp())
    margins = []
    for name, _, _, _, in_net in OTAS:
        gains = re.findall(rf"^gain_{name} (\d+) (\S+) (\S+)$", stdout, re.MULTILINE)
        holds = re.findall(rf"^hold_{name} (\d+) (\S+) (\S+)$", stdout, re.MULTILINE)
        if len(gains) != len(levels) or len(holds) != len(levels):
            raise SystemExit(f"{name}: sweep printed {len(gains)} gains and {len(holds)} holds for {len(levels)} levels")
        operating = levels_on[in_net]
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
