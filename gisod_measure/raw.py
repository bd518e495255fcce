import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
_KEY_LINE = re.compile(r"^([A-Za-z][A-Za-z0-9 .]*):(.*)$")
_WRAPPED = re.compile(r"^[vi]\((.+)\)$", re.IGNORECASE)


def bare_name(name):
    """Vector name without its v(...) or i(...) wrapper, lower case."""
    name = name.strip().lower()
    match = _WRAPPED.match(name)
    return match.group(1) if match else name


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list
    types: list
    data: np.ndarray  # points x variables, float64 or complex128
    source: str = ""

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    def _column(self, name):
        wanted = name.strip().lower()
        exact = [k for k, full in enumerate(self.names) if full.lower() == wanted]
        if exact:
            return exact[0]
        matches = [k for k, full in enumerate(self.names) if bare_name(full) == bare_name(wanted)]
        if len(matches) > 1:
            listed = ", ".join(self.names[k] for k in matches)
            raise RawFileError(f"vector '{name}' is ambiguous in {self.source} ({listed})")
        if not matches:
            raise KeyError(f"vector '{name}' is not in {self.source} plot '{self.plotname}' "
                           f"(it holds {', '.join(self.names)})")
        return matches[0]

    def has(self, name):
        try:
            self._column(name)
        except KeyError:
            return False
        return True

    def vector(self, name):
        """Copy of one vector, looked up by its bare name, case-insensitive."""
        return self.data[:, self._column(name)].copy()

    @property
    def scale(self):
        return self.data[:, 0].copy()


# HEADER

def _parse_header(lines, source, offset):
    fields = {}
    variables = []
    in_variables = False
    for number, line in enumerate(lines):
        where = f"{source}: header line {number + 1} of the plot at byte {offset}"
        if in_variables and (line.startswith("\t") or line.startswith(" ")):
            variables.append(_parse_variable(line, where))
            continue
        match = _KEY_LINE.match(line)
        if not match:
            raise RawFileError(f"{where} is garbled: {line[:60]!r}")
        key = match.group(1).strip().lower()
        value = match.group(2).strip()
        if key == "variables":
            in_variables = True
            if value:
                variables.append(_parse_variable(value, where))
            continue
        in_variables = False
        fields[key] = value

    missing = [key for key in _REQUIRED if key not in fields]
    if missing:
        raise RawFileError(f"{source}: garbled header at byte {offset}, missing {', '.join(missing)}")
    if not variables:
        raise RawFileError(f"{source}: garbled header at byte {offset}, no Variables list")

    counts = {}
    for key in ("no. variables", "no. points"):
        try:
            counts[key] = int(fields[key])
        except ValueError:
            raise RawFileError(f"{source}: garbled header at byte {offset}, "
                               f"'{key}' is {fields[key]!r}") from None
        if counts[key] < 0:
            raise RawFileError(f"{source}: garbled header at byte {offset}, negative '{key}'")
    n_variables = counts["no. variables"]
    if n_variables != len(variables):
        raise RawFileError(f"{source}: garbled header at byte {offset}, No. Variables is "
                           f"{n_variables} but {len(variables)} are listed")
    for expected, (index, _name, _kind) in enumerate(variables):
        if index != expected:
            raise RawFileError(f"{source}: garbled header at byte {offset}, variable "
                               f"{expected} is numbered {index}")

    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{source}: garbled header at byte {offset}, Flags is {fields['flags']!r}")
    return fields, variables, counts["no. points"], is_complex


def _parse_variable(text, where):
    parts = text.split()
    if len(parts) < 3:
        raise RawFileError(f"{where} is a garbled variable line: {text[:60]!r}")
    try:
        index = int(parts[0])
    except ValueError:
        raise RawFileError(f"{where} is a garbled variable line: {text[:60]!r}") from None
    return index, parts[1], parts[2].lower()


def _read_header(blob, position, source):
    ends = {}
    for marker in (b"Binary:\n", b"Values:\n", b"Binary:\r\n", b"Values:\r\n"):
        found = blob.find(marker, position)
        if found >= 0:
            ends[found] = marker
    if not ends:
        raise RawFileError(f"{source}: truncated or garbled, the plot at byte {position} "
                           f"has no Binary: or Values: line")
    start = min(ends)
    marker = ends[start]
    try:
        text = blob[position:start].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{source}: garbled header at byte {position}, "
                           f"it holds bytes that are not text") from None
    lines = [line.rstrip("\r") for line in text.split("\n") if line.strip()]
    if not lines or not lines[0].lower().startswith("title:"):
        raise RawFileError(f"{source}: garbled header at byte {position}, "
                           f"a plot must start with Title:")
    return lines, marker.startswith(b"Binary"), start + len(marker)


# DATA

def _read_binary(blob, position, points, n_variables, is_complex, source):
    width = 2 if is_complex else 1
    needed = points * n_variables * width * 8
    available = len(blob) - position
    if available < needed:
        raise RawFileError(f"{source}: truncated, the header gives {points} points of "
                           f"{n_variables} variables ({needed} bytes) but only {available} "
                           f"bytes follow")
    values = np.frombuffer(blob, dtype="<f8", count=points * n_variables * width, offset=position)
    values = values.reshape(points, n_variables * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return np.array(values), position + needed


def _parse_number(text, is_complex, where):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: garbled value {text[:40]!r}") from None


def _read_ascii(blob, position, points, n_variables, is_complex, source):
    next_title = re.compile(rb"^Title:", re.MULTILINE).search(blob, position)
    stop = next_title.start() if next_title else len(blob)
    try:
        tokens = blob[position:stop].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{source}: garbled values after byte {position}, "
                           f"non-ASCII bytes") from None
    needed = points * (n_variables + 1)
    if len(tokens) < needed:
        raise RawFileError(f"{source}: truncated, the header gives {points} points of "
                           f"{n_variables} variables but the Values section holds "
                           f"{len(tokens)} of the {needed} entries")
    if len(tokens) > needed:
        raise RawFileError(f"{source}: garbled, the Values section holds {len(tokens)} entries "
                           f"where the header gives {needed}")
    values = np.empty((points, n_variables), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (n_variables + 1):(point + 1) * (n_variables + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{source}: garbled Values section, point {point} "
                               f"is numbered {row[0][:20]!r}")
        for column, text in enumerate(row[1:]):
            values[point, column] = _parse_number(text, is_complex,
                                                  f"{source}: point {point} variable {column}")
    return values, stop


# FILE

def read_raw(path):
    """Every plot in an ngspice raw file, checked against its header."""
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise RawFileError(f"{source}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawFileError(f"{source}: the raw file is empty")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        lines, binary, data_start = _read_header(blob, position, source)
        fields, variables, points, is_complex = _parse_header(lines, source, position)
        n_variables = len(variables)
        reader = _read_binary if binary else _read_ascii
        data, position = reader(blob, data_start, points, n_variables, is_complex, source)
        plot = RawPlot(title=fields["title"], plotname=fields["plotname"], flags=fields["flags"],
                       names=[name for _, name, _ in variables],
                       types=[kind for _, _, kind in variables], data=data, source=source)
        _check_plot(plot, len(plots))
        plots.append(plot)
        if binary:
            rest = blob[position:]
            if rest.strip() and not rest.startswith(b"Title:"):
                raise RawFileError(f"{source}: garbled, {len(rest)} bytes after the data of "
                                   f"plot {len(plots)} do not start a new plot")
    return plots


def _check_plot(plot, index):
    where = f"{plot.source}: plot {index + 1} ('{plot.plotname}')"
    if plot.points == 0:
        raise RawFileError(f"{where} holds no points")
    if not np.all(np.isfinite(plot.data)):
        bad = int(np.count_nonzero(~np.isfinite(plot.data)))
        raise RawFileError(f"{where} is garbled, {bad} values are not finite")
    if plot.types[0] == "time":
        time = plot.data[:, 0].real
        if np.any(np.diff(time) < 0):
            raise RawFileError(f"{where} is garbled, its time vector is not monotonic")


def find_plot(plots, names):
    """The last plot that holds every named vector."""
    for plot in reversed(plots):
        if all(plot.has(name) for name in names):
            return plot
    source = plots[0].source if plots else "raw file"
    missing = sorted({name for name in names if not any(plot.has(name) for plot in plots)})
    detail = f"missing {', '.join(missing)}" if missing else "no single plot holds them all"
    raise RawFileError(f"{source}: vectors {', '.join(names)} not found ({detail})")


def load_vectors(path, names):
    """Time and the named vectors from the last plot of a file that holds them all."""
    plot = find_plot(read_raw(path), names)
    if plot.types[0] != "time":
        raise RawFileError(f"{plot.source}: plot '{plot.plotname}' is not a transient")
    if plot.is_complex:
        raise RawFileError(f"{plot.source}: plot '{plot.plotname}' is complex, a transient must be real")
    vectors = {name: plot.vector(name) for name in names}
    vectors["time"] = plot.scale
    return vectors
