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


# WHOLE RECURSION
# integrator 2's own gain and the input's feed onto it, of the size that couplings in a drawn core gave
GAIN2 = 1.00026
FEED = -1.7e-4
# offset charge a trim code, per code step, into integrator 1 and 2
CHARGES = (1e-6, -0.8e-6)


def whole(c=None, g2=GAIN2, a_delayed=LATE, a_in2=FEED):
    """The drawn recursion at code 8 with a_delayed of its alpha_L a period late."""
    c = c or resonator.drawn()
    return resonator.Coefficients(c.a_in, c.a_l - a_delayed, c.a_c, c.a_t, g2, a_delayed, a_in2)


def coded_simulate(c, u, code, inputs, charges=(0.0, 0.0)):
    """The whole recursion c with u taken in through inputs[code] and an offset charge in each
    integrator that grows with the code: integrator 1 at the code of n-1, integrator 2 at that of n."""
    v1, v2 = np.zeros(len(u)), np.zeros(len(u))
    previous1 = previous2 = previous_u = 0.0
    previous_code = code[0]
    for n, (sample, now) in enumerate(zip(u, code)):
        v1[n] = (previous1 - c.a_c * previous2 + inputs[previous_code] * previous_u + charges[0] * previous_code) / (1 + c.a_t)
        v2[n] = c.g2 * previous2 + c.a_l * v1[n] + c.a_d * previous1 + c.a_in2 * sample + charges[1] * now
        previous1, previous2, previous_u, previous_code = v1[n], v2[n], sample, now
    return v1, v2


def coded(c, charges=CHARGES, codes=range(16), noise=0.0, seed=3):
    """A ring at code 0, then one packet a code, alternating in sign, each followed by eight
    periods of ring, with constant offsets on both samples."""
    u, code = np.zeros(32 + 8 * len(codes)), np.zeros(32 + 8 * len(codes), int)
    u[3] = 1.2
    for index, value in enumerate(codes):
        code[28 + 8 * index:] = value
        u[32 + 8 * index] = 1.2 * (-1) ** index
    inputs = [resonator.drawn(value).a_in for value in range(16)]
    v1, v2 = coded_simulate(resonator.Coefficients(1.0, c.a_l, c.a_c, c.a_t, c.g2, c.a_d, c.a_in2), u, code, inputs, charges)
    generator = np.random.default_rng(seed)
    return v1 + 0.003 + generator.normal(0, noise, len(u)), v2 - 0.002 + generator.normal(0, noise, len(u)), u, code


def test_late_simulate_is_the_whole_recursion_with_its_late_part():
    u = np.zeros(60)
    u[2] = 1.2
    for mine, model in zip(simulate(resonator.drawn(), u, LATE), resonator.simulate(whole(g2=1.0, a_in2=0.0), u)):
        assert mine == pytest.approx(model, abs=1e-15)


def test_coded_simulate_at_one_code_is_the_model():
    c = whole()
    u = np.zeros(60)
    u[2] = 1.2
    mine = coded_simulate(c, u, np.full(60, 8), [0.0] * 8 + [c.a_in])
    for one, model in zip(mine, resonator.simulate(c, u)):
        assert one == pytest.approx(model, abs=1e-15)


def test_integrator_2_with_its_own_gain_is_found():
    c = whole()
    u = np.zeros(60)
    u[2], u[30] = 1.2, -1.2
    v1, v2 = resonator.simulate(c, u)
    found = coeff.integrator2_gain(v1 + 0.003, v2 - 0.002, u)
    assert found == pytest.approx((GAIN2, c.a_l, LATE, FEED), rel=1e-7)


@pytest.mark.parametrize("g2", [1.0, GAIN2, 2 * GAIN2 - 1, 2 - GAIN2])
def test_gain_of_integrator_2_is_found_either_way(g2):
    v1, v2, u, code = coded(whole(g2=g2))
    found, *_ = coeff.integrator2_gain(v1, v2, u, code)
    assert found - 1 == pytest.approx(g2 - 1, abs=1e-9)


def test_recursions_give_each_code_the_whole_recursion():
    c = whole()
    found = coeff.recursions(*coded(c))
    assert len(found) == 16
    for code, each in enumerate(found):
        expected = resonator.Coefficients(resonator.drawn(code).a_in, c.a_l, c.a_c, c.a_t, c.g2, c.a_d, c.a_in2)
        for name in ("a_in", "a_l", "a_c", "a_t", "g2", "a_d", "a_in2"):
            assert getattr(each, name) == pytest.approx(getattr(expected, name), rel=1e-6, abs=1e-12), (code, name)


def bandwidth(c):
    return resonator.ring(resonator.upper_pole(c))[1]


def test_single_constant_misses_offsets_that_move_with_the_code():
    c = whole()
    v1, v2, u, code = coded(c)
    a_t, a_c, inputs = coeff.integrator1(v1, v2, [np.where(code == value, u, 0.0) for value in range(16)])
    g2, a_l, a_d, a_in2 = coeff.integrator2_gain(v1, v2, u)
    single = resonator.Coefficients(inputs[0], a_l, a_c, a_t, g2, a_d, a_in2)
    assert abs(coeff.error_pct(bandwidth(single), bandwidth(c))) > 0.3
    assert coeff.error_pct(bandwidth(coeff.recursions(v1, v2, u, code)[0]), bandwidth(c)) == pytest.approx(0, abs=1e-6)


def test_feed_left_out_moves_the_gain_of_integrator_2():
    v1, v2, u, code = coded(whole())
    rows = np.column_stack([v2[:-1], v1[1:], v1[:-1], *((code[1:] == value).astype(float) for value in range(16))])
    (g2, *_), *_ = np.linalg.lstsq(rows, v2[1:], rcond=None)
    assert abs(g2 - GAIN2) > 1e-4


def test_whole_recursion_resolves_the_gains_at_the_sample_noise():
    # over 200 seeds sigma 0.0095 dB and at worst 0.029 dB at three sigma
    c = whole()
    true = [float(resonator.gain_db(840, resonator.Coefficients(resonator.drawn(code).a_in, c.a_l, c.a_c, c.a_t, c.g2, c.a_d, c.a_in2)))
            for code in range(16)]
    errors = np.array([[float(resonator.gain_db(840, each)) - expected for each, expected in
                        zip(coeff.recursions(*coded(c, noise=SAMPLE_NOISE_V, seed=seed)), true)] for seed in range(200)])
    assert np.max(np.abs(np.mean(errors, axis=0)) + 3 * np.std(errors, axis=0)) < 0.04


# DAMPING THAT THE RING REALISES
def ring(c, periods=60, noise=0.0, seed=0):
    """v1 from two periods after a one-period packet of 1.2 V, as the coefficient bench takes it."""
    u = np.zeros(periods + 3)
    u[0] = 1.2
    v1, _ = resonator.simulate(c, u)
    return v1[3:] + 0.003 + np.random.default_rng(seed).normal(0, noise, periods)


def realised(c):
    return (1 + c.a_t) / (c.g2 + c.a_c * c.a_d) - 1


def test_ring_of_the_drawn_recursion_realises_its_damping():
    c = resonator.drawn()
    assert coeff.ring_damping(ring(c)) == pytest.approx(c.a_t, rel=1e-8)


def test_ring_realises_the_damping_of_the_whole_recursion():
    c = whole()
    assert coeff.ring_damping(ring(c)) == pytest.approx(realised(c), rel=1e-8)
    assert coeff.error_pct(realised(c), c.a_t) == pytest.approx(-100 * (GAIN2 - 1 + c.a_c * LATE) / c.a_t, rel=0.01)


@pytest.mark.parametrize("scale", [2, -1])
def test_ring_damping_follows_the_gain_of_integrator_2(scale):
    c = resonator.drawn()
    step = coeff.ring_damping(ring(whole(g2=GAIN2, a_delayed=0.0))) - c.a_t
    moved = coeff.ring_damping(ring(whole(g2=1 + scale * (GAIN2 - 1), a_delayed=0.0))) - c.a_t
    assert step == pytest.approx(-(GAIN2 - 1) * (1 + c.a_t), rel=1e-3)
    assert moved == pytest.approx(scale * step, rel=1e-3)


@pytest.mark.parametrize("cut", ["short", "nan", "flat", "decay"])
def test_ring_damping_of_missing_or_garbled_ring_fails(cut):
    samples = ring(resonator.drawn())
    if cut == "short":
        samples = samples[:5]
    elif cut == "nan":
        samples[20] = np.nan
    elif cut == "flat":
        samples = np.full(60, 0.003)
    else:
        samples = 0.003 + 0.06 * 0.9 ** np.arange(60)
    with pytest.raises(ValueError):
        coeff.ring_damping(samples)


@pytest.mark.parametrize("cut", ["short", "unequal", "nan", "code", "flat"])
def test_whole_identification_of_missing_or_garbled_record_fails(cut):
    v1, v2, u, code = coded(whole())
    if cut == "short":
        v1, v2, u, code = v1[:5], v2[:5], u[:5], code[:5]
    elif cut == "unequal":
        v2 = v2[:-3]
    elif cut == "nan":
        v2[40] = np.nan
    elif cut == "code":
        code = code[:-1]
    else:
        v2 = np.full(len(u), -0.002)
    with pytest.raises(coeff.IdentifyError):
        coeff.recursions(v1, v2, u, code)


def test_whole_identification_without_a_packet_at_a_code_fails():
    v1, v2, u, code = coded(whole())
    u[np.nonzero(code == 5)[0]] = 0.0
    with pytest.raises(coeff.IdentifyError):
        coeff.recursions(v1, v2, u, code)
