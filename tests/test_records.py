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
