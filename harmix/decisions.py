# ----------------------------------------------------------------------------
# decisions.py    expected better-or-worse decisions of a trim sequence
# ----------------------------------------------------------------------------

from .measure import MeasurementError


def expected(amplitudes):
    """Each reading after the first is compared with the best one before it, which is
    the one with the smallest IF amplitude; True where the new one is smaller."""
    if len(amplitudes) < 2:
        raise MeasurementError("a decision needs at least two readings")
    best = amplitudes[0]
    decisions = []
    for amplitude in amplitudes[1:]:
        better = amplitude < best
        decisions.append(better)
        if better:
            best = amplitude
    return decisions


def count_right(amplitudes, decisions):
    wanted = expected(amplitudes)
    if len(decisions) != len(wanted):
        raise MeasurementError(f"{len(decisions)} decisions for {len(amplitudes)} readings")
    return sum(bool(made) == want for made, want in zip(decisions, wanted))
