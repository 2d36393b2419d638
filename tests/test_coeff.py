import numpy as np
import pytest

from faintband import coeff, resonator

# Errors of the bench's samples allowed for, eight times the larger fit residual at tt
SAMPLE_NOISE_V = 2e-6
# The larger rms residual of the two fits on the coefficient bench at tt, 0.04 uV and 0.26 uV
RESIDUAL_V = 0.3e-6
# The part of alpha_L that the coupling of v1 onto s2 delays by a period, as identified at tt
LATE = 4.4e-4


def simulate(c, u, a_delayed=0.0):
    """The recursion with a_delayed of the whole c.a_l arriving a period late."""
    v1, v2 = np.zeros(len(u)), np.zeros(len(u))
    previous1 = previous2 = previous_u = 0.0
    for n, sample in enumerate(u):
        v1[n] = (previous1 - c.a_c * previous2 + c.a_in * previous_u) / (1 + c.a_t)
        v2[n] = previous2 + (c.a_l - a_delayed) * v1[n] + a_delayed * previous1
        previous1, previous2, previous_u = v1[n], v2[n], sample
    return v1, v2


def record(c, periods=60, noise=0.0, seed=5, a_delayed=0.0):
    u = np.zeros(periods)
    u[2] = 1.2
    v1, v2 = simulate(c, u, a_delayed)
    generator = np.random.default_rng(seed)
    v1 = v1 + 0.003 + generator.normal(0, noise, periods)
    v2 = v2 - 0.002 + generator.normal(0, noise, periods)
    return v1, v2, u


# EXACT RECORDS
def test_simulate_without_late_part_is_the_model():
    u = np.zeros(30)
    u[2] = 1.2
    for mine, model in zip(simulate(resonator.drawn(), u), resonator.simulate(resonator.drawn(), u)):
        assert mine == pytest.approx(model, abs=1e-15)


def test_exact_record_gives_coefficients():
    c = resonator.drawn()
    found = coeff.identify(*record(c))
    for name in ("a_in", "a_l", "a_c", "a_t"):
        assert getattr(found, name) == pytest.approx(getattr(c, name), rel=1e-9)
    assert coeff.branches(*record(c))[1] == pytest.approx(0, abs=1e-12)


def test_late_part_is_found_and_counted_in_alpha_l():
    c = resonator.drawn()
    found, late = coeff.branches(*record(c, a_delayed=LATE))
    assert late == pytest.approx(LATE, rel=1e-7)
    for name in ("a_in", "a_l", "a_c", "a_t"):
        assert getattr(found, name) == pytest.approx(getattr(c, name), rel=1e-9)


def test_equivalent_recursion_rings_as_the_record():
    c = resonator.drawn()
    u = np.zeros(200)
    u[2] = 1.2
    v1, _ = simulate(c, u, LATE)
    plain = coeff.equivalent(c, LATE)
    assert resonator.simulate(plain, u)[0] == pytest.approx(v1, abs=1e-12)
    pole = max(np.roots([1 + c.a_t, -(2 + c.a_t - c.a_c * (c.a_l - LATE)), 1 + c.a_c * LATE]), key=lambda z: z.imag)
    assert resonator.ring_of(plain.a_l, plain.a_c, plain.a_t) == pytest.approx(resonator.ring(pole), rel=1e-12)


def test_late_part_lowers_the_damping():
    c = resonator.drawn()
    plain = coeff.equivalent(c, LATE)
    assert coeff.error_pct(plain.a_t, c.a_t) == pytest.approx(-100 * c.a_c * LATE / c.a_t, rel=0.01)
    assert coeff.error_pct(plain.a_t, c.a_t) == pytest.approx(-0.82, abs=0.01)


def test_plain_fit_misses_the_late_part():
    """The fit without aD, as this module had it, on a record with the late part."""
    c = resonator.drawn()
    v1, v2, _ = record(c, a_delayed=LATE)
    rows = np.column_stack([v1[1:], np.ones(len(v1) - 1)])
    (a_l, _), *_ = np.linalg.lstsq(rows, np.diff(v2), rcond=None)
    assert abs(coeff.error_pct(a_l, c.a_l)) > 0.005
    assert abs(coeff.error_pct(coeff.branches(v1, v2, record(c)[2])[0].a_l, c.a_l)) < 1e-7


# RESOLUTION
def test_resolves_five_hundredths_percent_of_alpha_t():
    c = resonator.drawn()
    for seed in range(10):
        found, _ = coeff.branches(*record(c, noise=SAMPLE_NOISE_V, seed=seed))
        assert abs(coeff.error_pct(found.a_t, c.a_t)) < 0.05
        assert abs(coeff.error_pct(found.a_in, c.a_in)) < 0.05


def test_resolves_a_hundredth_percent_at_the_bench_residual():
    c = resonator.drawn()
    for seed in range(20):
        found, _ = coeff.branches(*record(c, noise=RESIDUAL_V, seed=seed, a_delayed=LATE))
        for name in ("a_in", "a_l", "a_c", "a_t"):
            assert abs(coeff.error_pct(getattr(found, name), getattr(c, name))) < 0.01, name


def test_shifted_damping_is_seen():
    c = resonator.drawn()
    wider = resonator.Coefficients(c.a_in, c.a_l, c.a_c, c.a_t * 1.002)
    found, _ = coeff.branches(*record(wider, noise=SAMPLE_NOISE_V))
    assert coeff.error_pct(found.a_t, c.a_t) == pytest.approx(0.2, abs=0.05)


@pytest.mark.parametrize("shift", [1.0005, 0.9995])
def test_five_hundredths_percent_of_damping_is_seen_at_the_bench_residual(shift):
    c = resonator.drawn()
    moved = resonator.Coefficients(c.a_in, c.a_l, c.a_c, c.a_t * shift)
    found, _ = coeff.branches(*record(moved, noise=RESIDUAL_V, a_delayed=LATE))
    assert coeff.error_pct(found.a_t, c.a_t) == pytest.approx(100 * (shift - 1), abs=0.015)


# INPUTS AT SEVERAL CODES
def test_codes_each_get_their_input():
    c = resonator.drawn()
    u_low, u_high = np.zeros(120), np.zeros(120)
    u_low[10], u_high[60] = 1.2, -1.2
    both = resonator.Coefficients(1.0, c.a_l, c.a_c, c.a_t)
    v1, v2 = resonator.simulate(both, 0.05 * u_low + 0.09 * u_high)
    _, _, (low, high) = coeff.integrator1(v1, v2, [u_low, u_high])
    assert (low, high) == pytest.approx((0.05, 0.09), rel=1e-9)


def test_error_sign():
    assert coeff.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert coeff.error_pct(0.99, 1.0) == pytest.approx(-1.0)


# MISSING OR GARBLED
@pytest.mark.parametrize("cut", ["short", "unequal", "nan", "flat", "silent"])
def test_missing_or_garbled_fails(cut):
    v1, v2, u = record(resonator.drawn())
    if cut == "short":
        v1, v2, u = v1[:5], v2[:5], u[:5]
    elif cut == "unequal":
        v2 = v2[:-3]
    elif cut == "nan":
        v1[7] = np.nan
    elif cut == "flat":
        u = np.zeros(len(u))
    else:
        v1 = np.full(len(u), 0.003)
    with pytest.raises(coeff.IdentifyError):
        coeff.identify(v1, v2, u)
