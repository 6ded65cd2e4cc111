import math
import re

import numpy as np
import pytest

from nunloop import blocks, loopbench


def detector_log(degs, values, common=1.35):
    lines = ["Circuit: pd_gilbert mean output against LO lag", "some other line = 3"]
    lines += [f"detector {d} {v:g} {common:g}" for d, v in zip(degs, values)]
    return "\n".join(lines) + "\n"


def test_detector_log_gives_the_curve_in_phase_order():
    degs = blocks.DETECTOR_DEG
    values = [0.3 * math.sin(math.radians(d) - math.pi / 2) for d in degs]
    text = detector_log(reversed(degs), reversed(values))
    deg, volts, common = blocks.parse_detector(text)
    assert list(deg) == [float(d) for d in degs]
    assert volts[0] == pytest.approx(-0.3, abs=1e-6)
    assert volts[-1] == pytest.approx(0.3, abs=1e-6)
    assert common == pytest.approx(1.35)


@pytest.mark.parametrize("change", ["missing", "garbled", "twice"])
def test_a_broken_detector_log_fails(change):
    degs = list(blocks.DETECTOR_DEG)
    values = [0.001 * d - 0.09 for d in degs]
    text = detector_log(degs, values)
    if change == "missing":
        text = text.replace("detector 100 ", "detectr 100 ")
    elif change == "garbled":
        text = re.sub(r"detector 100 \S+", "detector 100 nan", text)
    else:
        text += "detector 100 0.01 1.35\n"
    with pytest.raises(blocks.BlockError):
        blocks.parse_detector(text)


def square(time, freq, delay, vdd):
    return np.where(((time - delay) * freq) % 1.0 < 0.5, vdd, 0.0)


def vco_waves(gain_hz_per_v=1.2e9, lo_lead_deg=10.0, vdd=1.8, dead_level=None, centre_hz=1.0e9):
    """A CLK whose frequency follows the stepped control, an LO leading it by a fixed phase."""
    step = 1e-12
    time = np.arange(0, (blocks.VCO_START_NS + blocks.VCO_LEVEL_NS * len(blocks.CONTROL_V)) * 1e-9, step)
    control = np.zeros_like(time)
    for k, level in enumerate(blocks.CONTROL_V):
        start = (blocks.VCO_START_NS + k * blocks.VCO_LEVEL_NS) * 1e-9
        control[time >= start] = level
    freq = centre_hz + gain_hz_per_v * control
    phase = np.cumsum(freq) * step
    clk = np.where(phase % 1.0 < 0.5, vdd, 0.0)
    lo = np.where((phase + lo_lead_deg / 360.0) % 1.0 < 0.5, 1.0, -1.0)
    if dead_level is not None:
        start = (blocks.VCO_START_NS + dead_level * blocks.VCO_LEVEL_NS) * 1e-9
        clk[(time >= start) & (time < start + blocks.VCO_LEVEL_NS * 1e-9)] = 0.0
    vec = {"clk": clk, "lo": lo, "ictl": 4e-4 + 2e-4 * control, "p1": 0.2 + 0.6 * (clk > 0),
           "vctl": control}
    return time, vec


def test_vco_run_gives_frequency_gain_and_the_lo_delay():
    time, vec = vco_waves(gain_hz_per_v=1.2e9, lo_lead_deg=10.0)
    rows = blocks.measure_vco(time, vec, 1.8)
    control = np.array([r["control_v"] for r in rows])
    freq = np.array([r["freq_hz"] for r in rows])
    assert freq == pytest.approx(1.0e9 + 1.2e9 * control, rel=2e-3)
    gain = np.polyfit(control, freq, 1)[0]
    assert gain == pytest.approx(1.2e9, rel=0.01)
    # CLK rises 10 deg after LO, not 350
    assert [r["lo_to_clk_deg"] for r in rows] == pytest.approx([10.0] * len(rows), abs=1.0)
    assert rows[0]["swing_v"] == pytest.approx(0.6)


def test_an_lo_to_clk_delay_straddling_zero_stays_near_zero():
    # CLK rises 1 deg before LO: -1, not 359 (nor a median of 1 and 359 near 180)
    time, vec = vco_waves(lo_lead_deg=-1.0)
    rows = blocks.measure_vco(time, vec, 1.8)
    assert [r["lo_to_clk_deg"] for r in rows] == pytest.approx([-1.0] * len(rows), abs=1.0)


def test_a_slow_code_is_timed_over_one_whole_period():
    # 0.28 GHz at the lowest level: one rising edge may fall in the window, two falling ones do
    time, vec = vco_waves(gain_hz_per_v=0.55e9, centre_hz=0.5e9)
    rows = blocks.measure_vco(time, vec, 1.8)
    assert rows[0]["freq_hz"] == pytest.approx(0.28e9, rel=5e-3)
    assert rows[-1]["freq_hz"] == pytest.approx(0.72e9, rel=5e-3)


def test_a_vco_level_without_clk_fails():
    time, vec = vco_waves(dead_level=0)
    with pytest.raises(blocks.BlockError):
        blocks.measure_vco(time, vec, 1.8)


def write_filter(path, freq, h, other_freq=None):
    other = freq if other_freq is None else other_freq
    np.savetxt(path, np.column_stack([freq, h.real, other, h.imag]))


def test_filter_file_gives_the_complex_response(tmp_path):
    freq = np.logspace(5, 9, 41)
    h = 1.0 / (1 + 2j * np.pi * freq * 25e-9)
    write_filter(tmp_path / "f.txt", freq, h)
    got_f, got_h = blocks.read_filter(str(tmp_path / "f.txt"))
    assert got_f == pytest.approx(freq)
    assert np.imag(got_h[20]) == pytest.approx(np.imag(h[20]))
    assert np.imag(got_h[20]) < 0


@pytest.mark.parametrize("change", ["nan", "columns", "frequency"])
def test_a_broken_filter_file_fails(tmp_path, change):
    freq = np.logspace(5, 9, 41)
    h = 1.0 / (1 + 2j * np.pi * freq * 25e-9)
    if change == "nan":
        h[3] = np.nan
        write_filter(tmp_path / "f.txt", freq, h)
    elif change == "columns":
        np.savetxt(tmp_path / "f.txt", np.column_stack([freq, h.real]))
    else:
        write_filter(tmp_path / "f.txt", freq, h, other_freq=freq * 1.01)
    with pytest.raises(blocks.BlockError):
        blocks.read_filter(str(tmp_path / "f.txt"))


def write_vi(path, freq, responses, other_freq=None):
    columns = []
    for k, h in enumerate(responses):
        other = freq if other_freq is None or k < 2 else other_freq
        columns += [freq, h.real, other, h.imag]
    np.savetxt(path, np.column_stack(columns))


def vi_poles(freq, poles=(300e6, 500e6, 350e6), gains=(6e-4, 0.16, 2e-3)):
    return [g / (1 + 1j * freq / p) for g, p in zip(gains, poles)]


def test_vi_file_gives_each_response_by_name(tmp_path):
    # pin, node and ring in the deck's order: a pole at 300, 500 and 350 MHz, each -45 deg there
    freq = np.logspace(5, math.log10(3e9), 226)
    write_vi(tmp_path / "vi.txt", freq, vi_poles(freq))
    got_f, got = blocks.read_vi(str(tmp_path / "vi.txt"))
    assert got_f == pytest.approx(freq)
    assert sorted(got) == sorted(blocks.VI_RESPONSES)
    for name, pole, gain in zip(("pin", "node", "ring"), (300e6, 500e6, 350e6), (6e-4, 0.16, 2e-3)):
        at = np.interp(math.log(pole), np.log(freq), np.degrees(np.angle(got[name])))
        assert at == pytest.approx(-45.0, abs=0.1), name
        assert got[name][0].real == pytest.approx(gain, rel=1e-6)
    assert blocks.VI_LOOP in blocks.VI_RESPONSES


def test_the_vi_deck_writes_what_its_reader_reads(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    text = blocks.vi_deck(str(header), str(netlist), 1.8, 2, 1.36, wave="vi2.txt")
    wrdata = re.search(r"^wrdata vi2.txt (.+)$", text, re.MULTILINE)
    assert wrdata and len(wrdata.group(1).split()) == 2 * len(blocks.VI_RESPONSES)
    assert re.search(r"^Rb1 vdd band1 1k$", text, re.MULTILINE)      # code 2: BAND1 high, BAND0 low
    assert re.search(r"^Rb0 0 band0 1k$", text, re.MULTILINE)
    assert re.search(r"^Xring vdd rvss ictlr p1 p2 p3 csa_ring$", text, re.MULTILINE)
    assert re.search(r"^ac dec 50 100000 3e\+09$", text, re.MULTILINE)


@pytest.mark.parametrize("change", ["nan", "columns", "frequency", "sign", "turned"])
def test_a_broken_vi_file_fails(tmp_path, change):
    freq = np.logspace(5, math.log10(3e9), 226)
    responses = vi_poles(freq)
    other = None
    if change == "nan":
        responses[2][40] = np.nan
    elif change == "frequency":
        other = freq * 1.01
    elif change == "sign":
        responses[2] = -responses[2]          # the ring's current read the wrong way round
    elif change == "turned":
        responses[0] = responses[0] * np.exp(1j * math.radians(5.0))
    if change == "columns":
        np.savetxt(tmp_path / "vi.txt", np.column_stack([freq, responses[0].real, freq, responses[0].imag]))
    else:
        write_vi(tmp_path / "vi.txt", freq, responses, other_freq=other)
    with pytest.raises(blocks.BlockError):
        blocks.read_vi(str(tmp_path / "vi.txt"))


def test_a_garbled_vi_file_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_vi("tests/cases/vi_garbled.txt")


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_filter(str(tmp_path / "none.txt"))
    with pytest.raises(blocks.BlockError):
        blocks.read_vi(str(tmp_path / "none.txt"))
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(str(tmp_path / "none.txt"))


def test_noise_file_with_a_zero_density_fails(tmp_path):
    freq = np.logspace(5, 9, 21)
    density = np.full_like(freq, 1e-8)
    np.savetxt(tmp_path / "n.txt", np.column_stack([freq, density]))
    assert blocks.read_noise(str(tmp_path / "n.txt"))[1][0] == pytest.approx(1e-8)
    density[4] = 0.0
    np.savetxt(tmp_path / "n.txt", np.column_stack([freq, density]))
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(str(tmp_path / "n.txt"))


def test_the_filter_drive_matches_the_detector_load_as_drawn():
    with open("ip/pd_gilbert.spice") as handle:
        text = handle.read()
    match = re.search(r"^XRLP TOP OUTP VSS sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", text, re.MULTILINE)
    assert match, "pd_gilbert has no XRLP load"
    assert (float(match.group(1)), float(match.group(2))) == (blocks.RL_W, blocks.RL_L)


def test_ring_model_known_answer():
    # 3 stages of 400 uA at 1.8 V, 0.8 V swing, 1 GHz at 1 MHz, 300 K:
    # L = (8 / 2.25) 3 (k 300 / 2.16 mW) (2 1.8 / 0.4) (1e3)^2 = 1.841e-10, -97.35 dBc/Hz
    rows = [{"control_v": v, "freq_hz": 1e9, "ictl_a": 4e-4, "swing_v": 0.8} for v in (-0.1, 0.0, 0.1)]
    psd, free_dbc = loopbench.ring_psd(rows, 0.0, 1.8, 300 - 273.15, 1e9)
    assert free_dbc == pytest.approx(-97.35, abs=0.02)
    # back to phase through the VCO gain: S_phi = kvco^2 S_v / df^2 = 2 L
    assert 10 * math.log10(1e9 ** 2 * psd / 1e6 ** 2 / 2) == pytest.approx(-97.35, abs=0.02)


def ring_start_waves():
    period, step = 1e-9, 2e-12
    time = np.arange(0, 60e-9, step)
    vref = np.where((time / period) % 1.0 < 0.5, 0.2, -0.2)
    # a lone CLK pulse at 12 ns, then CLK running from 20.25 ns, lagging REF by a quarter period
    clk = np.where((time >= 20e-9) & (((time - 0.25e-9) / period) % 1.0 < 0.5), 1.8, 0.0)
    clk[(time >= 12e-9) & (time < 12.5e-9)] = 1.8
    vctl = np.where(time > 20.5e-9, 0.05, -0.05)
    return time, {"vref": vref, "clk": clk, "vctl": vctl}


def test_ring_start_skips_a_lone_edge_and_takes_the_lag():
    time, vec = ring_start_waves()
    t0, lag, vc = loopbench.first_edge_state(time, vec, 1e9, 1.8, lambda vc: 1e9)
    assert t0 == pytest.approx(21e-9, abs=3e-12)
    assert lag == pytest.approx(90.0, abs=1.0)
    assert vc == pytest.approx(0.05)


def test_a_ring_that_never_runs_at_its_free_frequency_fails():
    time, vec = ring_start_waves()
    with pytest.raises(loopbench.BenchError):
        loopbench.first_edge_state(time, vec, 1e9, 1.8, lambda vc: 2e9)


def test_ring_start_waits_for_the_free_running_frequency():
    # CLK from 20 ns at 0.92 GHz, 8 % slow while its bias settles, then at 1 GHz from 30 ns
    step = 2e-12
    time = np.arange(0, 60e-9, step)
    freq = np.where(time < 30e-9, 0.92e9, 1.0e9)
    phase = np.cumsum(freq) * step
    clk = np.where((time >= 20e-9) & (phase % 1.0 < 0.5), 1.8, 0.0)
    vref = np.where((time / 1e-9) % 1.0 < 0.5, 0.2, -0.2)
    vec = {"vref": vref, "clk": clk, "vctl": np.zeros_like(time)}
    t0, _, _ = loopbench.first_edge_state(time, vec, 1e9, 1.8, lambda vc: 1e9)
    assert 30e-9 <= t0 <= 32e-9
    # a 20 % tolerance takes the slow ring as running
    t_loose, _, _ = loopbench.first_edge_state(time, vec, 1e9, 1.8, lambda vc: 1e9, tolerance=0.2)
    assert t_loose < 22e-9
