# ----------------------------------------------------------------------------
# top.py    whole circuit with its sequencer under the start-up tone
# ----------------------------------------------------------------------------

import argparse

import numpy as np

from harmix.bench import ROOT, SimulationError, figure, main, say
from harmix.decisions import count_right
from harmix.frontend import (IF_NOMINAL, LO_SETTLED, frame_start, harmix_instance, integrate_window, kit_cells,
                             lo_in_circuit, lo_pins, rf_source, sequencer, trim_schedule)
from harmix.measure import tone_amplitude, window

TONE_DBM = -22

# trims (path 2, path 3) over four readings; nominal devices null at (16, 16), and the
# comparisons then go both ways: better, better, worse
SEQUENCES = {
    "top": [(24, 16), (20, 16), (16, 16), (16, 20)],
    "top_lsb": [(18, 16), (17, 16), (16, 16), (16, 17)],
}

# The first integration starts 0.15 us after the tone, as the tone runs of
# chain and compress do (harmix/frontend.py, SETTLE): the TIA output's IF
# amplitude is within 0.5 % of its final value 0.1 us after the tone starts.
RELEASE = 0.06e-6

# The readings' tone sits at f_LO + 5 MHz, so an LO that moves between the run
# that places it and this run moves the IF by as much, not three times as much
# as in chain; the tuning, the placing run and this run all take 30 ps steps.
MAX_STEP = 30e-12


def link_logic(bench):
    """d_cosim takes its program from the run folder, under a lower-case name."""
    built = ROOT / "build" / "logic" / "seq.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is missing: run 'make logic' first")
    link = bench.folder / "seq.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(built)


def top(bench, sequence):
    steps = SEQUENCES[sequence]
    bench.max_step = MAX_STEP
    code, vctrl, _ = bench.tune_lo()
    tone = lo_in_circuit(bench, code, vctrl, LO_SETTLED) + IF_NOMINAL
    link_logic(bench)

    schedule = [(0.0, steps[0])] + [(frame_start(RELEASE, index), steps[index]) for index in range(1, len(steps))]
    stop = frame_start(RELEASE, len(steps)) + 20e-9
    body = f"""
vsup  vdd  0 {{vdd}}
vlog  vddd 0 {{vdd}}
{rf_source([(tone, TONE_DBM)])}
{lo_pins(bench.vdd, code, vctrl)}
{trim_schedule(bench.vdd, schedule)}
{sequencer(bench.vdd, RELEASE, "seq.vvp")}
{harmix_instance()}
{kit_cells()}
.options klu
.control
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present; the
* bridges here are digital, and with trtol 1 the run did not end in 50 minutes;
* with 20, as the placing run takes, the step collapsed at the first decision
set xtrtol=7
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.l1p) v(xdut.l1n) v(better_a) v(valid_a) i(vsup)
tran 10p {stop:.6g} 0 {bench.max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {sequence}.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.l1p) v(xdut.l1n) v(better_a) v(valid_a) i(vsup)
.endc"""
    bench.run(sequence, f"{sequence}: trim readings under the start-up tone", body, simulated=stop)
    wave = bench.waves(sequence)
    time = wave["time"]

    lo_run = bench.ring_frequency(wave, "xdut.l1", integrate_window(RELEASE, 0)[0])
    intermediate = tone - lo_run
    output = wave["v(ifp)"] - wave["v(ifn)"]
    amplitudes = []
    for index in range(len(steps)):
        start, end = integrate_window(RELEASE, index)
        amplitudes.append(tone_amplitude(time, output, intermediate, start=start, stop=end))

    # the decision on reading k is registered at the start of the next frame
    decisions = []
    for index in range(1, len(steps)):
        moment = frame_start(RELEASE, index + 1) + 10e-9
        valid = np.interp(moment, time, wave["v(valid_a)"]) > bench.vdd / 2
        if not valid:
            raise SimulationError(f"no valid decision at {moment * 1e9:.1f} ns")
        decisions.append(np.interp(moment, time, wave["v(better_a)"]) > bench.vdd / 2)

    start = integrate_window(RELEASE, 0)[0]
    span, current = window(time, -wave["i(vsup)"], start, stop)
    power = bench.vdd * np.trapezoid(current, span) / (span[-1] - span[0])
    pins = tone_amplitude(time, wave["v(rfp)"] - wave["v(rfn)"], tone, start=start)

    for index, (amplitude, codes) in enumerate(zip(amplitudes, steps), start=1):
        say(f"reading {index} at trims {codes}: IF {amplitude * 1e3:.3f} mV")
    say(f"decisions (better): {[int(decision) for decision in decisions]}")
    figure("right_decisions", count_right(amplitudes, decisions))
    figure("power_mw", power * 1e3)
    figure("pin_mv", pins * 1e3)
    figure("lo_mhz", lo_run / 1e6)
    figure("if_mhz", intermediate / 1e6)
    for index, amplitude in enumerate(amplitudes, start=1):
        figure(f"if{index}_mv", amplitude * 1e3)
    for index, decision in enumerate(decisions, start=1):
        figure(f"better{index}", int(decision))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    arguments = parser.parse_args()
    main(lambda bench: top(bench, arguments.sequence))
