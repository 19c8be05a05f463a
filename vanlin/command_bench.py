# ------------------------------------------------------------------------------
# command_bench.py    inputs that signoff gives a command bench
# ------------------------------------------------------------------------------

import math
import os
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
