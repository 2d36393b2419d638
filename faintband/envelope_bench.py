"""Figures of the envelope bench: the ring against the ideal rectifier and lowpass, and the settled
offsets of the lowpass with the rectifier's decisions pinned either way."""

from pathlib import Path

import numpy as np

from . import envelope, post, records

RECORDS = {"ring": "envelope_ring.txt", "idle": "envelope_idle.txt", "high": "envelope_high.txt", "low": "envelope_low.txt"}
COPIES = tuple(RECORDS)
POLE = 1 / (1 + envelope.LOWPASS_ALPHA)
FIT_SAMPLES = 20


def columns():
    return ["v(p1)", "v(rst)", "v(vcm)", "v(v1)", "v(env)"]


def phase_samples(record):
    """v1 and env against vcm at the end of each p1, from a whole period after rst falls."""
    instants = post.phase_ends(record, "v(p1)")
    instants = instants[post.released(record, instants):]
    at = lambda name: records.sample(record["time"], record[name], instants)
    vcm = at("v(vcm)")
    return {name: at(f"v({name})") - vcm for name in ("v1", "env")}


def samples(folder):
    """The phase samples of the four records, one run of the path each, keyed name_copy."""
    found = {}
    for copy, name in RECORDS.items():
        for key, values in phase_samples(records.read(Path(folder) / name, columns())).items():
            found[f"{key}_{copy}"] = values
    return found


def settled(deviation, pole=POLE):
    """A and the largest residual of deviation[n] = A + B pole^n, least squares from n = 0."""
    deviation = np.asarray(deviation, float)
    if len(deviation) < FIT_SAMPLES or not np.all(np.isfinite(deviation)):
        raise records.RecordError(f"fewer than {FIT_SAMPLES} finite samples for the settled offset")
    decay = pole ** np.arange(len(deviation))
    basis = np.c_[np.ones(len(deviation)), decay]
    (level, start), *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return float(level), float(np.max(np.abs(deviation - basis @ [level, start])))


def check_inputs(s):
    # a record in the wrong file would still give plausible figures
    ring, idle = np.max(np.abs(s["v1_ring"])), np.max(np.abs(s["v1_idle"]))
    if ring == 0 or idle > 0.1 * ring:
        raise records.RecordError("the ring record does not ring, or the idle record does")
    if np.median(s["v1_high"]) <= 0 or np.median(s["v1_low"]) >= 0:
        raise records.RecordError("the pinned records are not above and below vcm")


def figures(s):
    check_inputs(s)

    # RING LESS IDLE
    measured = s["env_ring"] - s["env_idle"]
    expected = envelope.ideal(s["v1_ring"]) - envelope.ideal(s["v1_idle"])
    error = envelope.error_pct(measured, expected)

    # PINNED OFFSETS
    high, high_residual = settled(s["env_high"] - envelope.ideal(s["v1_high"]))
    low, low_residual = settled(s["env_low"] - envelope.ideal(s["v1_low"]))
    idle, _ = settled(s["env_idle"] - envelope.ideal(s["v1_idle"]))
    drift, _ = post.trend(s["env_idle"])

    return {"env_err_pct": error, "env_peak_mv": 1e3 * float(np.max(np.abs(expected))),
            "offset_high_mv": 1e3 * high, "offset_low_mv": 1e3 * low, "offset_diff_mv": 1e3 * (high - low),
            "offset_idle_mv": 1e3 * idle, "offset_fit_uv": 1e6 * max(high_residual, low_residual),
            "idle_drift_uv": 1e6 * drift}


def main():
    post.report({"envelope": lambda folder: figures(samples(folder))}, "envelope")


if __name__ == "__main__":
    main()
