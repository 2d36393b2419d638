"""Capacitors read from a SPICE netlist, with the hierarchy flattened."""

import re
from collections import namedtuple
from pathlib import Path

VALUE = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


Capacitor = namedtuple("Capacitor", "name plus minus width length")


def number(word):
    match = VALUE.match(word.strip("'{}"))
    if not match:
        raise NetlistError(f"not a number: {word}")
    unit = match[2].lower()
    scale = SCALE["meg"] if unit.startswith("meg") else SCALE.get(unit[:1], None)
    if scale is None:
        raise NetlistError(f"unknown unit in {word}")
    return float(match[1]) * scale


def subcircuits(text):
    """{name: (ports, element lines)} with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found, inside = {}, None
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            found[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            inside = None
        elif inside and head[0] == "x":
            found[inside][1].append(words)
    return found


def capacitors(text, top, model="cap_cmim"):
    """Every instance of the model under the subcircuit top, its name and nodes as seen from top."""
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise NetlistError(f"no .subckt {top} in the netlist")
    found = []

    def walk(name, nodes, prefix, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is too deep")
        ports, elements = circuits[name]
        mapping = dict(zip(ports, nodes))
        local = lambda node: mapping.get(node.lower(), prefix + node.lower())
        for words in elements:
            plain = [w for w in words[1:] if "=" not in w]
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            kind = plain[-1].lower()
            if kind == model:
                if "m" in values:
                    raise NetlistError(f"{words[0]}: m= on a unit capacitor")
                if len(plain) != 3 or not {"w", "l"} <= values.keys():
                    raise NetlistError(f"{words[0]}: not two plates with w= and l=")
                found.append(Capacitor(prefix + words[0].lower(), local(plain[0]), local(plain[1]), number(values["w"]), number(values["l"])))
            elif kind in circuits:
                walk(kind, [local(node) for node in plain[:-1]], f"{prefix}{words[0].lower()}.", depth + 1)

    walk(top.lower(), circuits[top.lower()][0], "", 0)
    if not found:
        raise NetlistError(f"no {model} under {top}")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    return path.read_text(errors="replace")
