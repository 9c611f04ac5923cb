"""Readers for ngspice's Touchstone and wrdata files"""

import dataclasses
import math
import pathlib

import numpy as np

from acaprim.rf.sweep import MeasurementError, frequencies

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


@dataclasses.dataclass
class SParameters:
    """A two-port's S-matrix at each frequency: s[i, row, column] with ports numbered from 0."""

    path: pathlib.Path
    frequency: np.ndarray
    s: np.ndarray
    reference_ohms: float

    def parameter(self, name):
        """One parameter over the sweep, by its name (S11, S21, S12 or S22)."""
        if len(name) != 3 or name[0] not in "sS" or name[1:] not in ("11", "21", "12", "22"):
            raise MeasurementError(f"{name} is not an S-parameter of a two-port")
        return self.s[:, int(name[1]) - 1, int(name[2]) - 1]


@dataclasses.dataclass
class Table:
    """Vectors from one wrdata file, all on one scale; a complex vector is held as complex."""

    path: pathlib.Path
    scale: np.ndarray
    vectors: list
    names: list

    def vector(self, name=None):
        """A vector by name, or the only vector when no name is given."""
        if name is None:
            if len(self.vectors) != 1:
                raise MeasurementError(f"{self.path} holds {len(self.vectors)} vectors: name the one to use")
            return self.vectors[0]
        wanted = name.lower()
        found = [index for index, known in enumerate(self.names) if known.lower() == wanted]
        if len(found) != 1:
            raise MeasurementError(f"{self.path} holds no single vector named {name} (it holds {', '.join(self.names)})")
        return self.vectors[found[0]]


def lines_of(path):
    """The lines of a file that must exist and hold something."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    return path, text.splitlines()


def numbers(words, path, number):
    """The words of one data line as finite floats."""
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number} holds {word}")
        values.append(value)
    return values


def option_line(words, path, number):
    """(frequency unit, format, reference ohms) from a Touchstone option line.

    The options may come in any order and each may be left out, but a word that is no option, an option
    given twice or an R without its value fails.
    """
    found = {}
    words = [word.lower() for word in words]
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            kind, value = "frequency unit", UNITS[word]
        elif word in FORMATS:
            kind, value = "format", word
        elif word == "s":
            kind, value = "parameter", word
        elif word in ("y", "z", "h", "g"):
            raise MeasurementError(f"{path} line {number} holds {word.upper()}-parameters, not S-parameters")
        elif word == "r":
            if index + 1 == len(words):
                raise MeasurementError(f"{path} line {number}: R is not followed by a reference resistance")
            index += 1
            kind, value = "reference resistance", numbers([words[index]], path, number)[0]
        else:
            raise MeasurementError(f"{path} line {number}: option '{word}' is not Touchstone")
        if kind in found:
            raise MeasurementError(f"{path} line {number} gives the {kind} twice")
        found[kind] = value
        index += 1

    ohms = found.get("reference resistance", 50.0)
    if not ohms > 0:
        raise MeasurementError(f"{path} line {number}: reference resistance {ohms} is not above 0")
    return found.get("frequency unit", 1e9), found.get("format", "ma"), ohms


def complex_pairs(values, form):
    """Complex values from (real, imaginary), (magnitude, degrees) or (dB, degrees) pairs."""
    first, second = np.asarray(values[0::2]), np.asarray(values[1::2])
    if form == "ri":
        return first + 1j * second
    magnitude = first if form == "ma" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.radians(second))


def read_touchstone(path):
    """A two-port Touchstone v1 file such as ngspice's wrs2p writes (# Hz S RI R 50, nine columns a row)."""
    path, lines = lines_of(path)
    options, rows = None, []

    # read the option line, then one frequency a row
    for number, line in enumerate(lines, start=1):
        words = line.split("!", 1)[0].split()
        if not words:
            continue
        if words[0].startswith("#"):
            if options is not None:
                raise MeasurementError(f"{path} line {number} is a second option line")
            options = option_line([words[0][1:], *words[1:]] if words[0] != "#" else words[1:], path, number)
            continue
        if options is None:
            raise MeasurementError(f"{path} line {number} holds data before the option line")
        if len(words) != 9:
            state = "is truncated" if len(words) < 9 else "is too long"
            raise MeasurementError(f"{path} line {number} {state}: {len(words)} columns where a two-port has 9")
        rows.append(numbers(words, path, number))

    if options is None:
        raise MeasurementError(f"{path} has no option line")
    if not rows:
        raise MeasurementError(f"{path} holds no data rows")

    # build the matrices; a two-port row runs S11 S21 S12 S22
    unit, form, ohms = options
    table = np.array(rows)
    sweep = frequencies(table[:, 0] * unit, f"frequency in {path}")
    pairs = np.array([complex_pairs(row[1:], form) for row in table])
    matrices = np.empty((len(rows), 2, 2), dtype=complex)
    matrices[:, 0, 0], matrices[:, 1, 0], matrices[:, 0, 1], matrices[:, 1, 1] = pairs.T
    return SParameters(path, sweep, matrices, ohms)


def header_layout(words, path):
    """(names, complex flags) from the header that ngspice writes when wr_vecnames is set."""
    scale, names, flags, index = words[0], [], [], 0
    while index < len(words):
        if words[index] != scale or index + 1 >= len(words):
            raise MeasurementError(f"{path} header '{' '.join(words)}' does not follow wrdata's layout")
        name = words[index + 1]
        is_complex = index + 2 < len(words) and words[index + 2] == name and (
            index + 3 == len(words) or words[index + 3] == scale)
        names.append(name)
        flags.append(is_complex)
        index += 3 if is_complex else 2
    return names, flags


def read_wrdata(path, complex_values=None):
    """Vectors from an ngspice wrdata file.

    Each vector takes its own scale column and one value column, or two when complex (real, imaginary).
    Without a wr_vecnames header the file cannot tell, so complex_values must say; the vectors are then
    named 1, 2 and so on.
    """
    path, lines = lines_of(path)
    first = lines[0].split()
    names = flags = None
    start = 0

    # take the layout from the header when there is one
    try:
        float(first[0])
    except (ValueError, IndexError):
        names, flags = header_layout(first, path)
        if complex_values is not None and any(flag != complex_values for flag in flags):
            raise MeasurementError(f"{path} header does not match complex_values={complex_values}")
        start = 1

    # read the rows; ngspice ends the file with one blank line, and a blank line inside one means a second sweep
    rows, ended = [], None
    for number, line in enumerate(lines[start:], start=start + 1):
        words = line.split()
        if not words:
            ended = ended or number
            continue
        if ended:
            raise MeasurementError(f"{path} line {number} follows a blank line at line {ended}: more than one sweep")
        rows.append((number, numbers(words, path, number)))
    if not rows:
        raise MeasurementError(f"{path} holds no data rows")

    # every row as wide as the layout
    if flags is None:
        width = 3 if complex_values else 2
        columns = len(rows[0][1])
        if columns % width:
            raise MeasurementError(f"{path} has {columns} columns, which is no whole number of "
                                   f"{'complex' if complex_values else 'real'} vectors")
        flags = [bool(complex_values)] * (columns // width)
        names = [str(index + 1) for index in range(len(flags))]
    expected = sum(3 if flag else 2 for flag in flags)
    for number, row in rows:
        if len(row) != expected:
            state = "is truncated" if len(row) < expected else "is too long"
            raise MeasurementError(f"{path} line {number} {state}: {len(row)} columns where {expected} are expected")

    # split into vectors, each on the same scale
    table = np.array([row for _, row in rows])
    scale, vectors, column = table[:, 0], [], 0
    for name, flag in zip(names, flags):
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}: the scale of {name} differs from the first scale")
        values = table[:, column + 1]
        if flag:
            values = values + 1j * table[:, column + 2]
        vectors.append(values)
        column += 3 if flag else 2
    return Table(path, scale, vectors, names)
