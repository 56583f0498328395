#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_tables.py    copies model_trim draws for the logic testbench
# ----------------------------------------------------------------------------
"""Copies the plain table (amplitude and comparator offset, no DC steps) of
the first three mismatch samples of each corner from a model_trim bench
folder, for example build/signoff/harmix/spec/model_trim, to
cal_draw_CORNER_N.txt beside itself, lists them in cal_draws.txt and writes
cal_table_garbled.txt from the first. Run it again after a change to the
model and commit what it writes."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWS = 3


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: trim_tables.py MODEL_TRIM_BENCH_FOLDER")
    folder = Path(arguments[0])
    names = []
    for corner in CORNERS:
        for number in range(1, DRAWS + 1):
            source = folder / f"{corner}_sample_{number}" / "draw_plain.txt"
            if not source.is_file():
                sys.exit(f"trim_tables: {source} is missing")
            text = source.read_text()
            if len(re.findall(r"^\d+ \d+ \S+$", text, re.MULTILINE)) != 32 * 32:
                sys.exit(f"trim_tables: {source} does not hold 32 x 32 amplitudes")
            name = f"cal_draw_{corner}_{number}.txt"
            header = f"# copied by tests/cases/trim_tables.py from model_trim, {corner} sample {number}\n"
            (HERE / name).write_text(header + text)
            names.append(f"tests/cases/{name}")

            # the first draw with one amplitude cut short, which the reader must refuse
            if len(names) == 1:
                garbled = re.sub(r"^5 7 \S+$", "5 7 x", header + text, count=1, flags=re.MULTILINE)
                (HERE / "cal_table_garbled.txt").write_text(
                    "# the first draw with the amplitude of codes 5 7 garbled\n" + garbled)

    listing = ["# trim search draws, copied by tests/cases/trim_tables.py", *names]
    (HERE / "cal_draws.txt").write_text("\n".join(listing) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
