"""`make ends`: the free-running error of every mismatch sample at both ends' worst edges.

Reads the band_fit runs of signoff/ends.toml (`signoff sim signoff/ends.toml band_fit --corner
slow_edge,fast_edge --samples N`): each run folder CORNER_sample_K holds one sample's command.log, with
its f_test and err_pct, the worst |f_free - fref| / fref at the corner's temperature and supply over
the three references on the codes the host gives it. A sample counted outside the band table has no
code: its log says so, and it is a failed sample, counted and printed, never skipped. A run folder with
neither figure nor that error, a figure that does not parse, or an end with no sample stops the summary.

For each end it prints every sample, the spread of f_test (sigma / mean), the worst error and the
samples with no code. It is a record, not a row: it exits 0 whatever the errors are.
"""

import argparse
import glob
import math
import os
import re
import statistics
import sys

from . import bands

ENDS = ("slow_edge", "fast_edge")
RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


class EndsError(RuntimeError):
    pass


def read_sample(log):
    """{"f_test": GHz, "err_pct": % or None where the sample has no code}."""
    figures, no_code = {}, False
    with open(log) as handle:
        for line in handle:
            if bands.NO_CODE in line:
                no_code = True
                continue
            name, sep, value = line.partition(" = ")
            if not sep or not name.strip().isidentifier():
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError as err:
                raise EndsError(f"{log}: unreadable figure line {line.strip()!r}") from err
    if "f_test_ghz" not in figures:
        raise EndsError(f"{log}: no f_test_ghz")
    if no_code == ("err_pct" in figures):
        raise EndsError(f"{log}: neither an err_pct nor a sample outside the table (or both)")
    err = figures.get("err_pct")
    if err is not None and not math.isfinite(err):
        raise EndsError(f"{log}: err_pct {err}")
    return {"f_test": figures["f_test_ghz"], "err_pct": err}


def read_runs(folder):
    """{corner: {sample number: sample}} for the two ends, from folder/spec/band_fit/*/command.log."""
    found = {end: {} for end in ENDS}
    runs = sorted(glob.glob(os.path.join(folder, "spec", "band_fit", "*")))
    for run in runs:
        if not os.path.isdir(run):
            continue
        match = RUN.match(os.path.basename(run))
        if match is None or match["corner"] not in found:
            raise EndsError(f"{run}: not a sample of {' or '.join(ENDS)}")
        log = os.path.join(run, "command.log")
        if not os.path.exists(log):
            raise EndsError(f"{run}: no command.log")
        found[match["corner"]][int(match["sample"])] = read_sample(log)
    for end, samples in found.items():
        if len(samples) < 2:
            raise EndsError(f"{folder}: {len(samples)} samples at {end}; need two or more")
    return found


def summary(samples):
    """(n, n with no code, f_test sigma / mean in %, worst error %, its sample number)."""
    f_tests = [s["f_test"] for s in samples.values()]
    spread = statistics.stdev(f_tests) / statistics.mean(f_tests) * 100.0
    coded = [(s["err_pct"], n) for n, s in samples.items() if s["err_pct"] is not None]
    worst, which = max(coded) if coded else (math.nan, None)
    return len(samples), len(samples) - len(coded), spread, worst, which


def report(found):
    for end in ENDS:
        samples = found[end]
        n, outside, spread, worst, which = summary(samples)
        print(f"{end}: {n} samples, {outside} outside the table (no code, failed); f_test sigma/mean "
              f"{spread:.2f} % (3 sigma {3 * spread:.2f} %); worst free-running error of a coded sample "
              + (f"{worst:.2f} % (sample {which})" if which is not None else "none"))
        for number in sorted(samples):
            sample = samples[number]
            err = "no code" if sample["err_pct"] is None else f"{sample['err_pct']:.2f} %"
            print(f"  sample {number:3d}  f_test {sample['f_test']:.5f} GHz  {err}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the band_fit runs at the two ends")
    args = parser.parse_args(argv[1:])
    try:
        report(read_runs(args.folder))
    except (EndsError, OSError) as err:
        print(f"ends: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
