import os
import subprocess
import sys

import numpy as np
import pytest

from faintband import decoder, records

VDDA, VDDD = 3.3, 1.2
HOLD, STEP, EDGE, RISE = 300e-9, 1e-9, 5e-9, 10e-9
DELAY = 40e-9
CODES = [15, *range(16)]  # the first code is the state after the ramp, before any change


def thermometer(code, line):
    return VDDA if code >= line else 0.0


def write_record(path, codes=CODES, decode=lambda code: code, delays=None, flips=(), glitch=None, drop=None):
    """Pins stepping through the codes with 5 ns edges, and lines that follow the decoded code a
    delay after each change and settle within 10% of vdda 9 ns after they start to move.
    flips are (window, line) pairs read wrong; glitch is (window, line) with a 10 ns pulse."""
    delays = delays or {}
    time = np.arange(round(len(codes) * HOLD / STEP)) * STEP
    changes = [n * HOLD for n in range(1, len(codes))]
    columns = {"v(vdda)": np.full_like(time, VDDA)}

    for bit in range(4):
        levels = [VDDD * (code >> bit & 1) for code in codes]
        points = [(0.0, levels[0])] + [p for n, at in enumerate(changes, 1) for p in ((at, levels[n - 1]), (at + EDGE, levels[n]))]
        columns[f"v(trim{bit})"] = np.interp(time, *zip(*points))

    for line in range(1, 16):
        levels = [thermometer(decode(code), line) for code in codes]
        for window, flipped in flips:
            if flipped == line:
                levels[window] = VDDA - levels[window]
        points = [(0.0, levels[0])]
        for n, at in enumerate(changes, 1):
            start = at + delays.get(n, DELAY)
            points += [(start, levels[n - 1]), (start + RISE, levels[n])]
            if glitch == (n, line):
                points += [(at + 50e-9, levels[n]), (at + 55e-9, VDDA - levels[n]), (at + 60e-9, VDDA - levels[n]), (at + 65e-9, levels[n])]
        columns[f"v(th{line})"] = np.interp(time, *zip(*sorted(points)))

    if drop:
        del columns[drop]
    np.savetxt(path / "decoder.txt", np.column_stack([time, *columns.values()]), header="time " + " ".join(columns), comments="", fmt="%.9e")
    return path


def swap_bits_2_3(code):
    return code & 0b0011 | (code >> 1 & 0b0100) | (code << 1 & 0b1000)


def test_correct_decoder(tmp_path):
    found = decoder.figures(write_record(tmp_path))
    assert found["wrong_lines"] == 0
    assert found["settle_ns"] == pytest.approx(46.5, abs=0.2)


def test_swapped_bits_miss_four_lines_at_eight_codes(tmp_path):
    assert swap_bits_2_3(0b0110) == 0b1010
    found = decoder.figures(write_record(tmp_path, decode=swap_bits_2_3))
    assert found["wrong_lines"] == 32


def test_stuck_lines(tmp_path):
    assert decoder.figures(write_record(tmp_path, flips=[(n, 5) for n in range(6, 17)]))["wrong_lines"] == 11
    assert decoder.figures(write_record(tmp_path, flips=[(1, 1)]))["wrong_lines"] == 1


def test_a_code_held_twice_counts_its_wrong_line_once(tmp_path):
    codes = [*CODES, 6]
    for flips in ([(7, 3)], [(17, 3)], [(7, 3), (17, 3)]):
        assert decoder.figures(write_record(tmp_path, codes=codes, flips=flips))["wrong_lines"] == 1


def test_slowest_change_is_reported_in_either_order(tmp_path):
    for delays in ({3: 80e-9, 12: 120e-9}, {3: 120e-9, 12: 80e-9}):
        assert decoder.figures(write_record(tmp_path, delays=delays))["settle_ns"] == pytest.approx(126.5, abs=0.2)


def test_a_glitch_settles_at_its_end(tmp_path):
    found = decoder.figures(write_record(tmp_path, glitch=(9, 12)))
    assert found["wrong_lines"] == 0
    assert found["settle_ns"] == pytest.approx(62.0, abs=0.2)


def test_code_held_only_before_the_first_change_is_missing(tmp_path):
    with pytest.raises(records.RecordError, match="not all 16"):
        decoder.figures(write_record(tmp_path, codes=[*CODES[:-1], 0]))


def test_missing_column_or_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        decoder.figures(write_record(tmp_path, drop="v(th7)"))
    with pytest.raises(records.RecordError):
        decoder.figures(tmp_path / "none")


def test_garbled_row_fails(tmp_path):
    path = write_record(tmp_path) / "decoder.txt"
    rows = path.read_text().split("\n")
    rows[2000] = rows[2000].replace("e", "x", 3)
    path.write_text("\n".join(rows))
    with pytest.raises(records.RecordError):
        decoder.figures(tmp_path)


def run(folder):
    return subprocess.run([sys.executable, "-m", "faintband.decoder"], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_command_prints_figures_or_fails(tmp_path):
    printed = run(write_record(tmp_path))
    assert printed.returncode == 0
    assert "wrong_lines = 0" in printed.stdout and "settle_ns = 46.5" in printed.stdout
    (tmp_path / "decoder.txt").unlink()
    failed = run(tmp_path)
    assert failed.returncode != 0 and "no record" in failed.stderr
