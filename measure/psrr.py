# ============================================================================
# psrr.py  Supply rejection of VREF at 1 kHz
# ============================================================================

"""Supply rejection of VREF at 1 kHz from the psrr bench.

The bench writes ``$SIGNOFF_DIR/psrr.csv`` with ngspice's ``wrdata`` from an AC
run. A complex vector v(vref)/v(vdda) gives rows ``freq re im``. Its real and
imaginary parts written as two real vectors give rows ``freq re freq im``, with
the frequency repeated before each vector, and both frequency columns must
agree. Lines that start with ``#`` and blank lines are skipped, and every other
line must parse.

The magnitude in dB is interpolated linearly against log10 of frequency, and
the figure is -20 log10 |H| at 1 kHz, positive when the supply is rejected.
"""

import math
import os
import sys

import numpy as np

FREQUENCY_HZ = 1e3
FILE_NAME = "psrr.csv"


class MeasureError(Exception):
    """Raised when no valid figure can be computed."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_response(path):
    """Return (frequencies, complex response) arrays read from a wrdata file."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    frequencies = []
    responses = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        try:
            fields = [float(field) for field in text.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'") from None
        if not all(math.isfinite(value) for value in fields):
            raise MeasureError(f"{path}:{number}: value is not finite")

        if len(fields) == 3:
            frequency, real, imaginary = fields
        elif len(fields) == 4:
            frequency, real, repeated, imaginary = fields
            if not math.isclose(frequency, repeated, rel_tol=1e-9):
                raise MeasureError(
                    f"{path}:{number}: frequency columns disagree "
                    f"({frequency} and {repeated})")
        else:
            raise MeasureError(
                f"{path}:{number}: expected 3 or 4 columns, found {len(fields)}")

        frequencies.append(frequency)
        responses.append(complex(real, imaginary))

    if not frequencies:
        raise MeasureError(f"{path}: no data")
    return np.array(frequencies), np.array(responses)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def psrr_at(frequencies, responses, frequency=FREQUENCY_HZ):
    """Return -20 log10 |H| at one frequency, interpolated on log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    responses = np.asarray(responses, dtype=complex)
    if frequencies.shape != responses.shape or frequencies.ndim != 1:
        raise MeasureError("frequency and response arrays differ in shape")
    if frequencies.size < 2:
        raise MeasureError(f"{frequencies.size} points, at least 2 needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(responses))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(frequencies <= 0.0):
        raise MeasureError("frequency is not positive")

    order = np.argsort(frequencies, kind="stable")
    frequencies = frequencies[order]
    responses = responses[order]
    if np.any(np.diff(frequencies) <= 0.0):
        raise MeasureError("frequency repeats")

    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(
            f"{frequency:g} Hz lies outside the sweep "
            f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")

    magnitudes = np.abs(responses)
    if np.any(magnitudes <= 0.0):
        raise MeasureError("response magnitude is zero")

    gain_db = np.interp(np.log10(frequency), np.log10(frequencies),
                        20.0 * np.log10(magnitudes))
    return -gain_db


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("psrr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        frequencies, responses = read_response(os.path.join(folder, FILE_NAME))
        figure = psrr_at(frequencies, responses)
    except MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1

    print(f"psrr_db = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
