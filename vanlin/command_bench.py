# ------------------------------------------------------------------------------
# command_bench.py    inputs that signoff gives a command bench
# ------------------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    """A simulation that failed or printed something the bench can't use."""


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    path = Path(text)
    if not path.exists():
        raise BenchError(f"{name} does not exist: {text}")
    return path


NGSPICE   = "ngspice"
TIMEOUT_S = 1800


def simulate(folder, name, text, marker):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    try:
        process = subprocess.run([NGSPICE, "-b", deck_path.name], cwd=folder, capture_output=True,
                                 text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = process.stdout + process.stderr
    log_path.write_text(log)
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode}; see {log_path}")
    for line in log.splitlines():
        lowered = line.lstrip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BenchError(f"{name}: ngspice reported {line.strip()!r}; see {log_path}")
    if marker not in log:
        raise BenchError(f"{name}: the run stopped before '{marker}'; see {log_path}")
    return log
