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


def bisect(measure, code, lower, upper, target, steps, tolerance):
    """Bracketing search of the control voltage (false position with the Illinois
    step, which keeps the bracket like bisection and converges faster on a smooth
    curve); returns the measured point closest to the target."""
    (v_low, f_low), (v_high, f_high) = lower, upper
    if not f_low <= target <= f_high:
        raise MeasurementError(
            f"{f_low / 1e6:.3f} to {f_high / 1e6:.3f} MHz does not bracket {target / 1e6:.3f} MHz")
    best = min(lower, upper, key=lambda point: abs(point[1] - target))
    weight_low = weight_high = 1.0
    side = 0
    for _ in range(steps):
        if abs(best[1] - target) <= tolerance:
            break
        low_error = (f_low - target) * weight_low
        high_error = (f_high - target) * weight_high
        v_mid = v_low - low_error * (v_high - v_low) / (high_error - low_error)
        # never closer than a tenth of the bracket to its ends
        span = v_high - v_low
        v_mid = min(max(v_mid, v_low + 0.1 * span), v_high - 0.1 * span)
        f_mid = measure(code, v_mid)
        if abs(f_mid - target) < abs(best[1] - target):
            best = (v_mid, f_mid)
        weight_low = weight_high = 1.0
        if f_mid < target:
            v_low, f_low = v_mid, f_mid
            if side < 0:
                weight_high = 0.5
            side = -1
        else:
            v_high, f_high = v_mid, f_mid
            if side > 0:
                weight_low = 0.5
            side = 1
    return best


def tune(measure, target, codes=range(16), low=0.0, high=1.8, start=8, steps=10, tolerance=20e3):
    """(code, control voltage, measured frequency) nearest the target."""
    code, lower, upper = find_code(measure, target, set(codes), low, high, start)
    voltage, frequency = bisect(measure, code, lower, upper, target, steps, tolerance)
    return code, voltage, frequency
