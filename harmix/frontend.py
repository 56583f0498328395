# ----------------------------------------------------------------------------
# frontend.py    whole-circuit decks: source, balun, pins and logic
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

from .bench import TRTOL, SimulationError, emf_amplitude, figure, say
from . import margins
from .measure import tone_amplitude

CLOCK_PERIOD = 25e-9
FRAME_CYCLES = 24
FRAME = FRAME_CYCLES * CLOCK_PERIOD
SETTLE_CYCLES = 6
INTEGRATE_CYCLES = 14

CONTROLS = ("int", "dump", "hold_a", "hold_b", "az", "cmp_clk")
SEQUENCER_OUTPUTS = ("step", "int", "hold_a", "hold_b", "az", "cmp_clk", "dump", "better", "valid")


def rf_source(tones):
    """50 ohm port with one series sine source a tone; tones are (Hz, dBm)."""
    lines = []
    node = "0"
    for index, (frequency, dbm) in enumerate(tones):
        lines.append(f"vrf{index} port{index} {node} sin(0 {emf_amplitude(dbm):.6g} {frequency:.9g})")
        node = f"port{index}"
    lines.append(f"rport {node} port 50")
    lines.append("xbalun port rfp rfn balun")
    lines.append("xpads rfp rfn rf_pads")
    return "\n".join(lines)


def bits(code, width=5):
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} outside 0..{(1 << width) - 1}")
    return [code >> bit & 1 for bit in range(width)]


def lo_pins(vdd, code, vctrl):
    """LO code and control voltage held behind source resistance; en rises at 1 ns so
    that the ring starts from its defined state."""
    lines = [f"ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})", "ren en_s en 100",
             f"vctl vctrl_s 0 {vctrl:.6f}", "rctl vctrl_s vctrl 1k"]
    for bit, level in enumerate(bits(code, 4)):
        lines += [f"vc{bit} c{bit}_s 0 {vdd * level}", f"rc{bit} c{bit}_s c{bit} 100"]
    return "\n".join(lines)


def static_trims(vdd, trims):
    lines = []
    for path, trim in zip((2, 3), trims):
        for bit, level in enumerate(bits(trim)):
            name = f"t{path}_{bit}"
            lines += [f"v{name} {name}_s 0 {vdd * level}", f"r{name} {name}_s {name} 100"]
    return "\n".join(lines)


def trim_schedule(vdd, schedule):
    """Trim codes that change at given times, held on the pins behind 100 ohm
    with 100 ps edges, as static_trims holds them; schedule is
    [(time, (trim2, trim3)), ...] starting at 0."""
    lines = []
    for path in (0, 1):
        for bit in range(5):
            name = f"t{path + 2}_{bit}"
            points = []
            for index, (time, codes) in enumerate(schedule):
                level = f"{vdd * bits(codes[path])[bit]:g}"
                if index:
                    points.append(f"{time:.6g} {points[-1].split()[1]}")
                    points.append(f"{time + 100e-12:.6g} {level}")
                else:
                    points.append(f"0 {level}")
            lines.append(f"v{name} {name}_s 0 pwl({' '.join(points)})")
            lines.append(f"r{name} {name}_s {name} 100")
    return "\n".join(lines)


def held_controls(vdd):
    """Detector idle: integrator dumped, holds and comparator off."""
    levels = {"int": 0, "dump": vdd, "hold_a": 0, "hold_b": 0, "az": 0, "cmp_clk": 0}
    return "\n".join(f"v{name} {name}_s 0 {level}\nr{name} {name}_s {name} 100" for name, level in levels.items())


def sequencer(vdd, release, vvp):
    """seq in Icarus through d_cosim; its outputs reach the pins through kit buffer cells."""
    outputs = " ".join(f"{name}_d" for name in SEQUENCER_OUTPUTS)
    analog = " ".join(f"{name}_a" for name in SEQUENCER_OUTPUTS)
    lines = [
        f"vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.6g} {CLOCK_PERIOD:.6g})",
        f"vrst rst_s 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {vdd})",
        "aadc [clk_s rst_s q] [clk_d rst_d q_d] tologic",
        f".model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"aseq [clk_d rst_d q_d] [{outputs}] sequencer",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"adac [{outputs}] [{analog}] toanalog",
        f".model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ]
    for name in CONTROLS:
        lines.append(f"xb_{name} {name}_a 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def first_edge(release):
    """First rising clock edge after the reset is released."""
    return math.ceil(release / CLOCK_PERIOD + 1e-6) * CLOCK_PERIOD


def frame_start(release, index):
    """Start of cycle 0 of reading `index` (0 for the first)."""
    return first_edge(release) - CLOCK_PERIOD + index * FRAME


def integrate_window(release, index):
    start = frame_start(release, index) + SETTLE_CYCLES * CLOCK_PERIOD
    return start, start + INTEGRATE_CYCLES * CLOCK_PERIOD


def harmix_instance():
    return ("xdut vdd 0 rfp rfn en vctrl c0 c1 c2 c3 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4\n"
            "+ int dump hold_a hold_b az cmp_clk q ifp ifn harmix")


def kit_cells():
    """The kit's standard cells, for the buffers between logic and analog pins."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"kit standard cells not found at {path} (PDK_ROOT)")
    return f'.include "{path}"'


# LO in the whole circuit

LO_CHECK = 100e-9

# In the whole circuit the ring settles from en for some 150 ns: at ff_hot it
# read 1.57 MHz above its settled frequency at 60 to 100 ns, and within 6 kHz
# from 130 ns on. A run that places a tone at the third harmonic reads it at
# 140 to 180 ns.
LO_SETTLED = 180e-9


def lo_in_circuit(bench, code, vctrl, stop=LO_CHECK):
    """The LO frequency over the last 40 ns before `stop`, from a whole-circuit run
    that is the tone runs' deck without a tone; the tones are placed from it. The
    operating point before it gives the current sources' margins."""
    body = f"""
vsup vdd 0 {{vdd}}
{rf_source([])}
{lo_pins(bench.vdd, code, vctrl)}
{static_trims(bench.vdd, (16, 16))}
{held_controls(bench.vdd)}
{harmix_instance()}
.options klu trtol={TRTOL}
.control
op
{margins.control()}
destroy all
save v(xdut.l1p) v(xdut.l1n)
tran 10p {stop:.6g} 0 {bench.max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata lo_check.txt v(xdut.l1p) v(xdut.l1n)
.endc"""
    log = bench.run("lo_check", "LO in the whole circuit", body, simulated=stop)
    for label, margin in margins.read(log.read_text()).items():
        figure(f"margin_{label}", margin)
    wave = bench.waves("lo_check")
    frequency = bench.ring_frequency(wave, "xdut.l1", stop - 40e-9)
    say(f"LO in the whole circuit: {frequency / 1e6:.4f} MHz")
    return frequency


# one tone through the whole chain

# The IF amplitude of a wanted tone at -50 dBm is within 0.5 % of its final
# value 0.1 us after the tone starts, and moves by less than 0.2 % from window
# to window after 0.125 us (chain on the extracted core at tt, ss_cold and
# ff_hot), so 0.15 us is left to settle.
SETTLE = 0.15e-6
IF_NOMINAL = 5e6


def tone_run(bench, name, code, vctrl, tone, dbm, harmonic, trims=(16, 16)):
    """Whole circuit with the detector idle and one tone at the port; returns the in-run
    LO frequency, the IF frequency and the differential IF and pin amplitudes."""
    stop = SETTLE + 1 / IF_NOMINAL + 10e-9
    body = f"""
vsup vdd 0 {{vdd}}
{rf_source([(tone, dbm)])}
{lo_pins(bench.vdd, code, vctrl)}
{static_trims(bench.vdd, trims)}
{held_controls(bench.vdd)}
{harmix_instance()}
.options klu trtol={TRTOL}
.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.l1p) v(xdut.l1n)
tran 10p {stop:.6g} 0 {bench.max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.l1p) v(xdut.l1n)
.endc"""
    bench.run(name, f"{name}: {tone / 1e6:.4f} MHz at {dbm} dBm", body, simulated=stop)
    wave = bench.waves(name)
    time = wave["time"]
    lo = bench.ring_frequency(wave, "xdut.l1", SETTLE)
    intermediate = abs(tone - harmonic * lo)
    if_amplitude = tone_amplitude(time, wave["v(ifp)"] - wave["v(ifn)"], intermediate, start=SETTLE)
    pin_amplitude = tone_amplitude(time, wave["v(rfp)"] - wave["v(rfn)"], tone, start=SETTLE)
    say(f"{name}: LO {lo / 1e6:.4f} MHz, IF {intermediate / 1e6:.4f} MHz, "
        f"IF {if_amplitude * 1e3:.4f} mV, pins {pin_amplitude * 1e3:.4f} mV")
    return lo, intermediate, if_amplitude, pin_amplitude


# tone placement from the LO of the tone run

# A run whose IF lands more than IF_TOLERANCE from IF_NOMINAL is placed again
# from the LO it measured itself, and the runs stop after PLACEMENTS.
IF_TOLERANCE = 0.01
PLACEMENTS = 2


def replaced_tone(tone, harmonic, lo):
    """The tone for a rerun, IF_NOMINAL above the harmonic of the LO that the run
    at `tone` measured; None when that run's IF is within IF_TOLERANCE."""
    for label, value in (("tone", tone), ("LO", lo)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{label} frequency {value!r} is not a positive number")
    if harmonic not in (1, 3):
        raise ValueError(f"harmonic {harmonic!r} is neither 1 nor 3")
    if abs(tone - harmonic * lo - IF_NOMINAL) <= IF_TOLERANCE * IF_NOMINAL:
        return None
    return harmonic * lo + IF_NOMINAL


def placed_tone_run(bench, name, code, vctrl, lo, dbm, harmonic, trims=(16, 16)):
    """tone_run with the tone IF_NOMINAL above the harmonic of `lo`, placed again
    from the run's own LO while its IF is off; returns the last run's figures."""
    tone = harmonic * lo + IF_NOMINAL
    for placement in range(1, PLACEMENTS + 1):
        label = name if placement == 1 else f"{name}_{placement}"
        result = tone_run(bench, label, code, vctrl, tone, dbm, harmonic, trims)
        again = replaced_tone(tone, harmonic, result[0])
        if again is None:
            return result
        say(f"{label}: IF {result[1] / 1e6:.4f} MHz, more than {IF_TOLERANCE:.0%} from "
            f"{IF_NOMINAL / 1e6:g} MHz" + (f"; placed again at {again / 1e6:.4f} MHz"
                                           if placement < PLACEMENTS else f" after {PLACEMENTS} runs"))
        tone = again
    return result
