"""Decks assembled by the command benches from the sign-off header, the cell netlist and a bench body."""

import os
import re
import subprocess
from pathlib import Path

from mikab.netlist import subckt_names

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def inline(text, base):
    """Text with every .include line replaced by the file's own text, recursively."""
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1))
            if not path.is_absolute():
                path = Path(base) / path
            out.append(inline(path.read_text(), path.parent))
        else:
            out.append(line)
    return "\n".join(out)


def set_conditions(header, temp=None, vdd=None):
    """Header with its .temp and vdd replaced; both must be there to be replaced."""
    lines = header.splitlines()
    for key, value, pattern in (("temp", temp, r"^\.temp\s"), ("vdd", vdd, r"^\.param\s+vdd\s*=")):
        if value is None:
            continue
        hits = [i for i, line in enumerate(lines) if re.match(pattern, line, re.IGNORECASE)]
        if len(hits) != 1:
            raise ValueError(f"header has {len(hits)} {key} lines")
        lines[hits[0]] = f".temp {value:g}" if key == "temp" else f".param vdd={value:g}"
    return "\n".join(lines)


def body(path, root, params=None, supplied=""):
    """A bench deck without its title, .end and kit lines, includes made absolute, params replaced.

    params maps a `.param NAME=...` line's name to its new value; each must be found.
    supplied is the netlist signoff hands the bench: an include that defines a subcircuit
    it already defines is left out, as signoff does for a plain deck, because ngspice would
    keep the first definition and ignore the other without a word.
    """
    lines = Path(path).read_text().splitlines()[1:]
    have = set(subckt_names(supplied))
    out = []
    found = set()
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            target = target if target.is_absolute() else Path(root) / target
            defined = set(subckt_names(target.read_text()))
            if defined & have:
                if not defined <= have:
                    raise ValueError(f"{target} defines {sorted(defined - have)} beside the supplied {sorted(defined & have)}")
                continue
            line = f".include {target}"
        out.append(line)
    text = inline("\n".join(out), root)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+.*\b{name}\s*=\s*)([^\s]+)", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{value:g}", text)
        if count != 1:
            raise ValueError(f"{path}: {count} definitions of parameter {name}")
        found.add(name)
    return text


def run(deck, folder, name, timeout=1800):
    """Write and run one ngspice deck in its own folder; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [l for l in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", l, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp: {errors[:3] or result.returncode}")
    return result.stdout


# control lines that print the nets of benches/temperature.spice after an analysis
PRINT_TEMPERATURE = ("let sim_temp = mean(v(sim_temp))", "let corner_temp = mean(v(corner_temp))", "print sim_temp corner_temp")

# nets whose settled transient values seed the operating point of an AC or noise run
SETTLE_NETS = (
    "xdut.xbgr.pg", "xdut.vbg", "xdut.xbgr.tb", "xdut.nbias", "xdut.enb",
    "xdut.vpg", "xdut.vng", "xdut.vpc", "xdut.vnc", "xdut.xvi.vr",
)
SETTLE_TIME = 40e-6


def split_control(text):
    """(circuit, control) of a deck body; the control section runs from .control to .endc."""
    start = text.lower().find(".control")
    end = text.lower().find(".endc")
    if start < 0 or end < start:
        raise ValueError("deck has no .control section")
    return text[:start], text[start:end + len(".endc")]


def settled(circuit, folder, nets=SETTLE_NETS, settle=SETTLE_TIME):
    """Net voltages that a transient reaches after bringing the circuit up from a supply ramp.

    The circuit's supply must be a source with a DC value and a ramp from 0 V at t = 0.
    """
    control = [".control", "set num_threads=1", f"tran 20n {settle:g} 0 50n uic", *PRINT_TEMPERATURE]
    for index, net in enumerate(nets):
        probe = net if net.startswith(("v(", "i(")) else f"v({net})"
        control.append(f"meas tran settled{index} find {probe} at={settle * 0.99:g}")
    control.append(".endc")
    stdout = run("\n".join([circuit, *control, ".end"]), folder, "settle")
    values = {}
    for index, net in enumerate(nets):
        found = re.findall(rf"^settled{index}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"settling run gave no value for {net}")
        values[net] = float(found[0])
    return values


def last_point(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    variables = [lines[first + i].split() for i in range(count)]
    rows = [l.split() for l in lines[values_at:] if l.strip()]
    if len(rows) < count or len(rows) % count:
        raise ValueError(f"{path}: {len(rows)} values for {count} variables")
    last = rows[-count:]
    numbers = [float(last[0][1])] + [float(row[0]) for row in last[1:]]
    return {var[1]: value for var, value in zip(variables, numbers) if var[2] == "voltage" and "#" not in var[1]}


def nodesets(circuit, folder, settle=SETTLE_TIME):
    """`.nodeset` lines for every node, at the state a transient reaches.

    ngspice's operating point of this circuit can land on a false solution (the
    res_xhigh_po model allows hundreds of volts) or on the off state of the
    start-up's logic, so AC and noise runs start from the state that a transient
    reaches from a supply ramp instead. The circuit's supply must be a source with
    a DC value and a ramp from 0 V at t = 0.
    """
    # only the last 0.5% of the run is kept
    control = [".control", "set num_threads=1", f"tran 20n {settle:g} {settle * 0.995:g} 50n uic",
               *PRINT_TEMPERATURE, "set filetype=ascii", "write settle.raw", ".endc"]
    folder = Path(folder)
    run("\n".join([circuit, *control, ".end"]), folder, "settle")
    state = last_point(folder / "settle.raw")
    if not state:
        raise RuntimeError("settling run wrote no node voltages")
    return [f".nodeset {name}={value:.6g}" for name, value in sorted(state.items())]


OUTPUTS = ("src0", "src1", "snk0", "snk1")


def from_signoff():
    """(run folder, header text, cell netlist text) that the sign-off tool hands a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_file = Path(os.environ["SIGNOFF_NETLIST"])
    return folder, header, inline(cells_file.read_text(), cells_file.parent)


def outputs_on(stdout, low=5e-6, high=20e-6):
    """The four output currents an ngspice run printed as `src0 = value` lines; all must be on."""
    values = {}
    for line in stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in OUTPUTS:
            values[parts[0]] = float(parts[1])
    if sorted(values) != sorted(OUTPUTS):
        raise RuntimeError(f"output currents not printed: {sorted(values)}")
    if not all(low < abs(value) < high for value in values.values()):
        raise RuntimeError(f"the outputs are not on: {values}")
    return values
