#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cal_tables.py    writes the trim search's test draws
# ----------------------------------------------------------------------------
"""Writes cal_draw_1.txt to cal_draw_3.txt, cal_draws.txt and
cal_table_garbled.txt beside itself, for logic/cal_tb.sv. Run it again
after a change here and commit what it writes."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CODES = np.arange(32)
SEED = 7
DRAWS = 3

# spreads of a draw
GAIN_SIGMA = 0.03
ANGLE_SIGMA_DEG = 1.0
OFFSET_SIGMA = 0.0005


def residual(scale2, angle2, scale3, angle3):
    """|1 + g2 e^(j angle2) + g3 e^(j angle3)| at every (c2, c3), g = scale (84 + c) / 100."""
    path2 = scale2 * (84 + CODES) / 100 * np.exp(1j * np.radians(angle2))
    path3 = scale3 * (84 + CODES) / 100 * np.exp(1j * np.radians(angle3))
    return np.abs(1 + path2[:, None] + path3[None, :])


def table_text(title, amplitude, offset):
    lines = [
        "# " + title,
        "# written by tests/cases/make_cal_tables.py",
        "# c2 c3 amplitude, with amplitude and offset in units of path 1's amplitude",
        f"offset {offset:.6e}",
    ]
    for c2 in CODES:
        for c3 in CODES:
            lines.append(f"{c2} {c3} {amplitude[c2, c3]:.6e}")
    return "\n".join(lines) + "\n"


def main():
    rng = np.random.default_rng(SEED)
    names = []
    for number in range(1, DRAWS + 1):
        scale2, scale3 = rng.normal(1.0, GAIN_SIGMA, 2)
        angle2 = 120.0 + rng.normal(0.0, ANGLE_SIGMA_DEG)
        angle3 = -120.0 + rng.normal(0.0, ANGLE_SIGMA_DEG)
        offset = rng.normal(0.0, OFFSET_SIGMA)
        title = (f"draw {number}: gains {scale2:.4f} {scale3:.4f}, angles {angle2:.2f} {angle3:.2f} deg, "
                 f"seed {SEED}")
        text = table_text(title, residual(scale2, angle2, scale3, angle3), offset)
        name = f"cal_draw_{number}.txt"
        (HERE / name).write_text(text)
        names.append(f"tests/cases/{name}")

        # a copy of the first draw with one amplitude cut short, which the reader must refuse
        if number == 1:
            garbled = text.replace(title, "draw 1 with the amplitude of codes 5 7 garbled", 1)
            garbled = garbled.replace("\n5 7 ", "\n5 7 x", 1)
            (HERE / "cal_table_garbled.txt").write_text(garbled)

    listing = ["# trim search draws, written by tests/cases/make_cal_tables.py", *names]
    (HERE / "cal_draws.txt").write_text("\n".join(listing) + "\n")


if __name__ == "__main__":
    main()
