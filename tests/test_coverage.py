# ----------------------------------------------------------------------------
# test_coverage.py    LO band coverage and code overlaps
# ----------------------------------------------------------------------------

import pytest

from harmix.coverage import overlaps, uncovered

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
