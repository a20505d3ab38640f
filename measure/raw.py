"""ngspice raw files"""

import dataclasses
import pathlib

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not ngspice's."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}")
        return self.vectors[key]


def _header(lines, path):
    """Read header lines up to 'Variables:'; return the fields and the variable names."""
    fields = {}
    while lines:
        line = lines.pop(0)
        if ":" not in line:
            raise RawError(f"{path}: not an ngspice raw header line: {line[:60]!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        fields[key] = value.strip()
    for needed in ("no. variables", "no. points", "flags", "plotname"):
        if needed not in fields:
            raise RawError(f"{path}: header has no '{needed}'")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: garbled variable or point count") from None
    names = []
    for _ in range(count):
        if not lines:
            raise RawError(f"{path}: the variable list is cut short")
        words = lines.pop(0).split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path}: garbled variable line {' '.join(words)[:60]!r}")
        names.append(words[1].lower())
    return fields, names, points


def read_plots(path):
    """Every plot in the file, binary or ASCII."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data, plots, at = path.read_bytes(), [], 0
    while at < len(data):
        marker_binary, marker_ascii = data.find(b"Binary:\n", at), data.find(b"Values:\n", at)
        markers = [m for m in (marker_binary, marker_ascii) if m >= 0]
        if not markers:
            raise RawError(f"{path}: a header with no data section")
        marker = min(markers)
        text = data[at:marker].decode("latin-1")
        lines = [line for line in text.split("\n") if line.strip()]
        fields, names, points = _header(lines, path)
        is_complex = "complex" in fields["flags"].lower()
        start = marker + len(b"Binary:\n")
        if marker == marker_binary:
            width = len(names) * (16 if is_complex else 8)
            end = start + width * points
            if end > len(data):
                raise RawError(f"{path}: binary data cut short ({len(data) - start} of {width * points} bytes)")
            values = np.frombuffer(data[start:end], dtype="<f8")
            if is_complex:
                values = values[0::2] + 1j * values[1::2]
            table = values.reshape(points, len(names))
        else:
            table, end = _ascii_values(data, start, names, points, is_complex, path)
        if not np.all(np.isfinite(table)):
            raise RawError(f"{path}: data holds values that are not numbers")
        vectors = {name: table[:, index] if is_complex else table[:, index].real for index, name in enumerate(names)}
        if not is_complex and names and names[0] == "time" and np.any(np.diff(vectors["time"]) < 0):
            raise RawError(f"{path}: time runs backwards, so the file is garbled")
        plots.append(Plot(fields.get("title", ""), fields["plotname"], is_complex, vectors))
        at = end
        while at < len(data) and data[at:at + 1] in (b"\n", b" "):
            at += 1
    if not plots:
        raise RawError(f"{path}: holds no plot")
    return plots


def _ascii_values(data, start, names, points, is_complex, path):
    text = data[start:].decode("latin-1")
    table = np.zeros((points, len(names)), dtype=complex)
    words, at = text.split("\n"), 0
    for point in range(points):
        for index in range(len(names)):
            while at < len(words) and not words[at].strip():
                at += 1
            if at >= len(words):
                raise RawError(f"{path}: ASCII data cut short at point {point} of {points}")
            parts = words[at].split()
            at += 1
            if index == 0:
                if len(parts) != 2 or not parts[0].isdigit() or int(parts[0]) != point:
                    raise RawError(f"{path}: garbled ASCII data at point {point}")
                parts = parts[1:]
            try:
                if is_complex:
                    real, imag = parts[0].split(",")
                    table[point, index] = complex(float(real), float(imag))
                else:
                    table[point, index] = float(parts[0])
            except (ValueError, IndexError):
                raise RawError(f"{path}: garbled ASCII value at point {point}") from None
    consumed = len("\n".join(words[:at]).encode("latin-1")) + 1
    return (table if is_complex else table.real), start + consumed


def read(path, name=None):
    """The one plot of a file, or the last plot whose name starts with name."""
    plots = read_plots(path)
    if name:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {name}")
    return plots[-1]
