# ----------------------------------------------------------------------------
# test_model.py    phasor model of the three-path front end
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from harmix.measure import MeasurementError
from harmix.model import (BOLTZMANN, CODES, MID_CODE, ModelError, Conversion, Network, Quad, Response,
                          SwitchCurve, best_code, conversion_gain_db, fourier, noise_figure, one_period,
                          rejection_db, residual_table, source_impedance, worst)
from harmix.parameters import ONE_HOT, code_table

VDD = 1.8
LO = 800e6
IF = 5e6
SWITCH = 1 / 20.0

# 720 points put 120, 122 and 240 deg on whole samples
POINTS = 720

# stiff pins and an open IF side
PIN_ADMITTANCE = 1e6
IF_ADMITTANCE = 1e-9


def flat(value):
    return Response([0.0, 20e9], [value, value])


def ideal_quads(phases_deg):
    """Quads switched by ideal comparators at half the supply, each drive
    leading path 1's by its phase. The drives are offset by half a sample so
    that no sample falls on an edge."""
    curve = SwitchCurve([0.0, VDD / 2, VDD / 2 + 1e-6, VDD], [0.0, 0.0, SWITCH, SWITCH])
    angle = 2 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
    quads = []
    for phase in phases_deg:
        drive = np.cos(angle + np.radians(phase))
        quads.append(Quad.from_drives(curve, VDD / 2 * (1 + drive), VDD / 2 * (1 - drive)))
    return quads


def ideal_network(transfer=None):
    transfer = [np.ones(CODES)] * 3 if transfer is None else transfer
    return Network(flat(PIN_ADMITTANCE), flat(0.5), [flat(IF_ADMITTANCE)] * 3, transfer)


def trim_network():
    gain = (84 + np.arange(CODES)) / 100
    return ideal_network([gain, gain, gain])


# ----------------------------------------------------------------------------
# conversion of ideal quads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("harmonic", [1, 3, 5, 7])
def test_square_switch_converts_by_two_over_n_pi(harmonic):
    conversion = Conversion(LO, harmonic, IF, ideal_network(), ideal_quads((0.0, 120.0, 240.0)))
    assert conversion.pins == pytest.approx(1.0, rel=1e-3)
    assert np.abs(conversion.per_pin()) == pytest.approx([2 / (harmonic * np.pi)] * 3, rel=0.01)


# Path k's difference conductance is path 1's advanced by theta_k, so its
# coefficients are s_p exp(j p theta_k). A pin tone U exp(j (n w_LO + w_IF) t)
# reaches the IF only through s_-n, and with a constant sum conductance sigma
# the open IF side holds s_-n U / sigma, that is exp(-j n theta_k) times path
# 1's. With theta = 0, 120 and 240 deg, path 2 sits at -120 deg and path 3 at
# +120 deg for n = 1 and 7 (-840 = -120 modulo 360), the reverse for n = 5,
# and all three paths are in phase for n = 3.
FOLD_ANGLES = {1: (-120.0, 120.0), 5: (120.0, -120.0), 7: (-120.0, 120.0)}


def relative_angles(conversion):
    per_pin = conversion.per_pin()
    return np.degrees(np.angle(per_pin[1:] / per_pin[0]))


def test_third_harmonic_adds_in_phase():
    conversion = Conversion(LO, 3, IF, ideal_network(), ideal_quads((0.0, 120.0, 240.0)))
    assert relative_angles(conversion) == pytest.approx([0.0, 0.0], abs=1.0)
    per_pin = conversion.per_pin()
    assert abs(np.sum(per_pin)) == pytest.approx(3 * abs(per_pin[0]), rel=1e-3)


@pytest.mark.parametrize("harmonic", [1, 5, 7])
def test_folded_harmonics_cancel(harmonic):
    conversion = Conversion(LO, harmonic, IF, ideal_network(), ideal_quads((0.0, 120.0, 240.0)))
    assert relative_angles(conversion) == pytest.approx(FOLD_ANGLES[harmonic], abs=1.0)
    per_pin = conversion.per_pin()
    assert abs(np.sum(per_pin)) < 0.01 * abs(per_pin[0])


def test_conversion_gain_of_ideal_quads():
    # three paths of 2 / (3 pi) each, the pins at the source EMF
    network = ideal_network()
    conversion = Conversion(LO, 3, IF, network, ideal_quads((0.0, 120.0, 240.0)))
    assert conversion_gain_db(conversion, network) == pytest.approx(20 * np.log10(4 / np.pi), abs=0.05)


# ----------------------------------------------------------------------------
# trim null and rejection
# ----------------------------------------------------------------------------

def hand_null():
    """Real gains of paths 2 and 3 that null 1 + g2 exp(-j 122 deg) + g3
    exp(-j 240 deg), and the nearest codes for g = (84 + code) / 100."""
    second, third = np.exp(-1j * np.radians(122.0)), np.exp(-1j * np.radians(240.0))
    matrix = np.array([[second.real, third.real], [second.imag, third.imag]])
    gains = np.linalg.solve(matrix, [-1.0, 0.0])
    return tuple(int(round(100 * gain - 84)) for gain in gains)


def test_null_of_a_two_degree_error():
    network = trim_network()
    conversion = Conversion(LO, 1, IF, network, ideal_quads((0.0, 122.0, 240.0)))
    table = residual_table(conversion, network)
    codes = hand_null()
    assert codes == (14, 12)
    assert best_code(table) == codes

    # at mid code the residual is 2 sin(1 deg) of one path's 2 / pi
    assert table[MID_CODE, MID_CODE] == pytest.approx(2 / np.pi * 2 * np.sin(np.radians(1.0)), rel=0.01)
    assert table[codes] < 0.1 * table[MID_CODE, MID_CODE]


def test_null_on_the_lower_sideband():
    network = trim_network()
    conversion = Conversion(LO, 1, -IF, network, ideal_quads((0.0, 122.0, 240.0)))
    assert best_code(residual_table(conversion, network)) == hand_null()


def test_rejection_of_a_two_degree_error():
    network = trim_network()
    quads = ideal_quads((0.0, 122.0, 240.0))
    wanted = Conversion(LO, 3, IF, network, quads)
    unwanted = Conversion(LO, 1, IF, network, quads)
    expected = -20 * np.log10(abs(1 + np.exp(-1j * np.radians(122.0)) + np.exp(-1j * np.radians(240.0))))
    assert rejection_db(wanted, unwanted, network) == pytest.approx(expected, abs=0.1)
    assert rejection_db(unwanted, wanted, network) == pytest.approx(-expected, abs=0.1)


# ----------------------------------------------------------------------------
# worst and best picks
# ----------------------------------------------------------------------------

def test_worst_lowest_in_both_orders():
    assert worst([35.0, 31.0]) == (1, 31.0)
    assert worst([31.0, 35.0]) == (0, 31.0)


def test_worst_highest_in_both_orders():
    assert worst([35.0, 31.0], lowest=False) == (0, 35.0)
    assert worst([31.0, 35.0], lowest=False) == (1, 35.0)


@pytest.mark.parametrize("values", [[], [31.0, np.nan], [np.inf, 35.0]])
def test_worst_of_no_finite_figures_fails(values):
    with pytest.raises(ModelError):
        worst(values)


def test_best_code_first_and_last():
    table = np.full((CODES, CODES), 0.5)
    table[0, 0] = 0.1
    assert best_code(table) == (0, 0)
    table[CODES - 1, CODES - 1] = 0.05
    assert best_code(table) == (CODES - 1, CODES - 1)


def test_best_code_reads_code_2_down_the_rows():
    table = np.ones((CODES, CODES))
    table[3, 27] = 0.0
    assert best_code(table) == (3, 27)
    assert best_code(table.T) == (27, 3)


def test_best_code_tie_goes_to_the_lowest_codes():
    table = np.ones((CODES, CODES))
    table[9, 4] = table[4, 9] = table[4, 20] = 0.2
    assert best_code(table) == (4, 9)


# ----------------------------------------------------------------------------
# sampled responses
# ----------------------------------------------------------------------------

def response():
    return Response([0.0, 1e9, 3e9], [1 + 2j, 3 - 2j, 7 + 0j])


def test_response_interpolates_between_samples():
    assert response()(0.5e9) == pytest.approx(2 + 0j)
    assert response()(2e9) == pytest.approx(5 - 1j)
    assert response()(3e9) == pytest.approx(7 + 0j)


def test_response_at_a_negative_frequency_is_the_conjugate():
    assert response()(-2e9) == pytest.approx(5 + 1j)
    values = response()(np.array([-0.5e9, 0.5e9, -1e9]))
    assert values == pytest.approx(np.array([2 + 0j, 2 + 0j, 3 + 2j]))


@pytest.mark.parametrize("frequency", [3.5e9, -3.5e9])
def test_response_outside_its_samples_fails(frequency):
    with pytest.raises(ModelError, match="outside"):
        response()(frequency)


def test_response_below_its_first_sample_fails():
    with pytest.raises(ModelError, match="outside"):
        Response([1e8, 1e9], [1.0, 2.0])(5e7)


@pytest.mark.parametrize("frequencies", [[0.0, 2e9, 1e9], [0.0, 1e9, 1e9], [-1e9, 0.0, 1e9]])
def test_response_with_bad_frequencies_fails(frequencies):
    with pytest.raises(ModelError, match="rise"):
        Response(frequencies, [1.0, 2.0, 3.0])


@pytest.mark.parametrize("value", [np.nan, np.inf, complex(0.0, np.inf)])
def test_response_with_a_value_not_finite_fails(value):
    with pytest.raises(ModelError, match="not finite"):
        Response([0.0, 1e9, 2e9], [1.0, value, 3.0])


def test_response_with_a_value_missing_fails():
    with pytest.raises(ModelError):
        Response([0.0, 1e9, 2e9], [1.0, 2.0])


# ----------------------------------------------------------------------------
# one period of a waveform
# ----------------------------------------------------------------------------

def uneven_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


PERIOD = 1 / LO


def test_folded_cosine_keeps_its_phase_and_amplitude():
    time = uneven_time(10 * PERIOD, 5e-12)
    values = 0.3 + 0.8 * np.cos(2 * np.pi * LO * time + np.radians(30.0))
    coefficient = fourier(one_period(time, values, LO), 1)[2]
    assert np.degrees(np.angle(coefficient)) == pytest.approx(30.0, abs=0.5)
    assert abs(coefficient) == pytest.approx(0.4, rel=0.01)


def test_fold_after_a_start_keeps_the_phase_of_t_zero():
    time = uneven_time(10 * PERIOD, 5e-12)
    values = 0.8 * np.cos(2 * np.pi * LO * time + np.radians(30.0))
    coefficient = fourier(one_period(time, values, LO, start=3.3e-9), 1)[2]
    assert np.degrees(np.angle(coefficient)) == pytest.approx(30.0, abs=0.5)


def test_waveform_shorter_than_a_period_fails():
    time = uneven_time(0.8 * PERIOD, 5e-12)
    with pytest.raises(ModelError, match="no whole"):
        one_period(time, np.cos(2 * np.pi * LO * time), LO)


def test_start_too_late_for_a_period_fails():
    time = uneven_time(10 * PERIOD, 5e-12)
    with pytest.raises(ModelError, match="no whole"):
        one_period(time, np.cos(2 * np.pi * LO * time), LO, start=9.5 * PERIOD)


def test_too_few_samples_for_the_harmonics_fail():
    with pytest.raises(ModelError, match="harmonics"):
        fourier(np.ones(48), 24)


# ----------------------------------------------------------------------------
# figures at all codes
# ----------------------------------------------------------------------------

# unequal segment weights, so that a swapped bit shows
SEGMENTS = (0.011, -0.023j, 0.041 + 0.002j, 0.079, 0.163 - 0.01j)
BASE = 0.84 + 0.05j


def linear(code):
    return BASE + sum(weight for bit, weight in enumerate(SEGMENTS) if code >> bit & 1)


def test_code_table_from_each_segment_alone():
    table = code_table(ONE_HOT, {code: linear(code) for code in ONE_HOT})
    assert table == pytest.approx(np.array([linear(code) for code in range(CODES)]), abs=1e-12)


def test_code_table_keeps_every_code_given():
    # not linear in the segments, so a rebuilt table shows
    values = dict(enumerate(np.random.default_rng(2).normal(size=CODES)))
    table = code_table(list(range(CODES)), values)
    assert list(table) == [values[code] for code in range(CODES)]


def test_code_table_from_mid_code_alone():
    table = code_table([MID_CODE], {MID_CODE: 0.7})
    assert table[MID_CODE] == 0.7
    assert np.isnan(np.delete(table, MID_CODE)).all()


@pytest.mark.parametrize("missing", ONE_HOT)
def test_code_table_without_a_segment_fails(missing):
    codes = [code for code in ONE_HOT if code != missing]
    with pytest.raises(MeasurementError, match="segment"):
        code_table(codes, {code: linear(code) for code in codes})


# ----------------------------------------------------------------------------
# noise of a switch held on
# ----------------------------------------------------------------------------

# One switch pair held on between the pin and path 1's IF side (a resistor
# 1/g in the half circuit), R_PIN from the pin to ground and R_IF from the IF
# side: the pair's noise current 2kT g across the switch loads the loop
# R_PIN + R_IF, so the IF side carries
#   v_if = i_n R_IF / (1 + g (R_PIN + R_IF)),
# and the output, 2 t w with t = 1, four times that squared.
R_PIN = 100.0
R_IF = 1000.0
HELD = 0.01
KELVIN = 300.0


def held_switch(crossed):
    points = np.full(64, HELD)
    none = np.zeros(64)
    first = Quad(none, points) if crossed else Quad(points, none)
    quads = [first, Quad(none, none), Quad(none, none)]
    transfer = [np.ones(CODES), np.zeros(CODES), np.zeros(CODES)]
    network = Network(flat(1 / R_PIN), flat(0.5), [flat(1 / R_IF)] * 3, transfer)
    return Conversion(LO, 0, IF, network, quads), quads


@pytest.mark.parametrize("crossed", [False, True])
def test_noise_of_a_switch_held_on(crossed):
    conversion, quads = held_switch(crossed)
    _, parts = noise_figure(conversion, quads, KELVIN, 0.0)
    density = 2 * BOLTZMANN * KELVIN * HELD
    expected = 4 * density * (R_IF / (1 + HELD * (R_PIN + R_IF))) ** 2
    assert parts["switches"] == pytest.approx(expected, rel=1e-6)


def test_chain_noise_passes_as_given_and_raises_the_figure():
    conversion, quads = held_switch(False)
    quiet, parts = noise_figure(conversion, quads, KELVIN, 0.0)
    loud, louder = noise_figure(conversion, quads, KELVIN, 1e-12)
    assert louder["chain"] == 1e-12 and parts["chain"] == 0.0
    assert loud > quiet


def test_switch_noise_follows_the_temperature():
    conversion, quads = held_switch(False)
    _, cold = noise_figure(conversion, quads, KELVIN / 2, 0.0)
    _, hot = noise_figure(conversion, quads, KELVIN, 0.0)
    assert hot["switches"] == pytest.approx(2 * cold["switches"], rel=1e-9)


def test_source_impedance_of_a_switch_held_on():
    # path 1's IF side looks through the switch into the pin: 2 (1/g + R_PIN) differential
    conversion, _ = held_switch(False)
    assert source_impedance(conversion, 0) == pytest.approx(2 * (1 / HELD + R_PIN), rel=1e-6)
