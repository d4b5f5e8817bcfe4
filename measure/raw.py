"""Reader for ngspice raw files, binary or ascii, one real plot."""

import re
from pathlib import Path

import numpy as np

from measure import MeasureError


class RawError(MeasureError):
    pass


class Record:
    def __init__(self, path, vectors):
        self.path = Path(path)
        self.vectors = vectors

    @property
    def names(self):
        return list(self.vectors)

    def __getitem__(self, name):
        if name not in self.vectors:
            raise RawError("%s: no vector %r (has %s)" % (self.path, name, ", ".join(self.vectors)))
        return self.vectors[name]

    def require(self, *names):
        missing = [name for name in names if name not in self.vectors]
        if missing:
            raise RawError("%s: missing vectors %s" % (self.path, ", ".join(missing)))


WRAPPED = re.compile(r"^[vi]\((.*)\)$")


def vector_name(name):
    name = name.strip().lower()
    match = WRAPPED.match(name)
    return match.group(1) if match else name


def _header_value(lines, key, path):
    for line in lines:
        if line.startswith(key + ":"):
            return line[len(key) + 1:].strip()
    raise RawError("%s: header has no %r line" % (path, key))


def _parse_header(text, path, min_points):
    lines = text.split("\n")
    if not lines or not lines[0].startswith("Title:"):
        raise RawError("%s: not an ngspice raw file (no Title line)" % path)

    flags = _header_value(lines, "Flags", path).split()
    if "complex" in flags or "real" not in flags:
        raise RawError("%s: only real data is read, flags are %r" % (path, " ".join(flags)))
    try:
        count = int(_header_value(lines, "No. Variables", path))
        points = int(_header_value(lines, "No. Points", path))
    except ValueError:
        raise RawError("%s: garbled variable or point count" % path) from None
    if count < 1 or points < min_points:
        raise RawError("%s: %d variables and %d points" % (path, count, points))

    try:
        start = lines.index("Variables:") + 1
    except ValueError:
        raise RawError("%s: header has no Variables list" % path) from None
    names = []
    for index, line in enumerate(lines[start:start + count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError("%s: garbled variable line %r" % (path, line))
        names.append(vector_name(fields[1]))
    if len(names) != count:
        raise RawError("%s: %d of %d variables listed" % (path, len(names), count))
    if len(set(names)) != count:
        raise RawError("%s: vector names collide after removing v()/i(): %s" % (path, names))
    return names, points


def read_raw(path, min_points=2):
    """One real plot; min_points=1 for the single values of a .noise or .op summary."""
    path = Path(path)
    if not path.is_file():
        raise RawError("%s: no such raw file" % path)
    data = path.read_bytes()

    markers = [(data.find(marker), marker) for marker in (b"\nBinary:\n", b"\nValues:\n")]
    markers = [(position, marker) for position, marker in markers if position >= 0]
    if not markers:
        raise RawError("%s: no Binary or Values section" % path)
    position, marker = min(markers)
    try:
        header = data[:position + 1].decode("ascii")
    except UnicodeDecodeError:
        raise RawError("%s: garbled header" % path) from None
    names, points = _parse_header(header, path, min_points)
    body = data[position + len(marker):]

    if marker == b"\nBinary:\n":
        table = _binary_values(body, points, len(names), path)
    else:
        table = _ascii_values(body, points, len(names), path)

    if not np.all(np.isfinite(table)):
        raise RawError("%s: NaN or infinite values" % path)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
        raise RawError("%s: time is not monotonic" % path)
    return Record(path, vectors)


def _binary_values(body, points, count, path):
    size = points * count * 8
    if len(body) < size:
        raise RawError("%s: truncated, %d of %d data bytes" % (path, len(body), size))
    if len(body) > size:
        raise RawError("%s: %d bytes beyond the data" % (path, len(body) - size))
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def _ascii_values(body, points, count, path):
    tokens = body.decode("ascii", errors="replace").split()
    size = points * (count + 1)
    if len(tokens) < size:
        raise RawError("%s: truncated, %d of %d values" % (path, len(tokens), size))
    if len(tokens) > size:
        raise RawError("%s: %d tokens beyond the data" % (path, len(tokens) - size))
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(row[0] != str(index) for index, row in enumerate(rows)):
        raise RawError("%s: garbled point index in the Values section" % path)
    try:
        return rows[:, 1:].astype(float)
    except ValueError:
        raise RawError("%s: garbled number in the Values section (complex data is not read)" % path) from None
