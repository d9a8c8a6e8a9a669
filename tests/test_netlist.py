import os
import subprocess
from pathlib import Path

import pytest

from mikab.netlist import BodyCard, break_loop, read_card, restore_tc
from mikab.restore import corners

CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CARD = BodyCard(tc1="-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs", tc2="2.7e-6", tnom=25.0, length_offset=0.0592)

CELL = """* cell
.subckt cell a b
xr1 a m b sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1
xr2 m b b sky130_fd_pr__res_xhigh_po_1p41
+ l=7.5
xm1 m a b b sky130_fd_pr__nfet_01v8 w=2 l=2
.ends cell
"""


def test_card_from_kit():
    assert read_card(PDK_ROOT) == CARD


def test_card_missing_kit(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_card(tmp_path / "nokit")


def test_restore_touches_only_xhigh_bodies():
    text, count = restore_tc(CELL, -20, CARD)
    assert count == 2
    assert "w=2 l=2" in text
    assert "l={0.0592+((20)-0.0592)*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(-20-25)" in text
    assert "l={0.0592+((7.5)-0.0592)*" in text


def test_restore_parameter_length():
    text, count = restore_tc("xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l={2*lr}\n", 85, CARD)
    assert count == 1 and "l={0.0592+((2*lr)-0.0592)*(1+" in text
    again, _ = restore_tc(text, -20, CARD)
    assert again == restore_tc("xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l={2*lr}\n", -20, CARD)[0]


def test_restore_again_at_other_temperature():
    once, _ = restore_tc(CELL, -20, CARD)
    again, _ = restore_tc(once, 85, CARD)
    direct, _ = restore_tc(CELL, 85, CARD)
    assert again == direct


@pytest.mark.parametrize("line", [
    "xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 mult=1",
    "xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l=lr",
    "xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l={}",
    "xr1 a b b sky130_fd_pr__res_xhigh_po w=1 l=20",
])
def test_restore_garbled_fails(line):
    with pytest.raises(ValueError):
        restore_tc(line + "\n", 27, CARD)


def expected_factor(temp, sheet):
    dt = temp - 25
    return 1 + (-1.47e-3 - 5e-7 * sheet) * dt + 2.7e-6 * dt * dt


@pytest.mark.parametrize("res,sheet", [("low", 1700), ("high", 2300)])
@pytest.mark.parametrize("temp", [-20, 85])
def test_restored_resistance_in_ngspice(tmp_path, res, sheet, temp):
    text, _ = restore_tc((CASES / "rcell.spice").read_text(), temp, read_card(PDK_ROOT))
    (tmp_path / "cell.spice").write_text(text)
    deck = (CASES / "resistor_tc.sp").read_text()
    deck = deck.replace("KIT", f"{PDK_ROOT}/sky130A").replace("RES", res).replace("TEMP", str(temp))
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    line = next(l for l in run.stdout.splitlines() if l.startswith("ratio = "))
    restored, plain = map(float, line.split()[2:4])
    # the heads keep their own coefficient in both, so the body factor shows to about 0.3%
    assert restored / plain == pytest.approx(expected_factor(temp, sheet), rel=3e-3)


def test_corners_of_limits():
    found = corners(Path(__file__).parents[1] / "signoff" / "mikab.limits.toml")
    assert found == {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}


def test_corners_missing(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners(path)


def test_break_loop_moves_one_pin():
    text = ".subckt top a b\nxota a b out n mikab_ota cc_w=5\nxcore out n core\n.ends top\n"
    broken = break_loop(text, "top", "xota", "out", "out_loop")
    assert "xota a b out_loop n mikab_ota cc_w=5" in broken
    assert "xcore out n core" in broken


@pytest.mark.parametrize("subckt,instance,net", [("top", "xnone", "out"), ("other", "xota", "out"), ("top", "xota", "zz"), ("top", "xota", "a")])
def test_break_loop_refuses(subckt, instance, net):
    text = ".subckt top a b\nxota a a out n mikab_ota\n.ends top\n"
    with pytest.raises(ValueError):
        break_loop(text, subckt, instance, net, "new")


def test_body_noise_twins():
    from mikab.netlist import add_body_noise
    text, count = add_body_noise(CELL, 27, 2000, CARD)
    assert count == 2
    twin = next(l for l in text.splitlines() if l.startswith("rnoise_xr1"))
    parts = twin.split()
    assert parts[1:3] == ["a", "m"]
    # 20 um of 0.35 um strip: 147 kOhm of body, as the kit reads, twin 1e4 times that at 1e4 times 300 K
    value = eval(parts[3].strip("{}"))
    assert value == pytest.approx(1e4 * 147.08e3, rel=1e-3)
    assert float(parts[4].split("=")[1]) == pytest.approx(9999 * 300.15, rel=1e-6)


def test_body_noise_follows_the_restored_length():
    from mikab.netlist import add_body_noise, restore_tc
    for temp in (-20, 85):
        restored, _ = restore_tc(CELL, temp, CARD)
        text, _ = add_body_noise(restored, temp, 2000, CARD)
        twin = next(l for l in text.splitlines() if l.startswith("rnoise_xr1"))
        sheet = {"sw_sky130_fd_pr__res_xhigh_po_rs": 2000}
        dt = temp - CARD.tnom
        factor = 1 + eval(CARD.tc1, sheet) * dt + float(CARD.tc2) * dt * dt
        assert eval(twin.split()[3].strip("{}"), sheet) == pytest.approx(1e4 * 147.08e3 * factor, rel=1e-3)
        assert factor < 0.9 if temp == 85 else factor > 1.1


def test_body_noise_needs_size():
    from mikab.netlist import add_body_noise
    with pytest.raises(ValueError):
        add_body_noise("xr1 a b c sky130_fd_pr__res_xhigh_po_9p99 l=2\n", 27, 2000, CARD)


def test_instance_line():
    from mikab.netlist import instance_line
    text = ".subckt top a b\nxota a b out\n+ n mikab_ota cc_w=5\n.ends top\n.subckt other a\nxota a mikab_ota\n.ends\n"
    assert instance_line(text, "top", "xota")[-2:] == ["mikab_ota", "cc_w=5"]
    with pytest.raises(ValueError):
        instance_line(text, "top", "xnone")



def test_subcircuit_defined_twice_is_refused():
    from mikab.netlist import instance_line, subckt_names

    twice = CELL + CELL
    assert subckt_names(CELL) == ["cell"]
    with pytest.raises(ValueError):
        subckt_names(twice)
    with pytest.raises(ValueError):
        break_loop(twice, "cell", "xm1", "m", "m_loop")
    with pytest.raises(ValueError):
        instance_line(twice, "cell", "xm1")
