# ----------------------------------------------------------------------------
# startup.py    settling of every block and the ring after the ramps
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from harmix.measure import MeasurementError, read_wrdata
from harmix.settle import first_lasting, settle_time, slowest

BLOCKS = {"bias": "v(sibia)", "core": "v(sicor)", "tia": "v(sitia)", "rect": "v(sirec)"}
RAMPS = {"fast": 1e-6, "slow": 50e-6}
RING_RAMP = 1e-6


def named(name, measure, *args):
    """A measurement whose failure names the block it was taken on."""
    try:
        return measure(*args)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error


def settling(folder, vdd):
    settles = {}
    for ramp, ramp_end in RAMPS.items():
        wave = read_wrdata(folder / f"startup_{ramp}.txt")
        for block, column in BLOCKS.items():
            settles[f"{block}_{ramp}"] = named(f"{block}_{ramp}", settle_time, wave["time"], wave[column], ramp_end)

    # ring: rms differential swing near the rails, little common mode
    wave = read_wrdata(folder / "startup_ring.txt")
    time = wave["time"]
    settles["lo_fast"] = named("lo_fast", settle_time, time, wave["v(silo)"], RING_RAMP)
    differential, common = np.sqrt(np.abs(wave["v(sdm)"])), np.sqrt(np.abs(wave["v(scm)"]))
    running = (differential > 0.5 * vdd) & (common < 0.3 * differential)
    settles["ring_fast"] = named("ring_fast", first_lasting, time, running, RING_RAMP)
    print(f"ring_dm_v = {differential[-1]:.4g}")
    print(f"ring_cm_dm = {common[-1] / differential[-1]:.4g}")

    for name, seconds in settles.items():
        print(f"settle_{name}_us = {seconds * 1e6:.4g}")
    name, seconds = slowest(settles)
    print(f"settle_us = {seconds * 1e6:.4g}")
    print(f"slowest: {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        settling(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, MeasurementError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
