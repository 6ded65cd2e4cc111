import shutil

import pytest

from nunloop import bands, makebands

BASE = {"tt": 1.0, "ss_cold": 0.8, "ff_hot": 1.2}


def law(corner, temp, vdd, code):
    return BASE[corner] * (1 + 0.0005 * temp) * (vdd / 1.8) ** 0.1 * 1.15 ** (code - 1)


def write_sweep(root, skip=None):
    for corner in BASE:
        for temp in makebands.TEMPS_C:
            for vdd in makebands.SUPPLIES_V:
                folder = root / "spec" / "free_run" / f"{corner}_temp_{float(temp)}_vdd_{vdd}"
                folder.mkdir(parents=True)
                lines = [f"temp_c = {temp}", f"vdd_v = {vdd}"]
                lines += [f"f{c}_ghz = {law(corner, temp, vdd, c):.5f}" for c in bands.CODES
                          if (corner, temp, vdd, c) != skip]
                (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_sweep_is_read_with_each_corner_as_its_process(tmp_path):
    write_sweep(tmp_path)
    points = makebands.read_points(str(tmp_path))
    assert len(points) == 3 * 4 * 2 * 4
    found = {(p, t, v, c): f for p, t, v, c, f in points}
    assert found[("ss", -40.0, 1.62, 3)] == pytest.approx(law("ss_cold", -40, 1.62, 3), abs=1e-5)
    assert found[("ff", 85.0, 1.98, 0)] == pytest.approx(law("ff_hot", 85, 1.98, 0), abs=1e-5)


def test_table_from_a_sweep_picks_the_nearest_codes(tmp_path):
    write_sweep(tmp_path)
    points = makebands.read_points(str(tmp_path))
    # ss runs 20 % slow: two steps of 15 % up bring it nearest 1.00 GHz; ff runs 20 % fast
    assert bands.choose(points, "ss", "cold", 1.00)[0] == 3
    assert bands.choose(points, "ff", "hot", 1.00)[0] == 0
    assert bands.choose(points, "tt", "hot", 1.00)[0] == 1


def test_a_missing_figure_fails(tmp_path):
    write_sweep(tmp_path, skip=("tt", 85, 1.98, 2))
    with pytest.raises(SystemExit):
        makebands.read_points(str(tmp_path))


def test_a_missing_run_fails(tmp_path):
    write_sweep(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "free_run" / "ff_hot_temp_30.0_vdd_1.62")
    with pytest.raises(SystemExit):
        makebands.read_points(str(tmp_path))


def test_a_garbled_figure_fails():
    with pytest.raises(SystemExit):
        makebands.read_figures("tests/cases/garbled_command.log")
