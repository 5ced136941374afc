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

import sys

import numpy as np

from wrdata import MeasureError, read_rows, repeated_column, run_post

FREQUENCY_HZ = 1e3
FILE_NAME = "psrr.csv"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_response(path):
    """Return (frequencies, complex response) arrays read from a wrdata file."""
    frequencies = []
    responses = []
    for number, fields in read_rows(path):
        if len(fields) == 3:
            frequency, real, imaginary = fields
        elif len(fields) == 4:
            frequency, real, repeated, imaginary = fields
            repeated_column(path, number, frequency, repeated, "frequency")
        else:
            raise MeasureError(
                f"{path}:{number}: expected 3 or 4 columns, found {len(fields)}")
        frequencies.append(frequency)
        responses.append(complex(real, imaginary))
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

def measure(path):
    return {"psrr_db": psrr_at(*read_response(path))}


if __name__ == "__main__":
    sys.exit(run_post("psrr", FILE_NAME, measure))
