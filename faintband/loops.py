"""Phase margins and DC gains of the OTA loops, from the loop gains that the pm bench writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import records

LOOPS = {"int1": ["int1_p1", "int1_p2", "int1_p1_test", "int1_p2_test"], "int2": ["int2_p2", "int2_p1"],
         "lpf": ["lpf_p1", "lpf_p1_test"], "vcm": ["vcm"]}

# above the leakage region of the summing nodes, far below the second pole
DC_BAND_HZ = (1.0, 10.0)
MOST_EXTRAPOLATION_DB = 3.0


def phase_margin(frequency, loop):
    """Least margin in degrees over every unity-gain crossing of a loop gain, taken from the
    phase at the crossing and wrapped into (-180, 180], so an inverted loop reads negative.

    Below about 1 Hz the loops of the switched-capacitor integrators are set by junction
    leakage at their summing nodes, so the phase there is not used."""
    loop = np.asarray(loop)
    if len(loop) < 10 or not np.all(np.isfinite(loop)):
        raise records.RecordError("loop gain record too short or not finite")
    if np.max(np.abs(loop)) < 10:
        raise records.RecordError("the loop gain is never large")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    magnitude = np.log(np.abs(loop))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise records.RecordError("the loop gain never falls through unity")
    margins = []
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((margin + 180) % 360 - 180)
    return min(margins)


def dc_gain_db(frequency, loop):
    """DC loop gain in dB: |T| from 1 Hz to 10 Hz fitted with one pole, 1/|T|^2 = (1 + (f/fp)^2)/A^2, taken at f = 0.

    Below about 1 Hz junction leakage at the summing nodes sets |T|, and the OTA's dominant pole
    lies near 4 Hz, so no frequency is both clear of the leakage and well below the pole. The fit
    follows that pole down to DC and fails if the pole sits so low that it would add more than 3 dB."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop)
    if len(frequency) != len(loop) or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop)):
        raise records.RecordError("loop gain and frequency differ in length, or are not finite")
    band = (frequency >= DC_BAND_HZ[0]) & (frequency <= DC_BAND_HZ[1])
    if np.count_nonzero(band) < 5:
        raise records.RecordError("fewer than five points of the loop gain between 1 Hz and 10 Hz")
    magnitude = np.abs(loop[band])
    if np.min(magnitude) < 10:
        raise records.RecordError("the loop gain is not large between 1 Hz and 10 Hz")

    slope, intercept = np.polyfit(frequency[band] ** 2, 1 / magnitude**2, 1)
    if intercept <= 0:
        raise records.RecordError("the loop gain between 1 Hz and 10 Hz does not follow one pole")
    gain = 1 / math.sqrt(intercept)
    model = np.sqrt(1 / (intercept + slope * frequency[band] ** 2))
    if np.max(np.abs(np.log(magnitude / model))) > 0.01:
        raise records.RecordError("the loop gain between 1 Hz and 10 Hz does not follow one pole")
    if 20 * math.log10(gain / np.max(magnitude)) > MOST_EXTRAPOLATION_DB:
        raise records.RecordError("the dominant pole lies too far below 1 Hz to reach DC")
    return 20 * math.log10(gain)


def measure(folder):
    """Margin and DC gain of every case, then the least of each over the cases of each loop."""
    names = [f"{case}_{part}" for cases in LOOPS.values() for case in cases for part in ("re", "im")]
    record = records.read(Path(folder) / "pm.txt", names, scale="frequency")
    margin, gain = {}, {}
    for case in [case for cases in LOOPS.values() for case in cases]:
        loop = record[f"{case}_re"] + 1j * record[f"{case}_im"]
        margin[case] = phase_margin(record["frequency"], loop)
        gain[case] = dc_gain_db(record["frequency"], loop)

    figures = {}
    for case in margin:
        figures[f"{case}_case_deg"] = margin[case]
        figures[f"{case}_case_dc_db"] = gain[case]
    for loop, cases in LOOPS.items():
        figures[f"{loop}_deg"] = min(margin[case] for case in cases)
        figures[f"{loop}_dc_db"] = min(gain[case] for case in cases)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in measure(folder).items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
