import math
import shutil

import pytest

from nunloop import ripple


def run(root, corner, mhz, deg, extra=""):
    folder = root / "spec" / "supply_ripple" / f"{corner}_ripple_mhz_{mhz:.1f}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner} ripple_mhz={mhz:.1f}\n.param MC_MM_SWITCH=0\n"
                                         f".param vdd=1.8\n.param ripple_mhz={mhz:.1f}\n")
    text = "f_test_ghz = 0.8895\ncode = 2\n" + extra
    if deg is not None:
        text += f"ripple_mhz = {mhz:g}\nripple_lock_ns = 62.03\nripple_deg = {deg}\ncpu_s = 80\n"
    (folder / "command.log").write_text(text)
    return folder


def sweep(tmp_path, figures):
    for (corner, mhz), deg in figures.items():
        run(tmp_path, corner, mhz, deg)
    return ripple.read_sweep(str(tmp_path))


@pytest.mark.parametrize("order", [(12.5, 25.0), (25.0, 12.5)])
def test_worst_frequency_in_both_orders(tmp_path, order):
    runs = sweep(tmp_path, {("tt", 20.0): order[0], ("tt", 40.0): order[1], ("ss_cold", 20.0): 3.0,
                            ("ss_cold", 40.0): 1.5})
    lines, lost = ripple.table(runs, ["tt", "ss_cold"], [20.0, 40.0])
    worst_mhz = 40 if order[1] > order[0] else 20
    assert f"| tt | {worst_mhz} | 25.00 |" in lines
    assert "| ss_cold | 20 | 3.00 |" in lines
    assert "| tt | 20 | %.2f |" % order[0] in lines
    assert lost == []


def test_a_lost_lock_ranks_worst_and_is_listed(tmp_path):
    runs = sweep(tmp_path, {("tt", 10.0): "nan", ("tt", 70.0): 40.0})
    lines, lost = ripple.table(runs, ["tt"], [10.0, 70.0])
    assert "| tt | 10 | nan (no figure) |" in lines[-1:]
    assert lost == ["tt 10 MHz"]
    assert ripple.worst([(70.0, 40.0), (10.0, math.nan)])[0] == 10.0
    assert ripple.worst([(10.0, math.nan), (70.0, 40.0)])[0] == 10.0


def test_a_missing_run_fails(tmp_path):
    runs = sweep(tmp_path, {("tt", 10.0): 5.0})
    with pytest.raises(ripple.SweepError, match="tt 20 MHz"):
        ripple.table(runs, ["tt"], [10.0, 20.0])


def test_an_unfinished_run_fails(tmp_path):
    run(tmp_path, "tt", 10.0, None)
    with pytest.raises(ripple.SweepError, match="no ripple_mhz"):
        ripple.read_sweep(str(tmp_path))


def test_a_garbled_run_fails(tmp_path):
    folder = run(tmp_path, "tt", 10.0, None)
    shutil.copy("tests/cases/garbled_ripple.log", folder / "command.log")
    with pytest.raises(ripple.SweepError, match="unreadable"):
        ripple.read_sweep(str(tmp_path))


def test_command_exits_non_zero_on_an_empty_folder(tmp_path, capsys):
    assert ripple.main(["ripple", str(tmp_path), "tt", "10"]) == 1
    assert "no run at tt 10 MHz" in capsys.readouterr().err


def test_command_prints_the_table(tmp_path, capsys):
    sweep(tmp_path, {("tt", 10.0): 4.0, ("tt", 100.0): 2.0})
    assert ripple.main(["ripple", str(tmp_path), "tt", "10,100"]) == 0
    out = capsys.readouterr().out
    assert "| tt | 100 | 2.00 |" in out and "| tt | 10 | 4.00 |" in out.splitlines()[-1:]
