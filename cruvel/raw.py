"""Ngspice raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy


HEADER_KEYS = (
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "option",
    "offset",
)

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")

AXIS_NAMES = ("time", "frequency")

SHOWN_NAMES = 20


class RawError(ValueError):
    """A raw file that cannot be read whole."""


@dataclass(frozen=True)
class Plot:
    """One plot of a raw file: its names and vectors."""

    path: Path
    title: str
    plotname: str
    complex: bool
    names: tuple
    vectors: dict

    @property
    def points(self):
        """Number of points of every vector."""
        return len(self.vectors[self.names[0]])

    @property
    def axis(self):
        """The first vector, time or frequency."""
        return self.vectors[self.names[0]]

    def vector(self, name):
        """Return one vector by name, or fail naming the vector and the file."""

        # Look the name up in lower case, as ngspice writes names.
        key = name.strip().lower()
        if key in self.vectors:
            return self.vectors[key]

        # Name the vector, the file and some of the names that are there.
        shown = ", ".join(self.names[:SHOWN_NAMES])
        if len(self.names) > SHOWN_NAMES:
            shown += f", ... ({len(self.names)} in all)"
        raise RawError(f"{self.path}: no vector {key!r} in plot {self.plotname!r} (it has: {shown})")


def read(path):
    """Read a one-plot ngspice raw file, binary or ASCII, real or complex."""

    # Read the whole file.
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file: {error}") from None
    if not content.strip():
        raise RawError(f"{path}: the raw file is empty")

    # Parse the header and then the data in its form.
    header, variables, form, offset = _read_header(path, content)
    points = header["no. points"]
    is_complex = header["flags"] == "complex"
    if form == "binary":
        table = _read_binary(path, content[offset:], points, len(variables), is_complex)
    else:
        table = _read_ascii(path, content[offset:], points, len(variables), is_complex)

    # Reject NaN and infinite values, naming the first one.
    finite = numpy.isfinite(table)
    if not finite.all():
        point, column = numpy.argwhere(~finite)[0][:2]
        raise RawError(f"{path}: vector {variables[column][0]!r} is not finite at point {point}")

    # Split the table into vectors; a complex axis keeps its real part.
    names = tuple(name for name, _ in variables)
    vectors = {}
    for column, name in enumerate(names):
        vectors[name] = numpy.ascontiguousarray(table[:, column])
    axis_name, axis_type = variables[0]
    if is_complex:
        if numpy.any(vectors[axis_name].imag != 0):
            raise RawError(f"{path}: the axis {axis_name!r} has an imaginary part")
        vectors[axis_name] = numpy.ascontiguousarray(vectors[axis_name].real)

    # Check that a time or frequency axis increases strictly.
    if axis_name in AXIS_NAMES or axis_type in AXIS_NAMES:
        steps = numpy.diff(vectors[axis_name])
        if numpy.any(steps <= 0):
            point = int(numpy.flatnonzero(steps <= 0)[0]) + 1
            raise RawError(f"{path}: the axis {axis_name!r} does not increase at point {point}")

    return Plot(path, header["title"], header["plotname"], is_complex, names, vectors)


def _read_header(path, content):
    """Parse the header lines; return them, the variables, the data form and offset."""

    # Walk the lines up to Binary: or Values:.
    header = {}
    variables = []
    position = 0
    form = None
    while form is None:
        if position >= len(content):
            raise RawError(f"{path}: the header ends before a Binary: or Values: line")
        end = content.find(b"\n", position)
        if end < 0:
            end = len(content)
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        # Skip blank lines and stop at the data marker.
        if not line.strip():
            continue
        marker = line.strip().lower()
        if marker in ("binary:", "values:"):
            form = "binary" if marker == "binary:" else "ascii"
            break

        # Read a variable line while the variable list is open.
        if "variables" in header:
            if len(variables) >= header["no. variables"]:
                raise RawError(f"{path}: unexpected line {line!r} after the variable list")
            variables.append(_read_variable(path, line, len(variables)))
            continue

        # Split a header line into its key and value.
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if not separator:
            raise RawError(f"{path}: unreadable header line {line!r}")

        # Open the variable list, which may start on the same line.
        if key == "variables":
            if "no. variables" not in header:
                raise RawError(f"{path}: Variables: comes before No. Variables:")
            header["no. variables"] = _read_count(path, "no. variables", header["no. variables"])
            header["variables"] = True
            if value.strip():
                variables.append(_read_variable(path, value, 0))
            continue

        # Keep a known header line.
        if key not in HEADER_KEYS:
            raise RawError(f"{path}: unknown header line {line!r}")
        header[key] = value.strip()

    # Require every needed line.
    for key in REQUIRED_KEYS + ("variables",):
        if key not in header:
            raise RawError(f"{path}: the header has no {key.capitalize()}: line")

    # Read the count of points.
    header["no. points"] = _read_count(path, "no. points", header["no. points"])
    if header["no. variables"] < 1:
        raise RawError(f"{path}: the plot has no variables")
    if header["no. points"] < 1:
        raise RawError(f"{path}: the plot has no points")
    if len(variables) != header["no. variables"]:
        raise RawError(
            f"{path}: No. Variables: says {header['no. variables']} but {len(variables)} are listed"
        )

    # Read the flags: real or complex.
    flags = header["flags"].lower().split()
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    others = [flag for flag in flags if flag not in ("real", "complex", "padded", "unpadded")]
    if len(kinds) != 1 or others:
        raise RawError(f"{path}: unreadable Flags: line {header['flags']!r}")
    header["flags"] = kinds[0]

    # Refuse duplicate names.
    names = [name for name, _ in variables]
    for name in names:
        if names.count(name) > 1:
            raise RawError(f"{path}: vector {name!r} is listed twice")

    return header, variables, form, position


def _read_count(path, key, text):
    """Parse a count of the header as a whole number."""
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}: {key.capitalize()}: is not a whole number: {text!r}") from None


def _read_variable(path, line, expected):
    """Parse one variable line: index, name, type."""

    # Split into index, name and type; further words (grid=3) are ignored.
    words = line.split()
    if len(words) < 3:
        raise RawError(f"{path}: unreadable variable line {line.strip()!r}")
    try:
        index = int(words[0])
    except ValueError:
        raise RawError(f"{path}: variable line {line.strip()!r} has no index") from None
    if index != expected:
        raise RawError(f"{path}: variable {index} is out of order (expected {expected})")
    return words[1].lower(), words[2].lower()


def _read_binary(path, data, points, count, is_complex):
    """Read binary data: little-endian float64, point after point."""

    # Check the length against the header's counts.
    width = 16 if is_complex else 8
    expected = points * count * width
    if len(data) < expected:
        whole = len(data) // (count * width)
        raise RawError(
            f"{path}: truncated: {len(data)} data bytes for {points} points of {count} variables"
            f" ({expected} needed, {whole} whole points)"
        )
    if len(data) > expected:
        raise RawError(f"{path}: {len(data) - expected} bytes follow the {points} points of the plot")

    # Shape the numbers into a table of points by variables.
    numbers = numpy.frombuffer(data, dtype="<f8").astype(numpy.float64)
    if is_complex:
        pairs = numbers.reshape(points, count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return numbers.reshape(points, count)


def _read_ascii(path, data, points, count, is_complex):
    """Read ASCII data: each point is its index followed by one value per variable."""

    # Split into words and check their number.
    try:
        words = data.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: the ASCII values hold a byte that is not ASCII") from None
    expected = points * (count + 1)
    if len(words) < expected:
        raise RawError(
            f"{path}: truncated: {len(words)} words of values for {points} points of {count} variables"
            f" ({expected} needed)"
        )
    if len(words) > expected:
        raise RawError(f"{path}: {len(words) - expected} words follow the {points} points of the plot")

    # Check the index of each point.
    rows = [words[point * (count + 1):(point + 1) * (count + 1)] for point in range(points)]
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is marked {row[0]!r}")

    # Parse the values, naming the first that does not parse.
    table = numpy.empty((points, count), dtype=numpy.complex128 if is_complex else numpy.float64)
    for point, row in enumerate(rows):
        for column, word in enumerate(row[1:]):
            table[point, column] = _parse_value(path, word, is_complex, point, column)
    return table


def _parse_value(path, word, is_complex, point, column):
    """Parse one ASCII value, a real number or re,im."""

    # Split a complex value at its comma.
    parts = word.split(",") if is_complex else [word]
    if len(parts) != (2 if is_complex else 1):
        raise RawError(f"{path}: value {word!r} at point {point}, variable {column} is not {'re,im' if is_complex else 'a number'}")

    # Parse each part as a float.
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise RawError(f"{path}: value {word!r} at point {point}, variable {column} is not a number") from None
    return complex(numbers[0], numbers[1]) if is_complex else numbers[0]
