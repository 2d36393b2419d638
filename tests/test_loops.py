import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from faintband import loops, records


def two_pole(frequency, gain=1e4, first=10.0, second=1e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(gain=1e4, first=10.0, second=1e6):
    crossing = next(f for f in np.logspace(0, 8, 200001) if abs(two_pole(f, gain, first, second)) < 1)
    return 180 + math.degrees(np.angle(two_pole(crossing, gain, first, second)))


def leak(frequency, corner=0.01):
    s = 2j * math.pi * frequency
    return s / (s + 2 * math.pi * corner)


FREQUENCY = np.logspace(-3, 8, 441)


def every_case(columns, rest):
    for case in [c for cases in loops.LOOPS.values() for c in cases if c not in columns]:
        columns[case] = rest
    return columns


def write_record(path, columns, frequency=FREQUENCY):
    rows = [frequency] + [part for case in columns.values() for part in (case.real, case.imag)]
    names = [f"{case}_{part}" for case in columns for part in ("re", "im")]
    text = "frequency " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in np.array(rows).T)
    (path / "pm.txt").write_text(text + "\n")


# PHASE MARGIN
def test_two_pole_margin():
    assert loops.phase_margin(FREQUENCY, two_pole(FREQUENCY)) == pytest.approx(expected_margin(), abs=0.3)
    assert loops.phase_margin(FREQUENCY, two_pole(FREQUENCY, second=1e5)) == pytest.approx(expected_margin(second=1e5), abs=0.3)


def test_single_pole_is_ninety():
    loop = 1e4 / (1 + 2j * math.pi * FREQUENCY / 10)
    assert loops.phase_margin(FREQUENCY, loop) == pytest.approx(90, abs=0.2)


def test_leaky_integrator_loop():
    loop = two_pole(FREQUENCY) * leak(FREQUENCY)
    assert loops.phase_margin(FREQUENCY, loop) == pytest.approx(expected_margin(), abs=0.3)
    assert loops.phase_margin(FREQUENCY, -loop) == pytest.approx(expected_margin() - 180, abs=0.3)


def test_inverted_loop_reads_negative():
    assert loops.phase_margin(FREQUENCY, -two_pole(FREQUENCY)) == pytest.approx(expected_margin() - 180, abs=0.3)


@pytest.mark.parametrize("loop", [np.full(441, 0.5 + 0j), np.full(441, 1e4 + 0j), np.full(5, 1e4 + 0j), np.full(441, np.nan + 0j)])
def test_no_crossing_or_short_fails(loop):
    with pytest.raises(records.RecordError):
        loops.phase_margin(FREQUENCY[: len(loop)], loop)


def test_worst_loop_is_picked_in_either_order(tmp_path):
    low, high = two_pole(FREQUENCY, second=1e5), two_pole(FREQUENCY)
    for first, second in ((low, high), (high, low)):
        write_record(tmp_path, every_case({"int1_p1": first, "int1_p2": second}, high))
        found = loops.measure(tmp_path)
        assert found["int1_deg"] == pytest.approx(expected_margin(second=1e5), abs=0.3)
        assert found["int2_deg"] == pytest.approx(expected_margin(), abs=0.3)


# DC GAIN
@pytest.mark.parametrize("gain, first", [(10 ** (100 / 20), 3.7), (10 ** (84 / 20), 3.7), (1e4, 10.0), (1e4, 40.0)])
def test_two_pole_dc_gain(gain, first):
    expected = 20 * math.log10(gain)
    assert loops.dc_gain_db(FREQUENCY, two_pole(FREQUENCY, gain, first)) == pytest.approx(expected, abs=0.05)


def test_dc_gain_is_not_the_gain_at_one_hertz():
    loop = two_pole(FREQUENCY, 10 ** (100 / 20), 1.5)
    assert 20 * math.log10(abs(two_pole(1.0, 10 ** (100 / 20), 1.5))) < 98.5
    assert loops.dc_gain_db(FREQUENCY, loop) == pytest.approx(100, abs=0.05)


def test_dc_gain_ignores_the_leakage_below_one_hertz():
    loop = two_pole(FREQUENCY, 10 ** (100 / 20), 3.7) * leak(FREQUENCY, 0.05)
    assert 20 * math.log10(abs(loop[0])) < 80
    assert loops.dc_gain_db(FREQUENCY, loop) == pytest.approx(100, abs=0.05)


def test_dc_gain_of_an_inverted_loop_is_its_size():
    assert loops.dc_gain_db(FREQUENCY, -two_pole(FREQUENCY, 1e5, 3.7)) == pytest.approx(100, abs=0.05)


@pytest.mark.parametrize("frequency, loop", [
    (FREQUENCY, two_pole(FREQUENCY, 1e5, 0.2)),   # pole far below the band
    (FREQUENCY, two_pole(FREQUENCY, 1e5, 3.7) * (1 + 0.5 * (FREQUENCY > 3))),   # a step, no single pole
    (FREQUENCY, np.full(441, 2.0 + 0j)),   # never large
    (np.logspace(2, 8, 441), two_pole(np.logspace(2, 8, 441))),   # no points between 1 Hz and 10 Hz
    (FREQUENCY, np.where(FREQUENCY > 2, np.nan, 1e5) + 0j),   # not finite
    (FREQUENCY[:-1], two_pole(FREQUENCY)),   # lengths differ
])
def test_dc_gain_without_an_answer_fails(frequency, loop):
    with pytest.raises(records.RecordError):
        loops.dc_gain_db(frequency, loop)


def test_least_dc_gain_is_picked_in_either_order(tmp_path):
    low, high = two_pole(FREQUENCY, 10 ** (88 / 20), 3.7), two_pole(FREQUENCY, 10 ** (100 / 20), 3.7)
    for first, second in ((low, high), (high, low)):
        write_record(tmp_path, every_case({"int2_p2": first, "int2_p1": second, "vcm": two_pole(FREQUENCY, 10 ** (94 / 20), 3.7)}, high))
        found = loops.measure(tmp_path)
        assert found["int2_dc_db"] == pytest.approx(88, abs=0.05)
        assert found["int1_dc_db"] == pytest.approx(100, abs=0.05)
        assert found["lpf_dc_db"] == pytest.approx(100, abs=0.05)
        assert found["vcm_dc_db"] == pytest.approx(94, abs=0.05)
        assert found["int2_p2_case_dc_db" if first is low else "int2_p1_case_dc_db"] == pytest.approx(88, abs=0.05)


# RECORD
def test_missing_column_fails(tmp_path):
    columns = every_case({}, two_pole(FREQUENCY))
    del columns["lpf_p1_test"]
    write_record(tmp_path, columns)
    with pytest.raises(records.RecordError, match="lpf_p1_test"):
        loops.measure(tmp_path)


def test_garbled_row_fails(tmp_path):
    write_record(tmp_path, every_case({}, two_pole(FREQUENCY)))
    lines = (tmp_path / "pm.txt").read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "pm.txt").write_text("\n".join(lines))
    with pytest.raises(records.RecordError):
        loops.measure(tmp_path)


def run_module(folder):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "faintband.loops"], cwd=root, env=environment, capture_output=True, text=True)


def test_module_prints_every_figure(tmp_path):
    write_record(tmp_path, every_case({}, two_pole(FREQUENCY, 10 ** (100 / 20), 3.7)))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for loop in loops.LOOPS:
        assert float(printed[f"{loop}_dc_db"]) == pytest.approx(100, abs=0.05)
        assert f"{loop}_deg" in printed


def test_module_fails_without_a_record(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "_db" not in result.stdout


def test_module_fails_on_a_truncated_record(tmp_path):
    write_record(tmp_path, every_case({}, two_pole(FREQUENCY)))
    text = (tmp_path / "pm.txt").read_text()
    (tmp_path / "pm.txt").write_text(text[: len(text) // 2].rsplit(" ", 3)[0] + "\n")
    assert run_module(tmp_path).returncode != 0
