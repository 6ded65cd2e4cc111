"""Command benches run by signoff: lock, band_fit, vco_supply, f_free, part, supply_step and
supply_ripple.

Each reads its corner from the SIGNOFF_* variables, writes its decks into SIGNOFF_DIR, runs them,
and prints its figures as `name = number`, with cpu_s, the CPU seconds of all its ngspice runs. A
failed simulation exits non-zero.

Every bench that needs a band code first runs the production count on the same part (the header's
process, passives and mismatch draw, at the count's own temperature and supply) and applies the
host's rule to its f_test; none reads the corner's name.
"""

import math
import os
import sys

import numpy as np

from . import bands, deck, disturb, lockmeas, spice, waves

# the top's netlist, then the wire loads that the benches add while the top is undrawn
TOP = (os.path.join("ip", "nunloop.spice"), os.path.join("benches", "nunloop_wires.spice"))
TABLE = os.path.join("design", "bands.csv")
FREE_NS = 30.0
FREE_FROM_NS = 15.0

# production count: code 1, 1.80 V, 25 C, reference parked, 20 cycles after 15 ns
COUNT_CODE = 1
COUNT_VDD = 1.80
COUNT_TEMP_C = 25.0
COUNT_SETTLE_NS = 15.0
COUNT_CYCLES = 20
COUNT_NS = 45.0            # 20 cycles fit down to 0.67 GHz


class BenchError(RuntimeError):
    pass


def env(name, kind=str):
    value = os.environ.get("SIGNOFF_" + name)
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return kind(value)
    except ValueError as err:
        raise BenchError(f"SIGNOFF_{name}={value!r} is not a {kind.__name__}") from err


def corner():
    return {
        "header": env("HEADER"),
        "netlist": env("NETLIST"),
        "dir": env("DIR"),
        "vdd": env("VDD", float),
        "temp": env("TEMP", float),
        "top": [os.path.abspath(path) for path in TOP],
        "cpu": 0.0,
    }


def show(name, value, digits=4):
    text = "nan" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"
    print(f"{name} = {text}")


def simulate(c, name, text, names=deck.SAVED):
    path = os.path.join(c["dir"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    cpu = spice.run(path, os.path.join(c["dir"], name + ".log"))
    c["cpu"] += cpu
    time, vec = waves.read_wrdata(os.path.join(c["dir"], name + ".txt"), names)
    return cpu, time, vec


def production_count(c):
    """f_test in Hz, as the host stores it with the part."""
    text = deck.free_deck(c["header"], c["netlist"], c["top"], COUNT_VDD, COUNT_CODE,
                          tstop_ns=COUNT_NS, wave="count.txt", temp_c=COUNT_TEMP_C)
    _cpu, time, vec = simulate(c, "count", text)
    return measure_count(time, vec["clk"])


def measure_count(time, clk):
    edges = waves.crossings(time, clk, COUNT_VDD / 2, "rise")
    return waves.count_frequency(edges, COUNT_SETTLE_NS * 1e-9, COUNT_CYCLES)


def free_frequency(c, code, vdd, tag, temp_c=None):
    text = deck.free_deck(c["header"], c["netlist"], c["top"], vdd, code, tstop_ns=FREE_NS,
                          wave=f"free_{tag}.txt", temp_c=temp_c)
    _cpu, time, vec = simulate(c, f"free_{tag}", text)
    edges = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    return waves.frequency(edges, t_from=FREE_FROM_NS * 1e-9)


def counted_code(c, fref):
    """The production count of this part, printed, and the code the host's rule gives it at power-up."""
    table = bands.read_table(TABLE)
    f_test = production_count(c)
    show("f_test_ghz", f_test / 1e9, digits=5)
    return bands.code_at_power_up(table, f_test, c["temp"], fref)


def lock():
    c = corner()
    fref = env("FREF", float)
    code = counted_code(c, fref)
    text = deck.lock_deck(c["header"], c["netlist"], c["top"], c["vdd"], code, fref,
                          wave="lock.txt")
    cpu, time, vec = simulate(c, "lock", text)
    result = measure_lock(time, vec, fref, c["vdd"])
    show("code", code)
    for name in ("lock_ns", "power_mw", "duty_pct", "final_phase_deg", "f_clk_ghz"):
        show(name, result[name])
    show("cpu_s_per_ns", cpu / (time[-1] * 1e9))
    show("cpu_s", c["cpu"])


def measure_lock(time, vec, fref, vdd):
    ref_edges = waves.crossings(time, vec["vref"], 0.0, "rise")
    clk_rise = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    clk_fall = waves.crossings(time, vec["clk"], vdd / 2, "fall")
    result = {"lock_ns": math.nan, "final_phase_deg": math.nan, "power_mw": math.nan,
              "duty_pct": math.nan, "f_clk_ghz": math.nan}
    if len(ref_edges) <= lockmeas.FINAL_CYCLES:
        raise waves.WaveError(f"only {len(ref_edges)} reference edges: the run is too short")
    if len(clk_rise) <= lockmeas.FINAL_CYCLES:
        return result
    times, errors = lockmeas.phase_errors(ref_edges, clk_rise, 1.0 / fref)
    t_lock, final = lockmeas.lock_time(times, errors)
    result["lock_ns"], result["final_phase_deg"] = t_lock * 1e9, final
    if math.isfinite(t_lock):
        window = time >= t_lock
        energy = np.trapezoid(vec["isup"][window] * vec["vsup"][window], time[window])
        result["power_mw"] = 1e3 * energy / (time[-1] - t_lock)
        result["duty_pct"] = waves.duty_cycle(clk_rise, clk_fall, lockmeas.FINAL_CYCLES)
        result["f_clk_ghz"] = waves.frequency(clk_rise, t_from=time[-1] - 40.0 / fref) / 1e9
    return result


def band_fit():
    c = corner()
    table = bands.read_table(TABLE)
    f_test = production_count(c)
    show("f_test_ghz", f_test / 1e9, digits=5)
    runs = {}
    worst = 0.0
    for fref_ghz in bands.REFERENCES_GHZ:
        for code in bands.codes_running(table, f_test, c["temp"], fref_ghz * 1e9):
            if code not in runs:
                runs[code] = free_frequency(c, code, c["vdd"], f"code{code}") / 1e9
                show(f"f{code}_ghz", runs[code])
            worst = max(worst, abs(runs[code] - fref_ghz) / fref_ghz * 100.0)
    show("err_pct", worst)
    show("cpu_s", c["cpu"])


def vco_supply():
    c = corner()
    table = bands.read_table(TABLE)
    f_test = production_count(c)
    show("f_test_ghz", f_test / 1e9, digits=5)
    code = bands.code_at_power_up(table, f_test, c["temp"], 1.00e9)
    supplies = [1.62, 1.80, 1.98]
    freqs = [free_frequency(c, code, v, f"v{int(round(v * 100))}") for v in supplies]
    show("code", code)
    for v, f in zip(supplies, freqs):
        show(f"f_{int(round(v * 100))}_ghz", f / 1e9)
    show("sensitivity", sensitivity(supplies, freqs))
    show("cpu_s", c["cpu"])


def sensitivity(supplies, freqs):
    """Largest |(df/f) / (dV/V)| between neighbouring supply points, taken at each step's middle."""
    if len(supplies) != len(freqs) or len(supplies) < 2:
        raise BenchError("need two or more supply points, each with a frequency")
    worst = 0.0
    for (v0, f0), (v1, f1) in zip(zip(supplies, freqs), zip(supplies[1:], freqs[1:])):
        if v1 == v0 or not (math.isfinite(f0) and math.isfinite(f1)) or f0 <= 0 or f1 <= 0:
            raise BenchError(f"unusable supply point: {v0} V {f0} Hz, {v1} V {f1} Hz")
        vmid, fmid = (v0 + v1) / 2, (f0 + f1) / 2
        worst = max(worst, abs(((f1 - f0) / fmid) / ((v1 - v0) / vmid)))
    return worst


def f_free():
    """The production count itself: code 1 at 25 C and 1.80 V, whatever the corner's temperature
    and supply. Run once for each mismatch sample, it gives the spread of f_test
    (f_free_mismatch), which no code choice can inflate."""
    c = corner()
    show("f_ghz", production_count(c) / 1e9, digits=5)
    show("cpu_s", c["cpu"])


def part():
    """One part of the band table's population in one call, for `make bands`: counted once, then run
    free at every code at each of the population's temperatures and supplies (the corner's own
    temperature and supply are not used)."""
    c = corner()
    show("f_test_ghz", production_count(c) / 1e9, digits=5)
    for temp in bands.TEMPS_C:
        for vdd in bands.SUPPLIES_V:
            for code in bands.CODES:
                tag = f"t{temp:g}_v{int(round(vdd * 100))}_code{code}"
                f = free_frequency(c, code, vdd, tag, temp_c=temp)
                show(bands.point_name(temp, vdd, code), f / 1e9, digits=5)
    show("cpu_s", c["cpu"])


def disturbed_run(c, code, fref, name, supply_lines, tstop_ns=disturb.STOP_NS, probes=()):
    """The lock deck from power-up with its supply line replaced by `supply_lines`, run as NAME.
    Returns (cpu, time, vec) with SAVED and the probes' vectors."""
    text = deck.lock_deck(c["header"], c["netlist"], c["top"], c["vdd"], code, fref,
                          tstop_ns=tstop_ns, step_ps=deck.DISTURB_STEP_PS, wave=f"{name}.txt",
                          probes=probes)
    plain = f"Vsup sup 0 PWL(0 0 {deck.RAMP_NS:g}n {c['vdd']:g})"
    if plain not in text:
        raise BenchError("the lock deck's supply line has changed: cannot disturb it")
    text = text.replace(plain, "\n".join(supply_lines), 1)
    return simulate(c, name, text, deck.SAVED + [p.name for p in probes])


def supply_step():
    """Lock at 1.00 GHz, then a supply step and, in a second run, supply ripple (review T6). The step
    run also writes P1, ICTL's legs and the IP's supply pin, for the edge's plot and its figures."""
    c = corner()
    fref = disturb.FREF_HZ
    table = bands.read_table(TABLE)
    f_test = production_count(c)
    show("f_test_ghz", f_test / 1e9, digits=5)
    code = bands.code_at_power_up(table, f_test, c["temp"], fref)
    show("code", code)
    cpu, time, vec = disturbed_run(c, code, fref, "step", disturb.step_supply(c["vdd"], deck.RAMP_NS),
                                   probes=disturb.edge_probes())
    t_lock, deviation = disturb.measure(time, vec, fref, c["vdd"])
    show("step_lock_ns", t_lock * 1e9)
    show("step_deg", deviation)
    if math.isfinite(t_lock):
        edge = disturb.measure_edge(time, vec, fref)
        show("step_p1_deg", edge["p1_deg"])
        show("step_ictl_ua", edge["ictl_ua"])
        show("step_ictl_pct", edge["ictl_pct"])
    show("step_cpu_s", cpu)
    cpu, time, vec = disturbed_run(c, code, fref, "ripple", disturb.ripple_supply(c["vdd"], deck.RAMP_NS))
    t_lock, deviation = disturb.measure(time, vec, fref, c["vdd"])
    show("ripple_lock_ns", t_lock * 1e9)
    show("ripple_deg", deviation)
    show("ripple_cpu_s", cpu)
    show("cpu_s", c["cpu"])


def supply_ripple():
    """Lock at 1.00 GHz, then RIPPLE_V of supply ripple at SIGNOFF_RIPPLE_MHZ, for `make ripple-sweep`;
    no row judges it."""
    c = corner()
    fref = disturb.FREF_HZ
    ripple_hz = env("RIPPLE_MHZ", float) * 1e6
    if not 0 < ripple_hz <= disturb.RIPPLE_MAX_HZ:
        raise BenchError(f"ripple at {ripple_hz / 1e6:g} MHz: the bench takes above 0 up to "
                         f"{disturb.RIPPLE_MAX_HZ / 1e6:g} MHz")
    code = counted_code(c, fref)
    show("code", code)
    cpu, time, vec = disturbed_run(c, code, fref, "ripple",
                                   disturb.ripple_supply(c["vdd"], deck.RAMP_NS, ripple_hz),
                                   tstop_ns=disturb.ripple_stop_ns(ripple_hz))
    t_lock, deviation = disturb.measure(time, vec, fref, c["vdd"])
    show("ripple_mhz", ripple_hz / 1e6)
    show("ripple_lock_ns", t_lock * 1e9)
    show("ripple_deg", deviation)
    show("ripple_cpu_s", cpu)
    show("cpu_s", c["cpu"])


COMMANDS = {"lock": lock, "band_fit": band_fit, "vco_supply": vco_supply, "part": part,
            "f_free": f_free, "supply_step": supply_step, "supply_ripple": supply_ripple}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python -m nunloop.bench {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]]()
    except (BenchError, bands.BandTableError, spice.SimulationError, waves.WaveError,
            FileNotFoundError) as err:
        print(f"{argv[1]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
