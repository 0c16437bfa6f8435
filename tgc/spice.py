import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import DataError, MissingFigureError, MissingFileError, SimulationError

KIT = "ihp-sg13g2"

# LOG CHECKS

# A figure printed as "error = 0.3" is a result, not an ngspice error line.
_ERROR_LINE = re.compile(r"^\s*error\b(?!\s*=)", re.IGNORECASE)

_FAILURE_TEXTS = (
    "Transient op",
    "simulation(s) aborted",
    "Timestep too small",
)


def check_log(text):
    """Raise SimulationError if an ngspice log shows a failure.

    A failure is a line that starts with the word 'error' (any case, not a
    figure such as 'error = 0.3' or 'error_db = 0.3'), a fallback to a
    transient operating point ('Transient op'), 'simulation(s) aborted', or
    'Timestep too small' (as in 'doAnalyses: TRAN:  Timestep too small').
    """
    if not isinstance(text, str):
        raise DataError("log must be text")
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if _ERROR_LINE.match(line):
            problems.append(f"line {number}: {line.strip()}")
            continue
        for marker in _FAILURE_TEXTS:
            if marker.lower() in line.lower():
                problems.append(f"line {number}: {line.strip()}")
                break
    if problems:
        raise SimulationError("ngspice log shows a failure:\n" + "\n".join(problems[:20]))


def run_ngspice(deck_path, cwd, timeout_count=None):
    """Run 'ngspice -b deck' in cwd and return the log (stdout and stderr).

    The caller puts the kit's .spiceinit in cwd. PDK is set to ihp-sg13g2
    for the run whatever the environment holds, because the kit's
    .spiceinit finds its OSDI models through $PDK and machines here may
    export another kit. Raises SimulationError when ngspice exits non-zero
    or check_log finds a failure.

    timeout_count is reserved. A run is bounded inside its deck by
    ngspice's own iteration limits (.options itl1, itl4), so any value other
    than None raises instead of being ignored.
    """
    if timeout_count is not None:
        raise SimulationError(
            "timeout_count is not supported; bound the run in the deck with .options itl1/itl4"
        )
    cwd = Path(cwd)
    if not cwd.is_dir():
        raise MissingFileError(f"run folder not found: {cwd}")
    deck = Path(deck_path)
    deck_full = deck if deck.is_absolute() else cwd / deck
    if not deck_full.is_file():
        raise MissingFileError(f"deck not found: {deck_full}")
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")

    environment = dict(os.environ)
    environment["PDK"] = KIT
    result = subprocess.run(
        [program, "-b", str(deck_full)],
        cwd=cwd,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log = result.stdout
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_full}:\n{tail}")
    check_log(log)
    return log


# RESULT DICTS


class StrictDict(dict):
    """A dict whose missing keys raise MissingFigureError, from [] and get() alike.

    get() with an explicit default behaves as usual.
    """

    kind = "entry"
    _no_default = object()

    def __missing__(self, key):
        raise MissingFigureError(f"{self.kind} {key!r} not found; present: {', '.join(self)}")

    def get(self, key, default=_no_default):
        if key in self:
            return self[key]
        if default is self._no_default:
            return self.__missing__(key)
        return default


class Vectors(StrictDict):
    kind = "vector"


class Figures(StrictDict):
    kind = "figure"


# WRDATA FILES


def _parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise DataError(f"{where}: cannot parse number {token!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: non-finite value {token!r}")
    return value


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ngspice 45 writes one header line of names, then one row a point. The
    first column is the scale (frequency, time, or the first vector of an
    op plot). A real vector takes one column. A complex vector takes two
    adjacent columns under the same name, real part then imaginary part,
    and the scale is written as its real part only. A vector named twice in
    one wrdata command therefore cannot be told from a complex vector by
    the header alone; a pair of equal, non-zero columns is rejected as such
    a duplicate.

    Returns a dict from vector name to a numpy array (complex for complex
    vectors), the scale included. A missing name raises
    MissingFigureError, a ValueError and a KeyError.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingFileError(f"wrdata file not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise DataError(f"{path}: no header line of names (set wr_vecnames before wrdata)")

    # group columns into vectors
    scale_name = header[0]
    groups = [(scale_name, [0])]
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            groups.append((name, [column, column + 1]))
            column += 2
        else:
            groups.append((name, [column]))
            column += 1
    seen = set()
    for name, _ in groups:
        if name in seen:
            hint = " (set wr_singlescale before wrdata)" if name == scale_name else ""
            raise DataError(f"{path}: vector {name!r} appears more than once{hint}")
        seen.add(name)

    rows = lines[1:]
    if not rows:
        raise DataError(f"{path}: header but no data rows")
    data = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows):
        where = f"{path} row {index + 2}"
        if len(fields) != len(header):
            raise DataError(f"{where}: {len(fields)} fields, header has {len(header)}")
        data[index] = [_parse_number(token, where) for token in fields]

    vectors = Vectors()
    for name, columns in groups:
        if len(columns) == 1:
            vectors[name] = data[:, columns[0]].copy()
            continue
        real = data[:, columns[0]]
        imaginary = data[:, columns[1]]
        if np.array_equal(real, imaginary) and np.any(real != 0):
            raise DataError(
                f"{path}: vector {name!r} has two equal columns; "
                "a real vector written twice cannot be told from a complex one"
            )
        vectors[name] = real + 1j * imaginary
    return vectors


# FIGURES IN LOGS


_FIGURE_LINE = re.compile(
    r"^\s*(?P<name>[A-Za-z_][^\s=]*)\s*=\s*(?P<value>\S+)"
    r"(?P<rest>(?:\s+[A-Za-z_]+=\s*\S+)*)\s*$"
)


def parse_figures(text):
    """Read 'name = number' lines (echo, print and meas output) into a dict.

    A meas line may carry trailing pairs such as 'targ= .. trig= ..' or
    'at= ..', which are dropped. Lines of any other form are skipped. A
    line of this form whose value is not a finite number (a complex print,
    'nan', 'failed') raises, and so does a name given twice with different
    values or a text with no figure at all. The returned dict raises
    MissingFigureError (a ValueError and a KeyError) for a missing name.
    """
    if not isinstance(text, str):
        raise DataError("figures must be read from text")
    figures = Figures()
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group("name")
        value = _parse_number(match.group("value"), f"line {number} ({name})")
        if name in figures and figures[name] != value:
            raise DataError(f"figure {name!r} given twice: {figures[name]!r} and {value!r}")
        figures[name] = value
    if not figures:
        raise DataError("no 'name = number' figure found in the text")
    return figures


# ASCII RAW FILES


def read_raw_ascii(path):
    """Read the first plot of an ngspice rawfile written with filetype=ascii.

    Returns a dict from vector name to a numpy array (complex where the
    plot is complex). Raises on a missing file, a missing section, a
    short or garbled value list, or a duplicate name.
    """
    items = read_raw_ascii_items(path)
    names = [name for name, _ in items]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a vector name repeats; read it with read_raw_ascii_items")
    vectors = Vectors()
    for name, values in items:
        vectors[name] = values
    return vectors


def read_raw_ascii_items(path):
    """As read_raw_ascii, but a list of (name, array) pairs that keeps repeated names.

    ngspice gives one noise source per OSDI noise term, and a device with
    two terms of one kind writes the same name twice, so a noise plot can
    hold repeated names that are still separate sources.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingFileError(f"rawfile not found: {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: no variable or point count in the header") from None
    is_complex = "complex" in header.get("flags", "").lower()
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise DataError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise DataError(f"{path}: {len(names)} variables read, {count} declared")
    try:
        start = lines.index("Values:", index)
    except ValueError:
        raise DataError(f"{path}: no Values section") from None
    tokens = " ".join(lines[start + 1:]).split()
    width = count + 1
    if len(tokens) < points * width:
        raise DataError(f"{path}: {len(tokens)} values, {points * width} expected")
    columns = [[] for _ in range(count)]
    for point in range(points):
        row = tokens[point * width:(point + 1) * width]
        for column, token in enumerate(row[1:]):
            if is_complex:
                real, _, imaginary = token.partition(",")
                value = complex(_parse_number(real, str(path)), _parse_number(imaginary or "0", str(path)))
            else:
                value = _parse_number(token, str(path))
            columns[column].append(value)
    return [(name, np.array(values)) for name, values in zip(names, columns)]
