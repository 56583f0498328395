# ----------------------------------------------------------------------------
# lo_phase.py    spacing of the quad drives' fundamental phases
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from harmix.measure import MeasurementError, read_wrdata
from harmix.phase import lo_phases, spacing_errors

# the ring's bias settles from en (at 1 ns) for about 80 ns at ff_hot
START_S = 80e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("lo_phase: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("lo_phase: SIGNOFF_VDD is not set")

    try:
        data = read_wrdata(Path(folder) / "lophase")
        frequency, phases, amplitudes = lo_phases(data, vdd, START_S)
        time = data["time"]
        keep = time >= START_S
        current = np.trapezoid(data["i(vlo)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    except (MeasurementError, KeyError) as error:
        sys.exit(f"lo_phase: {error}")

    spacing_21, spacing_32, spacing_13 = spacing_errors(phases)
    print(f"lo_mhz = {frequency / 1e6:.4f}")
    print(f"spacing_21_deg = {spacing_21:.4f}")
    print(f"spacing_32_deg = {spacing_32:.4f}")
    print(f"spacing_13_deg = {spacing_13:.4f}")
    print(f"drive_min_v = {min(amplitudes):.4f}")
    print(f"lo_power_mw = {-current * vdd * 1e3:.4f}")


if __name__ == "__main__":
    main()
