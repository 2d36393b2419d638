import math
from pathlib import Path

import numpy as np
import pytest

from faintband import envelope, envelope_bench, records

CASES = Path(__file__).parent / "cases"
PERIOD = 25e-6
VCM = 1.65
VDDD = 1.2
RESET_PERIODS = 6
PERIODS = 80
PINNED_PERIODS = 50
RING = 0.115
# instants inside a period: p1 high from 0 to 12 us, p2 from 12.5 to 24.5 us
OFFSETS = np.array([0.0, 0.01, 6.0, 11.99, 12.0, 12.01, 12.5, 12.51, 18.0, 24.49, 24.5, 24.51]) * 1e-6


def held_ring(periods=PERIODS, start=RESET_PERIODS + 4):
    k = np.arange(periods) - start
    turn, decay = 2 * math.pi * 840 * PERIOD, math.pi * 45 * PERIOD
    return np.where(k > 0, RING * np.exp(-decay * k) * np.sin(turn * k), 0.0)


def lowpass(v1, offset=0.0, start=0.0):
    """The ideal lowpass from the period after reset, moving to offset with the lowpass pole."""
    out = np.zeros(len(v1))
    n = np.arange(len(v1) - RESET_PERIODS - 1)
    out[RESET_PERIODS + 1:] = envelope.ideal(v1[RESET_PERIODS + 1:]) + offset + (start - offset) * envelope_bench.POLE ** n
    return out


def write(path, v1, env, columns=None):
    """A wrdata record of one run: v1 per period, held from p1 on; env per period, changed at the p1 edge."""
    names = envelope_bench.columns() if columns is None else columns
    periods = len(v1)
    time = (np.arange(periods)[:, None] * PERIOD + OFFSETS).ravel()
    phase = np.tile(OFFSETS, periods)
    p1 = np.where(phase < 12.005e-6, VDDD, 0.0)
    rst = np.where(time < RESET_PERIODS * PERIOD + 0.005e-6, VDDD, 0.0)
    index = np.arange(periods).repeat(len(OFFSETS))
    values = {"v(p1)": p1, "v(rst)": rst, "v(vcm)": np.full(len(time), VCM),
              "v(v1)": VCM + np.asarray(v1)[index], "v(env)": VCM + np.asarray(env)[index]}
    table = np.c_[time, *[values[name] for name in names]]
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in table) + "\n")
    return path


def write_all(folder, v1, env):
    for copy, name in envelope_bench.RECORDS.items():
        write(folder / name, v1[copy], env[copy])


def bench(tmp_path, high=3e-3, low=-1e-3, ring_scale=1.0, drift=0.0, **changes):
    # the pinned runs are shorter than the ring and idle runs, as in the deck
    v1 = {"ring": held_ring(), "idle": np.zeros(PERIODS), "high": np.full(PINNED_PERIODS, 0.02),
          "low": np.full(PINNED_PERIODS, -0.02)}
    # the idle drift is common to the ring
    common = drift * np.arange(PERIODS)
    env = {"ring": ring_scale * lowpass(v1["ring"]) + common, "idle": common,
           "high": lowpass(v1["high"], high, 1e-3), "low": lowpass(v1["low"], low, -2e-3)}
    for key, value in changes.items():
        kind, copy = key.split("_")
        (v1 if kind == "v1" else env)[copy] = value
    write_all(tmp_path, v1, env)
    return envelope_bench.figures(envelope_bench.samples(tmp_path))


def test_known_answer(tmp_path):
    found = bench(tmp_path, drift=-5e-6)
    assert found["env_err_pct"] == pytest.approx(0, abs=1e-6)
    assert found["offset_high_mv"] == pytest.approx(3, abs=1e-6)
    assert found["offset_low_mv"] == pytest.approx(-1, abs=1e-6)
    assert found["offset_diff_mv"] == pytest.approx(4, abs=1e-6)
    assert found["idle_drift_uv"] == pytest.approx(-5, abs=1e-6)
    assert found["offset_fit_uv"] == pytest.approx(0, abs=1e-3)


def test_ring_error_with_its_sign(tmp_path):
    ideal = lowpass(held_ring())
    peak = np.max(ideal)
    bumped = ideal.copy()
    bumped[50] += 0.03 * peak
    assert bench(tmp_path, env_ring=bumped)["env_err_pct"] == pytest.approx(3, abs=1e-6)
    bumped[50] -= 0.06 * peak
    assert bench(tmp_path, env_ring=bumped)["env_err_pct"] == pytest.approx(-3, abs=1e-6)


def test_factor_two_is_caught(tmp_path):
    assert bench(tmp_path, ring_scale=2.0)["env_err_pct"] == pytest.approx(100, rel=1e-6)
    assert bench(tmp_path, ring_scale=0.5)["env_err_pct"] == pytest.approx(-50, rel=1e-6)


def test_idle_is_subtracted(tmp_path):
    # the same offset in both copies leaves no error
    common = 4e-3 * (1 - envelope_bench.POLE ** np.arange(PERIODS))
    found = bench(tmp_path, env_ring=lowpass(held_ring()) + common, env_idle=common)
    assert found["env_err_pct"] == pytest.approx(0, abs=1e-6)


def test_pinned_offsets_in_both_orders(tmp_path):
    first, second = bench(tmp_path, high=3e-3, low=-1e-3), bench(tmp_path, high=-1e-3, low=3e-3)
    assert (first["offset_high_mv"], first["offset_low_mv"]) == pytest.approx((3, -1), abs=1e-6)
    assert (second["offset_high_mv"], second["offset_low_mv"]) == pytest.approx((-1, 3), abs=1e-6)
    assert first["offset_diff_mv"] == pytest.approx(4, abs=1e-6)
    assert second["offset_diff_mv"] == pytest.approx(-4, abs=1e-6)


def test_pole_of_twice_the_alpha_leaves_a_residual():
    n = np.arange(60)
    level, residual = envelope_bench.settled(2e-3 - 3e-3 * (1 / (1 + 2 / 182)) ** n)
    assert residual > 1e-5
    assert envelope_bench.settled(2e-3 - 3e-3 * envelope_bench.POLE ** n) == pytest.approx((2e-3, 0), abs=1e-12)


def test_swapped_ring_and_idle_fail(tmp_path):
    with pytest.raises(records.RecordError):
        bench(tmp_path, v1_ring=np.zeros(PERIODS), v1_idle=held_ring())


def test_swapped_envelopes_read_far_off(tmp_path):
    found = bench(tmp_path, env_ring=np.zeros(PERIODS), env_idle=lowpass(held_ring()))
    assert found["env_err_pct"] == pytest.approx(-200, rel=1e-6)


def test_swapped_pinned_copies_fail(tmp_path):
    with pytest.raises(records.RecordError):
        bench(tmp_path, v1_high=np.full(PINNED_PERIODS, -0.02), v1_low=np.full(PINNED_PERIODS, 0.02))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "record.txt", np.zeros(PERIODS), np.zeros(PERIODS), envelope_bench.columns()[:-1])
    with pytest.raises(records.RecordError):
        records.read(path, envelope_bench.columns())


@pytest.mark.parametrize("copy", envelope_bench.COPIES)
def test_missing_record_fails(tmp_path, copy):
    bench(tmp_path)
    (tmp_path / envelope_bench.RECORDS[copy]).unlink()
    with pytest.raises(records.RecordError):
        envelope_bench.samples(tmp_path)


def test_ring_and_idle_of_unequal_length_fail(tmp_path):
    with pytest.raises(ValueError):
        bench(tmp_path, v1_idle=np.zeros(PERIODS - 5), env_idle=np.zeros(PERIODS - 5))


def test_short_record_fails(tmp_path):
    samples = {f"{name}_{copy}": np.ones(10) for copy in envelope_bench.COPIES for name in ("v1", "env")}
    samples |= {"v1_ring": np.r_[0.1, np.zeros(9)], "v1_idle": np.zeros(10), "v1_low": -np.ones(10)}
    with pytest.raises(records.RecordError):
        envelope_bench.figures(samples)


@pytest.mark.parametrize("case", [None, "envelope_garbled.txt", "envelope_truncated.txt"])
@pytest.mark.parametrize("copy", ["ring", "low"])
def test_missing_or_garbled_record_exits_non_zero(tmp_path, monkeypatch, case, copy):
    bench(tmp_path)
    target = tmp_path / envelope_bench.RECORDS[copy]
    if case:
        target.write_text((CASES / case).read_text())
    else:
        target.unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        envelope_bench.main()
    assert stop.value.code not in (0, None)


def test_whole_records_print_the_figures(tmp_path, monkeypatch, capsys):
    bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    envelope_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_diff_mv"]) == pytest.approx(4, abs=1e-4)
    assert float(printed["env_err_pct"]) == pytest.approx(0, abs=1e-4)
