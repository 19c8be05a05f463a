# ------------------------------------------------------------------------------
# rawfile.py    reader for ngspice binary raw files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, cut short or not what was written."""


def read(path):
    """Return {vector name: array} of the first plot of a binary raw file.

    Complex plots give complex arrays, real plots float arrays. Names are
    lower case, as ngspice writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()

    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:at].decode("ascii", errors="replace").splitlines()
    body = data[at + len(marker):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no variable or point count") from None
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    complex_data = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_data else 1
    values = np.frombuffer(body, dtype="<f8")
    if values.size != points * count * width:
        raise RawFileError(f"{path}: {values.size} numbers for {points} points of {count} vectors")
    values = values.reshape(points, count, width)
    if complex_data:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
