# ----------------------------------------------------------------------------
# test_measure.py    tone amplitude, crossings and waveform files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from harmix.measure import (MeasurementError, crossing_frequency, read_wrdata,
                            tone_amplitude, tone_phasor)

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, step, seed=1):
    # simulator-like steps of varying length
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# tone amplitude

def test_amplitude_of_known_tone():
    time = uneven_time(1.4e-6, 0.2e-9)
    values = 0.8 + 0.025 * np.sin(2 * np.pi * 5e6 * time + 0.4)
    assert tone_amplitude(time, values, 5e6) == pytest.approx(0.025, rel=2e-3)


def test_off_bin_tone_read_at_its_own_frequency():
    # an LO 0.1 MHz off moves the IF by 0.3 MHz
    time = uneven_time(1.4e-6, 0.2e-9)
    values = 0.030 * np.cos(2 * np.pi * 5.3e6 * time + 1.1) + 0.01 * np.sin(2 * np.pi * 799e6 * time)
    error_db = 20 * np.log10(tone_amplitude(time, values, 5.3e6) / 0.030)
    assert abs(error_db) < 0.1
    # the fixed 5 MHz bin the measurement must not use reads low
    assert 20 * np.log10(tone_amplitude(time, values, 5e6) / 0.030) < -0.5


def test_amplitude_rejects_dc_and_harmonics():
    time = uneven_time(1.0e-6, 0.2e-9)
    values = 0.9 + 0.010 * np.sin(2 * np.pi * 5e6 * time) + 0.050 * np.sin(2 * np.pi * 10e6 * time)
    assert tone_amplitude(time, values, 5e6) == pytest.approx(0.010, rel=5e-3)


def test_settling_drift_does_not_leak_into_the_tone():
    # 10 mV of drift across one IF period would read as 3 mV without the slope term
    time = uneven_time(0.4e-6, 0.2e-9)
    values = 0.9 + 0.05e6 * time + 0.020 * np.sin(2 * np.pi * 5e6 * time)
    assert tone_amplitude(time, values, 5e6, start=0.2e-6) == pytest.approx(0.020, rel=2e-3)


def test_phasor_keeps_the_sign():
    time = uneven_time(0.4e-6, 0.2e-9)
    positive = tone_phasor(time, np.cos(2 * np.pi * 5e6 * time), 5e6)
    negative = tone_phasor(time, -np.cos(2 * np.pi * 5e6 * time), 5e6)
    assert positive.real == pytest.approx(1.0, rel=1e-3)
    assert negative.real == pytest.approx(-1.0, rel=1e-3)


def test_window_uses_the_end_of_the_run():
    time = uneven_time(1.0e-6, 0.2e-9)
    values = np.where(time < 0.6e-6, 0.1, 0.02) * np.sin(2 * np.pi * 5e6 * time)
    assert tone_amplitude(time, values, 5e6, start=0.6e-6) == pytest.approx(0.02, rel=5e-3)


def test_integration_window_a_little_short_of_a_period():
    # a 200 ns window on an IF of 4.95 MHz reaches back 2 ns for a whole period
    time = uneven_time(1.0e-6, 0.2e-9)
    values = np.where(time < 0.55e-6, 0.05, 0.01) * np.sin(2 * np.pi * 4.95e6 * time)
    assert tone_amplitude(time, values, 4.95e6, start=0.6e-6, stop=0.8e-6) == pytest.approx(0.01, rel=0.02)


def test_window_shorter_than_a_period_fails():
    time = uneven_time(0.1e-6, 0.2e-9)
    with pytest.raises(MeasurementError, match="no whole period"):
        tone_amplitude(time, np.sin(2 * np.pi * 5e6 * time), 5e6)


# LO frequency

def ring(time, frequency, swing=1.8):
    phase = 2 * np.pi * frequency * time
    return swing / 2 * (1 + np.tanh(4 * np.sin(phase))), swing / 2 * (1 - np.tanh(4 * np.sin(phase)))


def test_frequency_from_differential_crossings():
    time = uneven_time(40e-9, 5e-12)
    positive, negative = ring(time, 799e6)
    assert crossing_frequency(time, positive, negative) == pytest.approx(799e6, rel=1e-4)


def test_swapped_outputs_read_the_same_frequency():
    time = uneven_time(40e-9, 5e-12)
    positive, negative = ring(time, 812e6)
    assert crossing_frequency(time, negative, positive) == pytest.approx(812e6, rel=1e-4)


def test_common_mode_oscillation_has_no_crossings():
    # both outputs move together with a little differential ripple
    time = uneven_time(40e-9, 5e-12)
    common = 0.9 + 0.8 * np.sin(2 * np.pi * 800e6 * time)
    ripple = 0.05 * np.sin(2 * np.pi * 800e6 * time)
    with pytest.raises(MeasurementError, match="differential crossings"):
        crossing_frequency(time, common + ripple, common - ripple)


def test_too_few_crossings_fail():
    time = uneven_time(6e-9, 5e-12)
    positive, negative = ring(time, 800e6)
    with pytest.raises(MeasurementError, match="4 differential crossings"):
        crossing_frequency(time, positive, negative, min_crossings=8)


# waveform files

def test_read_wrdata_by_name():
    columns = read_wrdata(CASES / "wrdata_good.txt")
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(a)"][1] == 0.5
    assert columns["v(b)"][3] == 0.5


def test_repeated_time_points_keep_the_last():
    columns = read_wrdata(CASES / "wrdata_repeated_time.txt")
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert columns["v(a)"][1] == pytest.approx(0.500000001)


@pytest.mark.parametrize("name, message", [
    ("wrdata_falling_time.txt", "falls"),
    ("wrdata_missing.txt", "no such waveform file"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short_row.txt", "2 fields"),
    ("wrdata_no_names.txt", "vector names"),
])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)
