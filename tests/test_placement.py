# ----------------------------------------------------------------------------
# test_placement.py    tone placement from the tone run's own LO
# ----------------------------------------------------------------------------

import math

import pytest

from harmix import frontend
from harmix.frontend import IF_NOMINAL, PLACEMENTS, placed_tone_run, replaced_tone

PLACING_LO = 798.9681e6
RUN_LO = 798.7459e6


def test_wanted_off_by_the_lo_drift_is_placed_again():
    # chain at tt: the LO ran 0.22 MHz below the placing run, the IF at 5.67 MHz
    tone = 3 * PLACING_LO + IF_NOMINAL
    assert replaced_tone(tone, 3, RUN_LO) == pytest.approx(3 * RUN_LO + IF_NOMINAL, abs=1)


def test_blocker_moves_one_for_one_with_the_lo():
    tone = PLACING_LO + IF_NOMINAL
    assert replaced_tone(tone, 1, RUN_LO) == pytest.approx(RUN_LO + IF_NOMINAL, abs=1)
    # 30 kHz of LO is 0.6 % of the blocker's IF but 1.8 % of the wanted's
    assert replaced_tone(RUN_LO + 30e3 + IF_NOMINAL, 1, RUN_LO) is None
    assert replaced_tone(3 * (RUN_LO + 30e3) + IF_NOMINAL, 3, RUN_LO) is not None


@pytest.mark.parametrize("offset, again", [(0.009, False), (-0.009, False), (0.011, True), (-0.011, True)])
def test_tolerance_is_one_percent_of_the_if(offset, again):
    tone = 3 * RUN_LO + IF_NOMINAL * (1 + offset)
    assert (replaced_tone(tone, 3, RUN_LO) is not None) == again


def test_tone_below_the_harmonic_is_placed_again():
    # an IF of -5 MHz has the right size and the wrong sign
    assert replaced_tone(3 * RUN_LO - IF_NOMINAL, 3, RUN_LO) == pytest.approx(3 * RUN_LO + IF_NOMINAL, abs=1)


@pytest.mark.parametrize("tone, harmonic, lo", [
    (2.4e9, 3, 0.0), (2.4e9, 3, -799e6), (2.4e9, 3, math.nan), (math.inf, 3, 799e6),
    (2.4e9, 2, 799e6), (2.4e9, 3, None), ("2.4e9", 3, 799e6)])
def test_garbled_input_is_an_error(tone, harmonic, lo):
    with pytest.raises(ValueError):
        replaced_tone(tone, harmonic, lo)


class Ring:
    """Stands in for tone_run: an LO that runs at given frequencies, run after run."""

    def __init__(self, frequencies):
        self.frequencies = list(frequencies)
        self.runs = []

    def __call__(self, bench, name, code, vctrl, tone, dbm, harmonic, trims=(16, 16)):
        lo = self.frequencies[len(self.runs)]
        self.runs.append((name, tone))
        return lo, abs(tone - harmonic * lo), 1e-3, 1e-3


def test_one_rerun_from_the_run_lo(monkeypatch):
    ring = Ring([RUN_LO, RUN_LO + 2e3])
    monkeypatch.setattr(frontend, "tone_run", ring)
    lo, intermediate, _, _ = placed_tone_run(None, "wanted", 1, 1.5, PLACING_LO, -50, 3)
    assert [name for name, _ in ring.runs] == ["wanted", "wanted_2"]
    assert ring.runs[1][1] == pytest.approx(3 * RUN_LO + IF_NOMINAL, abs=1)
    assert intermediate == pytest.approx(IF_NOMINAL - 6e3, abs=1)
    assert lo == RUN_LO + 2e3


def test_no_rerun_when_placed_right(monkeypatch):
    ring = Ring([PLACING_LO + 5e3])
    monkeypatch.setattr(frontend, "tone_run", ring)
    placed_tone_run(None, "blocker", 1, 1.5, PLACING_LO, -50, 1)
    assert len(ring.runs) == 1


def test_runs_stop_after_the_set_count(monkeypatch):
    # an LO that keeps moving ends with the last run's figures, never a third run
    ring = Ring(PLACING_LO - 0.5e6 * (index + 1) for index in range(PLACEMENTS + 2))
    monkeypatch.setattr(frontend, "tone_run", ring)
    _, intermediate, _, _ = placed_tone_run(None, "wanted", 1, 1.5, PLACING_LO, -50, 3)
    assert len(ring.runs) == PLACEMENTS
    assert intermediate == pytest.approx(IF_NOMINAL + 1.5e6, abs=1)
