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


def grid(function, stop=400e-9, step=0.05e-9):
    count = int(round(stop / step))
    return [(k * step, function(k * step)) for k in range(count + 1)]


def stepped(t):
    # 50 uA; +4 % for the 1 ns edge at 20 ns, then +0.7 % decaying; mirrored at 120 ns
    base = 50e-6
    if 20e-9 <= t < 21e-9:
        return base * 1.04
    if 21e-9 <= t < 120e-9:
        return base * (1 + 0.007 * math.exp(-(t - 21e-9) / 10e-9))
    if 120e-9 <= t < 121e-9:
        return base * 0.96
    if 121e-9 <= t < 220e-9:
        return base * (1 - 0.007 * math.exp(-(t - 121e-9) / 10e-9))
    return base


def test_supply_glitch_of_a_known_edge_and_tail():
    peak, tail = biasbench.supply_glitch(grid(stepped), (20e-9, 120e-9, 220e-9))
    assert peak == pytest.approx(4.0, abs=0.01)
    # 5 ns after the edge the tail is 0.7 % e^(-4/10)
    assert tail == pytest.approx(0.7 * math.exp(-0.4), abs=0.01)


def test_supply_glitch_takes_the_worst_edge_in_both_orders():
    def larger_fall(t):
        value = stepped(t)
        return 50e-6 * 0.90 if 120e-9 <= t < 121e-9 else value

    def larger_rise(t):
        value = stepped(t)
        return 50e-6 * 1.10 if 20e-9 <= t < 21e-9 else value

    assert biasbench.supply_glitch(grid(larger_fall), (20e-9, 120e-9, 220e-9))[0] == pytest.approx(10.0)
    assert biasbench.supply_glitch(grid(larger_rise), (20e-9, 120e-9, 220e-9))[0] == pytest.approx(10.0)


def test_step_answer_of_a_first_order_rise():
    def answer(t):
        return 50e-6 - (0.0 if t < 220e-9 else 1e-6 * (1 - math.exp(-(t - 220e-9) / 10e-9)))

    overshoot, settle = biasbench.step_answer(grid(answer), 220e-9, 400e-9)
    assert overshoot == pytest.approx(0.0, abs=0.01)
    # within 5 % after tau ln 20 = 29.96 ns, whatever the change's sign
    assert settle == pytest.approx(10e-9 * math.log(20), abs=0.1e-9)


def test_step_answer_sees_ringing():
    def ringing(t):
        if t < 220e-9:
            return 50e-6
        x = t - 220e-9
        return 50e-6 + 1e-6 * (1 - math.exp(-x / 20e-9) * math.cos(2 * math.pi * x / 40e-9))

    overshoot, settle = biasbench.step_answer(grid(ringing), 220e-9, 400e-9)
    # the first peak of e^(-a x) cos(b x) lies where tan(b x) = -a / b
    a, b = 1 / 20e-9, math.pi / 20e-9
    x = (math.pi - math.atan(a / b)) / b
    assert overshoot == pytest.approx(100 * math.exp(-a * x) * math.cos(math.atan(a / b)), rel=0.01)
    assert settle > 50e-9


def test_samples_fail_when_garbled_short_or_out_of_order():
    good = "\n".join(f"{k * 1e-9:.6e} {50e-6:.6e}" for k in range(20))
    assert len(biasbench.read_samples(good)) == 20
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.read_samples(good.replace("5.000000e-05", "5.0OO000e-05", 1))
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.read_samples("\n".join(good.splitlines()[:5]))
    lines = good.splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.read_samples("\n".join(lines))


def test_step_answer_fails_when_nothing_moved():
    with pytest.raises(biasbench.BiasBenchError):
        biasbench.step_answer(grid(lambda t: 50e-6), 220e-9, 400e-9)


def test_transient_deck_steps_the_supply_and_kicks_the_core(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    text = biasbench.transient_deck(str(header), str(netlist), 27.0, 1.8, str(tmp_path / "x.data"))
    assert "PWL(0 1.8 2e-08 1.8 2.1e-08 1.85 1.2e-07 1.85 1.21e-07 1.8)" in text
    assert "Ikick 0 xbias.x" in text
    assert text.count("Xbias vdd 0 ipd ivi ibuf bias_gen") == 1
    assert "XDb lb lb 0 0" in text
