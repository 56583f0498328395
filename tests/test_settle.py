# ----------------------------------------------------------------------------
# test_settle.py    settling after a supply ramp
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from harmix.measure import MeasurementError
from harmix.settle import first_lasting, settle_time, slowest

RAMP = 1e-6
TAU = 0.4e-6


def exponential(stop=8e-6, overshoot=False):
    time = np.linspace(0, stop, 8001)
    after = np.clip(time - RAMP, 0, None)
    shape = np.exp(-after / TAU)
    values = 10e-6 * (1 + shape if overshoot else 1 - shape)
    return time, values


@pytest.mark.parametrize("overshoot", [False, True])
def test_exponential_settles_in_three_time_constants(overshoot):
    # from either side, 5 % is reached after tau * ln(20)
    time, values = exponential(overshoot=overshoot)
    assert settle_time(time, values, RAMP) == pytest.approx(TAU * np.log(20), rel=0.01)


def test_run_too_short_fails():
    time, values = exponential(stop=2e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        settle_time(time, values, RAMP)


def test_dead_block_fails():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasurementError, match="never started"):
        settle_time(time, np.zeros_like(time), RAMP)


def test_condition_from_the_last_failure():
    time = np.linspace(0, 4e-6, 401)
    condition = (time > 1.5e-6) | ((time > 1.1e-6) & (time < 1.2e-6))
    assert first_lasting(time, condition, RAMP) == pytest.approx(0.51e-6, abs=0.011e-6)


def test_condition_not_met_at_the_end_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasurementError):
        first_lasting(time, time < 3e-6, RAMP)


@pytest.mark.parametrize("settles", [{"bias": 1e-6, "ring": 3e-6}, {"ring": 3e-6, "bias": 1e-6}])
def test_slowest_in_either_order(settles):
    assert slowest(settles) == ("ring", 3e-6)
