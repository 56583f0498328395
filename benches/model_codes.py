# ----------------------------------------------------------------------------
# model_codes.py    the model's code table of paths 2 and 3
# ----------------------------------------------------------------------------

import numpy as np

from harmix.bench import figure, main
from harmix.model import CODES, MID_CODE
from harmix.parameters import code_transfers

INTERMEDIATE = 5e6


def steps_lsb(gains):
    """Each 1-code step of a path's gain, in units of its mean step."""
    gains = np.asarray(gains, dtype=float)
    lsb = (gains[-1] - gains[0]) / (len(gains) - 1)
    return np.diff(gains) / lsb


def model_codes(bench):
    transfer, dc = code_transfers(bench, INTERMEDIATE, range(CODES))
    worst = 0.0
    for path, values in zip((2, 3), transfer):
        gains = np.abs(values)
        steps = steps_lsb(gains)
        worst = max(worst, float(np.max(np.abs(steps - 1))))
        figure(f"path{path}_step_min_lsb", np.min(steps))
        figure(f"path{path}_step_max_lsb", np.max(steps))
        figure(f"path{path}_code0_ratio", gains[0] / gains[MID_CODE])
        figure(f"path{path}_code31_ratio", gains[-1] / gains[MID_CODE])
    for path, levels in zip((2, 3), dc):
        figure(f"path{path}_dc_span_mv", 1e3 * (np.max(levels) - np.min(levels)))
    figure("dnl_lsb", worst)


if __name__ == "__main__":
    main(model_codes)
