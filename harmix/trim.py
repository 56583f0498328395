# ----------------------------------------------------------------------------
# trim.py    the trim search run on the model's table of one draw
# ----------------------------------------------------------------------------

import re
import subprocess

import numpy as np

from .bench import ROOT, SimulationError
from .model import CODES

SOURCES = ("logic/cal.sv", "logic/seq.sv", "logic/cal_top.sv", "logic/cal_tb.sv")
FOUND = re.compile(r"^draw (\S+) found (\d+) (\d+) amplitude (\S+), best (\d+) (\d+) amplitude (\S+)\s*$",
                   re.MULTILINE)


class TableError(RuntimeError):
    pass


def reading_noise(density, intermediate, periods=1):
    """Rms noise of one reading in volts of IF amplitude: the full-wave
    rectified mean over whole IF periods carries sqrt(S / 2T) of output noise
    of one-sided density S (V^2/Hz at the IF), and the mean of a rectified
    sine is 2/pi of its amplitude."""
    if not (np.isfinite(density) and density >= 0 and np.isfinite(intermediate) and intermediate > 0
            and periods >= 1):
        raise TableError("a reading's noise needs a density of 0 or more, an IF above 0 and whole periods")
    return np.pi / 2 * np.sqrt(density * intermediate / (2 * periods))


def table_text(title, amplitude, offset, dc=None, dc_step=0.0, noise=None, moves=None):
    """A draw as cal_tb.sv reads it: the residual at every (code 2, code 3)
    and the comparator offset, both in units of path 1's amplitude, and
    optionally each code's DC at the TIA output in the same units with the
    share of a DC change, with its sign, that a reading holds; a reading's
    rms noise with the seed of its draws, (sigma, seed); and the held
    reading's moves at the first compare and at each later one, (first,
    later), as amplitude changes in the same units."""
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.shape != (CODES, CODES) or not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise TableError(f"a table needs {CODES} x {CODES} finite amplitudes, none negative")
    if not np.isfinite(offset) or not np.isfinite(dc_step):
        raise TableError("the offset and the DC share must be finite")
    lines = [f"# {title}", "# c2 c3 amplitude, in units of path 1's amplitude", f"offset {offset:.6e}"]
    if noise is not None:
        sigma, seed = noise
        if not (np.isfinite(sigma) and sigma >= 0) or int(seed) != seed:
            raise TableError("a reading's noise must be finite and 0 or more, with a whole seed")
        lines.append(f"noise {sigma:.6e} {int(seed)}")
    if moves is not None:
        if len(moves) != 2 or not np.all(np.isfinite(moves)):
            raise TableError("the held reading's moves are two finite values")
        lines.append(f"moves {moves[0]:.6e} {moves[1]:.6e}")
    if dc is not None:
        dc = np.asarray(dc, dtype=float)
        if dc.shape != (2, CODES) or not np.all(np.isfinite(dc)):
            raise TableError(f"the DC of paths 2 and 3 needs {CODES} finite values each")
        lines.append(f"dcstep {dc_step:.6e}")
        for path, values in zip((2, 3), dc):
            lines += [f"dc{path} {code} {value:.6e}" for code, value in enumerate(values)]
    for c2 in range(CODES):
        for c3 in range(CODES):
            lines.append(f"{c2} {c3} {amplitude[c2, c3]:.6e}")
    return "\n".join(lines) + "\n"


def search(folder, *tables):
    """Run cal_top in Icarus on each table and return the (code 2, code 3)
    that it ends at on each. The testbench is built in the run folder, so
    that runs never share a build. Its own verdict on a draw (within 1 LSB of
    the best code) is not taken: the rejection at the codes found is the
    figure."""
    program = folder / "cal_tb.vvp"
    listing = folder / "draws.txt"
    listing.write_text("".join(f"{table}\n" for table in tables))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *[str(ROOT / name) for name in SOURCES]],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"iverilog: {build.stderr.strip()[-300:]}")
    run = subprocess.run(["vvp", "-N", str(program), f"+draws={listing}", "+only_draws"],
                         capture_output=True, text=True, cwd=ROOT)
    (folder / "search.log").write_text(run.stdout + run.stderr)
    return [found_codes(run.stdout, str(table)) for table in tables]


def found_codes(text, table_path):
    """The codes that the testbench printed for the table; a refused table
    prints none."""
    found = [match for match in FOUND.finditer(text) if match.group(1) == table_path]
    if len(found) != 1 or not re.search(r"^failures = \d+\s*$", text, re.MULTILINE):
        raise SimulationError(f"the trim search printed no single result for {table_path}: "
                              f"{text.strip()[-300:]}")
    return int(found[0].group(2)), int(found[0].group(3))
