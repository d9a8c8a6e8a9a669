import os
from pathlib import Path

import pytest

from mikab.netlist import XHIGH_BASE, _drawn_length, read_card, restored_temps
from mikab.restore import corners

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "mikab_bgr.spice"
CORNERS = corners(ROOT / "signoff" / "mikab.limits.toml", ROOT / "crossings" / "mikab_crossings.toml")
CARD = read_card(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_copy_is_the_extraction_but_for_resistor_lengths(corner):
    copy_path = ROOT / "build" / "netlists" / corner / "mikab_bgr.spice"
    extracted = [l for l in EXTRACTED.read_text().splitlines() if not l.startswith("*")]
    copy = [l for l in copy_path.read_text().splitlines() if not l.startswith("*")]
    assert restored_temps(copy_path.read_text()) == {"mikab_bgr": CORNERS[corner]}
    assert len(copy) == len(extracted)
    changed = 0
    for original, restored in zip(extracted, copy):
        if original == restored:
            continue
        a, b = original.split(), restored.split()
        assert any(t.startswith(XHIGH_BASE) for t in a), original
        assert len(a) == len(b)
        for x, y in zip(a, b):
            if x != y:
                assert x.startswith("l=") and _drawn_length(y[2:], CARD) == x[2:]
        changed += 1
    resistors = sum(1 for line in extracted if XHIGH_BASE in line)
    assert changed == resistors > 0
