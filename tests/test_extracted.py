import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from faintband import extracted, resonator

CASES = Path(__file__).parent / "cases"
UNIT_F = resonator.mim_farad(3.3, 3.3)


def units():
    return (CASES / "extracted_units.spice").read_text()


# MERGE
def test_parallel_units_become_one_of_equal_area_and_perimeter():
    merged, count, groups = extracted.merge(units(), "core")
    mims = [line.split() for line in merged.splitlines() if " cap_cmim " in line]
    assert (count, groups, len(mims)) == (8, 4, 4)
    cf1 = [words for words in mims if words[1:3] == ["s1", "v1"]][0]
    w, l = (extracted.number(word.split("=")[1]) * 1e6 for word in cf1[4:6])
    assert w * l == pytest.approx(3 * 3.3 * 3.3, rel=1e-9)
    assert 2 * (w + l) == pytest.approx(3 * 4 * 3.3, rel=1e-9)
    assert w == pytest.approx(3.3 * (3 - math.sqrt(6)), rel=1e-6)


def test_every_other_element_is_kept():
    merged, _, _ = extracted.merge(units(), "core")
    for name in ("X5", "X8", "Cw0", "Cw1", "Cw2", "Cw3", "Cw4"):
        assert any(line.split()[0] == name for line in merged.splitlines())
    assert merged.splitlines()[0] == ".subckt core v1 s1 v2 s2 vssa"


def test_merged_netlist_keeps_each_pair_within_an_attofarad():
    merged, _, _ = extracted.merge(units(), "core")
    worst, _, pairs = extracted.differences(units(), merged, "core")
    assert worst < 1e-21
    assert pairs == 8


def test_pair_capacitance_known_answer():
    pairs = extracted.capacitances(units(), "core")
    assert pairs[frozenset(("s1", "v1"))] == pytest.approx(3 * UNIT_F, rel=1e-12)
    assert pairs[frozenset(("s2", "v2"))] == pytest.approx(2 * UNIT_F, rel=1e-12)
    assert pairs[frozenset(("v2", "s1"))] == pytest.approx(65e-18, rel=1e-12)


def test_a_lost_unit_is_seen_in_its_pair():
    merged, _, _ = extracted.merge(units(), "core")
    lost = merged.replace("cap_cmim w=", "cap_cmim m=0.5 w=", 1)
    worst, pair, _ = extracted.differences(units(), lost, "core")
    assert worst > 1e-15
    assert pair == frozenset(("s1", "v1"))


def test_a_doubled_coupling_is_seen_in_both_orders():
    merged, _, _ = extracted.merge(units(), "core")
    doubled = merged.replace("Cw3 v1 ct_top 1.2e-17", "Cw3 v1 ct_top 2.4e-17")
    worst, pair, _ = extracted.differences(units(), doubled, "core")
    assert worst == pytest.approx(12e-18, rel=1e-9)
    assert pair == frozenset(("v1", "ct_top"))
    worst, pair, _ = extracted.differences(doubled, merged, "core")
    assert pair == frozenset(("v1", "ct_top"))


def test_garbled_netlist_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge((CASES / "extracted_garbled.spice").read_text(), "core")


def test_bad_number_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.capacitances(units().replace("3.1e-16", "3.1x-16"), "core")


def test_other_cell_is_not_found():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(units(), "ota")


# COUPLINGS
def couplings(environment):
    run = subprocess.run([sys.executable, "-m", "faintband.extracted", "couplings"], capture_output=True, text=True,
                         env=os.environ | environment, cwd=Path(__file__).parent.parent)
    return run.returncode, dict(line.split(" = ") for line in run.stdout.splitlines())


def test_couplings_known_answer():
    code, figures = couplings({"SIGNOFF_NETLIST": str(CASES / "extracted_units.spice")})
    assert code == 0
    assert float(figures["v2_s1_ff"]) == pytest.approx(0.065, rel=1e-6)
    assert float(figures["v1_s2_ff"]) == pytest.approx(0.31, rel=1e-6)
    assert float(figures["v1_ct_af"]) == pytest.approx(12, rel=1e-6)


def test_couplings_of_a_renamed_net_fail():
    code, figures = couplings({"SIGNOFF_NETLIST": str(CASES / "extracted_renamed.spice")})
    assert code != 0
    assert "v1_s2_ff" not in figures


def test_nets_that_nothing_joins_read_zero():
    text = units()
    pairs, named = extracted.capacitances(text, "core"), extracted.nets(text, "core")
    assert extracted.coupling(pairs, named, "v2", "ct_top") == 0.0
    assert extracted.coupling(pairs, named, "s1", "v2") == pytest.approx(6.5e-17, rel=1e-9)
    with pytest.raises(extracted.NetlistError):
        extracted.coupling(pairs, named, "v1", "sum2")
    with pytest.raises(extracted.NetlistError):
        extracted.coupling(pairs, named, "sum2", "v1")


def test_couplings_without_a_netlist_fail(tmp_path):
    code, _ = couplings({"SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    assert code != 0


def test_couplings_of_a_garbled_netlist_fail():
    code, _ = couplings({"SIGNOFF_NETLIST": str(CASES / "extracted_garbled.spice")})
    assert code != 0
