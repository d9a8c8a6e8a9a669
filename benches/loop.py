"""Loop-gain bench: opens one OTA output in a copy of the netlist and injects there twice (Middlebrook).

usage: python3 benches/loop.py [--with CELLS] DECK SUBCKT INSTANCE NET
       python3 benches/loop.py [--with CELLS] DECK SUBCKT --touching PREFIX NET
The first form moves the NET pin of one instance; the second, for a flat extraction, moves
NET on every element of SUBCKT that also touches a net named PREFIX*.
The deck drives the series source `vinj` between NET and NET_loop and the shunt source `iinj` into NET.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikab import temperature  # noqa: E402
from mikab.deck import body, from_signoff, nodesets, outputs_on, run, split_control  # noqa: E402
from mikab.netlist import break_loop, break_touching, subckt_names  # noqa: E402
from mikab.waveform import loop_gain, phase_margin, read_wrdata  # noqa: E402


def open_loop(text, subckt, where, net):
    """The netlist with the loop opened at net; where is an instance name or ("touching", PREFIX)."""
    if isinstance(where, tuple):
        opened, moved = break_touching(text, subckt, net, f"{net}_loop", where[1])
        print("* moved to the driver side: " + " ".join(moved))
        return opened
    return break_loop(text, subckt, where, net, f"{net}_loop")


def main(argv):
    # --with CELLS: the restored schematics of these cells join signoff's netlist, which is then
    # Magic's extraction of the drawn reference, without the resistors' coefficient
    joined = []
    if len(argv) > 2 and argv[0] == "--with":
        joined, argv = argv[1].split(","), argv[2:]
    if len(argv) == 5 and argv[2] == "--touching":
        deck_path, subckt, _, prefix, net = argv
        where = ("touching", prefix)
    elif len(argv) == 4:
        deck_path, subckt, where, net = argv
    else:
        sys.exit(__doc__)
    folder, header, cells = from_signoff()
    plain = []
    if joined:
        plain = subckt_names(cells)
        corner = os.environ["SIGNOFF_CORNER"]
        cells += "".join("\n" + (ROOT / "build" / "netlists" / corner / f"{cell}.spice").read_text() for cell in joined)

    figures = measure(folder, header, cells, ROOT / deck_path, subckt, where, net, temperature.corner_temp(), plain)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def measure(folder, header, cells, deck_path, subckt, where, net, temp, plain=()):
    """Figures of one double injection: operating currents, DC loop gain, crossover and phase margin."""
    bench = body(deck_path, ROOT, supplied=cells)
    everything = open_loop(cells + "\n" + bench, subckt, where, net)
    circuit, control = split_control(everything)
    circuit = "\n".join([f"Mikab loop gain at {net}", header, circuit])
    seeds = nodesets(circuit, Path(folder) / "settle")
    stdout = run("\n".join([circuit, *seeds, control, ".end"]), folder, "loop")
    temperature.check(stdout, cells, temp, plain=plain)

    # the operating point must be the on state
    figures = {f"op_{name}_ua": value * 1e6 for name, value in outputs_on(stdout).items()}

    voltage = read_wrdata(Path(folder) / "voltage.dat")
    current = read_wrdata(Path(folder) / "current.dat")
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise SystemExit("the two injections used different frequencies")
    gain = loop_gain(
        voltage["va_re"] + 1j * voltage["va_im"],
        voltage["vb_re"] + 1j * voltage["vb_im"],
        current["ia_re"] + 1j * current["ia_im"],
    )
    unity, margin = phase_margin(voltage["frequency"], gain)
    figures["dc_gain_db"] = 20 * np.log10(abs(gain[0]))
    figures["ugf_mhz"] = unity / 1e6
    figures["pm_deg"] = margin
    return figures


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
