import os
import sys
from pathlib import Path

import pytest

from mikab.netlist import break_touching, flatten, read_card, restore_tc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT / "benches"))


def cell(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


REFERENCE = ("mikab_qualifier", "mikab_uvlo", "mikab_startup", "mikab_core", "mikab_ota", "mikab_ready")


def flat_reference():
    return flatten("\n".join(cell(name) for name in ("mikab_bgr", *REFERENCE)), "mikab_bgr")


def test_rule_moves_exactly_the_output_stage():
    _, moved = break_touching(flat_reference(), "mikab_bgr", "pg", "pg_loop", "xota1_")
    assert sorted(moved) == ["xota1_xcc", "xota1_xdrv", "xota1_xsink"]


def test_rule_finds_nothing_on_the_hierarchy():
    with pytest.raises(ValueError):
        break_touching(cell("mikab_bgr"), "mikab_bgr", "pg", "pg_loop", "xota1_")


def test_flat_copy_keeps_every_device():
    flat = flat_reference().splitlines()
    devices = sum(len([l for l in cell(name).splitlines() if l.lower().startswith("x")]) for name in REFERENCE)
    assert len(flat) - 2 == devices
    assert any(line.startswith("xcore_xq1 vssa vssa xcore_ea ") for line in flat)


def test_flat_break_agrees_with_the_instance_break(tmp_path):
    import loop

    card = read_card(PDK_ROOT)
    header = (CASES / "header_tt.spice").read_text().replace("KIT", f"{PDK_ROOT}/sky130A")
    others = "\n".join(restore_tc(cell(name), 27, card)[0] for name in ("mikab_vi", "mikab_mirror", "mikab_ota"))
    hierarchy = "\n".join(restore_tc(cell(name), 27, card)[0] for name in REFERENCE if name != "mikab_ota") + "\n" + others
    flat = restore_tc(flat_reference(), 27, card)[0] + "\n" + others
    deck = ROOT / "benches" / "core_loop.sp"
    before = loop.measure(tmp_path / "instance", header, hierarchy, deck, "mikab_bgr", "xota1", "pg", 27)
    after = loop.measure(tmp_path / "touching", header, flat, deck, "mikab_bgr", ("touching", "xota1_"), "pg", 27)
    assert after["pm_deg"] == pytest.approx(before["pm_deg"], abs=1.0)
    assert after["ugf_mhz"] == pytest.approx(before["ugf_mhz"], rel=0.05)
