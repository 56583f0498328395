# ----------------------------------------------------------------------------
# bench.py    command benches: decks, ngspice runs and LO tuning
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, crossing_frequency, read_wrdata
from .tune import tune

ROOT = Path(__file__).resolve().parents[1]

# available power of the 50 ohm source to its EMF amplitude
SOURCE_OHMS = 50.0

# LO tuning runs: settling after en, then the measured span
LO_SETTLE = 60e-9
LO_MEASURE = 40e-9

# every run of a bench that tunes or uses the LO takes the same largest step
# (Bench.max_step): a ring's simulated frequency moves by about 0.06 % between
# 10 and 20 ps, and by 0.15 % between 20 and 30 ps
MAX_STEP = 20e-12
# A truncation-error tolerance this loose lets the largest step set every step
# of a run whose circuit holds nothing faster than the ring: the run that
# places the tones and the tone run then step alike, and no step is rejected.
TRTOL = 20

# coarse code near channel 37 for each process, where the search starts
START_CODE = {"ss": 5, "tt": 1, "ff": 0}

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|"
                     r"transient op failed|no such (vector|file)|could not find", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def emf_amplitude(dbm):
    """EMF amplitude of a 50 ohm source whose available power is `dbm`."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return 2 * math.sqrt(2 * SOURCE_OHMS * watts)


def say(text):
    """Progress for the log; signoff reads figures from lines with '='."""
    print(text.replace("=", ":"), file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    """One corner's run folder and the kit header that signoff provides."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.max_step = MAX_STEP
        self.runs = 0
        self.costs = []   # (name, CPU seconds, simulated seconds or None) a run

    def includes(self, top=True):
        # The quads of the LO's load are drawn into mixgm, whose extraction is
        # flat, so the fixture takes them from their own file.
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f'.include "{ROOT / "circuits" / "mixer_quad.spice"}"',
                 f'.include "{ROOT / "benches" / "fixture.spice"}"']
        if top:
            lines.append(f'.include "{ROOT / "circuits" / "core.spice"}"')
            lines.append(f'.include "{ROOT / "circuits" / "harmix.spice"}"')
        return "\n".join(lines)

    def run(self, name, title, body, top=True, simulated=None):
        """Write NAME.sp, run it in the run folder and return its log; a failed run raises.
        Each run's CPU time is kept, with the simulated span where the caller gives it."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {title}\n{self.includes(top)}\n{body}\n.end\n")
        self.runs += 1
        before = cpu_of_children()
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=self.folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        self.costs.append((name, cpu_of_children() - before, simulated))
        text = log.read_text(errors="replace") if log.is_file() else ""
        bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or bad:
            detail = "; ".join(bad[:3]) or result.stderr.strip()[-300:] or f"exit {result.returncode}"
            raise SimulationError(f"{name}: ngspice failed: {detail}")
        return log

    def waves(self, name):
        return read_wrdata(self.folder / f"{name}.txt")

    def ring_frequency(self, wave, line, start):
        """LO frequency from the differential crossings of one LO line (v(LINEp),
        v(LINEn)) after `start`, with a fifth of the supply as hysteresis."""
        return crossing_frequency(wave["time"], wave[f"v({line}p)"], wave[f"v({line}n)"],
                                  hysteresis=0.2 * self.vdd, start=start)

    # LO alone, with the core's gate load, for tuning

    def lo_alone(self, name, title, code, vctrl, lines, stop):
        """The ring with the core's gate load from en; returns the waves of the
        given LO lines (l1, ...), both sides of each."""
        bits = " ".join(f"{self.vdd if code >> bit & 1 else 0}" for bit in range(4))
        vectors = " ".join(f"v({line}{side})" for line in lines for side in "pn")
        body = f"""
vsup  vdd 0 {{vdd}}
ven   en_s 0 pwl(0 0 1n 0 1.1n {{vdd}})
ren   en_s en 100
vctl  vctrl_s 0 {vctrl}
rctl  vctrl_s vctrl 1k
{code_sources(bits)}
xlo   vdd 0 en vctrl c0 c1 c2 c3 l1p l1n l2p l2n l3p l3n lo_vco
xload l1p l1n l2p l2n l3p l3n lo_load
.options trtol={TRTOL}
.control
save {vectors}
tran 10p {stop:.4g} 0 {self.max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc"""
        self.run(name, title, body, top=False)
        return self.waves(name)

    def lo_frequency(self, code, vctrl):
        """Frequency read after the ring and its starved rails have settled from en."""
        name = f"lo_c{code}_v{vctrl:.4f}".replace(".", "p")
        wave = self.lo_alone(name, f"LO alone at code {code}, vctrl {vctrl:.4f} V", code, vctrl, ["l1"],
                             LO_SETTLE + LO_MEASURE)
        frequency = self.ring_frequency(wave, "l1", LO_SETTLE)
        say(f"LO code {code} vctrl {vctrl:.4f} V: {frequency / 1e6:.3f} MHz")
        return frequency

    def tune_lo(self, target=799e6, steps=10, tolerance=0.3e6):
        """Code, control voltage and frequency nearest the target. The runs that
        use it place their tones from the LO they measure in the circuit, so
        the tuning need land only near channel 37."""
        start = START_CODE.get(os.environ.get("SIGNOFF_PROCESS", ""), 2)
        code, vctrl, frequency = tune(self.lo_frequency, target, range(16), 0.0, self.vdd, start=start,
                                      steps=steps, tolerance=tolerance)
        say(f"LO tuned: code {code}, vctrl {vctrl:.4f} V, {frequency / 1e6:.4f} MHz")
        return code, vctrl, frequency


def code_sources(bits):
    levels = bits.split()
    return "\n".join(f"vc{bit} c{bit}_s 0 {level}\nrc{bit} c{bit}_s c{bit} 100" for bit, level in enumerate(levels))


def cpu_of_children():
    """User and system CPU seconds of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cost_figures(costs):
    """CPU minutes of all runs, and the rate of the longest-running whole-circuit
    run in simulated ns per CPU minute (run lengths are planned with it)."""
    figures = {"cpu_min": sum(cpu for _, cpu, _ in costs) / 60}
    timed = [(cpu, simulated) for _, cpu, simulated in costs if simulated and cpu > 0]
    if timed:
        cpu, simulated = max(timed)
        figures["rate_ns_per_cpu_min"] = simulated * 1e9 / (cpu / 60)
    return figures


def main(function):
    """Run a bench's body; any failure prints its reason and exits non-zero."""
    try:
        bench = Bench()
        function(bench)
        for name, value in cost_figures(bench.costs).items():
            figure(name, value)
    except (SimulationError, MeasurementError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
