# ============================================================================
# model_fit.py  Parameters of the Pufref real-number model
# ============================================================================

"""Fits of the rtl/pufref_model.sv parameters to block runs.

Voltages follow the bandgap form a + b T + c T ln(T / T0), and currents a PTAT
current over a resistor with its own TC, I0 (T / T0) / (1 + tc1 dT + tc2 dT^2),
with T in kelvin, T0 = 300.15 K (27 C) and dT = T - T0. Three temperatures fix
either form exactly. The supply path is S (1 + s / wz) / (1 + s / wp), and the
start-up a delay and a first-order settle after the supply passes a threshold.
"""

import math
import re

import numpy as np

from wrdata import MeasureError, read_lines

ZERO_C_K = 273.15
REFERENCE_K = 300.15
MINIMUM_SPACING_C = 1.0
READY_BAND = 0.01


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# name, unit and meaning, in the order of the model's parameter list
PARAMETERS = (
    ("VFIT",           "V",    "supply of the temperature fits"),
    ("VREF_A",         "V",    "VREF, constant term"),
    ("VREF_B",         "V/K",  "VREF, T term"),
    ("VREF_C",         "V/K",  "VREF, T ln(T/T0) term"),
    ("SUPPLY_GAIN",    "V/V",  "VREF change per volt of vdda, settled"),
    ("SUPPLY_ZERO_HZ", "Hz",   "zero of the supply path"),
    ("SUPPLY_POLE_HZ", "Hz",   "pole of the supply path"),
    ("START_SUPPLY",   "V",    "vdda above which the block runs"),
    ("START_DELAY_US", "us",   "start-up delay after START_SUPPLY is passed"),
    ("START_TAU_US",   "us",   "start-up settling time constant"),
    ("VBE_A",          "V",    "VBE on the test pin, constant term"),
    ("VBE_B",          "V/K",  "VBE on the test pin, T term"),
    ("VBE_C",          "V/K",  "VBE on the test pin, T ln(T/T0) term"),
    ("VREF_RAW_A",     "V",    "VREF_RAW, constant term"),
    ("VREF_RAW_B",     "V/K",  "VREF_RAW, T term"),
    ("VREF_RAW_C",     "V/K",  "VREF_RAW, T ln(T/T0) term"),
    ("IREF_27C",       "A",    "test pin current at 1.0 V, 27 C"),
    ("IREF_TC1",       "1/K",  "test pin current, first-order TC of its resistor"),
    ("IREF_TC2",       "1/K2", "test pin current, second-order TC of its resistor"),
) + tuple(
    entry
    for sink in range(4)
    for entry in (
        (f"IBIAS{sink}_27C", "A",    f"sink {sink} at 1.5 V, 27 C"),
        (f"IBIAS{sink}_TC1", "1/K",  f"sink {sink}, first-order TC of its resistor"),
        (f"IBIAS{sink}_TC2", "1/K2", f"sink {sink}, second-order TC of its resistor"),
    )
)

PARAMETER_NAMES = tuple(name for name, _, _ in PARAMETERS)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def check_parameters(parameters):
    """Raise unless parameters holds every model parameter as a finite number."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    extra = sorted(set(parameters) - set(PARAMETER_NAMES))
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    if extra:
        raise MeasureError(f"unknown parameters: {', '.join(extra)}")
    for name in PARAMETER_NAMES:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"parameter {name} is not finite")


def write_parameters(path, parameters, header):
    """Write NAME = value lines, each with its unit and meaning."""
    check_parameters(parameters)
    with open(path, "w", encoding="ascii") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name, unit, meaning in PARAMETERS:
            handle.write(f"{name:<16} = {parameters[name]: .9e}  # {unit}, {meaning}\n")


def read_parameters(path):
    """Return {name: value} from a file that write_parameters wrote."""
    parameters = {}
    for number, line in enumerate(read_lines(path), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'")
        name = match.group(1)
        if name in parameters:
            raise MeasureError(f"{path}:{number}: {name} repeats")
        try:
            parameters[name] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'") from None
    check_parameters(parameters)
    return parameters


def verilog_overrides(parameters):
    """Return the text of a parameter override list, .NAME(value) lines."""
    check_parameters(parameters)
    width = max(len(name) for name in PARAMETER_NAMES)
    lines = [f"  .{name:<{width}} ({parameters[name]: .9e})" for name in PARAMETER_NAMES]
    return ",\n".join(lines) + "\n"


def verilog_declarations(parameters):
    """Return the text of a parameter port list with these defaults."""
    check_parameters(parameters)
    width = max(len(name) for name in PARAMETER_NAMES)
    lines = []
    for index, (name, unit, _) in enumerate(PARAMETERS):
        comma = "," if index < len(PARAMETERS) - 1 else " "
        lines.append(f"  parameter real {name:<{width}} = {parameters[name]: .9e}{comma}  // {unit}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Return {name: array} from a wrdata file with one scale and a header.

    The bench writes it with wr_singlescale and wr_vecnames, so the first
    line names the columns, and it must name exactly these. Blank lines and
    lines that start with # are skipped."""
    lines = [line for line in read_lines(path)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no data")
    header = lines[0].split()
    if header != list(names):
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(names)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")

    columns = np.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}


def read_figures(path, names):
    """Return {name: value} for 'name = value' lines of a simulation log.

    Each name must appear exactly once."""
    found = {}
    for line in read_lines(path):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: cannot parse '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return found


# ----------------------------------------------------------------------------
# Temperature forms
# ----------------------------------------------------------------------------

def temperature_points(temperatures_c, values):
    """Return checked (kelvin, values) arrays for a temperature fit."""
    temperatures_c = np.asarray(temperatures_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures_c.shape != values.shape or temperatures_c.ndim != 1:
        raise MeasureError("temperature and value arrays differ in shape")
    if temperatures_c.size < 3:
        raise MeasureError(f"{temperatures_c.size} temperatures, at least 3 needed")
    if not (np.all(np.isfinite(temperatures_c)) and np.all(np.isfinite(values))):
        raise MeasureError("fit input holds a value that is not finite")
    spacing = np.diff(np.sort(temperatures_c))
    if np.any(spacing < MINIMUM_SPACING_C):
        raise MeasureError("two fit temperatures lie within 1 C")
    return temperatures_c + ZERO_C_K, values


def fit_bandgap(temperatures_c, values):
    """Return (a, b, c) of a + b T + c T ln(T / T0), by least squares."""
    kelvin, values = temperature_points(temperatures_c, values)
    basis = np.stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin / REFERENCE_K)], axis=1)
    coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    return tuple(float(value) for value in coefficients)


def bandgap(coefficients, temperatures_c):
    a, b, c = coefficients
    kelvin = np.asarray(temperatures_c, dtype=float) + ZERO_C_K
    return a + b * kelvin + c * kelvin * np.log(kelvin / REFERENCE_K)


def fit_ptat(temperatures_c, currents):
    """Return (I at 27 C, tc1, tc2) of I0 (T / T0) / (1 + tc1 dT + tc2 dT^2).

    T / (T0 I) is a quadratic in dT, so the fit is linear there."""
    kelvin, currents = temperature_points(temperatures_c, currents)
    if np.any(currents <= 0.0):
        raise MeasureError("a current to fit is not positive")
    delta = kelvin - REFERENCE_K
    basis = np.stack([np.ones_like(delta), delta, delta * delta], axis=1)
    inverse = kelvin / (REFERENCE_K * currents)
    (constant, linear, square), _, _, _ = np.linalg.lstsq(basis, inverse, rcond=None)
    if constant <= 0.0:
        raise MeasureError("current fit gives no positive value at 27 C")
    return float(1.0 / constant), float(linear / constant), float(square / constant)


def ptat(coefficients, temperatures_c):
    at_reference, tc1, tc2 = coefficients
    kelvin = np.asarray(temperatures_c, dtype=float) + ZERO_C_K
    delta = kelvin - REFERENCE_K
    return at_reference * (kelvin / REFERENCE_K) / (1.0 + tc1 * delta + tc2 * delta * delta)


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def supply_gain(supplies, voltages):
    """Return the VREF change per volt between two settled supply points."""
    supplies = np.asarray(supplies, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if supplies.shape != (2,) or voltages.shape != (2,):
        raise MeasureError("supply gain needs exactly two points")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(voltages))):
        raise MeasureError("supply point is not finite")
    step = supplies[1] - supplies[0]
    if abs(step) < 0.1:
        raise MeasureError(f"supply points lie {abs(step):.3g} V apart, at least 0.1 V needed")
    return float((voltages[1] - voltages[0]) / step)


def supply_response(gain, zero_hz, pole_hz, frequency):
    """Return |S (1 + j f / fz) / (1 + j f / fp)|."""
    frequency = np.asarray(frequency, dtype=float)
    return abs(gain) * np.sqrt((1.0 + (frequency / zero_hz) ** 2) / (1.0 + (frequency / pole_hz) ** 2))


def fit_supply_path(gain, low_hz, low_gain, high_hz, high_gain):
    """Return (zero, pole) in Hz so that the path gives both gains.

    With x = 1 / fz^2 and y = 1 / fp^2, each point gives the linear equation
    f^2 x - r f^2 y = r - 1, r being (|H| / |S|)^2. The path must never
    exceed unity gain."""
    values = (gain, low_hz, low_gain, high_hz, high_gain)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("supply path input is not finite")
    if gain == 0.0:
        raise MeasureError("settled supply gain is zero")
    if low_gain <= 0.0 or high_gain <= 0.0:
        raise MeasureError("supply response magnitude is not positive")
    if not 0.0 < low_hz < high_hz:
        raise MeasureError("supply path frequencies are not rising")

    ratio_low = (low_gain / abs(gain)) ** 2
    ratio_high = (high_gain / abs(gain)) ** 2
    matrix = np.array([[low_hz ** 2, -ratio_low * low_hz ** 2],
                       [high_hz ** 2, -ratio_high * high_hz ** 2]])
    if abs(ratio_low - ratio_high) < 1e-12 * max(ratio_low, ratio_high):
        raise MeasureError("supply response is the same at both frequencies")
    inverse_zero, inverse_pole = np.linalg.solve(matrix, [ratio_low - 1.0, ratio_high - 1.0])
    if inverse_zero <= 0.0 or inverse_pole <= 0.0:
        raise MeasureError(
            f"no real zero and pole give {low_gain:.4g} at {low_hz:g} Hz and "
            f"{high_gain:.4g} at {high_hz:g} Hz from {abs(gain):.4g} at DC")

    zero_hz = 1.0 / math.sqrt(inverse_zero)
    pole_hz = 1.0 / math.sqrt(inverse_pole)
    peak = abs(gain) * max(1.0, pole_hz / zero_hz)
    if peak > 1.0:
        raise MeasureError(f"supply path reaches a gain of {peak:.3g}, above unity")
    return zero_hz, pole_hz


def drop_out_supply(times, supplies, voltages, reference, after):
    """Return vdda where VREF first falls 1 % below reference after a time.

    The crossing is interpolated linearly between samples."""
    times = np.asarray(times, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if not (times.shape == supplies.shape == voltages.shape) or times.ndim != 1:
        raise MeasureError("drop-out arrays differ in shape")
    if reference <= 0.0:
        raise MeasureError("drop-out reference is not positive")
    level = (1.0 - READY_BAND) * reference
    candidates = np.nonzero((times > after) & (voltages < level))[0]
    if candidates.size == 0:
        raise MeasureError(f"VREF never falls below {level:.6g} V after {after:g} s")
    index = candidates[0]
    if index == 0 or times[index - 1] <= after:
        raise MeasureError("VREF is already below the drop-out level where the fall starts")
    share = (voltages[index - 1] - level) / (voltages[index - 1] - voltages[index])
    return float(supplies[index - 1] + share * (supplies[index] - supplies[index - 1]))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def first_crossing(times, values, level):
    """Return the time at which values first reach level, interpolated."""
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        raise MeasureError(f"waveform never reaches {level:.6g}")
    index = above[0]
    if index == 0:
        return float(times[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def fit_start(times, voltages, supplies, start_supply, window):
    """Return a dict of the start-up delay and time constant in seconds.

    The final value is the mean of VREF over the last window. The settled
    time is the last sample outside 1 % of it, as the startup bench reads
    it. The first-order settle passes 50 % and 1 % at the transistors' times,
    counted from the moment vdda passes start_supply; a negative delay is
    set to zero and the settle then meets the 1 % time alone."""
    times = np.asarray(times, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if not (times.shape == voltages.shape == supplies.shape) or times.ndim != 1:
        raise MeasureError("start-up arrays differ in shape")
    if times.size < 10 or np.any(np.diff(times) <= 0.0):
        raise MeasureError("start-up time axis is short or not rising")

    tail = times >= times[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("start-up window holds fewer than 2 samples")
    final = float(np.trapezoid(voltages[tail], times[tail]) / (times[tail][-1] - times[tail][0]))
    if final <= 0.0:
        raise MeasureError(f"final VREF is {final:.6g} V, not positive")

    outside = np.abs(voltages - final) > READY_BAND * final
    if not outside[0]:
        raise MeasureError("VREF starts within 1 % of its final value, so no start-up is seen")
    settled = float(times[np.nonzero(outside)[0][-1]])
    crossing = first_crossing(times, supplies, start_supply)
    half = first_crossing(times, voltages, 0.5 * final)

    tau = (settled - half) / math.log(50.0)
    delay = half - crossing - tau * math.log(2.0)
    if delay < 0.0:
        delay = 0.0
        tau = (settled - crossing) / math.log(100.0)
    if tau <= 0.0:
        raise MeasureError("VREF settles before vdda passes the start-up supply")
    return {"final": final, "crossing": crossing, "half": half, "settled": settled,
            "delay": delay, "tau": tau}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def largest_error(model, reference):
    """Return (largest |model - reference|, its index)."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.ndim != 1 or model.size == 0:
        raise MeasureError("model and reference arrays differ in shape")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise MeasureError("comparison holds a value that is not finite")
    errors = np.abs(model - reference)
    index = int(np.argmax(errors))
    return float(errors[index]), index
