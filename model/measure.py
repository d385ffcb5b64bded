"""Measurement code shared by the Geodrop benches.

Benches print their figures as ``name = number`` lines and write swept
curves with ngspice ``wrdata``.  Every function here refuses missing, NaN,
infinite or garbled input with a ValueError (FileNotFoundError for a missing
file) instead of returning a number that looks valid: a dead operating point
must void a figure, never pass as one.

Units: voltages in V come in, windows, spans and steps go out in mV.
"""

from __future__ import annotations

import math
import numbers
import re
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

N_CODES = 64  # six trim bits: codes 0..63
MID_CODE = 32  # 100000

# A plain decimal number as ngspice prints it ("1.65", "-2.5e-04").  Python's
# float() also takes "1_000", "nan" and "inf"; none of those is a figure.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# "name = rest" at the start of a line; a name may hold dots (BENCH.NAME).
_FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)")


def parse_number(text: str, what: str = "value") -> float:
    """Read one finite decimal number from a string, or raise ValueError."""
    if not isinstance(text, str):
        raise ValueError(f"{what}: expected a string holding a number, got {text!r}")
    s = text.strip()
    if not _NUMBER.fullmatch(s):
        raise ValueError(f"{what}: {text!r} is not a number")
    x = float(s)
    if not math.isfinite(x):
        raise ValueError(f"{what}: {text!r} is not a finite number")
    return x


def finite_float(value, what: str = "value") -> float:
    """One finite real number (int, float, numpy scalar), else ValueError.

    None, bool, strings and NaN or infinite values are refused.
    """
    if value is None:
        raise ValueError(f"{what} is missing (None)")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what}: expected a real number, got {value!r}")
    x = float(value)
    if not math.isfinite(x):
        raise ValueError(f"{what} is not finite: {x!r}")
    return x


def finite_array(values, what: str = "values", min_len: int = 1) -> np.ndarray:
    """A 1-D float array of finite real numbers, at least min_len long."""
    if values is None:
        raise ValueError(f"{what} is missing (None)")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what}: expected a sequence of numbers, got a string {values!r}")
    if isinstance(values, np.ndarray):
        if values.dtype.kind not in "fiu":
            raise ValueError(f"{what}: expected real numbers, got an array of dtype {values.dtype}")
        arr = values.astype(float)
    else:
        try:
            items = list(values)
        except TypeError:
            raise ValueError(f"{what}: expected a sequence of numbers, got {values!r}") from None
        arr = np.array([finite_float(v, f"{what}[{i}]") for i, v in enumerate(items)], dtype=float)
    if arr.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D sequence, got shape {arr.shape}")
    if arr.size < min_len:
        raise ValueError(f"{what}: need at least {min_len} values, got {arr.size}")
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        raise ValueError(f"{what}: value at index {int(bad[0])} is not finite ({arr[bad[0]]!r})")
    return arr


def window_mv(volts: Sequence[float]) -> float:
    """Peak-to-peak of a sweep in mV: (max(v) - min(v)) * 1000.

    Needs at least 2 values, all finite (a NaN is a dead point and raises).
    """
    v = finite_array(volts, "window_mv volts", min_len=2)
    return float((v.max() - v.min()) * 1e3)


def _trim_curve(vout_by_code, mid: int) -> np.ndarray:
    v = finite_array(vout_by_code, "vout_by_code", min_len=2)
    if v.size != N_CODES:
        raise ValueError(f"vout_by_code: need {N_CODES} outputs (codes 0..63), got {v.size}")
    if isinstance(mid, bool) or not isinstance(mid, numbers.Integral) or not 0 <= mid < v.size:
        raise ValueError(f"mid must be an integer code in 0..{v.size - 1}, got {mid!r}")
    return v


def spans_mv(vout_by_code: Sequence[float], mid: int = MID_CODE) -> tuple[float, float]:
    """Trim reach below and above the mid-code output, in mV.

    vout_by_code holds the 64 outputs, index = code.
      span_down_mv = (v[mid] - min(v)) * 1000
      span_up_mv   = (max(v) - v[mid]) * 1000
    Using min and max (not v[0] and v[63]) keeps the spans true for a curve
    that is not monotonic; check that separately with is_monotonic().
    """
    v = _trim_curve(vout_by_code, mid)
    return float((v[mid] - v.min()) * 1e3), float((v.max() - v[mid]) * 1e3)


def is_monotonic(values: Sequence[float], strict: bool = False) -> bool:
    """True if the sequence never reverses direction.

    Non-strict: all steps >= 0 or all steps <= 0 (a flat step is allowed).
    strict=True: all steps > 0 or all steps < 0.
    """
    d = np.diff(finite_array(values, "is_monotonic values", min_len=2))
    if strict:
        return bool(np.all(d > 0) or np.all(d < 0))
    return bool(np.all(d >= 0) or np.all(d <= 0))


def step_max_mv(vout_by_code: Sequence[float]) -> float:
    """Largest |v[k+1] - v[k]| between adjacent codes, in mV (either sign)."""
    v = finite_array(vout_by_code, "vout_by_code", min_len=2)
    return float(np.max(np.abs(np.diff(v))) * 1e3)


def in_window(value, lo, hi) -> bool:
    """lo <= value <= hi (inclusive).  Benches use it to void a dead operating
    point.  A missing or non-finite value or bound raises; so does lo > hi."""
    x = finite_float(value, "in_window value")
    a = finite_float(lo, "in_window lo")
    b = finite_float(hi, "in_window hi")
    if a > b:
        raise ValueError(f"in_window: lo {a!r} is above hi {b!r}")
    return a <= x <= b


def parse_figures(text: str, names: Iterable[str] | None = None) -> dict[str, float]:
    """Read ``name = number`` lines of ngspice output into a dict of floats.

    A figure line is ``name = rest`` at the start of the line (after leading
    blanks and an optional opening double quote, which ngspice's echo prints
    around a multi-valued vector).  With names=None every such line whose name
    is a plain identifier (letters, digits, '_', '.') is a figure; with names
    given only those names are, and each of them must be present.

    Raises ValueError when a figure line's number is empty, garbled, NaN or
    infinite (never skipped), when a figure is printed twice, or when a named
    figure is missing.  Other lines (ngspice notes, "v(out) = ..." from print,
    "Doing analysis at TEMP = ...") are ignored.
    """
    if text is None:
        raise ValueError("parse_figures: text is missing (None)")
    if not isinstance(text, str):
        raise ValueError(f"parse_figures: expected text, got {type(text).__name__}")
    wanted = None if names is None else set(names)
    figures: dict[str, float] = {}
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith('"'):
            line = line[1:].rstrip('"').strip()
        m = _FIGURE_LINE.fullmatch(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2)
        if wanted is not None and name not in wanted:
            continue
        value = parse_number(rest, f"figure {name!r} (line {lineno}: {raw.strip()!r})")
        if name in figures:
            raise ValueError(f"figure {name!r} printed twice (again at line {lineno})")
        figures[name] = value
    if wanted is not None:
        missing = sorted(wanted - figures.keys())
        if missing:
            raise ValueError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def read_wrdata(path, ncols: int, header: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Read an ngspice ``wrdata`` file: whitespace-separated columns x y x y ...

    ncols is the number of columns in the file (even: one x, y pair for each
    written vector).  header=True skips a first line of vector names (ngspice
    with ``set wr_vecnames``).  Blank lines are skipped.

    Returns (x, y): x is the first column, shape (n,); y holds the value
    columns, shape (n, ncols // 2), y[:, j] for the j-th vector.  The x column
    of every pair must equal the first one (one shared sweep).

    Raises FileNotFoundError for a missing file and ValueError for a file with
    no data rows, a row with the wrong number of columns, a garbled, NaN or
    infinite number, or x columns that disagree.
    """
    if isinstance(ncols, bool) or not isinstance(ncols, numbers.Integral) or ncols < 2 or ncols % 2:
        raise ValueError(f"read_wrdata: ncols must be an even integer >= 2, got {ncols!r}")
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"wrdata file not found: {p}")
    lines = p.read_text().splitlines()
    first = 0
    if header:
        while first < len(lines) and not lines[first].strip():
            first += 1
        first += 1  # the names line
    rows = []
    for lineno in range(first, len(lines)):
        tokens = lines[lineno].split()
        if not tokens:
            continue
        if len(tokens) != ncols:
            raise ValueError(
                f"{p}:{lineno + 1}: expected {ncols} columns, got {len(tokens)}: {lines[lineno].strip()!r}"
            )
        rows.append([parse_number(t, f"{p}:{lineno + 1} column {j + 1}") for j, t in enumerate(tokens)])
    if not rows:
        raise ValueError(f"wrdata file has no data rows: {p}")
    data = np.array(rows, dtype=float)
    xs, ys = data[:, 0::2], data[:, 1::2]
    for j in range(1, xs.shape[1]):
        if not np.array_equal(xs[:, j], xs[:, 0]):
            raise ValueError(f"{p}: x column of pair {j + 1} differs from the first x column")
    return xs[:, 0].copy(), ys.copy()
