"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that can't be read whole."""


def read(path):
    """Vectors of the last plot of a binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path} has no variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path} holds complex data, which this reader does not take")
    if len(names) != count:
        raise RawFileError(f"{path} names {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(f"{path} is cut short: {len(body)} of {expected} bytes")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path} holds values that are not numbers")
    return {name: table[:, index] for index, name in enumerate(names)}
