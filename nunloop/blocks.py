"""Block runs for the loop and model benches: the detector's mean output against phase, the VCO's
free-running frequency against the differential control at each code, the filter's AC response and
the .noise of the control path and of the V-I and bias.

Each deck instantiates the blocks by name from the netlist signoff supplies (the drawn ring as its
extraction), with bias_gen biasing them, so the gains follow the corner's own bias."""

import math
import os
import re

import numpy as np

from . import spice, waves

# detector run: LO delayed behind REF by each phase, the filter pre-charged near its final output
DETECTOR_DEG = tuple(range(0, 181, 20))
DETECTOR_NS = 19.0
DETECTOR_FROM_NS = 8.5
DETECTOR_TO_NS = 18.5

# VCO run: the control held at each level in turn, within one transient
CONTROL_V = tuple(round(-0.40 + 0.10 * k, 2) for k in range(9))
VCO_START_NS = 8.0
VCO_LEVEL_NS = 7.0
VCO_SETTLE_NS = 1.5
VCO_SOURCE_OHM = 1000.0

# the detector's load resistors, as drawn in pd_gilbert (XRLP, XRLN)
RL_W, RL_L = 1.41, 4.45

NOISE_FROM_HZ, NOISE_TO_HZ = 1e5, 1e9

# V-I AC run: from well below to well above the loop's crossover (near 60 MHz)
VI_FROM_HZ, VI_TO_HZ = 1e5, 3e9
VI_LOW_MAX_DEG = 2.0

# Largest time step of the detector and VCO runs. 10 ps against 5 ps (tt, scratch run step_blocks) moved no
# VCO level's frequency by more than 0.05 % and no detector point by more than 0.1 mV, for 57 % and 70 % of
# the CPU time.
STEP_PS = 10.0


class BlockError(RuntimeError):
    pass


def _bias(lines):
    return lines + [
        "* bias: the IP's own reference; IBUF into a copy of the buffer's input diode",
        "Xbias vdd 0 ipd ivi ibuf bias_gen",
        "Xbufdiode ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "Cwipd ipd 0 15f",
        "Cwivi ivi 0 15f",
        "Cwibuf ibuf 0 15f",
    ]


def _band(code):
    return [f"Rb0 {'vdd' if code & 1 else '0'} band0 1k",
            f"Rb1 {'vdd' if code >> 1 else '0'} band1 1k"]


def _vi_driven(code):
    """The V-I at `code`, its control pins driven from the bench nodes dp and dn through VCO_SOURCE_OHM a
    leg (the filter's output resistance), with the pins' wiring; ICTL on node ictl, bias on ivi."""
    return [f"Rcp dp vcp {VCO_SOURCE_OHM:g}",
            f"Rcn dn vcn {VCO_SOURCE_OHM:g}",
            "Cwvp vcp 0 9f",
            "Cwvn vcn 0 9f",
            "",
            *_band(code),
            "Xvi vdd 0 vcp vcn band0 band1 ivi ictl vi_conv"]


def _deck(title, header, netlist, body, control):
    for path in (header, netlist):
        if not os.path.exists(path):
            raise FileNotFoundError(path)
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", "", *body, "",
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def detector_deck(header, netlist, vdd, degs=DETECTOR_DEG):
    """Mean differential output of pd_gilbert at each LO lag, loaded by the filter, the V-I and the
    ring master. What the filter still draws at the end is added back through RL, which gives the
    open-circuit output that drives the filter in the loop."""
    period_ns, edge_ps, tref_ns = 1.0, 50.0, 0.5
    body = [".param phase = 90", ".param vid = 0", f"VDD vdd 0 {vdd:g}", ""]
    body = _bias(body)
    body += [
        "",
        "* REF: 100 ohm a pin, 50 ps edges, 0.4 Vpp a pin; a half-height first edge starts the",
        "* coupling caps at their mean",
        f"Vrpa rpa 0 PULSE(0.7 1.1 {tref_ns}n {edge_ps}p {edge_ps}p {period_ns / 2 - edge_ps / 1000:g}n {period_ns}n)",
        f"Vrpb rpb rpa PWL(0 0.2 {tref_ns}n 0.2 {tref_ns + edge_ps / 1000:g}n 0)",
        f"Vrna rna 0 PULSE(1.1 0.7 {tref_ns}n {edge_ps}p {edge_ps}p {period_ns / 2 - edge_ps / 1000:g}n {period_ns}n)",
        f"Vrnb rnb rna PWL(0 -0.2 {tref_ns}n -0.2 {tref_ns + edge_ps / 1000:g}n 0)",
        "Rrp rpb refp 100",
        "Rrn rnb refn 100",
        "",
        "* LO: the buffer's CMOS levels, delayed by the phase, through 50 ohm into 15 fF of wire",
        f"Vlpa lpa 0 PULSE(0 {vdd:g} {{{tref_ns}n+phase/360*{period_ns}n}} {edge_ps}p {edge_ps}p "
        f"{period_ns / 2 - edge_ps / 1000:g}n {period_ns}n)",
        f"Vlpb lps lpa PWL(0 {vdd / 2:g} {{{tref_ns}n+phase/360*{period_ns}n}} {vdd / 2:g} "
        f"{{{tref_ns}n+phase/360*{period_ns}n+{edge_ps}p}} 0)",
        f"Vlna lna 0 PULSE({vdd:g} 0 {{{tref_ns}n+phase/360*{period_ns}n}} {edge_ps}p {edge_ps}p "
        f"{period_ns / 2 - edge_ps / 1000:g}n {period_ns}n)",
        f"Vlnb lns lna PWL(0 {-vdd / 2:g} {{{tref_ns}n+phase/360*{period_ns}n}} {-vdd / 2:g} "
        f"{{{tref_ns}n+phase/360*{period_ns}n+{edge_ps}p}} 0)",
        "Rlp lps lop 50",
        "Rln lns lon 50",
        "Clp lop 0 15f",
        "Cln lon 0 15f",
        "",
        "Xpd vdd 0 refp refn lop lon ipd outp outn pd_gilbert",
        "",
        "* load: filter and V-I at code 1; outputs sensed for the filter's current",
        "Vmp outp fip 0",
        "Vmn outn fin 0",
        "Cwp outp 0 9f",
        "Cwn outn 0 9f",
        "Xlf fip fin vcp vcn 0 loop_filter",
        "Cwvp vcp 0 9f",
        "Cwvn vcn 0 9f",
        *_band(1),
        "Xvi vdd 0 vcp vcn band0 band1 ivi ictl vi_conv",
        "* the V-I output into a PMOS diode at the ring master's level: a running ring would only",
        "* slow this run, and the detector does not see it",
        "Xmaster ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9",
        "Cwictl ictl 0 11f",
        "",
        f".ic v(vcp)={{{vdd:g}-0.5+vid/2}} v(vcn)={{{vdd:g}-0.5-vid/2}}",
    ]
    rl = _rl_ohm_expr()
    control = ["save v(outp) v(outn) i(vmp) i(vmn)",
               f"set degs = ( {' '.join(str(d) for d in degs)} )",
               "foreach p $degs",
               "  alterparam phase = $p",
               "  * pre-charge the filter near the expected output (about 0.23 V/rad, zero near 90 deg)",
               "  let vguess = 0.23 * ($p - 90) * 3.14159265 / 180",
               "  if vguess > 0.28",
               "    let vguess = 0.28",
               "  end",
               "  if vguess < -0.28",
               "    let vguess = -0.28",
               "  end",
               "  alterparam vid = $&vguess",
               "  reset",
               f"  tran 2p {DETECTOR_NS:g}n 0 {STEP_PS:g}p",
               f"  meas tran vop avg v(outp) from={DETECTOR_FROM_NS:g}n to={DETECTOR_TO_NS:g}n",
               f"  meas tran von avg v(outn) from={DETECTOR_FROM_NS:g}n to={DETECTOR_TO_NS:g}n",
               f"  meas tran iop avg i(vmp) from={DETECTOR_FROM_NS:g}n to={DETECTOR_TO_NS:g}n",
               f"  meas tran ion avg i(vmn) from={DETECTOR_FROM_NS:g}n to={DETECTOR_TO_NS:g}n",
               f"  let vd = vop - von + {rl} * (iop - ion)",
               "  let vcm = (vop + von) / 2",
               "  echo \"detector $p $&vd $&vcm\"",
               "  destroy all",
               "end"]
    return _deck("pd_gilbert mean output against LO lag", header, netlist, body, control)


def _rl_ohm_expr():
    # res_high_po: about 325 ohm a square plus heads; only the residual filter current passes it
    return f"{325.0 * RL_L / RL_W + 100.0:.0f}"


def parse_detector(log_text, degs=DETECTOR_DEG):
    """(degrees, volts, common mode) from a detector run's log; every phase must be there once."""
    found = {}
    for match in re.finditer(r"^detector\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log_text, re.MULTILINE):
        deg, vd, vcm = match.groups()
        if not (waves.is_number(vd) and waves.is_number(vcm)):
            raise BlockError(f"detector run: unusable line for {deg} deg: {match.group(0)!r}")
        if float(deg) in found:
            raise BlockError(f"detector run: {deg} deg twice")
        found[float(deg)] = (float(vd), float(vcm))
    missing = [d for d in degs if float(d) not in found]
    if missing:
        raise BlockError(f"detector run: no output at {missing} deg")
    deg = np.array([float(d) for d in degs])
    return deg, np.array([found[d][0] for d in deg]), float(np.mean([found[d][1] for d in deg]))


def vco_deck(header, netlist, vdd, code, control_cm, levels=CONTROL_V, wave="vco.txt"):
    """The V-I, ring and buffer, biased by bias_gen and loading the detector's LO inputs, with the
    control driven through 1 kohm a leg at each level in turn about the detector's own output
    common mode. The next-stage inverter loads CLK."""
    points, t = [(0.0, 0.0), (VCO_START_NS, 0.0)], VCO_START_NS
    for level in levels:
        points += [(t + 0.2, level), (t + VCO_LEVEL_NS, level)]
        t += VCO_LEVEL_NS
    half = " ".join(f"{time:.3f}n {level / 2:.4f}" for time, level in points)
    negative = " ".join(f"{time:.3f}n {-level / 2:.4f}" for time, level in points)
    body = [f"VDD vdd 0 {vdd:g}", "Vload vload 0 " + f"{vdd:g}", ""]
    body = _bias(body)
    body += [
        "",
        "* reference parked at its common mode: the detector is the buffer's LO load",
        "Vrp rp 0 0.9",
        "Vrn rn 0 0.9",
        "Rrp rp refp 100",
        "Rrn rn refn 100",
        "Xpd vdd 0 refp refn lop lon ipd pdp pdn pd_gilbert",
        "Cwpdp pdp 0 9f",
        "Cwpdn pdn 0 9f",
        "Xlf pdp pdn fop fon 0 loop_filter",
        "",
        "* control: each leg stepped about the detector's output common mode through 1 kohm",
        f"Vcm cm 0 {control_cm:.4f}",
        f"Vcp dp cm PWL({half})",
        f"Vcn dn cm PWL({negative})",
        *_vi_driven(code),
        "Vmi ictl ictlr 0",
        "Cwictl ictlr 0 11f",
        "Xring vdd 0 ictlr p1 p2 p3 csa_ring",
        "Cwp1 p1 0 7f",
        "Cwp2 p2 0 7f",
        "Cwp3 p3 0 7f",
        "Xbuf vdd 0 p1 p2 p3 ibuf lop lon clk csa_buf",
        "Cwlop lop 0 15f",
        "Cwlon lon 0 15f",
        "Cwclk clk 0 9f",
        "Xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_4",
        "Cload clkb 0 20f",
        "",
        "* start kick on the ring",
        ".ic v(p1)=0.2 v(p2)=0.7",
    ]
    control = ["save v(clk) v(lop) v(lon) i(vmi) v(p1) v(vcp) v(vcn)",
               f"tran {STEP_PS:g}p {t:g}n",
               "let lo = v(lop) - v(lon)",
               "let ictl = -i(vmi)",
               "let vctl = v(vcp) - v(vcn)",
               "set wr_singlescale=false",
               f"wrdata {wave} v(clk) lo ictl v(p1) vctl"]
    return _deck(f"VCO free-running frequency against control, code {code}", header, netlist,
                 body, control)


VCO_WAVES = ["clk", "lo", "ictl", "p1", "vctl"]


def measure_vco(time, vec, vdd, levels=CONTROL_V):
    """Per control level: the mean differential control reached, the frequency of CLK, the LO-to-CLK
    delay (CLK's rising crossing after LO's, in degrees within +-180), the ring current and the ring
    node's swing."""
    clk = waves.crossings(time, vec["clk"], vdd / 2, "rise")
    clk_fall = waves.crossings(time, vec["clk"], vdd / 2, "fall")
    lo = waves.crossings(time, vec["lo"], 0.0, "rise")
    rows = []
    for k, level in enumerate(levels):
        start = VCO_START_NS + k * VCO_LEVEL_NS
        t0, t1 = (start + VCO_SETTLE_NS) * 1e-9, (start + VCO_LEVEL_NS) * 1e-9
        edges = clk[(clk >= t0) & (clk <= t1)]
        falls = clk_fall[(clk_fall >= t0) & (clk_fall <= t1)]
        # whole periods, rise to rise or, for the slowest codes at the lowest levels (the window
        # holds one and a half periods down to 0.27 GHz), fall to fall
        counted = edges if len(edges) >= 2 else falls
        if len(counted) < 2:
            raise BlockError(f"VCO run: {len(edges)} CLK edges at {level:+.2f} V: the ring is not running")
        freq = (len(counted) - 1) / (counted[-1] - counted[0])
        window = (time >= t0) & (time <= t1)
        los = lo[(lo >= t0) & (lo <= t1)]
        delays = []
        for t_lo in los:
            after = edges[edges >= t_lo]
            if len(after):
                delays.append(((after[0] - t_lo) * freq * 360.0) % 360.0)
        rows.append({
            "level_v": level,
            "control_v": float(np.mean(vec["vctl"][window])),
            "freq_hz": freq,
            "lo_to_clk_deg": _circular_mean_deg(delays),
            "ictl_a": float(np.mean(vec["ictl"][window])),
            "swing_v": float(np.max(vec["p1"][window]) - np.min(vec["p1"][window])),
        })
    return rows


def _circular_mean_deg(degrees):
    """Mean of angles in degrees, in (-180, 180]: a delay that straddles zero stays near zero."""
    if len(degrees) == 0:
        return math.nan
    rad = np.radians(degrees)
    mean = math.degrees(math.atan2(np.mean(np.sin(rad)), np.mean(np.cos(rad))))
    return mean if mean > -180.0 else 180.0


def filter_deck(header, netlist, vdd, code, control_cm, wave="filter.txt"):
    """Differential AC from the detector's Thevenin source (RL a leg, as drawn) to the V-I's input,
    with the V-I at the code in use and the ring as its load."""
    body = [f"VDD vdd 0 {vdd:g}", ""]
    body = _bias(body)
    body += [
        "",
        "* drive about the detector's output common mode through RL a leg",
        f"Vcm cm 0 {control_cm:.4f}",
        "Vap dp cm dc 0 ac 0.5",
        "Van dn cm dc 0 ac 0.5 180",
        f"XRLp dp inp 0 sky130_fd_pr__res_high_po w={RL_W} l={RL_L}",
        f"XRLn dn inn 0 sky130_fd_pr__res_high_po w={RL_W} l={RL_L}",
        "Cwp inp 0 9f",
        "Cwn inn 0 9f",
        "Xlf inp inn vcp vcn 0 loop_filter",
        "Cwvp vcp 0 9f",
        "Cwvn vcn 0 9f",
        *_band(code),
        "Xvi vdd 0 vcp vcn band0 band1 ivi ictl vi_conv",
        "Cwictl ictl 0 11f",
        "Xring vdd 0 ictl p1 p2 p3 csa_ring",
    ]
    control = ["save v(dp) v(dn) v(vcp) v(vcn)",
               "ac dec 50 100k 3g",
               "let h = (v(vcp) - v(vcn)) / (v(dp) - v(dn))",
               "let hre = real(h)",
               "let him = imag(h)",
               "set wr_singlescale=false",
               f"wrdata {wave} hre him"]
    return _deck(f"loop_filter AC into the V-I, code {code}", header, netlist, body, control)


def vi_deck(header, netlist, vdd, code, control_cm, wave="vi.txt"):
    """Differential AC from the V-I's control pins to ICTL, the V-I at the code in use, biased by
    bias_gen and loaded by the ring. Three responses, each against the voltage reached at VCP - VCN
    (so the source's 1 kohm a leg and the V-I's input load, which the filter run holds, do not enter):
    pin, the current into the ring's ICTL pin through a 0 V sensing source; node, the voltage of the
    ring master's node ICTL, the gate of every stage's source device; ring, the current out of the
    ring's VSS pin, that is its three stages' current (and 0.2 of the master's in the cascode gate's
    1:10 copies), through a second sensing source.

    The ring's nodes carry their wiring only, not the buffer's front ends: the AC runs at the ring's
    DC operating point, and current into a buffer's coupling capacitor would return to ground past the
    VSS-pin sense, not through the stages. The loop takes ring. The ring's frequency follows its stages' current, a copy of the master's
    through the ICTL node: the master's own pole (1/gm against the 200 fF MIM to VDD, four 80 um
    gates and the wiring; its cascode node XM turns it into a peak) and the stages' cascode nodes lie
    between the pin current and the stages, and the VCO curves hold them only at DC. Measured (run
    lv1, tt, code 2): at the loop's 62.4 MHz crossover the pin current alone lags 13.4 deg and the
    stages' current 18.0 deg, while the node's voltage peaks by 19 % near 110 MHz. The master and the
    stages' cascodes add some 4.5 deg, a quarter of the lag, so they belong in the response."""
    body = [f"VDD vdd 0 {vdd:g}", ""]
    body = _bias(body)
    body += [
        "",
        "* control: each leg driven about the detector's output common mode through 1 kohm",
        f"Vcm cm 0 {control_cm:.4f}",
        "Vap dp cm dc 0 ac 0.5",
        "Van dn cm dc 0 ac 0.5 180",
        *_vi_driven(code),
        "* bench sensing source between the V-I and the ring's ICTL pin",
        "Vmi ictl ictlr 0",
        "Cwictl ictlr 0 11f",
        "* and between the ring's VSS pin and ground: its three stages' current (and the 1:10 copy of",
        "* its cascode bias) leaves there, the V-I's does not",
        "Vrs rvss 0 0",
        "Xring vdd rvss ictlr p1 p2 p3 csa_ring",
        "Cwp1 p1 0 7f",
        "Cwp2 p2 0 7f",
        "Cwp3 p3 0 7f",
    ]
    control = ["save v(vcp) v(vcn) v(ictlr) i(vmi) i(vrs)",
               f"ac dec 50 {VI_FROM_HZ:g} {VI_TO_HZ:g}",
               "* both signed so that a rising VCP - VCN gives a positive low-frequency value: the V-I",
               "* sinks more current out of ICTL and pulls the master's node down",
               "let vd = v(vcp) - v(vcn)",
               "let hpin = -i(vmi) / vd",
               "let hnode = -v(ictlr) / vd",
               "let hring = i(vrs) / vd",
               "let pre = real(hpin)",
               "let pim = imag(hpin)",
               "let nre = real(hnode)",
               "let nim = imag(hnode)",
               "let rre = real(hring)",
               "let rim = imag(hring)",
               "set wr_singlescale=false",
               f"wrdata {wave} pre pim nre nim rre rim"]
    return _deck(f"vi_conv control to ICTL AC into the ring, code {code}", header, netlist, body, control)


def noise_deck(header, netlist, vdd, code, control_cm, wave_control="noise_control.txt",
               wave_vi="noise_vi.txt"):
    """Two circuits in one deck, each with its own bias. The first is the control path: the detector
    with LO held in one state (its quad switched, so its devices sit where they spend each half
    period) and REF parked, the filter, the V-I and the ring; its output noise is at the control.
    The second is the V-I, its bias and the ring master, driven at the control by a noiseless bench
    source; its noise at ICTL, referred back to the control, adds to the first."""
    body = [f"VDD vdd 0 {vdd:g}", ""]
    body = _bias(body)
    body += [
        "",
        "* control path: LO held high on LOP, REF parked",
        "Vrp rp 0 0.9",
        "Vrn rn 0 0.9 ac 1",
        "Rrp rp refp 100",
        "Rrn rn refn 100",
        f"Vlp lps 0 {vdd:g}",
        "Vln lns 0 0",
        "Rlp lps lop 50",
        "Rln lns lon 50",
        "Xpd vdd 0 refp refn lop lon ipd outp outn pd_gilbert",
        "Cwp outp 0 9f",
        "Cwn outn 0 9f",
        "Xlf outp outn vcp vcn 0 loop_filter",
        "Cwvp vcp 0 9f",
        "Cwvn vcn 0 9f",
        *_band(code),
        "Xvi vdd 0 vcp vcn band0 band1 ivi ictl vi_conv",
        "Cwictl ictl 0 11f",
        "Xring vdd 0 ictl p1 p2 p3 csa_ring",
        "",
        "* V-I and bias alone, driven at the control",
        "Xbias2 vdd 0 ipd2 ivi2 ibuf2 bias_gen",
        "Xpddiode ipd2 ipd2 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Xbufdiode2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        f"Vcm2 vcn2 0 {control_cm:.4f}",
        "Vd2 vcp2 vcn2 0 ac 1",
        "Xvi2 vdd 0 vcp2 vcn2 band0 band1 ivi2 ictl2 vi_conv",
        "Cwictl2 ictl2 0 11f",
        "Xring2 vdd 0 ictl2 q1 q2 q3 csa_ring",
    ]
    control = [f"noise v(vcp, vcn) vrn dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
               "set wr_singlescale=false",
               f"wrdata {wave_control} noise1.onoise_spectrum",
               f"noise v(ictl2) vd2 dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
               f"wrdata {wave_vi} noise3.inoise_spectrum"]
    return _deck(f"noise of the control path and of the V-I with its bias, code {code}", header,
                 netlist, body, control)


def _load(path):
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BlockError(f"cannot read {path}: {err}") from err


def read_noise(path):
    """(frequency in Hz, spectral density in V/rtHz) from a noise run's wrdata file."""
    data = _load(path)
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise BlockError(f"{path}: {data.shape} is not a noise spectrum")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: a density is not a positive number or the frequency does not rise")
    return data[:, 0], data[:, 1]


def read_filter(path):
    """(frequency in Hz, complex response) from the filter run's wrdata file."""
    data = _load(path)
    if data.shape[0] < 20 or data.shape[1] != 4:
        raise BlockError(f"{path}: {data.shape} is not a filter response")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not a number")
    # wrdata: a frequency column before each of the real and imaginary parts
    if np.any(data[:, 0] != data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: the frequency columns disagree or do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


VI_RESPONSES = ("pin", "node", "ring")
VI_LOOP = "ring"   # the response the loop takes (vi_deck)


def read_vi(path):
    """(frequency in Hz, {name: complex response}) from the V-I run's wrdata file, one response for
    each of VI_RESPONSES. Each must start positive and real: a response whose lowest point is
    negative or turned by more than VI_LOW_MAX_DEG is not a low-frequency value (a swapped sign, or
    a range started too high)."""
    data = _load(path)
    width = 4 * len(VI_RESPONSES)
    if data.shape[0] < 20 or data.shape[1] != width:
        raise BlockError(f"{path}: {data.shape} is not a V-I response of {width} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not a number")
    freq = data[:, 0]
    if any(np.any(data[:, col] != freq) for col in range(2, width, 2)) or np.any(np.diff(freq) <= 0) \
            or freq[0] <= 0:
        raise BlockError(f"{path}: the frequency columns disagree or do not rise")
    responses = {}
    for k, name in enumerate(VI_RESPONSES):
        h = data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3]
        if h[0].real <= 0 or abs(math.degrees(np.angle(h[0]))) > VI_LOW_MAX_DEG:
            raise BlockError(f"{path}: the {name} response starts at {h[0]:.4g}, not positive and real")
        if np.any(np.abs(h) == 0):
            raise BlockError(f"{path}: the {name} response is zero at a point")
        responses[name] = h
    return freq, responses
