# ----------------------------------------------------------------------------
# coverage.py    LO band coverage by coarse-code intervals
# ----------------------------------------------------------------------------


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
