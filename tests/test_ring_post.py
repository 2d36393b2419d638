import math

import numpy as np
import pytest

from faintband import post, records, resonator

PERIOD = 25e-6
START = 50e-6
VDD = 3.3
VCM = 1.65


# SYNTHETIC RECORDS
def pulse_train(periods, rise, fall, level):
    """Times and values of a phase that is high from rise to fall of every period."""
    times, values = [0.0], [0.0]
    for n in range(periods):
        t0 = START + n * PERIOD
        times += [t0 + rise, t0 + rise + 5e-9, t0 + fall, t0 + fall + 5e-9]
        values += [0.0, level, level, 0.0]
    return np.array(times), np.array(values)


def held(periods, values, change):
    """A signal that takes values[n] at START + n PERIOD + change and holds it."""
    times, out = [0.0], [values[0]]
    for n in range(periods):
        t = START + n * PERIOD + change
        times += [t, t + 5e-9]
        out += [out[-1], values[n]]
    return np.array(times), np.array(out)


def write(path, columns, grid):
    names = list(columns)
    table = np.column_stack([grid] + [np.interp(grid, *columns[name]) for name in names])
    text = "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in table) + "\n"
    path.write_text(text)


def ring_columns(periods, frequency, bandwidth, names, packet=10, reset=4, delays=(0.0, 0.0)):
    """Phases, reset, one input packet and a damped ring on v1 with the given poles."""
    theta = 2 * math.pi * frequency / resonator.CLOCK_HZ
    radius = math.exp(-math.pi * bandwidth / resonator.CLOCK_HZ)
    n = np.arange(periods)
    ring = np.where(n > packet, 0.1 * radius ** (n - packet) * np.sin(theta * (n - packet) + 0.4), 0.0)
    u = np.where(n == packet, 1.2, 0.0)
    columns = {names["p1"]: pulse_train(periods, 0.0, 12e-6, VDD), names["p2"]: pulse_train(periods, 12.5e-6, 24.5e-6, VDD),
               names["rst"]: (np.array([0, START + reset * PERIOD, START + reset * PERIOD + 5e-9]), np.array([VDD, VDD, 0.0])),
               names["vin"]: held(periods, VCM + u, 1e-6), names["v1"]: held(periods, VCM + ring, 0.5e-6),
               names["v2"]: held(periods, VCM + np.cumsum(0.13 * ring), 13e-6), names["vcm"]: (np.array([0.0, 1.0]), np.array([VCM, VCM]))}
    return columns


def grid(columns):
    return np.unique(np.concatenate([times for times, _ in columns.values()]))


def ring_record(path, periods=420, frequency=839.6, bandwidth=44.6, swap=False, **keys):
    columns = ring_columns(periods, frequency, bandwidth, post.CORE, **keys)
    if swap:
        columns[post.CORE["p1"]], columns[post.CORE["p2"]] = columns[post.CORE["p2"]], columns[post.CORE["p1"]]
    write(path, columns, grid(columns))


# PHASE SAMPLES
def test_phase_samples_pair_each_p2_with_the_p1_before_it():
    step, period = 0.05e-6, 25e-6
    time = np.arange(0, 0.4e-3, step)
    phase = (time - 50e-6) % period
    p1 = np.where((time < 37e-6) | ((time >= 50e-6) & (phase < 12e-6)), 1.2, 0.0)
    p2 = np.where((time >= 50e-6) & (phase >= 12.5e-6) & (phase < 24.5e-6), 1.2, 0.0)
    record = {"time": time, "v(p1)": p1, "v(p2)": p2, "v(xdut.vcm)": np.full_like(time, 1.65),
              "v(xdut.v1)": 1.65 + time, "v(xdut.v2)": 1.65 - time}
    end1, end2, samples = post.phase_samples(record, post.CHANNEL, ["v1"], ["v2"])
    assert len(end1) == len(end2) >= 12
    assert np.all((end2 - end1 > 12e-6) & (end2 - end1 < 13e-6))
    assert end1[0] == pytest.approx(50e-6 + 12e-6 - post.LEAD_S, abs=0.1e-6)
    assert samples["v1"] == pytest.approx(end1, abs=1e-9)
    assert samples["v2"] == pytest.approx(-end2, abs=1e-9)


# RING-DOWN
def test_ringdown_known_answer(tmp_path):
    ring_record(tmp_path / "ring.txt")
    figures = post.ringdown(tmp_path)
    assert figures["freq_hz"] == pytest.approx(839.6, abs=1e-3)
    assert figures["bw_hz"] == pytest.approx(44.6, abs=1e-3)


def test_ringdown_doubled_decay_reads_double(tmp_path):
    ring_record(tmp_path / "ring.txt", frequency=820.0, bandwidth=89.2)
    figures = post.ringdown(tmp_path)
    assert figures["freq_hz"] == pytest.approx(820.0, abs=1e-3)
    assert figures["bw_hz"] == pytest.approx(89.2, abs=1e-3)


def test_ringdown_with_phases_exchanged_keeps_its_figures(tmp_path):
    ring_record(tmp_path / "ringswap.txt", swap=True)
    figures = post.ringswap(tmp_path)
    assert figures["freq_hz"] == pytest.approx(839.6, abs=1e-3)
    assert figures["bw_hz"] == pytest.approx(44.6, abs=1e-3)


def test_ringdown_too_short_fails(tmp_path):
    ring_record(tmp_path / "ring.txt", periods=300)
    with pytest.raises(records.RecordError):
        post.ringdown(tmp_path)


def test_ringdown_without_reset_fall_fails(tmp_path):
    columns = ring_columns(420, 839.6, 44.6, post.CORE)
    columns[post.CORE["rst"]] = (np.array([0.0, 1.0]), np.array([VDD, VDD]))
    write(tmp_path / "ring.txt", columns, grid(columns))
    with pytest.raises(records.RecordError):
        post.ringdown(tmp_path)


@pytest.mark.parametrize("how", ["missing", "column", "garbled"])
def test_ringdown_bad_record_fails(tmp_path, how):
    if how != "missing":
        ring_record(tmp_path / "ring.txt")
        text = (tmp_path / "ring.txt").read_text()
        if how == "column":
            text = text.replace("v(v1)", "v(vx)", 1)
        else:
            lines = text.split("\n")
            lines[500] = lines[500].replace(" ", " nan ", 1)
            text = "\n".join(lines)
        (tmp_path / "ring.txt").write_text(text)
    with pytest.raises(records.RecordError):
        post.ringdown(tmp_path)


# WHOLE CHANNEL
def channel_record(path, coefficients, periods=115, closing=162e-9, opening=181e-9):
    names = post.CHANNEL | {"p1e": "v(xdut.p1e)", "p1d": "v(xdut.p1d)"}
    columns = ring_columns(periods, 840, 45, post.CHANNEL)
    u = np.where(np.arange(periods) == 10, 1.2, 0.0)
    v1, v2 = resonator.simulate(coefficients, u)
    columns[names["v1"]] = held(periods, VCM + v1, 0.5e-6)
    columns[names["v2"]] = held(periods, VCM + v2, 13e-6)
    columns[names["env"]] = (np.array([0.0, 1.0]), np.array([VCM, VCM]))
    columns[names["p1e"]] = pulse_train(periods, closing, 12e-6 + 7e-9, VDD)
    columns[names["p1d"]] = pulse_train(periods, closing, 12e-6 + opening, VDD)
    write(path, columns, grid(columns))


def test_channel_known_answer(tmp_path):
    drawn = resonator.drawn(8)
    channel_record(tmp_path / "channel.txt", drawn)
    figures = post.channel(tmp_path)
    frequency, bandwidth = resonator.ring_of(drawn.a_l, drawn.a_c, drawn.a_t)
    assert figures["freq_hz"] == pytest.approx(frequency, abs=1e-3)
    assert figures["bw_hz"] == pytest.approx(bandwidth, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(float(resonator.gain_db(840, drawn)), abs=0.01)
    assert figures["closing_ns"] == pytest.approx(162, abs=0.5)
    assert figures["late_open_ns"] == pytest.approx(181, abs=0.5)


def test_channel_gain_follows_the_input_coefficient(tmp_path):
    drawn = resonator.drawn(8)
    low = resonator.Coefficients(drawn.a_in / 2, drawn.a_l, drawn.a_c, drawn.a_t)
    channel_record(tmp_path / "channel.txt", low)
    assert post.channel(tmp_path)["gain_db"] == pytest.approx(float(resonator.gain_db(840, drawn)) - 6.02, abs=0.01)


def test_channel_delays_are_not_swapped(tmp_path):
    channel_record(tmp_path / "channel.txt", resonator.drawn(8), closing=150e-9, opening=200e-9)
    figures = post.channel(tmp_path)
    assert figures["closing_ns"] == pytest.approx(150, abs=0.5)
    assert figures["late_open_ns"] == pytest.approx(200, abs=0.5)


def test_channel_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        post.channel(tmp_path)


# IDLE
def idle_record(path, slopes, names=post.CHANNEL, periods=46, moving_input=False):
    """Phases and reset with each named column drifting from the reset on by its slope a period."""
    columns = ring_columns(periods, 840, 45, names)
    n = np.arange(periods)
    after = np.maximum(n - 4, 0)
    changes = {"v1": 0.5e-6, "v2": 13e-6, "env": 1e-6}
    for name, slope in slopes.items():
        columns[names[name]] = held(periods, VCM + slope * after, changes[name])
    columns[names["vin"]] = held(periods, VCM + (0.01 * (n % 2) if moving_input else 0 * n), 1e-6)
    write(path, columns, grid(columns))


def test_idle_drifts_with_their_signs(tmp_path):
    idle_record(tmp_path / "startup.txt", {"v1": 40e-6, "env": -150e-6})
    figures = post.idle(tmp_path)
    assert figures["v1_drift_uv"] == pytest.approx(40, abs=0.01)
    assert figures["env_drift_uv"] == pytest.approx(-150, abs=0.01)
    assert figures["v1_swing_mv"] == pytest.approx(40e-3 * 41, abs=0.05)


def test_idle_columns_are_not_exchanged(tmp_path):
    idle_record(tmp_path / "startup.txt", {"v1": -150e-6, "env": 40e-6})
    figures = post.idle(tmp_path)
    assert figures["v1_drift_uv"] == pytest.approx(-150, abs=0.01)
    assert figures["env_drift_uv"] == pytest.approx(40, abs=0.01)


def test_idle_with_an_input_fails(tmp_path):
    idle_record(tmp_path / "startup.txt", {"v1": 40e-6, "env": -150e-6}, moving_input=True)
    with pytest.raises(records.RecordError):
        post.idle(tmp_path)


# CORE IDLE
def test_core_idle_drifts_with_their_signs(tmp_path):
    idle_record(tmp_path / "idle.txt", {"v1": 30e-6, "v2": -70e-6}, post.CORE)
    figures = post.core_idle(tmp_path)
    assert figures["v1_drift_uv"] == pytest.approx(30, abs=0.01)
    assert figures["v2_drift_uv"] == pytest.approx(-70, abs=0.01)


def test_core_idle_columns_are_not_exchanged(tmp_path):
    idle_record(tmp_path / "idle.txt", {"v1": -70e-6, "v2": 30e-6}, post.CORE)
    figures = post.core_idle(tmp_path)
    assert figures["v1_drift_uv"] == pytest.approx(-70, abs=0.01)
    assert figures["v2_drift_uv"] == pytest.approx(30, abs=0.01)


def test_core_idle_with_an_input_fails(tmp_path):
    idle_record(tmp_path / "idle.txt", {"v1": 30e-6, "v2": -70e-6}, post.CORE, moving_input=True)
    with pytest.raises(records.RecordError):
        post.core_idle(tmp_path)


def test_core_idle_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        post.core_idle(tmp_path)
