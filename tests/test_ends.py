import math
import statistics

import pytest

from nunloop import bands, ends


def write(root, corner, number, f_test, err=None, text=None):
    run = root / "spec" / "band_fit" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    if text is None:
        text = f"f_test_ghz = {f_test}\n"
        if err is None:
            text += (f"band_fit: f_test {f_test:.4f} GHz {bands.NO_CODE} (0.7 to 1.2 GHz for the cold "
                     f"range at 1.03 GHz): no code\n")
        else:
            text += f"f3_ghz = 0.99\nerr_pct = {err}\ncpu_s = 25\n"
    (run / "command.log").write_text(text)


def population(root, slow_errors=(3.0, 9.5, 4.0), fast_errors=(8.0, 2.0, None)):
    for k, err in enumerate(slow_errors, 1):
        write(root, "slow_edge", k, 0.70 + 0.02 * k, err)
    for k, err in enumerate(fast_errors, 1):
        write(root, "fast_edge", k, 1.10 + 0.04 * k, err)


def test_known_spread_and_worst_in_both_orders(tmp_path):
    for errors in ((3.0, 9.5, 4.0), (9.5, 3.0, 4.0)):
        root = tmp_path / "-".join(map(str, errors))
        population(root, slow_errors=errors)
        found = ends.read_runs(str(root))
        n, outside, spread, worst, which = ends.summary(found["slow_edge"])
        f_tests = [0.72, 0.74, 0.76]
        assert (n, outside) == (3, 0)
        assert spread == pytest.approx(statistics.stdev(f_tests) / statistics.mean(f_tests) * 100)
        assert worst == 9.5 and which == errors.index(9.5) + 1


def test_a_sample_outside_the_table_is_counted_as_failed(tmp_path):
    population(tmp_path)
    n, outside, _spread, worst, which = ends.summary(ends.read_runs(str(tmp_path))["fast_edge"])
    assert (n, outside, worst, which) == (3, 1, 8.0, 1)


def test_an_end_with_every_sample_outside_has_no_worst(tmp_path):
    population(tmp_path, fast_errors=(None, None))
    n, outside, _spread, worst, which = ends.summary(ends.read_runs(str(tmp_path))["fast_edge"])
    assert (n, outside, which) == (2, 2, None) and math.isnan(worst)


def test_the_report_prints_each_sample_and_its_failure(tmp_path, capsys):
    population(tmp_path)
    ends.report(ends.read_runs(str(tmp_path)))
    out = capsys.readouterr().out
    assert "fast_edge: 3 samples, 1 outside the table" in out
    assert "f_test 1.22000 GHz  no code" in out
    assert "worst free-running error of a coded sample 9.50 % (sample 2)" in out


@pytest.mark.parametrize("text", [
    "f_test_ghz = 0.71\ncpu_s = 20\n",                  # no error figure and no word of the table
    "err_pct = 4.2\n",                                  # no f_test
    "f_test_ghz = 0.71\nerr_pct = 4.O2\n",              # garbled
    "f_test_ghz = 0.71\nerr_pct = nan\n",               # no number
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text):
    population(tmp_path)
    write(tmp_path, "slow_edge", 9, 0.71, text=text)
    with pytest.raises(ends.EndsError):
        ends.read_runs(str(tmp_path))


def test_a_run_of_another_corner_or_without_its_log_fails(tmp_path):
    population(tmp_path)
    write(tmp_path, "tt", 1, 0.9, 3.0)
    with pytest.raises(ends.EndsError):
        ends.read_runs(str(tmp_path))
    other = tmp_path / "other"
    population(other)
    (other / "spec" / "band_fit" / "slow_edge_sample_7").mkdir()
    with pytest.raises(ends.EndsError):
        ends.read_runs(str(other))


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ends.EndsError):
        ends.read_runs(str(tmp_path))
    assert ends.main(["ends", str(tmp_path)]) == 1
