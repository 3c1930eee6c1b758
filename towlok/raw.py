"""Reader for ngspice binary raw files."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every plot of a binary raw file, as a list of (plot name, {vector name: array})."""
    with open(path, "rb") as stream:
        data = stream.read()
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def transient(path):
    """The vectors of the last transient plot of a raw file."""
    found = [vectors for name, vectors in read(path) if name.lower().startswith("transient")]
    if not found:
        raise RawError(f"{path}: no transient analysis")
    return found[-1]


def _plot(data, position, path):
    header, variables, count, points, name, flags = {}, [], None, None, "", ""
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "plotname":
            name = value.strip()
        elif key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables listed before their number")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                variables.append(words[1].lower())
        elif key == "binary":
            break
        elif key in ("values", ):
            raise RawError(f"{path}: an ASCII raw file; write it in binary")
        header[key] = value
    if count is None or points is None or len(variables) != count:
        raise RawError(f"{path}: header lacks the number of variables or points")
    if "complex" in flags:
        raise RawError(f"{path}: complex plots are not read")
    size = count * points * 8
    if position + size > len(data):
        raise RawError(f"{path}: {points} points announced, file cut short")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    return (name, {variable: table[:, index].copy() for index, variable in enumerate(variables)}), position + size
