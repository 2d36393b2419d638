"""v1 after the packet under a step recipe against the same deck at strict settings."""

import sys
from pathlib import Path

import numpy as np

from . import post, records

PERIODS = 40


def ring_samples(path, names):
    record = records.read(Path(path), list(names.values()))
    end1, _, samples = post.phase_samples(record, names, ["v1"], [])
    window = post.ring_window(end1, record, PERIODS, names["vin"])
    return end1[window], samples["v1"][window]


def difference_pct(recipe, strict, names):
    """The largest difference of v1 over the window, as a share of the strict ring's peak."""
    instants, values = ring_samples(recipe, names)
    strict_instants, strict_values = ring_samples(strict, names)
    if np.max(np.abs(instants - strict_instants)) > 1e-9:
        raise records.RecordError("the two records do not share their phase ends")
    return 100 * float(np.max(np.abs(values - strict_values)) / np.max(np.abs(strict_values)))


def main():
    names = {"core": post.CORE, "channel": post.CHANNEL}[sys.argv[1]]
    print(f"{sys.argv[1]}_difference_pct = {difference_pct(sys.argv[2], sys.argv[3], names):.5f}")


if __name__ == "__main__":
    main()
