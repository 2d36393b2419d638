import math
from pathlib import Path

import numpy as np
import pytest

from faintband import resonator, ringfit

FS = resonator.CLOCK_HZ


def damped(frequency, bandwidth, periods=400, phase=0.3, offset=0.0):
    n = np.arange(periods)
    sigma = math.pi * bandwidth
    return 0.1 * np.exp(-sigma * n / FS) * np.cos(2 * math.pi * frequency * n / FS + phase) + offset


@pytest.mark.parametrize("frequency, bandwidth", [(840.0, 45.0), (700.0, 30.0), (1200.0, 80.0)])
def test_known_damped_sines(frequency, bandwidth):
    found = ringfit.fit(damped(frequency, bandwidth, offset=0.004))
    assert found[0] == pytest.approx(frequency, rel=1e-6)
    assert found[1] == pytest.approx(bandwidth, rel=1e-5)


def test_doubled_decay_is_seen():
    assert ringfit.fit(damped(840, 90))[1] == pytest.approx(2 * ringfit.fit(damped(840, 45))[1], rel=1e-5)


def test_growing_ring_gives_negative_bandwidth():
    frequency, bandwidth = ringfit.fit(damped(840, -20))
    assert frequency == pytest.approx(840, rel=1e-6)
    assert bandwidth == pytest.approx(-20, rel=1e-4)


def test_recursion_record():
    c = resonator.drawn()
    u = np.zeros(460)
    u[3] = 1.2
    v1, _ = resonator.simulate(c, u)
    found = ringfit.fit(v1[5:])
    expected = resonator.ring_of(c.a_l, c.a_c, c.a_t)
    assert found == pytest.approx(expected, rel=1e-6)


def test_half_period_shift_keeps_figures():
    n = np.arange(400)
    early = np.exp(-141.4 * n / FS) * np.cos(2 * math.pi * 840 * n / FS)
    late = np.exp(-141.4 * (n + 0.5) / FS) * np.cos(2 * math.pi * 840 * (n + 0.5) / FS)
    assert ringfit.fit(early) == pytest.approx(ringfit.fit(late), rel=1e-6)


@pytest.mark.parametrize("samples", [[], [0.1] * 50, [0.1, float("nan")] * 30, [0.01, 0.02, 0.03]])
def test_missing_or_garbled_fails(samples):
    with pytest.raises(ringfit.FitError):
        ringfit.fit(samples)


def test_decay_without_ring_fails():
    with pytest.raises(ringfit.FitError):
        ringfit.fit(0.1 * 0.99 ** np.arange(100))


# CORE RECORDS, NORMAL AND WITH THE PHASES EXCHANGED
def test_exchanged_phases_give_the_same_figures():
    samples = np.loadtxt(Path(__file__).parent / "cases" / "ring_phase_ends.txt")
    assert samples.shape == (400, 2)
    normal, exchanged = ringfit.fit(samples[:, 0]), ringfit.fit(samples[:, 1])
    assert 831.6 < normal[0] < 848.4 and 36 < normal[1] < 54
    assert exchanged[0] == pytest.approx(normal[0], abs=0.01)
    assert exchanged[1] == pytest.approx(normal[1], abs=0.01)
