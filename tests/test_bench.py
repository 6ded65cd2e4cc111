import math

import numpy as np
import pytest

from nunloop import bench, lockmeas, waves


def locked_run(fref=1e9, lag_deg=30.0, current=2e-3, vdd=1.8, duty=0.5, stop=120e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    vref = np.sin(2 * np.pi * fref * time)
    frac = (time * fref - lag_deg / 360.0) % 1.0
    clk = np.where(frac < duty, vdd, 0.0)
    vec = {"vref": vref, "clk": clk, "isup": np.full_like(time, current),
           "vsup": np.full_like(time, vdd), "vctl": np.zeros_like(time)}
    return time, vec


def test_measure_lock_on_a_clean_lock():
    time, vec = locked_run(lag_deg=30.0, current=2e-3, duty=0.4)
    result = bench.measure_lock(time, vec, 1e9, 1.8)
    assert result["lock_ns"] == pytest.approx(1.0, abs=0.01)
    assert result["final_phase_deg"] == pytest.approx(30.0, abs=1.0)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert result["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert result["f_clk_ghz"] == pytest.approx(1.0, rel=1e-3)


def test_measure_lock_with_a_dead_clock_is_nan():
    time, vec = locked_run()
    vec["clk"] = np.zeros_like(time)
    result = bench.measure_lock(time, vec, 1e9, 1.8)
    assert math.isnan(result["lock_ns"]) and math.isnan(result["power_mw"])


def test_measure_lock_on_a_short_run_fails():
    time, vec = locked_run(stop=20e-9)
    with pytest.raises(Exception):
        bench.measure_lock(time, vec, 1e9, 1.8)


def test_sensitivity_of_a_linear_supply_law():
    # f = f0 (V / 1.8)^0.2 has a sensitivity of 0.2 everywhere
    supplies = [1.62, 1.80, 1.98]
    freqs = [1e9 * (v / 1.8) ** 0.2 for v in supplies]
    assert bench.sensitivity(supplies, freqs) == pytest.approx(0.2, abs=0.005)


def test_sensitivity_picks_the_worst_step_in_both_orders():
    up = bench.sensitivity([1.62, 1.80, 1.98], [0.90e9, 1.00e9, 1.01e9])
    down = bench.sensitivity([1.62, 1.80, 1.98], [0.99e9, 1.00e9, 1.10e9])
    assert up == pytest.approx(down, rel=0.06)
    assert up > 0.9


def test_sensitivity_rejects_a_dead_point():
    with pytest.raises(bench.BenchError):
        bench.sensitivity([1.62, 1.80], [math.nan, 1e9])
    with pytest.raises(bench.BenchError):
        bench.sensitivity([1.62], [1e9])


def test_lock_window_constant_is_the_specifications():
    assert lockmeas.LOCK_WINDOW_DEG == 5.0 and lockmeas.FINAL_CYCLES == 40


def test_production_count_on_a_known_clock():
    # the count's window: 20 cycles after 15 ns, within the count deck's 45 ns
    for freq in (0.70e9, 0.85e9, 1.20e9):
        time = np.arange(0.0, bench.COUNT_NS * 1e-9, 2e-12)
        clk = np.where((time * freq + 0.3) % 1.0 < 0.5, bench.COUNT_VDD, 0.0)
        assert bench.measure_count(time, clk) == pytest.approx(freq, rel=1e-4)


def test_production_count_of_a_dead_clock_fails():
    time = np.arange(0.0, bench.COUNT_NS * 1e-9, 5e-12)
    with pytest.raises(waves.WaveError):
        bench.measure_count(time, np.zeros_like(time))


def test_production_count_conditions_are_the_plans():
    assert (bench.COUNT_CODE, bench.COUNT_VDD, bench.COUNT_TEMP_C) == (1, 1.80, 25.0)
    assert (bench.COUNT_SETTLE_NS, bench.COUNT_CYCLES) == (15.0, 20)
