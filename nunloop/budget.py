"""The budget table of doc/runs.md: each bench's runs and CPU minutes in one `signoff run`.

    python -m nunloop.budget build/signoff/NAME signoff/NAME.toml [build/signoff/OTHER signoff/OTHER.toml ...]

Walks each run folder for the runs in it: a folder holding command.log (a command bench) or run.log (a
deck bench). A command bench that prints cpu_s (the CPU seconds of its own ngspice runs) is counted by
that figure; any other run by its wall time, from the first file written in its folder to the last,
which is its CPU time when each run has one thread and a core of its own (signoff runs one ngspice
thread a run and one run a worker). Each bench's rows come from its configuration: every [[spec]] whose
figure is BENCH.NAME. Runs under a fault's folder are counted under the fault. Prints one markdown table
with a line a bench (or a fault), and the total of each configuration. Where runs share the machine with
more runs than it has cores (`make signoff` runs the configurations side by side), a wall time is more
than the run's CPU time: those lines are upper bounds.
"""

import math
import os
import sys
import tomllib


class BudgetError(RuntimeError):
    pass


def rows_by_bench(config_path):
    """{bench: [row, ...]} of a configuration and the files it includes; {fault: row} for faults."""
    rows, faults, seen = {}, {}, set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            load(name)
        for spec in config.get("spec", []):
            bench = spec["figure"].partition(".")[0]
            rows.setdefault(bench, []).append(spec["name"])
        for fault in config.get("fault", []):
            faults[fault["name"]] = fault["fails"]

    load(config_path)
    return rows, faults


def run_seconds(folder):
    """(seconds, how): cpu_s where a command bench printed it, else the folder's wall time."""
    log = os.path.join(folder, "command.log")
    if os.path.exists(log):
        with open(log) as handle:
            for line in handle:
                name, sep, value = line.partition(" = ")
                if sep and name.strip() == "cpu_s":
                    try:
                        seconds = float(value)
                    except ValueError as err:
                        raise BudgetError(f"{log}: unreadable cpu_s line {line.strip()!r}") from err
                    if not (math.isfinite(seconds) and seconds >= 0):
                        raise BudgetError(f"{log}: cpu_s {seconds}")
                    return seconds, "cpu_s"
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    return max(times) - min(times), "wall"


def runs(root):
    """{group: [(seconds, how), ...]}, a group being the bench folder's path under root. A run folder is
    spec/BENCH/RUN; a fault's own run.log beside its copy (faults/NAME/run.log) is signoff's, not a run."""
    found = {}
    for folder, _dirs, files in os.walk(root):
        if os.path.basename(os.path.dirname(os.path.dirname(folder))) != "spec":
            continue
        if "command.log" in files or "run.log" in files:
            group = os.path.relpath(os.path.dirname(folder), root)
            found.setdefault(group, []).append(run_seconds(folder))
    if not found:
        raise BudgetError(f"{root}: no run folder (command.log or run.log) under it")
    return found


def table(pairs):
    """Markdown lines for [(run folder, configuration), ...] and the grand total in CPU minutes."""
    lines = ["| configuration | bench | rows | runs | CPU min | counted by |", "|---|---|---|---|---|---|"]
    grand = 0.0
    for root, config in pairs:
        if not os.path.isdir(root):
            raise BudgetError(f"no run folder {root}")
        rows, faults = rows_by_bench(config)
        name = os.path.basename(os.path.normpath(root))
        total = 0.0
        for group, found in sorted(runs(root).items()):
            bench = os.path.basename(group)
            fault = next((f for f in faults if f in group.split(os.sep)), None)
            served = f"fault {fault} ({faults[fault]})" if fault else ", ".join(rows.get(bench, [])) or "none"
            minutes = sum(seconds for seconds, _how in found) / 60.0
            hows = "/".join(sorted({how for _seconds, how in found}))
            total += minutes
            lines.append(f"| {name} | {bench} | {served} | {len(found)} | {minutes:.1f} | {hows} |")
        lines.append(f"| {name} | all | | | {total:.1f} | |")
        grand += total
    return lines, grand


def main(argv):
    args = argv[1:]
    if not args or len(args) % 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        lines, grand = table(list(zip(args[::2], args[1::2])))
    except (BudgetError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"budget: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"\n{grand:.1f} CPU minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
