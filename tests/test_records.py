import pytest

from mikab.records import bench_lines, row_lines

OUTPUT = """wake ss_hot: sim_temp=85, corner_temp=85, i_src0_ua=10.2, t_wake_us=2.5, peak_pct=104.1
core_loop ss_hot: the command of bench core_loop exited with 1: RuntimeError: ngspice failed
wake tt mismatch: i_src0_ua=9.5..10.6(sigma 0.22), failures=0..0(sigma 0)
row wake_time, met: 2.5 us (at most 5) at ss_hot
row core_loop_margin, not measured: 1 of 1 runs gave no value
"""


def test_figures_of_a_bench():
    figures, error = bench_lines(OUTPUT, "wake", "ss_hot")
    assert error is None and figures["t_wake_us"] == "2.5" and figures["peak_pct"] == "104.1"


def test_a_failed_bench_is_an_error_not_a_figure():
    figures, error = bench_lines(OUTPUT, "core_loop", "ss_hot")
    assert figures is None and "exited with 1" in error


@pytest.mark.parametrize("bench,corner", [("toggle", "ss_hot"), ("wake", "tt")])
def test_missing_line_is_an_error(bench, corner):
    assert bench_lines(OUTPUT, bench, corner)[0] is None


def test_mismatch_line():
    figures, _ = bench_lines(OUTPUT, "wake", "tt", mismatch=True)
    assert figures["i_src0_ua"] == "9.5..10.6(sigma 0.22)" and figures["failures"] == "0..0(sigma 0)"


def test_rows_keep_their_status():
    assert row_lines(OUTPUT) == [
        ("wake_time", "met", "2.5 us (at most 5) at ss_hot"),
        ("core_loop_margin", "not measured", "1 of 1 runs gave no value"),
    ]


def test_cut_line_keeps_its_first_figures():
    output = "toggle tt: failures=0, peak_pct=105.99, starts=10, start1_src0_ua=10.115 and 26 more\n"
    figures, error = bench_lines(output, "toggle", "tt")
    assert error is None
    assert figures["failures"] == "0" and figures["peak_pct"] == "105.99"
    assert figures["start1_src0_ua"] == "10.115"


from mikab.records import schematic_config  # noqa: E402

CONFIG_TEXT = """include = "signoff/mikab.limits.toml"
[[cell]]
name = "mikab_bgr"
netlist = "build/netlists/{corner}/mikab_bgr.spice"
[[bench]]
command = "python3 benches/loop.py benches/core_loop.sp mikab_bgr --touching xota1_ pg"

# Planted circuit fault
[[fault]]
name = "kick_reference_width"
"""


def test_schematic_config_swaps_the_reference_and_drops_faults():
    text = schematic_config(CONFIG_TEXT)
    assert 'netlist = "build/schematic/netlists/{corner}/mikab_bgr.spice"' in text
    assert "build/netlists/{corner}/mikab_bgr.spice" not in text
    assert "core_loop.sp mikab_bgr xota1 pg" in text and "--touching" not in text
    assert "[[fault]]" not in text and "kick_reference_width" not in text and "Planted" not in text


def test_schematic_config_refuses_a_configuration_it_cannot_swap():
    with pytest.raises(ValueError):
        schematic_config(CONFIG_TEXT.replace("build/netlists/{corner}/mikab_bgr.spice", "elsewhere.spice"))


from mikab.records import corner_table  # noqa: E402


def test_corner_table_puts_each_value_under_its_corner():
    values = "row,where,value,unit,netlist\nwake_time,tt,2.2557,us,configured\nwake_time,ss_cold,3.0013,us,configured\n" \
             "supply_current,tt,35.9556,uA,configured\n"
    lines = corner_table(values)
    text = "\n".join(lines)
    assert "     - tt\n     - ss_cold" in text
    assert "   * - wake_time\n     - 2.2557 us\n     - 3.0013 us" in text
    assert "   * - supply_current\n     - 35.956 uA\n     - " in text


def test_corner_table_refuses_an_empty_record():
    with pytest.raises(ValueError):
        corner_table("row,where,value,unit,netlist\n")


from mikab import records  # noqa: E402

GOOD = {
    "tt": "toggle tt mismatch: failures=0, peak_pct=100.1..118.3(sigma 4.3)\n"
          "ramp_fast tt mismatch: failures=0, peak_pct=114.1..154.4(sigma 8.6)\n"
          "glitch_sweep tt mismatch: failures=0, peak_pct=100.2..112.5(sigma 2.1), ready_faults=0\n"
          "brownout_sweep tt mismatch: failures=0, peak_pct=101.0..120.4(sigma 3.3), ready_faults=0\n"
          "row startup_toggle_mismatch, met: 0 (at most 0) at tt sample 1\n",
    "ss_cold": "wake ss_cold mismatch: t_wake_us=2.84..3.80(sigma 0.21)\nrow wake_time, met: 2.98 us (at most 5) at ss_cold\n",
    "ff_hot": "wake ff_hot mismatch: t_wake_us=1.04..1.56(sigma 0.12)\nrow wake_time, met: 1.29 us (at most 5) at ff_hot\n",
}


def fake_run(outputs):
    def run(command, log):
        return outputs[command[command.index("--corner") + 1]]
    return run


def test_mismatch_record_passes_when_every_bench_printed(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "run", fake_run(GOOD))
    monkeypatch.setattr(records, "RECORDS", tmp_path)
    assert records.main(["mismatch"]) == 0
    text = (tmp_path / "mismatch.rst").read_text()
    assert "101.0..120.4(sigma 3.3)" in text and "FAILED" not in text


def test_mismatch_record_keeps_a_failed_bench_and_fails(monkeypatch, tmp_path):
    broken = dict(GOOD, ff_hot="wake ff_hot mismatch: the post of bench wake exited with 1: ValueError\n")
    monkeypatch.setattr(records, "run", fake_run(broken))
    monkeypatch.setattr(records, "RECORDS", tmp_path)
    assert records.main(["mismatch"]) == 1
    assert "FAILED" in (tmp_path / "mismatch.rst").read_text()


def test_timed_out_samples_are_an_error_not_figures():
    output = ("glitch_sweep tt mismatch: 8 of 20 runs failed: ngspice had not finished after 30 minutes "
              "(patience = 3 triples every time-out); see run.log\n")
    figures, error = bench_lines(output, "glitch_sweep", "tt", mismatch=True)
    assert figures is None and "8 of 20 runs failed" in error
