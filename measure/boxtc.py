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

import sys

import numpy as np

from wrdata import MeasureError, read_rows, repeated_column, run_post

TEMP_LOW_C = -40.0
TEMP_HIGH_C = 125.0
TEMP_TOLERANCE_C = 0.5
MINIMUM_POINTS = 5
FILE_NAME = "tc.csv"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Return (temperatures, vref) arrays read from a wrdata file."""
    temperatures = []
    voltages = []
    for number, fields in read_rows(path):
        if len(fields) == 2:
            temperature, voltage = fields
        elif len(fields) == 3:
            temperature, repeated, voltage = fields
            repeated_column(path, number, temperature, repeated, "temperature")
        else:
            raise MeasureError(
                f"{path}:{number}: expected 2 or 3 columns, found {len(fields)}")
        temperatures.append(temperature)
        voltages.append(voltage)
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

def measure(path):
    return box_tc(*read_sweep(path))


if __name__ == "__main__":
    sys.exit(run_post("boxtc", FILE_NAME, measure))
