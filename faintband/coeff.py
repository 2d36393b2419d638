"""Identification of the recursion's coefficients from samples at phase ends.

v1[n] is taken at the end of p1 of period n, v2[n] at the end of p2 of period n and
u[n] is the input that CIN holds at the end of p2 of period n, all against vcm.
A constant in each equation takes up the offsets.

The coupling of v1 onto s2 moves v2 against each step of v1 in p1, so part of alpha_L
arrives a period late: v2 gains aL v1[n] + aD v1[n-1]. Left out of the fit, aD leaves a
residual twenty times larger and overstates the damping of the ring by nearly 1%.
"""

import numpy as np

from .resonator import Coefficients


class IdentifyError(ValueError):
    pass


def _check(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1 or lengths.pop() < 12:
        raise IdentifyError("records of unequal or too short length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise IdentifyError("non-finite samples")


def integrator1(v1, v2, inputs):
    """Least squares of v1[n] - v1[n-1] = -aT v1[n] - aC v2[n-1] + sum ain_k u_k[n-1] + k1.

    inputs is a list of input records; each gets its own ain. Returns aT, aC and the ain list.
    """
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    inputs = [np.asarray(u, float) for u in inputs]
    _check(v1, v2, *inputs)
    columns = [-v1[1:], -v2[:-1], *(u[:-1] for u in inputs), np.ones(len(v1) - 1)]
    rows = np.column_stack(columns)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise IdentifyError("the record cannot separate the coefficients")
    solution, *_ = np.linalg.lstsq(rows, np.diff(v1), rcond=None)
    return solution[0], solution[1], list(solution[2:-1])


def integrator2(v1, v2):
    """Least squares of v2[n] - v2[n-1] = aL v1[n] + aD v1[n-1] + k2. Returns aL and aD."""
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    _check(v1, v2)
    rows = np.column_stack([v1[1:], v1[:-1], np.ones(len(v1) - 1)])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise IdentifyError("the record cannot separate the coefficients")
    solution, *_ = np.linalg.lstsq(rows, np.diff(v2), rcond=None)
    return solution[0], solution[1]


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
