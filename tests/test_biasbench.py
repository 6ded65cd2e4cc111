import math
import os

import pytest

from nunloop import biasbench

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_parse_reads_the_point_and_the_sweep():
    point, sweep = biasbench.parse(read("bias_op.log"))
    assert point["ivi_a"] == pytest.approx(50.134e-6)
    assert point["supply_a"] == pytest.approx(-287.16e-6)
    assert sweep == [(1.62, 49e-6), (1.8, 50e-6), (1.98, 51e-6)]


def test_parse_fails_on_a_missing_figure():
    text = read("bias_op.log").replace("ibuf_a = 5.0114e-05\n", "")
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.parse(text)


def test_parse_fails_on_a_garbled_figure():
    text = read("bias_op.log").replace("ivi_a = 5.0134e-05", "ivi_a = 5.O134e-05")
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.parse(text)


def test_parse_fails_on_a_short_sweep():
    text = read("bias_op.log").replace("ivi_dc_a = 5.1e-05 at 1.98\n", "")
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.parse(text)


def test_sensitivity_of_a_power_law():
    # I = I0 (V / 1.8)^0.1 has a sensitivity of 0.1 everywhere, whatever the current's sign
    sweep = [(v, -50e-6 * (v / 1.8) ** 0.1) for v in (1.62, 1.80, 1.98)]
    assert biasbench.sensitivity(sweep) == pytest.approx(0.1, abs=0.002)


def test_sensitivity_picks_the_worst_step_in_both_orders():
    low = biasbench.sensitivity([(1.62, 40e-6), (1.80, 50e-6), (1.98, 50.5e-6)])
    high = biasbench.sensitivity([(1.62, 49.5e-6), (1.80, 50e-6), (1.98, 60e-6)])
    assert low > 1.9 and high > 1.8
    assert biasbench.sensitivity([(1.98, 50.5e-6), (1.62, 40e-6), (1.80, 50e-6)]) == pytest.approx(low)


def test_sensitivity_rejects_a_dead_point():
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.sensitivity([(1.62, 0.0), (1.80, 50e-6)])


def test_drift_sign_and_span():
    slope, span = biasbench.drift({-40.0: 52e-6, 27.0: 50e-6, 85.0: 48e-6})
    assert slope == pytest.approx(-8.0, abs=0.01)
    assert span == pytest.approx(8.0, abs=0.01)
    rising, _ = biasbench.drift({85.0: 52e-6, -40.0: 48e-6, 27.0: 50e-6})
    assert rising == pytest.approx(8.0, abs=0.01)


def test_drift_span_catches_a_hump():
    slope, span = biasbench.drift({-40.0: 50e-6, 27.0: 55e-6, 85.0: 50e-6})
    assert slope == 0.0
    assert span > 9.0


def test_drift_rejects_a_dead_output():
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.drift({-40.0: 0.0, 85.0: 50e-6})


def test_deck_puts_the_temperature_after_the_header(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    text = biasbench.deck(str(header), str(netlist), -40.0, 1.62)
    assert text.index(".temp -40") > text.index(f".include {header}")
    assert "Vsup vsup 0 1.62" in text


def test_deck_fails_without_its_header(tmp_path):
    with pytest.raises(FileNotFoundError):
        biasbench.deck(str(tmp_path / "none.spice"), str(tmp_path / "none2.spice"), 27.0, 1.8)


def test_temperature_names():
    assert biasbench.temp_name(-40.0) == "ivi_m40c_ua"
    assert biasbench.temp_name(85.0) == "ivi_85c_ua"
    assert not math.isnan(biasbench.drift({0.0: 1.0, 1.0: 1.0})[0])
