import os
import sys

import numpy as np

from . import coeff, netlist, ratios, records, resonator, ringfit
from . import post
from .post import CAREA, CORE, phase_samples, released

RING_PERIODS = 60
# fewest periods of free ring before the first trim packet
FIRST_RING_PERIODS = 16
PACKET_V = 0.3
THERMOMETER = [f"v(th{k})" for k in range(1, 16)]


def drawn(text, code, carea):
    found = netlist.capacitors(text, "core")
    cf1 = ratios.between(found, "s1", "v1", carea)
    cin = ratios.between(found, "in_top", "in_bot", carea)
    cin += sum(ratios.between(found, "in_top", f"strip{k}", carea) for k in range(1, code + 1))
    return resonator.Coefficients(cin / cf1, ratios.between(found, "cl_top", "cl_bot", carea) / ratios.between(found, "s2", "v2", carea),
                                  ratios.between(found, "cc_top", "cc_bot", carea) / cf1, ratios.between(found, "ct_top", "ct_bot", carea) / cf1)


def ring_start(u):
    """Index two periods after the first packet ends, as post.ring_window counts them, for a
    packet of either sign."""
    packets = np.nonzero(np.abs(u) > PACKET_V)[0]
    if len(packets) == 0:
        raise records.RecordError("no input packet in the record")
    end = packets[0]
    while end + 1 < len(u) and abs(u[end + 1]) > PACKET_V:
        end += 1
    return end + 3


def coefficients(folder):
    record = records.read(folder / "coeff.txt", list(CORE.values()))
    end1, _, s = phase_samples(record, CORE, ["v1"], ["v2", "vin"])
    start = released(record, end1)
    v1, v2, u = s["v1"][start:], s["v2"][start:], s["vin"][start:]
    found, a_delayed = coeff.branches(v1, v2, u)

    ring = ring_start(u)
    if ring + RING_PERIODS > len(u):
        raise records.RecordError(f"fewer than {RING_PERIODS} periods of ring after the packet")
    expected = drawn(netlist.read(folder / "cells.spice"), resonator.NOMINAL_CODE, CAREA[os.environ.get("SIGNOFF_CAP", "typ")])
    errors = {f"alpha_{name}_err_pct": coeff.error_pct(getattr(found, f"a_{name}"), getattr(expected, f"a_{name}")) for name in ("in", "l", "c")}
    errors["alpha_t_err_pct"] = coeff.error_pct(coeff.ring_damping(v1[ring:ring + RING_PERIODS]), expected.a_t)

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


def first_ring(u, code):
    """The samples of the free ring after the first packet.

    The first trim packet comes at code 0, before the first code change, so the window ends
    a period before whichever of the two comes first.
    """
    start = ring_start(u)
    later = np.nonzero((np.abs(u[start:]) > PACKET_V) | (code[start:] != code[start]))[0]
    if len(later) == 0:
        raise records.RecordError("no trim packet or code change after the first ring")
    if later[0] < FIRST_RING_PERIODS:
        raise records.RecordError(f"fewer than {FIRST_RING_PERIODS} periods of free ring after the first packet")
    return slice(start, start + later[0])


def trimspan(folder):
    record = records.read(folder / "trim.txt", list(CORE.values()) + THERMOMETER)
    end1, end2, s = phase_samples(record, CORE, ["v1"], ["v2", "vin"])
    start = released(record, end1)
    v1, v2, u, code = s["v1"][start:], s["v2"][start:], s["vin"][start:], codes(record, end2[start:])
    present = sorted(set(code[np.abs(u) > PACKET_V]))
    if present != list(range(16)):
        raise records.RecordError(f"packets at codes {present}, not at all 16")
    found = coeff.recursions(v1, v2, u, code)
    gains = [float(resonator.gain_db(resonator.CENTRE_HZ, c)) for c in found]
    return {"gain_lo_db": gains[0], "gain_hi_db": gains[-1], "step_db": largest_step(gains), "gain_nom_db": gains[resonator.NOMINAL_CODE],
            "ring_bw_err_pct": ring_bw_err_pct(found[0], v1[first_ring(u, code)])}


def ring_bw_err_pct(c, ring):
    """Bandwidth of the recursion c against the fit of a free ring."""
    _, bandwidth = resonator.ring(resonator.upper_pole(c))
    _, fitted = ringfit.fit(ring)
    return coeff.error_pct(bandwidth, fitted)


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
