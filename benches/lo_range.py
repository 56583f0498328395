# ----------------------------------------------------------------------------
# lo_range.py    LO coverage of 798 to 826 MHz over coarse codes
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from harmix.coverage import band_codes, overlaps, settle_drift, uncovered
from harmix.measure import MeasurementError, crossing_frequency, read_wrdata, rising_crossings, window

BAND_MHZ = (798.0, 826.0)
CHANNEL_MHZ = 799.0
HEADER = "@m.xdut.xh{stage}.msky130_fd_pr__pfet_01v8_lvt[{value}]"
FOOTER = "@m.xdut.xf{stage}.msky130_fd_pr__nfet_01v8[{value}]"
RUN = re.compile(r"^lo_c(\d+)_f([01])_s([\d.]+)$")

# edge margins are taken from 8 ns after en rises at 0.5 ns; frequency and power
# wait as long as each run's name says, for the ring's bias that the start kicks
START_S = 8e-9

# a reading still settling reads high, and a top end read high could hide a gap
MAX_DRIFT = 5e-4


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


def mean_power_mw(data, vdd, settle):
    time = data["time"]
    keep = time >= settle
    if keep.sum() < 4:
        raise MeasurementError("no supply current after start-up")
    current = np.trapezoid(data["i(vdd)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return -current * vdd * 1e3


def run_drift(data, vdd, settle):
    time, difference = window(data["time"], data["v(l1p)"] - data["v(l1n)"], settle, data["time"][-1])
    return settle_drift(rising_crossings(time, difference, 0.2 * vdd))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("lo_range: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("lo_range: SIGNOFF_VDD is not set")

    runs = sorted((int(match[1]), int(match[2]), float(match[3]) * 1e-9, path)
                  for path in Path(folder).iterdir() if (match := RUN.match(path.name)))
    frequency, power, periods, drifts = {}, {}, [], []
    for code, fine, settle, path in runs:
        try:
            data = read_wrdata(path)
            frequency[code, fine] = crossing_frequency(
                data["time"], data["v(l1p)"], data["v(l1n)"],
                min_crossings=8, hysteresis=0.2 * vdd, start=settle) / 1e6
            power[code, fine] = mean_power_mw(data, vdd, settle)
            periods.append((data["time"][-1] - settle) * frequency[code, fine] * 1e6)
            drifts.append(run_drift(data, vdd, settle))
        except (MeasurementError, KeyError) as error:
            sys.exit(f"lo_range: code {code}, vctrl {'vdd' if fine else '0'}: {error}")
    if max(np.abs(drifts), default=0) > MAX_DRIFT:
        sys.exit(f"lo_range: a run still settles, {100 * max(np.abs(drifts)):.3f} % across its window")

    tops = {code: value for (code, fine), value in frequency.items() if fine}
    bottoms = {code: value for (code, fine), value in frequency.items() if not fine}
    try:
        window_codes = band_codes(tops, bottoms, BAND_MHZ)
    except MeasurementError as error:
        sys.exit(f"lo_range: {error}")
    margins = {}
    for where in ("channel", "top"):
        try:
            margins[where] = leg_margins(read_wrdata(Path(folder) / f"lomargins_{where}"), vdd)
        except (MeasurementError, KeyError) as error:
            sys.exit(f"lo_range: starving-leg margins at the {where} code: {error}")

    print("code   f(vctrl 0) MHz   f(vctrl vdd) MHz")
    for code, f0, f1 in window_codes:
        print(f"{code:4d}   {f0:14.2f}   {f1:16.2f}")
    intervals = [(f0, f1) for _, f0, f1 in window_codes]

    # power at the channel frequency, from the two runs nearest to it in frequency
    low, high = sorted(power, key=lambda key: abs(frequency[key] - CHANNEL_MHZ))[:2]
    slope = (power[high] - power[low]) / (frequency[high] - frequency[low])
    channel_power = power[low] + slope * (CHANNEL_MHZ - frequency[low])

    print(f"uncovered_mhz = {uncovered(intervals, BAND_MHZ):.3f}")
    print(f"band_codes = {len(window_codes)}")
    print(f"runs = {len(runs)}")
    print(f"settle_max_ns = {max(settle for _, _, settle, _ in runs) * 1e9:.0f}")
    if len(intervals) > 1:
        print(f"worst_overlap_mhz = {min(overlaps(intervals)):.2f}")
    print(f"min_fine_range_mhz = {min(f1 - f0 for f0, f1 in intervals):.2f}")
    print(f"min_periods = {min(periods):.1f}")
    print(f"settle_drift_pct = {100 * max(np.abs(drifts)):.4f}")
    print(f"lo_power_mw = {channel_power:.3f}")
    print(f"margin_header = {margins['channel']['header']:.3f}")
    print(f"margin_footer = {margins['channel']['footer']:.3f}")
    print(f"margin_header_top = {margins['top']['header']:.3f}")
    print(f"margin_footer_top = {margins['top']['footer']:.3f}")


if __name__ == "__main__":
    main()
