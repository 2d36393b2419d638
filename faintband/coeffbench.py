import os
import sys

import numpy as np

from . import coeff, netlist, ratios, records, resonator
from . import post
from .post import CAREA, CORE, phase_samples, released

RING_PERIODS = 60
THERMOMETER = [f"v(th{k})" for k in range(1, 16)]


def drawn(text, code, carea):
    found = netlist.capacitors(text, "core")
    cf1 = ratios.between(found, "s1", "v1", carea)
    cin = ratios.between(found, "in_top", "in_bot", carea)
    cin += sum(ratios.between(found, "in_top", f"strip{k}", carea) for k in range(1, code + 1))
    return resonator.Coefficients(cin / cf1, ratios.between(found, "cl_top", "cl_bot", carea) / ratios.between(found, "s2", "v2", carea),
                                  ratios.between(found, "cc_top", "cc_bot", carea) / cf1, ratios.between(found, "ct_top", "ct_bot", carea) / cf1)


def coefficients(folder):
    record = records.read(folder / "coeff.txt", list(CORE.values()))
    end1, _, s = phase_samples(record, CORE, ["v1"], ["v2", "vin"])
    start = released(record, end1)
    v1, v2, u = s["v1"][start:], s["v2"][start:], s["vin"][start:]
    if len(u) - np.argmax(np.abs(u)) - 1 < RING_PERIODS:
        raise records.RecordError(f"fewer than {RING_PERIODS} periods of ring after the packet")
    found, a_delayed = coeff.branches(v1, v2, u)
    expected = drawn(netlist.read(folder / "cells.spice"), resonator.NOMINAL_CODE, CAREA[os.environ.get("SIGNOFF_CAP", "typ")])
    errors = {f"alpha_{name}_err_pct": coeff.error_pct(getattr(found, f"a_{name}"), getattr(expected, f"a_{name}")) for name in ("in", "l", "c", "t")}
    plain = coeff.equivalent(found, a_delayed)
    frequency, _ = resonator.ring_of(plain.a_l, plain.a_c, plain.a_t)
    return errors | {"alpha_l_late_pct": 100 * a_delayed / found.a_l, "freq_hz": frequency}


def codes(record, instants):
    """The trim code at each instant, counted from th1 up; the lines must read as a thermometer."""
    level = 0.5 * np.max(record[CORE["p1"]])
    high = np.array([records.sample(record["time"], record[name], instants) > level for name in THERMOMETER])
    if np.any(high[1:] & ~high[:-1]):
        raise records.RecordError("the trim lines are high above a low one, not a thermometer code")
    return high.sum(axis=0)


def trimspan(folder):
    record = records.read(folder / "trim.txt", list(CORE.values()) + THERMOMETER)
    end1, end2, s = phase_samples(record, CORE, ["v1"], ["v2", "vin"])
    start = released(record, end1)
    v1, v2, u, code = s["v1"][start:], s["v2"][start:], s["vin"][start:], codes(record, end2[start:])
    present = sorted(set(code[np.abs(u) > 0.3]))
    if present != list(range(16)):
        raise records.RecordError(f"packets at codes {present}, not at all 16")
    a_t, a_c, inputs = coeff.integrator1(v1, v2, [np.where(code == c, u, 0.0) for c in range(16)])
    a_l, a_delayed = coeff.integrator2(v1, v2)
    plain = [coeff.equivalent(resonator.Coefficients(a_in, a_l + a_delayed, a_c, a_t), a_delayed) for a_in in inputs]
    gains = [float(resonator.gain_db(resonator.CENTRE_HZ, c)) for c in plain]
    return {"gain_lo_db": gains[0], "gain_hi_db": gains[-1], "step_db": largest_step(gains), "gain_nom_db": gains[resonator.NOMINAL_CODE]}


def largest_step(gains):
    """The step between adjacent codes of largest size; a fall counts by its size."""
    if len(gains) < 2:
        raise ValueError("fewer than two codes")
    return float(np.max(np.abs(np.diff(gains))))


BENCHES = {"coeff": coefficients, "trimspan": trimspan}


def main():
    post.report(BENCHES, sys.argv[1] if len(sys.argv) > 1 else "")


if __name__ == "__main__":
    main()
