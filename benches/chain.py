# ----------------------------------------------------------------------------
# chain.py    conversion gain and fundamental rejection
# ----------------------------------------------------------------------------

import math

from harmix.bench import emf_amplitude, figure, main
from harmix.frontend import LO_SETTLED, lo_in_circuit, placed_tone_run

WANTED_DBM = -50


def chain(bench):
    code, vctrl, _ = bench.tune_lo()
    lo = lo_in_circuit(bench, code, vctrl, LO_SETTLED)

    # wanted at the third harmonic, blocker at the fundamental, both 5 MHz above;
    # the blocker is placed from the LO of the wanted run, the same deck
    wanted = placed_tone_run(bench, "wanted", code, vctrl, lo, WANTED_DBM, 3)
    blocker = placed_tone_run(bench, "blocker", code, vctrl, wanted[0], WANTED_DBM, 1)

    _, if_wanted, out_wanted, pins_wanted = wanted
    _, if_blocker, out_blocker, pins_blocker = blocker
    gain = out_wanted / (emf_amplitude(WANTED_DBM) / 2)
    rejection = (out_wanted / pins_wanted) / (out_blocker / pins_blocker)

    figure("cg_db", 20 * math.log10(gain))
    figure("rej_db", 20 * math.log10(rejection))
    figure("lo_mhz", wanted[0] / 1e6)
    figure("if_mhz", if_wanted / 1e6)
    figure("if_blocker_mhz", if_blocker / 1e6)
    figure("pin_wanted_mv", pins_wanted * 1e3)
    figure("pin_blocker_mv", pins_blocker * 1e3)
    figure("simulations", bench.runs)


if __name__ == "__main__":
    main(chain)
