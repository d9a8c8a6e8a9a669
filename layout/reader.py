"""Device sizes of a hand-written cell, for the layout scripts. It reads; it writes no netlist."""

import ast
import operator
import re
from collections import OrderedDict
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def evaluate(text, scope):
    """Value of a number or a {expression} over the parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if NUMBER.match(text):
        return float(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise ValueError(f"unknown parameter {node.id} in {text}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"expression not understood: {text}")

    return walk(ast.parse(text.replace("**", "^").replace("^", "**"), mode="eval"))


def devices(path, subckt):
    """Instances of one subcircuit, in file order, with their sizes at the subcircuit's defaults."""
    found = OrderedDict()
    scope = None
    for line in _lines(Path(path).read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1].lower() == subckt.lower():
            if scope is not None:
                raise ValueError(f"{path}: subcircuit {subckt} defined twice")
            scope = {}
            for token in tokens[2:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    scope[key.lower()] = evaluate(value, scope)
            continue
        if scope is None or head.startswith("."):
            if head == ".ends" and scope is not None and found:
                break
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = evaluate(value, scope)
        if head[0] == "x":
            model, nets = positional[-1], positional[:-1]
        else:
            model, nets = head[0], positional
        if head in found:
            raise ValueError(f"{path}: instance {head} twice in {subckt}")
        found[head] = Device(head, model.lower(), [n.lower() for n in nets], params)
    if scope is None:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return found
