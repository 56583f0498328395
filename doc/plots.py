# ----------------------------------------------------------------------------
# plots.py    the datasheet's curves, drawn from sign-off run folders
# ----------------------------------------------------------------------------
#
# Generator of doc/lo_range.png, doc/startup.png, doc/top.png and
# doc/trim.png. Each plot is drawn from the files that one bench left in its
# run folders:
#
#   python3 doc/plots.py lo_range RUN_A RUN_B   (lo_range post.log at two temperatures)
#   python3 doc/plots.py startup RUN            (startup_fast.txt)
#   python3 doc/plots.py top RUN                (top.txt of the 4-LSB sequence)
#   python3 doc/plots.py trim BENCH             (command.log of every model_trim sample)
#
# It needs matplotlib (pip install -e ".[plot]"); a missing or garbled file
# stops it with a message and exit status 1.

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harmix.measure import MeasurementError, read_wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent
BAND_MHZ = (798.0, 826.0)
TABLE_ROW = re.compile(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s*$")
TEMPERATURE = re.compile(r"temp_(-?\d+)")


def lo_table(folder):
    """Coarse code and frequencies at vctrl 0 and vdd from a lo_range post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    rows = [TABLE_ROW.match(line) for line in log.read_text().splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 16:
        raise MeasurementError(f"{log}: {len(rows)} code rows, 16 expected")
    table = np.array([[float(value) for value in row.groups()] for row in rows])
    return table[:, 0], table[:, 1], table[:, 2]


def finish(figure, axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    return figure


def plot_lo_range(pyplot, folders):
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for folder, style in zip(folders, ("-", "--")):
        match = TEMPERATURE.search(str(folder))
        label = f"{match.group(1)} C" if match else Path(folder).name
        codes, low, high = lo_table(folder)
        axes.fill_between(codes, low, high, alpha=0.15)
        axes.plot(codes, low, "k" + style, lw=0.8, label=f"vctrl 0 and vdd, {label}")
        axes.plot(codes, high, "k" + style, lw=0.8)
    axes.axhspan(*BAND_MHZ, color="tab:red", alpha=0.4, label="798 to 826 MHz")
    return finish(figure, axes, "coarse code", "f_LO (MHz)")


def plot_startup(pyplot, folder):
    wave = read_wrdata(Path(folder) / "startup_fast.txt")
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    time = wave["time"] * 1e6
    for column, label in (("v(sicor)", "core"), ("v(sitia)", "TIA"), ("v(sirec)", "rectifier"),
                          ("v(sibia)", "bias")):
        # the bench scales each supply current by 1 kohm into a voltage
        axes.plot(time, wave[column] * 1e3, lw=1, label=label)
    axes.plot(time, wave["v(vsup)"] * 100, "k:", lw=0.8, label="vdd x 100 (V)")
    return finish(figure, axes, "time (us)", "supply current (uA)")


def plot_top(pyplot, folder):
    wave = read_wrdata(Path(folder) / "top.txt")
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    time = wave["time"] * 1e6
    upper.plot(time, (wave["v(ifp)"] - wave["v(ifn)"]) * 1e3, lw=0.4)
    upper.set_ylabel("IF, differential (mV)")
    upper.grid(alpha=0.3)
    lower.plot(time, wave["v(valid_a)"], lw=0.8, label="valid")
    lower.plot(time, wave["v(better_a)"], lw=0.8, label="better")
    return finish(figure, lower, "time (us)", "V")


SAMPLE = re.compile(r"^(\w+?)_sample_\d+$")
FIGURE = re.compile(r"^(rej_before_db|rej_after_db) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def trim_draws(folder):
    """Rejection before and after trim of every sample, by corner, from the
    command logs of a model_trim bench folder."""
    draws = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        match = SAMPLE.match(log.parent.name)
        if not match:
            continue
        figures = dict(FIGURE.findall(log.read_text(errors="replace")))
        if len(figures) != 2:
            raise MeasurementError(f"{log}: no rej_before_db and rej_after_db")
        draws.setdefault(match.group(1), []).append((float(figures["rej_before_db"]),
                                                     float(figures["rej_after_db"])))
    if not draws:
        raise MeasurementError(f"{folder}: no model_trim samples")
    return draws


def plot_trim(pyplot, folder):
    draws = trim_draws(folder)
    figure, axes = pyplot.subplots(len(draws), 1, figsize=(5, 1.6 + 1.3 * len(draws)), dpi=100,
                                   sharex=True, squeeze=False)
    bins = np.arange(15, 75, 2.5)
    for row, (corner, values) in zip(axes[:, 0], sorted(draws.items())):
        values = np.array(values)
        row.hist(values[:, 0], bins=bins, alpha=0.6, label="mid code")
        row.hist(values[:, 1], bins=bins, alpha=0.6, label="after the search")
        row.axvline(30, color="k", lw=0.8, ls="--")
        row.set_ylabel(f"{corner}\ndraws")
        row.legend(fontsize=7)
        row.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("fundamental rejection (dB)")
    return figure


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("lo_range", "startup", "top", "trim"):
        raise MeasurementError("usage: plots.py lo_range RUN_A RUN_B | startup RUN | top RUN | trim BENCH")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    kind, folders = arguments[0], arguments[1:]
    if kind == "lo_range":
        if len(folders) != 2:
            raise MeasurementError("lo_range takes two run folders")
        figure = plot_lo_range(pyplot, folders)
    else:
        figure = {"startup": plot_startup, "top": plot_top, "trim": plot_trim}[kind](pyplot, folders[0])
    figure.tight_layout()
    figure.savefig(OUT / f"{kind}.png")
    print(f"wrote {OUT / f'{kind}.png'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
