"""Running ngspice from the command benches."""

import os
import resource
import subprocess

FATAL = ("error", "aborted", "timestep too small", "singular matrix", "no such vector",
         "could not find", "unknown subckt", "fatal")


class SimulationError(RuntimeError):
    pass


def run(deck_path, log_path, timeout_s=1800):
    """Run one ngspice batch job; raise on a non-zero exit or an error line in its log.
    Returns the CPU seconds the run took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)],
                                  cwd=os.path.dirname(os.path.abspath(deck_path)),
                                  stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError as err:
        raise SimulationError("ngspice is not on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{deck_path}: ngspice ran past {timeout_s} s") from err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path) as log:
        text = log.read()
    if proc.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {proc.returncode}; see {log_path}")
    for line in text.lower().splitlines():
        if any(word in line for word in FATAL) and "warning" not in line:
            raise SimulationError(f"{deck_path}: {line.strip()} (see {log_path})")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
