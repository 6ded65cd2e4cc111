import math

import numpy as np
import pytest

from nunloop import lockmeas
from nunloop.waves import WaveError

PERIOD = 1e-9


def settling_clock(start_deg, final_deg, tau_cycles, cycles):
    """Reference edges at k T; CLK edges lagging by an error that decays from start to final."""
    ref = np.arange(1, cycles + 1) * PERIOD
    err = final_deg + (start_deg - final_deg) * np.exp(-np.arange(cycles) / tau_cycles)
    return ref, ref + err / 360.0 * PERIOD, err


def test_lock_time_of_a_decaying_error():
    ref, clk, err = settling_clock(60.0, 20.0, 10.0, 200)
    times, errors = lockmeas.phase_errors(ref, clk, PERIOD)
    t_lock, final = lockmeas.lock_time(times, errors)
    # last cycle more than 5 deg from 20: 40 exp(-k/10) > 5, k < 20.79, so k = 20; lock at edge 21
    assert final == pytest.approx(20.0, abs=0.01)
    assert t_lock == pytest.approx(ref[21], abs=1e-15)


def test_a_lag_and_a_lead_give_opposite_errors():
    ref = np.arange(1, 101) * PERIOD
    lag = lockmeas.lock_time(*lockmeas.phase_errors(ref, ref + PERIOD / 12, PERIOD))[1]
    lead = lockmeas.lock_time(*lockmeas.phase_errors(ref, ref - PERIOD / 12 + PERIOD, PERIOD))[1]
    assert lag == pytest.approx(30.0, abs=0.01)
    assert lead == pytest.approx(330.0, abs=0.01)


def test_error_wrapping_through_zero_is_not_a_slip():
    ref = np.arange(1, 101) * PERIOD
    jitter = np.where(np.arange(100) % 2 == 0, 1.0, -1.0)  # +-1 deg about 0 deg
    clk = ref + (jitter % 360.0) / 360.0 * PERIOD
    t_lock, final = lockmeas.lock_time(*lockmeas.phase_errors(ref, clk, PERIOD))
    assert t_lock == pytest.approx(ref[0])
    assert (final + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=0.01)


def test_an_unlocked_clock_gives_nan():
    ref = np.arange(1, 301) * PERIOD
    clk = np.arange(1, 320) * PERIOD / 1.05  # 5 % fast: the phase slips every 20 cycles
    t_lock, _ = lockmeas.lock_time(*lockmeas.phase_errors(ref, clk, PERIOD))
    assert math.isnan(t_lock)


def test_cycles_without_clk_edges_count_as_unlocked():
    ref = np.arange(1, 201) * PERIOD
    clk = ref[60:] + 0.25 * PERIOD          # the ring starts late: 60 cycles with no CLK edge of their own
    t_lock, final = lockmeas.lock_time(*lockmeas.phase_errors(ref, clk, PERIOD))
    assert final == pytest.approx(90.0, abs=0.01)
    assert t_lock == pytest.approx(ref[60], abs=1e-15)


def test_too_few_cycles_fails():
    ref = np.arange(1, 21) * PERIOD
    with pytest.raises(WaveError):
        lockmeas.lock_time(*lockmeas.phase_errors(ref, ref + 0.1 * PERIOD, PERIOD))


def test_no_clk_fails():
    with pytest.raises(WaveError):
        lockmeas.phase_errors(np.arange(1, 10) * PERIOD, [], PERIOD)
