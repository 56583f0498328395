# ----------------------------------------------------------------------------
# compress.py    gain change at the compression input level
# ----------------------------------------------------------------------------

import math

from harmix.bench import figure, main
from harmix.frontend import LO_SETTLED, lo_in_circuit, placed_tone_run

SMALL_DBM = -50
LARGE_DBM = -32


def compress(bench):
    code, vctrl, _ = bench.tune_lo()
    lo = lo_in_circuit(bench, code, vctrl, LO_SETTLED)
    small = placed_tone_run(bench, "small", code, vctrl, lo, SMALL_DBM, 3)
    large = placed_tone_run(bench, "large", code, vctrl, small[0], LARGE_DBM, 3)
    deviation = 20 * math.log10(large[2] / small[2]) - (LARGE_DBM - SMALL_DBM)
    figure("gain_dev_db", abs(deviation))
    figure("gain_change_db", deviation)
    figure("if_small_mhz", small[1] / 1e6)
    figure("if_large_mhz", large[1] / 1e6)


if __name__ == "__main__":
    main(compress)
