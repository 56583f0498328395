# ----------------------------------------------------------------------------
# coverage.py    LO band coverage by coarse codes, and run settling
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasurementError


def uncovered(intervals, band):
    """Length of the part of band that no interval covers."""
    low, high = band
    spans = sorted((max(min(a, b), low), min(max(a, b), high)) for a, b in intervals)
    spans = [(a, b) for a, b in spans if b > a]
    covered = 0.0
    reach = low
    for a, b in spans:
        if b <= reach:
            continue
        covered += b - max(a, reach)
        reach = b
    return (high - low) - covered


def overlaps(intervals):
    """Overlap of each pair of adjacent codes' intervals; negative for a gap."""
    result = []
    for (a0, a1), (b0, b1) in zip(intervals[:-1], intervals[1:]):
        result.append(min(max(a0, a1), max(b0, b1)) - max(min(a0, a1), min(b0, b1)))
    return result


# codes measured around the band

def band_codes(tops, bottoms, band, codes=range(16)):
    """Intervals (code, bottom, top) of the codes measured at both control ends,
    from a search that ran only the codes around the band. Frequency must rise
    with code and with control voltage. Where the intervals leave an edge of
    the band open, the next code out must show a gap inside the band (its top
    under the lowest bottom and the band's top, or its bottom over the highest
    top and the band's bottom), or no other code could be ruled out."""
    low, high = band
    both = sorted(set(tops) & set(bottoms))
    if not both:
        raise MeasurementError("no code was measured at both control ends")
    first, last = both[0], both[-1]
    if both != list(range(first, last + 1)):
        raise MeasurementError(f"codes {first} to {last} are not all measured at both control ends")

    for name, ends in (("vctrl at vdd", tops), ("vctrl at 0", bottoms)):
        ordered = sorted(ends)
        for below, above in zip(ordered[:-1], ordered[1:]):
            if ends[above] <= ends[below]:
                raise MeasurementError(
                    f"{name}: code {above} ({ends[above]:.2f} MHz) is not faster than code {below} "
                    f"({ends[below]:.2f} MHz)")
    for code in both:
        if tops[code] <= bottoms[code]:
            raise MeasurementError(f"code {code}: frequency does not rise with vctrl")

    if bottoms[first] > low and first != codes[0]:
        if first - 1 not in tops or tops[first - 1] >= min(bottoms[first], high):
            raise MeasurementError(f"the band below {bottoms[first]:.2f} MHz is open and code {first - 1} "
                                   "was not shown to leave a gap")
    if tops[last] < high and last != codes[-1]:
        if last + 1 not in bottoms or bottoms[last + 1] <= max(tops[last], low):
            raise MeasurementError(f"the band above {tops[last]:.2f} MHz is open and code {last + 1} "
                                   "was not shown to leave a gap")
    return [(code, bottoms[code], tops[code]) for code in both]


# settling of a run

def settle_drift(crossings, min_crossings=9):
    """Relative fall of frequency between the two halves of a run of rising
    crossings, from a quadratic fit of crossing time against count: positive
    while a ring slows as it settles. The fit reads through the crossings'
    own timing noise, which two half-window averages would not."""
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < min_crossings:
        raise MeasurementError(f"{len(crossings)} crossings, {min_crossings} needed for the settling")
    count = np.arange(len(crossings)) - (len(crossings) - 1) / 2
    curvature, period, _ = np.polyfit(count, crossings, 2)
    if period <= 0:
        raise MeasurementError("crossings do not advance in time")
    return curvature * (len(crossings) - 1) / period
