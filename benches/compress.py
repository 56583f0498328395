# ----------------------------------------------------------------------------
# compress.py    gain change at the compression input level
# ----------------------------------------------------------------------------

import math

from harmix.bench import figure, main
from harmix.frontend import IF_NOMINAL, lo_in_circuit, tone_run

SMALL_DBM = -50
LARGE_DBM = -32


def compress(bench):
    code, vctrl, _ = bench.tune_lo()
    lo = lo_in_circuit(bench, code, vctrl)
    tone = 3 * lo + IF_NOMINAL
    small = tone_run(bench, "small", code, vctrl, tone, SMALL_DBM, 3)[2]
    large = tone_run(bench, "large", code, vctrl, tone, LARGE_DBM, 3)[2]
    deviation = 20 * math.log10(large / small) - (LARGE_DBM - SMALL_DBM)
    figure("gain_dev_db", abs(deviation))
    figure("gain_change_db", deviation)


if __name__ == "__main__":
    main(compress)
