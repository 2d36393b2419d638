"""v1 after the packet under a step recipe against the same deck at strict settings."""

import sys
from pathlib import Path

import numpy as np

from . import post, records

# periods compared after the packet, the channel's over its own fit window
PERIODS = {"core": 40, "channel": post.CHANNEL_FIT_PERIODS}


def ring_samples(path, names, periods=PERIODS["core"]):
    record = records.read(Path(path), list(names.values()))
    end1, _, samples = post.phase_samples(record, names, ["v1"], [])
    window = post.ring_window(end1, record, periods, names["vin"])
    return end1[window], samples["v1"][window]


def difference_pct(recipe, strict, names, periods=PERIODS["core"]):
    """The largest difference of v1 over the window, as a share of the strict ring's peak."""
    instants, values = ring_samples(recipe, names, periods)
    strict_instants, strict_values = ring_samples(strict, names, periods)
    if np.max(np.abs(instants - strict_instants)) > 1e-9:
        raise records.RecordError("the two records do not share their phase ends")
    return 100 * float(np.max(np.abs(values - strict_values)) / np.max(np.abs(strict_values)))


def main():
    kind = sys.argv[1]
    names = {"core": post.CORE, "channel": post.CHANNEL}[kind]
    print(f"{kind}_difference_pct = {difference_pct(sys.argv[2], sys.argv[3], names, PERIODS[kind]):.5f}")


if __name__ == "__main__":
    main()
