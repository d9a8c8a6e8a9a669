"""Netlist copies for simulation: res_xhigh_po temperature coefficient and loop breaks."""

import re
from dataclasses import dataclass
from pathlib import Path

XHIGH_BASE = "sky130_fd_pr__res_xhigh_po"
MODEL_FILE = "libs.tech/combined/continuous/models_resistors.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class BodyCard:
    """Body temperature coefficients of res_xhigh_po as the kit's card gives them."""

    tc1: str
    tc2: str
    tnom: float
    length_offset: float


def read_card(pdk_root):
    """Read tc1, tc2, tnom and the length offset of the body from the kit's resistor card."""
    path = Path(pdk_root) / "sky130A" / MODEL_FILE
    text = path.read_text()
    start = text.find(f".subckt  {XHIGH_BASE} ")
    if start < 0:
        start = text.find(f".subckt {XHIGH_BASE} ")
    if start < 0:
        raise ValueError(f"{path}: no {XHIGH_BASE} subcircuit")
    end = text.find(f".ends {XHIGH_BASE}", start)
    body = text[start:end]
    offset = re.search(r"leff\s*=\s*\{\s*l\s*-\s*(" + NUMBER + r")\s*\}", body)
    card = re.search(
        r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(" + NUMBER + r")\s+tnom\s*=\s*(" + NUMBER + ")",
        body,
    )
    if not offset or not card:
        raise ValueError(f"{path}: body card of {XHIGH_BASE} not understood")
    return BodyCard(
        tc1=card.group(1).strip(),
        tc2=card.group(2),
        tnom=float(card.group(3)),
        length_offset=float(offset.group(1)),
    )


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _restored_length(drawn, temp, card):
    offset = f"{card.length_offset:g}"
    dt = f"({temp:g}-{card.tnom:g})"
    factor = f"(1+({card.tc1})*{dt}+({card.tc2})*{dt}**2)"
    return f"l={{{offset}+(({drawn})-{offset})*{factor}}}"


def _drawn_length(value, card):
    """The drawn length, a number or a parameter expression, of a plain or already restored l= value."""
    offset = f"{card.length_offset:g}"
    prefix = "{" + offset + "+(("
    marker = ")-" + offset + ")*(1+"
    if re.fullmatch(NUMBER, value):
        return value
    if value.startswith(prefix) and marker in value:
        return value[len(prefix):value.index(marker)]
    if value.startswith("{") and value.endswith("}") and "{" not in value[1:-1] and value[1:-1].strip():
        return value[1:-1]
    raise ValueError(f"res_xhigh_po length not understood: l={value}")


def restore_tc(text, temp, card):
    """Copy of a netlist whose res_xhigh_po bodies carry the card's coefficient at temp.

    ngspice drops tc1 and tc2 of the body because its value is an expression, so
    each body length is scaled by the coefficient instead. The sheet resistance
    stays the kit's own parameter, so the corner's value is used.
    """
    out = []
    count = 0
    opened = None
    restored = False
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if MARK.match(line):
            continue
        if head == ".subckt":
            opened, restored = len(out), False
        elif head == ".ends" and opened is not None:
            if restored:
                out.insert(opened + 1, f"{MARK_TEXT} {temp:g} C")
            opened = None
        if tokens and tokens[0][0] in "xX" and any(t.lower().startswith(XHIGH_BASE) for t in tokens[1:]):
            model_at = next(i for i, t in enumerate(tokens) if t.lower().startswith(XHIGH_BASE))
            if tokens[model_at].lower() == XHIGH_BASE:
                raise ValueError(f"generic {XHIGH_BASE} not supported, use a sized one: {line}")
            found = False
            for index in range(model_at + 1, len(tokens)):
                key, _, value = tokens[index].partition("=")
                if key.lower() == "l":
                    tokens[index] = _restored_length(_drawn_length(value, card), temp, card)
                    found = True
            if not found:
                raise ValueError(f"res_xhigh_po with no l=: {line}")
            count += 1
            restored = True
            line = " ".join(tokens)
        out.append(line)
    return "\n".join(out) + "\n", count


MARK_TEXT = "* res_xhigh_po restored for"
MARK = re.compile(r"^\* res_xhigh_po restored for (" + NUMBER + r") C\s*$")


def restored_temps(text, plain=()):
    """Temperature each subcircuit's res_xhigh_po bodies were restored for, by subcircuit name.

    Every subcircuit that holds a res_xhigh_po must carry the mark that restore_tc writes,
    except those named in plain, which must carry none.
    """
    plain = {name.lower() for name in plain}
    found = {}
    name = None
    marks = []
    resistors = False
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        mark = MARK.match(line)
        if head == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"subcircuit with no name: {line}")
            name, marks, resistors = tokens[1].lower(), [], False
            if name in found:
                raise ValueError(f"subcircuit {name} defined twice")
        elif mark:
            if name is None:
                raise ValueError("restoring mark outside a subcircuit")
            marks.append(float(mark.group(1)))
        elif head == ".ends" and name is not None:
            if name in plain:
                if marks:
                    raise ValueError(f"{name} is restored, but was named as plain")
            elif resistors:
                if len(marks) != 1:
                    raise ValueError(f"{name} holds res_xhigh_po and carries {len(marks)} restoring marks")
                found[name] = marks[0]
            name = None
        elif tokens and name is not None and tokens[0][0] in "xX" and any(t.lower().startswith(XHIGH_BASE) for t in tokens[1:]):
            resistors = True
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not found and not plain:
        raise ValueError("no restored res_xhigh_po in the netlist")
    return found


def subckt_names(text):
    """Names of the subcircuits a netlist defines, in order; a name defined twice is an error.

    ngspice keeps the first of two definitions and says nothing, so a copy that a bench
    edits could be the one that is ignored.
    """
    names = []
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"subcircuit with no name: {line}")
            name = tokens[1].lower()
            if name in names:
                raise ValueError(f"subcircuit {name} defined twice")
            names.append(name)
    return names


def _walk(text, subckt, instance):
    """Logical lines of a netlist, each with a flag that marks the instance inside the subcircuit."""
    subckt_names(text)
    inside = False
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
            inside = True
        elif head == ".ends":
            inside = False
        yield line, tokens, inside and head == instance.lower()


def break_loop(text, subckt, instance, net, new_net):
    """Copy of a netlist with one pin of one instance moved from net to new_net.

    The caller adds its injection source between new_net and net. Exactly one pin
    of the instance inside the named subcircuit must sit on net.
    """
    out = []
    done = False
    for line, tokens, found in _walk(text, subckt, instance):
        if found:
            pins = [i for i, t in enumerate(tokens[1:], 1) if "=" not in t][:-1]
            hits = [i for i in pins if tokens[i] == net]
            if len(hits) != 1:
                raise ValueError(f"{instance} in {subckt}: {len(hits)} pins on {net}")
            tokens[hits[0]] = new_net
            line = " ".join(tokens)
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"no instance {instance} in subcircuit {subckt}")
    return "\n".join(out) + "\n"


def nodes(tokens):
    """Indices of the node tokens of an element line: every positional token of a subcircuit
    instance but its last (the subcircuit), two for R, C, L and D, four for M."""
    head = tokens[0][0].lower()
    if head == "x":
        return [i for i, t in enumerate(tokens[1:], 1) if "=" not in t][:-1]
    count = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}.get(head)
    if count is None:
        raise ValueError(f"element not understood: {' '.join(tokens)}")
    return list(range(1, count + 1))


def break_touching(text, subckt, net, new_net, prefix):
    """Copy of a netlist in which every element of a flat subcircuit that sits on net and
    also touches a net starting with prefix has its net terminal moved to new_net.

    On an extracted netlist this moves the amplifier's output devices, its compensation
    capacitor and the extracted couplings from its inner nodes, so that the break opens
    the outer loop and no inner loop crosses it. The names of the moved elements are
    returned with the copy; finding none is an error.
    """
    out = []
    moved = []
    inside = False
    subckt_names(text)
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and tokens and not head.startswith(("*", ".")):
            tokens = line.split("$", 1)[0].split()
            found = nodes(tokens)
            names = [tokens[i] for i in found]
            if net in names and any(n.startswith(prefix) for n in names):
                for i in found:
                    if tokens[i] == net:
                        tokens[i] = new_net
                line = " ".join(tokens)
                moved.append(tokens[0])
        out.append(line)
    if not moved:
        raise ValueError(f"no element of {subckt} on {net} touches a {prefix}* net")
    return "\n".join(out) + "\n", moved


def flatten(text, top, scope_of=None):
    """A flat copy of subcircuit top: instances of subcircuits defined in text are expanded,
    inner nets and elements named INSTANCE_NAME (as Magic names them), parameters at the
    instance's values or the subcircuit's defaults. Elements of other subcircuits (the kit's)
    stay instances.
    """
    from layout.reader import evaluate

    definitions = {}
    name = None
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            name = tokens[1].lower()
            ports = [t for t in tokens[2:] if "=" not in t]
            defaults = dict(t.lower().split("=", 1) for t in tokens[2:] if "=" in t)
            definitions[name] = (ports, defaults, [])
        elif head == ".ends":
            name = None
        elif name is not None and tokens and not head.startswith(("*", ".")):
            definitions[name][2].append(line.split("$", 1)[0].split())
    if top.lower() not in definitions:
        raise ValueError(f"no subcircuit {top}")

    def expand(cell, mapping, prefix, scope):
        ports, _, body = definitions[cell]
        lines = []
        for tokens in body:
            positions = nodes(tokens)
            model = tokens[positions[-1] + 1].lower() if tokens[0][0] in "xX" else None
            rename = lambda n: mapping.get(n, prefix + n)
            if model in definitions:
                child_ports, child_defaults, _ = definitions[model]
                given = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
                child_scope = {}
                for key, value in {**child_defaults, **given}.items():
                    child_scope[key] = evaluate(value, {**scope, **child_scope} if key in given else child_scope)
                child_map = {port: rename(tokens[i]) for port, i in zip(child_ports, positions)}
                lines += expand(model, child_map, prefix + tokens[0].lower() + "_", child_scope)
                continue
            copy = list(tokens)
            if prefix:
                copy[0] = prefix + copy[0] if copy[0][0] in "xX" else copy[0][0] + prefix + copy[0]
            for i in positions:
                copy[i] = rename(copy[i])
            for i, token in enumerate(copy):
                if "=" in token and "{" in token:
                    key, value = token.split("=", 1)
                    copy[i] = f"{key}={evaluate(value, scope):g}"
            lines.append(" ".join(copy))
        return lines

    ports, defaults, _ = definitions[top.lower()]
    scope = {}
    for key, value in defaults.items():
        scope[key] = evaluate(value, scope)
    body = expand(top.lower(), {p: p for p in ports}, "", scope)
    return "\n".join([f".subckt {top} {' '.join(ports)}", *body, f".ends {top}"]) + "\n"


def instance_line(text, subckt, instance):
    """Tokens of one instance line inside one subcircuit."""
    for _, tokens, found in _walk(text, subckt, instance):
        if found:
            return tokens
    raise ValueError(f"no instance {instance} in subcircuit {subckt}")


BOLTZMANN_ZERO = 273.15
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def body_resistance(length, width, sheet, card):
    """Nominal body resistance of a res_xhigh_po strip as the kit's card computes it, as an expression."""
    weff = width - 0.056 - 0.0672 * max(0.69 - width, 0)
    return f"{sheet:g}*(({length})-{card.length_offset:g})/{weff:.6g}"


def add_body_noise(text, temp, sheet, card, scale=1e4):
    """Copy of a netlist with a noise twin across every res_xhigh_po body.

    ngspice gives the body no noise. The twin is `scale` times the body's
    resistance at `scale` times the absolute temperature, so it adds the body's
    thermal noise current while loading it by only 1/scale.
    """
    out = []
    count = 0
    for line in _logical_lines(text):
        out.append(line)
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        models = [t for t in tokens[1:] if t.lower().startswith(XHIGH_BASE + "_")]
        if not models:
            continue
        width = WIDTHS.get(models[0].lower().rsplit("_", 1)[-1])
        lengths = [t.split("=", 1)[1] for t in tokens if t.lower().startswith("l=")]
        if width is None or len(lengths) != 1:
            raise ValueError(f"res_xhigh_po size not understood: {line}")
        # the length as written, so a copy restored for its temperature gets a twin of the same body
        written = lengths[0][1:-1] if lengths[0].startswith("{") and lengths[0].endswith("}") else lengths[0]
        if not written.strip():
            raise ValueError(f"res_xhigh_po length not understood: {line}")
        value = body_resistance(written, width, sheet, card)
        hot = (scale - 1) * (temp + BOLTZMANN_ZERO)
        out.append(f"rnoise_{tokens[0]} {tokens[1]} {tokens[2]} {{{scale:g}*{value}}} dtemp={hot:.6g}")
        count += 1
    return "\n".join(out) + "\n", count

