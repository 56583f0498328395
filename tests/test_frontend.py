# ----------------------------------------------------------------------------
# test_frontend.py    source levels, pin codes and sequencer timing
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from harmix.bench import FAILURE, Bench, cost_figures, emf_amplitude
from harmix.frontend import (CLOCK_PERIOD, bits, first_edge, frame_start, integrate_window,
                             rf_source, trim_schedule)


def test_emf_of_minus_50_dbm_is_2_mv():
    # 10 nW available from 50 ohm: 0.707 mV rms across a matched load, 1 mV peak
    assert emf_amplitude(-50) == pytest.approx(2e-3, rel=1e-6)
    assert emf_amplitude(-22) / emf_amplitude(-50) == pytest.approx(10 ** (28 / 20), rel=1e-9)


def test_code_bits_lsb_first():
    assert bits(16) == [0, 0, 0, 0, 1]
    assert bits(1) == [1, 0, 0, 0, 0]
    assert bits(12, 4) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        bits(32)


def test_frames_follow_the_first_edge_after_release():
    release = 0.36e-6
    assert first_edge(release) == pytest.approx(0.375e-6)
    # cycle 0 of the first frame is the one that ends at the first edge
    assert frame_start(release, 0) == pytest.approx(0.35e-6)
    assert frame_start(release, 2) == pytest.approx(0.35e-6 + 1.2e-6)
    start, stop = integrate_window(release, 1)
    assert start == pytest.approx(0.35e-6 + 0.6e-6 + 6 * CLOCK_PERIOD)
    assert stop - start == pytest.approx(350e-9)


def test_release_on_an_edge_waits_for_the_next():
    assert first_edge(0.35e-6) == pytest.approx(0.375e-6)


def test_tones_in_series_behind_50_ohm():
    text = rf_source([(2.402e9, -50), (804e6, -40)])
    assert "vrf0 port0 0 sin(0 0.002 2.402e+09)" in text
    assert "vrf1 port1 port0" in text
    assert "rport port1 port 50" in text


def test_trim_schedule_steps_each_bit():
    text = trim_schedule(1.8, [(0.0, (24, 16)), (1e-6, (20, 16))])
    # 24 = 11000 and 20 = 10100: bit 3 falls and bit 2 rises at 1 us
    assert "vt2_3 t2_3_s 0 pwl(0 1.8 1e-06 1.8 1.0001e-06 0)" in text
    assert "vt2_2 t2_2_s 0 pwl(0 0 1e-06 0 1.0001e-06 1.8)" in text
    assert "vt3_4 t3_4_s 0 pwl(0 1.8 1e-06 1.8 1.0001e-06 1.8)" in text
    # each pin is held behind 100 ohm, as static_trims holds it
    assert "rt2_3 t2_3_s t2_3 100" in text
    assert text.count(" 100\n") + text.endswith(" 100") == 10


@pytest.mark.parametrize("line", [
    "Error: measure  t1  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "Error on line 12 : xdut ...",
    "Transient op failed",
])
def test_log_failures_are_seen(line):
    assert FAILURE.search(line)


def test_ordinary_log_lines_pass():
    for line in ["Doing analysis at TEMP = 27.000000", "No. of Data Rows : 10500", "Using SPARSE 1.3"]:
        assert not FAILURE.search(line)


@pytest.mark.parametrize("costs", [
    [("lo", 30.0, None), ("wanted", 120.0, 800e-9), ("blocker", 60.0, 810e-9)],
    [("blocker", 60.0, 810e-9), ("lo", 30.0, None), ("wanted", 120.0, 800e-9)],
])
def test_cost_counts_every_run_and_rates_the_longest(costs):
    figures = cost_figures(costs)
    assert figures["cpu_min"] == pytest.approx(3.5)
    # 800 ns in 2 CPU minutes, not the shorter run's 810 ns in 1
    assert figures["rate_ns_per_cpu_min"] == pytest.approx(400)


def test_cost_without_timed_runs_gives_no_rate():
    assert cost_figures([("lo", 6.0, None)]) == {"cpu_min": pytest.approx(0.1)}


def ring_bench(vdd):
    bench = Bench.__new__(Bench)   # the run folder and kit are not needed here
    bench.vdd = vdd
    return bench


def ring_wave(frequency, ripple=0.0):
    time = np.arange(0, 100e-9, 1e-12)
    phase = 2 * np.pi * frequency * time
    # line 1 of the ring, rail to rail, with ripple near the crossing
    return {"time": time,
            "v(xdut.l1p)": 0.9 + 0.9 * np.sin(phase) + ripple * np.sin(40 * phase),
            "v(xdut.l1n)": 0.9 - 0.9 * np.sin(phase)}


def test_ring_frequency_reads_line_1_of_the_ring():
    frequency = ring_bench(1.8).ring_frequency(ring_wave(799e6), "xdut.l1", 20e-9)
    assert frequency == pytest.approx(799e6, rel=1e-4)


def test_ring_frequency_ignores_ripple_within_the_hysteresis():
    # 0.3 V of ripple at 40 times the LO crosses zero many times an edge
    frequency = ring_bench(1.8).ring_frequency(ring_wave(799e6, ripple=0.3), "xdut.l1", 20e-9)
    assert frequency == pytest.approx(799e6, rel=1e-3)


def test_ring_frequency_needs_the_line():
    with pytest.raises(KeyError):
        ring_bench(1.8).ring_frequency(ring_wave(799e6), "xdut.l2", 20e-9)
