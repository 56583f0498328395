# ----------------------------------------------------------------------------
# test_decisions.py    expected decisions of a trim sequence
# ----------------------------------------------------------------------------

import pytest

from harmix.decisions import count_right, expected
from harmix.measure import MeasurementError


def test_sequence_toward_and_past_the_null():
    # (24,16) (20,16) (16,16) (16,20) with the null at (16,16)
    assert expected([0.08, 0.04, 0.001, 0.04]) == [True, True, False]


def test_compares_with_the_best_not_the_last():
    # the third reading is worse than the best but better than the second
    assert expected([0.02, 0.05, 0.03]) == [False, False]
    assert expected([0.05, 0.02, 0.03]) == [True, False]


def test_stuck_decisions_score_less_than_all():
    amplitudes = [0.08, 0.04, 0.001, 0.04]
    assert count_right(amplitudes, [1, 1, 0]) == 3
    assert count_right(amplitudes, [1, 1, 1]) == 2
    assert count_right(amplitudes, [0, 0, 0]) == 1
    assert count_right(amplitudes, [0, 0, 1]) == 0


def test_count_mismatch_fails():
    with pytest.raises(MeasurementError):
        count_right([0.1, 0.2, 0.3], [1])
