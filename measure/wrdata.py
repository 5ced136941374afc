# ============================================================================
# wrdata.py  Reading ngspice wrdata files for the bench posts
# ============================================================================

import math
import os
import sys


class MeasureError(Exception):
    """Raised when no valid figure can be computed."""


def read_lines(path):
    """Return the lines of an ASCII file that a simulation wrote."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.readlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def read_rows(path):
    """Return (line number, values) for every data line of a wrdata file.

    Blank lines and lines that start with # are skipped. Every other line must
    parse as finite numbers, and the file must hold at least one such line."""
    lines = read_lines(path)

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append((number, values))

    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def repeated_column(path, number, first, repeat, what):
    """Check that a column wrdata repeated before a second vector agrees."""
    if not math.isclose(first, repeat, rel_tol=1e-9, abs_tol=1e-9):
        raise MeasureError(f"{path}:{number}: {what} columns disagree ({first} and {repeat})")


def run_post(name, file_name, compute):
    """Print the figures that compute(path) returns, as a bench post does."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = compute(os.path.join(folder, file_name))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
