"""Reader for ngspice raw files, binary or ASCII, real or complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {plot name: {vector name: array}} for every plot in the file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: raw file is empty")
    plots, position = {}, 0
    while position < len(data):
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        name, vectors, position = _plot(path, data, position)
        plots[name if name not in plots else f"{name} {len(plots)}"] = vectors
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots


def last_plot(path, kind=None):
    """The last plot, or the last whose name starts with kind (e.g. 'Transient', 'AC', 'Noise')."""
    plots = read(path)
    names = [name for name in plots if kind is None or name.lower().startswith(kind.lower())]
    if not names:
        raise RawError(f"{path}: no {kind} plot among {', '.join(plots)}")
    return plots[names[-1]]


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(path, data, position):
    header, variables, count, points, complex_values, kind = {}, [], None, None, False, None
    while True:
        if position >= len(data):
            raise RawError(f"{path}: header ends before its data")
        line, position = _line(data, position)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            count = _integer(path, key, value)
        elif key == "no. points":
            points = _integer(path, key, value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables come before their count")
            for _ in range(count):
                line, position = _line(data, position)
                words = line.split()
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {line!r}")
                variables.append(words[1])
    if count is None or points is None or len(variables) != count:
        raise RawError(f"{path}: header lacks the variable or point count")
    width = 2 if complex_values else 1
    if kind == "binary":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: binary data cut short ({len(data) - position} of {size} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
        table = values[..., 0] + 1j * values[..., 1] if complex_values else values[..., 0]
    else:
        table, position = _ascii_values(path, data, position, points, count, complex_values)
    name = header.get("plotname", "plot")
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: plot {name} holds values that are not finite")
    return name, {variable: table[:, index] for index, variable in enumerate(variables)}, position


def _ascii_values(path, data, position, points, count, complex_values):
    table = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for index in range(count):
            position = _skip_blank(data, position)
            line, position = _line(data, position)
            words = line.split()
            if index == 0:
                if len(words) != 2 or _integer(path, "point index", words[0]) != point:
                    raise RawError(f"{path}: garbled value line {line!r} at point {point}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: garbled value line {line!r} at point {point}")
            table[point, index] = _number(path, words[0], complex_values)
    return table, position


def _integer(path, key, value):
    try:
        return int(str(value).strip())
    except ValueError:
        raise RawError(f"{path}: {key} is not a whole number: {value!r}") from None


def _number(path, word, complex_values):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: value {word!r} is not a number") from None
