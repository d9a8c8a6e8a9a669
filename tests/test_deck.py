import pytest

from mikab.deck import body, inline, last_point, outputs_on, set_conditions

HEADER = "* run at tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_set_conditions():
    text = set_conditions(HEADER, temp=-20, vdd=1.62)
    assert ".temp -20" in text and ".param vdd=1.62" in text and ".temp 27" not in text


def test_set_conditions_missing_line_fails():
    with pytest.raises(ValueError):
        set_conditions(HEADER.replace(".temp 27\n", ""), temp=85)


def test_inline_nested(tmp_path):
    (tmp_path / "b.spice").write_text("Rb b 0 1k\n")
    (tmp_path / "a.spice").write_text('Ra a 0 1k\n.include "b.spice"\n')
    assert inline(f".include {tmp_path / 'a.spice'}\nV1 a 0 1\n", tmp_path).splitlines() == ["Ra a 0 1k", "Rb b 0 1k", "V1 a 0 1"]


def test_inline_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inline(".include none.spice\n", tmp_path)


def test_body_replaces_parameters(tmp_path):
    (tmp_path / "f.spice").write_text(".param trim4=1 trim3=0\nE4 d 0 vdda 0 {trim4}\n")
    (tmp_path / "deck.sp").write_text("title\n.include f.spice\nV1 a 0 1\n.end\n")
    text = body(tmp_path / "deck.sp", tmp_path, {"trim4": 0, "trim3": 1})
    assert ".param trim4=0 trim3=1" in text and ".end" not in text.split()


def test_body_unknown_parameter_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.param trim4=1\n.end\n")
    with pytest.raises(ValueError):
        body(tmp_path / "deck.sp", tmp_path, {"trim9": 1})


def test_last_point_of_raw(tmp_path):
    raw = tmp_path / "s.raw"
    raw.write_text(
        "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\n"
        "Values:\n 0\t0.0\n\t1.0\n\t2.0\n\n 1\t1e-6\n\t1.5\n\t-3.0\n"
    )
    assert last_point(raw) == {"v(a)": 1.5}


def test_last_point_garbled(tmp_path):
    raw = tmp_path / "s.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(ValueError):
        last_point(raw)


def test_outputs_on():
    text = "src0 = 1.0e-05\nsrc1 = 1.0e-05\nsnk0 = -1.0e-05\nsnk1 = 9.9e-06\n"
    assert outputs_on(text)["snk0"] == -1e-05
    with pytest.raises(RuntimeError):
        outputs_on(text.replace("9.9e-06", "2.5e-04"))
    with pytest.raises(RuntimeError):
        outputs_on(text.replace("snk1 = 9.9e-06\n", ""))


def test_body_skips_an_include_the_netlist_supplies(tmp_path):
    (tmp_path / "ref.spice").write_text(".subckt ref a b\nR1 a b 1k\n.ends ref\n")
    (tmp_path / "top.spice").write_text(".subckt top a\nx1 a 0 ref\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.include ref.spice\n.include top.spice\n.end\n")
    supplied = ".subckt ref a b\nR9 a b 2k\n.ends ref\n"
    text = body(tmp_path / "deck.sp", tmp_path, supplied=supplied)
    assert "R1 a b 1k" not in text and ".subckt top a" in text
    assert "R1 a b 1k" in body(tmp_path / "deck.sp", tmp_path)


def test_body_refuses_a_partly_supplied_include(tmp_path):
    (tmp_path / "two.spice").write_text(".subckt ref a b\n.ends ref\n.subckt other a\n.ends other\n")
    (tmp_path / "deck.sp").write_text("title\n.include two.spice\n.end\n")
    with pytest.raises(ValueError):
        body(tmp_path / "deck.sp", tmp_path, supplied=".subckt ref a b\n.ends ref\n")
