import numpy as np
import pytest

from nunloop import waves


def sine(freq, stop, step=1e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def square(freq, duty, stop, step=1e-12, high=1.8):
    time = np.arange(0.0, stop, step)
    frac = (time * freq) % 1.0
    return time, np.where(frac < duty, high, 0.0)


def test_rising_crossings_of_a_sine():
    time, value = sine(1e9, 10.5e-9)
    rises = waves.crossings(time, value, 0.0, "rise")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 1e-9), abs=1e-13)


def test_falling_edges_are_half_a_period_from_rising():
    time, value = sine(1e9, 10.5e-9)
    falls = waves.crossings(time, value, 0.0, "fall")
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_bad_edge_name_fails():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_catches_a_factor_of_two():
    time, value = sine(1.03e9, 20e-9)
    f = waves.frequency(waves.crossings(time, value, 0.0, "rise"))
    assert f == pytest.approx(1.03e9, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(waves.WaveError):
        waves.frequency([1e-9, 2e-9])


def test_duty_cycle_of_a_30_percent_square():
    time, value = square(1e9, 0.3, 50e-9)
    rises = waves.crossings(time, value, 0.9, "rise")
    falls = waves.crossings(time, value, 0.9, "fall")
    assert waves.duty_cycle(rises, falls, 40) == pytest.approx(30.0, abs=0.2)
    # swapped edges read the complement
    assert waves.duty_cycle(falls, rises, 40) == pytest.approx(70.0, abs=0.2)


def test_duty_cycle_needs_enough_cycles():
    time, value = square(1e9, 0.5, 5e-9)
    with pytest.raises(waves.WaveError):
        waves.duty_cycle(waves.crossings(time, value, 0.9, "rise"),
                         waves.crossings(time, value, 0.9, "fall"), 40)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    t, vec = waves.read_wrdata(path, ["a", "b"])
    assert vec["b"][-1] == pytest.approx(3e-9)
    assert t[-1] == pytest.approx(1e-9)


@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "columns.txt"])
def test_read_wrdata_fails_on_bad_input(case):
    path = f"tests/cases/{case}"
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["a", "b"])


def test_count_of_a_known_clock():
    time, value = square(0.85e9, 0.5, 45e-9, step=2e-12)
    f = waves.count_frequency(waves.crossings(time, value, 0.9, "rise"), 15e-9, 20)
    assert f == pytest.approx(0.85e9, rel=1e-4)


def test_count_ignores_the_settling_edges():
    # 0.5 GHz for the first 15 ns, 1.1 GHz after: the count sees only the second
    step = 1e-12
    time = np.arange(0.0, 45e-9, step)
    phase = np.where(time < 15e-9, 0.5e9 * time, 0.5e9 * 15e-9 + 1.1e9 * (time - 15e-9))
    value = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    f = waves.count_frequency(waves.crossings(time, value, 0.9, "rise"), 15e-9, 20)
    assert f == pytest.approx(1.1e9, rel=1e-4)


def test_count_of_a_dead_clock_fails():
    time = np.arange(0.0, 45e-9, 5e-12)
    with pytest.raises(waves.WaveError):
        waves.count_frequency(waves.crossings(time, np.full_like(time, 1.8), 0.9, "rise"), 15e-9, 20)


def test_count_of_a_clock_too_slow_for_its_window_fails():
    time, value = square(0.6e9, 0.5, 45e-9)
    with pytest.raises(waves.WaveError, match="20 cycles"):
        waves.count_frequency(waves.crossings(time, value, 0.9, "rise"), 15e-9, 20)
