"""Loop-gain bench: opens one OTA output in a copy of the netlist and injects there twice (Middlebrook).

usage: python3 benches/loop.py DECK SUBCKT INSTANCE NET
The deck drives the series source `vinj` between NET and NET_loop and the shunt source `iinj` into NET.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import body, from_signoff, nodesets, outputs_on, run, split_control  # noqa: E402
from mikab.netlist import break_loop  # noqa: E402
from mikab.waveform import loop_gain, phase_margin, read_wrdata  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    deck_path, subckt, instance, net = argv
    folder, header, cells = from_signoff()

    bench = body(ROOT / deck_path, ROOT)
    everything = break_loop(cells + "\n" + bench, subckt, instance, net, f"{net}_loop")
    circuit, control = split_control(everything)
    circuit = "\n".join([f"Mikab loop gain at {net}", header, circuit])
    seeds = nodesets(circuit, folder / "settle")
    stdout = run("\n".join([circuit, *seeds, control, ".end"]), folder, "loop")
    temperature.check(stdout, cells, temperature.corner_temp())

    # the operating point must be the on state
    for name, value in outputs_on(stdout).items():
        print(f"op_{name}_ua = {value * 1e6:.4f}")

    voltage = read_wrdata(folder / "voltage.dat")
    current = read_wrdata(folder / "current.dat")
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise SystemExit("the two injections used different frequencies")
    gain = loop_gain(
        voltage["va_re"] + 1j * voltage["va_im"],
        voltage["vb_re"] + 1j * voltage["vb_im"],
        current["ia_re"] + 1j * current["ia_im"],
    )
    unity, margin = phase_margin(voltage["frequency"], gain)
    print(f"dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"ugf_mhz = {unity / 1e6:.4f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
