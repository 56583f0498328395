# ----------------------------------------------------------------------------
# model_trim.py    fundamental rejection after the trim search, one draw
# ----------------------------------------------------------------------------

import os
import re

import numpy as np

from harmix.bench import ROOT, emf_amplitude, figure, main, say
from harmix.measure import MeasurementError
from harmix import model
from harmix.parameters import LO_SETTING, NUMBER, ONE_HOT, chain_noise, network, quads, ring_drives, switch_curve
from harmix.phase import spacing_errors
from harmix.trim import reading_noise, search, table_text

INTERMEDIATE = 5e6
STARTUP_DBM = -22

# The comparator offset and what a code change's DC step leaves in a reading
# are held voltages, while the table holds IF amplitudes. They are referred
# to the IF through detect's figures at the corner: the held change for a
# 10 % step at 7 mV, and for a 20 mV DC step at the TIA output before a
# reading, typed in from single detect runs with the one-period gate and the
# 4 MHz coupling (tt with the gate's clock delay, ss_cold and ff_hot without). A detector run of
# each draw would cost about 34 CPU-s, more than a draw's budget. The DC
# step's sign follows the IF's phase at the window, which the model does not
# know, so the search runs with each sign and the worse result is the row's.
DETECT_MV = {"tt": (2.19, 0.52), "ss_cold": (2.46, 0.81), "ff_hot": (1.72, 0.13)}
STEP_MV = 0.7
DC_STEP_MV = 20.0

# How far the held reference moves before the first compare after power-up
# and at each compare after it, in mV at the holds (detect_start at the
# corner, typed in); a rise makes the reference read smaller.
MOVES_MV = {"tt": (0.0052, -0.0080), "ss_cold": (0.0050, 0.0008), "ff_hot": (0.0023, -0.0213)}

# Each reading carries its own noise: the search runs on every DC sign with
# these many fixed seeds, and the worst result is the row's.
NOISE_SEEDS = 10


def reading_scales(corner):
    """Held volts per volt of IF amplitude, and the share of a DC step that a
    reading holds, referred to the IF."""
    if corner not in DETECT_MV:
        raise MeasurementError(f"no detect figures for corner {corner!r}")
    step, dc = DETECT_MV[corner]
    gain = step / STEP_MV
    return gain, dc / DC_STEP_MV / gain


def comparator_offset(bench):
    """This draw's comparator offset after auto-zero, in volts at the holds,
    from the comp_offset deck run as it stands."""
    text = (ROOT / "benches" / "comp_offset.sp").read_text()
    body = text.split("\n", 1)[1].rsplit(".end", 1)[0]
    log = bench.run("comp_offset", "comparator offset of this draw", body, top=False).read_text(errors="replace")
    found = re.search(rf"^offset_mv = ({NUMBER})", log, re.MULTILINE)
    if not found:
        raise MeasurementError("comp_offset: no offset_mv in its log")
    return float(found.group(1)) * 1e-3


def held_moves(corner, gain, path_one):
    """detect_start's moves of the held reference at the corner as changes
    of the amplitude that it stands for, in units of path 1's amplitude."""
    if corner not in MOVES_MV:
        raise MeasurementError(f"no detect_start figures for corner {corner!r}")
    return tuple(-1e-3 * move / gain / path_one for move in MOVES_MV[corner])


def model_trim(bench):
    code, vctrl = LO_SETTING[os.environ.get("SIGNOFF_PROCESS", "tt")]
    lo, drives = ring_drives(bench, code, vctrl)
    circuit, dc = network(bench, lo, INTERMEDIATE, list(ONE_HOT))
    curve = switch_curve(bench)
    paths = quads(curve, drives)
    blocker = model.Conversion(lo, 1, INTERMEDIATE, circuit, paths)
    wanted = model.Conversion(lo, model.WANTED, INTERMEDIATE, circuit, paths)
    fifth = model.Conversion(lo, 5, INTERMEDIATE, circuit, paths)

    # the start-up tone's path 1 at the TIA output, and the draw's table
    first = abs(model.path_phasors(blocker, circuit, (model.MID_CODE,) * 3)[0])
    path_one = first * abs(blocker.pins) * emf_amplitude(STARTUP_DBM)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    gain, share = reading_scales(corner)
    offset = comparator_offset(bench)
    table = model.residual_table(blocker, circuit) / first

    # a reading's noise: the model's output noise at the IF over one period
    impedances = [model.source_impedance(blocker, path) for path in range(model.PATHS)]
    chain = chain_noise(bench, INTERMEDIATE, impedances)
    temperature = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, parts = model.noise_figure(blocker, paths, temperature, chain)
    density = sum(parts.values())
    sigma = reading_noise(density, INTERMEDIATE) / path_one

    sample = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    title = f"draw at {corner}, seed {sample}"
    levels = np.array(dc) / path_one
    referred = offset / gain / path_one
    moves = held_moves(corner, gain, path_one)
    tables = {"plain": table_text(title, table, referred)}
    for count, (sign, label) in enumerate(((1, "plus"), (-1, "minus"))):
        for index in range(1, NOISE_SEEDS + 1):
            seed = 1000 * sample + NOISE_SEEDS * count + index
            tables[f"dc_{label}_{index}"] = table_text(title, table, referred, levels, sign * share,
                                                       (sigma, seed), moves)
    for name, text in tables.items():
        (bench.folder / f"draw_{name}.txt").write_text(text)
    found = dict(zip(tables, search(bench.folder, *[bench.folder / f"draw_{name}.txt" for name in tables])))
    best = model.best_code(table)

    def rejection(conversion, codes):
        return model.rejection_db(wanted, conversion, circuit, (model.MID_CODE, *codes))

    noisy = [name for name in tables if name != "plain"]
    after = [rejection(blocker, found[name]) for name in noisy]
    index, _ = model.worst(after)
    codes = found[noisy[index]]
    mid = (model.MID_CODE, model.MID_CODE)
    say(f"codes found {found}, best {best}; path 1 {path_one * 1e3:.1f} mV, offset {offset * 1e3:.3f} mV, "
        f"reading noise {sigma * path_one * 1e3:.3f} mV; worst {noisy[index]}")
    figure("rej_after_db", rejection(blocker, codes))
    figure("rej_before_db", rejection(blocker, mid))
    figure("rej_best_db", rejection(blocker, best))
    figure("rej_after_plain_db", rejection(blocker, found["plain"]))
    figure("rej_after_median_db", float(np.median(after)))
    figure("reading_noise_mv", sigma * path_one * 1e3)
    figure("output_noise_nv", np.sqrt(density) * 1e9)
    figure("h5_rej_after_db", rejection(fifth, codes))
    figure("h5_rej_before_db", rejection(fifth, mid))
    figure("code2_found", codes[0])
    figure("code3_found", codes[1])
    figure("code2_best", best[0])
    figure("code3_best", best[1])
    figure("lsb_from_best", max(abs(codes[0] - best[0]), abs(codes[1] - best[1])))
    figure("dc_step_max_mv", 1e3 * float(np.max(np.abs(np.diff(np.array(dc), axis=1)))))

    # the spreads this draw holds: phase spacings at the quads, path gains
    phases = [quad.drive_phase() for quad in paths]
    for label, spacing in zip(("21", "32", "13"), spacing_errors(phases)):
        figure(f"spacing_{label}_deg", spacing)
    for index in (1, 2):
        ratio = abs(circuit.transfer[index][model.MID_CODE]) / abs(circuit.transfer[0][model.MID_CODE])
        figure(f"gain_{index + 1}_pct", 100 * (ratio - 1))
    figure("offset_mv", offset * 1e3)
    figure("path_one_mv", path_one * 1e3)
    figure("lo_mhz", lo / 1e6)


if __name__ == "__main__":
    main(model_trim)
