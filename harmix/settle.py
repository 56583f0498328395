# ----------------------------------------------------------------------------
# settle.py    settling times after a supply ramp
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasurementError


def settle_time(time, values, ramp_end, tolerance=0.05, tail=0.5e-6):
    """Time after the ramp from which the values stay within `tolerance` of their
    final value (the mean of the last `tail`); a run too short to show it fails."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final_span = time >= time[-1] - tail
    if final_span.sum() < 2 or time[-1] - tail <= ramp_end:
        raise MeasurementError("the run ends too soon after the ramp to know the final value")
    final = values[final_span].mean()
    if final == 0:
        raise MeasurementError("the final value is zero: the block never started")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if not len(outside):
        return 0.0
    last = time[outside[-1]]
    if last >= time[-1] - tail:
        raise MeasurementError(f"still moving {(time[-1] - last) * 1e9:.0f} ns before the end of the run")
    return max(0.0, last - ramp_end)


def first_lasting(time, condition, ramp_end):
    """Time after the ramp from which a condition holds to the end of the run."""
    condition = np.asarray(condition, dtype=bool)
    if not condition[-1]:
        raise MeasurementError("the condition does not hold at the end of the run")
    failing = np.nonzero(~condition)[0]
    if not len(failing):
        return 0.0
    return max(0.0, time[failing[-1] + 1] - ramp_end)


def slowest(settles):
    """(name, seconds) of the slowest of named settling times."""
    if not settles:
        raise MeasurementError("no settling times")
    name = max(settles, key=settles.get)
    return name, settles[name]
