from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, variables, data):
        self.title = title
        self.name = name
        self.variables = variables  # lower-case names in file order
        self.data = data  # name -> array

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name!r} in plot {self.name!r}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def points(self):
        return len(next(iter(self.data.values())))


def read(path):
    """Return every plot of a raw file, in order. Fails on a missing, empty or cut file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"{path}: empty raw file")
    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def read_last(path):
    return read(path)[-1]


def _read_plot(blob, offset, path):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                variables.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

    points = int(header.get("no. points", "-1"))
    if points < 0 or not variables:
        raise RawError(f"{path}: header lacks points or variables")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1
    nvar = len(variables)

    if binary:
        need = points * nvar * width * 8
        chunk = blob[offset:offset + need]
        if len(chunk) < need:
            raise RawError(f"{path}: binary data cut short ({len(chunk)} of {need} bytes)")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, nvar * width)
        offset += need
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, offset = _read_ascii(blob, offset, points, nvar, complex_data, path)

    data = {name: np.array(values[:, i]) for i, name in enumerate(variables)}
    return Plot(header.get("title", ""), header.get("plotname", ""), variables, data), offset


def _read_ascii(blob, offset, points, nvar, complex_data, path):
    end = blob.find(b"\nTitle:", offset)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[offset:end].decode("latin-1").split()
    need = points * (nvar + 1)
    if len(tokens) < need:
        raise RawError(f"{path}: ascii data cut short ({len(tokens)} of {need} fields)")
    table = np.array(tokens[:need], dtype=object).reshape(points, nvar + 1)[:, 1:]
    try:
        if complex_data:
            values = np.array([[complex(*map(float, t.split(","))) for t in row] for row in table])
        else:
            values = table.astype(float)
    except ValueError as error:
        raise RawError(f"{path}: unreadable ascii value ({error})") from None
    return values, end
