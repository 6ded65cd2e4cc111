import math

import pytest

from nunloop import bands


def points(fmap):
    """fmap: {(process, code): f at every temperature}; both supplies and four temperatures."""
    out = []
    for (process, code), f in fmap.items():
        for temp in (-40, 20, 30, 85):
            for vdd in (1.62, 1.98):
                out.append((process, temp, vdd, code, f(temp, vdd)))
    return out


def test_host_rule_at_power_up():
    assert bands.power_up_range(24.9) == "cold"
    assert bands.power_up_range(25.0) == "hot"
    assert bands.power_up_range(-40) == "cold"
    assert bands.power_up_range(85) == "hot"


def test_hysteresis_band_allows_both_codes():
    assert bands.running_ranges(25) == ["cold", "hot"]
    assert bands.running_ranges(20) == ["cold"]
    assert bands.running_ranges(30) == ["hot"]


def test_lookup_fails_on_a_missing_entry():
    table = {("tt", "hot", 1.0): 1}
    assert bands.lookup(table, "tt", "hot", 1.00e9) == 1
    with pytest.raises(bands.BandTableError):
        bands.lookup(table, "tt", "cold", 1.00e9)
    with pytest.raises(bands.BandTableError):
        bands.lookup(table, "ss", "hot", 1.00e9)
    with pytest.raises(bands.BandTableError):
        bands.lookup(table, "tt", "hot", 1.03e9)


def test_choose_takes_the_least_worst_error_in_both_orders():
    rising = {("tt", c): (lambda t, v, c=c: 0.87 + 0.1 * c) for c in bands.CODES}
    code, worst = bands.choose(points(rising), "tt", "hot", 1.00)
    assert code == 1 and worst == pytest.approx(3.0)
    falling = {("tt", c): (lambda t, v, c=c: 1.17 - 0.1 * c) for c in bands.CODES}
    code, worst = bands.choose(points(falling), "tt", "hot", 1.00)
    assert code == 2 and worst == pytest.approx(3.0)


def test_choose_judges_by_the_worst_point_of_the_range():
    # code 0 is exact at 20 C but 20 % off at 85 C; code 1 is 4 % off everywhere
    fmap = {("tt", 0): lambda t, v: 1.0 if t <= 20 else 1.2,
            ("tt", 1): lambda t, v: 1.04,
            ("tt", 2): lambda t, v: 1.3,
            ("tt", 3): lambda t, v: 1.4}
    assert bands.choose(points(fmap), "tt", "hot", 1.00)[0] == 1
    assert bands.choose(points(fmap), "tt", "cold", 1.00)[0] == 1
    fmap[("tt", 0)] = lambda t, v: 1.0 if t <= 30 else 1.2
    assert bands.choose(points(fmap), "tt", "cold", 1.00)[0] == 0


def test_a_dead_point_never_wins():
    fmap = {("ss", c): (lambda t, v, c=c: math.nan if c == 1 else 0.5 + 0.3 * c) for c in bands.CODES}
    code, _ = bands.choose(points(fmap), "ss", "cold", 1.00)
    assert code == 2


def test_table_round_trip(tmp_path):
    fmap = {(p, c): (lambda t, v, c=c: 0.79 + 0.07 * c) for p in bands.PROCESSES for c in bands.CODES}
    path = tmp_path / "bands.csv"
    bands.write_table(path, points(fmap), "a test")
    table = bands.read_table(path)
    assert len(table) == 18
    assert bands.code_at_power_up(table, "ss", -40, 0.97e9) == 3


@pytest.mark.parametrize("case", ["missing_bands.csv", "garbled_bands.csv"])
def test_bad_table_fails(case):
    with pytest.raises(bands.BandTableError):
        bands.read_table(f"tests/cases/{case}")
