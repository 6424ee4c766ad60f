# ==============================================================================
# raw.py  ngspice raw file reader
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    names: list
    data: np.ndarray
    complex_values: bool = False
    attributes: dict = field(default_factory=dict)

    def __len__(self):
        return self.data.shape[1]

    @property
    def scale(self):
        return self.data[0]

    def __getitem__(self, name):
        key = _key(name)
        for index, known in enumerate(self.names):
            if _key(known) == key:
                return self.data[index]
        raise RawFileError(f"plot '{self.name}' has no vector {name}; it holds {', '.join(self.names)}")


def _key(name):
    # v(node), node, i(source) and source#branch all name one vector
    name = name.strip().lower()
    if match := re.fullmatch(r"v\((.*)\)", name):
        return match[1]
    if match := re.fullmatch(r"i\((.*)\)", name):
        return match[1] + "#branch"
    return name


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: the raw file is empty")

    plots, position = [], 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_plot(path, kind=None):
    """The one plot of a file, or the last whose name contains kind."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot of kind '{kind}'")
    return plots[-1]


def _read_plot(blob, position, path):
    header = {}
    names = []

    # header lines
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            header["format"] = line.strip()[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        header[key.strip().lower()] = value.strip()

    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {variables} variables announced, {len(names)} listed")
    complex_values = "complex" in header.get("flags", "").lower()
    width = 2 if complex_values else 1

    # data
    if header["format"] == "binary":
        size = points * variables * width * 8
        if len(blob) - position < size:
            raise RawFileError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        flat = np.frombuffer(blob, dtype="<f8", count=points * variables * width, offset=position)
        position += size
    else:
        flat, position = _ascii_values(blob, position, points, variables, width, path)

    flat = flat.reshape(points, variables, width)
    data = flat[..., 0] + 1j * flat[..., 1] if complex_values else flat[..., 0].copy()
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: the data hold values that are not finite")
    return Plot(header.get("plotname", ""), names, data.T, complex_values, header), position


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: the header gives no '{key}'") from None


def _ascii_values(blob, position, points, variables, width, path):
    values = []
    for index in range(points):
        row = []
        while len(row) < variables + 1:
            end = blob.find(b"\n", position)
            if end < 0:
                end = len(blob)
            if position >= len(blob):
                raise RawFileError(f"{path}: truncated, {index} of {points} ASCII points")
            row += blob[position:end].decode("latin-1").split()
            position = end + 1
        if row[0] != str(index) or len(row) != variables + 1:
            raise RawFileError(f"{path}: unreadable ASCII point {index}")
        for word in row[1:]:
            parts = word.split(",")
            if len(parts) != width:
                raise RawFileError(f"{path}: unreadable value {word!r}")
            try:
                values.extend(float(part) for part in parts)
            except ValueError:
                raise RawFileError(f"{path}: unreadable value {word!r}") from None
    return np.array(values), position
