"""Decks for the whole circuit: a lock run from power-up, and a free-running run."""

import os

REF_SOURCE_OHM = 100.0
REF_EDGE_PS = 50.0
REF_SWING_V = 0.4          # peak to peak on each pin
REF_CM_V = 0.9
BAND_PIN_OHM = 1000.0
RAMP_NS = 20.0
LOAD_CELL = "sky130_fd_sc_hd__inv_4"
LOAD_FF = 20.0

SAVED = ["vref", "clk", "isup", "vsup", "vctl"]


class Probe:
    """A vector written after SAVED: its column name, the ngspice expression for it, and the
    vectors that expression needs saved."""

    def __init__(self, name, expression, saved):
        self.name, self.expression, self.saved = name, expression, list(saved)


def _common(vdd, code, ref_lines, supply_line, kick):
    band0, band1 = code & 1, code >> 1
    lines = [
        "* supplies: the IP through 1 ohm, the load inverter on its own",
        supply_line,
        "Rsup sup vdd 1",
        supply_line.replace("Vsup sup", "Vload vload"),
        "",
        "* reference, each pin through its source resistance",
        *ref_lines,
        "",
        "* band pins follow the supply through 1 kohm",
        f"Rb0 {'vdd' if band0 else '0'} band0 {BAND_PIN_OHM:g}",
        f"Rb1 {'vdd' if band1 else '0'} band1 {BAND_PIN_OHM:g}",
        "",
        "Xdut vdd 0 refp refn band0 band1 clk nunloop",
        "",
        "* next stage",
        f"Xload clk 0 0 vload vload clkb {LOAD_CELL}",
        f"Cload clkb 0 {LOAD_FF:g}f",
    ]
    if kick:
        lines += ["", "* start kick on the ring", ".ic v(xdut.p1)=0.2 v(xdut.p2)=0.7"]
    return lines


def _control(tstop_ns, step_ps, wave, probes=()):
    saved = " ".join(v for p in probes for v in p.saved)
    return [
        ".control",
        "set num_threads=1",
        "save v(refp) v(refn) v(clk) i(vsup) v(sup) v(xdut.vcp) v(xdut.vcn)" + (" " + saved if saved else ""),
        f"tran {step_ps:g}p {tstop_ns:g}n",
        "let vref = v(refp) - v(refn)",
        "let isup = -i(vsup)",
        "let vsup = v(sup)",
        "let vctl = v(xdut.vcp) - v(xdut.vcn)",
        *[f"let {p.name} = {p.expression}" for p in probes],
        "set wr_singlescale=false",
        f"wrdata {wave} vref v(clk) isup vsup vctl" + "".join(" " + p.name for p in probes),
        ".endc",
    ]


# The lock limit (200 ns) plus the measurement's 40 final cycles at 0.97 GHz (41.2 ns) and a margin: a part
# that locks at 200 ns still shows 43 cycles after it, and one that locks later gives no lock time.
LOCK_STOP_NS = 245.0
# The lock runs' largest time step. 10 ps against 5 ps (the lock decks of tt at 1.00 GHz and ss_cold at
# 1.03 GHz, run both ways in ngspice) gave the same lock time, a final phase within 0.15 deg and the power
# and duty within 0.02 %, for 58 % of the CPU time. 20 ps against 10 ps (tt at 1.00 GHz, ss_cold at 1.03,
# ff_hot at 0.97 GHz) gave the lock one reference cycle later (about 1 ns: the 5 deg window is met a cycle
# later), the final phase within 0.5 deg, the power within 0.1 % and the duty within 0.07 points, for
# 62-72 % of the CPU time (scratch runs st10 and st20). The supply-disturbance runs, whose figure is a
# phase deviation of a few degrees, keep DISTURB_STEP_PS.
LOCK_STEP_PS = 20.0
DISTURB_STEP_PS = 10.0


def lock_deck(header, netlist, top, vdd, code, fref_hz, tstop_ns=LOCK_STOP_NS, step_ps=LOCK_STEP_PS,
              wave="wave.txt", probes=()):
    """Power-up from 0 V over RAMP_NS with the reference running from t = 0; the wave file holds
    SAVED and then each probe's vector."""
    period_ps = 1e12 / fref_hz
    half = period_ps / 2 - REF_EDGE_PS
    low, high = REF_CM_V - REF_SWING_V / 2, REF_CM_V + REF_SWING_V / 2
    ref = [
        f"Vrp rp 0 PULSE({low:g} {high:g} 0 {REF_EDGE_PS:g}p {REF_EDGE_PS:g}p {half:g}p {period_ps:g}p)",
        f"Vrn rn 0 PULSE({high:g} {low:g} 0 {REF_EDGE_PS:g}p {REF_EDGE_PS:g}p {half:g}p {period_ps:g}p)",
        f"Rrp rp refp {REF_SOURCE_OHM:g}",
        f"Rrn rn refn {REF_SOURCE_OHM:g}",
    ]
    supply = f"Vsup sup 0 PWL(0 0 {RAMP_NS:g}n {vdd:g})"
    body = _common(vdd, code, ref, supply, kick=False)
    return _assemble("nunloop lock from power-up", header, netlist, top, body,
                     _control(tstop_ns, step_ps, wave, probes))


def free_deck(header, netlist, top, vdd, code, tstop_ns=30.0, step_ps=5.0, wave="wave.txt",
              temp_c=None, probes=()):
    """Supply steady at vdd, reference parked at its common mode, ring started by .ic; at the
    header's temperature, or at temp_c where given."""
    ref = [
        f"Vrp rp 0 {REF_CM_V:g}",
        f"Vrn rn 0 {REF_CM_V:g}",
        f"Rrp rp refp {REF_SOURCE_OHM:g}",
        f"Rrn rn refn {REF_SOURCE_OHM:g}",
    ]
    supply = f"Vsup sup 0 {vdd:g}"
    body = _common(vdd, code, ref, supply, kick=True)
    return _assemble("nunloop free-running, reference parked", header, netlist, top, body,
                     _control(tstop_ns, step_ps, wave, probes), temp_c)


def _assemble(title, header, netlist, top, body, control, temp_c=None):
    """top: the files of the level above the blocks, the top's netlist and then its wire loads
    (benches/nunloop_wires.spice, whose lines reach Xdut's inner nets), each included in that order."""
    for path in (header, netlist, *top):
        if not os.path.exists(path):
            raise FileNotFoundError(path)
    # a second .temp after the header's overrides it; .options temp= would not
    conditions = [] if temp_c is None else [f".temp {temp_c:g}"]
    return "\n".join([f"* {title}", f".include {header}", *conditions, f".include {netlist}",
                      *[f".include {path}" for path in top], "", *body, "", *control, ".end", ""])
