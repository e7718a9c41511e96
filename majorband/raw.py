"""ngspice raw file reader."""

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, truncated or garbled."""


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def _index(self, key):
        # ngspice writes a vector made by let as v(name), or i(name) for a current
        wanted = {key.lower(), f"v({key.lower()})", f"i({key.lower()})"}
        for index, name in enumerate(self.names):
            if name.lower() in wanted:
                return index
        return None

    def __getitem__(self, key):
        index = self._index(key)
        if index is None:
            raise KeyError(f"no vector {key!r} in plot {self.name!r}; has {', '.join(self.names)}")
        return self.data[index]

    def __contains__(self, key):
        return self._index(key) is not None


def _header(lines, pos, path):
    fields = {}
    names = []
    while pos < len(lines):
        line = lines[pos].decode("ascii", "replace").rstrip("\r\n")
        pos += 1
        if ":" not in line:
            raise RawError(f"{path}: unparsed header line {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                if pos >= len(lines):
                    raise RawError(f"{path}: truncated variable list")
                parts = lines[pos].decode("ascii", "replace").split()
                pos += 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {parts!r}")
                names.append(parts[1])
            continue
        if key in ("binary", "values"):
            return fields, names, key, pos
        fields[key] = value
    raise RawError(f"{path}: header has no Binary: or Values: section")


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a valid {key!r}") from None
    if value <= 0:
        raise RawError(f"{path}: {key!r} is {value}")
    return value


def read(path):
    """Return every plot of a binary or ASCII raw file; raise RawError on any defect."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(blob):
        # read one header, line by line
        lines = []
        cursor = offset
        while True:
            end = blob.find(b"\n", cursor)
            if end < 0:
                raise RawError(f"{path}: truncated header")
            lines.append(blob[cursor:end + 1])
            cursor = end + 1
            stripped = lines[-1].strip().lower()
            if stripped in (b"binary:", b"values:"):
                break
            if len(lines) > 10000:
                raise RawError(f"{path}: header never ends")
        fields, names, kind, _ = _header(lines, 0, path)
        if "title" not in fields or "plotname" not in fields:
            raise RawError(f"{path}: header lacks a title or plot name")
        nvars = _count(fields, "no. variables", path)
        npoints = _count(fields, "no. points", path)
        if len(names) != nvars:
            raise RawError(f"{path}: {len(names)} variables listed, {nvars} declared")
        flags = fields.get("flags", "real").lower()
        complex_data = "complex" in flags

        if kind == "binary":
            width = 16 if complex_data else 8
            size = nvars * npoints * width
            chunk = blob[cursor:cursor + size]
            if len(chunk) != size:
                raise RawError(f"{path}: truncated data, {len(chunk)} of {size} bytes")
            values = np.frombuffer(chunk, dtype="<f8")
            if complex_data:
                values = values[0::2] + 1j * values[1::2]
            data = values.reshape(npoints, nvars).T.copy()
            offset = cursor + size
        else:
            data, offset = _ascii_values(blob, cursor, nvars, npoints, complex_data, path)

        if not np.all(np.isfinite(data)):
            raise RawError(f"{path}: data holds NaN or infinity")
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), flags, names, data))
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def _ascii_values(blob, cursor, nvars, npoints, complex_data, path):
    dtype = complex if complex_data else float
    data = np.empty((nvars, npoints), dtype=dtype)
    text = blob[cursor:].decode("ascii", "replace").splitlines(keepends=True)
    used = 0
    line_index = 0
    for point in range(npoints):
        for var in range(nvars):
            while line_index < len(text) and not text[line_index].strip():
                used += len(text[line_index])
                line_index += 1
            if line_index >= len(text):
                raise RawError(f"{path}: truncated data at point {point}")
            line = text[line_index]
            used += len(line)
            line_index += 1
            parts = line.split()
            if var == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawError(f"{path}: garbled data line {line.strip()!r}")
                token = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{path}: garbled data line {line.strip()!r}")
                token = parts[0]
            data[var, point] = _number(token, complex_data, path)
    return data, cursor + len("".join(text[:line_index]).encode("ascii", "replace"))


def _number(token, complex_data, path):
    try:
        if complex_data:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: garbled number {token!r}") from None


def last(path, name=None):
    """Return the last plot of a file, or the last whose plot name contains name."""
    plots = read(path)
    if name:
        plots = [plot for plot in plots if name.lower() in plot.name.lower()]
        if not plots:
            raise RawError(f"{path}: no plot named like {name!r}")
    return plots[-1]
