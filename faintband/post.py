"""Figures from the waveform records of the benches, printed as 'name = value' for signoff."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import coeff, records, resonator, ringfit

# a sample is taken this long before the edge that ends its phase
LEAD_S = 0.1e-6
PERIOD_S = 25e-6
FIT_PERIODS = 400
CHANNEL_FIT_PERIODS = 20
CAREA = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}

# RECORD COLUMNS
# The core decks drive the early phases at vdda, and the channel decks the pins at vddd.
CORE = {"p1": "v(p1e)", "p2": "v(p2e)", "rst": "v(rst)", "vin": "v(vin)", "v1": "v(v1)", "v2": "v(v2)", "vcm": "v(vcm)"}
CHANNEL = {"p1": "v(p1)", "p2": "v(p2)", "rst": "v(rst)", "vin": "v(vin)", "v1": "v(xdut.v1)", "v2": "v(xdut.v2)",
           "vcm": "v(xdut.vcm)", "env": "v(env)"}


def phase_ends(record, pin):
    level = 0.5 * np.max(record[pin])
    return records.falling_edges(record["time"], record[pin], level) - LEAD_S


def rising_edges(record, name):
    level = record[name]
    return records.falling_edges(record["time"], -level, -0.5 * (np.max(level) + np.min(level)))


def packet_end(record, vin="v(vin)"):
    """The time at which the input packet falls back. The rest level of vin is its median,
    since vcm is still rising with the supplies early in the record."""
    high = record[vin] - np.median(record[vin]) > 0.6
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0:
        raise records.RecordError("no input packet in the record")
    return record["time"][falls[0] + 1]


def phase_samples(record, names, first, second):
    """Columns at the end of each p1 (first) and of the p2 that follows (second), against vcm."""
    end1, end2 = phase_ends(record, names["p1"]), phase_ends(record, names["p2"])
    end2 = end2[end2 > end1[0]]
    end1 = end1[np.searchsorted(end1, end2) - 1]
    take = lambda name, at: records.sample(record["time"], record[name], at) - records.sample(record["time"], record[names["vcm"]], at)
    return end1, end2, {key: take(names[key], end1) for key in first} | {key: take(names[key], end2) for key in second}


def released(record, instants, rst="v(rst)"):
    """Index of the first phase end a whole period after rst falls."""
    falls = records.falling_edges(record["time"], record[rst], 0.5 * np.max(record[rst]))
    if len(falls) != 1:
        raise records.RecordError("rst does not fall exactly once")
    return int(np.searchsorted(instants, falls[0] + PERIOD_S))


def ring_window(instants, record, periods, vin="v(vin)"):
    start = int(np.searchsorted(instants, packet_end(record, vin))) + 2
    if start + periods > len(instants):
        raise records.RecordError(f"the record ends before the fit window of {periods} periods")
    return slice(start, start + periods)


def ringdown(folder, name="ring.txt"):
    record = records.read(folder / name, list(CORE.values()))
    end1, _, s = phase_samples(record, CORE, ["v1"], [])
    released(record, end1)
    frequency, bandwidth = ringfit.fit(s["v1"][ring_window(end1, record, FIT_PERIODS)])
    return {"freq_hz": frequency, "bw_hz": bandwidth}


def ringswap(folder):
    return ringdown(folder, "ringswap.txt")


def trend(samples):
    """Slope a period of a straight-line fit, and the largest deviation from it."""
    if len(samples) < 6:
        raise records.RecordError("fewer than six samples for a trend")
    n = np.arange(len(samples))
    slope, offset = np.polyfit(n, samples, 1)
    return float(slope), float(np.max(np.abs(samples - (offset + slope * n))))


def channel(folder):
    """Ring fit and band-centre gain from v1, and the delays of the clocks block."""
    names = CHANNEL | {"p1e": "v(xdut.p1e)", "p1d": "v(xdut.p1d)"}
    record = records.read(folder / "channel.txt", list(names.values()))
    end1, _, s = phase_samples(record, names, ["v1"], ["v2", "vin"])
    first = released(record, end1)
    window = ring_window(end1, record, CHANNEL_FIT_PERIODS)
    frequency, bandwidth = ringfit.fit(s["v1"][window])
    found = coeff.identify(s["v1"][first:], s["v2"][first:], s["vin"][first:])

    pins, early = rising_edges(record, names["p1"]), rising_edges(record, names["p1e"])
    pin_falls, late = phase_ends(record, names["p1"]) + LEAD_S, phase_ends(record, names["p1d"]) + LEAD_S
    closing = early[-4:] - pins[np.searchsorted(pins, early[-4:]) - 1]
    opening = late[-4:] - pin_falls[np.searchsorted(pin_falls, late[-4:]) - 1]
    return {"freq_hz": frequency, "bw_hz": bandwidth, "gain_db": float(resonator.gain_db(resonator.CENTRE_HZ, found)),
            "closing_ns": 1e9 * float(np.max(closing)), "late_open_ns": 1e9 * float(np.max(opening))}


def idle(folder, name="startup.txt"):
    """Drift a period of v1 and env after the reset with no input, and the largest excursion of v1."""
    names = CHANNEL
    record = records.read(Path(folder) / name, list(names.values()))
    end1, _, s = phase_samples(record, names, ["v1", "env", "vin"], [])
    first = released(record, end1)
    after = slice(first + 2, len(end1))
    if np.ptp(s["vin"][first:]) > 1e-3:
        raise records.RecordError("the input moves in an idle record")
    v1_drift, _ = trend(s["v1"][after])
    env_drift, _ = trend(s["env"][after])
    return {"v1_drift_uv": 1e6 * v1_drift, "env_drift_uv": 1e6 * env_drift,
            "v1_swing_mv": 1e3 * float(np.max(np.abs(s["v1"][after])))}


def core_idle(folder, name="idle.txt"):
    """Drift a period of v1 and v2 of the core alone after the reset with no input."""
    record = records.read(Path(folder) / name, list(CORE.values()))
    end1, _, s = phase_samples(record, CORE, ["v1", "v2", "vin"], [])
    after = slice(released(record, end1) + 2, len(end1))
    if np.ptp(s["vin"][after]) > 1e-3:
        raise records.RecordError("the input moves in an idle record")
    v1_drift, _ = trend(s["v1"][after])
    v2_drift, _ = trend(s["v2"][after])
    return {"v1_drift_uv": 1e6 * v1_drift, "v2_drift_uv": 1e6 * v2_drift}


BENCHES = {"ringdown": ringdown, "ringswap": ringswap, "channel": channel, "idle": core_idle}


def report(benches, bench, *more):
    """Prints the figures of one bench from the run folder, or exits non-zero with the reason."""
    if bench not in benches:
        raise SystemExit(f"usage: {'|'.join(benches)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = {}
        for figures_of in (benches[bench], *more):
            found |= figures_of(folder)
    except (records.RecordError, ValueError) as error:
        raise SystemExit(f"{bench}: {error}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise SystemExit(f"{bench}: {name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    report(BENCHES, sys.argv[1] if len(sys.argv) > 1 else "")


if __name__ == "__main__":
    main()
