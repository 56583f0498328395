# ----------------------------------------------------------------------------
# test_phase.py    phase of the quad drives' fundamentals
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from harmix.measure import MeasurementError
from harmix.phase import lo_phases, read_lo_phases, spacing_errors, wrap

CASES = Path(__file__).parent / "cases"
VDD = 1.8
LO = 799.3e6


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def drives(phases_deg, stop=120e-9, frequency=LO, sharpness=4.0):
    """Three rail-to-rail differential drives with finite edges at the given phases
    of cos(2 pi f t + phase), as the wrdata columns name them."""
    time = uneven_time(stop, 5e-12)
    data = {"time": time}
    for drive, phase in zip(("l1", "l2", "l3"), phases_deg):
        shape = np.tanh(sharpness * np.cos(2 * np.pi * frequency * time + np.radians(phase)))
        data[f"v({drive}p)"] = VDD / 2 * (1 + shape)
        data[f"v({drive}n)"] = VDD / 2 * (1 - shape)
    return data


# known answers

def test_even_ring_reads_no_error():
    _, phases, _ = lo_phases(drives((17.0, 137.0, 257.0)), VDD, start=20e-9)
    assert spacing_errors(phases) == pytest.approx((0.0, 0.0, 0.0), abs=0.05)


def test_two_degree_offset_reads_two_degrees():
    frequency, phases, amplitudes = lo_phases(drives((0.0, 122.0, 240.0)), VDD, start=20e-9)
    assert frequency == pytest.approx(LO, rel=1e-4)
    assert phases[1] - phases[0] == pytest.approx(122.0, abs=0.05)
    assert spacing_errors(phases) == pytest.approx((2.0, -2.0, 0.0), abs=0.05)
    # fundamental of a square wave of 2 vdd peak to peak, a little less for the edges
    assert all(1.0 * VDD < amplitude < 4 / np.pi * VDD for amplitude in amplitudes)


def test_offset_on_the_other_drive_flips_the_sign():
    _, phases, _ = lo_phases(drives((2.0, 120.0, 240.0)), VDD, start=20e-9)
    assert spacing_errors(phases) == pytest.approx((-2.0, 0.0, 2.0), abs=0.05)


def test_swapped_lines_of_a_pair_read_half_a_turn():
    data = drives((0.0, 120.0, 240.0))
    data["v(l2p)"], data["v(l2n)"] = data["v(l2n)"], data["v(l2p)"]
    _, phases, _ = lo_phases(data, VDD, start=20e-9)
    first, second, _ = spacing_errors(phases)
    assert abs(first) == pytest.approx(180.0, abs=0.05)
    assert abs(second) == pytest.approx(180.0, abs=0.05)


def test_reversed_ring_reads_a_third_of_a_turn():
    _, phases, _ = lo_phases(drives((0.0, 240.0, 120.0)), VDD, start=20e-9)
    assert spacing_errors(phases) == pytest.approx((120.0, 120.0, 120.0), abs=0.05)


def test_phase_is_the_fundamental_not_the_crossing():
    # a duty skew on one line moves its differential crossings but not the
    # phase of the differential fundamental
    data = drives((0.0, 120.0, 240.0))
    time = data["time"]
    skew = np.tanh(4 * np.cos(2 * np.pi * LO * time + np.radians(120.0)) + 1.0)
    data["v(l2p)"] = VDD / 2 * (1 + skew)
    _, phases, _ = lo_phases(data, VDD, start=20e-9)
    assert spacing_errors(phases) == pytest.approx((0.0, 0.0, 0.0), abs=0.05)


def test_start_of_the_window_does_not_matter():
    data = drives((0.0, 121.0, 239.5))
    early = spacing_errors(lo_phases(data, VDD, start=20e-9)[1])
    late = spacing_errors(lo_phases(data, VDD, start=70e-9)[1])
    assert early == pytest.approx((1.0, -1.5, 0.5), abs=0.05)
    assert late == pytest.approx(early, abs=0.02)


def test_wrap():
    assert wrap(190.0) == pytest.approx(-170.0)
    assert wrap(-190.0) == pytest.approx(170.0)
    assert wrap(180.0) == pytest.approx(180.0)
    assert wrap(-540.0) == pytest.approx(180.0)


# failures

def test_stopped_drive_fails():
    data = drives((0.0, 120.0, 240.0))
    data["v(l3p)"] = np.full_like(data["time"], VDD)
    data["v(l3n)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="drive l3"):
        lo_phases(data, VDD, start=20e-9)


def test_missing_drive_fails():
    data = drives((0.0, 120.0, 240.0))
    del data["v(l2n)"]
    with pytest.raises(MeasurementError, match="v\\(l2n\\)"):
        lo_phases(data, VDD, start=20e-9)


def test_common_mode_ring_fails():
    time = uneven_time(120e-9, 5e-12)
    common = VDD / 2 * (1 + np.tanh(4 * np.cos(2 * np.pi * LO * time)))
    data = {"time": time}
    for drive in ("l1", "l2", "l3"):
        data[f"v({drive}p)"] = common
        data[f"v({drive}n)"] = common
    with pytest.raises(MeasurementError, match="differential crossings"):
        lo_phases(data, VDD, start=20e-9)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no such waveform file"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_good.txt", "no vector"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_lo_phases(CASES / name, VDD, start=0.0)
