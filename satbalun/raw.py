import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


_NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)")

_FIELDS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
}
_REPEATABLE = {"command", "option"}
_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points", "variables")


class Vectors(dict):
    def __missing__(self, name):
        key = name.lower() if isinstance(name, str) else name
        if key != name and key in self:
            return self[key]
        raise RawError(f"no vector {name!r} (have {', '.join(self)})")


class Plot:
    def __init__(self, title, name, complex_data, vectors):
        self.title = title
        self.name = name
        self.complex = complex_data
        self.vectors = vectors
        self.scale_name = next(iter(vectors))
        self.scale = np.real(vectors[self.scale_name]).astype(float)

    def __getitem__(self, name):
        return self.vectors[name]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __len__(self):
        return len(self.scale)

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.scale)} points, {list(self.vectors)})"


def read(path, repeated="refuse"):
    """Every plot in an ngspice ASCII raw file, in file order.

    ngspice's noise summary lists some parts of a source under one name more than once;
    repeated="first" keeps the first vector of such a name instead of refusing the file.
    """
    if repeated not in ("refuse", "first"):
        raise ValueError(f"repeated must be 'refuse' or 'first', not {repeated!r}")
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise RawError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RawError(f"{path}: not an ASCII raw file (set filetype=ascii before write)") from None
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    if not text.strip():
        raise RawError(f"{path}: empty file")

    # ngspice ends every value with a newline, so a file without one was cut mid-line
    if not text.endswith("\n"):
        raise RawError(f"{path}: cut short in its last line")

    lines = text.split("\n")[:-1]
    plots = []
    position = 0
    while True:
        position = _skip_blank(lines, position)
        if position == len(lines):
            break
        plot, position = _read_plot(path, lines, position, repeated)
        plots.append(plot)
    return plots


def plot(path, name=None):
    """The only plot in the file, or the first whose Plotname contains name."""
    plots = read(path)
    if name is None:
        if len(plots) != 1:
            names = ", ".join(repr(each.name) for each in plots)
            raise RawError(f"{path}: holds {len(plots)} plots ({names}), name one")
        return plots[0]
    for each in plots:
        if name in each.name:
            return each
    names = ", ".join(repr(each.name) for each in plots)
    raise RawError(f"{path}: no plot named like {name!r} (have {names})")


def _skip_blank(lines, position):
    while position < len(lines) and not lines[position].strip():
        position += 1
    return position


def _is_header(line):
    key, colon, _ = line.partition(":")
    return bool(colon) and key.strip().lower() in _FIELDS


def _read_plot(path, lines, position, repeated="refuse"):
    header, position = _read_header(path, lines, position)
    where = f"{path}: plot {header['plotname']!r}"

    flags = header["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{where}: flags {header['flags']!r} name neither or both of real and complex")
    complex_data = "complex" in flags

    count = _count(where, header, "no. variables")
    points = _count(where, header, "no. points")

    names = []
    for index in range(count):
        if position == len(lines) or _is_header(lines[position]):
            raise RawError(f"{where}: {len(names)} of {count} variables listed")
        fields = lines[position].split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{where}: line {position + 1}: bad variable line {lines[position]!r}")
        names.append(fields[1].lower())
        position += 1
    if len(set(names)) != len(names) and repeated == "refuse":
        raise RawError(f"{where}: a vector name is listed twice")

    if position == len(lines):
        raise RawError(f"{where}: cut short before Values")
    key, _, _ = lines[position].partition(":")
    key = key.strip().lower()
    if key == "binary":
        raise RawError(f"{where}: binary values (set filetype=ascii before write)")
    if key != "values":
        raise RawError(f"{where}: line {position + 1}: expected Values, got {lines[position]!r}")
    position += 1

    parse = _complex if complex_data else _real
    data = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        position = _skip_blank(lines, position)
        for variable in range(count):
            if position == len(lines) or _is_header(lines[position]):
                raise RawError(
                    f"{where}: cut short at point {point} of {points}, "
                    f"{variable} of {count} values read"
                )
            fields = lines[position].split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(
                        f"{where}: line {position + 1}: expected point {point}, got {lines[position]!r}"
                    )
                token = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{where}: line {position + 1}: expected one value, got {lines[position]!r}")
                token = fields[0]
            data[point, variable] = parse(token, where, position)
            position += 1

    position = _skip_blank(lines, position)
    if position < len(lines) and not lines[position].lower().startswith("title:"):
        raise RawError(f"{where}: line {position + 1}: unexpected {lines[position]!r} after the last point")

    vectors = Vectors()
    for column, name in enumerate(names):
        vectors.setdefault(name, data[:, column].copy())
    return Plot(header["title"], header["plotname"], complex_data, vectors), position


def _read_header(path, lines, position):
    header = {}
    while True:
        if position == len(lines):
            break
        line = lines[position]
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _FIELDS:
            raise RawError(f"{path}: line {position + 1}: not a header line {line!r}")
        if key in ("values", "binary"):
            break
        if key in header and key not in _REPEATABLE:
            raise RawError(f"{path}: line {position + 1}: second {key!r} in one header")
        header[key] = value.strip()
        position += 1
        if key == "variables":
            break

    missing = [field for field in _REQUIRED if field not in header]
    if missing:
        raise RawError(f"{path}: header before line {position + 1} lacks {', '.join(missing)}")
    return header, position


def _count(where, header, key):
    text = header[key]
    if not text.isdigit() or int(text) == 0:
        raise RawError(f"{where}: bad {key!r} field {text!r}")
    return int(text)


def _real(token, where, position):
    if not _NUMBER.fullmatch(token):
        raise RawError(f"{where}: line {position + 1}: bad number {token!r}")
    return float(token)


def _complex(token, where, position):
    parts = token.split(",")
    if len(parts) != 2:
        raise RawError(f"{where}: line {position + 1}: bad complex value {token!r}")
    return complex(_real(parts[0], where, position), _real(parts[1], where, position))
