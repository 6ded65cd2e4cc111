"""A drawn block's extraction with each transistor's fingers merged into one multi-finger device.

Magic extracts every finger of a generated transistor as a transistor of its own, so a drawn block carries two
to five times the schematic's devices, and ngspice's time goes with them: a lock run with the ring and the bias
extracted took 58.9 CPU s with Magic's netlist and 23.5 s with the fingers merged (tt, 1.00 GHz, scratch runs
run_o and run_m), for the same lock time, a final phase within 0.12 deg, the power within 0.04 % and the duty
within 0.01 points. Fingers are merged where they are parallel: the same model, finger width and length, gate
and body, and the same pair of nets on their two sides, in either order. The merged device's W is the sum of
its fingers' and nf their count, as the schematics draw multi-finger devices; each finger's drain and source
areas and perimeters stay on the net they touch. Everything else (resistors, capacitors, wiring capacitance)
is kept as Magic wrote it. signoff checks the result against the schematic and Magic's capacitance (library
key `extracted`).

python -m nunloop.extracted MAGIC.spice MERGED.spice
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


# SPICE's scale suffixes, as Magic writes large perimeters ("1.05804k")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def _params(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise ExtractionError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = number(value)
        except ValueError as err:
            raise ExtractionError(f"parameter {word!r} is not a number in: {line}") from err
    return params


def _device(line):
    """(name, drain, gate, source, body, model, params) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
        return None
    params = _params(words[6:], line)
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"a transistor without {key}: {line}")
    if "m" in params or params.get("nf", 1) != 1:
        raise ExtractionError(f"a transistor that is already several: {line}")
    return (words[0], *words[1:6], params)


def _merged(fingers):
    name, drain, gate, source, body, model, first = fingers[0]
    area = {drain: [0.0, 0.0], source: [0.0, 0.0]}
    for _, d, _, s, _, _, p in fingers:
        area[d][0] += p.get("ad", 0.0)
        area[d][1] += p.get("pd", 0.0)
        area[s][0] += p.get("as", 0.0)
        area[s][1] += p.get("ps", 0.0)
    if drain == source:                  # a shorted dummy: both sides on one net
        ad = as_ = area[drain][0] / 2
        pd = ps = area[drain][1] / 2
    else:
        (ad, pd), (as_, ps) = area[drain], area[source]
    count = len(fingers)
    return (f"{name} {drain} {gate} {source} {body} {model} w={first['w'] * count:.6g} l={first['l']:g} "
            f"nf={count} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")


def merge(text):
    """The netlist text with every subcircuit's parallel fingers merged, each group where its first finger was."""
    out, groups, order, inside = [], {}, [], False
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if stripped.startswith("+"):
            raise ExtractionError(f"a continuation line, which this reader does not join: {line}")
        if lower.startswith(".subckt"):
            if inside:
                raise ExtractionError(f"a subcircuit inside another: {line}")
            inside, groups, order = True, {}, []
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ExtractionError(f".ends with no .subckt: {line}")
            out.extend(item if isinstance(item, str) else _merged(groups[item]) for item in order)
            out.append(line)
            inside = False
            continue
        device = _device(line) if inside else None
        if device is None:
            (order if inside else out).append(line)
            continue
        _, drain, gate, source, body, model, params = device
        key = (model, params["w"], params["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if inside:
        raise ExtractionError("a .subckt with no .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ", extracted by Magic" not in text.splitlines()[0]:
            raise ExtractionError(f"{argv[1]} does not start as Magic's extraction")
        merged = merge(text)
    except (OSError, IndexError, ExtractionError) as err:
        print(f"extracted: {err}", file=sys.stderr)
        return 1
    lines = merged.splitlines()
    lines[0] += "; fingers merged by nunloop/extracted.py (generated, do not edit)"
    with open(argv[2], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
