# ----------------------------------------------------------------------------
# model_cg.py    model conversion gain against the transistor chain's
# ----------------------------------------------------------------------------

import math
import os

from harmix.bench import emf_amplitude, figure, main, say
from harmix.frontend import LO_SETTLED, lo_in_circuit, placed_tone_run
from harmix import model
from harmix.parameters import chain_noise, network, quads, ring_drives, switch_curve

WANTED_DBM = -50


def model_cg(bench):
    # the transistors: LO tuned and the wanted tone placed as chain does it
    code, vctrl, _ = bench.tune_lo()
    placed = lo_in_circuit(bench, code, vctrl, LO_SETTLED)
    lo, intermediate, out, pins = placed_tone_run(bench, "wanted", code, vctrl, placed, WANTED_DBM, 3)
    tone = 3 * lo + intermediate
    chain_db = 20 * math.log10(out / (emf_amplitude(WANTED_DBM) / 2))

    # the model at the LO and IF that the tone run measured
    frequency, drives = ring_drives(bench, code, vctrl)
    circuit, _ = network(bench, lo, abs(tone - 3 * lo), [model.MID_CODE])
    curve = switch_curve(bench)
    paths = quads(curve, drives)
    wanted = model.Conversion(lo, 3, tone - 3 * lo, circuit, paths)
    model_db = model.conversion_gain_db(wanted, circuit)
    say(f"model {model_db:.3f} dB against the chain's {chain_db:.3f} dB")

    # DSB noise figure, an estimate: the switching network through its
    # sidebands, the IF chain from .noise with each IF side at its source
    impedances = [model.source_impedance(wanted, path) for path in range(model.PATHS)]
    chain = chain_noise(bench, abs(tone - 3 * lo), impedances)
    nf_db, parts = model.noise_figure(wanted, paths, 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")), chain)

    figure("cg_error_db", abs(model_db - chain_db))
    figure("cg_model_db", model_db)
    figure("cg_chain_db", chain_db)
    figure("pins_model_mv", abs(wanted.pins) * emf_amplitude(WANTED_DBM) * 1e3)
    figure("pins_chain_mv", pins * 1e3)
    figure("lo_mhz", lo / 1e6)
    figure("ring_mhz", frequency / 1e6)
    figure("if_mhz", intermediate / 1e6)
    figure("switch_ron_ohm", curve.on_resistance(bench.vdd))
    figure("nf_model_db", nf_db)
    total = sum(parts.values())
    for name, part in parts.items():
        figure(f"noise_share_{name}", part / total)
    figure("if_source_ohm", abs(impedances[0]))


if __name__ == "__main__":
    main(model_cg)
