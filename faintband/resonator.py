"""The LDI resonator as the recursion that the model and every fit use.

    (1 + aT) v1[n] = v1[n-1] - aC v2[n-1] + ain u[n-1]
    v2[n] = g2 v2[n-1] + aL v1[n] + aD v1[n-1] + ain2 u[n]

The capacitors alone give g2 = 1 and aD = ain2 = 0. Couplings of the drawn core between the
integrators' plates move the three.
"""

import math
from dataclasses import dataclass

import numpy as np

CLOCK_HZ = 40e3
CENTRE_HZ = 840.0

# CAPACITOR UNITS
UNIT_UM = 3.3
CF1 = 424
CC = 56
CT = 3
CF2 = 53
CL = 7
CIN_BASE = 22
LADDER_EIGHTHS = (7, 8, 8, 8, 9, 9, 10, 10, 10, 11, 11, 12, 12, 13, 14)
# strips of the unit's width, their lengths on the 10 nm grid
STRIP_UM = (2.89, 3.30, 3.30, 3.30, 3.71, 3.71, 4.13, 4.13, 4.13, 4.54, 4.54, 4.95, 4.95, 5.36, 5.78)
NOMINAL_CODE = 8

# SPECIFIED RATIOS
ALPHA_L = 0.1319
ALPHA_C = 0.1319
ALPHA_T = 0.00707


@dataclass(frozen=True)
class Coefficients:
    a_in: float
    a_l: float
    a_c: float
    a_t: float
    g2: float = 1.0
    a_d: float = 0.0
    a_in2: float = 0.0


def poles(a_l, a_c, a_t, g2=1.0, a_d=0.0):
    """Roots of (1 + aT) z^2 - ((1 + aT) g2 + 1 - aC aL) z + g2 + aC aD."""
    return np.roots([1 + a_t, -((1 + a_t) * g2 + 1 - a_c * a_l), g2 + a_c * a_d])


def upper_pole(c):
    return max(poles(c.a_l, c.a_c, c.a_t, c.g2, c.a_d), key=lambda z: z.imag)


def ring(pole, clock_hz=CLOCK_HZ):
    """Frequency and -3 dB bandwidth in Hz of a pole z = r exp(j theta).

    The envelope decays as r^n, so sigma = -ln(r) fs and the bandwidth is sigma / pi.
    A pole outside the unit circle gives a negative bandwidth.
    """
    frequency = abs(np.angle(pole)) * clock_hz / (2 * math.pi)
    bandwidth = -math.log(abs(pole)) * clock_hz / math.pi
    return frequency, bandwidth


def ring_of(a_l, a_c, a_t, clock_hz=CLOCK_HZ):
    return ring(poles(a_l, a_c, a_t)[0], clock_hz)


def response(frequency, c, clock_hz=CLOCK_HZ):
    """v1 over u at one frequency:

        (ain (z - g2) - aC ain2 z) / ((1 + aT) z^2 - ((1 + aT) g2 + 1 - aC aL) z + g2 + aC aD)
    """
    z = np.exp(2j * math.pi * np.asarray(frequency) / clock_hz)
    numerator = c.a_in * (z - c.g2) - c.a_c * c.a_in2 * z
    denominator = (1 + c.a_t) * z**2 - ((1 + c.a_t) * c.g2 + 1 - c.a_c * c.a_l) * z + c.g2 + c.a_c * c.a_d
    return numerator / denominator


def gain_db(frequency, c, clock_hz=CLOCK_HZ):
    return 20 * np.log10(np.abs(response(frequency, c, clock_hz)))


def simulate(c, u, v1=0.0, v2=0.0):
    """Run the recursion over the input samples u; returns v1[n] and v2[n]."""
    out1, out2 = np.zeros(len(u)), np.zeros(len(u))
    previous_u = 0.0
    for n, sample in enumerate(u):
        previous_v1 = v1
        v1 = (v1 - c.a_c * v2 + c.a_in * previous_u) / (1 + c.a_t)
        v2 = c.g2 * v2 + c.a_l * v1 + c.a_d * previous_v1 + c.a_in2 * sample
        out1[n], out2[n] = v1, v2
        previous_u = sample
    return out1, out2


def mim_farad(width_um, length_um, carea=1.5e-15, cperimeter=40e-18):
    """The kit's cap_cmim: an area term that moves with the corner and a fixed perimeter term."""
    return carea * width_um * length_um + cperimeter * 2 * (width_um + length_um)


def input_units(code, carea=1.5e-15):
    """CIN at a trim code, in farads: the base of whole units and the first code strips."""
    unit = mim_farad(UNIT_UM, UNIT_UM, carea)
    strips = sum(mim_farad(UNIT_UM, length, carea) for length in STRIP_UM[:code])
    return CIN_BASE * unit + strips


def drawn(code=NOMINAL_CODE, carea=1.5e-15):
    """Coefficients of the drawn capacitors at a corner's area term."""
    unit = mim_farad(UNIT_UM, UNIT_UM, carea)
    return Coefficients(input_units(code, carea) / (CF1 * unit), CL / CF2, CC / CF1, CT / CF1)
