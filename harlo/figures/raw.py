"""Reader of the raw files that ngspice writes, binary or ascii, real or complex."""

import cmath
import os
import re
import sys
from array import array

DATA_MARKER = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M)
KINDS = ("real", "complex")

# Python's float() also takes digit groups such as 1_000 and surrounding
# blanks, which ngspice never writes, so each ascii number must match this.
NUMBER = re.compile(rb"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)", re.I)


class RawError(ValueError):
    """The raw file is missing or cannot be read."""


def header_number(path, fields, key):
    text = fields.get(key)
    if text is None:
        raise RawError(f"{path}: the header has no '{key}:' line")
    try:
        number = int(text)
    except ValueError:
        raise RawError(f"{path}: '{key}: {text}' is not a whole number") from None
    if number < 1:
        raise RawError(f"{path}: '{key}: {text}' is not positive")
    return number


def parse_header(path, header):
    """(vector names in lower case, number of points, 'real' or 'complex') from the text before Binary: or Values:."""
    fields, variables = {}, None
    for line in header.splitlines():
        if not line.strip():
            continue
        if variables is not None:
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {line!r} is not 'key: value'")
        if key.strip() == "Variables":
            variables = [value.split()] if value.strip() else []
        else:
            fields[key.strip()] = value.strip()

    kind = fields.get("Flags")
    if kind is None:
        raise RawError(f"{path}: the header has no 'Flags:' line")
    if kind not in KINDS:
        raise RawError(f"{path}: flags {kind!r} are neither 'real' nor 'complex'")
    count = header_number(path, fields, "No. Variables")
    points = header_number(path, fields, "No. Points")
    if variables is None:
        raise RawError(f"{path}: the header has no 'Variables:' section")
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} variable lines for 'No. Variables: {count}'")

    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawError(f"{path}: variable line {index} reads {' '.join(entry)!r}")
        names.append(entry[1].lower())
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a vector name appears twice")
    return names, points, kind


def binary_values(path, data, count, points, kind="real"):
    """The doubles of the data section; a complex value is its real and its imaginary part in turn."""
    parts = 2 if kind == "complex" else 1
    size = 8 * parts * count * points
    if len(data) < size:
        raise RawError(f"{path} is truncated: {len(data)} bytes of data where {points} points "
                       f"of {count} {kind} vectors take {size}")
    if len(data) > size:
        raise RawError(f"{path} holds {len(data)} bytes of data, more than the {points} points "
                       f"of {count} {kind} vectors declared take ({size})")
    values = array("d")
    values.frombytes(data)
    if sys.byteorder == "big":
        values.byteswap()
    return values


def ascii_number(token):
    if not NUMBER.fullmatch(token):
        raise ValueError(token)
    return float(token)


def ascii_values(path, data, names, points, kind="real"):
    """The doubles of the data section, laid out as binary_values lays them out."""
    count = len(names)
    tokens = data.split()
    size = (count + 1) * points
    if len(tokens) < size:
        raise RawError(f"{path} is truncated: {len(tokens)} numbers where {points} points "
                       f"of {count} vectors take {size}")
    if len(tokens) > size:
        raise RawError(f"{path} holds {len(tokens)} numbers, more than the {points} points "
                       f"of {count} vectors declared take ({size})")

    values = array("d")
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point).encode():
            raise RawError(f"{path}: point {point} is numbered {row[0].decode(errors='replace')!r}")
        for name, token in zip(names, row[1:]):
            try:
                if kind == "complex":
                    real, comma, imaginary = token.partition(b",")
                    if not comma:
                        raise ValueError(token)
                    values.extend((ascii_number(real), ascii_number(imaginary)))
                else:
                    values.append(ascii_number(token))
            except ValueError:
                form = "'re,im'" if kind == "complex" else "a real number"
                raise RawError(f"{path}: {name} at point {point} reads "
                               f"{token.decode(errors='replace')!r}, not {form}") from None
    return values


def read_raw(path, kinds=KINDS):
    """{name: values} of every vector of an ngspice raw file, names in lower case.

    The values are floats for real data and complex numbers for complex data,
    the scale included; a file whose flags are not among kinds is refused.
    """
    try:
        with open(path, "rb") as raw:
            content = raw.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    if not content:
        raise RawError(f"{path} is empty")

    marker = DATA_MARKER.search(content)
    if not marker:
        raise RawError(f"{path} has no 'Binary:' or 'Values:' line")
    try:
        header = content[:marker.start()].decode()
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header is not text") from None
    names, points, kind = parse_header(path, header)
    if kind not in kinds:
        raise RawError(f"{path} holds {kind} data where {' or '.join(kinds)} data is wanted")

    data = content[marker.end():]
    if marker.group(1) == b"Binary":
        values = binary_values(path, data, len(names), points, kind)
    else:
        values = ascii_values(path, data, names, points, kind)
    if kind == "complex":
        numbers = [complex(real, imaginary) for real, imaginary in zip(values[0::2], values[1::2])]
    else:
        numbers = values
    vectors = {name: numbers[index::len(names)] for index, name in enumerate(names)}

    if not all(map(cmath.isfinite, values)):
        for name, trace in vectors.items():
            for point, value in enumerate(trace):
                if not cmath.isfinite(value):
                    raise RawError(f"{path}: {name} is {value} at point {point}")
    return vectors


def read_run(folder, name, kinds, required):
    """The vectors of FOLDER/name, of one of kinds; every vector in required must be there."""
    if not os.path.isdir(folder):
        raise RawError(f"no run folder {folder}")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise RawError(f"no {name} in {folder}")
    vectors = read_raw(path, kinds=kinds)
    missing = [vector for vector in required if vector not in vectors]
    if missing:
        raise RawError(f"{path} has no vector {', '.join(missing)}")
    return vectors
