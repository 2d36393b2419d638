import math
import os
import subprocess
import sys

import numpy as np
import pytest

from faintband import envelope, records, testmode

# RECORDS
# Steps of 50 ns, 500 to a period from the clock start at 50 us. In each period p1 is high for
# steps 0 to 239 and p2 for 250 to 489, the delayed p1 falls at step 244, and the comparator's
# windows, with clk low, run from step 244 to the rise of p2 for the rectifier and from 494 to
# the next p1 for the test decision.
STEP, VDDA, VDDD, VCM = 50e-9, 3.3, 1.2, 1.65
START, PERIOD = 1000, 500
RELEASE = 3000


def clocks(steps):
    phase = (steps - START) % PERIOD
    running = steps >= START
    p1 = np.where(steps < 740, VDDD, np.where(running & (phase < 240), VDDD, 0.0))
    p2 = np.where(running & (phase >= 250) & (phase < 490), VDDD, 0.0)
    p1d = np.where(steps < 744, VDDA, np.where(running & (phase >= 4) & (phase < 244), VDDA, 0.0))
    window = np.where(running, ((phase >= 244) & (phase < 250)) | (phase >= 494), (steps >= 744))
    return phase, {"v(p1)": p1, "v(p2)": p2, "v(xdut.p1d)": p1d, "v(xdut.clk)": np.where(window, 0.0, VDDA)}


def held_each_period(steps, values_at, from_phase):
    """A level that takes its new value at from_phase of each period and holds it a period."""
    index = np.maximum((steps - START - from_phase) // PERIOD, -1) + 1
    return values_at[np.minimum(index, len(values_at) - 1)]


def sampling_capacitor(steps, phase, v1, env, share, offset):
    """The comparator's capacitor: v1 at the rectifier's strobe, then 0.3 V of kickback while
    it evaluates, and env with share of v1 less env at the test strobe."""
    sp = np.zeros(len(steps))
    held, rectified = VCM, VCM
    for k in range(len(steps)):
        if steps[k] >= START and phase[k] == 249:
            rectified = v1[k]
            held = v1[k]
        elif steps[k] >= START and phase[k] == 252:
            held = rectified + 0.3
        elif steps[k] >= START and phase[k] == 499:
            held = env[k] + share * (rectified - env[k]) + offset
        sp[k] = held
    return sp


def ring(steps, periods_after, amplitude, growth=None):
    """v1 less vcm at each period, an 840 Hz ring from the given period on, decaying or growing."""
    n = np.arange(len(steps) // PERIOD + 2) - periods_after
    turn = 2 * math.pi * 840 * 25e-6 * n
    size = amplitude * (np.exp(-math.pi * 45 * 25e-6 * n) if growth is None else 1 - np.exp(-n / growth))
    return np.where(n >= 0, size * np.sin(turn + 0.3), 0.0)


def write_testmode(path, share=0.0095, offset=0.0, inverted=False, crossed=False, atest_error=0.0, env_gain=1.0,
                   drift=-0.2e-3, idle_drift=None, swap=10245, drop=None):
    steps = np.arange(16000)
    time = steps * STEP
    phase, columns = clocks(steps)
    rst = np.where(steps < RELEASE, VDDD, 0.0)
    packet = START + 8 * PERIOD + 120
    vin = np.where((steps > packet) & (steps <= packet + PERIOD), VCM + 1.2, VCM)
    samples = ring(steps, 10, 0.115)
    v1 = VCM + held_each_period(steps, samples, 2)
    ideal = envelope.ideal(samples)
    baseline = drift * np.maximum(steps - RELEASE, 0) / PERIOD
    idle_baseline = baseline if idle_drift is None else idle_drift * np.maximum(steps - RELEASE, 0) / PERIOD
    env = VCM + baseline + env_gain * held_each_period(steps, ideal, 100)
    env_idle = VCM + idle_baseline
    test_sel = np.where(steps > swap, VDDD, 0.0)
    after = steps > swap
    atest = np.where(after != crossed, env, v1) + atest_error
    cmp = np.where(after != inverted, 0.0, VDDD)
    sp = sampling_capacitor(steps, phase, v1, env, share, offset)
    columns |= {"v(vin)": vin, "v(test_sel)": test_sel, "v(xdut.v1)": v1, "v(xdut.vcm)": np.full_like(time, VCM), "v(env)": env,
                "v(env_idle)": env_idle, "v(atest)": atest, "v(cmp)": cmp, "v(rst)": rst, "v(xdut.xrect.xcmp.sp)": sp}
    return save(path, "testmode.txt", time, columns, drop)


def write_tone(path, share=0.0095, offset=0.0, amplitude=0.6, drop=None, periods=28):
    steps = np.arange(periods * PERIOD)
    time = steps * STEP
    phase, columns = clocks(steps)
    rst = np.where(steps < RELEASE, VDDD, 0.0)
    samples = ring(steps, 4, amplitude, growth=283)
    v1 = VCM + held_each_period(steps, samples, 2)
    env = VCM + held_each_period(steps, envelope.ideal(samples), 100)
    vin = VCM + 0.06 * np.sin(2 * math.pi * 840 * time)
    sp = sampling_capacitor(steps, phase, v1, env, share, offset)
    columns |= {"v(rst)": rst, "v(vin)": vin, "v(xdut.v1)": v1, "v(xdut.vcm)": np.full_like(time, VCM), "v(env)": env,
                "v(cmp)": np.zeros_like(time), "v(xdut.xrect.xcmp.sp)": sp}
    return save(path, "tone.txt", time, columns, drop)


def save(path, name, time, columns, drop):
    if drop:
        del columns[drop]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path / name, table, header="time " + " ".join(columns), comments="", fmt="%.12e")
    return path


# TEST MODE

def test_clean_record(tmp_path):
    found = testmode.testmode(write_testmode(tmp_path))
    assert found["cmp_errors"] == 0
    assert found["atest_err_mv"] == pytest.approx(0, abs=1e-3)
    assert found["env_err_pct"] == pytest.approx(0, abs=0.1)
    assert found["env_before_mv"] == pytest.approx(0, abs=1e-3)
    assert found["v1_share_light_pct"] == pytest.approx(0.95, abs=0.005)
    assert found["v1_share_pct"] == pytest.approx(0.95, abs=0.005)


def test_moving_baseline_is_taken_out_by_the_idle_copy(tmp_path):
    # the baseline falls by 4.4 mV over the window, more than the envelope's peak
    assert testmode.testmode(write_testmode(tmp_path, drift=-0.2e-3))["env_err_pct"] == pytest.approx(0, abs=0.1)
    assert testmode.testmode(write_testmode(tmp_path, drift=0.2e-3))["env_err_pct"] == pytest.approx(0, abs=0.1)
    still = testmode.testmode(write_testmode(tmp_path, drift=-0.2e-3, idle_drift=0.0))
    assert still["env_err_pct"] < -50


def test_doubled_envelope_reads_double(tmp_path):
    assert testmode.testmode(write_testmode(tmp_path, env_gain=2.0))["env_err_pct"] == pytest.approx(100, abs=1)
    assert testmode.testmode(write_testmode(tmp_path, env_gain=0.5))["env_err_pct"] == pytest.approx(-50, abs=1)


def test_atest_error_and_crossed_sources(tmp_path):
    assert testmode.testmode(write_testmode(tmp_path, atest_error=0.7e-3))["atest_err_mv"] == pytest.approx(0.7, abs=0.01)
    assert testmode.testmode(write_testmode(tmp_path, crossed=True))["atest_err_mv"] > 50


def test_inverted_cmp_counts_every_decision(tmp_path):
    assert testmode.testmode(write_testmode(tmp_path, inverted=True))["cmp_errors"] >= 12


@pytest.mark.parametrize("change", [{"drop": "v(cmp)"}, {"drop": "v(env_idle)"}, {"drop": "v(xdut.xrect.xcmp.sp)"},
                                    {"swap": 20000}])
def test_garbled_testmode_record_fails(tmp_path, change):
    with pytest.raises(records.RecordError):
        testmode.testmode(write_testmode(tmp_path, **change))


# SHARE OF V1 AT THE TEST STROBE

@pytest.mark.parametrize("share", [0.0095, 0.019, -0.0095, 0.0])
def test_share_keeps_its_size_and_sign(tmp_path, share):
    found = testmode.tone(write_tone(tmp_path, share=share))
    assert found["v1_share_pct"] == pytest.approx(100 * share, abs=0.002)
    assert found["tone_shift_db"] == pytest.approx(20 * math.log10(1 - share), abs=2e-4)
    assert found["share_fit_uv"] < 1


def test_constant_kick_is_no_share(tmp_path):
    found = testmode.tone(write_tone(tmp_path, offset=2e-3))
    assert found["v1_share_pct"] == pytest.approx(0.95, abs=0.002)


def test_hand_estimate_is_a_tenth_of_a_decibel():
    assert testmode.envelope_gain_db(0.0095) == pytest.approx(-0.083, abs=0.001)
    with pytest.raises(records.RecordError):
        testmode.envelope_gain_db(1.0)


def test_tone_too_small_to_fit_fails(tmp_path):
    with pytest.raises(records.RecordError, match="spans only"):
        testmode.tone(write_tone(tmp_path, amplitude=0.02))


@pytest.mark.parametrize("change", [{"drop": "v(xdut.clk)"}, {"drop": "v(rst)"}, {"periods": 8}])
def test_garbled_tone_record_fails(tmp_path, change):
    with pytest.raises(records.RecordError):
        testmode.tone(write_tone(tmp_path, **change))


def run(folder, bench):
    return subprocess.run([sys.executable, "-m", "faintband.testmode", bench], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_command_prints_figures_or_fails(tmp_path):
    printed = run(write_tone(tmp_path), "tone")
    assert printed.returncode == 0 and "tone_shift_db = -0.0829" in printed.stdout
    (tmp_path / "tone.txt").unlink()
    failed = run(tmp_path, "tone")
    assert failed.returncode != 0 and "no record" in failed.stderr
    assert run(tmp_path, "startup").returncode != 0
