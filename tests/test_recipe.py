import numpy as np
import pytest

from faintband import post, recipe, records
from test_ring_post import grid, held, ring_columns, write


def record(path, scale=1.0, shift=0.0, start=0.05e-6):
    columns = ring_columns(60, 839.6, 44.6, post.CORE)
    times, values = columns[post.CORE["v1"]]
    values = 1.65 + scale * (values - 1.65)
    values[times > 0.6e-3] += shift
    columns[post.CORE["v1"]] = (times, values)
    times, values = columns[post.CORE["p1"]]
    columns[post.CORE["p1"]] = (times + start - 0.05e-6, values)
    write(path, columns, grid(columns))


def test_identical_records_differ_by_nothing(tmp_path):
    record(tmp_path / "a.txt")
    record(tmp_path / "b.txt")
    assert recipe.difference_pct(tmp_path / "a.txt", tmp_path / "b.txt", post.CORE) == pytest.approx(0, abs=1e-9)


def test_a_step_is_read_against_the_strict_peak(tmp_path):
    record(tmp_path / "a.txt", shift=20e-6)
    record(tmp_path / "b.txt")
    peak = np.max(np.abs(recipe.ring_samples(tmp_path / "b.txt", post.CORE)[1]))
    assert recipe.difference_pct(tmp_path / "a.txt", tmp_path / "b.txt", post.CORE) == pytest.approx(100 * 20e-6 / peak, rel=1e-3)
    assert recipe.difference_pct(tmp_path / "b.txt", tmp_path / "a.txt", post.CORE) == pytest.approx(100 * 20e-6 / peak, rel=1e-3)


def test_a_halved_ring_reads_half_its_peak(tmp_path):
    record(tmp_path / "a.txt", scale=0.5)
    record(tmp_path / "b.txt")
    assert recipe.difference_pct(tmp_path / "a.txt", tmp_path / "b.txt", post.CORE) == pytest.approx(50, rel=1e-3)


def test_shifted_phases_fail(tmp_path):
    record(tmp_path / "a.txt", start=0.5e-6)
    record(tmp_path / "b.txt")
    with pytest.raises(records.RecordError):
        recipe.difference_pct(tmp_path / "a.txt", tmp_path / "b.txt", post.CORE)


def test_missing_record_fails(tmp_path):
    record(tmp_path / "b.txt")
    with pytest.raises(records.RecordError):
        recipe.difference_pct(tmp_path / "a.txt", tmp_path / "b.txt", post.CORE)
