import subprocess
import sys

import pytest

from faintband import netlist, ratios, resonator

CASE = "tests/cases/ratios_small.sp"
UPRIGHT = "tests/cases/ratios_upright.sp"
FEEDBACK_REVERSED = "tests/cases/ratios_feedback_reversed.sp"


def product():
    return netlist.read("circuits/caparray.sp") + netlist.read("circuits/core.sp")


@pytest.mark.xfail(strict=True, raises=netlist.NetlistError,
                   reason="ratios_small.sp holds XWRONG with its plates reversed, which counts and fails the bench")
def test_worked_case():
    unit = resonator.mim_farad(3.3, 3.3)
    found = ratios.errors(netlist.read(CASE))
    assert found["alpha_t"] == pytest.approx(100 * (0.25 / 0.00707 - 1))
    assert found["alpha_l"] == pytest.approx(100 * (1 / 0.1319 - 1))
    cc = resonator.mim_farad(3.3, 2.64)
    assert found["alpha_c"] == pytest.approx(100 * (cc / (4 * unit) / 0.1319 - 1))


def test_product_array():
    found = ratios.errors(product())
    assert found == pytest.approx({"alpha_l": 0.133, "alpha_c": 0.133, "alpha_t": 0.077}, abs=0.001)


def test_units():
    assert netlist.number("3.3u") == pytest.approx(3.3e-6)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("3.3q")


@pytest.mark.parametrize("text", ["", ".subckt core a b\n.ends core\n", ".subckt other a\n.ends\n",
                                  ".subckt core v1\nXC1 s1 v1 cap_cmim w=3.3u l=3.3u m=2\n.ends\n",
                                  ".subckt core v1\nXC1 s1 v1 cap_cmim w=3.3u l=3.3u\n.ends\n"])
def test_missing_or_garbled_fails(text):
    with pytest.raises(netlist.NetlistError):
        ratios.errors(text)


@pytest.mark.parametrize("line", ["XC1 s1 cap_cmim w=3.3u l=3.3u", "XC1 s1 v1 cap_cmim w=3.3u"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(netlist.NetlistError):
        netlist.capacitors(f".subckt core v1\n{line}\n.ends\n", "core")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "none.sp")


# PLATE ORDER
def test_reversed_unit_counts():
    # CL is the pair and XWRONG, three units, over the two units of CF2
    drawn = ratios.drawn(netlist.capacitors(netlist.read(CASE), "core"))
    assert drawn["alpha_l"] == pytest.approx(1.5)
    assert drawn["alpha_t"] == pytest.approx(0.25)


def test_reversed_unit_fails():
    with pytest.raises(netlist.NetlistError, match="xwrong"):
        ratios.errors(netlist.read(CASE))
    with pytest.raises(netlist.NetlistError, match="xwrong"):
        ratios.between(netlist.capacitors(netlist.read(CASE), "core"), "cl_top", "cl_bot")


def test_same_unit_upright_passes():
    unit = resonator.mim_farad(3.3, 3.3)
    found = ratios.errors(netlist.read(UPRIGHT))
    assert found["alpha_l"] == pytest.approx(100 * (1.5 / 0.1319 - 1))
    assert found["alpha_t"] == pytest.approx(100 * (0.25 / 0.00707 - 1))
    assert ratios.between(netlist.capacitors(netlist.read(UPRIGHT), "core"), "cl_top", "cl_bot") == pytest.approx(3 * unit)


def test_reversed_feedback_counts_and_fails():
    found = netlist.capacitors(netlist.read(FEEDBACK_REVERSED), "core")
    assert ratios.drawn(found)["alpha_l"] == pytest.approx(1.5)
    with pytest.raises(netlist.NetlistError, match="xf2.xc1.*xf2.xc2"):
        ratios.upright(found)
    with pytest.raises(netlist.NetlistError, match="xf2.xc1"):
        ratios.between(found, "s2", "v2")


def test_one_reversed_cl_unit_in_the_product_array():
    # the merged CL has the area and perimeter of 7 units, so one more unit gives 8 over 53
    text = product().replace(".ends caparray", "XCL8 cl_bot cl_top cap_cmim w=3.3u l=3.3u\n.ends caparray")
    drawn = ratios.drawn(netlist.capacitors(text, "core"))
    assert 100 * (drawn["alpha_l"] / 0.1319 - 1) == pytest.approx(100 * (8 / 53 / 0.1319 - 1), abs=0.001)
    assert 100 * (drawn["alpha_l"] / 0.1319 - 1) == pytest.approx(14.44, abs=0.01)
    with pytest.raises(netlist.NetlistError, match="xarray.xcl8"):
        ratios.errors(text)


def test_reversed_strip_fails():
    text = product().replace("XST3 in_top strip3", "XST3 strip3 in_top")
    assert "XST3 strip3 in_top" in text
    with pytest.raises(netlist.NetlistError, match="xarray.xst3"):
        ratios.errors(text)
    with pytest.raises(netlist.NetlistError, match="xarray.xst3"):
        ratios.between(netlist.capacitors(text, "core"), "in_top", "strip3")


def test_bench_run_fails_on_a_reversed_unit():
    run = lambda case: subprocess.run([sys.executable, "-m", "faintband.ratios", case], capture_output=True, text=True)
    upright, reversed_unit = run(UPRIGHT), run(CASE)
    assert upright.returncode == 0
    assert f"alpha_l_err_pct = {100 * (1.5 / 0.1319 - 1):.5f}" in upright.stdout
    assert reversed_unit.returncode != 0
    assert "xwrong" in reversed_unit.stderr and "alpha_l_err_pct" not in reversed_unit.stdout
