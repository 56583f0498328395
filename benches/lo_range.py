# ----------------------------------------------------------------------------
# lo_range.py    LO coverage of 798 to 826 MHz over coarse codes
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from harmix.coverage import overlaps, uncovered
from harmix.measure import MeasurementError, crossing_frequency, read_wrdata

BAND_MHZ = (798.0, 826.0)
CODES = range(16)
CHANNEL_MHZ = 799.0
HEADER = "@m.xdut.xh{stage}.msky130_fd_pr__pfet_01v8_lvt[{value}]"
FOOTER = "@m.xdut.xf{stage}.msky130_fd_pr__nfet_01v8[{value}]"

# edge margins are taken from 8 ns after en rises at 0.5 ns; frequency and power
# wait for the ring's bias lines, which the start kicks and which settle with a
# time constant near 12 ns
START_S = 8e-9
SETTLE_S = 50e-9


def waveform_path(folder, code, fine):
    return Path(folder) / f"lo{code:04b}{fine}"


def mid_swing_times(time, values, level, rising):
    above = values >= level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def leg_margins(data, vdd):
    """Vds - Vdsat of each header as its stage's output rises through mid-swing,
    and of each footer as it falls, smallest over the run after start-up."""
    time = data["time"]
    result = {"header": [], "footer": []}
    for stage in (1, 2, 3):
        for leg, pattern, rising in (("header", HEADER, True), ("footer", FOOTER, False)):
            margin = (np.abs(data[pattern.format(stage=stage, value="vds")])
                      - np.abs(data[pattern.format(stage=stage, value="vdsat")]))
            for side in "pn":
                instants = mid_swing_times(time, data[f"v(xdut.{side}{stage})"], vdd / 2, rising)
                instants = instants[instants >= START_S]
                if len(instants) < 2:
                    raise MeasurementError(f"stage {stage} {side} output makes too few edges for the margins")
                result[leg].extend(np.interp(instants, time, margin))
    return {leg: min(values) for leg, values in result.items()}


def mean_power_mw(data, vdd):
    time = data["time"]
    keep = time >= SETTLE_S
    if keep.sum() < 4:
        raise MeasurementError("no supply current after start-up")
    current = np.trapezoid(data["i(vdd)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return -current * vdd * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("lo_range: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("lo_range: SIGNOFF_VDD is not set")

    frequency = {}
    power = {}
    periods = []
    for code in CODES:
        for fine in (0, 1):
            try:
                data = read_wrdata(waveform_path(folder, code, fine))
                frequency[code, fine] = crossing_frequency(
                    data["time"], data["v(l1p)"], data["v(l1n)"],
                    min_crossings=8, hysteresis=0.2, start=SETTLE_S) / 1e6
                power[code, fine] = mean_power_mw(data, vdd)
                periods.append((data["time"][-1] - SETTLE_S) * frequency[code, fine] * 1e6)
            except (MeasurementError, KeyError) as error:
                sys.exit(f"lo_range: code {code}, vctrl {'vdd' if fine else '0'}: {error}")
    margins = {}
    for where in ("channel", "top"):
        try:
            margins[where] = leg_margins(read_wrdata(Path(folder) / f"lomargins_{where}"), vdd)
        except (MeasurementError, KeyError) as error:
            sys.exit(f"lo_range: starving-leg margins at the {where} code: {error}")

    intervals = [(frequency[code, 0], frequency[code, 1]) for code in CODES]
    print("code   f(vctrl 0) MHz   f(vctrl vdd) MHz")
    for code, (f0, f1) in zip(CODES, intervals):
        print(f"{code:4d}   {f0:14.2f}   {f1:16.2f}")

    # power at the channel frequency, from the two runs nearest to it in frequency
    low, high = sorted(power, key=lambda key: abs(frequency[key] - CHANNEL_MHZ))[:2]
    slope = (power[high] - power[low]) / (frequency[high] - frequency[low])
    channel_power = power[low] + slope * (CHANNEL_MHZ - frequency[low])

    fine_ranges = [f1 - f0 for f0, f1 in intervals]
    print(f"uncovered_mhz = {uncovered(intervals, BAND_MHZ):.3f}")
    print(f"f_min_mhz = {min(min(pair) for pair in intervals):.2f}")
    print(f"f_max_mhz = {max(max(pair) for pair in intervals):.2f}")
    print(f"worst_overlap_mhz = {min(overlaps(intervals)):.2f}")
    print(f"min_fine_range_mhz = {min(fine_ranges):.2f}")
    print(f"min_periods = {min(periods):.1f}")
    print(f"lo_power_mw = {channel_power:.3f}")
    print(f"margin_header = {margins['channel']['header']:.3f}")
    print(f"margin_footer = {margins['channel']['footer']:.3f}")
    print(f"margin_header_top = {margins['top']['header']:.3f}")
    print(f"margin_footer_top = {margins['top']['footer']:.3f}")


if __name__ == "__main__":
    main()
