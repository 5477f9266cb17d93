import itertools
import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def lookup_key(name):
    key = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,]+)\)", key)
    if voltage:
        return voltage.group(1)
    current = re.fullmatch(r"i\(([^,]+)\)", key)
    if current:
        return current.group(1) + "#branch"
    return key


class Plot:
    def __init__(self, path, name, is_complex, variables, data):
        self.path = path
        self.name = name
        self.is_complex = is_complex
        self.variables = variables
        self.data = data
        self.columns = {}
        for column, (variable, _) in enumerate(variables):
            self.columns.setdefault(lookup_key(variable), column)

    @property
    def names(self):
        return [name for name, _ in self.variables]

    @property
    def points(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return lookup_key(name) in self.columns

    def __getitem__(self, name):
        column = self.columns.get(lookup_key(name))
        if column is None:
            raise RawFileError(
                f"{self.path}: no vector {name} in plot '{self.name}', "
                f"which holds {', '.join(self.names)}")
        values = self.data[:, column]
        # ngspice stores the scale of a complex plot as complex too
        if self.is_complex and self.variables[column][1] in ("time", "frequency"):
            values = values.real
        return values


# HEADER

def read_line(path, content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its 'Binary:' or 'Values:' line (truncated)")
    return content[offset:end].decode("latin-1").rstrip("\r"), end + 1


def whole_number(path, fields, key):
    if key.lower() not in fields:
        raise RawFileError(f"{path}: header has no '{key}:' line")
    text = fields[key.lower()]
    if not text.isdigit():
        raise RawFileError(f"{path}: '{key}: {text}' is not a whole number")
    return int(text)


def read_variables(path, content, offset, count, first_line):
    variables = []
    line = first_line
    while len(variables) < count:
        if not line.strip():
            line, offset = read_line(path, content, offset)
            continue
        words = line.split()
        if words[0].lower() in ("binary:", "values:"):
            raise RawFileError(
                f"{path}: header lists {len(variables)} variables where "
                f"'No. Variables:' gives {count}")
        if len(words) < 3 or words[0] != str(len(variables)):
            raise RawFileError(f"{path}: garbled variable line {line.strip()[:60]!r}")
        variables.append((words[1], words[2].lower()))
        line, offset = read_line(path, content, offset)
    return variables, line, offset


def read_header(path, content, offset):
    fields = {}
    variables = None
    line, offset = read_line(path, content, offset)
    while True:
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon or not key:
            if variables is not None and line.strip()[:1].isdigit():
                raise RawFileError(
                    f"{path}: header lists more variables than "
                    f"'No. Variables:' gives ({len(variables)})")
            raise RawFileError(f"{path}: garbled header line {line.strip()[:60]!r}")
        if key.lower() in ("binary", "values"):
            if variables is None:
                raise RawFileError(f"{path}: header has no 'Variables:' list")
            return fields, variables, key.lower() == "binary", offset
        if key.lower() == "variables":
            count = whole_number(path, fields, "No. Variables")
            if count == 0:
                raise RawFileError(f"{path}: 'No. Variables: 0'")
            variables, line, offset = read_variables(path, content, offset, count, value)
            continue
        fields[key.lower()] = value.strip()
        line, offset = read_line(path, content, offset)


# DATA

def read_binary(path, content, offset, points, width, name):
    count = points * width
    available = len(content) - offset
    if available < 8 * count:
        raise RawFileError(
            f"{path}: plot '{name}' promises {8 * count} bytes of data "
            f"but holds {available} (truncated)")
    data = np.frombuffer(content, dtype="<f8", count=count, offset=offset)
    return data, offset + 8 * count


TOKEN = re.compile(rb"\S+")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_numbers(path, words, is_complex, name, variables):
    width = 2 if is_complex else 1
    parts = [word.split(b",") for word in words]
    if all(len(part) == width for part in parts):
        try:
            return np.array(parts).astype(float).ravel()
        except ValueError:
            pass
    for position, part in enumerate(parts):
        if len(part) != width or not all(is_number(number) for number in part):
            raise RawFileError(
                f"{path}: value {words[position][:30]!r} of point {position // variables} "
                f"in plot '{name}' is not a number")
    return np.array([float(number) for part in parts for number in part])


def read_ascii(path, content, offset, points, variables, is_complex, name):
    per_point = variables + 1
    tokens = list(itertools.islice(TOKEN.finditer(content, offset), points * per_point))
    if len(tokens) < points * per_point:
        raise RawFileError(
            f"{path}: plot '{name}' holds {len(tokens) // per_point} of its {points} points (truncated)")
    end = tokens[-1].end() if tokens else offset
    if end == len(content):
        raise RawFileError(f"{path}: plot '{name}' ends in the middle of a value (truncated)")
    words = [token.group() for token in tokens]
    for point, index in enumerate(words[0::per_point]):
        if index != str(point).encode():
            raise RawFileError(f"{path}: point {point} of plot '{name}' is numbered {index[:20]!r}")
    del words[0::per_point]
    return parse_numbers(path, words, is_complex, name, variables), end


# PLOTS

def read_plot(path, content, offset):
    fields, variables, binary, offset = read_header(path, content, offset)
    points = whole_number(path, fields, "No. Points")
    name = fields.get("plotname", "")
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: 'Flags: {fields.get('flags', '')}' names neither real nor complex")
    width = len(variables) * (2 if is_complex else 1)
    if binary:
        values, offset = read_binary(path, content, offset, points, width, name)
    else:
        values, offset = read_ascii(path, content, offset, points, len(variables), is_complex, name)
    data = values.reshape(points, width)
    if is_complex:
        data = data[:, 0::2] + 1j * data[:, 1::2]
    return Plot(path, name, is_complex, variables, data), offset


def read(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from None
    if not content.strip():
        raise RawFileError(f"{path}: file is empty")
    plots = []
    offset = 0
    while True:
        plot, offset = read_plot(path, content, offset)
        plots.append(plot)
        rest = content[offset:].lstrip()
        if not rest:
            return plots
        if not rest.startswith((b"Title:", b"Plotname:")):
            raise RawFileError(
                f"{path}: {len(rest)} bytes follow plot '{plot.name}' that start no plot "
                f"(is 'No. Points: {plot.points}' right?)")
        offset = len(content) - len(rest)


def read_vectors(path, names):
    plots = read(path)
    for plot in plots:
        if all(name in plot for name in names):
            return [plot[name] for name in names]
    missing = [name for name in names if name not in plots[0]]
    raise RawFileError(
        f"{path}: no vector{'s' if len(missing) > 1 else ''} {', '.join(missing)} in plot '{plots[0].name}', "
        f"which holds {', '.join(plots[0].names)}")
