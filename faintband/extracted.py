"""The core's extracted netlist as simulated: Magic's flat netlist with its parallel unit MIMs merged."""

import math
import os
import sys
from collections import defaultdict
from pathlib import Path

from .netlist import NetlistError, number
from .resonator import mim_farad

MIM = "cap_cmim"
TOLERANCE_F = 1e-18


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def elements(text, cell):
    """The element lines of one subcircuit, as (line, words), and its port names."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError("a nested .subckt")
            inside = words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            if inside:
                return ports, body
        elif inside:
            body.append((line, words))
    raise NetlistError(f"no complete subcircuit {cell}")


def split_instance(words):
    """Nodes, model and parameters of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], {key.lower(): value for key, value in params.items()}


def mim(words):
    """Plates, multiplier, width and length in um of a MIM instance."""
    nodes, model, params = split_instance(words)
    if len(nodes) != 2 or "w" not in params or "l" not in params:
        raise NetlistError(f"a {MIM} without two plates, w and l: {' '.join(words)}")
    return nodes, number(params.get("m", "1")), number(params["w"]) * 1e6, number(params["l"]) * 1e6


def mim_size(words):
    nodes, m, w, l = mim(words)
    return nodes, m * w * l, m * 2 * (w + l)


def capacitances(text, cell):
    """Capacitance between each pair of nets: the C elements and the MIMs at the kit's area and edge figures."""
    _, body = elements(text, cell)
    pairs = defaultdict(float)
    for line, words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            pairs[frozenset(words[1:3])] += number(words[3].split("=")[-1])
        elif kind == "x" and split_instance(words)[1] == MIM:
            nodes, m, w, l = mim(words)
            pairs[frozenset(nodes)] += m * mim_farad(w, l)
    return dict(pairs)


def equal_rectangle(area, perimeter):
    """Width and length in um of the one rectangle with this area and perimeter, width the smaller."""
    half = perimeter / 4
    root = math.sqrt(max(half * half - area, 0.0))
    return half - root, half + root


def merge(text, cell):
    """The netlist with every group of MIMs between the same two plates written as one instance of
    their total area and perimeter. Every other line is kept as it is."""
    ports, body = elements(text, cell)
    groups = defaultdict(list)
    for index, (_, words) in enumerate(body):
        if words[0][0].lower() == "x" and split_instance(words)[1] == MIM:
            nodes, area, perimeter = mim_size(words)
            groups[tuple(nodes)].append((index, area, perimeter))
    first = {}
    for nodes, members in groups.items():
        area, perimeter = sum(member[1] for member in members), sum(member[2] for member in members)
        w, l = equal_rectangle(area, perimeter)
        name = body[members[0][0]][1][0]
        first[members[0][0]] = f"{name} {nodes[0]} {nodes[1]} {MIM} w={w:.10g}u l={l:.10g}u"
        for index, _, _ in members[1:]:
            first[index] = None
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for index, (line, _) in enumerate(body):
        kept = first.get(index, line)
        if kept is not None:
            lines.append(kept)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", sum(len(members) for members in groups.values()), len(groups)


def differences(magic, merged, cell):
    """Largest difference of any net pair's capacitance between two netlists, and the pair."""
    a, b = capacitances(magic, cell), capacitances(merged, cell)
    gaps = {pair: abs(a.get(pair, 0.0) - b.get(pair, 0.0)) for pair in set(a) | set(b)}
    if not gaps:
        raise NetlistError(f"no capacitance in {cell}")
    pair = max(gaps, key=gaps.get)
    return gaps[pair], pair, len(gaps)


def nets(text, cell):
    """Every net named in one subcircuit, its ports and the nodes of its elements."""
    ports, body = elements(text, cell)
    named = set(ports)
    for _, words in body:
        if words[0][0].lower() == "x":
            named.update(split_instance(words)[0])
        else:
            named.update(word for word in words[1:3] if "=" not in word)
    return named


def coupling(pairs, named, one, other):
    """Capacitance between two nets, zero where nothing joins them. A net that the netlist does not
    name fails, so a renamed net never reads as a clean layout."""
    missing = sorted({one, other} - named)
    if missing:
        raise NetlistError(f"no net {', '.join(missing)} in the extracted core")
    return pairs.get(frozenset((one, other)), 0.0)


# COMMANDS
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 4 and argv[0] == "merge":
        cell, source, target = argv[1:]
        text = Path(source).read_text()
        merged, units, groups = merge(text, cell)
        worst, pair, count = differences(text, merged, cell)
        if worst > TOLERANCE_F:
            raise SystemExit(f"merge: {sorted(pair)} differs by {worst * 1e18:.3f} aF from Magic's netlist")
        note = (f"* Generated by faintband.extracted from Magic's netlist {source}: {units} MIM instances\n"
                f"* merged into {groups}, every other element kept.\n")
        Path(target).write_text(note + merged)
        print(f"merged {units} MIM instances into {groups}; {count} net pairs, largest difference {worst * 1e18:.3g} aF")
    elif len(argv) == 1 and argv[0] == "couplings":
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise SystemExit("couplings: no $SIGNOFF_NETLIST")
        text = Path(netlist).read_text()
        pairs, named = capacitances(text, "core"), nets(text, "core")
        figures = {"v2_s1_ff": 1e15 * coupling(pairs, named, "v2", "s1"),
                   "v1_s2_ff": 1e15 * coupling(pairs, named, "v1", "s2"),
                   "v1_ct_af": 1e18 * coupling(pairs, named, "v1", "ct_top")}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        raise SystemExit("usage: merge CELL MAGIC_NETLIST OUTPUT | couplings")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        raise SystemExit(f"extracted: {error}")
