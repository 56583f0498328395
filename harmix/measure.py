# ----------------------------------------------------------------------------
# measure.py    waveform reading, tone amplitude and LO frequency
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


# ngspice wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines for a waveform ({len(lines)})")

    names = lines[0].split()
    try:
        float(names[0])
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    except ValueError:
        pass

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: the scale '{names[0]}' falls")
    # ngspice repeats a time point at breakpoints and at the stop time: keep the last
    data = data[np.append(steps > 0, True)]
    return {name: data[:, column] for column, name in enumerate(names)}


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4:
        raise MeasurementError(f"fewer than 4 points between {start:.4g} s and {stop:.4g} s")
    return time[keep], values[keep]


# tone amplitude

# harmonics of the tone fitted beside it, and the most resampled points a fit takes
HARMONICS = 5
MAX_POINTS = 1 << 21

def tone_phasor(time, values, frequency, start=None, stop=None):
    """Complex amplitude of the tone at `frequency`, fitted together with an offset, a
    slope and the tone's harmonics over the most whole periods that fit in
    [start, stop], ending at stop: DC, harmonics and a settling drift fall out."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency <= 0:
        raise MeasurementError(f"tone frequency {frequency} is not positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    period = 1.0 / frequency
    # a window up to 2 % short of a whole period reaches back a little before start
    periods = int(np.floor((stop - start) / period + 0.02))
    if stop - periods * period < time[0] - 1e-15:
        periods -= 1
    if periods < 1:
        raise MeasurementError(
            f"window of {(stop - start) * 1e9:.4g} ns holds no whole period of {frequency / 1e6:.6g} MHz")
    begin = stop - periods * period
    if begin < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError("measuring window lies outside the waveform")

    # uniform resampling keeps the fit exact whatever steps the simulator took;
    # a few points a typical step, within a bound on the whole count
    typical = np.median(np.diff(time)) if len(time) > 1 else period / 64
    steps_per_period = int(np.clip(np.ceil(4 * period / typical), 64, 4096))
    steps_per_period = max(32, min(steps_per_period, MAX_POINTS // periods))
    count = periods * steps_per_period
    grid = begin + (np.arange(count) + 0.5) * (periods * period / count)
    sampled = np.interp(grid, time, values)
    centred = (grid - grid.mean()) / (periods * period)
    angle = 2 * np.pi * frequency * grid
    columns = [np.ones(count), centred]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


def tone_amplitude(time, values, frequency, start=None, stop=None):
    return abs(tone_phasor(time, values, frequency, start, stop))


# LO frequency from differential crossings

def rising_crossings(time, difference, hysteresis):
    """Times where the difference rises through zero on its way from below -hysteresis
    to above +hysteresis, so that ripple around zero makes no edge."""
    level = np.where(difference > hysteresis, 1, np.where(difference < -hysteresis, -1, 0))
    marked = np.nonzero(level)[0]
    turns = np.nonzero((level[marked[:-1]] < 0) & (level[marked[1:]] > 0))[0]
    crossings = []
    for turn in turns:
        low, high = marked[turn], marked[turn + 1]
        segment = difference[low:high + 1]
        # last rise through zero inside the swing, interpolated
        rise = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0][-1] + low
        share = -difference[rise] / (difference[rise + 1] - difference[rise])
        crossings.append(time[rise] + share * (time[rise + 1] - time[rise]))
    return np.array(crossings)


def crossing_frequency(time, positive, negative, min_crossings=8, hysteresis=0.2, start=None):
    """Frequency of a differential oscillation from its rising differential crossings."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if start is not None:
        time, difference = window(time, difference, start, time[-1])
    crossings = rising_crossings(time, difference, hysteresis)
    if len(crossings) < min_crossings:
        raise MeasurementError(
            f"{len(crossings)} differential crossings with {hysteresis} V hysteresis, {min_crossings} needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])
