"""Command benches run by signoff: loop (the linear loop from this corner's block runs) and model (the
model's lock transient against the transistors').

Both run the production count on the same part and apply the host's rule, then their own block runs:
nothing is shared with another bench."""

import math
import os
import sys

import numpy as np

from . import bands, blocks, deck, lockmeas, model, spice, waves
from .bench import BenchError, corner, counted_code, env, production_count, show, TABLE

OFFSET_HZ = 1e6
RING_STAGES = 3
# Ring phase noise: the differential-ring expression of "Jitter and Phase Noise in Ring Oscillators"
# (Hajimiri, Limotyrakis and Lee), eq. for N differential stages, with eta = 0.75 and both
# characteristic voltages (the load's I R and the input's Vchar) taken as half the measured swing.
RING_ETA = 0.75
BOLTZMANN = 1.380649e-23


def run_deck(c, name, text):
    path = os.path.join(c["dir"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(c["dir"], name + ".log")
    c["cpu"] += spice.run(path, log)
    with open(log) as handle:
        return handle.read()


def detector(c):
    log = run_deck(c, "detector", blocks.detector_deck(c["header"], c["netlist"], c["vdd"]))
    deg, volts, common = blocks.parse_detector(log)
    return model.Detector(deg, volts), common


def vco(c, code, common):
    wave = f"vco{code}.txt"
    run_deck(c, f"vco{code}", blocks.vco_deck(c["header"], c["netlist"], c["vdd"], code, common, wave=wave))
    time, vec = waves.read_wrdata(os.path.join(c["dir"], wave), blocks.VCO_WAVES)
    rows = blocks.measure_vco(time, vec, c["vdd"])
    control = np.array([r["control_v"] for r in rows])
    freq = np.array([r["freq_hz"] for r in rows])
    return model.Vco(control, freq), rows


def loop_filter(c, code, common):
    run_deck(c, "filter", blocks.filter_deck(c["header"], c["netlist"], c["vdd"], code, common))
    freq, h = blocks.read_filter(os.path.join(c["dir"], "filter.txt"))
    return model.fit_filter(freq, h)


def vi_response(c, code, common):
    """The V-I's measured control-to-ring response at this code, as the loop takes it (the ring's
    stages' current, which the ring master's node sets: see blocks.vi_deck), and the pin current's."""
    wave = f"vi{code}.txt"
    run_deck(c, f"vi{code}", blocks.vi_deck(c["header"], c["netlist"], c["vdd"], code, common, wave=wave))
    freq, responses = blocks.read_vi(os.path.join(c["dir"], wave))
    return (model.Response(freq, responses[blocks.VI_LOOP], name=f"V-I response, code {code}"),
            model.Response(freq, responses["pin"], name=f"V-I pin current, code {code}"))


def noise(c, code, common):
    """Noise densities at OFFSET_HZ in V/rtHz at the control: the control path's and the V-I's."""
    control_wave, vi_wave = f"noise_control{code}.txt", f"noise_vi{code}.txt"
    run_deck(c, f"noise{code}", blocks.noise_deck(c["header"], c["netlist"], c["vdd"], code, common,
                                                  wave_control=control_wave, wave_vi=vi_wave))
    f1, control = blocks.read_noise(os.path.join(c["dir"], control_wave))
    f2, vi = blocks.read_noise(os.path.join(c["dir"], vi_wave))
    return (float(np.interp(math.log(OFFSET_HZ), np.log(f1), control)),
            float(np.interp(math.log(OFFSET_HZ), np.log(f2), vi)))


def ring_psd(rows, vc, vdd, temp_c, kvco, offset_hz=OFFSET_HZ):
    """The ring's own device noise as an equivalent control noise, V^2/Hz at offset_hz: the
    free-running ring phase noise of the stated model, L = (8 / 3 eta) N (k T / P) (VDD / Vchar +
    VDD / (I R)) (f0 / df)^2, turned into frequency noise and referred through the VCO gain."""
    control = np.array([r["control_v"] for r in rows])
    f0 = float(np.interp(vc, control, [r["freq_hz"] for r in rows]))
    current = float(np.interp(vc, control, [r["ictl_a"] for r in rows]))
    half_swing = float(np.interp(vc, control, [r["swing_v"] for r in rows])) / 2
    power = RING_STAGES * current * vdd
    kt = BOLTZMANN * (temp_c + 273.15)
    free = (8 / (3 * RING_ETA)) * RING_STAGES * (kt / power) * (2 * vdd / half_swing) * (f0 / offset_hz) ** 2
    return 2 * free * offset_hz ** 2 / kvco ** 2, 10 * math.log10(free)


def loop():
    """K, phase margin, natural frequency, damping and the phase-noise estimate at 1 MHz at each
    reference's code, and K at every code. The phase margin and the noise take the V-I's measured
    response at the code in use (its -3 dB frequency and its lag at the crossover are printed, with
    those of the pin current alone); the natural frequency and damping are K's and the filter's."""
    c = corner()
    table = bands.read_table(TABLE)
    f_test = production_count(c)
    show("f_test_ghz", f_test / 1e9, digits=5)
    det, common = detector(c)
    show("detector_cm_v", common)
    curves = {code: vco(c, code, common) for code in bands.CODES}
    codes = {fref: bands.code_at_power_up(table, f_test, c["temp"], fref * 1e9)
             for fref in bands.REFERENCES_GHZ}
    filt = loop_filter(c, codes[1.00], common)
    show("tau1_ns", filt.tau1 * 1e9)
    show("tau2_ns", filt.tau2 * 1e9)
    show("ripple_pole_mhz", 1e-6 / (2 * math.pi * filt.ripple))

    for code, (curve, _rows) in curves.items():
        op = model.operating_point(det, curve, filt, float(curve(0.0)))
        show(f"k_code{code}_mhz", op["k"] / (2 * math.pi) / 1e6)

    in_use = sorted(set(codes.values()))
    densities = {code: noise(c, code, common) for code in in_use}
    responses = {code: vi_response(c, code, common) for code in in_use}
    margins, noises = [], []
    for fref, code in codes.items():
        tag = f"{int(round(fref * 100)):03d}"
        op = model.operating_point(det, curves[code][0], filt, fref * 1e9)
        vi, pin = responses[code]
        lin = model.linear_loop(op["k"], filt, vi)
        control_nv, vi_nv = densities[code]
        ring_v2, ring_free_dbc = ring_psd(curves[code][1], op["vc"], c["vdd"], c["temp"], op["kvco"])
        pn = model.phase_noise_dbc(OFFSET_HZ, control_nv ** 2 + vi_nv ** 2 + ring_v2, op["kvco"], op["k"],
                                   filt, vi)
        margins.append(lin["pm_deg"])
        noises.append(pn)
        show(f"code_{tag}", code)
        show(f"vc_{tag}_v", op["vc"])
        show(f"phase_{tag}_deg", math.degrees(op["phase_rad"]))
        show(f"kpd_{tag}_v_per_rad", op["kpd"])
        show(f"kvco_{tag}_mhz_per_v", op["kvco"] / 1e6)
        show(f"k_{tag}_mhz", op["k"] / (2 * math.pi) / 1e6)
        show(f"pm_{tag}_deg", lin["pm_deg"])
        show(f"fc_{tag}_mhz", lin["fc_hz"] / 1e6)
        show(f"vi_pole_{tag}_mhz", vi.corner_hz() / 1e6)
        show(f"vi_lag_{tag}_deg", lin["response_lag_deg"])
        show(f"vi_pin_pole_{tag}_mhz", pin.corner_hz() / 1e6)
        show(f"vi_pin_lag_{tag}_deg", -math.degrees(float(pin.phase_rad(lin["fc_hz"]))))
        show(f"fn_{tag}_mhz", lin["fn_hz"] / 1e6)
        show(f"zeta_{tag}", lin["zeta"])
        show(f"control_noise_{tag}_nv_rthz", control_nv * 1e9)
        show(f"vi_noise_{tag}_nv_rthz", vi_nv * 1e9)
        show(f"ring_free_{tag}_dbc", ring_free_dbc)
        show(f"pn_{tag}_dbc", pn)
        if fref == 1.00:
            lin_main = lin
    show("pm_deg", min(margins))
    show("fn_mhz", lin_main["fn_hz"] / 1e6)
    show("zeta", lin_main["zeta"])
    show("pn_1mhz_dbc", max(noises))
    show("cpu_s", c["cpu"])


def first_edge_state(time, vec, fref, vdd, free_hz, periods=4, tolerance=0.05):
    """The ring's start in a transistor lock run: the first CLK rising edge from which each of the
    next `periods` periods lies within `tolerance` of the free-running period at the control there
    (free_hz, a function of the control), the phase error at the first reference edge after it
    (degrees) and the control there. From then on the ring runs at the frequency its control gives,
    which is what the model assumes: at ss_cold the ring runs some 10 ns before its bias has settled."""
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    start = None
    for k in range(len(clk) - periods):
        expected = 1.0 / free_hz(float(np.interp(clk[k], time, vec["vctl"])))
        if np.all(np.abs(np.diff(clk[k:k + periods + 1]) / expected - 1) <= tolerance):
            start = clk[k]
            break
    if start is None:
        raise BenchError("CLK never runs steadily in the transistor lock run")
    after = ref[ref >= start]
    times, errors = lockmeas.phase_errors(after, clk, 1.0 / fref)
    if len(errors) == 0:
        raise BenchError("no reference edge after the ring's start")
    return float(times[0]), float(errors[0]), float(np.interp(times[0], time, vec["vctl"]))


def model_bench():
    """The transistor lock from power-up and the model's, from the ring's start on."""
    c = corner()
    fref = env("FREF", float)
    code = counted_code(c, fref)
    show("code", code)
    det, common = detector(c)
    curve, rows = vco(c, code, common)
    filt = loop_filter(c, code, common)

    text = deck.lock_deck(c["header"], c["netlist"], c["top"], c["vdd"], code, fref, wave="lock.txt")
    run_deck(c, "lock", text)
    time, vec = waves.read_wrdata(os.path.join(c["dir"], "lock.txt"), deck.SAVED)
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk = waves.crossings(time, vec["clk"], c["vdd"] / 2, "rise")
    t_lock, _final = lockmeas.lock_time(*lockmeas.phase_errors(ref, clk, 1.0 / fref))
    show("lock_ns", t_lock * 1e9)

    t_start, clk_lag_deg, vc_start = first_edge_state(time, vec, fref, c["vdd"], curve)
    op = model.operating_point(det, curve, filt, fref)
    # the detector sees LO, which leads CLK through the buffer by lo_to_clk
    lo_to_clk = float(np.interp(op["vc"], [r["control_v"] for r in rows], [r["lo_to_clk_deg"] for r in rows]))
    phase0 = math.radians(clk_lag_deg - lo_to_clk)
    show("kvco_mhz_per_v", op["kvco"] / 1e6)
    show("t_start_ns", t_start * 1e9)
    show("phase_start_deg", math.degrees(phase0) % 360)
    show("vc_start_v", vc_start)
    t_model, _ = model.lock_time(det, curve, filt, fref, t_start, phase0, time[-1], x0=vc_start, vc0=vc_start)
    show("model_lock_ns", t_model * 1e9)
    error = abs(t_model - t_lock) / t_lock * 100 if math.isfinite(t_lock) else math.nan
    show("lock_err_pct", error)
    show("cpu_s", c["cpu"])


COMMANDS = {"loop": loop, "model": model_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python -m nunloop.loopbench {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]]()
    except (BenchError, bands.BandTableError, blocks.BlockError, model.ModelError,
            spice.SimulationError, waves.WaveError, FileNotFoundError) as err:
        print(f"{argv[1]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
