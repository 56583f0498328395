# ----------------------------------------------------------------------------
# test_tune.py    LO tuning by code and bisection
# ----------------------------------------------------------------------------

import pytest

from harmix.measure import MeasurementError
from harmix.tune import tune


def oscillator(base, per_code, per_volt, calls=None):
    def measure(code, voltage):
        if calls is not None:
            calls.append((code, voltage))
        return (base + per_code * code + per_volt * voltage) * 1e6
    return measure


def test_tunes_to_target_within_steps():
    code, voltage, frequency = tune(oscillator(700, 10, 20), 799e6, steps=12)
    assert 7 <= code <= 9
    assert frequency == pytest.approx(799e6, abs=0.02e6)
    assert 700 + 10 * code + 20 * voltage == pytest.approx(799, abs=0.02)


@pytest.mark.parametrize("start", [0, 15])
def test_walks_to_the_code_from_either_side(start):
    code, _, frequency = tune(oscillator(700, 10, 20), 799e6, start=start, steps=12)
    assert frequency == pytest.approx(799e6, abs=0.02e6)


def test_count_of_simulations_is_bounded():
    calls = []
    tune(oscillator(700, 10, 20, calls), 799e6, start=8, steps=10)
    assert len(calls) <= 2 * 2 + 10


def curved(calls):
    # a starved ring: frequency bends over with the control voltage
    def measure(code, voltage):
        calls.append((code, voltage))
        return (740 + 8 * code + 60 * (1 - (1 - voltage / 1.8) ** 2)) * 1e6
    return measure


def test_curved_control_converges_in_few_steps():
    calls = []
    code, voltage, frequency = tune(curved(calls), 799e6, steps=12, tolerance=20e3)
    assert frequency == pytest.approx(799e6, abs=20e3)
    assert len(calls) <= 2 + 6


def test_stops_at_the_step_count():
    calls = []
    tune(curved(calls), 799e6, start=7, steps=2, tolerance=1.0)
    assert len(calls) == 2 + 2


def test_gap_between_codes_fails():
    with pytest.raises(MeasurementError, match="gap"):
        tune(oscillator(700, 10, 4), 799e6)


def test_target_out_of_range_fails():
    with pytest.raises(MeasurementError, match="left the codes"):
        tune(oscillator(500, 10, 20), 799e6)


def test_falling_control_fails():
    with pytest.raises(MeasurementError, match="falls"):
        tune(oscillator(700, 10, -20), 799e6)
