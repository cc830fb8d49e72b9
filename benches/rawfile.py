"""ngspice binary raw files, including ones cut short by a run that was stopped."""

import numpy as np


class RawError(ValueError):
    pass


def read(path, names=None):
    """Return (variable names, rows) of a real transient raw file.

    Rows that were only partly written are dropped, so a file from a killed run gives every
    complete time point. With names, only those columns are returned, in that order.
    """
    with open(path, "rb") as handle:
        data = handle.read()

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    variables = parse_header(data[:marker], path)

    body = data[marker + len(b"Binary:\n"):]
    width = 8 * len(variables)
    count = len(body) // width
    rows = np.frombuffer(body[:count * width], dtype="<f8").reshape(count, len(variables))

    if names is None:
        return variables, rows
    index = {name: position for position, name in enumerate(variables)}
    missing = [name for name in names if name not in index]
    if missing:
        raise RawError(f"{path}: no variable {', '.join(missing)}")
    return list(names), rows[:, [index[name] for name in names]]


def parse_header(text, path="raw file"):
    """Variable names of a real-valued raw file header, time first."""
    header = text.decode("ascii", errors="replace").splitlines()
    if not any(line.strip() == "Flags: real" for line in header):
        raise RawError(f"{path}: not a real-valued raw file")

    variables = []
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if in_variables:
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: unreadable variable line {line!r}")
            if int(fields[0]) != len(variables):
                raise RawError(f"{path}: variables out of order at {line!r}")
            variables.append(fields[1])
    declared = [line for line in header if line.startswith("No. Variables:")]
    if not declared or int(declared[0].split(":")[1]) != len(variables):
        raise RawError(f"{path}: variable count does not match the header")
    if not variables or variables[0] != "time":
        raise RawError(f"{path}: the first variable is not time")
    return variables


class Stream:
    """Reads the complete rows of a raw file that a running ngspice is still writing."""

    def __init__(self, path):
        self.path = path
        self.variables = None
        self.offset = 0
        self.width = 0

    def read(self):
        """New complete rows since the last call, or None while the header is not written."""
        try:
            handle = open(self.path, "rb")
        except FileNotFoundError:
            return None
        with handle:
            if self.variables is None:
                data = handle.read()
                marker = data.find(b"Binary:\n")
                if marker < 0:
                    return None
                self.variables = parse_header(data[:marker], self.path)
                self.width = 8 * len(self.variables)
                self.offset = marker + len(b"Binary:\n")
            handle.seek(self.offset)
            data = handle.read()
        count = len(data) // self.width
        self.offset += count * self.width
        return np.frombuffer(data[:count * self.width], dtype="<f8").reshape(
            count, len(self.variables))


def last_finite(rows):
    """Index of the last row whose values are all finite, or -1."""
    finite = np.isfinite(rows).all(axis=1)
    where = np.flatnonzero(finite)
    return int(where[-1]) if where.size else -1
