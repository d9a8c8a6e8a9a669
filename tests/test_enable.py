from pathlib import Path

from mikab.netlist import flatten, nodes

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("mikab_bias", "mikab_bgr", "mikab_qualifier", "mikab_uvlo", "mikab_startup", "mikab_core", "mikab_ota",
         "mikab_ready", "mikab_vi", "mikab_mirror")


def flat_top():
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    return [line.split() for line in flatten(text, "mikab_bias").splitlines()[1:-1]]


def touching(lines, net):
    """(device, terminal index) of every element with a terminal on net."""
    found = []
    for tokens in lines:
        for index, position in enumerate(nodes(tokens)):
            if tokens[position] == net:
                found.append((tokens[0], index))
    return found


def test_raw_en_reaches_only_the_qualifier_gates():
    found = touching(flat_top(), "en")
    assert found, "nothing sees en"
    for device, terminal in found:
        assert device.startswith("xbgr_xqualifier_"), device
        assert terminal == 1, f"{device} has en on terminal {terminal}, not its gate"


def test_every_clamp_takes_the_qualified_enable():
    lines = flat_top()
    enq = {device for device, _ in touching(lines, "enq")}
    enb = {device for device, _ in touching(lines, "enb")}
    for clamp in ("xbgr_xota1_xclx", "xvi_xota2_xclx", "xmirror_xclampp"):
        assert clamp in enq
    for clamp in ("xbgr_xstartup_xcnb", "xbgr_xstartup_xcvng", "xbgr_xstartup_xenpn", "xmirror_xclampn"):
        assert clamp in enb


def test_a_stray_en_is_found():
    # the same check on a copy whose mirror clamp is left on raw en, as before the qualifier
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    text = text.replace("xmirror vdda vssa enq enb", "xmirror vdda vssa en enb")
    lines = [line.split() for line in flatten(text, "mikab_bias").splitlines()[1:-1]]
    assert ("xmirror_xclampp", 1) in touching(lines, "en")
