import math

import numpy as np
import pytest

from faintband import resonator as r


def test_counts_ring_at_plan_figures():
    c = r.drawn()
    frequency, bandwidth = r.ring_of(c.a_l, c.a_c, c.a_t)
    assert frequency == pytest.approx(839.65, abs=0.01)
    assert bandwidth == pytest.approx(44.89, abs=0.01)


def test_pole_radius_is_set_by_damping_alone():
    found = r.poles(0.1319, 0.1319, 0.00707)
    assert np.abs(found) == pytest.approx([1 / math.sqrt(1.00707)] * 2)


def test_regenerative_loop_grows():
    # CL inverting and delay-free as well as CC: poles 1.137 and 0.873
    found = sorted(abs(np.roots([1, -(2 + 0.1319 * 0.1319), 1])))
    assert found[-1] > 1.1


def test_gain_at_band_centre_over_the_ladder():
    gains = [float(r.gain_db(840, r.drawn(code))) for code in range(16)]
    assert gains[0] == pytest.approx(17.33, abs=0.01)
    assert gains[8] == pytest.approx(20.20, abs=0.01)
    assert gains[15] == pytest.approx(22.72, abs=0.01)
    assert 0.33 < min(np.diff(gains)) and max(np.diff(gains)) < 0.38


def test_simulate_matches_response():
    c = r.drawn()
    n = np.arange(8000)
    u = np.sin(2 * math.pi * 840 / r.CLOCK_HZ * n)
    v1, _ = r.simulate(c, u)
    amplitude = np.max(np.abs(v1[-2000:]))
    assert 20 * math.log10(amplitude) == pytest.approx(float(r.gain_db(840, c)), abs=0.05)


def test_strip_capacitance_keeps_perimeter_term():
    unit = r.mim_farad(3.3, 3.3)
    assert unit == pytest.approx(16.863e-15, rel=1e-4)
    eighth = r.mim_farad(3.3, 3.3 / 8)
    assert eighth == pytest.approx(unit / 8 + 40e-18 * 2 * 3.3 * 7 / 8, rel=1e-9)
    assert [round(8 * length / 3.3) for length in r.STRIP_UM] == list(r.LADDER_EIGHTHS)


# WHOLE RECURSION
WHOLE = dict(g2=1.00026, a_d=4.4e-4, a_in2=-1.7e-4)


def whole(code=r.NOMINAL_CODE, **fields):
    c = r.drawn(code)
    return r.Coefficients(c.a_in, c.a_l, c.a_c, c.a_t, **(WHOLE | fields))


def test_whole_response_reduces_to_the_plain_one():
    c = r.drawn()
    z = np.exp(2j * math.pi * np.array([100.0, 840.0, 2000.0]) / r.CLOCK_HZ)
    plain = c.a_in * (z - 1) / ((1 + c.a_t) * z**2 - (2 + c.a_t - c.a_c * c.a_l) * z + 1)
    assert r.response([100.0, 840.0, 2000.0], c) == pytest.approx(plain, rel=1e-12)
    assert r.response(840.0, whole(g2=1.0, a_d=0.0, a_in2=0.0)) == pytest.approx(complex(plain[1]), rel=1e-12)


@pytest.mark.parametrize("fields", [{}, {"g2": 1.0}, {"a_d": 0.0}, {"a_in2": 0.0}, {"g2": 1 - 2.6e-4}])
def test_simulate_matches_whole_response(fields):
    c = whole(**fields)
    n = np.arange(8000)
    u = np.sin(2 * math.pi * 840 / r.CLOCK_HZ * n)
    v1, _ = r.simulate(c, u)
    expected = r.response(840, c) * np.exp(2j * math.pi * 840 / r.CLOCK_HZ * n[-2000:])
    assert v1[-2000:] == pytest.approx(expected.imag, abs=2e-4 * abs(r.response(840, c)))


def test_whole_simulate_is_the_written_recursion():
    c = whole()
    u = np.zeros(40)
    u[3], u[20] = 1.2, -0.7
    v1, v2 = r.simulate(c, u)
    previous1 = previous2 = previous_u = 0.0
    for n, sample in enumerate(u):
        one = (previous1 - c.a_c * previous2 + c.a_in * previous_u) / (1 + c.a_t)
        two = c.g2 * previous2 + c.a_l * one + c.a_d * previous1 + c.a_in2 * sample
        assert (v1[n], v2[n]) == pytest.approx((one, two), abs=1e-15)
        previous1, previous2, previous_u = one, two, sample


def test_whole_pole_radius():
    c = whole()
    radius = abs(r.upper_pole(c))
    assert radius**2 == pytest.approx((c.g2 + c.a_c * c.a_d) / (1 + c.a_t), rel=1e-12)
    plain = r.drawn()
    assert r.upper_pole(plain) == pytest.approx(max(r.poles(plain.a_l, plain.a_c, plain.a_t), key=lambda z: z.imag), rel=1e-12)


@pytest.mark.parametrize("rise", [2.6e-4, 5.2e-4, -2.6e-4])
def test_gain_of_integrator_2_narrows_the_ring(rise):
    c = whole(g2=1 + rise, a_d=0.0)
    _, bandwidth = r.ring(r.upper_pole(c))
    _, drawn_bandwidth = r.ring_of(c.a_l, c.a_c, c.a_t)
    expected = math.log((1 + c.a_t) / (1 + rise)) / math.log(1 + c.a_t)
    assert bandwidth / drawn_bandwidth == pytest.approx(expected, rel=1e-9)
    assert bandwidth / drawn_bandwidth - 1 == pytest.approx(-rise / c.a_t, rel=0.05)
