import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402

HEADER = (Path(__file__).parent / "cases" / "header_tt.spice").read_text()


def test_with_mismatch_switches_and_seeds():
    text = blocks.with_mismatch(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7 method=gear" in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("drop", ["MC_MM_SWITCH", ".option seed"])
def test_with_mismatch_needs_both_lines(drop):
    header = "\n".join(line for line in HEADER.splitlines() if drop not in line)
    with pytest.raises(ValueError):
        blocks.with_mismatch(header, 7)


def test_code_bits():
    assert blocks.code_bits(18) == {"trim4": 1, "trim3": 0, "trim2": 0, "trim1": 1, "trim0": 0}
    assert blocks.code_bits(1) == {"trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 1}
    with pytest.raises(ValueError):
        blocks.code_bits(32)


def test_measures():
    stdout = "vr                  =  7.05e-01\nipass =  2.5e-06\nsim_temp = 27\n"
    assert blocks.measures(stdout, ["vr", "ipass"]) == {"vr": 0.705, "ipass": 2.5e-6}
    with pytest.raises(RuntimeError):
        blocks.measures(stdout, ["src0"])
    with pytest.raises(RuntimeError):
        blocks.measures(stdout + "vr = 0.7\n", ["vr"])
    with pytest.raises(ValueError):
        blocks.measures("vr = failed\n", ["vr"])


def test_core_probes_follow_the_netlist():
    assert blocks.core_probes("X3 a xcore_ea b")["ea"] == "v(xref.xcore_ea)"
    assert blocks.core_probes("xcore vdda vssa pg vbg tb nbias mikab_core")["ea"] == "v(xref.xcore.ea)"
