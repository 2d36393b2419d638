"""Wrong thermometer lines and their settling time, from the record of the decoder bench."""

import os
from pathlib import Path

import numpy as np

from . import records

PINS = [f"v(trim{k})" for k in range(4)]
LINES = [f"v(th{k})" for k in range(1, 16)]
SKEW_S = 20e-9  # pin crossings closer than this are one code change
LEAD_S = 20e-9  # a code is read this long before the next change
BAND = 0.1  # settled within this share of vdda of the line's final level


def code_changes(time, pins, level):
    """The first pin crossing of each code change."""
    crossings = np.sort(np.concatenate([edges for pin in pins for edges in
                                        (records.falling_edges(time, pin, level), records.falling_edges(time, -pin, -level))]))
    return crossings[np.r_[True, np.diff(crossings) > SKEW_S]] if len(crossings) else crossings


def settling(time, line, start, end, final, band):
    """Time from start until the line last enters the band about its final level; 0 if it never leaves."""
    inside = slice(np.searchsorted(time, start), np.searchsorted(time, end, side="right"))
    distance = np.abs(line[inside] - final)
    outside = np.nonzero(distance > band)[0]
    if len(outside) == 0:
        return 0.0
    i = inside.start + outside[-1]
    before, after = abs(line[i] - final), abs(line[i + 1] - final)
    return time[i] + (before - band) / (before - after) * (time[i + 1] - time[i]) - start


def figures(folder):
    """Each code is read at the end of its window; a line wrong at a code counts once, however
    often the code is held, and the settling time is the worst over every line and change."""
    record = records.read(Path(folder) / "decoder.txt", ["v(vdda)", *PINS, *LINES])
    time = record["time"]
    level = 0.5 * max(np.max(record[pin]) for pin in PINS)
    starts = code_changes(time, [record[pin] for pin in PINS], level)
    if len(starts) < 16:
        raise records.RecordError(f"{len(starts)} code changes, fewer than the 16 codes")
    ends = np.r_[starts[1:] - LEAD_S, time[-1]]

    code = sum((records.sample(time, record[pin], ends) > level).astype(int) << k for k, pin in enumerate(PINS))
    if sorted(set(code)) != list(range(16)):
        raise records.RecordError(f"codes {sorted(set(code))} held, not all 16")
    vdda = records.sample(time, record["v(vdda)"], ends)
    finals = np.array([records.sample(time, record[name], ends) for name in LINES])
    expected = code >= np.arange(1, 16)[:, None]
    wrong = {(code[w], k) for k, w in zip(*np.nonzero((finals > 0.5 * vdda) != expected))}

    settle = max(settling(time, record[name], start, end, final, BAND * supply)
                 for name, line_finals in zip(LINES, finals)
                 for start, end, final, supply in zip(starts, ends, line_finals, vdda))
    return {"wrong_lines": len(wrong), "settle_ns": 1e9 * settle}


def main():
    try:
        found = figures(os.environ.get("SIGNOFF_DIR", "."))
    except records.RecordError as error:
        raise SystemExit(f"decoder: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
