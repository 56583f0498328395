# ----------------------------------------------------------------------------
# test_trim.py    trim tables and the Icarus trim search
# ----------------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest

from harmix.bench import SimulationError
from harmix.model import CODES
from harmix.trim import TableError, found_codes, reading_noise, search, table_text

PAIR = re.compile(r"^(\d+) (\d+) (\S+)$")


def residual(scale2, scale3):
    """|1 + g2 e^(j 120 deg) + g3 e^(j 240 deg)| at every (code 2, code 3),
    g = scale (84 + code) / 100."""
    gain = (84 + np.arange(CODES)) / 100
    second = scale2 * gain * np.exp(1j * np.radians(120.0))
    third = scale3 * gain * np.exp(1j * np.radians(240.0))
    return np.abs(1 + second[:, None] + third[None, :])


def skewed():
    # unequal in code 2 and code 3, so that a transposed table shows
    codes = np.arange(CODES)
    return codes[:, None] + codes[None, :] / 100


# ----------------------------------------------------------------------------
# table text
# ----------------------------------------------------------------------------

def test_table_lists_every_pair_once_in_place():
    lines = table_text("draw", skewed(), 1e-3).splitlines()
    pairs = {}
    for line in lines:
        found = PAIR.match(line)
        if found:
            key = (int(found.group(1)), int(found.group(2)))
            assert key not in pairs
            pairs[key] = float(found.group(3))
    assert len(pairs) == CODES * CODES
    assert pairs[(3, 27)] == pytest.approx(3.27, rel=1e-6)
    assert pairs[(27, 3)] == pytest.approx(27.03, rel=1e-6)
    assert [line for line in lines if line.startswith("offset")] == ["offset 1.000000e-03"]
    assert not [line for line in lines if line.startswith("dc")]


def test_table_with_dc_lists_every_code_of_both_paths():
    dc = np.vstack([np.arange(CODES) * 0.01, -np.arange(CODES) * 0.02])
    lines = table_text("draw", skewed(), 0.0, dc, 0.25).splitlines()
    assert len([line for line in lines if PAIR.match(line)]) == CODES * CODES
    assert len([line for line in lines if line.startswith("offset ")]) == 1
    assert [line for line in lines if line.startswith("dcstep")] == ["dcstep 2.500000e-01"]
    second = [line for line in lines if line.startswith("dc2 ")]
    third = [line for line in lines if line.startswith("dc3 ")]
    assert len(second) == len(third) == CODES
    assert "dc2 5 5.000000e-02" in second
    assert "dc3 5 -1.000000e-01" in third


@pytest.mark.parametrize("amplitude", [np.ones((CODES, CODES - 1)), np.ones(CODES * CODES)])
def test_table_of_the_wrong_shape_fails(amplitude):
    with pytest.raises(TableError):
        table_text("draw", amplitude, 0.0)


@pytest.mark.parametrize("value", [-1e-4, np.nan, np.inf])
def test_table_with_a_bad_amplitude_fails(value):
    amplitude = skewed()
    amplitude[4, 9] = value
    with pytest.raises(TableError):
        table_text("draw", amplitude, 0.0)


def test_table_with_an_offset_not_finite_fails():
    with pytest.raises(TableError):
        table_text("draw", skewed(), np.nan)


def test_table_with_a_dc_share_not_finite_fails():
    dc = np.zeros((2, CODES))
    with pytest.raises(TableError):
        table_text("draw", skewed(), 0.0, dc, np.inf)


@pytest.mark.parametrize("dc", [np.zeros((2, CODES - 1)), np.zeros((3, CODES)),
                                np.where(np.arange(CODES) == 7, np.nan, 0.0) * np.ones((2, 1))])
def test_table_with_bad_dc_fails(dc):
    with pytest.raises(TableError):
        table_text("draw", skewed(), 0.0, dc, 0.1)


# ----------------------------------------------------------------------------
# search in Icarus
# ----------------------------------------------------------------------------

def require_icarus():
    # the search runs in Icarus, and a missing tool must fail the test
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"


def run_search(folder, text):
    folder.mkdir()
    path = folder / "table.txt"
    path.write_text(text)
    return search(folder, path)[0]


def test_search_ends_at_the_null(tmp_path):
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    assert np.unravel_index(np.argmin(amplitude), amplitude.shape) == (18, 16)
    assert run_search(tmp_path / "plain", table_text("null at 18 16", amplitude, 0.0)) == (18, 16)


@pytest.mark.parametrize("share, codes", [(10.0, (0, 0)), (-10.0, (31, 31))])
def test_search_follows_the_sign_of_a_dc_step(tmp_path, share, codes):
    # DC rises by one unit a code on both paths and the null is at (18, 16).
    # A reading carries share times the DC change since the reading before,
    # and a trial follows a reference reading of the best code, so after a
    # step down the reference carries +share and the trial -share. With +10
    # every step down then reads better and both paths walk to code 0; with
    # -10 every step up reads better and both walk to 31.
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    rising = np.arange(CODES) * 1.0
    dc = np.vstack([rising, rising])
    assert run_search(tmp_path / "dc", table_text("null at 18 16, DC steps", amplitude, 0.0, dc, share)) == codes


def test_search_of_a_garbled_table_fails(tmp_path):
    require_icarus()
    text = table_text("null at 18 16", residual(1 / 1.02, 1.0), 0.0)
    garbled = re.sub(r"^5 7 \S+$", "5 7 x", text, count=1, flags=re.MULTILINE)
    assert garbled != text
    with pytest.raises(SimulationError, match="no single result"):
        run_search(tmp_path / "garbled", garbled)


def test_found_codes_reads_its_own_table():
    text = ("draw /a/other.txt found 3 4 amplitude 0.10000, best 3 4 amplitude 0.10000\n"
            "draw /a/table.txt found 18 15 amplitude 0.00100, best 18 16 amplitude 0.00000\n"
            "failures = 0\n")
    assert found_codes(text, "/a/table.txt") == (18, 15)


def test_found_codes_of_a_testbench_that_never_finished_fails():
    text = "draw /a/table.txt found 18 15 amplitude 0.00100, best 18 16 amplitude 0.00000\n"
    with pytest.raises(SimulationError, match="no single result"):
        found_codes(text, "/a/table.txt")


@pytest.mark.parametrize("text", [
    "FAIL /a/table.txt: table line 9 is not 'C2 C3 AMPLITUDE' or 'offset VALUE'\nfailures = 1\n",
    "draw /a/other.txt found 3 4 amplitude 0.10000, best 3 4 amplitude 0.10000\n",
    "",
])
def test_found_codes_without_a_result_fails(text):
    with pytest.raises(SimulationError, match="no single result"):
        found_codes(text, "/a/table.txt")


def test_found_codes_with_two_results_fails():
    line = "draw /a/table.txt found 18 16 amplitude 0.00000, best 18 16 amplitude 0.00000\n"
    with pytest.raises(SimulationError, match="no single result"):
        found_codes(line * 2, "/a/table.txt")


# ----------------------------------------------------------------------------
# a reading's noise
# ----------------------------------------------------------------------------

def test_reading_noise_of_319_nv_at_5_mhz_is_0p79_mv():
    # sqrt(S / 2T) over one 200 ns period is 0.504 mV of rectified mean, and
    # an amplitude reads pi/2 times its rectified mean
    assert reading_noise((319e-9) ** 2, 5e6) == pytest.approx(0.792e-3, rel=2e-3)


def test_reading_noise_falls_with_the_root_of_the_periods():
    assert reading_noise(1e-13, 5e6, periods=4) == pytest.approx(reading_noise(1e-13, 5e6) / 2, rel=1e-12)
    assert reading_noise(4e-13, 5e6) == pytest.approx(2 * reading_noise(1e-13, 5e6), rel=1e-12)


@pytest.mark.parametrize("density, intermediate, periods", [(-1e-13, 5e6, 1), (np.nan, 5e6, 1),
                                                            (1e-13, 0.0, 1), (1e-13, 5e6, 0)])
def test_reading_noise_of_bad_input_fails(density, intermediate, periods):
    with pytest.raises(TableError):
        reading_noise(density, intermediate, periods)


def test_table_with_noise_and_moves_lists_them_once():
    lines = table_text("draw", skewed(), 0.0, noise=(1.5e-3, 1007), moves=(-2e-3, 1e-4)).splitlines()
    assert [line for line in lines if line.startswith("noise")] == ["noise 1.500000e-03 1007"]
    assert [line for line in lines if line.startswith("moves")] == ["moves -2.000000e-03 1.000000e-04"]


@pytest.mark.parametrize("noise, moves", [((-1e-3, 1), None), ((np.nan, 1), None), ((1e-3, 1.5), None),
                                          (None, (np.inf, 0.0)), (None, (0.0,))])
def test_table_with_bad_noise_or_moves_fails(noise, moves):
    with pytest.raises(TableError):
        table_text("draw", skewed(), 0.0, noise=noise, moves=moves)


def test_search_with_a_moved_first_reference_ends_at_the_null(tmp_path):
    # the null is 2 codes up path 2; a reference that reads 1 % of path 1
    # smaller at the first compare costs the first trial one vote, and the
    # votes after it, each on a reference of its own, take the search on
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    quiet = run_search(tmp_path / "quiet", table_text("null at 18 16", amplitude, 0.0, moves=(0.0, 0.0)))
    moved = run_search(tmp_path / "moved", table_text("null at 18 16", amplitude, 0.0, moves=(-0.01, 0.0)))
    assert quiet == (18, 16)
    assert moved == (18, 16)


def test_search_with_a_reference_that_moves_at_every_compare_stays_at_mid_code(tmp_path):
    # a held reading that reads 1 % of path 1 smaller at every compare makes
    # every vote not better
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    moved = run_search(tmp_path / "moved", table_text("null at 18 16", amplitude, 0.0, moves=(-0.01, -0.01)))
    assert moved == (16, 16)


def test_noisy_search_repeats_with_its_seed(tmp_path):
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    text = table_text("null at 18 16", amplitude, 0.0, noise=(0.004, 17))
    first = run_search(tmp_path / "first", text)
    again = run_search(tmp_path / "again", text)
    assert first == again


def test_loud_noise_moves_the_search_off_the_null(tmp_path):
    # 5 % of path 1 a reading, far more than a 1-LSB step of about 1 %
    require_icarus()
    amplitude = residual(1 / 1.02, 1.0)
    found = [run_search(tmp_path / f"seed_{seed}", table_text("null at 18 16", amplitude, 0.0, noise=(0.05, seed)))
             for seed in range(1, 6)]
    assert any(codes != (18, 16) for codes in found)
