import dataclasses
import functools
import os
import subprocess
import sys

import numpy as np
import pytest

from faintband import coeff, coeffbench, netlist, post, records, resonator
from test_coeff import CHARGES, FEED, GAIN2, coded_simulate
from test_coeff import ring as free_ring

NAMES = ("a_in", "a_l", "a_c", "a_t")
OFFSETS = [(0.004, -0.003), (-0.003, 0.004)]
# Errors of the bench's samples allowed for, eight times the larger fit residual at tt
SAMPLE_NOISE_V = 2e-6
# The part of alpha_L that the coupling of v1 onto s2 delays by a period, as identified at tt
LATE = 4.4e-4
CELLS = netlist.read("circuits/core.sp") + netlist.read("circuits/caparray.sp")


# IDENTIFICATION WITH OFFSETS
def ring(code, offsets, noise=0.0, seed=0):
    """Three quiet samples, a one-period packet of +1.2 V and 60 periods of ring."""
    u = np.zeros(64)
    u[3] = 1.2
    v1, v2 = resonator.simulate(resonator.drawn(code), u)
    generator = np.random.default_rng(seed)
    return v1 + offsets[0] + generator.normal(0, noise, len(u)), v2 + offsets[1] + generator.normal(0, noise, len(u)), u


def without_constants(v1, v2, u):
    """The same least squares as coeff.identify with the constant terms left out."""
    first, *_ = np.linalg.lstsq(np.column_stack([-v1[1:], -v2[:-1], u[:-1]]), np.diff(v1), rcond=None)
    second, *_ = np.linalg.lstsq(v1[1:, None], np.diff(v2), rcond=None)
    return resonator.Coefficients(first[2], second[0], first[1], first[0])


def worst_error(found, drawn):
    return max(abs(coeff.error_pct(getattr(found, name), getattr(drawn, name))) for name in NAMES)


@pytest.mark.parametrize("code", [resonator.NOMINAL_CODE, 15])
@pytest.mark.parametrize("offsets", OFFSETS)
def test_offsets_are_taken_up(code, offsets):
    assert worst_error(coeff.identify(*ring(code, offsets)), resonator.drawn(code)) < 1e-6


@pytest.mark.parametrize("code", [pytest.param(resonator.NOMINAL_CODE, marks=pytest.mark.xfail(
    strict=True, reason="at code 8 the 60-period ring resolves alpha_T only to 0.059% at three sigma (sigma 0.0195%)")), 15])
def test_sample_errors_leave_five_hundredths_percent_at_three_sigma(code):
    drawn = resonator.drawn(code)
    found = [coeff.branches(*ring(code, OFFSETS[0], SAMPLE_NOISE_V, seed))[0] for seed in range(400)]
    for name in NAMES:
        errors = [coeff.error_pct(getattr(each, name), getattr(drawn, name)) for each in found]
        assert abs(np.mean(errors)) + 3 * np.std(errors) < 0.05, name


@pytest.mark.parametrize("offsets", OFFSETS + [(0.005, 0.0)])
def test_without_constant_terms_offsets_bias_alpha_l(offsets):
    drawn = resonator.drawn()
    plain = without_constants(*ring(resonator.NOMINAL_CODE, offsets))
    assert abs(coeff.error_pct(plain.a_l, drawn.a_l)) > 0.5


def test_offset_on_v2_alone_moves_the_damping_without_constant_terms():
    drawn = resonator.drawn()
    plain = without_constants(*ring(resonator.NOMINAL_CODE, (0.0, 0.005)))
    assert abs(coeff.error_pct(plain.a_t, drawn.a_t)) > 5


# DRAWN RATIOS
@pytest.mark.parametrize("code", [0, resonator.NOMINAL_CODE, 15])
@pytest.mark.parametrize("carea", sorted(coeffbench.CAREA.values()))
def test_drawn_ratios_of_the_netlist_are_the_units(code, carea):
    found, units = coeffbench.drawn(CELLS, code, carea), resonator.drawn(code, carea)
    for name in NAMES:
        assert getattr(found, name) == pytest.approx(getattr(units, name), rel=1e-6), name


def test_drawn_input_grows_by_one_strip_a_code():
    inputs = [coeffbench.drawn(CELLS, code, 1.5e-15).a_in for code in range(16)]
    assert np.all(np.diff(inputs) > 0)
    assert inputs[1] - inputs[0] == pytest.approx(resonator.input_units(1) / resonator.input_units(0) * inputs[0] - inputs[0], rel=1e-5)


# SYNTHETIC BENCH RECORDS
# Phases as in the core decks: p1e high 12.0 us from the start of each 25 us period, p2e from
# 12.5 us to 24.5 us, 5 ns edges on 3.3 V. v1 settles early in p1, v2 early in p2, and vin and
# the trim lines change 6 us into a period, so each is steady at the phase end where it is read.
# vcm is still rising, as early in a bench, and every analog column rides on it.
PERIOD = 25e-6
EDGE = 5e-9
VDDA = 3.3
RELEASE = 2
PACKET = RELEASE + 3
RING = 62
# trim-span schedule: the code steps every 8 periods from period 30, its packet 4 periods later
FIRST_CODE = 30
STEP = 8
TAIL = 6


def level(first, instants, values):
    """Breakpoints of a level that starts at first and moves to each value at its instant."""
    instants, values = np.asarray(instants, float), np.asarray(values, float)
    before = np.r_[first, values[:-1]]
    return np.ravel(np.column_stack([instants, instants + EDGE])), np.ravel(np.column_stack([before, values]))


def bench_record(v1, v2, u, codes=None, offsets=(0.004, -0.003)):
    """Columns of a record with v1[n], v2[n] and u[n] held at the ends of p1, p2 and p2 of period n."""
    periods = len(u)
    starts = PERIOD * np.arange(periods)
    levels = {
        "v(p1e)": level(0.0, np.ravel(np.column_stack([starts, starts + 12.0e-6])), np.tile([VDDA, 0.0], periods)),
        "v(p2e)": level(0.0, np.ravel(np.column_stack([starts + 12.5e-6, starts + 24.5e-6])), np.tile([VDDA, 0.0], periods)),
        "v(rst)": level(VDDA, [RELEASE * PERIOD], [0.0]),
        "v(vin)": level(0.0, starts + 6e-6, u),
        "v(v1)": level(offsets[0], starts + 1e-6, v1 + offsets[0]),
        "v(v2)": level(offsets[1], starts + 13.5e-6, v2 + offsets[1]),
    }
    if codes is not None:
        for line in range(1, 16):
            levels[f"v(th{line})"] = level(0.0, starts + 6e-6, VDDA * (np.asarray(codes) >= line))

    time = np.unique(np.concatenate([[0.0, periods * PERIOD], *(instants for instants, _ in levels.values())]))
    vcm = 1.65 - 0.01 * np.exp(-time / (4 * PERIOD))
    columns = {"time": time}
    for name, (instants, values) in levels.items():
        columns[name] = np.interp(time, instants, values) + (vcm if name in ("v(vin)", "v(v1)", "v(v2)") else 0.0)
    columns["v(vcm)"] = vcm
    return columns


def write(path, columns):
    """An ngspice wrdata file with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ring_of_record(c, a_delayed):
    """Frequency of the recursion with a late part, from its characteristic polynomial."""
    pole = max(np.roots([1 + c.a_t, -(2 + c.a_t - c.a_c * (c.a_l - a_delayed)), 1 + c.a_c * a_delayed]), key=lambda z: z.imag)
    return resonator.ring(pole)[0]


def gain_of_record(c, a_delayed, frequency=840.0):
    z = np.exp(2j * np.pi * frequency / resonator.CLOCK_HZ)
    denominator = (1 + c.a_t) * z**2 - (2 + c.a_t - c.a_c * (c.a_l - a_delayed)) * z + 1 + c.a_c * a_delayed
    return float(20 * np.log10(abs(c.a_in * (z - 1) / denominator)))


def nominal(carea=1.5e-15, a_in=1.0, a_l=1.0, a_t=1.0):
    c = coeffbench.drawn(CELLS, resonator.NOMINAL_CODE, carea)
    return resonator.Coefficients(c.a_in * a_in, c.a_l * a_l, c.a_c, c.a_t * a_t)


def whole(c, a_delayed=LATE, g2=1.0, a_in2=0.0):
    """The recursion of c, whose a_l is the whole alpha_L, with a_delayed of it a period late."""
    return resonator.Coefficients(c.a_in, c.a_l - a_delayed, c.a_c, c.a_t, g2, a_delayed, a_in2)


def realised_pct(c, a_delayed=LATE, g2=1.0):
    """The damping that the ring of the recursion realises, 1 + aT = (1 + aT) / (g2 + aC aD),
    against the nominal capacitor ratio."""
    return coeff.error_pct((1 + c.a_t) / (g2 + c.a_c * a_delayed) - 1, nominal().a_t)


def coeff_columns(c=None, a_delayed=LATE, ring_periods=RING, packet=1.2, g2=1.0):
    u = np.zeros(PACKET + 1 + ring_periods)
    u[PACKET] = packet
    v1, v2 = resonator.simulate(whole(c or nominal(), a_delayed, g2), u)
    return bench_record(v1, v2, u)


def trim_samples(order=range(16), a_delayed=LATE, inputs=None, skip=None, g2=1.0, a_in2=0.0, charges=(0.0, 0.0), ring=RELEASE + 2):
    """The trim-span schedule: a ring at code 0 after a packet at period ring, then a packet of
    1.2 V, alternating in sign, at each code of order in turn, and a tail of ring.
    Returns v1, v2, u and the codes."""
    periods = FIRST_CODE + 16 * STEP + TAIL
    codes, u = np.zeros(periods, int), np.zeros(periods)
    if ring is not None:
        u[ring] = 1.2
    for index, code in enumerate(order):
        codes[FIRST_CODE + index * STEP:] = code
        if code != skip:
            u[FIRST_CODE + index * STEP + 4] = 1.2 * (-1) ** index
    a_in = inputs if inputs is not None else [resonator.drawn(code).a_in for code in range(16)]
    v1, v2 = coded_simulate(whole(resonator.drawn(), a_delayed, g2, a_in2), u, codes, a_in, charges)
    return v1, v2, u, codes


def trim_columns(**schedule):
    v1, v2, u, codes = trim_samples(**schedule)
    return bench_record(v1, v2, u, codes)


def coeff_folder(folder, columns, cells=True):
    write(folder / "coeff.txt", columns)
    if cells:
        (folder / "cells.spice").write_text(CELLS)
    return folder


def garble(path, how):
    lines = path.read_text().split("\n")
    middle = len(lines) // 2
    lines[middle] = lines[middle].rsplit(" ", 1)[0] if how == "short row" else lines[middle].replace("e-", "e--", 1)
    path.write_text("\n".join(lines))


def run(bench, folder, cap=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_CAP"}
    environment |= {"SIGNOFF_DIR": str(folder)} | ({"SIGNOFF_CAP": cap} if cap else {})
    return subprocess.run([sys.executable, "-m", "faintband.coeffbench", bench], capture_output=True, text=True, env=environment)


def printed(bench, folder, cap=None):
    """The figures as the bench prints them, at the typical capacitor corner unless cap is given."""
    done = run(bench, folder, cap)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def expected_gains():
    return [float(resonator.gain_db(840, resonator.drawn(code))) for code in range(16)]


def whole_gains(a_delayed=LATE, g2=1.0, a_in2=0.0):
    return [float(resonator.gain_db(840, whole(resonator.drawn(code), a_delayed, g2, a_in2))) for code in range(16)]


def bandwidth(c):
    return resonator.ring(resonator.upper_pole(c))[1]


# COEFFICIENT BENCH
IDENTIFIED = [f"alpha_{name}_err_pct" for name in ("in", "l", "c")]


def test_coefficients_known_answer(tmp_path):
    found = printed("coeff", coeff_folder(tmp_path, coeff_columns()))
    assert set(found) == {*IDENTIFIED, "alpha_t_err_pct", "alpha_l_late_pct", "freq_hz"}
    assert all(abs(found[name]) < 1e-4 for name in IDENTIFIED), found
    assert found["alpha_t_err_pct"] == pytest.approx(realised_pct(nominal()), abs=1e-4)
    assert found["alpha_t_err_pct"] == pytest.approx(-0.82, abs=0.01)
    assert found["alpha_l_late_pct"] == pytest.approx(100 * LATE / nominal().a_l, rel=1e-4)
    assert found["freq_hz"] == pytest.approx(ring_of_record(nominal(), LATE), abs=1e-3)


def test_coefficients_without_late_part(tmp_path):
    found = printed("coeff", coeff_folder(tmp_path, coeff_columns(a_delayed=0.0)))
    assert abs(found["alpha_l_late_pct"]) < 1e-4
    assert abs(found["alpha_t_err_pct"]) < 1e-4
    assert found["freq_hz"] == pytest.approx(resonator.ring_of(nominal().a_l, nominal().a_c, nominal().a_t)[0], abs=1e-3)


@pytest.mark.parametrize("name, shift", [("in", (1.002, 1, 1)), ("l", (1, 0.998, 1)), ("t", (1, 1, 1.002)), ("t", (1, 1, 0.998))])
def test_coefficients_see_a_fifth_of_a_percent_either_way(tmp_path, name, shift):
    moved = nominal(1.5e-15, *shift)
    found = printed("coeff", coeff_folder(tmp_path, coeff_columns(moved)))
    expected = dict(zip(IDENTIFIED, (100 * (shift[0] - 1), 100 * (shift[1] - 1), 0.0))) | {"alpha_t_err_pct": realised_pct(moved)}
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=2e-4), key
    assert sum(abs(found[key]) for key in IDENTIFIED) == pytest.approx(0.2 if name != "t" else 0.0, abs=4e-4)
    assert found["alpha_t_err_pct"] - realised_pct(nominal()) == pytest.approx(100 * (shift[2] - 1) if name == "t" else 0.0, abs=0.002)


def test_coefficients_damping_is_what_the_ring_realises(tmp_path):
    found = printed("coeff", coeff_folder(tmp_path, coeff_columns(g2=GAIN2)))
    c = nominal()
    assert found["alpha_t_err_pct"] == pytest.approx(realised_pct(c, LATE, GAIN2), abs=1e-4)
    assert found["alpha_t_err_pct"] == pytest.approx(-100 * (GAIN2 - 1 + c.a_c * LATE) / c.a_t, rel=0.01)


@pytest.mark.parametrize("scale", [2, -1])
def test_coefficients_damping_follows_the_gain_of_integrator_2(tmp_path, scale):
    figures = {}
    for rise in (0.0, GAIN2 - 1, scale * (GAIN2 - 1)):
        folder = tmp_path / str(rise)
        folder.mkdir()
        figures[rise] = coeffbench.coefficients(coeff_folder(folder, coeff_columns(g2=1 + rise)))["alpha_t_err_pct"]
    step = figures[GAIN2 - 1] - figures[0.0]
    assert step == pytest.approx(-100 * (GAIN2 - 1) / nominal().a_t, rel=0.01)
    assert figures[scale * (GAIN2 - 1)] - figures[0.0] == pytest.approx(scale * step, rel=0.01)


def test_coefficients_ring_window_is_the_posts(tmp_path):
    coeff_folder(tmp_path, coeff_columns())
    record = records.read(tmp_path / "coeff.txt", list(post.CORE.values()))
    end1, _, s = post.phase_samples(record, post.CORE, ["v1"], ["v2", "vin"])
    start = post.released(record, end1)
    window = post.ring_window(end1, record, coeffbench.RING_PERIODS)
    assert start + coeffbench.ring_start(s["vin"][start:]) == window.start == PACKET + 3


# With one sample a period the ring's damping is noisier than that of the two integrators'
# fits: at the bench's sample noise sigma is 0.10% and |mean| + 3 sigma 0.31%, over 400 seeds.
@pytest.mark.parametrize("noise, limit", [
    pytest.param(SAMPLE_NOISE_V, 0.2, marks=pytest.mark.xfail(
        strict=True, reason="60 periods of ring at code 8 resolve the realised alpha_T to 0.31% at three sigma at 2 uV (sigma 0.10%)")),
    (0.3e-6, 0.05)])
def test_ring_damping_resolution(noise, limit):
    c = resonator.drawn()
    errors = [coeff.error_pct(coeff.ring_damping(free_ring(c, coeffbench.RING_PERIODS, noise, seed)), c.a_t) for seed in range(400)]
    assert abs(np.mean(errors)) + 3 * np.std(errors) < limit


def test_coefficients_read_the_capacitor_corner(tmp_path):
    coeff_folder(tmp_path, coeff_columns(nominal(coeffbench.CAREA["wcs"])))
    assert abs(printed("coeff", tmp_path, "wcs")["alpha_in_err_pct"]) < 1e-4
    typical = printed("coeff", tmp_path)["alpha_in_err_pct"]
    assert typical == pytest.approx(100 * (nominal(coeffbench.CAREA["wcs"]).a_in / nominal().a_in - 1), abs=1e-4)
    assert typical > 0.002


def test_coefficients_unknown_capacitor_corner_fails(tmp_path):
    coeff_folder(tmp_path, coeff_columns())
    assert run("coeff", tmp_path, "nominal").returncode != 0


def test_coefficients_with_v1_and_v2_swapped_fail(tmp_path):
    columns = coeff_columns()
    columns["v(v1)"], columns["v(v2)"] = columns["v(v2)"], columns["v(v1)"]
    found = coeffbench.coefficients(coeff_folder(tmp_path, columns))
    assert all(abs(found[name]) > 50 for name in IDENTIFIED), found
    # both integrators ring with the same poles
    assert found["alpha_t_err_pct"] == pytest.approx(realised_pct(nominal()), abs=1e-4)


def test_coefficients_with_the_input_inverted_fail(tmp_path):
    columns = coeff_columns()
    columns["v(vin)"] = 2 * columns["v(vcm)"] - columns["v(vin)"]
    found = coeffbench.coefficients(coeff_folder(tmp_path, columns))
    assert found["alpha_in_err_pct"] == pytest.approx(-200, abs=1e-3)


def test_negative_packet_gives_the_same(tmp_path):
    found = coeffbench.coefficients(coeff_folder(tmp_path, coeff_columns(packet=-1.2)))
    assert all(abs(found[name]) < 1e-4 for name in IDENTIFIED), found
    assert found["alpha_t_err_pct"] == pytest.approx(realised_pct(nominal()), abs=1e-4)


def test_coefficients_with_the_phases_swapped_fail(tmp_path):
    columns = coeff_columns()
    columns["v(p1e)"], columns["v(p2e)"] = columns["v(p2e)"], columns["v(p1e)"]
    found = coeffbench.coefficients(coeff_folder(tmp_path, columns))
    assert abs(found["alpha_in_err_pct"]) > 50, found
    # v1 held from the end of p2 still rings with the record's poles
    assert found["alpha_t_err_pct"] == pytest.approx(realised_pct(nominal()), abs=1e-3)


@pytest.mark.parametrize("how", ["short row", "unreadable word"])
def test_coefficients_garbled_row_fails(tmp_path, how):
    garble(coeff_folder(tmp_path, coeff_columns()) / "coeff.txt", how)
    with pytest.raises(records.RecordError):
        coeffbench.coefficients(tmp_path)


def test_coefficients_missing_column_fails(tmp_path):
    columns = coeff_columns()
    del columns["v(vcm)"]
    with pytest.raises(records.RecordError, match="vcm"):
        coeffbench.coefficients(coeff_folder(tmp_path, columns))


def test_coefficients_missing_files_fail(tmp_path):
    with pytest.raises(records.RecordError):
        coeffbench.coefficients(tmp_path)
    with pytest.raises(netlist.NetlistError):
        coeffbench.coefficients(coeff_folder(tmp_path, coeff_columns(), cells=False))


@pytest.mark.parametrize("periods", [40, 61])
def test_coefficients_short_ring_fails(tmp_path, periods):
    with pytest.raises(records.RecordError, match="ring"):
        coeffbench.coefficients(coeff_folder(tmp_path, coeff_columns(ring_periods=periods)))


def test_coefficients_ring_that_does_not_ring_fails(tmp_path):
    columns = coeff_columns()
    after = columns["time"] > (PACKET + 3) * PERIOD
    columns["v(v1)"][after] = columns["v(vcm)"][after] + 0.06 * np.exp(-columns["time"][after] / (5 * PERIOD))
    with pytest.raises(ValueError, match="does not ring"):
        coeffbench.coefficients(coeff_folder(tmp_path, columns))


def test_coefficients_without_release_fail(tmp_path):
    columns = coeff_columns()
    columns["v(rst)"] = np.full(len(columns["time"]), VDDA)
    with pytest.raises(records.RecordError, match="rst"):
        coeffbench.coefficients(coeff_folder(tmp_path, columns))


def test_coefficients_without_packet_fail(tmp_path):
    with pytest.raises(coeff.IdentifyError):
        coeffbench.coefficients(coeff_folder(tmp_path, coeff_columns(packet=0.0)))


# TRIM-SPAN BENCH
def test_trimspan_known_answer(tmp_path):
    write(tmp_path / "trim.txt", trim_columns(a_delayed=0.0))
    found = printed("trimspan", tmp_path)
    assert set(found) == {"gain_lo_db", "gain_hi_db", "step_db", "gain_nom_db", "ring_bw_err_pct"}
    assert abs(found["ring_bw_err_pct"]) < 1e-4
    gains = expected_gains()
    assert found["gain_lo_db"] == pytest.approx(gains[0], abs=1e-4)
    assert found["gain_hi_db"] == pytest.approx(gains[-1], abs=1e-4)
    assert found["step_db"] == pytest.approx(max(np.abs(np.diff(gains))), abs=1e-4)
    assert (gains[0], gains[-1], found["step_db"]) == pytest.approx((17.325, 22.720, 0.377), abs=0.001)


def test_trimspan_gives_the_nominal_gain(tmp_path):
    write(tmp_path / "trim.txt", trim_columns(a_delayed=0.0))
    assert coeffbench.trimspan(tmp_path)["gain_nom_db"] == pytest.approx(expected_gains()[resonator.NOMINAL_CODE], abs=1e-4)


def test_trimspan_counts_the_late_part(tmp_path):
    write(tmp_path / "trim.txt", trim_columns())
    found = coeffbench.trimspan(tmp_path)
    gains = [gain_of_record(resonator.drawn(code), LATE) for code in range(16)]
    assert found["gain_lo_db"] == pytest.approx(gains[0], abs=1e-4)
    assert found["gain_nom_db"] == pytest.approx(gains[resonator.NOMINAL_CODE], abs=1e-4)
    assert found["gain_hi_db"] == pytest.approx(gains[-1], abs=1e-4)
    assert found["gain_nom_db"] - expected_gains()[resonator.NOMINAL_CODE] == pytest.approx(0.07, abs=0.01)


def test_trimspan_reads_codes_not_their_order(tmp_path):
    write(tmp_path / "trim.txt", trim_columns(order=range(15, -1, -1)))
    found = coeffbench.trimspan(tmp_path)
    assert found["gain_lo_db"] == pytest.approx(gain_of_record(resonator.drawn(0), LATE), abs=1e-4)
    assert found["gain_hi_db"] == pytest.approx(gain_of_record(resonator.drawn(15), LATE), abs=1e-4)
    assert abs(found["ring_bw_err_pct"]) < 1e-4


def test_trimspan_whole_recursion_known_answer(tmp_path):
    write(tmp_path / "trim.txt", trim_columns(g2=GAIN2, a_in2=FEED, charges=CHARGES))
    found = printed("trimspan", tmp_path)
    gains = whole_gains(LATE, GAIN2, FEED)
    assert found["gain_lo_db"] == pytest.approx(gains[0], abs=1e-4)
    assert found["gain_nom_db"] == pytest.approx(gains[resonator.NOMINAL_CODE], abs=1e-4)
    assert found["gain_hi_db"] == pytest.approx(gains[-1], abs=1e-4)
    assert found["step_db"] == pytest.approx(max(np.abs(np.diff(gains))), abs=1e-4)
    assert abs(found["ring_bw_err_pct"]) < 1e-3
    assert found["gain_lo_db"] - gain_of_record(resonator.drawn(0), LATE) == pytest.approx(0.33, abs=0.02)


def plain_gains(v1, v2, u, codes):
    """The gains of the recursion with integrator 2 of unit gain and one constant in each fit."""
    a_t, a_c, inputs = coeff.integrator1(v1, v2, [np.where(codes == code, u, 0.0) for code in range(16)])
    a_l, a_delayed = coeff.integrator2(v1, v2)
    plain = [coeff.equivalent(resonator.Coefficients(a_in, a_l + a_delayed, a_c, a_t), a_delayed) for a_in in inputs]
    return [float(resonator.gain_db(840, c)) for c in plain]


def test_plain_identification_misses_the_gain_of_integrator_2(tmp_path):
    samples = trim_samples(g2=GAIN2, a_in2=FEED, charges=CHARGES)
    write(tmp_path / "trim.txt", bench_record(*samples))
    found = coeffbench.trimspan(tmp_path)
    true = whole_gains(LATE, GAIN2, FEED)
    new = [found["gain_lo_db"], found["gain_nom_db"], found["gain_hi_db"]]
    plain = np.array(plain_gains(*samples))[[0, resonator.NOMINAL_CODE, 15]]
    assert max(np.abs(np.subtract(new, np.array(true)[[0, resonator.NOMINAL_CODE, 15]]))) < 1e-4
    assert min(np.abs(plain - np.array(true)[[0, resonator.NOMINAL_CODE, 15]])) > 0.1
    assert plain_gains(*trim_samples()) == pytest.approx(whole_gains(), abs=1e-6)


@pytest.mark.parametrize("scale", [1, 2, -1])
def test_ring_bandwidth_sees_integrator_2_forced_to_unit_gain(scale):
    g2 = 1 + scale * (GAIN2 - 1)
    v1, v2, u, codes = trim_samples(g2=g2, a_in2=FEED, charges=CHARGES)
    found = coeff.recursions(v1 + 0.004, v2 - 0.003, u, codes)[0]
    ring = v1[coeffbench.first_ring(u, codes)] + 0.004
    true = whole(resonator.drawn(0), LATE, g2, FEED)
    expected = coeff.error_pct(bandwidth(dataclasses.replace(true, g2=1.0)), bandwidth(true))
    assert coeffbench.ring_bw_err_pct(found, ring) == pytest.approx(0, abs=1e-3)
    assert coeffbench.ring_bw_err_pct(dataclasses.replace(found, g2=1.0), ring) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(scale * 100 * (GAIN2 - 1) / true.a_t, rel=0.1)
    assert abs(expected) > 3


@pytest.mark.parametrize("order, stop", [(range(16), FIRST_CODE + 4), (range(15, -1, -1), FIRST_CODE)])
def test_first_ring_ends_before_the_first_packet_or_code_change(order, stop):
    _, _, u, codes = trim_samples(order=order)
    assert coeffbench.first_ring(u, codes) == slice(RELEASE + 5, stop)


def test_first_ring_starts_where_the_post_s_window_does(tmp_path):
    write(tmp_path / "trim.txt", trim_columns())
    record = records.read(tmp_path / "trim.txt", list(post.CORE.values()))
    end1, _, s = post.phase_samples(record, post.CORE, ["v1"], ["v2", "vin"])
    start = post.released(record, end1)
    window = post.ring_window(end1, record, coeffbench.FIRST_RING_PERIODS)
    assert start + coeffbench.ring_start(s["vin"][start:]) == window.start == RELEASE + 5


@pytest.mark.parametrize("ring", [None, FIRST_CODE - 10])
def test_trimspan_without_a_free_ring_fails(tmp_path, ring):
    write(tmp_path / "trim.txt", trim_columns(ring=ring))
    with pytest.raises(records.RecordError, match="free ring"):
        coeffbench.trimspan(tmp_path)


def test_first_ring_without_a_later_packet_or_code_change_fails():
    u, codes = np.zeros(60), np.zeros(60, int)
    u[4] = 1.2
    with pytest.raises(records.RecordError, match="no trim packet or code change"):
        coeffbench.first_ring(u, codes)


def test_trimspan_truncated_record_fails(tmp_path):
    write(tmp_path / "trim.txt", trim_columns())
    lines = (tmp_path / "trim.txt").read_text().split("\n")
    (tmp_path / "trim.txt").write_text("\n".join(lines[:len(lines) // 2]))
    with pytest.raises(records.RecordError):
        coeffbench.trimspan(tmp_path)


def test_trimspan_with_a_nan_fails(tmp_path):
    write(tmp_path / "trim.txt", trim_columns())
    lines = (tmp_path / "trim.txt").read_text().split("\n")
    words = lines[len(lines) // 3].split()
    words[5] = "nan"
    lines[len(lines) // 3] = " ".join(words)
    (tmp_path / "trim.txt").write_text("\n".join(lines))
    assert run("trimspan", tmp_path).returncode != 0
    with pytest.raises(records.RecordError):
        coeffbench.trimspan(tmp_path)


# The deck's ring packet comes 28 periods before its first trim packet, which leaves 25 periods
# of free ring, half a cycle. At the bench's sample noise the fit of so short a ring gives,
# over 400 seeds, a bandwidth error of mean -0.08% and sigma 2.0%, so |mean| + 3 sigma is 6%.
DECK_FIRST_RING = 25


@functools.cache
def first_ring_errors(noise):
    c = resonator.drawn(0)
    return np.array([coeffbench.ring_bw_err_pct(c, free_ring(c, DECK_FIRST_RING, noise, seed)) for seed in range(400)])


def test_first_ring_resolution():
    errors = first_ring_errors(SAMPLE_NOISE_V)
    assert abs(np.mean(errors)) < 0.1
    assert np.std(errors) == pytest.approx(2.0, abs=0.1)


# The row trimspan_ring_bw holds the bandwidth to 0.5%. 0.1 uV is 2.5 times the largest residual of
# the free ring's fit in the bench's records (0.039 uV, fast), where 25 periods resolve it to 0.30%
# at three sigma.
FIRST_RING_NOISE_V = 0.1e-6
RING_BW_LIMIT_PCT = 0.5


def test_first_ring_resolves_the_row():
    errors = first_ring_errors(FIRST_RING_NOISE_V)
    assert abs(np.mean(errors)) + 3 * np.std(errors) < RING_BW_LIMIT_PCT


@pytest.mark.xfail(strict=True, reason="25 periods of free ring resolve the bandwidth to 6.0% at three sigma at 2 uV (sigma 2.0%)")
def test_first_ring_resolves_the_row_at_the_sample_noise():
    errors = first_ring_errors(SAMPLE_NOISE_V)
    assert abs(np.mean(errors)) + 3 * np.std(errors) < RING_BW_LIMIT_PCT


@pytest.mark.parametrize("code, scale", [(9, 1.04), (9, 0.96)])
def test_trimspan_step_finds_a_wide_step_either_way(tmp_path, code, scale):
    inputs = [resonator.drawn(each).a_in * (scale if each == code else 1) for each in range(16)]
    write(tmp_path / "trim.txt", trim_columns(inputs=inputs))
    c = resonator.drawn()
    gains = [gain_of_record(resonator.Coefficients(a_in, c.a_l, c.a_c, c.a_t), LATE) for a_in in inputs]
    assert coeffbench.trimspan(tmp_path)["step_db"] == pytest.approx(max(np.abs(np.diff(gains))), abs=1e-4)
    assert coeffbench.trimspan(tmp_path)["step_db"] > 0.6


def test_trimspan_with_v1_and_v2_swapped_fails(tmp_path):
    columns = trim_columns()
    columns["v(v1)"], columns["v(v2)"] = columns["v(v2)"], columns["v(v1)"]
    write(tmp_path / "trim.txt", columns)
    found = coeffbench.trimspan(tmp_path)
    assert found["gain_hi_db"] < 22.5 or found["step_db"] > 0.4


def test_trimspan_with_the_lines_reversed_fails(tmp_path):
    columns = trim_columns()
    lines = [columns[f"v(th{line})"] for line in range(1, 16)]
    for line, values in zip(range(15, 0, -1), lines):
        columns[f"v(th{line})"] = values
    write(tmp_path / "trim.txt", columns)
    with pytest.raises(records.RecordError, match="thermometer"):
        coeffbench.trimspan(tmp_path)


def test_trimspan_missing_packet_fails(tmp_path):
    write(tmp_path / "trim.txt", trim_columns(skip=5))
    with pytest.raises(records.RecordError, match="codes"):
        coeffbench.trimspan(tmp_path)


@pytest.mark.parametrize("how", ["short row", "unreadable word"])
def test_trimspan_garbled_row_fails(tmp_path, how):
    write(tmp_path / "trim.txt", trim_columns())
    garble(tmp_path / "trim.txt", how)
    with pytest.raises(records.RecordError):
        coeffbench.trimspan(tmp_path)


def test_trimspan_missing_column_or_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        coeffbench.trimspan(tmp_path)
    columns = trim_columns()
    del columns["v(th7)"]
    write(tmp_path / "trim.txt", columns)
    with pytest.raises(records.RecordError, match="th7"):
        coeffbench.trimspan(tmp_path)


# LARGEST STEP
@pytest.mark.parametrize("gains, step", [
    ([17.0, 17.5, 17.3], 0.5),
    ([17.3, 17.5, 17.0], 0.5),
    ([17.0, 17.3, 17.8], 0.5),
    ([17.8, 17.3, 17.0], 0.5),
    ([17.0, 17.2, 17.6, 17.7], 0.4),
    ([17.7, 17.6, 17.2, 17.0], 0.4),
])
def test_largest_step_either_way_and_anywhere(gains, step):
    assert coeffbench.largest_step(gains) == pytest.approx(step)


def test_largest_step_of_one_code_fails():
    with pytest.raises(ValueError):
        coeffbench.largest_step([17.0])
