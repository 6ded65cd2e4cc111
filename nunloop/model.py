"""Model of the loop's lock transient and noise, from the curves its blocks measure.

The loop is type I: a Gilbert-cell phase detector D(phi), a passive lead-lag filter with one ripple pole
F(s), and a ring oscillator f(vc), with phi the lag of CLK behind REF in radians:

    dphi/dt = 2 pi (f_ref - f(vc))
    F(s)    = H0 (1 + s tau2) / ((1 + s (tau1 + tau2)) (1 + s tr))

The loop gain K = H0 Kpd 2 pi Kvco holds H0, so the open loop is L(s) = K (F(s) / H0) / s. Kvco is
measured at DC, so what lies between the control and the ring's current at loop frequencies (the V-I's
output-mirror pole, the ring master's node) enters as a measured response G(f), normalised to 1 at its
lowest frequency: L(s) = K (F(s) / H0) G(s) / s.
"""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from . import lockmeas
from .waves import WaveError

TWO_PI = 2.0 * math.pi
MAX_STEP_FRACTION = 0.5       # of the ripple pole and of a reference period
RTOL = 1e-7
ATOL = (1e-9, 1e-12, 1e-12)   # phi in rad, x and vc in V
EVAL_BUDGET = 300             # calls per largest step: RK45 takes 6, a slipping beat up to 41
FIT_MIN_POINTS = 10
FIT_MAX_ERROR = 0.10          # rms relative misfit of fit_filter
SPUR_MAX_BETA = 0.5           # narrow-band FM within 0.3 dB


class ModelError(ValueError):
    pass


class _Stalled(Exception):
    """The solver ran out of its call budget."""


# input checks

def _array(name, values, min_points):
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{name}: not numbers ({err})") from err
    if arr.ndim != 1:
        raise ModelError(f"{name}: not a one-dimensional array")
    if len(arr) < min_points:
        raise ModelError(f"{name}: {len(arr)} points, need at least {min_points}")
    if not np.all(np.isfinite(arr)):
        raise ModelError(f"{name}: a value is not a finite number")
    return arr


def _pair(xname, x, yname, y, min_points):
    x = _array(xname, x, min_points)
    y = _array(yname, y, min_points)
    if len(x) != len(y):
        raise ModelError(f"{xname} has {len(x)} points, {yname} {len(y)}")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{xname} is not strictly rising")
    return x, y


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{name}: not a number") from err
    if not math.isfinite(value):
        raise ModelError(f"{name}: not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{name} = {value:g} is not positive")
    return value


def _positive_array(name, values):
    arr = np.asarray(values, dtype=float)
    if arr.size == 0 or not np.all(np.isfinite(arr)) or np.any(arr <= 0):
        raise ModelError(f"{name}: empty, not finite or not positive")
    return arr


def _out(arr):
    """A scalar for a scalar, an array for an array."""
    return float(arr) if np.ndim(arr) == 0 else arr


def _crossings(xs, ys, level):
    """Where the piecewise-linear y(x) meets level, each with its segment's slope sign."""
    roots = []
    for x0, x1, y0, y1 in zip(xs[:-1], xs[1:], ys[:-1], ys[1:]):
        if min(y0, y1) <= level <= max(y0, y1):
            if y0 == y1:
                roots.append((x0, 0))
                roots.append((x1, 0))
            else:
                roots.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), 1 if y1 > y0 else -1))
    return roots


def _single_root(roots, span):
    """The one distinct root, if it lies only on rising segments; else None."""
    if not roots:
        return None
    xs = np.array([r for r, _ in roots])
    distinct = xs[np.abs(xs - xs[0]) > 1e-12 * span]
    if len(distinct) or any(sign <= 0 for _, sign in roots):
        return None
    return float(xs[0])


def _lead_lag(freq_hz, h0, tau1, tau2, tr):
    s = 1j * TWO_PI * np.asarray(freq_hz, dtype=float)
    return h0 * (1 + s * tau2) / ((1 + s * (tau1 + tau2)) * (1 + s * tr))


# blocks

class Detector:
    """Mean differential output D(phi) in volts, measured at 0..180 deg; even and 360 deg periodic."""

    STEP = 1e-6   # rad, central difference

    def __init__(self, deg, volts):
        self.deg, self.volts = _pair("detector phase", deg, "detector volts", volts, 5)
        if abs(self.deg[0]) > 1e-6 or abs(self.deg[-1] - 180.0) > 1e-6:
            raise ModelError(f"detector measured over {self.deg[0]:g}..{self.deg[-1]:g} deg, not 0..180")

    def __call__(self, phi):
        deg = np.degrees(phi) % 360.0
        folded = np.minimum(deg, 360.0 - deg)   # D(-phi) = D(phi)
        return _out(np.interp(folded, self.deg, self.volts))

    def gain(self, phi):
        """Kpd = dD/dphi, V/rad."""
        phi, h = np.asarray(phi, dtype=float), self.STEP
        return (self(phi + h) - self(phi - h)) / (2 * h)

    def lock_phase(self, volts):
        """The phase in (0, pi) on the rising curve where D = volts."""
        volts = _number("detector level", volts)
        if not self.volts.min() < volts < self.volts.max():
            raise ModelError(f"{volts:g} V is outside the detector's "
                             f"{self.volts.min():g}..{self.volts.max():g} V")
        deg = _single_root(_crossings(self.deg, self.volts, volts), 180.0)
        if deg is None or not 0.0 < deg < 180.0:
            raise ModelError(f"the detector does not rise through {volts:g} V at one phase")
        return math.radians(deg)


class Vco:
    """Free-running frequency f(vc) in Hz, held at its end values beyond the measured control."""

    STEP = 1e-6   # V, central difference

    def __init__(self, control_v, freq_hz):
        self.vc, self.f = _pair("VCO control", control_v, "VCO frequency", freq_hz, 3)
        if np.any(self.f <= 0):
            raise ModelError("VCO frequency is not positive")

    def __call__(self, vc):
        return _out(np.interp(vc, self.vc, self.f))

    def gain(self, vc):
        """Kvco = df/dvc, Hz/V."""
        vc, h = np.asarray(vc, dtype=float), self.STEP
        return (self(vc + h) - self(vc - h)) / (2 * h)

    def control_at(self, freq_hz):
        """The control that gives freq_hz, where f(vc) rises through it once."""
        freq_hz = _number("frequency", freq_hz, positive=True)
        if not self.f.min() < freq_hz < self.f.max():
            raise ModelError(f"{freq_hz:.6g} Hz is not inside the VCO's "
                             f"{self.f.min():.6g}..{self.f.max():.6g} Hz")
        vc = _single_root(_crossings(self.vc, self.f, freq_hz), np.ptp(self.vc))
        if vc is None:
            raise ModelError(f"the VCO curve is not monotonic at {freq_hz:.6g} Hz")
        return vc


class Filter:
    """F(s) = H0 (1 + s tau2) / ((1 + s (tau1 + tau2)) (1 + s tr)); times in seconds."""

    def __init__(self, tau1, tau2, ripple, h0=1.0):
        self.tau1 = _number("tau1", tau1, positive=True)
        self.tau2 = _number("tau2", tau2, positive=True)
        self.ripple = _number("ripple pole", ripple, positive=True)
        self.h0 = _number("H0", h0, positive=True)
        self.fit_error = None   # rms relative misfit, when made by fit_filter

    @property
    def tau(self):
        return self.tau1 + self.tau2

    def transfer(self, freq_hz):
        return _lead_lag(freq_hz, self.h0, self.tau1, self.tau2, self.ripple)

    def __repr__(self):
        return (f"Filter(tau1={self.tau1:.4g}, tau2={self.tau2:.4g}, "
                f"ripple={self.ripple:.4g}, h0={self.h0:.4g})")


class Response:
    """A measured small-signal response G(f), normalised to its magnitude at its lowest frequency, so
    that the DC gain stays where it was measured (in Kvco). Between the measured points log|G| and the
    unwrapped phase are each linear in log f; below the lowest point G is 1, and above the highest
    there is no value (ModelError)."""

    LOW_MAX_DEG = 2.0   # the lowest point must be a low-frequency value: real and positive

    def __init__(self, freq_hz, h_complex, name="response"):
        self.name = name
        freq = _array(f"{name} frequency", freq_hz, FIT_MIN_POINTS)
        h = np.asarray(h_complex, dtype=complex)
        if h.ndim != 1 or len(h) != len(freq):
            raise ModelError(f"{name} has {h.size} points, frequency {len(freq)}")
        if not np.all(np.isfinite(h)) or np.any(h == 0):
            raise ModelError(f"{name}: a value is not a finite, non-zero number")
        if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
            raise ModelError(f"{name} frequency is not positive and strictly rising")
        if h[0].real <= 0 or abs(math.degrees(np.angle(h[0]))) > self.LOW_MAX_DEG:
            raise ModelError(f"{name} starts at {h[0]:.4g}, not positive and real: no low-frequency value")
        g = h / abs(h[0])   # the lowest point's small lag stays
        self.freq = freq
        self._logf = np.log(freq)
        self._logmag = np.log(np.abs(g))
        self._phase = np.unwrap(np.angle(g))

    def _at(self, freq_hz, values):
        f = _positive_array(f"{self.name} frequency", freq_hz)
        if np.any(f > self.freq[-1] * (1 + 1e-9)):
            raise ModelError(f"{self.name} is measured up to {self.freq[-1]:.4g} Hz, asked at {f.max():.4g} Hz")
        return _out(np.interp(np.log(f), self._logf, values))

    def __call__(self, freq_hz):
        return np.exp(self._at(freq_hz, self._logmag) + 1j * self._at(freq_hz, self._phase))

    def phase_rad(self, freq_hz):
        """angle G in rad, unwrapped from the lowest frequency's, which is within LOW_MAX_DEG of 0."""
        return self._at(freq_hz, self._phase)

    def corner_hz(self):
        """The lowest frequency at which |G| falls to 1 / sqrt(2), interpolated in log f."""
        level = math.log(1 / math.sqrt(2))
        below = np.nonzero(self._logmag <= level)[0]
        if len(below) == 0:
            raise ModelError(f"{self.name} does not fall by 3 dB up to {self.freq[-1]:.4g} Hz")
        k = below[0]
        if k == 0:
            raise ModelError(f"{self.name} starts 3 dB down")
        x0, x1, y0, y1 = self._logf[k - 1], self._logf[k], self._logmag[k - 1], self._logmag[k]
        return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# filter fit

def _levy_guess(freq, h, passes=4):
    """Start values from the linearised fit h (1 + a1 s + a2 s^2) = b0 + b1 s, reweighted by the last
    denominator (Sanathanan-Koerner) so that no band dominates."""
    s = 1j * TWO_PI * freq
    den = np.ones_like(s)
    for _ in range(passes):
        w = 1.0 / np.abs(h * den)
        cols = np.column_stack([h * s, h * s * s, -np.ones_like(s), -s]) * w[:, None]
        rhs = -h * w
        a = np.vstack([cols.real, cols.imag])
        b = np.concatenate([rhs.real, rhs.imag])
        norm = np.linalg.norm(a, axis=0)
        coef, *_ = np.linalg.lstsq(a / norm, b, rcond=None)
        a1, a2, b0, b1 = coef / norm
        den = 1 + a1 * s + a2 * s * s
    h0 = abs(b0) if b0 != 0 else abs(h[0])
    disc = a1 * a1 - 4 * a2
    if a1 > 0 and a2 > 0 and disc > 0:
        tau, tr = (a1 + math.sqrt(disc)) / 2, (a1 - math.sqrt(disc)) / 2
    else:   # no two real poles: one mid-band, one at the top
        tau, tr = 1 / (TWO_PI * math.sqrt(freq[0] * freq[-1])), 1 / (TWO_PI * freq[-1])
    tau2 = b1 / b0 if b0 != 0 and 0 < b1 / b0 < tau else tau / 4
    return h0, tau - tau2, tau2, tr


def fit_filter(freq_hz, h_complex, max_error=FIT_MAX_ERROR):
    """Least-squares fit of F to a measured complex response; ModelError if it fails or misfits."""
    freq = _array("filter frequency", freq_hz, FIT_MIN_POINTS)
    h = np.asarray(h_complex, dtype=complex)
    if h.ndim != 1 or len(h) != len(freq):
        raise ModelError(f"filter response has {h.size} points, frequency {len(freq)}")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("filter response: a value is not a finite, non-zero number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelError("filter frequency is not positive and strictly rising")

    def misfit(logp):   # relative, in re and im
        rel = (_lead_lag(freq, *np.exp(logp)) - h) / np.abs(h)
        return np.concatenate([rel.real, rel.imag])

    start = _levy_guess(freq, h)
    if not all(math.isfinite(p) and p > 0 for p in start):
        raise ModelError(f"filter fit: no usable start from the response ({start})")
    result = least_squares(misfit, np.log(start), method="lm", xtol=1e-12, ftol=1e-12)
    rms = math.sqrt(2 * np.mean(result.fun ** 2))   # of |F / h - 1|
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"filter fit failed: {result.message}")
    if rms > max_error:
        raise ModelError(f"filter fit misses the response by {100 * rms:.1f} % rms")
    h0, tau1, tau2, tr = np.exp(result.x)
    filt = Filter(tau1, tau2, tr, h0)
    filt.fit_error = rms
    return filt


# operating point and linear loop

def operating_point(det, vco, filt, f_ref):
    """Lock: f(vc) = f_ref, and H0 D(phi) = vc on the rising branch."""
    f_ref = _number("f_ref", f_ref, positive=True)
    vc = vco.control_at(f_ref)
    phase = det.lock_phase(vc / filt.h0)
    kpd = float(det.gain(phase))
    kvco = float(vco.gain(vc))
    k = filt.h0 * kpd * TWO_PI * kvco
    return dict(phase_rad=phase, vc=vc, kpd=kpd, kvco=kvco, k=k)


def open_loop(k, filt, freq_hz, response=None):
    """L(jw) = K (F(jw) / H0) G(jw) / (jw), with G = 1 when no measured response is given."""
    s = 1j * TWO_PI * np.asarray(freq_hz, dtype=float)
    loop = k * (filt.transfer(freq_hz) / filt.h0) / s
    return loop if response is None else loop * response(freq_hz)


def open_loop_phase(filt, w, response=None):
    """angle L(jw) in rad at w in rad/s, summed over its factors so that it does not wrap."""
    phase = (-math.pi / 2 + math.atan(w * filt.tau2) - math.atan(w * filt.tau)
             - math.atan(w * filt.ripple))
    return phase if response is None else phase + float(response.phase_rad(w / TWO_PI))


CROSSOVER_GRID = 400   # log-spaced points over the search band, to find the last crossing of |L| = 1


def linear_loop(k, filt, response=None):
    """Natural frequency, damping, phase margin and crossover of the linearised loop.

    The natural frequency and the damping are those of the second-order loop of K and the filter,
    wn = sqrt(K / (tau1 + tau2)) and zeta = (wn / 2)(tau2 + 1 / K): the figures the specification
    gives for the loop's dynamics, with neither the ripple pole nor the measured response in them.
    The crossover and the phase margin are of the whole open loop, the ripple pole and the measured
    response G (when given) included; the crossover is the highest frequency at which |L| falls
    through 1, and it must lie within G's measured range. response_lag_deg is -angle G there."""
    k = _number("loop gain K", k, positive=True)
    wn = math.sqrt(k / filt.tau)
    zeta = wn / 2 * (filt.tau2 + 1 / k)
    # without G, |L| falls monotonically from K/w (w << 1/tau) to below 1e-3 at w = 1e3 K
    w_lo = 1e-3 * min(k, 1 / filt.tau, 1 / filt.ripple)
    w_hi = 1e3 * k
    if response is not None:
        w_hi = min(w_hi, TWO_PI * response.freq[-1])

    def log_gain(logw):
        return math.log(abs(open_loop(k, filt, math.exp(logw) / TWO_PI, response)))

    grid = np.linspace(math.log(w_lo), math.log(w_hi), CROSSOVER_GRID)
    gains = np.array([log_gain(x) for x in grid])
    if gains[0] <= 0 or gains[-1] >= 0:
        raise ModelError(f"|L| does not fall through 1 between {w_lo / TWO_PI:.4g} and {w_hi / TWO_PI:.4g} Hz")
    last = np.nonzero(gains > 0)[0][-1]
    wc = math.exp(brentq(log_gain, grid[last], grid[last + 1], xtol=1e-12, rtol=1e-12))
    pm = 180.0 + math.degrees(open_loop_phase(filt, wc, response))
    lag = 0.0 if response is None else -math.degrees(float(response.phase_rad(wc / TWO_PI)))
    return dict(fn_hz=wn / TWO_PI, zeta=zeta, pm_deg=pm, fc_hz=wc / TWO_PI, response_lag_deg=lag)


# lock transient

def _within(budget, rhs):
    """rhs, stopped after budget calls: a curve the solver cannot step through."""
    calls = 0

    def counted(t, state):
        nonlocal calls
        calls += 1
        if calls > budget:
            raise _Stalled(f"lock transient stalls at {t:.4g} s")
        return rhs(t, state)
    return counted


def simulate_lock(det, vco, filt, f_ref, t_start, phase0_rad, t_stop, x0=0.0, vc0=0.0):
    """Phase error in degrees [0, 360) at each reference edge k / f_ref after t_start."""
    f_ref = _number("f_ref", f_ref, positive=True)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    state0 = [_number("phase0", phase0_rad), _number("x0", x0), _number("vc0", vc0)]
    edges = np.arange(math.floor(t_start * f_ref) + 1, math.floor(t_stop * f_ref) + 1) / f_ref
    edges = edges[(edges > t_start) & (edges <= t_stop)]
    if len(edges) == 0:
        raise ModelError(f"no reference edge between {t_start:g} and {t_stop:g} s")
    h0, tau, tau2, tr = filt.h0, filt.tau, filt.tau2, filt.ripple
    max_step = MAX_STEP_FRACTION * min(tr, 1 / f_ref)
    budget = EVAL_BUDGET * (edges[-1] - t_start) / max_step

    def loop(t, state):
        phi, x, vc = state
        vd = det(phi)
        x_dot = (h0 * vd - x) / tau              # capacitor state
        u = x + tau2 / tau * (h0 * vd - x)       # lead-lag output
        vc_dot = (u - vc) / tr                   # ripple pole
        phi_dot = TWO_PI * (f_ref - vco(vc))     # lag grows when CLK is slow
        return [phi_dot, x_dot, vc_dot]

    try:
        sol = solve_ivp(_within(budget, loop), (t_start, edges[-1]), state0, t_eval=edges,
                        max_step=max_step, rtol=RTOL, atol=ATOL)
    except _Stalled as err:
        raise ModelError(str(err)) from err
    if sol.status != 0:
        raise ModelError(f"lock transient failed: {sol.message}")
    return sol.t, np.degrees(sol.y[0]) % 360.0


def lock_time(det, vco, filt, f_ref, t_start, phase0_rad, t_stop, x0=0.0, vc0=0.0,
              final_cycles=lockmeas.FINAL_CYCLES, window=lockmeas.LOCK_WINDOW_DEG):
    """Lock time and final error by the bench's own rule; nan when the loop does not lock."""
    times, errors = simulate_lock(det, vco, filt, f_ref, t_start, phase0_rad, t_stop, x0, vc0)
    try:
        return lockmeas.lock_time(times, errors, final_cycles, window)
    except WaveError as err:
        raise ModelError(str(err)) from err


# noise and spur

def phase_noise_dbc(offset_hz, control_psd_v2_hz, kvco_hz_per_v, k, filt, response=None):
    """L(f) in dBc/Hz from control noise S_v, through Kvco (and the measured response G, when given),
    shaped by the closed loop."""
    offset = _positive_array("offset", offset_hz)
    s_v = _positive_array("control noise", control_psd_v2_hz)
    kvco = _number("Kvco", kvco_hz_per_v, positive=True)
    k = _number("loop gain K", k, positive=True)
    if s_v.shape not in ((), (1,), offset.shape):
        raise ModelError(f"control noise has {s_v.size} points, offset {offset.size}")
    s_phi_open = (kvco / offset) ** 2 * s_v                              # rad^2/Hz
    if response is not None:   # the control's noise reaches the ring through G, as its signal does
        s_phi_open = s_phi_open * np.abs(response(offset)) ** 2
    s_phi = s_phi_open / np.abs(1 + open_loop(k, filt, offset, response)) ** 2     # closed loop
    return _out(10 * np.log10(s_phi / 2))


def reference_spur_dbc(ripple_vpp, f_ripple_hz, kvco_hz_per_v):
    """Narrow-band FM sideband: beta = Kvco (Vpp / 2) / f_m, spur = 20 log10(beta / 2)."""
    vpp = _number("ripple", ripple_vpp, positive=True)
    fm = _number("ripple frequency", f_ripple_hz, positive=True)
    kvco = _number("Kvco", kvco_hz_per_v, positive=True)
    beta = kvco * (vpp / 2) / fm
    if beta > SPUR_MAX_BETA:
        raise ModelError(f"modulation index {beta:.3g} is beyond narrow-band FM")
    return 20 * math.log10(beta / 2)
