"""Command bench bias: bias_gen's output currents with their real loads, over temperature and supply.

One operating-point deck for each temperature of TEMPS (and the corner's own), each with a `.temp` card
after the header (`.options temp=` leaves res_high_po at the header's temperature). Each deck also sweeps
the supply from 1.62 to 1.98 V. Prints the outputs at the corner's temperature and supply, IVI at every
temperature, IVI's drift over temperature and the supply sensitivity (dI/I)/(dV/V) of IVI.

A transient deck at the corner's temperature and supply then steps the supply by +50 mV and back, each
with a 1 ns edge, through the same 1 ohm, and prints IVI's largest excursion (the edge) and its largest
excursion from 5 ns after each edge on (the loop's tail); last it injects a 1 uA step into the core's
node X and prints the overshoot and 5 % settling time of IVI's answer, the loop's ringing check.
"""

import math
import os
import re
import sys

from . import spice

TEMPS = (-40.0, 0.0, 25.0, 60.0, 85.0)
SUPPLIES = (1.62, 1.80, 1.98)
OUTPUTS = ("ipd", "ivi", "ibuf")

LOADS = """\
* supply through 1 ohm
Vsup vsup 0 {vdd:g}
Rsup vsup vdd 1

Xbias vdd 0 ipd ivi ibuf bias_gen

* loads: each block's own input, as in benches/startup.sp
Cwa ipd 0 15f
Cwb ivi 0 15f
Cwc ibuf 0 15f
Vma ipd la 0
Vmb ivi lb 0
Vmc ibuf lc 0
XRa la da 0 sky130_fd_pr__res_high_po w=0.69 l=11.6
XDa da da 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDb lb lb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDc lc lc 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
"""

CONTROL = """\
.control
set num_threads=1
op
let ia = i(vma)
let ib = i(vmb)
let ic = i(vmc)
let is = i(vsup)
echo "ipd_a = $&ia"
echo "ivi_a = $&ib"
echo "ibuf_a = $&ic"
echo "supply_a = $&is"
dc vsup {v0:g} {v2:g} {dv:g}
let n = length(i(vmb))
let k = 0
while k < n
  let ik = i(vmb)[k]
  let vk = v(vsup)[k]
  echo "ivi_dc_a = $&ik at $&vk"
  let k = k + 1
end
.endc
.end
"""


# transient: supply edges at STEP_UP and STEP_DOWN, the 1 uA step into X at KICK, end at STOP (s)
STEP_UP, STEP_DOWN, KICK, STOP = 20e-9, 120e-9, 220e-9, 400e-9
STEP_V = 0.05
EDGE = 1e-9
SAMPLE = 0.05e-9

TRANSIENT = """\
* supply through 1 ohm, +50 mV and back, 1 ns edges
Vsup vsup 0 PWL(0 {vdd:g} {t1:g} {vdd:g} {t1e:g} {vhi:g} {t2:g} {vhi:g} {t2e:g} {vdd:g})
Rsup vsup vdd 1

Xbias vdd 0 ipd ivi ibuf bias_gen

* 1 uA into the core's node X: the loop's step answer
Ikick 0 xbias.x PWL(0 0 {t3:g} 0 {t3e:g} 1u)
"""

TRANSIENT_CONTROL = """\
.control
set num_threads=1
tran {dt:g} {stop:g}
linearize i(vmb)
wrdata {data} i(vmb)
echo "samples_written = 1"
.endc
.end
"""


class BiasBenchError(RuntimeError):
    pass


def env(name, kind=str):
    value = os.environ.get("SIGNOFF_" + name)
    if value is None or value == "":
        raise BiasBenchError(f"SIGNOFF_{name} is not set")
    try:
        return kind(value)
    except ValueError as err:
        raise BiasBenchError(f"SIGNOFF_{name}={value!r} is not a {kind.__name__}") from err


def deck(header, netlist, temp, vdd):
    """One operating point and supply sweep of bias_gen at temp, its corner's models from header."""
    for path in (header, netlist):
        if not os.path.exists(path):
            raise FileNotFoundError(path)
    step = (SUPPLIES[-1] - SUPPLIES[0]) / (len(SUPPLIES) - 1)
    return "\n".join([
        f"* bias_gen with its loads at {temp:g} C",
        f".include {header}",
        f".temp {temp:g}",
        f".include {netlist}",
        "",
        LOADS.format(vdd=vdd),
        CONTROL.format(v0=SUPPLIES[0], v2=SUPPLIES[-1], dv=step),
    ])


def transient_deck(header, netlist, temp, vdd, data):
    """Supply steps and the 1 uA step into X at the corner's temperature; IVI written to data."""
    for path in (header, netlist):
        if not os.path.exists(path):
            raise FileNotFoundError(path)
    loads = LOADS.split("Xbias vdd 0 ipd ivi ibuf bias_gen\n", 1)[1]
    return "\n".join([
        f"* bias_gen supply steps and loop step at {temp:g} C",
        f".include {header}",
        f".temp {temp:g}",
        f".include {netlist}",
        "",
        TRANSIENT.format(vdd=vdd, vhi=vdd + STEP_V, t1=STEP_UP, t1e=STEP_UP + EDGE, t2=STEP_DOWN,
                         t2e=STEP_DOWN + EDGE, t3=KICK, t3e=KICK + EDGE),
        loads,
        TRANSIENT_CONTROL.format(dt=SAMPLE, stop=STOP, data=os.path.basename(data)),
    ])


def read_samples(text):
    """(time, current) pairs from wrdata's two columns; a garbled or short table fails."""
    samples = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BiasBenchError(f"unparsed sample line: {line.strip()!r}")
        try:
            t, i = float(fields[0]), float(fields[1])
        except ValueError as err:
            raise BiasBenchError(f"unparsed sample line: {line.strip()!r}") from err
        if not (math.isfinite(t) and math.isfinite(i)):
            raise BiasBenchError("a non-finite sample")
        samples.append((t, i))
    if len(samples) < 10:
        raise BiasBenchError(f"only {len(samples)} samples")
    if any(b[0] <= a[0] for a, b in zip(samples, samples[1:])):
        raise BiasBenchError("sample times do not rise")
    return samples


def window(samples, start, stop):
    part = [(t, i) for t, i in samples if start <= t < stop]
    if not part:
        raise BiasBenchError(f"no samples between {start:g} and {stop:g} s")
    return part


def mean(part):
    return sum(i for _, i in part) / len(part)


def supply_glitch(samples, edges, settle=5e-9, before=10e-9):
    """Largest |I / I0 - 1| in % over the whole stepped span, and the largest from settle after each
    edge to the next; I0 is the mean over `before` ahead of the first edge. edges: rising times,
    the last one closing the span."""
    if len(edges) < 2:
        raise BiasBenchError("a glitch needs an edge and the end of its span")
    reference = mean(window(samples, edges[0] - before, edges[0]))
    if reference == 0:
        raise BiasBenchError("no current before the supply step")
    peak = max(abs(i / reference - 1) for _, i in window(samples, edges[0], edges[-1]))
    tail = 0.0
    for start, stop in zip(edges, edges[1:]):
        tail = max(tail, max(abs(i / reference - 1) for _, i in window(samples, start + settle, stop)))
    return 100 * peak, 100 * tail


def step_answer(samples, start, stop, before=10e-9, final=20e-9, band=0.05):
    """Answer to a step at `start`: (overshoot in % of the final change, time after start until it
    stays within band of its final change). The final change is the mean over the last `final`."""
    reference = mean(window(samples, start - before, start))
    after = window(samples, start, stop)
    change = mean(window(samples, stop - final, stop)) - reference
    if abs(change) <= 1e-6 * abs(reference):
        raise BiasBenchError("the step moved nothing")
    overshoot = max((i - reference) / change for _, i in after) - 1
    outside = [t for t, i in after if abs((i - reference) / change - 1) > band]
    settle = (max(outside) - start) if outside else 0.0
    return 100 * max(overshoot, 0.0), settle


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse(text):
    """Operating point and supply sweep from an ngspice log: ({name: amps}, [(volts, amps)])."""
    point = {}
    sweep = []
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"ivi_dc_a = " + NUMBER + r" at " + NUMBER, line)
        if match:
            sweep.append((float(match.group(2)), float(match.group(1))))
            continue
        match = re.fullmatch(r"(ipd_a|ivi_a|ibuf_a|supply_a) = (.*)", line)
        if match:
            try:
                point[match.group(1)] = float(match.group(2))
            except ValueError as err:
                raise BiasBenchError(f"unparsed figure: {line!r}") from err
    missing = [name for name in ("ipd_a", "ivi_a", "ibuf_a", "supply_a") if name not in point]
    if missing:
        raise BiasBenchError(f"missing from the log: {', '.join(missing)}")
    if len(sweep) != len(SUPPLIES):
        raise BiasBenchError(f"supply sweep has {len(sweep)} points, expected {len(SUPPLIES)}")
    for volts, amps in sweep:
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise BiasBenchError("supply sweep holds a non-finite point")
    return point, sweep


def sensitivity(sweep):
    """Worst (dI/I)/(dV/V) between neighbouring supply points; the currents' sign is ignored."""
    if len(sweep) < 2:
        raise BiasBenchError("a supply sensitivity needs two points")
    worst = 0.0
    points = sorted((v, abs(i)) for v, i in sweep)
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 <= 0 or i1 <= 0 or v1 <= v0:
            raise BiasBenchError(f"unusable supply point: {v0} V {i0} A, {v1} V {i1} A")
        imid, vmid = (i0 + i1) / 2, (v0 + v1) / 2
        worst = max(worst, abs(((i1 - i0) / imid) / ((v1 - v0) / vmid)))
    return worst


def drift(currents):
    """From {temp: amps}: (I at the hottest - I at the coldest, max - min), both over the mean, in %."""
    if len(currents) < 2:
        raise BiasBenchError("a drift needs two temperatures")
    temps = sorted(currents)
    values = [abs(currents[t]) for t in temps]
    if min(values) <= 0:
        raise BiasBenchError("a dead output in the temperature sweep")
    mean = sum(values) / len(values)
    return 100 * (values[-1] - values[0]) / mean, 100 * (max(values) - min(values)) / mean


def temp_name(temp):
    whole = int(round(temp))
    return f"ivi_{'m' if whole < 0 else ''}{abs(whole)}c_ua"


def show(name, value, digits=5):
    text = "nan" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"
    print(f"{name} = {text}")


def main(argv):
    if len(argv) != 1:
        print("usage: python -m nunloop.biasbench", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = env("HEADER"), env("NETLIST"), env("DIR")
        vdd, temp = env("VDD", float), env("TEMP", float)
        temps = sorted(set(TEMPS) | {temp})
        results = {}
        for t in temps:
            name = "bias_" + temp_name(t)[4:-3]
            path = os.path.join(folder, name + ".sp")
            with open(path, "w") as handle:
                handle.write(deck(header, netlist, t, vdd))
            log = os.path.join(folder, name + ".log")
            spice.run(path, log)
            with open(log) as handle:
                results[t] = parse(handle.read())
        path = os.path.join(folder, "bias_step.sp")
        data = os.path.join(folder, "bias_step.data")
        with open(path, "w") as handle:
            handle.write(transient_deck(header, netlist, temp, vdd, data))
        spice.run(path, os.path.join(folder, "bias_step.log"))
        with open(data) as handle:
            samples = read_samples(handle.read())
        glitch, tail = supply_glitch(samples, (STEP_UP, STEP_DOWN, KICK))
        overshoot, settle = step_answer(samples, KICK, STOP)
    except (BiasBenchError, spice.SimulationError, FileNotFoundError) as err:
        print(f"bias: {err}", file=sys.stderr)
        return 1
    point, sweep = results[temp]
    for out in OUTPUTS:
        show(f"{out}_ua", point[out + "_a"] * 1e6)
    outputs = sum(point[out + "_a"] for out in OUTPUTS)
    show("core_ua", (-point["supply_a"] - outputs) * 1e6)
    show("supply_ua", -point["supply_a"] * 1e6)
    for t in temps:
        show(temp_name(t), results[t][0]["ivi_a"] * 1e6)
    slope, span = drift({t: results[t][0]["ivi_a"] for t in temps})
    show("ivi_slope_pct", slope)
    show("ivi_span_pct", span)
    show("sens", sensitivity(sweep))
    show("sens_worst", max(sensitivity(results[t][1]) for t in temps))
    show("ivi_step_pct", glitch)
    show("ivi_step_tail_pct", tail)
    show("loop_overshoot_pct", overshoot)
    show("loop_settle_ns", settle * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
