# ----------------------------------------------------------------------------
# test_margins.py    current-source margins from an ngspice log
# ----------------------------------------------------------------------------

import pytest

from harmix import margins
from harmix.measure import MeasurementError


def log_of(values):
    return "\n".join(f"margin_{label} = {value}" for label, value in values.items())


def test_control_takes_magnitudes_of_both_terms():
    text = margins.control()
    probe = "@m.xdut.xtia.xamplifier.xmt.msky130_fd_pr__nfet_01v8_lvt"
    assert f"let m_tia_tail = abs({probe}[vds]) - abs({probe}[vdsat])" in text
    assert text.count("echo") == len(margins.SOURCES)


def test_every_margin_read_with_its_sign():
    values = {label: 0.1 * index - 0.5 for index, (label, _, _) in enumerate(margins.SOURCES)}
    read = margins.read("Doing analysis\n" + log_of(values) + "\nNo. of Data Rows : 1\n")
    assert read == pytest.approx(values)
    assert read["core_bias_mirror"] == pytest.approx(-0.5)


def test_missing_margin_fails():
    values = {label: 0.2 for label, _, _ in margins.SOURCES[1:]}
    with pytest.raises(MeasurementError, match="core_bias_mirror"):
        margins.read(log_of(values))


def test_garbled_margin_fails():
    values = {label: 0.2 for label, _, _ in margins.SOURCES}
    values["tia_tail"] = "0.2x"
    with pytest.raises(MeasurementError, match="not a number"):
        margins.read(log_of(values))
