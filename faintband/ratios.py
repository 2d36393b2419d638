"""Drawn ratios of the resonator's capacitors against the specified ones."""

import os
import sys

from . import netlist, resonator

# The top plate (PLUS) of every ratio capacitor is on the summing-node side, these nets,
# because the bottom plate carries the larger parasitic.
TOP_PLATES = ("s1", "s2", "cc_top", "ct_top", "cl_top", "in_top")

# RATIO CAPACITORS, top plate first
PLATES = {
    "cf1": ("s1", "v1"),
    "cc": ("cc_top", "cc_bot"),
    "ct": ("ct_top", "ct_bot"),
    "cf2": ("s2", "v2"),
    "cl": ("cl_top", "cl_bot"),
}


def joining(capacitors, first, second):
    """The instances with one plate on each of the two nets, in either order."""
    return [c for c in capacitors if {c.plus, c.minus} == {first, second}]


def capacitance(capacitors, first, second, carea=1.5e-15):
    """Capacitance between the two nets in either plate order, from the kit's area and perimeter terms."""
    total = sum(resonator.mim_farad(c.width * 1e6, c.length * 1e6, carea) for c in joining(capacitors, first, second))
    if total == 0:
        raise netlist.NetlistError(f"no capacitor between {first} and {second}")
    return total


def upright(capacitors, tops=TOP_PLATES):
    """Fails on any capacitor whose MINUS, the bottom plate, is on one of the top-plate nets."""
    reversed_plates = [f"{c.name} (PLUS on {c.plus}, MINUS on {c.minus})" for c in capacitors if c.minus in tops]
    if reversed_plates:
        raise netlist.NetlistError("PLUS not on the top-plate net: " + ", ".join(reversed_plates))


def between(capacitors, top, bottom, carea=1.5e-15):
    """Capacitance between the two nets, which fails unless every PLUS is on top."""
    units = joining(capacitors, top, bottom)
    upright(units, (top,))
    return capacitance(units, top, bottom, carea)


def drawn(capacitors, carea=1.5e-15):
    """alpha_L, alpha_C and alpha_T, every capacitor between a pair of nets counted in either plate order."""
    size = {name: capacitance(capacitors, *nets, carea) for name, nets in PLATES.items()}
    return {"alpha_l": size["cl"] / size["cf2"], "alpha_c": size["cc"] / size["cf1"], "alpha_t": size["ct"] / size["cf1"]}


def errors(text, top="core"):
    found = netlist.capacitors(text, top)
    upright(found)
    specified = {"alpha_l": resonator.ALPHA_L, "alpha_c": resonator.ALPHA_C, "alpha_t": resonator.ALPHA_T}
    return {name: 100 * (value / specified[name] - 1) for name, value in drawn(found).items()}


def main():
    text = netlist.read(os.environ["SIGNOFF_NETLIST"] if len(sys.argv) < 2 else sys.argv[1])
    for name, value in errors(text).items():
        print(f"{name}_err_pct = {value:.5f}")


if __name__ == "__main__":
    main()
