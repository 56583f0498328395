# ----------------------------------------------------------------------------
# test_calibrate.py    plane fit, event record and table of the search
# ----------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "calibrate.py"

specification = importlib.util.spec_from_file_location("calibrate", SCRIPT)
calibrate = importlib.util.module_from_spec(specification)
specification.loader.exec_module(calibrate)


# made-up plane: null at (19.3, 13.6), so the best integer code is (19, 14)
STEP2 = 0.004 * np.exp(0.3j)
STEP3 = 0.0035 * np.exp(2.1j)
NULL = (19.3, 13.6)


def plane_phasor(codes):
    return STEP2 * (codes[0] - NULL[0]) + STEP3 * (codes[1] - NULL[1])


def three_runs():
    return {codes: plane_phasor(codes) for codes in [(16, 16), (17, 16), (16, 17)]}


# ----------------------------------------------------------------------------
# plane fit
# ----------------------------------------------------------------------------

def test_fit_finds_the_known_steps():
    middle, step2, step3 = calibrate.fit_plane(three_runs())
    assert middle == pytest.approx(plane_phasor((16, 16)))
    assert step2 == pytest.approx(STEP2)
    assert step3 == pytest.approx(STEP3)


def test_best_code_of_a_known_plane():
    plane = calibrate.fit_plane(three_runs())
    assert calibrate.null_point(plane) == pytest.approx(NULL)
    assert calibrate.best_code(plane) == (19, 14)
    # the grid's best agrees with a brute search of the plane itself
    residual = {(c2, c3): abs(plane_phasor((c2, c3))) for c2 in range(32) for c3 in range(32)}
    assert min(residual, key=residual.get) == (19, 14)


def test_swapped_steps_move_the_best_code():
    runs = three_runs()
    swapped = {(16, 16): runs[(16, 16)], (17, 16): runs[(16, 17)], (16, 17): runs[(17, 16)]}
    assert calibrate.best_code(calibrate.fit_plane(swapped)) != (19, 14)


def test_best_code_stays_on_the_grid():
    plane = (0.1 + 0j, -0.001 + 0j, 0.001j)
    assert calibrate.best_code(plane) == (31, 16)


def test_fit_needs_all_three_runs():
    runs = three_runs()
    del runs[(16, 17)]
    with pytest.raises(calibrate.CalibrationError):
        calibrate.fit_plane(runs)


def test_parallel_steps_have_no_null():
    with pytest.raises(calibrate.CalibrationError):
        calibrate.null_point((1 + 1j, 0.01 + 0.01j, 0.02 + 0.02j))


def test_rejection_refers_both_tones_to_their_pins():
    # wanted 10 mV at the IF from 2 mV at the pins, blocker 1 uV from 4 mV: 20000, 86 dB
    assert calibrate.rejection_db((10e-3, 2e-3), (1e-6, 4e-3)) == pytest.approx(20 * math.log10(20000))
    with pytest.raises(calibrate.CalibrationError):
        calibrate.rejection_db((10e-3, 2e-3), (0.0, 4e-3))


def test_lsb_from_best_is_the_larger_step():
    assert calibrate.lsb_from((17, 14), (19, 14)) == 2
    assert calibrate.lsb_from((19, 15), (19, 14)) == 1


# ----------------------------------------------------------------------------
# logic deck and event record
# ----------------------------------------------------------------------------

def test_logic_drives_every_pin_through_100_ohm():
    text = calibrate.trim_logic(1.8, "cal_cosim.vvp")
    assert "sky130_fd_sc_hd" not in text
    for pin in calibrate.TRIM_PINS + calibrate.CONTROL_PINS:
        assert f"r{pin}_pin {pin}_a {pin} 100" in text
    assert "rdone" not in text
    # the output list follows cal_cosim's vector, top bit first
    assert "[t2_4_d t2_3_d t2_2_d t2_1_d t2_0_d t3_4_d" in text
    assert "done_d int_d hold_a_d hold_b_d az_d cmp_clk_d dump_d]" in text


def test_wait_is_read_from_the_rtl(tmp_path):
    assert calibrate.wait_cycles() == 400
    source = tmp_path / "cal.sv"
    source.write_text("localparam logic [4:0] WAIT_CYCLES = 5'd12;\n")
    assert calibrate.wait_cycles(source) == 12
    source.write_text("module cal; endmodule\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.wait_cycles(source)


VCD_NAMES = ["done_d", "cmp_clk_d", "dump_d", "q_d"] + [f"{pin}_d" for pin in calibrate.TRIM_PINS]


def vcd(changes):
    """A VCD in ngspice's form; changes are (ns, name, value)."""
    keys = {name: chr(33 + index) for index, name in enumerate(VCD_NAMES)}
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {keys[name]} {name} $end" for name in VCD_NAMES]
    lines += ["$enddefinitions $end", "$dumpvars"]
    # mid codes, everything else low
    lines += [f"{1 if name in ('t2_4_d', 't3_4_d') else 0}{keys[name]}" for name in VCD_NAMES] + ["$end"]
    for time in sorted({time for time, _, _ in changes}):
        lines.append(f"#{round(time * 1e6)}")
        lines += [f"{value}{keys[name]}" for moment, name, value in changes if moment == time]
    return "\n".join(lines) + "\n"


def frame(start, q):
    """One reading: compare, then dump, with q set between them."""
    return [(start, "cmp_clk_d", 1), (start + 25, "cmp_clk_d", 0), (start + 5, "q_d", q),
            (start + 25, "dump_d", 1), (start + 50, "dump_d", 0)]


def test_search_record_of_a_known_search():
    changes = frame(700, 1) + frame(1100, 0) + frame(1500, 1)
    # 16 -> 17 on trim 2 at the first frame's end, back to 16 and trim 3 to 17 after the second
    changes += [(750, "t2_0_d", 1), (1150, "t2_0_d", 0), (1150, "t3_0_d", 1), (1550, "done_d", 1)]
    record = calibrate.search_record(calibrate.read_vcd(vcd(changes)))
    assert record["done"] == pytest.approx(1550e-9)
    assert record["codes"] == (16, 17)
    assert [(code2, code3, q) for _, code2, code3, q in record["readings"]] == [(16, 16, 1), (17, 16, 0), (16, 17, 1)]
    assert [codes for _, codes in record["changes"]] == [(17, 16), (16, 17)]
    assert record["changes"][0][0] == pytest.approx(750e-9)


def test_search_without_done_has_no_codes():
    record = calibrate.search_record(calibrate.read_vcd(vcd(frame(700, 1))))
    assert record["done"] is None and record["codes"] is None
    assert len(record["readings"]) == 1


@pytest.mark.parametrize("text", [
    "",
    "$timescale 1 fs $end\n$var wire 1 ! done_d $end\n$enddefinitions $end\n#10\n1!\n",
    vcd([]).replace("$timescale 1 fs $end", ""),
    vcd([(5, "done_d", 1)]).replace("#5000000", "#five"),
])
def test_garbled_event_record_fails(text):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.search_record(calibrate.read_vcd(text))


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

GOOD_LOG = """LO tuned: code 1
lo_mhz = 799.1
readings = 19
done_us = 18.275
code2_found = 17
code3_found = 15
code2_best = 17
code3_best = 14
null2 = 17.2
null3 = 14.4
rej_before_db = 58.2
rej_after_db = 66.4
rej_best_db = 70.1
lsb_from_best = 1
"""

MODEL_LOG = "code2_found = 16\ncode3_found = 15\ncode2_best = 16\ncode3_best = 14\n"


def runs_folder(tmp_path, logs):
    for (corner, draw), text in logs.items():
        folder = tmp_path / "runs" / "spec" / "calibrate" / f"{corner}_sample_{draw}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    model = tmp_path / "models" / "tt" / "spec" / "model_trim" / "tt"
    model.mkdir(parents=True)
    (model / "command.log").write_text(MODEL_LOG)
    return tmp_path / "runs", tmp_path / "models"


def test_table_of_good_and_failed_draws(tmp_path):
    garbled = GOOD_LOG.replace("rej_after_db = 66.4", "rej_after_db = 66.4.1")
    runs, models = runs_folder(tmp_path, {("tt", 1): GOOD_LOG, ("tt", 2): garbled})
    text, failed = calibrate.table(runs, models, ["tt", "ss_cold"], 2)
    lines = text.splitlines()
    assert failed == 3
    assert len(lines) == 2 + 4
    assert lines[2] == ("| tt | 1 | (17, 15) | 19 | 18.27 | (17, 14) 70.1 dB | 58.2 | 66.4 | 1 "
                        "| (16, 15), best (16, 14) |")
    assert lines[3].startswith("| tt | 2 | failed:") and "not a number" in lines[3]
    assert lines[4].startswith("| ss_cold | 1 | failed:") and "no run log" in lines[4]
    assert "none (" in lines[5]


def test_log_lacking_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(GOOD_LOG.replace("code3_found = 15\n", "") + "bench failed: done did not rise\n")
    with pytest.raises(calibrate.CalibrationError, match="code3_found.*done did not rise"):
        calibrate.read_figures(log)


def test_table_command_exits_non_zero_on_a_failed_draw(tmp_path):
    runs, models = runs_folder(tmp_path, {("tt", 1): GOOD_LOG, ("tt", 2): None})
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "table", "--runs", str(runs), "--models", str(models),
                             "--corners", "tt", "--draws", "2", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "1 draws failed" in result.stderr
    assert "| tt | 2 | failed:" in out.read_text()


def test_held_logic_keeps_the_bridges_and_the_device_list():
    held = calibrate.trim_logic(1.8, "cal_cosim.vvp", held=(17, 5))
    running = calibrate.trim_logic(1.8, "cal_cosim.vvp")
    assert "d_cosim" not in held and "d_cosim" in running
    pins = [line for line in held.splitlines() if line.startswith("r")]
    assert pins == [line for line in running.splitlines() if line.startswith("r")]
    # 17 = 10001 and 5 = 00101, the integrator dumped, the rest low
    assert "vt2_4_held t2_4_h 0 1.8" in held and "vt2_1_held t2_1_h 0 0" in held
    assert "vt3_2_held t3_2_h 0 1.8" in held and "vt3_4_held t3_4_h 0 0" in held
    assert "vdump_held dump_h 0 1.8" in held and "vint_held int_h 0 0" in held
