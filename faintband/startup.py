"""Start-up from the supply ramp: when every OTA output settles, and where it settles."""

from pathlib import Path

import numpy as np

from . import post, records

RAMP_STEP_S = 1e-6
BAND_V = 10e-3
# phase ends needed after rst falls, so the outputs are seen running before their final values
RUNNING_PERIODS = 10

NAMES = ["v(p1)", "v(p2)", "v(rst)", "v(vdda)", "v(xdut.v1)", "v(xdut.v2)", "v(xdut.vcm)", "v(env)"]


def settle_time(instants, signals, band):
    """The first instant from which every signal stays inside the band about its final value.
    A record already inside at its first instant gives that instant, an upper bound."""
    first = 0
    for values in signals:
        if len(values) != len(instants) or not np.all(np.isfinite(values)):
            raise records.RecordError("signal and instants differ in length, or are not finite")
        outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
        if len(outside):
            first = max(first, outside[-1] + 1)
    if first >= len(instants) - 1:
        raise records.RecordError("a signal settles only at the last instant of the record")
    return instants[first]


def instants(record):
    """Every microsecond from the start of the ramp to the first phase end, then every phase end.
    No pin moves but the supplies before the first phase end, so those samples see no clock edge."""
    end1, end2 = post.phase_ends(record, "v(p1)"), post.phase_ends(record, "v(p2)")
    if len(end1) < 2 or len(end2) < 2:
        raise records.RecordError("fewer than two ends of each phase")
    ends = np.sort(np.r_[end1, end2])
    return np.r_[np.arange(record["time"][0], ends[0], RAMP_STEP_S), ends], end1, end2


def released(record, ends):
    falls = records.falling_edges(record["time"], record["v(rst)"], 0.5 * np.max(record["v(rst)"]))
    if len(falls) != 1:
        raise records.RecordError("rst does not fall exactly once")
    if np.sum(ends > falls[0]) < 2 * RUNNING_PERIODS:
        raise records.RecordError(f"fewer than {RUNNING_PERIODS} periods after rst falls")
    return falls[0]


def final_errors(record, end1, end2):
    """Final levels: vcm against half of vdda, v1 at the last p1 end, v2 and env at the last p2 end against vcm."""
    at = lambda name, when: float(records.sample(record["time"], record[name], [when])[0])
    last1, last2 = end1[-1], end2[-1]
    return {"vcm_err_mv": 1e3 * (at("v(xdut.vcm)", last2) - 0.5 * at("v(vdda)", last2)),
            "v1_err_mv": 1e3 * (at("v(xdut.v1)", last1) - at("v(xdut.vcm)", last1)),
            "v2_err_mv": 1e3 * (at("v(xdut.v2)", last2) - at("v(xdut.vcm)", last2)),
            "env_err_mv": 1e3 * (at("v(env)", last2) - at("v(xdut.vcm)", last2))}


def startup(folder):
    record = records.read(Path(folder) / "startup.txt", NAMES)
    taken, end1, end2 = instants(record)
    released(record, taken)
    signals = [records.sample(record["time"], record[name], taken) for name in NAMES[4:]]
    errors = final_errors(record, end1, end2)
    return {"settle_us": 1e6 * settle_time(taken, signals, BAND_V),
            "final_err_mv": max(abs(value) for value in errors.values())} | errors


def main():
    post.report({"startup": startup}, "startup", post.idle)


if __name__ == "__main__":
    main()
