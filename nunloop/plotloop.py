"""Plots from the loop and model benches' run folders: the lock transient of the transistors with the
model beside it, the VCO curves of every code, and the phase-noise estimate.

    python -m nunloop.plotloop lock RUN_NAME PNG FOLDER...   (model bench folders, e.g. tt and ss_cold)
    python -m nunloop.plotloop vco RUN_NAME PNG FOLDER       (a loop bench folder)
    python -m nunloop.plotloop noise RUN_NAME PNG FOLDER     (a loop bench folder)
"""

import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import bands, blocks, deck, lockmeas, model, waves  # noqa: E402


def figures(folder):
    """The `name = number` lines a bench printed into its command.log."""
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise waves.WaveError(f"cannot read {path}: {err}") from err
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)
            if waves.is_number(m.group(2))}


def reference(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        match = re.search(r"^\.param fref=(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise waves.WaveError(f"{folder}: the header names no reference")
    return float(match.group(1))


def supply(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        return float(re.search(r"^\.param vdd=(\S+)", handle.read(), re.MULTILINE).group(1))


def temperature(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        return float(re.findall(r"^\.temp (\S+)", handle.read(), re.MULTILINE)[-1])


def model_run(folder):
    """The transistor lock and the model's, rebuilt from a model bench's own block runs."""
    got = figures(folder)
    fref, vdd, code = reference(folder), supply(folder), int(got["code"])
    with open(os.path.join(folder, "detector.log")) as handle:
        deg, volts, _ = blocks.parse_detector(handle.read())
    det = model.Detector(deg, volts)
    time, vec = waves.read_wrdata(os.path.join(folder, f"vco{code}.txt"), blocks.VCO_WAVES)
    rows = blocks.measure_vco(time, vec, vdd)
    control = [r["control_v"] for r in rows]
    vco = model.Vco(np.array(control), np.array([r["freq_hz"] for r in rows]))
    filt = model.fit_filter(*blocks.read_filter(os.path.join(folder, "filter.txt")))
    op = model.operating_point(det, vco, filt, fref)
    lo_to_clk = float(np.interp(op["vc"], control, [r["lo_to_clk_deg"] for r in rows]))

    time, vec = waves.read_wrdata(os.path.join(folder, "lock.txt"), deck.SAVED)
    ref = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    t_tr, e_tr = lockmeas.phase_errors(ref, clk, 1.0 / fref)
    t_start = got["t_start_ns"] * 1e-9
    phase0 = math.radians(got["phase_start_deg"])
    t_mod, e_mod = model.simulate_lock(det, vco, filt, fref, t_start, phase0, time[-1],
                                       x0=got["vc_start_v"], vc0=got["vc_start_v"])
    return {"fref": fref, "lock_ns": got["lock_ns"], "model_lock_ns": got["model_lock_ns"],
            "transistor": (t_tr, e_tr), "model": (t_mod, (e_mod + lo_to_clk) % 360.0),
            "time": time, "vctl": vec["vctl"]}


def plot_lock(folders, png, run):
    fig, axes = plt.subplots(len(folders), 1, sharex=True, figsize=(6.4, 2.4 * len(folders)), dpi=100)
    for ax, folder in zip(np.atleast_1d(axes), folders):
        got = model_run(folder)
        t_tr, e_tr = got["transistor"]
        _, final = lockmeas.lock_time(t_tr, e_tr)
        ax.plot(t_tr * 1e9, lockmeas.unwrap_about(e_tr, final), ".", ms=2.5, label="transistors")
        t_mod, e_mod = got["model"]
        ax.plot(t_mod * 1e9, lockmeas.unwrap_about(e_mod, final), "-", lw=1.0, label="model")
        ax.axvline(got["lock_ns"], color="C0", lw=0.6, ls="--")
        ax.axvline(got["model_lock_ns"], color="C1", lw=0.6, ls="--")
        name = os.path.basename(os.path.normpath(folder)).split("_fref")[0]
        ax.set_title(f"{name}, {got['fref'] / 1e9:.2f} GHz: lock {got['lock_ns']:.0f} ns, "
                     f"model {got['model_lock_ns']:.0f} ns", fontsize=9)
        ax.set_ylabel("CLK lag (deg)")
        ax.set_ylim(final - 200, final + 200)
        ax.legend(fontsize=7, loc="lower right")
    np.atleast_1d(axes)[-1].set_xlabel("time from power-up (ns)")
    fig.text(0.01, 0.005, f"run {run}; python -m nunloop.plotloop lock", fontsize=6)
    fig.tight_layout()
    fig.savefig(png)


def plot_vco(folder, png, run):
    vdd = supply(folder)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in bands.CODES:
        time, vec = waves.read_wrdata(os.path.join(folder, f"vco{code}.txt"), blocks.VCO_WAVES)
        rows = blocks.measure_vco(time, vec, vdd)
        ax.plot([r["control_v"] for r in rows], [r["freq_hz"] / 1e9 for r in rows], "o-", ms=3,
                label=f"code {code}")
    for fref in bands.REFERENCES_GHZ:
        ax.axhline(fref, color="grey", lw=0.5)
    name = os.path.basename(os.path.normpath(folder))
    finish(fig, ax, f"free-running frequency against control, {name}", "differential control VCP - VCN (V)",
           "f (GHz)", f"run {run}; python -m nunloop.plotloop vco", png)


def finish(fig, ax, title, xlabel, ylabel, footer, png):
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, footer, fontsize=6)
    fig.tight_layout()
    fig.savefig(png)


def curves(folder):
    """Detector, every code's VCO curve (with its rows) and the fitted filter from a loop bench folder."""
    vdd = supply(folder)
    with open(os.path.join(folder, "detector.log")) as handle:
        deg, volts, _ = blocks.parse_detector(handle.read())
    det = model.Detector(deg, volts)
    vcos = {}
    for code in bands.CODES:
        time, vec = waves.read_wrdata(os.path.join(folder, f"vco{code}.txt"), blocks.VCO_WAVES)
        rows = blocks.measure_vco(time, vec, vdd)
        vcos[code] = (model.Vco(np.array([r["control_v"] for r in rows]),
                                np.array([r["freq_hz"] for r in rows])), rows)
    filt = model.fit_filter(*blocks.read_filter(os.path.join(folder, "filter.txt")))
    return det, vcos, filt


def noise_parts(folder, offsets_hz):
    """Closed-loop phase noise in dBc/Hz at each offset, 1.00 GHz: the control path, the V-I with
    its bias, the ring's own noise and their sum, with the V-I's measured response in the loop."""
    from .loopbench import ring_psd

    got = figures(folder)
    det, vcos, filt = curves(folder)
    code = int(got["code_100"])
    vco, rows = vcos[code]
    op = model.operating_point(det, vco, filt, 1.00e9)
    f1, control = blocks.read_noise(os.path.join(folder, f"noise_control{code}.txt"))
    f2, vi = blocks.read_noise(os.path.join(folder, f"noise_vi{code}.txt"))
    freq, responses = blocks.read_vi(os.path.join(folder, f"vi{code}.txt"))
    response = model.Response(freq, responses[blocks.VI_LOOP], name=f"V-I response, code {code}")
    parts = {"control path": [], "V-I and bias": [], "ring": [], "total": []}
    for offset in offsets_hz:
        psd = {"control path": float(np.interp(math.log(offset), np.log(f1), control ** 2)),
               "V-I and bias": float(np.interp(math.log(offset), np.log(f2), vi ** 2)),
               "ring": ring_psd(rows, op["vc"], supply(folder), temperature(folder), op["kvco"],
                                offset_hz=offset)[0]}
        psd["total"] = sum(psd.values())
        for name, value in psd.items():
            parts[name].append(model.phase_noise_dbc(offset, value, op["kvco"], op["k"], filt, response))
    return parts


def plot_noise(folder, png, run):
    offsets = np.logspace(5, 8, 31)
    parts = noise_parts(folder, offsets)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, values in parts.items():
        ax.semilogx(offsets, values, "-" if name == "total" else "--", lw=1.5 if name == "total" else 1.0,
                    label=name)
    ax.axvline(1e6, color="grey", lw=0.5)
    name = os.path.basename(os.path.normpath(folder))
    finish(fig, ax, f"locked phase noise at 1.00 GHz, {name}: an estimate from .noise", "offset (Hz)", "dBc/Hz",
           f"run {run}; python -m nunloop.plotloop noise", png)


def main(argv):
    if len(argv) < 5 or argv[1] not in ("lock", "vco", "noise"):
        print("usage: python -m nunloop.plotloop {lock|vco|noise} RUN_NAME PNG FOLDER...", file=sys.stderr)
        return 2
    kind, run, png, folders = argv[1], argv[2], argv[3], argv[4:]
    try:
        if kind == "lock":
            plot_lock(folders, png, run)
        elif kind == "vco":
            plot_vco(folders[0], png, run)
        else:
            plot_noise(folders[0], png, run)
    except (blocks.BlockError, model.ModelError, waves.WaveError, OSError, KeyError) as err:
        print(f"plotloop: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
