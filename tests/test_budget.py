import os

import pytest

from nunloop import budget

CONFIG = """
include = "{limits}"
[[spec]]
name = "lock_mismatch"
figure = "lock.lock_ns"
max = 200
[[fault]]
name = "leg_cut"
patch = "tests/faults/x.patch"
fails = "spec:bias_startup"
"""
LIMITS = """
[[spec]]
name = "lock_time"
figure = "lock.lock_ns"
max = 200
[[spec]]
name = "f_ring"
figure = "ring_free.f_ghz"
min = 1
"""


def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "c.toml"
    path.write_text(CONFIG.format(limits=limits))
    return str(path)


def command_run(root, bench, run, cpu=None, extra=""):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    text = "lock_ns = 90\n" + ("" if cpu is None else f"cpu_s = {cpu}\n") + extra
    (folder / "command.log").write_text(text)
    return folder


def deck_run(root, bench, run, seconds, start=1_000_000.0):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, t in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (t, t))
    return folder


def test_known_minutes_by_cpu_s_and_by_wall_time(tmp_path):
    root = tmp_path / "nunloop"
    command_run(root, "lock", "tt_fref_1e9", 60)
    command_run(root, "lock", "ss_cold_fref_1e9", 120)
    deck_run(root, "ring_free", "tt", 30)
    deck_run(root, "ring_free", "ff_hot", 90)
    lines, grand = budget.table([(str(root), config(tmp_path))])
    text = "\n".join(lines)
    assert "| nunloop | lock | lock_time, lock_mismatch | 2 | 3.0 | cpu_s |" in text
    assert "| nunloop | ring_free | f_ring | 2 | 2.0 | wall |" in text
    assert grand == pytest.approx(5.0)


def test_a_command_bench_without_cpu_s_counts_its_wall_time(tmp_path):
    root = tmp_path / "nunloop"
    folder = command_run(root, "lock", "tt", None)
    (folder / "command.log.cmd").write_text("cmd\n")
    os.utime(folder / "command.log.cmd", (100.0, 100.0))
    os.utime(folder / "command.log", (145.0, 145.0))
    assert budget.run_seconds(str(folder)) == (45.0, "wall")


def test_fault_runs_are_counted_under_their_fault(tmp_path):
    root = tmp_path / "nunloop"
    command_run(root, "lock", "tt", 60)
    command_run(root / "faults" / "leg_cut" / "run", "startup", "tt", 30)
    wrapper = root / "faults" / "leg_cut"
    (wrapper / "run.log").write_text("signoff's log of the fault's run\n")
    os.utime(wrapper / "run.log", (10.0, 10.0))
    (wrapper / "patch.log").write_text("patched\n")
    os.utime(wrapper / "patch.log", (5000.0, 5000.0))
    lines, grand = budget.table([(str(root), config(tmp_path))])
    assert any("| startup | fault leg_cut (spec:bias_startup) | 1 | 0.5 |" in line for line in lines)
    assert grand == pytest.approx(1.5)


@pytest.mark.parametrize("cpu", ["6O", "nan", "-3"])
def test_a_garbled_cpu_figure_fails(tmp_path, cpu):
    root = tmp_path / "nunloop"
    command_run(root, "lock", "tt", cpu)
    with pytest.raises(budget.BudgetError):
        budget.table([(str(root), config(tmp_path))])


def test_an_empty_or_missing_run_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(budget.BudgetError):
        budget.table([(str(tmp_path / "empty"), config(tmp_path))])
    with pytest.raises(budget.BudgetError):
        budget.table([(str(tmp_path / "none"), config(tmp_path))])
    assert budget.main(["budget", str(tmp_path / "none"), config(tmp_path)]) == 1
    assert budget.main(["budget", str(tmp_path / "none")]) == 2
