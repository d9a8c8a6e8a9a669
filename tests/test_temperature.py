import pytest

from mikab import temperature
from mikab.netlist import restore_tc, restored_temps
from tests.test_netlist import CARD, CELL

PRINTED = "sim_temp = -2.000000e+01\ncorner_temp = -2.000000e+01\n"


def restored(temp):
    return restore_tc(CELL, temp, CARD)[0]


def test_matching_run_passes():
    assert temperature.check(PRINTED, restored(-20), -20) == -20


def test_marks_follow_a_second_restore():
    assert restored_temps(restore_tc(restored(-20), 85, CARD)[0]) == {"cell": 85}


@pytest.mark.parametrize("stdout,netlist,expected", [
    # a temperature moved inside the corner: simulated at 85, corner and copy at -20
    ("sim_temp = 85\ncorner_temp = -20\n", -20, -20),
    # the corner and the run agree, the copy was restored for another corner
    (PRINTED, 27, -20),
    # the run is meant for 27 C
    (PRINTED, -20, 27),
])
def test_any_disagreement_fails(stdout, netlist, expected):
    with pytest.raises(ValueError):
        temperature.check(stdout, restored(netlist), expected)


def test_sweep_point_skips_only_corner_temp():
    stdout = "sim_temp = 85\ncorner_temp = 27\n"
    assert temperature.check(stdout, restored(85), 85, sweep=True) == 85
    with pytest.raises(ValueError):
        temperature.check(stdout, restored(27), 85, sweep=True)


@pytest.mark.parametrize("stdout", ["", "corner_temp = 27\n", "sim_temp = 27\n", "sim_temp = hot\ncorner_temp = 27\n",
                                    "sim_temp = 27\nsim_temp = 85\ncorner_temp = 27\n"])
def test_missing_or_garbled_print_fails(stdout):
    with pytest.raises(ValueError):
        temperature.check(stdout, restored(27), 27)


def test_plain_copy_fails_unless_named():
    with pytest.raises(ValueError):
        temperature.check("sim_temp = 27\ncorner_temp = 27\n", CELL, 27)
    other = restored(27) + CELL.replace(".subckt cell", ".subckt plain").replace(".ends cell", ".ends plain")
    assert temperature.check("sim_temp = 27\ncorner_temp = 27\n", other, 27, plain=["plain"]) == 27


def test_subcircuit_defined_twice_fails():
    with pytest.raises(ValueError):
        restored_temps(restored(27) + restored(27))
