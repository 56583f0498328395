# ----------------------------------------------------------------------------
# calibrate.py    start-up trim search on transistors, one draw
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from harmix.bench import ROOT, SimulationError, figure, main, say
from harmix.frontend import (CLOCK_PERIOD, FRAME, IF_NOMINAL, LO_SETTLED, SETTLE, harmix_instance, lo_pins,
                             rf_source)
from harmix.measure import MeasurementError, tone_phasor

STARTUP_DBM = -22
WANTED_DBM = -50
MID_CODE = 16
CODES = 32

# The placing run, the search and the tone runs take 30 ps steps, as top's do:
# the LO moves by 0.15 % between 20 and 30 ps, which would move the IF by 1.2 MHz.
MAX_STEP = 30e-12

# reset released two clock periods after en, with start held asserted throughout
RELEASE = 2 * CLOCK_PERIOD

# The search ends at done, which the deck stops on. A search that has not
# ended after this many compares has failed: each compare is a trial reading
# after a reference reading, the model's draws end in 30 compares or so (50 in
# nine of ten, about 105 at most), and the run costs some 3.5 CPU-min a
# reading.
READINGS_LIMIT = 120

# cycles from the release of rst_n to the first frame after the wait: the
# reset synchroniser's two stages, the cycle that leaves IDLE and seq's reset
SYNC_CYCLES = 4

PROGRAM = ROOT / "build" / "calibrate" / "cal_cosim.vvp"
RTL = ROOT / "logic" / "cal.sv"

# cal_cosim's output vector, top bit first, and the pins it drives
TRIM_PINS = [f"t{path}_{bit}" for path in (2, 3) for bit in range(4, -1, -1)]
CONTROL_PINS = ["int", "hold_a", "hold_b", "az", "cmp_clk", "dump"]
OUTPUTS = TRIM_PINS + ["done"] + CONTROL_PINS

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NEEDED = ("code2_found", "code3_found", "readings", "done_us", "code2_best", "code3_best",
          "rej_before_db", "rej_after_db", "rej_best_db", "lsb_from_best")


class CalibrationError(MeasurementError):
    pass


# ----------------------------------------------------------------------------
# logic in the deck
# ----------------------------------------------------------------------------

def wait_cycles(rtl=RTL):
    """The search's wait after reset, as the RTL sets it."""
    text = Path(rtl).read_text() if Path(rtl).is_file() else ""
    found = re.search(r"\bWAIT_CYCLES\s*=\s*\d*'d(\d+)", text)
    if not found:
        raise CalibrationError(f"no WAIT_CYCLES in {rtl}")
    return int(found.group(1))


def stop_bound(waiting, readings=READINGS_LIMIT):
    """Latest time at which a search of `readings` compares can end: the first
    reading, then a reference and a trial reading a compare."""
    return RELEASE + (SYNC_CYCLES + waiting) * CLOCK_PERIOD + (2 * readings + 1) * FRAME


def held_levels(codes):
    """Logic levels of the outputs with the trims held at `codes` and the
    detector idle, as seq leaves it in reset."""
    levels = {f"t{path}_{bit}": code >> bit & 1 for path, code in zip((2, 3), codes) for bit in range(5)}
    return levels | {name: int(name == "dump") for name in ["done"] + CONTROL_PINS}


def trim_logic(vdd, program, held=None):
    """cal_top in Icarus through d_cosim. Its outputs reach the pins through
    dac_bridge and 100 ohm, so that every run of a draw has the same device
    list and the same mismatch. With `held` codes, static levels take the
    logic's place behind the same bridges: ngspice steps a deck with XSPICE
    devices differently, and the LO would move by about 1 MHz."""
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(f"{name}_a" for name in OUTPUTS)
    lines = [
        f"vclk   clk_s   0 pulse(0 {vdd} 0 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.6g} {CLOCK_PERIOD:.6g})",
        f"vrst   rst_s   0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 100e-12:.6g} {vdd})",
        f"vstart start_s 0 {vdd}",
        "aadc [clk_s rst_s start_s q] [clk_d rst_d start_d q_d] tologic",
        f".model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"adac [{digital}] [{analog}] toanalog",
        f".model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ]
    if held is None:
        lines += [f"acal [clk_d rst_d start_d q_d] [{digital}] trimlogic",
                  f'.model trimlogic d_cosim simulation="ivlng" sim_args=["{program}"]']
    else:
        levels = held_levels(held)
        lines += [f"v{name}_held {name}_h 0 {vdd * levels[name]}" for name in OUTPUTS]
        lines.append(f"aheld [{' '.join(f'{name}_h' for name in OUTPUTS)}] [{digital}] tologic")
    lines += [f"r{name}_pin {name}_a {name} 100" for name in TRIM_PINS + CONTROL_PINS]
    return "\n".join(lines)


def link_program(bench, program):
    """d_cosim lowers the case of its path, so the program is linked into the run folder."""
    program = Path(program)
    if not program.is_file():
        raise SimulationError(f"{program} is missing: run 'make build/calibrate/cal_cosim.vvp' first")
    link = bench.folder / "cal_cosim.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(program.resolve())
    return link.name


def search_deck(bench, program, code, vctrl, tone, dbm, stop, vectors, events=True, held=None):
    """The whole circuit with its trim logic; the run stops when done rises."""
    control = f"stop when v(done_a) > {bench.vdd / 2:.4g}" if events else ""
    dump = f"eprvcd clk_d q_d done_d {' '.join(f'{name}_d' for name in TRIM_PINS + CONTROL_PINS)} > {{name}}.vcd"
    return f"""
vsup  vdd  0 {{vdd}}
{rf_source([(tone, dbm)])}
{lo_pins(bench.vdd, code, vctrl)}
{trim_logic(bench.vdd, program, held)}
{harmix_instance()}
.options klu
.control
* XSPICE devices cut trtol to 1, with which a top run did not end; top takes 7
set xtrtol=7
save {' '.join(vectors)}
{control}
tran 10p {stop:.6g} 0 {bench.max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {{name}}.txt {' '.join(vectors)}
{dump if events else ''}
.endc"""


# ----------------------------------------------------------------------------
# event record
# ----------------------------------------------------------------------------

def read_vcd(text):
    """Changes of each one-bit node of an ngspice VCD: {name: [(seconds, 0, 1 or None)]}."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise CalibrationError("event record: no $timescale")
    unit = int(scale.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names or "$enddefinitions" not in text:
        raise CalibrationError("event record: no node definitions")
    changes = {name: [] for name in names.values()}
    now = 0.0
    for line in text.split("$enddefinitions", 1)[1].splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * unit
            except ValueError:
                raise CalibrationError(f"event record: bad time '{line[:40]}'") from None
            continue
        value, key = line[0].lower(), line[1:]
        if key not in names or value not in "01xzu":
            raise CalibrationError(f"event record: bad change '{line[:40]}'")
        changes[names[key]].append((now, int(value) if value in "01" else None))
    return changes


def level(changes, time):
    """A node's state just after `time`."""
    state = None
    for moment, value in changes:
        if moment > time:
            break
        state = value
    return state


def rising(changes):
    return [moment for (moment, value), (_, before) in zip(changes[1:], changes) if value == 1 and before != 1]


def code_at(events, path, time):
    bits = [level(events[f"t{path}_{bit}_d"], time) for bit in range(5)]
    if None in bits:
        raise CalibrationError(f"trim {path} unknown at {time * 1e6:.4f} us")
    return sum(bit << index for index, bit in enumerate(bits))


def search_record(events):
    """The readings (trims at each compare, q after it), the codes changes and
    the end: codes, number of readings and time at the first rise of done."""
    missing = [name for name in ["done_d", "cmp_clk_d", "dump_d", "q_d"] + [f"{pin}_d" for pin in TRIM_PINS]
               if name not in events]
    if missing:
        raise CalibrationError(f"event record lacks {', '.join(missing)}")
    done = rising(events["done_d"])
    end = done[0] if done else math.inf
    compares = [moment for moment in rising(events["cmp_clk_d"]) if moment < end]
    dumps = rising(events["dump_d"])
    readings = []
    for moment in compares:
        after = [dump for dump in dumps if dump > moment]
        read = after[0] if after else moment + CLOCK_PERIOD
        readings.append((moment, code_at(events, 2, moment), code_at(events, 3, moment), level(events["q_d"], read)))
    changes = []
    previous = None
    times = sorted({moment for pin in TRIM_PINS for moment, _ in events[f"{pin}_d"]})
    for moment in times:
        if moment <= 0:
            continue
        try:
            codes = (code_at(events, 2, moment), code_at(events, 3, moment))
        except CalibrationError:
            continue
        if codes != previous:
            changes.append((moment, codes))
            previous = codes
    found = (code_at(events, 2, end), code_at(events, 3, end)) if done else None
    return {"done": end if done else None, "codes": found, "readings": readings, "changes": changes}


# ----------------------------------------------------------------------------
# phasor plane
# ----------------------------------------------------------------------------

def fit_plane(phasors):
    """Blocker phasor at mid code and its steps for one LSB of trim 2 and of
    trim 3, from the runs at (16, 16), (17, 16) and (16, 17)."""
    needed = [(MID_CODE, MID_CODE), (MID_CODE + 1, MID_CODE), (MID_CODE, MID_CODE + 1)]
    missing = [codes for codes in needed if codes not in phasors]
    if missing:
        raise CalibrationError(f"no blocker phasor at {missing}")
    values = [complex(phasors[codes]) for codes in needed]
    if not all(np.isfinite(value.real) and np.isfinite(value.imag) for value in values):
        raise CalibrationError("a blocker phasor is not finite")
    middle = values[0]
    return middle, values[1] - middle, values[2] - middle


def predicted(plane, codes):
    middle, step2, step3 = plane
    return middle + step2 * (codes[0] - MID_CODE) + step3 * (codes[1] - MID_CODE)


def best_code(plane):
    """The integer (code 2, code 3) of the smallest predicted residual; the
    lowest codes win a tie."""
    middle, step2, step3 = plane
    grid = np.arange(CODES) - MID_CODE
    residual = np.abs(middle + step2 * grid[:, None] + step3 * grid[None, :])
    index = int(np.argmin(residual))
    return divmod(index, CODES)


def null_point(plane):
    """Real (code 2, code 3) at which the plane passes through zero."""
    middle, step2, step3 = plane
    matrix = np.array([[step2.real, step3.real], [step2.imag, step3.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise CalibrationError("the two trim steps are parallel")
    offset = np.linalg.solve(matrix, [-middle.real, -middle.imag])
    return MID_CODE + offset[0], MID_CODE + offset[1]


def rejection_db(wanted, blocker):
    """Chain's rejection from (IF, pin) amplitude pairs of the two tones."""
    (out_wanted, pins_wanted), (out_blocker, pins_blocker) = wanted, blocker
    if min(out_wanted, pins_wanted, out_blocker, pins_blocker) <= 0:
        raise CalibrationError("an amplitude for the rejection is not positive")
    return 20 * math.log10((out_wanted / pins_wanted) / (out_blocker / pins_blocker))


def lsb_from(codes, best):
    return max(abs(codes[0] - best[0]), abs(codes[1] - best[1]))


# ----------------------------------------------------------------------------
# runs of a draw
# ----------------------------------------------------------------------------

def conversion_phasor(bench, wave, tone, harmonic):
    """IF phasor per volt at the pins, referred to the tone at the pins and to
    the LO's own phase, so that runs whose LO starts a little apart agree."""
    time = wave["time"]
    lo = bench.ring_frequency(wave, "xdut.l1", SETTLE)
    intermediate = tone - harmonic * lo
    output = tone_phasor(time, wave["v(ifp)"] - wave["v(ifn)"], intermediate, start=SETTLE)
    pins = tone_phasor(time, wave["v(rfp)"] - wave["v(rfn)"], tone, start=SETTLE)
    ring = tone_phasor(time, wave["v(xdut.l1p)"] - wave["v(xdut.l1n)"], lo, start=SETTLE)
    if abs(pins) == 0 or abs(ring) == 0:
        raise MeasurementError("no tone at the pins or no LO in a tone run")
    return output / pins * (ring / abs(ring)) ** harmonic


# Tone runs span a little more than one IF period, so that an IF up to 15 %
# below the nominal still fits a whole period.
TONE_SPAN = 1.2 / IF_NOMINAL


class Draw:
    """Tone runs of one draw, on the search deck with the trims held, each
    code run once. Their tones are placed from a run of their own deck: its
    LO read up to 1.5 MHz from the running logic's deck at tt. A tone changes
    the steps that ngspice takes, and with them the ring's frequency, so the
    placing runs carry a tone of the level that they place."""

    def __init__(self, bench, program, code, vctrl, guess):
        self.bench, self.program, self.code, self.vctrl = bench, program, code, vctrl
        self.blockers, self.wanted = {}, {}
        lines = ["v(xdut.l1p)", "v(xdut.l1n)"]
        placing = search_deck(bench, program, code, vctrl, guess + IF_NOMINAL, WANTED_DBM, LO_SETTLED, lines,
                              events=False, held=(MID_CODE, MID_CODE))
        bench.run("tone_placing", "LO placing of the tone runs", placing.replace("{name}", "tone_placing"),
                  simulated=LO_SETTLED)
        self.lo = bench.ring_frequency(bench.waves("tone_placing"), "xdut.l1", LO_SETTLED - 40e-9)
        say(f"LO in the tone runs' deck: {self.lo / 1e6:.4f} MHz")

    def tone(self, name, codes, tone, harmonic):
        """A tone whose IF lands more than 1 % from the nominal is placed again
        from the run's own LO and run once more."""
        lines = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(xdut.l1p)", "v(xdut.l1n)"]
        stop = SETTLE + TONE_SPAN
        for placement in range(2):
            deck = search_deck(self.bench, self.program, self.code, self.vctrl, tone, WANTED_DBM, stop, lines,
                               events=False, held=codes)
            self.bench.run(name, f"{name}: {tone / 1e6:.4f} MHz at {WANTED_DBM} dBm, trims {codes}",
                           deck.replace("{name}", name), simulated=stop)
            wave = self.bench.waves(name)
            lo = self.bench.ring_frequency(wave, "xdut.l1", SETTLE)
            if abs(tone - harmonic * lo - IF_NOMINAL) <= 0.01 * IF_NOMINAL:
                break
            say(f"{name}: IF at {(tone - harmonic * lo) / 1e6:.4f} MHz, placed again")
            tone = harmonic * lo + IF_NOMINAL
        phasor = conversion_phasor(self.bench, wave, tone, harmonic)
        pins = abs(tone_phasor(wave["time"], wave["v(rfp)"] - wave["v(rfn)"], tone, start=SETTLE))
        output = abs(phasor) * pins
        say(f"{name}: LO {lo / 1e6:.4f} MHz, IF {(tone - harmonic * lo) / 1e6:.4f} MHz, IF {output * 1e3:.4f} mV, "
            f"pins {pins * 1e3:.4f} mV, phase {math.degrees(np.angle(phasor)):.2f} deg")
        return output, pins, phasor

    def blocker(self, codes):
        if codes not in self.blockers:
            self.blockers[codes] = self.tone(f"blocker_{codes[0]}_{codes[1]}", codes, self.lo + IF_NOMINAL, 1)
        return self.blockers[codes]

    def rejection(self, codes):
        if codes not in self.wanted:
            self.wanted[codes] = self.tone(f"wanted_{codes[0]}_{codes[1]}", codes, 3 * self.lo + IF_NOMINAL, 3)[:2]
        return rejection_db(self.wanted[codes], self.blocker(codes)[:2])


def calibrate(bench, program, stop=None):
    bench.max_step = MAX_STEP
    code, vctrl, tuned = bench.tune_lo()
    name = link_program(bench, program)
    lines = ["v(xdut.l1p)", "v(xdut.l1n)"]

    # LO placing: the first part of the search deck, with the start-up tone
    # placed from the tuning, read once the ring has settled from en
    placing = search_deck(bench, name, code, vctrl, tuned + IF_NOMINAL, STARTUP_DBM, LO_SETTLED, lines,
                          events=False)
    bench.run("placing", "LO placing: the first part of the search deck", placing.replace("{name}", "placing"),
              simulated=LO_SETTLED)
    lo = bench.ring_frequency(bench.waves("placing"), "xdut.l1", LO_SETTLED - 40e-9)
    tone = lo + IF_NOMINAL
    say(f"LO in the search deck: {lo / 1e6:.4f} MHz; start-up tone at {tone / 1e6:.4f} MHz")

    # search
    bound = stop if stop else stop_bound(wait_cycles())
    vectors = ["v(done_a)", "v(q)", "v(ifp)", "v(ifn)"]
    deck = search_deck(bench, name, code, vctrl, tone, STARTUP_DBM, bound, vectors)
    bench.run("search", "trim search under the start-up tone", deck.replace("{name}", "search"), simulated=bound)
    ended = bench.waves("search")["time"][-1]
    run, cpu, _ = bench.costs[-1]
    bench.costs[-1] = (run, cpu, ended)
    events = read_vcd((bench.folder / "search.vcd").read_text() if (bench.folder / "search.vcd").is_file() else "")
    record = search_record(events)
    for moment, codes in record["changes"]:
        say(f"trims {codes} from {moment * 1e6:.4f} us")
    for index, (moment, code2, code3, q) in enumerate(record["readings"], start=1):
        say(f"reading {index}: compare at {moment * 1e6:.4f} us, trims ({code2}, {code3}), q {q}")
    figure("lo_mhz", lo / 1e6)
    figure("readings", len(record["readings"]))
    figure("search_cpu_min", cpu / 60)
    figure("search_ns_per_cpu_min", ended * 1e9 / (cpu / 60))
    # A cut run goes on with the codes it reached, which stand for the found
    # ones; it prints no done_us or codes found, so its draw is no table row.
    if stop and record["done"] is None:
        found = (code_at(events, 2, ended), code_at(events, 3, ended))
        say(f"search run cut at {ended * 1e6:.4f} us, as asked, at codes {found}")
        figure("code2_cut", found[0])
        figure("code3_cut", found[1])
    elif record["done"] is None:
        raise SimulationError(f"done did not rise in {ended * 1e6:.3f} us ({len(record['readings'])} readings)")
    else:
        found = record["codes"]
        figure("done_us", record["done"] * 1e6)
        figure("code2_found", found[0])
        figure("code3_found", found[1])

    # blocker's phasor plane, its best code and that code's check
    draw = Draw(bench, name, code, vctrl, lo)
    mid = (MID_CODE, MID_CODE)
    plane = fit_plane({codes: draw.blocker(codes)[2]
                       for codes in [mid, (MID_CODE + 1, MID_CODE), (MID_CODE, MID_CODE + 1)]})
    best = best_code(plane)
    measured = draw.blocker(best)[2]
    say(f"best {best}: residual predicted {abs(predicted(plane, best)):.4g}, measured {abs(measured):.4g}")
    figure("code2_best", best[0])
    figure("code3_best", best[1])
    figure("best_residual_ratio", abs(measured) / max(abs(predicted(plane, best)), 1e-30))
    try:
        for path, value in zip((2, 3), null_point(plane)):
            figure(f"null{path}", value)
    except CalibrationError as error:
        say(f"no null point: {error}")
    figure("rej_before_db", draw.rejection(mid))
    figure("rej_after_db", draw.rejection(found))
    figure("rej_best_db", draw.rejection(best))
    figure("lsb_from_best", lsb_from(found, best))


# ----------------------------------------------------------------------------
# table of the draws
# ----------------------------------------------------------------------------

def read_figures(path, needed=NEEDED):
    """Figures a run printed ('name = number'); a missing log or figure fails."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise CalibrationError(f"{path}: '{line.strip()[:60]}' is not a number") from None
    lacking = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if lacking:
        reason = [line.strip() for line in path.read_text(errors="replace").splitlines() if "failed" in line]
        raise CalibrationError(f"{path}: no {', '.join(lacking)}" + (f" ({reason[-1][:120]})" if reason else ""))
    return figures


def model_codes(folder, corner):
    """model_trim's codes found and best with nominal devices at the corner."""
    try:
        figures = read_figures(Path(folder) / "spec" / "model_trim" / corner / "command.log",
                               ("code2_found", "code3_found", "code2_best", "code3_best"))
    except CalibrationError as error:
        return f"none ({error})"
    return (f"({figures['code2_found']:.0f}, {figures['code3_found']:.0f}), "
            f"best ({figures['code2_best']:.0f}, {figures['code3_best']:.0f})")


def table_row(corner, draw, figures, model):
    found = f"({figures['code2_found']:.0f}, {figures['code3_found']:.0f})"
    best = f"({figures['code2_best']:.0f}, {figures['code3_best']:.0f}) {figures['rej_best_db']:.1f} dB"
    return (f"| {corner} | {draw} | {found} | {figures['readings']:.0f} | {figures['done_us']:.2f} | {best} "
            f"| {figures['rej_before_db']:.1f} | {figures['rej_after_db']:.1f} | {figures['lsb_from_best']:.0f} "
            f"| {model} |")


def table(runs, models, corners, draws):
    """The markdown table of every draw, and the number that failed."""
    lines = ["| Corner | Draw | Codes found | Readings | Done (us) | Best code, rejection | Rejection before (dB) "
             "| Rejection after (dB) | LSB from best | model_trim, nominal devices |",
             "|---" * 10 + "|"]
    failed = 0
    for corner in corners:
        model = model_codes(Path(models) / corner, corner)
        for draw in range(1, draws + 1):
            log = Path(runs) / "spec" / "calibrate" / f"{corner}_sample_{draw}" / "command.log"
            try:
                lines.append(table_row(corner, draw, read_figures(log), model))
            except CalibrationError as error:
                failed += 1
                reason = str(error).replace("|", "/")
                lines.append(f"| {corner} | {draw} | failed: {reason} | | | | | | | {model} |")
    return "\n".join(lines) + "\n", failed


def write_table(arguments):
    text, failed = table(arguments.runs, arguments.models, arguments.corners.split(","), arguments.draws)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text, end="")
    if failed:
        print(f"{failed} draws failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("draw")
    one.add_argument("--program", default=str(PROGRAM))
    one.add_argument("--stop", type=float, help="cut the search run here (s)")
    rows = commands.add_parser("table")
    rows.add_argument("--runs", required=True)
    rows.add_argument("--models", required=True)
    rows.add_argument("--corners", required=True)
    rows.add_argument("--draws", type=int, required=True)
    rows.add_argument("--out", required=True)
    arguments = parser.parse_args()
    if arguments.command == "table":
        write_table(arguments)
    else:
        main(lambda bench: calibrate(bench, arguments.program, arguments.stop))
