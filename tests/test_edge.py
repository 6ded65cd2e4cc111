import math
import os
import shutil

import numpy as np
import pytest

from nunloop import deck, disturb, waves

FREF = 1.00e9
STEP = 1e-12
T_EDGE = disturb.DISTURB_NS * 1e-9
QUIET = disturb.QUIET_NS * 1e-9


def ref_wave(stop):
    time = np.arange(0.0, stop, STEP)
    return time, np.sin(2 * np.pi * FREF * time)


def node_wave(time, delay_before, delay_after, low=1.1, high=1.5, high_after=0.5):
    """A node between `low` and `high` with 40 ps ramps, its rising crossing of its mid level `delay`
    after REF's rising edge; from T_EDGE on its delay and its high fraction may change."""
    points_t, points_v = [], []
    for n in range(int(time[-1] * FREF) + 2):
        start = n / FREF
        delay, high_frac = (delay_before, 0.5) if start < T_EDGE else (delay_after, high_after)
        rise = start + delay
        fall = rise + high_frac / FREF
        points_t += [rise - 40e-12, rise + 40e-12, fall - 40e-12, fall + 40e-12]
        points_v += [low, high, high, low]
    return np.interp(time, points_t, points_v)


def test_node_phase_of_a_known_delay():
    time, ref = ref_wave(260e-9)
    node = node_wave(time, 100e-12, 150e-12)
    edges = waves.crossings(time, ref, 0.0, "rise")
    times, rel = disturb.node_phase(time, node, edges, 1 / FREF, T_EDGE, QUIET)
    before = (times >= T_EDGE - QUIET) & (times < T_EDGE)
    after = times >= T_EDGE + 2e-9
    assert rel[before] == pytest.approx(np.zeros(before.sum()), abs=0.1)
    # 50 ps later at 1 GHz: +18 deg, later is positive
    assert rel[after] == pytest.approx(np.full(after.sum(), 18.0), abs=0.2)


def test_node_phase_reads_rising_edges_not_falling():
    """After the edge only the high time changes: the rising edges stay, the falling ones move 90 deg."""
    time, ref = ref_wave(260e-9)
    node = node_wave(time, 100e-12, 100e-12, high_after=0.25)
    edges = waves.crossings(time, ref, 0.0, "rise")
    times, rel = disturb.node_phase(time, node, edges, 1 / FREF, T_EDGE, QUIET)
    assert np.max(np.abs(rel[times >= T_EDGE + 2e-9])) < 0.2


def test_node_phase_uses_the_nodes_own_mid_level():
    time, ref = ref_wave(260e-9)
    node = node_wave(time, 100e-12, 100e-12, low=1.3, high=1.5)
    assert disturb.mid_level(time, node, T_EDGE - QUIET, T_EDGE) == pytest.approx(1.4, abs=1e-3)
    edges = waves.crossings(time, ref, 0.0, "rise")
    times, rel = disturb.node_phase(time, node, edges, 1 / FREF, T_EDGE, QUIET)
    assert len(times) > 200


def test_a_flat_node_fails():
    time, ref = ref_wave(260e-9)
    with pytest.raises(waves.WaveError):
        disturb.mid_level(time, np.full(len(time), 0.9), T_EDGE - QUIET, T_EDGE)


def test_relative_phase_sign_and_wrap():
    """Phases near 0/360 fold about their quiet mean; earlier edges read negative."""
    times = np.arange(150, 260) * 1e-9
    errors = np.where(times < T_EDGE, 359.0, 354.0)
    rel, before, after = disturb.relative_phase(times, errors, T_EDGE, QUIET)
    assert rel[before] == pytest.approx(np.zeros(before.sum()))
    assert rel[after] == pytest.approx(np.full(after.sum(), -5.0))
    errors = np.where(times < T_EDGE, 1.0, 357.0)
    rel, _, after = disturb.relative_phase(times, errors, T_EDGE, QUIET)
    assert rel[after] == pytest.approx(np.full(after.sum(), -4.0))


def test_cycle_means_of_a_stepped_current_with_ripple():
    time = np.arange(0.0, 40e-9, STEP)
    current = 300e-6 + 50e-6 * np.sin(2 * np.pi * 1e9 * time) + np.where(time >= 20e-9, 6e-6, 0.0)
    edges = np.arange(0.0, 41e-9, 1e-9)
    starts, means = disturb.cycle_means(time, current, edges)
    assert means[starts < 19.5e-9] == pytest.approx(np.full((starts < 19.5e-9).sum(), 300e-6), rel=1e-4)
    assert means[starts >= 20e-9] == pytest.approx(np.full((starts >= 20e-9).sum(), 306e-6), rel=1e-4)


def edge_vec(stop=260e-9, kick=0.02, legs=(300e-6, 60e-6)):
    time, ref = ref_wave(stop)
    vec = {"vref": ref, "p1": node_wave(time, 100e-12, 80e-12)}
    bump = np.where((time >= T_EDGE) & (time < T_EDGE + 10e-9), kick, 0.0)
    for k, amps in enumerate(legs):
        vec[f"ileg{k}"] = amps * (1 + bump)
    return time, vec


def test_measure_edge_of_a_known_kick():
    time, vec = edge_vec()
    got = disturb.measure_edge(time, vec, FREF)
    assert got["ictl_ua"] == pytest.approx(360.0, rel=1e-3)
    assert got["ictl_pct"] == pytest.approx(2.0, rel=0.02)
    assert got["p1_deg"] == pytest.approx(7.2, abs=0.2)          # 20 ps earlier


def test_measure_edge_without_a_leg_vector_fails():
    time, vec = edge_vec()
    del vec["ileg1"]
    with pytest.raises(waves.WaveError, match="ileg1"):
        disturb.measure_edge(time, vec, FREF)


@pytest.mark.parametrize("legs", [(0.0, 0.0), (-300e-6, -60e-6)])
def test_measure_edge_with_dead_or_reversed_legs_fails(legs):
    time, vec = edge_vec(legs=legs)
    with pytest.raises(waves.WaveError, match="ICTL"):
        disturb.measure_edge(time, vec, FREF)


def test_leg_vector_name_is_the_combined_models_instance():
    assert disturb.leg_current("xdut.xvi.xmo0") == "@m.xdut.xvi.xmo0.msky130_fd_pr__nfet_01v8[id]"


def test_step_deck_saves_and_writes_every_probe_in_order(tmp_path):
    for name in ("h.spice", "n.spice", "t.spice"):
        (tmp_path / name).write_text("*\n")
    text = deck.lock_deck(str(tmp_path / "h.spice"), str(tmp_path / "n.spice"), [str(tmp_path / "t.spice")],
                          1.8, 1, 1e9, wave="step.txt", probes=disturb.edge_probes())
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()
    names = disturb.edge_names()
    assert wrdata[:2] == ["wrdata", "step.txt"]
    assert len(wrdata) - 2 == len(names) and wrdata[-3:] == ["vdd_ip", "ileg0", "ileg1"]
    save = [line for line in text.splitlines() if line.startswith("save ")][0]
    for leg in disturb.ICTL_LEGS:
        assert disturb.leg_current(leg) in save
    assert "let ileg1 = " + disturb.leg_current(disturb.ICTL_LEGS[1]) in text
    # the lock deck without probes is unchanged
    plain = deck.lock_deck(str(tmp_path / "h.spice"), str(tmp_path / "n.spice"), [str(tmp_path / "t.spice")],
                           1.8, 1, 1e9, wave="lock.txt")
    assert "wrdata lock.txt vref v(clk) isup vsup vctl\n" in plain


@pytest.mark.parametrize("case", ["step_missing_leg.txt", "step_garbled.txt"])
def test_a_step_wave_short_of_a_column_or_garbled_fails(case):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(os.path.join("tests", "cases", case), disturb.edge_names())


def test_ripple_run_holds_two_periods():
    assert disturb.ripple_stop_ns(20e6) == disturb.STOP_NS
    assert disturb.ripple_stop_ns(10e6) == pytest.approx(disturb.DISTURB_NS + 200.0)
    line = disturb.ripple_supply(1.8, 20.0, 70e6)[1]
    assert "SIN(0 0.05 7e+07 220n)" in line
    assert not math.isnan(disturb.ripple_stop_ns(100e6))


def run_folder(root, path, corner="tt", sample=False, fref=None, wave="step.txt", extracted=True):
    folder = root.joinpath(*path.split("/"))
    folder.mkdir(parents=True)
    header = f"* {corner}\n.param MC_MM_SWITCH={1 if sample else 0}\n.param vdd=1.8\n"
    if fref:
        header += f".param fref={fref}\n"
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* The cells\n" + ("* csa_ring, extracted by Magic\n" if extracted
                                                           else "* csa_ring\n") + "* vi_conv\n")
    (folder / wave).write_text("0 0\n")
    return str(folder)


def test_find_run_picks_the_nominal_run_of_the_corner(tmp_path):
    from nunloop import plot
    run_folder(tmp_path, "faults/x/spec/supply_step/tt")
    run_folder(tmp_path, "spec/supply_step/ff_hot", corner="ff_hot")
    run_folder(tmp_path, "spec/supply_step/tt_seed_1", sample=True)
    want = run_folder(tmp_path, "spec/supply_step/tt")
    assert plot.find_run(str(tmp_path), "step.txt", "tt") == want
    assert plot.views(want) == "extracted ring, every other block schematic"
    with pytest.raises(waves.WaveError):
        plot.find_run(str(tmp_path), "step.txt", "ss_cold")


def test_find_run_of_a_lock_checks_the_reference(tmp_path):
    from nunloop import plot
    run_folder(tmp_path, "spec/lock/tt_fref_970000000.0", fref="970000000.0", wave="lock.txt")
    want = run_folder(tmp_path, "spec/lock/tt_fref_1000000000.0", fref="1000000000.0", wave="lock.txt",
                      extracted=False)
    assert plot.find_run(str(tmp_path), "lock.txt", "tt", 1.00e9) == want
    assert plot.views(want) == "every block schematic"


def test_header_without_a_corner_fails(tmp_path):
    from nunloop import plot
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(waves.WaveError):
        plot.header_of(str(tmp_path))


def test_edge_curves_of_known_phases():
    from nunloop import edgeplot
    time, vec = edge_vec()
    # CLK at 1.8 V swing, 30 ps later after the edge: +10.8 deg
    vec["clk"] = node_wave(time, 200e-12, 230e-12, low=0.0, high=1.8)
    curves = edgeplot.edge_curves(time, vec, FREF, 1.8)
    t, clk = curves["clk"]
    assert clk[t >= T_EDGE + 2e-9] == pytest.approx(np.full((t >= T_EDGE + 2e-9).sum(), 10.8), abs=0.2)
    t, p1 = curves["p1"]
    assert p1[t >= T_EDGE + 2e-9] == pytest.approx(np.full((t >= T_EDGE + 2e-9).sum(), -7.2), abs=0.2)


def test_edge_plot_of_a_garbled_run_fails(tmp_path, capsys):
    from nunloop import edgeplot
    folder = run_folder(tmp_path, "spec/supply_step/tt")
    shutil.copy(os.path.join("tests", "cases", "step_missing_leg.txt"), os.path.join(folder, "step.txt"))
    assert edgeplot.main(["edgeplot", "r", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "columns" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_views_names_a_run_with_every_block_extracted_and_one_with_some(tmp_path):
    from nunloop import plot
    blocks = ["bias_gen", "pd_gilbert", "loop_filter", "vi_conv", "csa_ring", "csa_buf"]
    (tmp_path / "cells.spice").write_text("".join(f"* {b}, extracted by the project\n.subckt {b} A\n.ends\n"
                                                  for b in blocks))
    assert plot.views(str(tmp_path)) == "every block extracted"
    (tmp_path / "cells.spice").write_text("* csa_ring, extracted by Magic\n* bias_gen, extracted by the project\n"
                                          "* vi_conv\n")
    assert plot.views(str(tmp_path)) == "extracted csa_ring, bias_gen, the rest schematic"
