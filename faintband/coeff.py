"""Identification of the recursion's coefficients from samples at phase ends.

v1[n] is taken at the end of p1 of period n, v2[n] at the end of p2 of period n and
u[n] is the input that CIN holds at the end of p2 of period n, all against vcm.
A constant in each equation takes up the offsets.

The coupling of v1 onto s2 moves v2 against each step of v1 in p1, so part of alpha_L
arrives a period late: v2 gains aL v1[n] + aD v1[n-1]. Left out of the fit, aD leaves a
residual twenty times larger and overstates the damping of the ring by nearly 1%.

Over a record of many trim codes the whole recursion is fitted: integrator 2 with its own
gain g2 and the input's feed ain2 onto it, and each equation with one constant a code, since
the offsets move with the code. A coupling from a driven plate into integrator 2's side gives
g2 and ain2, and any that is left out of the fit moves the identified ring off the record's.
"""

import numpy as np

from . import ringfit
from .resonator import Coefficients


class IdentifyError(ValueError):
    pass


def _check(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1 or lengths.pop() < 12:
        raise IdentifyError("records of unequal or too short length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise IdentifyError("non-finite samples")


def _constants(code, length):
    """One column of ones, or one column a trim code present in code."""
    if code is None:
        return [np.ones(length)]
    return [(code == value).astype(float) for value in np.unique(code)]


def _solve(columns, target):
    rows = np.column_stack(columns)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise IdentifyError("the record cannot separate the coefficients")
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    return solution


def integrator1(v1, v2, inputs, code=None):
    """Least squares of v1[n] - v1[n-1] = -aT v1[n] - aC v2[n-1] + sum ain_k u_k[n-1] + k1.

    inputs is a list of input records; each gets its own ain. With code, the trim code of each
    period, k1 is one constant a code, the code of period n-1 as for the input.
    Returns aT, aC and the ain list.
    """
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    inputs = [np.asarray(u, float) for u in inputs]
    _check(v1, v2, *inputs, *([] if code is None else [code]))
    constants = _constants(None if code is None else np.asarray(code)[:-1], len(v1) - 1)
    solution = _solve([-v1[1:], -v2[:-1], *(u[:-1] for u in inputs), *constants], np.diff(v1))
    return solution[0], solution[1], list(solution[2:2 + len(inputs)])


def integrator2(v1, v2):
    """Least squares of v2[n] - v2[n-1] = aL v1[n] + aD v1[n-1] + k2. Returns aL and aD."""
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    _check(v1, v2)
    solution = _solve([v1[1:], v1[:-1], np.ones(len(v1) - 1)], np.diff(v2))
    return solution[0], solution[1]


def integrator2_gain(v1, v2, u, code=None):
    """Least squares of v2[n] = g2 v2[n-1] + aL v1[n] + aD v1[n-1] + ain2 u[n] + k2, with k2
    one constant a code of period n when code is given. Returns g2, aL, aD and ain2."""
    v1, v2, u = np.asarray(v1, float), np.asarray(v2, float), np.asarray(u, float)
    _check(v1, v2, u, *([] if code is None else [code]))
    constants = _constants(None if code is None else np.asarray(code)[1:], len(v1) - 1)
    solution = _solve([v2[:-1], v1[1:], v1[:-1], u[1:], *constants], v2[1:])
    return tuple(solution[:4])


def recursions(v1, v2, u, code):
    """The whole recursion at each trim code from 0 up to the highest in code, each with its
    own ain from the input at that code."""
    _check(v1, v2, u, code)
    code = np.asarray(code)
    by_code = [np.where(code == value, u, 0.0) for value in range(int(np.max(code)) + 1)]
    a_t, a_c, inputs = integrator1(v1, v2, by_code, code)
    g2, a_l, a_d, a_in2 = integrator2_gain(v1, v2, u, code)
    return [Coefficients(a_in, a_l, a_c, a_t, g2, a_d, a_in2) for a_in in inputs]


def equivalent(c, a_delayed):
    """The plain recursion with the same poles and response, for c whose a_l holds the late part.
    The late part adds aC aD to the constant of the characteristic polynomial, divided out here."""
    scale = 1 + c.a_c * a_delayed
    return Coefficients(c.a_in / scale, c.a_l / scale, c.a_c, (1 + c.a_t) / scale - 1)


def branches(v1, v2, u):
    """Coefficients of the capacitor branches, alpha_L being all that a steady v1 gives CF2,
    and the late part of it."""
    a_t, a_c, (a_in,) = integrator1(v1, v2, [u])
    a_l, a_delayed = integrator2(v1, v2)
    return Coefficients(a_in, a_l + a_delayed, a_c, a_t), a_delayed


def identify(v1, v2, u):
    """The plain recursion that the record follows."""
    return equivalent(*branches(v1, v2, u))


def error_pct(measured, drawn):
    return 100 * (measured / drawn - 1)


def ring_damping(samples):
    """alpha_T that a free ring of one sample a period realises. The poles of the (1 + aT)
    recursion multiply to 1/(1 + aT), so 1 + aT = 1/r^2 for their radius r."""
    radius = abs(ringfit.poles(samples)[0])
    return 1 / radius**2 - 1
