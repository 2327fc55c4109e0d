"""ngspice raw file reader"""

import os

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or not understood."""


class Plot:
    """One analysis of a raw file: its name and its vectors by name."""

    def __init__(self, title, name, flags, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"no vector {key!r} in plot {self.name!r}") from None

    def __contains__(self, key):
        return key.lower() in self.vectors


def read(path):
    """Return every plot of a binary or ascii ngspice raw file."""
    if not os.path.isfile(path):
        raise RawError(f"raw file {path} is missing")
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_one(path, name=None):
    """Return the single plot of a raw file, or the one whose name starts with name."""
    plots = read(path)
    if name is None:
        if len(plots) != 1:
            raise RawError(f"{path} holds {len(plots)} plots where one was expected")
        return plots[0]
    for plot in plots:
        if plot.name.lower().startswith(name.lower()):
            return plot
    raise RawError(f"{path} has no plot named {name!r}")


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    return data[position:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position, path)
        if not line.strip() and not fields:
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", 0))
            if count <= 0:
                raise RawError(f"{path}: no variables listed")
            for _ in range(count):
                line, position = _header_line(data, position, path)
                parts = line.split()
                if len(parts) < 3:
                    raise RawError(f"{path}: variable line not understood: {line!r}")
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not key or key not in (
            "title", "date", "plotname", "flags", "no. variables", "no. points",
            "command", "option", "offset",
        ):
            raise RawError(f"{path}: header line not understood: {line!r}")
        fields[key] = value.strip()

    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None
    if len(names) != int(fields["no. variables"]):
        raise RawError(f"{path}: variable count does not match the list")

    flags = fields.get("flags", "real").lower()
    complex_data = "complex" in flags
    if key == "binary":
        values, position = _binary_values(data, position, len(names), points, complex_data, path)
    else:
        values, position = _ascii_values(data, position, len(names), points, complex_data, path)

    vectors = {name: values[:, index] for index, name in enumerate(names)}
    plot = Plot(fields.get("title", ""), fields.get("plotname", ""), flags, vectors)
    return plot, position


def _binary_values(data, position, count, points, complex_data, path):
    width = 16 if complex_data else 8
    size = count * points * width
    if position + size > len(data):
        raise RawError(
            f"{path}: truncated, {len(data) - position} bytes of data where {size} were declared"
        )
    dtype = np.complex128 if complex_data else np.float64
    values = np.frombuffer(data, dtype=dtype, count=count * points, offset=position)
    return values.reshape(points, count).copy(), position + size


def _ascii_values(data, position, count, points, complex_data, path):
    dtype = np.complex128 if complex_data else np.float64
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            line, position = _next_value_line(data, position, path, point)
            parts = line.split()
            if index == 0:
                if len(parts) != 2 or int(parts[0]) != point:
                    raise RawError(f"{path}: point {point} not understood: {line!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{path}: value line not understood: {line!r}")
                text = parts[0]
            values[point, index] = _number(text, complex_data, path)
    return values, position


def _next_value_line(data, position, path, point):
    while True:
        if position >= len(data):
            raise RawError(f"{path}: truncated at point {point}")
        line, position = _header_line(data, position, path)
        if line.strip():
            return line, position


def _number(text, complex_data, path):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: value not understood: {text!r}") from None
