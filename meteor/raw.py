"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeteorError


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    vectors: dict = field(repr=False)
    path: str = ""

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __contains__(self, key):
        return self._find(key) is not None

    def __getitem__(self, key):
        name = self._find(key)
        if name is None:
            raise MeteorError(f"{self.path}: no vector {key!r} in plot {self.name!r} (it has {', '.join(self.names)})")
        return self.vectors[name]

    def _find(self, key):
        for candidate in spellings(key):
            if candidate in self.vectors:
                return candidate
        return None


def spellings(key):
    """Names under which ngspice may have written a vector asked for as key."""
    key = key.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", key)
    if branch:
        return [f"i({branch[1]})", key]
    current = re.fullmatch(r"i\((.+)\)", key)
    if current:
        return [key, f"{current[1]}#branch"]
    if re.fullmatch(r"v\(.+\)", key) or key.startswith("@"):
        return [key]
    return [f"v({key})", key]


def read(path, plot=0):
    """One plot of a raw file, by position or by a word of its plot name (for example "transient")."""
    plots = read_plots(path)
    if isinstance(plot, int):
        if plot >= len(plots):
            raise MeteorError(f"{path}: has {len(plots)} plot(s), no plot {plot}")
        return plots[plot]
    for candidate in plots:
        if plot.lower() in candidate.name.lower():
            return candidate
    raise MeteorError(f"{path}: no plot named like {plot!r} (plots: {', '.join(p.name for p in plots)})")


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise MeteorError(f"{path}: raw file not found")
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _read_plot(data, offset, str(path))
        plots.append(plot)
    if not plots:
        raise MeteorError(f"{path}: empty raw file")
    return plots


def _read_plot(data, offset, path):
    header, offset, binary = _header_text(data, offset, path)
    fields, variables = _parse_header(header, path)
    count, points = fields["variables"], fields["points"]
    is_complex = "complex" in fields["flags"]
    width = 2 if is_complex else 1
    if binary:
        size = count * points * width * 8
        if len(data) - offset < size:
            raise MeteorError(f"{path}: truncated, {len(data) - offset} data bytes where the header needs {size}")
        values = np.frombuffer(data, dtype="<f8", count=count * points * width, offset=offset).reshape(points, count * width)
        offset += size
    else:
        values, offset = _ascii_values(data, offset, count, points, is_complex, path)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    vectors = {name: values[:, index].copy() for index, name in enumerate(variables)}
    if is_complex:
        vectors[variables[0]] = vectors[variables[0]].real
    return Plot(fields["title"], fields["plotname"], is_complex, variables, vectors, path), offset


def _header_text(data, offset, path):
    found = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M).search(data, offset)
    if not found:
        raise MeteorError(f"{path}: garbled raw file, no 'Binary:' or 'Values:' line after the header")
    try:
        text = data[offset:found.start()].decode("ascii")
    except UnicodeDecodeError:
        raise MeteorError(f"{path}: garbled raw file, the header is not text") from None
    return text, found.end(), found[1] == b"Binary"


def _parse_header(text, path):
    fields, lines = {}, text.splitlines()
    keys = {"title": "title", "plotname": "plotname", "flags": "flags", "no. variables": "variables", "no. points": "points"}
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        if key.strip().lower() == "variables" and colon:
            break
        if key.strip().lower() in keys:
            fields[keys[key.strip().lower()]] = value.strip()
    else:
        raise MeteorError(f"{path}: garbled raw file, no 'Variables:' list")
    for key in ("plotname", "flags", "variables", "points"):
        if key not in fields:
            raise MeteorError(f"{path}: garbled raw file, header has no {key!r} field")
    fields.setdefault("title", "")
    try:
        fields["variables"], fields["points"] = int(fields["variables"]), int(fields["points"])
    except ValueError:
        raise MeteorError(f"{path}: garbled raw file, counts {fields['variables']!r} and {fields['points']!r}") from None
    flags = fields["flags"].lower().split()
    if not ({"real", "complex"} & set(flags)) or "unpadded" in flags:
        raise MeteorError(f"{path}: unsupported raw flags {fields['flags']!r}")
    fields["flags"] = flags
    variables = []
    for line in lines[position:position + fields["variables"]]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(variables)):
            raise MeteorError(f"{path}: garbled raw file, variable line {line!r}")
        variables.append(words[1].lower())
    if len(variables) != fields["variables"] or fields["variables"] < 1:
        raise MeteorError(f"{path}: garbled raw file, {len(variables)} variable lines for {fields['variables']} variables")
    if fields["points"] < 1:
        raise MeteorError(f"{path}: raw file holds no points")
    return fields, variables


def _ascii_values(data, offset, count, points, is_complex, path):
    """Values of an ASCII plot: each point is its index and then one value per variable."""
    tokens, words = [], re.compile(rb"\S+")
    need = points * (count + 1)
    for found in words.finditer(data, offset):
        tokens.append(found[0])
        offset = found.end()
        if len(tokens) == need:
            break
    if len(tokens) < need:
        raise MeteorError(f"{path}: truncated, {len(tokens)} ASCII values where the header needs {need}")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        if [int(index) for index in table[:, 0]] != list(range(points)):
            raise ValueError
        if is_complex:
            pairs = [[float(part) for part in item.split(b",")] for item in table[:, 1:].ravel()]
            values = np.array(pairs, dtype=float).reshape(points, 2 * count)
        else:
            values = np.array([[float(item) for item in row] for row in table[:, 1:]])
    except ValueError:
        raise MeteorError(f"{path}: garbled ASCII values") from None
    return values, offset
