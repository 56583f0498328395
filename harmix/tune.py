# ----------------------------------------------------------------------------
# tune.py    LO tuning by coarse code and control-voltage bisection
# ----------------------------------------------------------------------------

from .measure import MeasurementError


def find_code(measure, target, codes, low, high, start):
    """First coarse code whose control range brackets the target; frequency must rise
    with code and with control voltage."""
    code = start
    visited = set()
    while True:
        if code not in codes:
            raise MeasurementError(f"no coarse code brackets {target / 1e6:.3f} MHz (left the codes at {code})")
        if code in visited:
            raise MeasurementError(f"no coarse code brackets {target / 1e6:.3f} MHz (a gap next to code {code})")
        visited.add(code)
        f_low, f_high = measure(code, low), measure(code, high)
        if f_high < f_low:
            raise MeasurementError(f"code {code}: frequency falls with the control voltage")
        if f_low <= target <= f_high:
            return code, (low, f_low), (high, f_high)
        code = code - 1 if target < f_low else code + 1


def bisect(measure, code, lower, upper, target, steps):
    """Bisection of the control voltage inside a bracket (voltage, frequency) pair;
    returns the measured point closest to the target."""
    (v_low, f_low), (v_high, f_high) = lower, upper
    if not f_low <= target <= f_high:
        raise MeasurementError(
            f"{f_low / 1e6:.3f} to {f_high / 1e6:.3f} MHz does not bracket {target / 1e6:.3f} MHz")
    best = min(lower, upper, key=lambda point: abs(point[1] - target))
    for _ in range(steps):
        v_mid = 0.5 * (v_low + v_high)
        f_mid = measure(code, v_mid)
        if abs(f_mid - target) < abs(best[1] - target):
            best = (v_mid, f_mid)
        if f_mid < target:
            v_low, f_low = v_mid, f_mid
        else:
            v_high, f_high = v_mid, f_mid
    return best


def tune(measure, target, codes=range(16), low=0.0, high=1.8, start=8, steps=10):
    """(code, control voltage, measured frequency) nearest the target."""
    code, lower, upper = find_code(measure, target, set(codes), low, high, start)
    voltage, frequency = bisect(measure, code, lower, upper, target, steps)
    return code, voltage, frequency
