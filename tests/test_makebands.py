import shutil

import pytest

from nunloop import bands, makebands

G = 1.14
F_TEST = {"tt": 0.85, "ss_cold": 0.87, "ff_hot": 0.97, "tt_rchi": 0.76, "tt_rclo": 0.98,
          "ss_rclo": 1.13, "ff_rchi": 0.79}
F_TEST.update({f"tt_sample_{n}": 0.80 + 0.01 * n for n in range(1, makebands.SAMPLES + 1)})


def drift(temp, vdd):
    # +-2 % over temperature, +-1 % over supply
    return 1 + 0.02 * (temp - 22.5) / 62.5 + 0.01 * (vdd - 1.8) / 0.18


def law(part, temp, vdd, code):
    return F_TEST[part] * G ** (code - 1) * drift(temp, vdd)


def run_folder(corner, sample, temp=None, vdd=None):
    name = corner
    if temp is not None:
        name += f"_temp_{float(temp)}_vdd_{vdd}"
    if sample:
        name += f"_sample_{sample}"
    return name


def write_runs(root, skip=None, garble=None):
    parts = [(c, 0) for c in makebands.CORNERS] + [("tt", n) for n in range(1, makebands.SAMPLES + 1)]
    for corner, sample in parts:
        part = corner + (f"_sample_{sample}" if sample else "")
        count = root / ("count_mc" if sample else "count") / "spec" / "f_free" / run_folder(corner, sample)
        if ("count", part) != skip:
            count.mkdir(parents=True)
            (count / "command.log").write_text(f"f_ghz = {F_TEST[part]:.5f}\ncpu_s = 8\n")
        for temp in makebands.TEMPS_C:
            for vdd in makebands.SUPPLIES_V:
                folder = (root / ("free_mc" if sample else "free") / "spec" / "free_run"
                          / run_folder(corner, sample, temp, vdd))
                if (part, temp, vdd) == skip:
                    continue
                folder.mkdir(parents=True)
                lines = [f"temp_c = {temp}", f"vdd_v = {vdd}"]
                lines += [f"f{c}_ghz = {law(part, temp, vdd, c):.6f}" for c in bands.CODES
                          if (part, temp, vdd, c) != skip]
                if (part, temp, vdd) == garble:
                    lines[-1] = "f3_ghz = 1.O5"
                (folder / "command.log").write_text("\n".join(lines) + "\ncpu_s = 20\n")
    for folder in ("count", "free"):
        netlists = root / folder / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        for cell in ("bias_gen", "csa_ring", "sky130_fd_sc_hd__inv_4"):
            (netlists / f"{cell}.schematic.spice").write_text("* netlist\n")


@pytest.mark.parametrize("run, part", [
    ("tt", "tt"),
    ("tt_sample_3", "tt_sample_3"),
    ("tt_temp_-40.0_vdd_1.62", "tt"),
    ("tt_temp_85.0_vdd_1.98_sample_10", "tt_sample_10"),
    ("tt_rchi_temp_20.0_vdd_1.62", "tt_rchi"),
    ("ss_cold", "ss_cold"),
    ("ss_rclo_temp_-40.0_vdd_1.98", "ss_rclo"),
])
def test_run_folders_name_their_part(run, part):
    assert makebands.part_name(run) == part


def test_a_run_of_no_known_corner_fails():
    with pytest.raises(SystemExit):
        makebands.part_name("sf_temp_27.0_vdd_1.8")


def test_the_population_is_read_part_by_part(tmp_path):
    write_runs(tmp_path)
    parts, cpu = makebands.read_parts(str(tmp_path))
    assert len(parts) == 7 + makebands.SAMPLES
    assert cpu == pytest.approx(17 * 8 + 17 * 8 * 20)
    found = {p["name"]: p for p in parts}
    sample = found["tt_sample_4"]
    assert sample["f_test"] == pytest.approx(0.84)
    points = {(t, v, c): f for t, v, c, f in sample["free"]}
    assert points[(-40.0, 1.62, 3)] == pytest.approx(law("tt_sample_4", -40, 1.62, 3), abs=2e-6)
    assert points[(85.0, 1.98, 0)] == pytest.approx(law("tt_sample_4", 85, 1.98, 0), abs=2e-6)


def test_thresholds_from_the_population_have_the_known_answer(tmp_path):
    write_runs(tmp_path)
    parts, _ = makebands.read_parts(str(tmp_path))
    table, windows = bands.build_table(parts)
    # cold: -40 to 30 C; f / f_test = G^(c-1) drift, least at -40 C 1.62 V, greatest at 30 C 1.98 V
    lo, hi = drift(-40, 1.62), drift(30, 1.98)
    assert windows["cold"][2] == pytest.approx((G * lo, G * hi), rel=1e-5)
    t12 = 2 * 1.00 / (lo + G * hi)
    rows = table[("cold", 1.00)]
    assert [r for r in rows if r[0] == 1][0][1] == pytest.approx(t12, rel=1e-5)
    assert rows[0][1] == pytest.approx(0.76 * 0.98)
    assert rows[-1][2] == pytest.approx(1.13 * 1.02)


@pytest.mark.parametrize("skip", [
    ("count", "tt_sample_7"),
    ("ff_rchi", 30, 1.62),
    ("tt_sample_2", 85, 1.98, 2),
])
def test_a_missing_run_or_figure_fails(tmp_path, skip):
    write_runs(tmp_path, skip=skip)
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))


def test_a_run_twice_fails(tmp_path):
    write_runs(tmp_path)
    shutil.copytree(tmp_path / "free" / "spec" / "free_run" / "tt_temp_20.0_vdd_1.62",
                    tmp_path / "free_mc" / "spec" / "free_run" / "tt_temp_20.0_vdd_1.62")
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))


def test_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, garble=("tt", 20, 1.98))
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))
    with pytest.raises(SystemExit):
        makebands.read_figures("tests/cases/garbled_command.log")


def test_netlists_are_named_with_their_view(tmp_path):
    write_runs(tmp_path)
    assert makebands.netlists(str(tmp_path), ["bias_gen", "csa_ring"]) == \
        "bias_gen (schematic), csa_ring (schematic)"
    (tmp_path / "free" / "netlists" / "csa_ring.schematic.spice").rename(
        tmp_path / "free" / "netlists" / "csa_ring.extracted.spice")
    with pytest.raises(SystemExit):
        makebands.netlists(str(tmp_path), ["bias_gen", "csa_ring"])
    with pytest.raises(SystemExit):
        makebands.netlists(str(tmp_path), ["bias_gen", "csa_ring", "vi_conv"])


def test_the_populations_sign_off_corners_are_the_locked_ones():
    cells = makebands.check_corners()
    assert "csa_ring" in cells
