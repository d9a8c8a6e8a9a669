"""Check that a run simulated its resistors at the temperature they were restored for."""

import os
import re

from mikab.netlist import restored_temps

TOLERANCE = 0.01


def printed(stdout, name):
    """Every value that an ngspice run printed as `name = number`."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    if not found:
        raise ValueError(f"the run printed no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise ValueError(f"{name} printed as {found}") from None


def corner_temp():
    """The corner's corner_temp as signoff hands it to a bench."""
    value = os.environ.get("SIGNOFF_CORNER_TEMP")
    if value is None:
        raise ValueError("SIGNOFF_CORNER_TEMP is not set: the corner carries no corner_temp")
    return float(value)


def check(stdout, netlist, expected, plain=(), sweep=False):
    """The simulated temperature, which must equal expected and every restored copy's temperature.

    stdout is what ngspice printed (sim_temp and corner_temp lines from benches/temperature.spice),
    netlist the text of the cells the run included, expected the temperature the run is meant for.
    Cells named in plain were not restored on purpose and carry no mark; every other subcircuit
    with a res_xhigh_po must. A sweep (the trim bench) moves the temperature away from the
    corner's on purpose, with copies restored for each point, so only its corner_temp goes unchecked.
    """
    simulated = set(printed(stdout, "sim_temp"))
    if len(simulated) != 1:
        raise ValueError(f"the run printed several temperatures: {sorted(simulated)}")
    simulated = simulated.pop()
    against = [("expected", {expected})]
    if not sweep:
        against.append(("corner_temp", set(printed(stdout, "corner_temp"))))
    for name, value in against:
        if any(abs(simulated - v) > TOLERANCE for v in value):
            raise ValueError(f"simulated at {simulated:g} C, but {name} is {sorted(value)}")
    restored_for(netlist, simulated, plain)
    return simulated


def restored_for(netlist, expected, plain=()):
    """Fail unless every restored subcircuit of the netlist was restored for expected."""
    marks = restored_temps(netlist, plain)
    wrong = {cell: temp for cell, temp in marks.items() if abs(temp - expected) > TOLERANCE}
    if wrong:
        raise ValueError(f"resistors restored for {wrong}, not for {expected:g} C")
    return marks
