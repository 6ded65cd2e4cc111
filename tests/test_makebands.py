import math
import shutil

import pytest

from nunloop import bands, makebands

G = 1.14
F_TEST = {"tt": 0.85, "ss_cold": 0.87, "ff_hot": 0.97, "tt_rchi": 0.76, "tt_rclo": 0.98,
          "ss_rclo": 1.13, "ff_rchi": 0.79}
for _corner, _base in (("tt", 0.80), ("ss_cold", 0.70), ("ff_hot", 1.10)):
    F_TEST.update({f"{_corner}_sample_{n}": _base + 0.01 * n for n in range(1, makebands.SAMPLES + 1)})


def drift(temp, vdd):
    # +-2 % over temperature, +-1 % over supply
    return 1 + 0.02 * (temp - 22.5) / 62.5 + 0.01 * (vdd - 1.8) / 0.18


def law(part, temp, vdd, code):
    return F_TEST[part] * G ** (code - 1) * drift(temp, vdd)


def write_runs(root, skip=None, garble=None):
    """One part run a part, as signoff sim names them: parts/.../tt, samples/.../ss_cold_sample_3."""
    for part in sorted(makebands.expected_parts()):
        corner, _, sample = part.partition("_sample_")
        folder = root / ("samples" if sample else "parts") / "spec" / "part" / part
        if part == skip:
            continue
        folder.mkdir(parents=True)
        lines = [f"f_test_ghz = {F_TEST[part]:.5f}"]
        for temp in bands.TEMPS_C:
            for vdd in bands.SUPPLIES_V:
                for code in bands.CODES:
                    if (part, temp, vdd, code) == skip:
                        continue
                    lines.append(f"{bands.point_name(temp, vdd, code)} = {law(part, temp, vdd, code):.6f}")
        if part == garble:
            lines[-1] = lines[-1].split(" = ")[0] + " = 1.O5"
        (folder / "command.log").write_text("\n".join(lines) + "\ncpu_s = 200\n")
    for folder in ("parts", "samples"):
        netlists = root / folder / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        for cell in ("bias_gen", "csa_ring", "sky130_fd_sc_hd__inv_4"):
            (netlists / f"{cell}.schematic.spice").write_text("* netlist\n")


@pytest.mark.parametrize("run, part", [
    ("tt", "tt"),
    ("tt_sample_3", "tt_sample_3"),
    ("ss_cold_sample_10", "ss_cold_sample_10"),
    ("ff_hot_sample_1", "ff_hot_sample_1"),
    ("tt_rchi", "tt_rchi"),
    ("ss_rclo", "ss_rclo"),
])
def test_run_folders_name_their_part(run, part):
    assert makebands.part_name(run) == part


def test_a_run_of_no_known_corner_fails():
    with pytest.raises(SystemExit):
        makebands.part_name("sf_sample_2")


def test_the_point_names_are_figures_and_distinct():
    names = {bands.point_name(t, v, c) for t in bands.TEMPS_C for v in bands.SUPPLIES_V for c in bands.CODES}
    assert len(names) == 32 and all(name.isidentifier() for name in names)
    assert bands.point_name(-40.0, 1.62, 3) == "f_m40c_162v_code3_ghz"
    assert bands.point_name(85.0, 1.98, 0) == "f_p85c_198v_code0_ghz"


def test_the_population_is_read_part_by_part(tmp_path):
    write_runs(tmp_path)
    parts, cpu = makebands.read_parts(str(tmp_path))
    assert len(parts) == 7 + 3 * makebands.SAMPLES
    assert cpu == pytest.approx(len(parts) * 200)
    found = {p["name"]: p for p in parts}
    sample = found["ss_cold_sample_4"]
    assert sample["f_test"] == pytest.approx(0.74)
    points = {(t, v, c): f for t, v, c, f in sample["free"]}
    assert len(points) == 32
    assert points[(-40.0, 1.62, 3)] == pytest.approx(law("ss_cold_sample_4", -40, 1.62, 3), abs=2e-6)
    assert points[(85.0, 1.98, 0)] == pytest.approx(law("ss_cold_sample_4", 85, 1.98, 0), abs=2e-6)
    assert points[(85.0, 1.98, 0)] != pytest.approx(points[(-40.0, 1.62, 0)])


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
    # the outer thresholds are the end codes' reach, not the population's spread
    assert rows[0][1] == pytest.approx(0.9 / (G ** 2 * lo), rel=1e-5)
    assert rows[-1][2] == pytest.approx(1.1 / (hi / G), rel=1e-5)


def test_each_end_s_reach_is_its_nominal_error_plus_3_sigma(tmp_path, capsys):
    write_runs(tmp_path)
    parts, _ = makebands.read_parts(str(tmp_path))
    table, windows = bands.build_table(parts)
    # slow end: ss_cold (0.87) at -40 C, 1.62 V on the code the cold range gives it at 1.03 GHz
    code = bands.lookup(table, "cold", 1.03e9, 0.87e9)
    error, three_sigma, total = makebands.end_reach(table, windows, parts, makebands.ENDS[0])
    assert error == pytest.approx(abs(law("ss_cold", -40, 1.62, code) - 1.03) / 1.03 * 100, rel=1e-4)
    samples = [0.70 + 0.01 * n for n in range(1, makebands.SAMPLES + 1)]
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((f - mean) ** 2 for f in samples) / (len(samples) - 1))
    assert three_sigma == pytest.approx(300 * sigma / mean, rel=1e-6)
    assert total == pytest.approx(error + three_sigma)
    assert "slow end" in capsys.readouterr().out


def test_a_nominal_part_outside_the_table_has_no_error(tmp_path):
    write_runs(tmp_path)
    parts, _ = makebands.read_parts(str(tmp_path))
    table, windows = bands.build_table(parts)
    far = [dict(p, f_test=5.0) if p["name"] == "ff_hot" else p for p in parts]
    error, _three_sigma, total = makebands.end_reach(table, windows, far, makebands.ENDS[1])
    assert math.isnan(error) and math.isnan(total)


@pytest.mark.parametrize("skip", [
    "tt_sample_7",
    "ff_hot_sample_10",
    ("ff_rchi", 30.0, 1.62, 1),
    ("ss_cold_sample_2", 85.0, 1.98, 2),
])
def test_a_missing_run_or_figure_fails(tmp_path, skip):
    write_runs(tmp_path, skip=skip)
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))


def test_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, garble="tt_rclo")
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))


def test_a_run_twice_fails(tmp_path):
    write_runs(tmp_path)
    shutil.copytree(tmp_path / "parts" / "spec" / "part" / "tt",
                    tmp_path / "samples" / "spec" / "part" / "tt")
    with pytest.raises(SystemExit):
        makebands.read_parts(str(tmp_path))
