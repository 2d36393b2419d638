"""Test-mode figures: cmp, atest and env with test_en high, and what the test strobe sees of env."""

import math
import sys
from pathlib import Path

import numpy as np

from . import envelope, post, records

PERIOD_S = 25e-6
# the test window opens within this time of p2's fall at the pin
WINDOW_S = 0.5e-6
# env and the sampling capacitor are read this long before the window opens and before the strobe
BEFORE_OPEN_S = 20e-9
BEFORE_STROBE_S = 5e-9
# the share of v1 is fitted over at least this many windows and this span of v1 less env
FIT_WINDOWS = 6
FIT_SPAN_V = 5e-3

TESTMODE = ["v(p1)", "v(p2)", "v(vin)", "v(test_sel)", "v(xdut.v1)", "v(xdut.vcm)", "v(env)", "v(env_idle)", "v(atest)", "v(cmp)",
            "v(rst)", "v(xdut.p1d)", "v(xdut.clk)", "v(xdut.xrect.xcmp.sp)"]
TONE = ["v(p1)", "v(p2)", "v(rst)", "v(vin)", "v(xdut.v1)", "v(xdut.vcm)", "v(env)", "v(cmp)", "v(xdut.p1d)", "v(xdut.clk)",
        "v(xdut.xrect.xcmp.sp)"]


def rising_edge(record, name):
    """The one instant at which a control pin rises through half its swing."""
    rises = post.rising_edges(record, name)
    if len(rises) != 1:
        raise records.RecordError(f"{name} does not rise exactly once")
    return rises[0]


def reset_fall(record):
    falls = records.falling_edges(record["time"], record["v(rst)"], 0.5 * np.max(record["v(rst)"]))
    if len(falls) != 1:
        raise records.RecordError("rst does not fall exactly once")
    return falls[0]


def packet_end(record):
    """The time at which the input packet falls back. The rest level of vin is its median,
    since vcm is still rising with the supplies early in the record."""
    high = record["v(vin)"] - np.median(record["v(vin)"]) > 0.6
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0:
        raise records.RecordError("no input packet in the record")
    return record["time"][falls[0] + 1]


# TEST STROBE
# The comparator's window after p2 samples env for the test decision, the one after p1 samples
# v1 for the rectifier. Its capacitor joins env still carrying what the rectifier's strobe and
# evaluation left on it.

def strobe_windows(record, start, stop):
    """Opening and strobe of each test window between start and stop, with the rectifier's strobe before it."""
    time, clk = record["time"], record["v(xdut.clk)"]
    opens = records.falling_edges(time, clk, 0.5 * np.max(clk))
    strobes = post.rising_edges(record, "v(xdut.clk)")
    pin_falls = records.falling_edges(time, record["v(p2)"], 0.5 * np.max(record["v(p2)"]))
    pin_falls = pin_falls[(pin_falls > start) & (pin_falls < min(stop, time[-1] - WINDOW_S - 0.1e-6))]
    found = []
    for fall in pin_falls:
        window = opens[(opens > fall) & (opens < fall + WINDOW_S)]
        if len(window) != 1:
            raise records.RecordError(f"no single comparator window after the p2 fall at {1e6 * fall:.2f} us")
        strobe = strobes[(strobes > window[0]) & (strobes < fall + WINDOW_S + 0.1e-6)]
        rectifier = strobes[(strobes < window[0]) & (strobes > window[0] - 0.6 * PERIOD_S)]
        if len(strobe) != 1 or len(rectifier) != 1:
            raise records.RecordError(f"no single strobe on either side of the window at {1e6 * window[0]:.2f} us")
        found.append((window[0], strobe[0], rectifier[0]))
    if len(found) < FIT_WINDOWS:
        raise records.RecordError(f"{len(found)} test windows, fewer than {FIT_WINDOWS}")
    return np.array(found)


def v1_share(record, windows):
    """The share k of v1 that the test strobe sees on top of env, with the sign that adds it.

    Fitted as (sampling capacitor at the test strobe - env as the window opens) =
    k (v1 at the rectifier's strobe - env as the window opens) + c, where c is what the
    strobe sees with v1 at env. Returns k and the fit's rms residual."""
    at = lambda name, instants: records.sample(record["time"], record[name], instants)
    opening, strobe, rectifier = windows[:, 0] - BEFORE_OPEN_S, windows[:, 1] - BEFORE_STROBE_S, windows[:, 2] - BEFORE_STROBE_S
    env = at("v(env)", opening) - at("v(xdut.vcm)", opening)
    held = at("v(xdut.v1)", rectifier) - at("v(xdut.vcm)", rectifier) - env
    seen = at("v(xdut.xrect.xcmp.sp)", strobe) - at("v(env)", opening)
    if np.ptp(held) < FIT_SPAN_V:
        raise records.RecordError(f"v1 less env spans only {1e3 * np.ptp(held):.2f} mV over the windows")
    share, offset = np.polyfit(held, seen, 1)
    residual = seen - (share * held + offset)
    return float(share), float(np.sqrt(np.mean(residual ** 2)))


def envelope_gain_db(share):
    """The envelope's rise as the test strobe sees it, against env's own rise. With a tone the
    mean of v1 stays at its idle level, so the strobe sees (1 - k) of the envelope's rise."""
    if not share < 1:
        raise records.RecordError(f"share of v1 {share:.3g} is not below 1")
    return 20 * math.log10(1 - share)


# BENCHES

def testmode(folder):
    """cmp, atest and env with test_en high: vtest below env then above it, atest on v1 then on env."""
    record = records.read(Path(folder) / "testmode.txt", TESTMODE)
    ends = post.phase_ends(record, "v(p2)")
    at = lambda name: records.sample(record["time"], record[name], ends)
    high = at("v(cmp)") > 0.5 * np.max(record["v(p1)"])
    start, swap = packet_end(record) + 2 * PERIOD_S, rising_edge(record, "v(test_sel)")
    before = (ends > start) & (ends < swap)
    after = ends > swap + 3 * PERIOD_S
    if before.sum() < 4 or after.sum() < 4:
        raise records.RecordError("fewer than four decisions on either side of the swap")
    errors = int(np.sum(~high[before]) + np.sum(high[after]))
    atest = np.r_[at("v(atest)")[before] - at("v(xdut.v1)")[before], at("v(atest)")[after] - at("v(env)")[after]]

    # envelope against the idle copy of the lowpass
    instants = post.phase_ends(record, "v(p1)")
    sample = lambda name: records.sample(record["time"], record[name], instants)
    v1 = sample("v(xdut.v1)") - sample("v(xdut.vcm)")
    measured = sample("v(env)") - sample("v(env_idle)")
    expected = envelope.ideal(v1)
    window = slice(int(np.searchsorted(instants, start)), len(instants))
    packet = int(np.searchsorted(instants, packet_end(record)))
    figures = {"cmp_errors": errors, "atest_err_mv": 1e3 * float(np.max(np.abs(atest))),
               "env_err_pct": envelope.error_pct(measured[window], expected[window]),
               "env_before_mv": 1e3 * float(measured[packet - 1] - expected[packet - 1]),
               "idle_drift_mv": 1e3 * float(sample("v(env_idle)")[-1] - sample("v(env_idle)")[packet - 1])}

    # share of v1 with atest on v1, then on env
    light, _ = v1_share(record, strobe_windows(record, packet_end(record) + PERIOD_S, swap))
    share, residual = v1_share(record, strobe_windows(record, swap + PERIOD_S, record["time"][-1]))
    return figures | {"v1_share_light_pct": 100 * light, "v1_share_pct": 100 * share, "share_fit_uv": 1e6 * residual}


def tone(folder):
    """The test strobe's view of env with a tone on v1, from the windows a period after rst falls."""
    record = records.read(Path(folder) / "tone.txt", TONE)
    windows = strobe_windows(record, reset_fall(record) + PERIOD_S, record["time"][-1])
    share, residual = v1_share(record, windows)
    return {"tone_shift_db": envelope_gain_db(share), "v1_share_pct": 100 * share, "share_fit_uv": 1e6 * residual}


BENCHES = {"testmode": testmode, "tone": tone}


def main():
    post.report(BENCHES, sys.argv[1] if len(sys.argv) == 2 else "")


if __name__ == "__main__":
    main()
