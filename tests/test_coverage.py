# ----------------------------------------------------------------------------
# test_coverage.py    LO band coverage and code overlaps
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from harmix.coverage import band_codes, overlaps, settle_drift, uncovered
from harmix.measure import MeasurementError

BAND = (798.0, 826.0)


def test_band_inside_one_code():
    assert uncovered([(700, 790), (780, 830), (820, 900)], BAND) == 0


def test_gap_between_codes_is_its_width():
    assert uncovered([(700, 805), (811, 900)], BAND) == pytest.approx(6.0)


def test_band_edges_count():
    # nothing below 800 and nothing above 824
    assert uncovered([(800, 824)], BAND) == pytest.approx(4.0)
    assert uncovered([(830, 900)], BAND) == pytest.approx(28.0)


def test_intervals_in_either_order_and_direction():
    forward = [(700, 805), (811, 900)]
    assert uncovered(forward[::-1], BAND) == uncovered(forward, BAND)
    assert uncovered([(805, 700), (900, 811)], BAND) == pytest.approx(6.0)


def test_overlap_and_gap_of_neighbours():
    assert overlaps([(700, 800), (790, 900), (905, 1000)]) == pytest.approx([10, -5])


# codes measured around the band

def test_one_code_covering_the_band():
    assert band_codes({1: 848.0}, {1: 541.0}, BAND) == [(1, 541.0, 848.0)]


def test_codes_added_below_and_above():
    tops = {3: 810.0, 4: 830.0, 5: 900.0}
    bottoms = {3: 700.0, 4: 760.0, 5: 820.0}
    assert band_codes(tops, bottoms, BAND) == [(3, 700.0, 810.0), (4, 760.0, 830.0), (5, 820.0, 900.0)]


def test_gap_shown_below_is_reported():
    # code 1 tops out below code 2's bottom, inside the band
    intervals = band_codes({1: 805.0, 2: 900.0}, {2: 811.0}, BAND)
    assert intervals == [(2, 811.0, 900.0)]
    assert uncovered([(low, high) for _, low, high in intervals], BAND) == pytest.approx(13.0)


def test_gap_shown_above_is_reported():
    intervals = band_codes({2: 810.0}, {2: 700.0, 3: 815.0}, BAND)
    assert uncovered([(low, high) for _, low, high in intervals], BAND) == pytest.approx(16.0)


def test_open_edge_at_the_end_of_the_codes():
    assert band_codes({0: 850.0}, {0: 805.0}, BAND) == [(0, 805.0, 850.0)]
    assert band_codes({15: 820.0}, {15: 700.0}, BAND) == [(15, 700.0, 820.0)]


@pytest.mark.parametrize("tops, bottoms, message", [
    ({2: 900.0}, {2: 811.0}, "below 811.00 MHz is open"),
    ({1: 812.0, 2: 900.0}, {2: 811.0}, "below 811.00 MHz is open"),
    ({2: 810.0}, {2: 700.0}, "above 810.00 MHz is open"),
    ({2: 810.0}, {2: 700.0, 3: 805.0}, "above 810.00 MHz is open"),
    # gaps outside the band rule nothing out
    ({1: 617.0}, {1: 541.0, 2: 700.0}, "above 617.00 MHz is open"),
    ({3: 830.0, 4: 1000.0}, {4: 900.0}, "below 900.00 MHz is open"),
])
def test_open_edge_without_a_gap_shown_fails(tops, bottoms, message):
    with pytest.raises(MeasurementError, match=message):
        band_codes(tops, bottoms, BAND)


def test_hole_in_the_codes_fails():
    with pytest.raises(MeasurementError, match="not all measured"):
        band_codes({1: 848.0, 3: 1084.0}, {1: 541.0, 3: 838.0}, BAND)


@pytest.mark.parametrize("tops, bottoms, message", [
    ({1: 848.0, 2: 840.0}, {1: 541.0, 2: 696.0}, "vctrl at vdd: code 2"),
    ({1: 848.0, 2: 973.0}, {1: 700.0, 2: 696.0}, "vctrl at 0: code 2"),
    ({0: 900.0, 1: 848.0}, {1: 541.0}, "vctrl at vdd: code 1 \\(848.00 MHz\\) is not"),
    ({1: 848.0, 2: 973.0}, {1: 541.0, 2: 980.0}, "code 2: frequency does not rise"),
])
def test_frequency_out_of_order_fails(tops, bottoms, message):
    with pytest.raises(MeasurementError, match=message):
        band_codes(tops, bottoms, BAND)


def test_nothing_at_both_ends_fails():
    with pytest.raises(MeasurementError, match="both control ends"):
        band_codes({0: 708.0}, {3: 838.0}, BAND)


# settling of a run

PERIOD = 1.25e-9


def crossings_with_period_step(step, count=17):
    periods = PERIOD + step * (np.arange(count - 1) - (count - 2) / 2)
    return 40e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def test_steady_ring_has_no_drift():
    assert abs(settle_drift(crossings_with_period_step(0.0))) < 1e-12


def test_slowing_ring_reads_its_drift():
    # the period grows 0.01 % a period: the halves' centres are 8 periods apart
    drift = settle_drift(crossings_with_period_step(1e-4 * PERIOD))
    assert drift == pytest.approx(8e-4, rel=0.02)


def test_speeding_ring_reads_negative():
    assert settle_drift(crossings_with_period_step(-1e-4 * PERIOD)) == pytest.approx(-8e-4, rel=0.02)


def test_timing_noise_reads_small():
    rng = np.random.default_rng(5)
    noisy = crossings_with_period_step(0.0) + rng.normal(0, 0.2e-12, 17)
    assert abs(settle_drift(noisy)) < 1e-4


def test_too_few_crossings_fail():
    with pytest.raises(MeasurementError, match="8 crossings"):
        settle_drift(crossings_with_period_step(0.0, count=8))
