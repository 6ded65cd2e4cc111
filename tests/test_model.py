import math

import numpy as np
import pytest
from scipy.optimize import curve_fit

from nunloop import model
from nunloop.model import Detector, Filter, ModelError, Vco

DEG = np.arange(0.0, 181.0, 15.0)
KPD = 0.23                                   # V/rad
KVCO = 1e9                                   # Hz/V
F0 = 1e9                                     # VCO at vc = 0
CONTROL = np.linspace(-0.45, 0.45, 13)       # 0.075 V steps
TYPICAL = Filter(20e-9, 5e-9, 0.4e-9)        # tau1, tau2, ripple pole


def triangle(kpd=KPD):
    """D = Kpd (phi - pi/2) over 0..pi: linear over the whole rising branch."""
    return Detector(DEG, kpd * (np.radians(DEG) - math.pi / 2))


def linear_vco():
    return Vco(CONTROL, F0 + KVCO * CONTROL)


def loop_gain(h0=1.0):
    return h0 * KPD * 2 * math.pi * KVCO


def closed_forms(k, filt):
    wn = math.sqrt(k / filt.tau)
    return wn, wn / 2 * (filt.tau2 + 1 / k)


# 1. a linear loop against its closed forms

HAND = Filter(16e-9, 4e-9, 1e-15)            # the hand phase margin's filter
VI_FREQ = np.logspace(5, math.log10(3e9), 226)   # the V-I run's grid: 100 kHz..3 GHz, 50 points a decade


def one_pole(pole_hz, gain=6e-4):
    """A V-I with one pole, in A/V: the gain drops out when the loop normalises it."""
    return gain / (1 + 1j * VI_FREQ / pole_hz)


def test_phase_step_rings_at_the_closed_form_wn_and_zeta():
    # ripple pole at 20 ps, so the third pole moves the pair by under 1 %: tau = 22 ns, K = 1.445e9 /s,
    # wn = 2.563e8 rad/s, zeta = 0.345
    filt = Filter(20e-9, 2e-9, 20e-12)
    wn, zeta = closed_forms(loop_gain(), filt)
    # locked at 90 deg and vc = 0, then the phase is kicked by 5 deg
    times, errors = model.simulate_lock(triangle(), linear_vco(), filt, F0, 0.0, math.radians(95.0), 80e-9)

    def ring(t, final, sigma, wd, a, b):
        return final + np.exp(-sigma * t) * (a * np.cos(wd * t) + b * np.sin(wd * t))

    (final, sigma, wd, _, _), _ = curve_fit(ring, times, errors, p0=(90.0, 1e8, 2e8, 5.0, 0.0))
    assert final == pytest.approx(90.0, abs=0.01)
    assert math.hypot(sigma, wd) == pytest.approx(wn, rel=0.02)
    assert sigma / math.hypot(sigma, wd) == pytest.approx(zeta, rel=0.02)


def test_linear_loop_closed_forms_and_a_hand_phase_margin():
    # K = 1e9 /s, tau1 = 16 ns, tau2 = 4 ns, no ripple pole to speak of (1 fs).
    # wn = sqrt(1e9 / 20e-9) = 2.2361e8 rad/s: fn = 35.588 MHz; zeta = wn / 2 (4e-9 + 1e-9) = 0.5590.
    # |L| = 1: (w tau)^4 - 15 (w tau)^2 - 400 = 0, (w tau)^2 = (15 + sqrt(1825)) / 2 = 28.860,
    # w = 2.6861e8 rad/s, fc = 42.750 MHz; pm = 90 + atan(1.0744) - atan(5.3722) = 57.600 deg.
    loop = model.linear_loop(1e9, Filter(16e-9, 4e-9, 1e-15))
    assert loop["fn_hz"] == pytest.approx(35.588e6, rel=1e-4)
    assert loop["zeta"] == pytest.approx(0.5590, rel=1e-3)
    assert loop["fc_hz"] == pytest.approx(42.750e6, rel=1e-4)
    assert loop["pm_deg"] == pytest.approx(57.600, abs=0.01)


def test_ripple_pole_takes_its_phase_from_the_margin():
    # the same loop with a 0.4 ns ripple pole: the margin falls by about atan(wc tr), the crossover
    # moving a little
    slow = model.linear_loop(1e9, Filter(16e-9, 4e-9, 0.4e-9))
    drop = math.degrees(math.atan(2 * math.pi * slow["fc_hz"] * 0.4e-9))
    assert 57.600 - slow["pm_deg"] == pytest.approx(drop, abs=0.5)
    assert 5.0 < drop < 7.0


# 2. a swapped detector sign

def test_swapped_detector_sign_locks_on_the_falling_branch():
    # Negated, the even, periodic triangle is the same curve moved by 180 deg, so the loop still locks:
    # at 1.05 GHz it needs vc = 0.05 V, on the rising branch at 90 + degrees(0.05 / 0.23) = 102.46 deg
    # with the right sign, at 360 - (90 - 12.46) = 282.46 deg with the sign swapped.
    right = triangle()
    swapped = Detector(DEG, -right.volts)
    start = dict(phase0_rad=math.pi / 2 + 0.05 / 0.23, x0=0.05, vc0=0.05)   # the right-sign lock
    t_right, final_right = model.lock_time(right, linear_vco(), TYPICAL, 1.05e9, 0.0, t_stop=250e-9, **start)
    t_swapped, final_swapped = model.lock_time(swapped, linear_vco(), TYPICAL, 1.05e9, 0.0, t_stop=250e-9,
                                               **start)
    assert final_right == pytest.approx(102.46, abs=0.01)
    assert final_swapped == pytest.approx(282.46, abs=0.01)
    assert t_right == pytest.approx(1 / 1.05e9)   # locked from the first edge
    assert t_swapped > 10e-9                      # that point is unstable for it


@pytest.mark.xfail(strict=True, reason="listed miss: the negated curve is the same curve moved by 180 deg, "
                                        "so the swapped loop slips and locks on the other branch")
def test_swapped_detector_sign_does_not_lock():
    right = triangle()
    swapped = Detector(DEG, -right.volts)
    start = dict(phase0_rad=math.pi / 2 + 0.05 / 0.23, x0=0.05, vc0=0.05)
    t_swapped, _ = model.lock_time(swapped, linear_vco(), TYPICAL, 1.05e9, 0.0, t_stop=250e-9, **start)
    assert math.isnan(t_swapped)


# 3. parameters from synthetic block data

FIT_FREQ = np.logspace(5, math.log10(3e9), 451)   # 100 kHz..3 GHz, 100 points a decade


@pytest.mark.parametrize("noise", [0.0, 0.01])
@pytest.mark.parametrize("taus", [(20e-9, 5e-9, 0.4e-9, 0.97), (12e-9, 3e-9, 0.25e-9, 1.02)])
def test_fit_filter_recovers_known_taus(taus, noise):
    rng = np.random.default_rng(1)
    h = Filter(*taus).transfer(FIT_FREQ)
    h = h * (1 + noise * (rng.standard_normal(h.size) + 1j * rng.standard_normal(h.size)))
    fit = model.fit_filter(FIT_FREQ, h)
    got = (fit.tau1, fit.tau2, fit.ripple, fit.h0)
    for value, want in zip(got, taus):
        assert value == pytest.approx(want, rel=0.01)


def test_fit_filter_fails_on_a_response_it_cannot_fit():
    # a differentiator: rising 20 dB a decade, no lead-lag at all
    with pytest.raises(ModelError):
        model.fit_filter(FIT_FREQ, 1j * FIT_FREQ / 1e8)


def test_detector_gain_sign_symmetry_and_period():
    det = triangle()
    assert det.gain(1.0) == pytest.approx(0.23, rel=1e-6)
    assert det.gain(-1.0) == pytest.approx(-0.23, rel=1e-6)             # even: falling for a lead
    assert det.gain(1.0 + 2 * math.pi) == pytest.approx(0.23, rel=1e-6)
    assert det(math.pi / 2 + 0.5) == pytest.approx(0.115, rel=1e-9)
    assert det(-(math.pi / 2 + 0.5)) == pytest.approx(0.115, rel=1e-9)
    assert det(math.pi / 2 + 0.5 + 2 * math.pi) == pytest.approx(0.115, rel=1e-9)
    np.testing.assert_allclose(det(np.array([0.0, math.pi, 2 * math.pi])), [-0.23 * math.pi / 2,
                               0.23 * math.pi / 2, -0.23 * math.pi / 2], rtol=1e-9)


MEASURED_DEG = [0, 30, 60, 90, 120, 150, 180]
MEASURED_V = [-0.35, -0.30, -0.15, 0.0, 0.12, 0.30, 0.35]


def test_detector_gain_and_lock_phase_of_a_measured_curve():
    det = Detector(MEASURED_DEG, MEASURED_V)
    # 90..120 deg: 0.12 V over 30 deg = 0.12 / 0.5236 = 0.22918 V/rad
    assert det.gain(math.radians(100)) == pytest.approx(0.22918, rel=1e-4)
    assert math.degrees(det.lock_phase(0.06)) == pytest.approx(105.0, abs=1e-9)
    assert math.degrees(det.lock_phase(-0.20)) == pytest.approx(50.0, abs=1e-9)


def test_lock_phase_on_a_curve_that_folds_back_fails():
    folded = Detector(MEASURED_DEG, [-0.35, -0.30, -0.15, 0.0, 0.12, 0.10, 0.35])
    assert math.degrees(folded.lock_phase(0.05)) == pytest.approx(102.5, abs=1e-9)
    with pytest.raises(ModelError):
        folded.lock_phase(0.11)           # rises through it at 115 and 151.2 deg
    with pytest.raises(ModelError):
        folded.lock_phase(0.40)           # above the curve
    with pytest.raises(ModelError):
        Detector(DEG, -triangle().volts).lock_phase(0.0)   # no rising branch in 0..180


def test_vco_gain_and_inverse_of_a_quadratic():
    # f = 1 GHz + 1 GHz/V vc + 0.5 GHz/V^2 vc^2: the chord over 0..0.075 V is the slope at 0.0375 V,
    # 1.0375 GHz/V
    vco = Vco(CONTROL, 1e9 + 1e9 * CONTROL + 0.5e9 * CONTROL ** 2)
    assert vco.gain(0.0375) == pytest.approx(1.0375e9, rel=1e-6)
    assert vco(0.0375) == pytest.approx(1e9 + 0.5 * 1.0375e9 * 0.075, rel=1e-12)
    assert vco.control_at(1e9 + 1.0375e9 * 0.0375) == pytest.approx(0.0375, abs=1e-12)
    assert vco(1.0) == pytest.approx(vco(0.45))       # held beyond the range
    assert vco.gain(1.0) == 0.0


def test_operating_point_of_a_known_loop():
    # f_ref = 1.1 GHz: vc = 0.1 V; H0 = 0.8: D = 0.125 V, phase = pi/2 + 0.125 / 0.23 = 2.11428 rad;
    # K = 0.8 * 0.23 * 2 pi * 1e9 = 1.15611e9 /s
    filt = Filter(20e-9, 5e-9, 0.4e-9, h0=0.8)
    op = model.operating_point(triangle(), linear_vco(), filt, 1.1e9)
    assert op["vc"] == pytest.approx(0.1, abs=1e-12)
    assert op["phase_rad"] == pytest.approx(2.11428, abs=1e-5)
    assert op["kpd"] == pytest.approx(0.23, rel=1e-6)
    assert op["kvco"] == pytest.approx(1e9, rel=1e-6)
    assert op["k"] == pytest.approx(1.15611e9, rel=1e-5)


# 4. a missing or garbled block run

BAD = {
    "detector nan": lambda: Detector(DEG, np.where(DEG == 90, np.nan, DEG / 100)),
    "detector unequal": lambda: Detector(DEG, DEG[:-1] / 100),
    "detector short of 180": lambda: Detector(DEG[:-1], DEG[:-1] / 100),
    "detector from 15": lambda: Detector(DEG[1:], DEG[1:] / 100),
    "detector too few": lambda: Detector([0, 90, 180], [-0.3, 0, 0.3]),
    "detector falling phase": lambda: Detector(DEG[::-1], DEG / 100),
    "detector empty": lambda: Detector([], []),
    "detector text": lambda: Detector(DEG, ["x"] * len(DEG)),
    "vco nan": lambda: Vco(CONTROL, np.where(np.arange(13) == 6, np.nan, 1e9)),
    "vco unequal": lambda: Vco(CONTROL, np.ones(len(CONTROL) + 1)),
    "vco too few": lambda: Vco([0.0, 0.1], [1e9, 1.1e9]),
    "vco control repeats": lambda: Vco([0.0, 0.1, 0.1], [1e9, 1.1e9, 1.2e9]),
    "vco empty": lambda: Vco([], []),
    "vco not monotonic": lambda: Vco([-0.3, -0.15, 0, 0.15, 0.3], [0.8e9, 0.9e9, 1.0e9, 0.98e9, 1.1e9])
    .control_at(0.99e9),
    "vco out of range": lambda: linear_vco().control_at(1.5e9),
    "filter negative tau": lambda: Filter(-20e-9, 5e-9, 0.4e-9),
    "filter zero ripple": lambda: Filter(20e-9, 5e-9, 0.0),
    "filter nan": lambda: Filter(20e-9, math.nan, 0.4e-9),
    "fit nan": lambda: model.fit_filter(FIT_FREQ, np.where(FIT_FREQ > 1e8, np.nan,
                                                           TYPICAL.transfer(FIT_FREQ))),
    "fit too few": lambda: model.fit_filter(FIT_FREQ[::60], TYPICAL.transfer(FIT_FREQ[::60])),
    "fit unequal": lambda: model.fit_filter(FIT_FREQ, TYPICAL.transfer(FIT_FREQ[1:])),
    "fit empty": lambda: model.fit_filter([], []),
    "lock too short": lambda: model.lock_time(triangle(), linear_vco(), TYPICAL, 1e9,
                                              0.0, math.pi / 2, 30e-9),
    "no reference edge": lambda: model.simulate_lock(triangle(), linear_vco(), TYPICAL,
                                                     1e9, 0.1e-9, 0.0, 0.5e-9),
    "loop gain negative": lambda: model.linear_loop(-1e9, TYPICAL),
    "noise unequal": lambda: model.phase_noise_dbc([1e6, 1e7], [1e-16] * 3, 1e9, 1e9, TYPICAL),
    "noise nan": lambda: model.phase_noise_dbc([1e6], [math.nan], 1e9, 1e9, TYPICAL),
    "spur beyond narrow band": lambda: model.reference_spur_dbc(0.2, 1e8, 1e9),
    "response nan": lambda: model.Response(VI_FREQ, np.where(VI_FREQ > 1e8, np.nan, one_pole(200e6))),
    "response zero": lambda: model.Response(VI_FREQ, np.where(VI_FREQ > 1e8, 0.0, one_pole(200e6))),
    "response sign swapped": lambda: model.Response(VI_FREQ, -one_pole(200e6)),
    "response turned": lambda: model.Response(VI_FREQ, 1j * one_pole(200e6)),
    "response unequal": lambda: model.Response(VI_FREQ, one_pole(200e6)[1:]),
    "response too few": lambda: model.Response(VI_FREQ[::60], one_pole(200e6)[::60]),
    "response falling frequency": lambda: model.Response(VI_FREQ[::-1], one_pole(200e6)),
    "response above its range": lambda: model.Response(VI_FREQ, one_pole(200e6))(5e9),
    "response never 3 dB down": lambda: model.Response(VI_FREQ, one_pole(1e12)).corner_hz(),
    "crossover beyond the response": lambda: model.linear_loop(
        1e9, HAND, model.Response(VI_FREQ[VI_FREQ < 30e6], one_pole(200e6)[VI_FREQ < 30e6])),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_missing_or_garbled_input_fails(case):
    with pytest.raises(ModelError):
        BAD[case]()


# 5. cycle slips

def test_slips_within_pull_in_then_locks():
    # 150 MHz off, from vc = 0 and no lag: the beat slips cycles before it pulls in; lock at
    # vc = 0.15 V, 90 + degrees(0.15 / 0.23) = 127.37 deg
    times, errors = model.simulate_lock(triangle(), linear_vco(), TYPICAL, 1.15e9, 0.0, 0.0, 250e-9)
    lag = np.degrees(np.unwrap(np.radians(errors)))   # the beat moves under 180 deg a cycle
    assert lag[-1] - lag[0] >= 360.0
    t_lock, final = model.lock_time(triangle(), linear_vco(), TYPICAL, 1.15e9, 0.0, 0.0, 250e-9)
    assert math.isfinite(t_lock) and 20e-9 < t_lock < 200e-9
    assert final == pytest.approx(127.37, abs=0.01)


def test_far_beyond_pull_in_does_not_lock():
    # 300 MHz off: within the 350 MHz the detector can hold, well beyond the pull-in
    # (170..180 MHz: this model locks at 170 MHz and not at 180 MHz in 1 us from the same start)
    t_lock, _ = model.lock_time(triangle(), linear_vco(), TYPICAL, 1.3e9, 0.0, 0.0, 250e-9)
    assert math.isnan(t_lock)


# 6. spur and phase noise

def test_reference_spur_of_a_known_beta():
    # beta = 1e9 * 1 mV / 1 GHz = 1e-3: 20 log10(5e-4) = -66.021 dBc
    assert model.reference_spur_dbc(2e-3, 1e9, 1e9) == pytest.approx(-66.021, abs=0.001)
    # beta = 0.8e9 * 5 mV / 2 GHz = 2e-3: -60.000 dBc
    assert model.reference_spur_dbc(10e-3, 2e9, 0.8e9) == pytest.approx(-60.000, abs=0.001)


@pytest.mark.parametrize("h0, in_band", [(1.0, -150.969), (0.8, -149.031)])
def test_phase_noise_in_band_and_open_loop(h0, in_band):
    # S_v = 1e-16 V^2/Hz, Kpd = 0.25 V/rad, Kvco = 1 GHz/V, K = H0 Kpd 2 pi Kvco.
    # In band (1 kHz, |L| = 2.5e5): S_phi = S_v / (H0 Kpd)^2 = 1.6e-15 (H0 = 1), 2.5e-15 (H0 = 0.8):
    # -150.969 and -149.031 dBc/Hz. At 10 GHz (|L| = 2e-4) the open loop: (1e9 / 1e10)^2 1e-16 = 1e-18:
    # -183.010 dBc/Hz.
    filt = Filter(20e-9, 5e-9, 0.4e-9, h0=h0)
    k = h0 * 0.25 * 2 * math.pi * 1e9
    got = model.phase_noise_dbc([1e3, 1e10], 1e-16, 1e9, k, filt)
    assert got[0] == pytest.approx(in_band, abs=0.1)
    assert got[1] == pytest.approx(-183.010, abs=0.1)


def test_a_transient_beyond_its_budget_fails(monkeypatch):
    # the solver's call budget stands between a curve it cannot step through and a hung run
    monkeypatch.setattr(model, "EVAL_BUDGET", 1)
    with pytest.raises(ModelError):
        model.simulate_lock(triangle(), linear_vco(), TYPICAL, 1e9, 0.0, 0.0, 50e-9)


# 7. the V-I's measured response in the loop

@pytest.mark.parametrize("pole_hz, fc_hz, pm_deg, lag_deg", [
    (100e6, 40.552e6, 34.573, 22.074),
    (200e6, 42.109e6, 45.435, 11.890),
    (400e6, 42.582e6, 51.451, 6.077),
])
def test_a_one_pole_response_takes_its_lag_from_the_margin(pole_hz, fc_hz, pm_deg, lag_deg):
    # The hand loop (K = 1e9 /s, tau1 = 16 ns, tau2 = 4 ns: fc 42.750 MHz, pm 57.600 deg) with a pole
    # at fp: |L| = 1 where, with x = w^2, (tau^2 / wp^2) x^3 + (tau^2 + 1 / wp^2) x^2 + (1 - K^2 tau2^2) x
    # - K^2 = 0; pm = 90 + atan(w tau2) - atan(w tau) - atan(w / wp). At 100, 200, 400 MHz: fc 40.552,
    # 42.109, 42.582 MHz and pm 34.573, 45.435, 51.451 deg, the pole's lag there 22.074, 11.890, 6.077
    # deg. A factor of 2 in the pole moves the margin by 6 deg or more, a lead in place of the lag
    # by twice the lag.
    loop = model.linear_loop(1e9, HAND, model.Response(VI_FREQ, one_pole(pole_hz)))
    assert loop["fc_hz"] == pytest.approx(fc_hz, rel=1e-4)
    assert loop["pm_deg"] == pytest.approx(pm_deg, abs=0.02)
    assert loop["response_lag_deg"] == pytest.approx(lag_deg, abs=0.02)
    assert loop["fn_hz"] == pytest.approx(35.588e6, rel=1e-4)   # K's and the filter's, as without it
    assert loop["zeta"] == pytest.approx(0.5590, rel=1e-3)


def test_a_one_pole_response_gives_its_corner_and_phase():
    response = model.Response(VI_FREQ, one_pole(200e6))
    assert response.corner_hz() == pytest.approx(200e6, rel=2e-3)
    assert math.degrees(response.phase_rad(200e6)) == pytest.approx(-45.0, abs=0.02)
    assert abs(response(1e5)) == pytest.approx(1.0)
    assert response(50.0) == pytest.approx(1.0, abs=1e-3)   # held below the measured range


def test_a_flat_response_changes_nothing():
    flat = model.Response(VI_FREQ, np.full(len(VI_FREQ), 2.5e-3 + 0j))
    bare, with_flat = model.linear_loop(1e9, HAND), model.linear_loop(1e9, HAND, flat)
    for key in ("fn_hz", "zeta", "pm_deg", "fc_hz"):
        assert with_flat[key] == pytest.approx(bare[key], rel=1e-9)
    assert with_flat["response_lag_deg"] == pytest.approx(0.0, abs=1e-9)
    assert bare["pm_deg"] == pytest.approx(57.600, abs=0.01)
    offsets = [1e5, 1e6, 1e8]
    assert model.phase_noise_dbc(offsets, 1e-16, 1e9, 1e9, TYPICAL, flat) == \
        pytest.approx(model.phase_noise_dbc(offsets, 1e-16, 1e9, 1e9, TYPICAL), abs=1e-9)


def test_a_peaking_response_moves_the_crossover_up():
    # |G| = 1.2 from 20 MHz up, phase 0: the loop crosses where |L| = 1 / 1.2, as with K 1.2 times
    # larger, while fn and zeta stay K's
    peak = np.where(VI_FREQ >= 20e6, 1.2, 1.0) + 0j
    loop = model.linear_loop(1e9, HAND, model.Response(VI_FREQ, peak))
    bigger = model.linear_loop(1.2e9, HAND)
    assert loop["fc_hz"] == pytest.approx(bigger["fc_hz"], rel=1e-6)
    assert loop["pm_deg"] == pytest.approx(bigger["pm_deg"], abs=1e-6)
    assert loop["fn_hz"] == pytest.approx(35.588e6, rel=1e-4)


def test_a_response_in_the_noise_shapes_it_through_the_loop():
    # far above the crossover the closed loop is open (|L| near 0.0015 at 2.9 GHz): S_phi = (Kvco / f)^2
    # |G|^2 S_v, so a one-pole G at 200 MHz takes 10 log10(1 + (2.9e9 / 2e8)^2) = 23.248 dB there
    response = model.Response(VI_FREQ, one_pole(200e6))
    bare = model.phase_noise_dbc(2.9e9, 1e-16, 1e9, 1e9, TYPICAL)
    shaped = model.phase_noise_dbc(2.9e9, 1e-16, 1e9, 1e9, TYPICAL, response)
    assert bare - shaped == pytest.approx(23.248, abs=0.05)
