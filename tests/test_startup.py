import os
import subprocess
import sys

import numpy as np
import pytest

from faintband import post, records, startup

STEP, PERIOD, RAMP = 0.1e-6, 25e-6, 20e-6
VDDA, VDDD = 3.3, 1.2
RELEASE = 150e-6
# phase ends of the pins below: p1 falls at 37 us and then every period from 62 us, p2 from 74.5 us
FIRST_END = 37e-6 - post.LEAD_S


def write_record(path, vcm_at=0.5, vcm_rise=30e-6, kick=0.0, kick_on="v(xdut.v1)", kick_until=200e-6,
                 offsets=None, drift=0.0, stuck=None, release=RELEASE, stop=1e-3, drop=None):
    """A start-up record from the supply ramp: vcm rising to vcm_at of vdda by vcm_rise, the OTA
    outputs following it with their final offsets, a kick on one of them from rst's fall, and env
    drifting by drift volts a second from it."""
    steps = np.arange(round(stop / STEP))
    time = steps * STEP
    supply = np.minimum(time / RAMP, 1.0)
    phase = (steps - 500) % 250
    p1 = np.where(steps < 370, VDDD * supply, np.where((steps >= 500) & (phase < 120), VDDD, 0.0))
    p2 = np.where((steps >= 500) & (phase >= 125) & (phase < 245), VDDD, 0.0)
    rst = np.where(time < release, VDDD * supply, 0.0)
    vdda = VDDA * supply
    vcm = vcm_at * VDDA * np.minimum(time / vcm_rise, 1.0)
    columns = {"v(p1)": p1, "v(p2)": p2, "v(rst)": rst, "v(vdda)": vdda, "v(xdut.vcm)": vcm, "v(vin)": vcm}
    for name in ("v(xdut.v1)", "v(xdut.v2)", "v(env)"):
        columns[name] = vcm + (offsets or {}).get(name, 0.0)
    columns[kick_on] = columns[kick_on] + np.where((time > release) & (time < kick_until), kick, 0.0)
    columns["v(env)"] = columns["v(env)"] + drift * np.maximum(time - release, 0.0)
    if stuck:
        columns[stuck] = np.full_like(time, VDDA)
    if drop:
        del columns[drop]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path / "startup.txt", table, header="time " + " ".join(columns), comments="", fmt="%.9e")
    return path


# SETTLING

def test_settle_time_is_the_instant_after_the_last_excursion():
    instants = np.arange(10.0)
    slow = np.array([0, 0, 0, 0, 0.5, 0.95, 0.995, 1.0, 1.0, 1.0])
    fast = np.array([0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert startup.settle_time(instants, [slow, fast], 0.01) == 6
    assert startup.settle_time(instants, [fast, slow], 0.01) == 6
    assert startup.settle_time(instants, [fast], 0.01) == 2
    assert startup.settle_time(instants, [np.ones(10)], 0.01) == 0


def test_settle_time_unsettled_or_garbled_fails():
    with pytest.raises(records.RecordError):
        startup.settle_time(np.arange(5.0), [np.array([0, 0, 0, 0.5, 1.0])], 0.01)
    with pytest.raises(records.RecordError):
        startup.settle_time(np.arange(5.0), [np.arange(4.0)], 0.01)
    with pytest.raises(records.RecordError):
        startup.settle_time(np.arange(3.0), [np.array([0, np.nan, 1])], 0.01)


def test_vcm_rising_through_the_ramp_is_sampled_every_microsecond(tmp_path):
    # vcm comes within 10 mV of 1.65 V at 29.82 us, before the first phase end
    found = startup.startup(write_record(tmp_path))
    assert found["settle_us"] == pytest.approx(30.0, abs=0.01)
    assert startup.startup(write_record(tmp_path, vcm_rise=10e-6))["settle_us"] == pytest.approx(10.0, abs=0.01)


def test_kick_after_release_sets_the_figure(tmp_path):
    # the first phase end after 200 us is the end of p1 at 212 us, whose edge the record
    # places half a step late
    for name in ("v(xdut.v1)", "v(env)"):
        found = startup.startup(write_record(tmp_path, kick=50e-3, kick_on=name))
        assert found["settle_us"] == pytest.approx(211.85, abs=0.01)
    assert startup.startup(write_record(tmp_path, kick=5e-3))["settle_us"] == pytest.approx(30.0, abs=0.01)
    later = startup.startup(write_record(tmp_path, kick=-50e-3, kick_on="v(xdut.v2)", kick_until=400e-6))
    assert later["settle_us"] == pytest.approx(411.85, abs=0.01)


def test_drift_sets_the_figure_where_ten_millivolts_remain(tmp_path):
    # 30 mV/ms from 150 us: 10 mV before the last phase end at 999.35 us is 666.0 us, so the
    # figure is the first phase end after it, the end of p2 at 674.35 us
    found = startup.startup(write_record(tmp_path, drift=30.0))
    assert found["settle_us"] == pytest.approx(674.35, abs=0.01)
    assert found["env_err_mv"] == pytest.approx(30 * (999.35 - 150) * 1e-3, abs=0.01)


# FINAL VALUES

def test_final_offsets_keep_their_sign_and_size(tmp_path):
    offsets = {"v(xdut.v1)": 0.4e-3, "v(xdut.v2)": -1.5e-3, "v(env)": 2.0e-3}
    found = startup.startup(write_record(tmp_path, offsets=offsets))
    assert found["v1_err_mv"] == pytest.approx(0.4, abs=1e-3)
    assert found["v2_err_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert found["env_err_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["vcm_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert found["final_err_mv"] == pytest.approx(2.0, abs=1e-3)
    swapped = {"v(xdut.v1)": 2.0e-3, "v(xdut.v2)": -1.5e-3, "v(env)": 0.4e-3}
    assert startup.startup(write_record(tmp_path, offsets=swapped))["final_err_mv"] == pytest.approx(2.0, abs=1e-3)
    assert startup.startup(write_record(tmp_path, offsets={"v(xdut.v2)": -3e-3}))["final_err_mv"] == pytest.approx(3.0, abs=1e-3)


def test_vcm_off_half_of_vdda_is_seen(tmp_path):
    found = startup.startup(write_record(tmp_path, vcm_at=0.49))
    assert found["vcm_err_mv"] == pytest.approx(-33.0, abs=0.01)
    assert found["final_err_mv"] == pytest.approx(33.0, abs=0.01)


def test_vcm_stuck_at_the_rail_settles_but_fails_its_final_value(tmp_path):
    found = startup.startup(write_record(tmp_path, stuck="v(xdut.vcm)"))
    assert found["settle_us"] < 40
    assert found["vcm_err_mv"] == pytest.approx(1650, abs=0.1)
    assert found["v1_err_mv"] == pytest.approx(-1650, abs=0.1)
    assert found["final_err_mv"] == pytest.approx(1650, abs=0.1)


@pytest.mark.parametrize("name", ["v(xdut.v1)", "v(xdut.v2)", "v(env)"])
def test_output_stuck_at_the_rail_fails_its_final_value(tmp_path, name):
    assert startup.startup(write_record(tmp_path, stuck=name))["final_err_mv"] == pytest.approx(1650, abs=0.1)


# GARBLED RECORDS

@pytest.mark.parametrize("change", [{"drop": "v(env)"}, {"drop": "v(rst)"}, {"release": 2e-3}, {"release": 800e-6},
                                    {"drift": 1e3}, {"stop": 30e-6}])
def test_garbled_record_fails(tmp_path, change):
    with pytest.raises(records.RecordError):
        startup.startup(write_record(tmp_path, **change))


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        startup.startup(tmp_path)


def run(folder):
    return subprocess.run([sys.executable, "-m", "faintband.startup"], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_command_prints_figures_or_fails(tmp_path):
    printed = run(write_record(tmp_path, offsets={"v(env)": 2e-3}))
    assert printed.returncode == 0
    assert "settle_us = 30" in printed.stdout and "final_err_mv = 2" in printed.stdout
    (tmp_path / "startup.txt").unlink()
    failed = run(tmp_path)
    assert failed.returncode != 0 and "no record" in failed.stderr
