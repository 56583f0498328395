# ----------------------------------------------------------------------------
# phase.py    LO phase spacing at the quad gates
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasurementError, crossing_frequency, read_wrdata, tone_phasor

DRIVES = ("l1", "l2", "l3")
SPACING_DEG = 120.0

# a full differential square wave between the rails has a fundamental of 4/pi vdd
MIN_AMPLITUDE = 0.5


def wrap(degrees):
    """Angle in (-180, 180] degrees."""
    return 180.0 - (180.0 - np.asarray(degrees, dtype=float)) % 360.0


def drive_phasor(time, positive, negative, frequency, start, stop=None):
    """Fundamental of a differential drive as A exp(j phase), where the drive
    reads A cos(2 pi f t + phase) against t = 0, over whole periods ending at stop."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    return tone_phasor(time, difference, frequency, start, stop)


def spacing_errors(phases):
    """Spacings 2-1, 3-2 and 1-3 in degrees, each less 120 degrees."""
    first, second, third = phases
    pairs = ((first, second), (second, third), (third, first))
    return tuple(float(wrap(later - earlier - SPACING_DEG)) for earlier, later in pairs)


def lo_phases(data, vdd, start, stop=None):
    """LO frequency from the crossings of drive 1, and the phase (degrees) and
    amplitude (V) of each drive's fundamental at that frequency."""
    time = data["time"]
    try:
        lines = [(data[f"v({drive}p)"], data[f"v({drive}n)"]) for drive in DRIVES]
    except KeyError as missing:
        raise MeasurementError(f"no vector {missing} in the LO waveform") from None

    frequency = crossing_frequency(time, *lines[0], min_crossings=8, hysteresis=0.2 * vdd, start=start)
    phases, amplitudes = [], []
    for drive, (positive, negative) in zip(DRIVES, lines):
        phasor = drive_phasor(time, positive, negative, frequency, start, stop)
        if abs(phasor) < MIN_AMPLITUDE * vdd:
            raise MeasurementError(
                f"drive {drive} has {abs(phasor):.3f} V of fundamental, below {MIN_AMPLITUDE} of the supply")
        phases.append(float(np.degrees(np.angle(phasor))))
        amplitudes.append(abs(phasor))
    return frequency, phases, amplitudes


def read_lo_phases(path, vdd, start, stop=None):
    return lo_phases(read_wrdata(path), vdd, start, stop)
