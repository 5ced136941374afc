# ============================================================================
# boxtc.py  Box-method temperature coefficient of VREF
# ============================================================================

"""Box-method temperature coefficient of VREF from the tc bench.

The bench writes ``$SIGNOFF_DIR/tc.csv`` with ngspice's ``wrdata``. Each row
holds the temperature in C and VREF in V, either as ``temp vref`` or, when the
temperature was written as a vector of its own, as ``temp temp vref``, in which
case both temperature columns must agree. Lines that start with ``#`` and blank
lines are skipped, and every other line must parse. A header written with
``set wr_vecnames`` does not parse, so the bench must not set it.

The coefficient is (Vmax - Vmin) / (Vmean * (Tmax - Tmin)) in ppm/C over the
points from -40 to 125 C. The denominator is the mean of VREF over those points
rather than its value at 27 C, so the figure does not depend on whether the
sweep holds a point at 27 C.
"""

import math
import os
import sys

import numpy as np

TEMP_LOW_C = -40.0
TEMP_HIGH_C = 125.0
TEMP_TOLERANCE_C = 0.5
MINIMUM_POINTS = 5
FILE_NAME = "tc.csv"


class MeasureError(Exception):
    """Raised when no valid figure can be computed."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Return (temperatures, vref) arrays read from a wrdata file."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    temperatures = []
    voltages = []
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

        if len(fields) == 2:
            temperature, voltage = fields
        elif len(fields) == 3:
            temperature, repeated, voltage = fields
            if not math.isclose(temperature, repeated, rel_tol=1e-9, abs_tol=1e-9):
                raise MeasureError(
                    f"{path}:{number}: temperature columns disagree "
                    f"({temperature} and {repeated})")
        else:
            raise MeasureError(
                f"{path}:{number}: expected 2 or 3 columns, found {len(fields)}")

        temperatures.append(temperature)
        voltages.append(voltage)

    if not temperatures:
        raise MeasureError(f"{path}: no data")
    return np.array(temperatures), np.array(voltages)


# ----------------------------------------------------------------------------
# Box method
# ----------------------------------------------------------------------------

def box_tc(temperatures, voltages):
    """Return a dict with tc_ppm, vref_min_mv and vref_max_mv."""
    temperatures = np.asarray(temperatures, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if temperatures.shape != voltages.shape or temperatures.ndim != 1:
        raise MeasureError("temperature and VREF arrays differ in shape")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(voltages))):
        raise MeasureError("sweep holds a value that is not finite")

    inside = ((temperatures >= TEMP_LOW_C - TEMP_TOLERANCE_C)
              & (temperatures <= TEMP_HIGH_C + TEMP_TOLERANCE_C))
    temperatures = temperatures[inside]
    voltages = voltages[inside]

    if temperatures.size < MINIMUM_POINTS:
        raise MeasureError(
            f"{temperatures.size} points from {TEMP_LOW_C:g} to {TEMP_HIGH_C:g} C, "
            f"at least {MINIMUM_POINTS} needed")

    coldest = temperatures.min()
    hottest = temperatures.max()
    if coldest > TEMP_LOW_C + TEMP_TOLERANCE_C:
        raise MeasureError(f"sweep starts at {coldest:g} C and misses {TEMP_LOW_C:g} C")
    if hottest < TEMP_HIGH_C - TEMP_TOLERANCE_C:
        raise MeasureError(f"sweep ends at {hottest:g} C and misses {TEMP_HIGH_C:g} C")

    mean = voltages.mean()
    if mean <= 0.0:
        raise MeasureError(f"mean VREF is {mean:g} V, not positive")

    spread = voltages.max() - voltages.min()
    return {
        "tc_ppm": spread / (mean * (hottest - coldest)) * 1e6,
        "vref_min_mv": voltages.min() * 1e3,
        "vref_max_mv": voltages.max() * 1e3,
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("boxtc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        temperatures, voltages = read_sweep(os.path.join(folder, FILE_NAME))
        figures = box_tc(temperatures, voltages)
    except MeasureError as error:
        print(f"boxtc: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
