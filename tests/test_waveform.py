# =============================================================================
# test_waveform.py  Tests of the waveform measurement library
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from waveform import (WaveformError, column, crossings, cycle_amplitudes,  # noqa: E402
                      lag_deg, mean_frequency, mean_period, moving_mean,
                      read_table, settle_above, time_mean)

CASES = Path(__file__).resolve().parent / "cases"
F_LO     = 2.442e9
STEP     = 1e-12


def sine(frequency, duration, phase=0.0, start=0.0):
    t = np.arange(start, duration, STEP)
    return t, np.sin(2.0 * np.pi * frequency * t + phase)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_crossings_rise_and_fall_of_shifted_sine():
    frequency = 1e9
    phase = 0.3
    t, v = sine(frequency, 5.2e-9, phase)

    # Rising where 2*pi*f*t + phase = 2*pi*k, falling half a period later
    offset = phase / (2.0 * np.pi) / frequency
    expected_rise = np.arange(1, 6) / frequency - offset
    expected_fall = (np.arange(0, 5) + 0.5) / frequency - offset

    assert np.allclose(crossings(t, v), expected_rise, rtol=0, atol=1e-14)
    assert np.allclose(crossings(t, v, edge="fall"), expected_fall,
                       rtol=0, atol=1e-14)


def test_crossings_at_level():
    frequency = 1e9
    t, v = sine(frequency, 3e-9)

    # sin(x) = 0.5 rising at x = pi/6, falling at x = 5*pi/6
    rise = crossings(t, v, level=0.5)
    fall = crossings(t, v, level=0.5, edge="fall")
    assert np.allclose(rise, (np.arange(3) + 1 / 12) / frequency,
                       rtol=0, atol=1e-14)
    assert np.allclose(fall, (np.arange(3) + 5 / 12) / frequency,
                       rtol=0, atol=1e-14)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, 1.0])
    assert list(crossings(t, v)) == [1.0, 5.0]
    assert list(crossings(t, v, edge="fall")) == [3.0]


def test_crossings_rejects_unknown_edge():
    t, v = sine(1e9, 2e-9)
    with pytest.raises(ValueError):
        crossings(t, v, edge="both")


def test_crossings_rejects_nan():
    t, v = sine(1e9, 2e-9)
    v[100] = np.nan
    with pytest.raises(WaveformError):
        crossings(t, v)


# -----------------------------------------------------------------------------
# Period, frequency and lag
# -----------------------------------------------------------------------------

def test_mean_period_and_frequency():
    t, v = sine(F_LO, 10e-9, phase=1.0)
    assert mean_period(t, v, 2e-9, 9e-9) == pytest.approx(1 / F_LO, rel=1e-6)
    assert mean_frequency(t, v, 2e-9, 9e-9) == pytest.approx(F_LO, rel=1e-6)


def test_mean_period_needs_two_crossings():
    t, v = sine(F_LO, 10e-9)
    with pytest.raises(WaveformError):
        mean_period(t, v, 2.0e-9, 2.3e-9)


def lag_pair(lag):
    t, i = sine(F_LO, 20e-9)
    q = np.sin(2.0 * np.pi * F_LO * t - math.radians(lag))
    return t, i, q


def test_lag_q_behind_i_is_plus_90():
    t, i, q = lag_pair(90.0)
    assert lag_deg(t, i, q, 2e-9, 18e-9) == pytest.approx(90.0, abs=0.01)


def test_lag_swapped_arguments_is_minus_90():
    t, i, q = lag_pair(90.0)
    assert lag_deg(t, q, i, 2e-9, 18e-9) == pytest.approx(-90.0, abs=0.01)


def test_lag_small_angle():
    t, i, q = lag_pair(5.0)
    assert lag_deg(t, i, q, 2e-9, 18e-9) == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("lag, expected", [(270.0, -90.0), (180.0, 180.0),
                                           (-0.2, -0.2), (179.8, 179.8)])
def test_lag_wraps_into_half_open_range(lag, expected):
    t, i, q = lag_pair(lag)
    assert lag_deg(t, i, q, 2e-9, 18e-9) == pytest.approx(expected, abs=0.01)


def test_lag_uses_window():
    # Q lags by 10 degrees before 10 ns and by 40 degrees after
    t, i = sine(F_LO, 20e-9)
    lag = np.where(t < 10e-9, 10.0, 40.0)
    q = np.sin(2.0 * np.pi * F_LO * t - np.radians(lag))
    assert lag_deg(t, i, q, 1e-9, 9e-9) == pytest.approx(10.0, abs=0.01)
    assert lag_deg(t, i, q, 11e-9, 19e-9) == pytest.approx(40.0, abs=0.01)


# -----------------------------------------------------------------------------
# Cycle amplitude, mean and settling
# -----------------------------------------------------------------------------

def test_cycle_amplitudes_per_cycle():
    frequency = 1e9
    peaks = np.array([0.1, 0.3, 0.2, 0.5, 0.4])
    t = np.arange(-0.1e-9, 5.2e-9, STEP)
    cycle = np.clip(np.floor(t * frequency).astype(int), 0, len(peaks) - 1)
    v = peaks[cycle] * np.sin(2.0 * np.pi * frequency * t)

    cycles = cycle_amplitudes(t, v)
    assert np.allclose(cycles.start, np.arange(5) / frequency,
                       rtol=0, atol=1e-14)
    assert np.allclose(cycles.period, 1 / frequency, rtol=1e-9)
    assert np.allclose(cycles.amplitude, 2.0 * peaks, rtol=1e-4)


def test_time_mean_weights_by_time():
    # Two samples at 1 over 9 s, then 3 over 1 s
    t = np.array([0.0, 9.0, 9.0 + 1e-12, 10.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert time_mean(t, v, 0.0, 10.0) == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("dips", [[(2.0, 3.0), (6.0, 6.5)],
                                  [(2.0, 2.5), (6.0, 7.0)]])
def test_settle_above_takes_last_rise(dips):
    t = np.linspace(0.0, 10.0, 10001)
    v = np.where(t < 1.0, 0.0, 1.0)
    for start, stop in dips:
        v = np.where((t >= start) & (t < stop), 0.5, v)
    last_rise = dips[-1][1]
    assert settle_above(t, v, 0.9) == pytest.approx(last_rise, abs=1e-3)


def test_settle_above_fails_when_ending_below():
    t = np.linspace(0.0, 10.0, 101)
    v = np.where(t < 5.0, 1.0, 0.5)
    with pytest.raises(WaveformError):
        settle_above(t, v, 0.9)


# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

def test_read_table_ngspice_output(tmp_path):
    # ngspice writes the table from a 1 kOhm, 1 pF low-pass driven by 1 V at
    # 200 MHz. A missing ngspice fails the test.
    shutil.copy(CASES / "rc_sine_200mhz.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rc_sine_200mhz.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    table = read_table(tmp_path / "rc_sine_200mhz.txt")
    assert list(table) == ["time", "v(in)", "v(out)", "v(p,n)"]
    assert len(table["time"]) > 200
    assert table["time"][-1] == pytest.approx(30e-9)
    assert np.array_equal(table["v(out)"], table["v(p,n)"])

    # Low-pass lag atan(2*pi*f*R*C) = 51.49 deg, gain 1/sqrt(1 + 1.579)
    t = table["time"]
    frequency = mean_frequency(t, table["v(in)"], 10e-9, 30e-9)
    lag = lag_deg(t, table["v(in)"], table["v(out)"], 10e-9, 30e-9)
    amplitude = cycle_amplitudes(t, table["v(out)"]).amplitude[-1]
    assert frequency == pytest.approx(200e6, rel=1e-4)
    assert lag == pytest.approx(51.49, abs=0.2)
    assert amplitude == pytest.approx(2.0 * 0.6227, rel=0.01)


def write(path, text):
    path.write_text(text)
    return path


GOOD = "time v(a)\n0 1\n1e-9 2\n2e-9 3\n"


def test_read_table_plain(tmp_path):
    table = read_table(write(tmp_path / "good.txt", GOOD))
    assert np.array_equal(table["v(a)"], [1.0, 2.0, 3.0])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="missing.txt"):
        read_table(tmp_path / "missing.txt")


def test_missing_column(tmp_path):
    table = read_table(write(tmp_path / "good.txt", GOOD))
    with pytest.raises(WaveformError, match=r"v\(b\)"):
        column(table, "v(b)")


@pytest.mark.parametrize("text, message", [
    (GOOD + "3e-9 4x\n", ":5: not a number"),
    (GOOD + "3e-9\n", ":5: 1 fields"),
    (GOOD + "3e-9 nan\n", ":5: non-finite"),
    ("time v(a)\n0 1\n", "1 data rows"),
    ("v(a) time\n0 1\n1 2\n", "first column"),
    ("", "empty"),
    ("time v(a)\n0 1\n2 2\n1 3\n", "not increasing"),
])
def test_read_table_rejects(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_table(write(tmp_path / "bad.txt", text))


# -----------------------------------------------------------------------------
# Running mean
# -----------------------------------------------------------------------------

def test_moving_mean_of_ramp_and_sine():
    t = np.arange(0.0, 10e-9, 1e-12)
    ramp = moving_mean(t, 2e9 * t, 1e-9)
    # A centred mean leaves a ramp as it is, away from the record's ends
    inside = (t > 1e-9) & (t < 9e-9)
    assert np.allclose(ramp[inside], 2e9 * t[inside], atol=1e-6)

    # Whole periods of a 2 GHz sine average to zero, not to its peak
    wave = moving_mean(t, 1.0 + np.sin(2.0 * np.pi * 2e9 * t), 1e-9)
    assert np.allclose(wave[inside], 1.0, atol=1e-3)


def test_moving_mean_needs_a_width():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        moving_mean(t, np.ones_like(t), 0.0)
