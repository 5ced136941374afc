# ============================================================================
# make_cases.py  Writes the measurement test inputs
# ============================================================================

import math
import os
import sys

HEADER = "# Written by tests/cases/make_cases.py. Edit the generator, not this file.\n"

# bowl curve
BOWL_VERTEX_C = 30.0
BOWL_SPREAD_V = 2.0e-3
BOWL_PEAK_V = 1.2
BOWL_CURVATURE = BOWL_SPREAD_V / (125.0 - BOWL_VERTEX_C) ** 2

# linear curve
LINE_CENTRE_C = 42.5
LINE_SLOPE_V = 10e-6

# model block runs, VREF and VBE in the bandgap form, currents PTAT over a
# resistor with its TC
MODEL_VREF = (1.15, 2.0e-4, -1.9e-4)
MODEL_VBE = (1.13, -1.5e-3, -2.5e-4)
MODEL_SINK_A = 1.0e-6
MODEL_IREF_A = 0.25e-6
MODEL_TC1 = -2.47e-3
MODEL_TC2 = 2.7e-6
MODEL_POINTS_C = (-40.0, 27.0, 125.0)

# model start-up, a 10 us ramp to 3.3 V from 10 us, the block starting where
# vdda passes 2.31 V (17 us), then a delay and a first-order settle
START_SUPPLY_V = 2.31
START_DELAY_S = 12e-6
START_TAU_S = 8e-6
START_FINAL_V = 1.2

# model drop-out, vdda falling from 3.6 to 1.5 V in 1 ms from 440 us, VREF
# falling at 0.5 V/V below 2.3 V, so 1 % low at 2.276 V
FALL_KNEE_V = 2.3
FALL_SLOPE = 0.5

# supply responses
FIRST_ORDER_GAIN = 1e-3
FIRST_ORDER_ZERO_HZ = 1e3
DIFFERENTIATOR_UNITY_HZ = 1e6


def sweep(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + step * index for index in range(count + 1)]


def bowl(temperature):
    return BOWL_PEAK_V - BOWL_CURVATURE * (temperature - BOWL_VERTEX_C) ** 2


def line(temperature, slope):
    return 1.2 + slope * (temperature - LINE_CENTRE_C)


def first_order(frequency):
    return FIRST_ORDER_GAIN * complex(1.0, frequency / FIRST_ORDER_ZERO_HZ)


def differentiator(frequency):
    return complex(0.0, frequency / DIFFERENTIATOR_UNITY_HZ)


def model_bandgap(coefficients, temperature):
    a, b, c = coefficients
    kelvin = temperature + 273.15
    return a + b * kelvin + c * kelvin * math.log(kelvin / 300.15)


def model_ptat(at_reference, temperature):
    kelvin = temperature + 273.15
    delta = kelvin - 300.15
    return at_reference * kelvin / 300.15 / (1.0 + MODEL_TC1 * delta + MODEL_TC2 * delta * delta)


def start_supply(time):
    return min(max((time - 10e-6) / 10e-6, 0.0), 1.0) * 3.3


def start_vref(time):
    age = time - 17e-6 - START_DELAY_S
    return START_FINAL_V * (1.0 - math.exp(-age / START_TAU_S)) if age > 0.0 else 0.0


def fall_supply(time):
    return 3.6 if time <= 440e-6 else 3.6 - 2.1 * (time - 440e-6) / 1e-3


def fall_vref(supply):
    return 1.2 - FALL_SLOPE * max(FALL_KNEE_V - supply, 0.0)


def row(*values):
    return "".join(f" {value: .8e}" for value in values) + " \n"


# ----------------------------------------------------------------------------
# Temperature sweeps
# ----------------------------------------------------------------------------

def tc_cases():
    grid = sweep(-40.0, 125.0, 5.0)
    cases = {}

    cases["tc_bowl.csv"] = [row(t, bowl(t)) for t in grid]

    # reflected about 42.5 C and written from hot to cold
    cases["tc_bowl_mirrored.csv"] = [row(85.0 - t, bowl(t)) for t in grid]

    cases["tc_bowl_wrdata3.csv"] = [row(t, t, bowl(t)) for t in grid]

    # points outside -40 to 125 C must be ignored
    wide = sweep(-55.0, 140.0, 5.0)
    cases["tc_bowl_wide.csv"] = [row(t, bowl(t)) for t in wide]

    cases["tc_rising.csv"] = [row(t, line(t, LINE_SLOPE_V)) for t in grid]
    cases["tc_falling.csv"] = [row(t, line(t, -LINE_SLOPE_V)) for t in grid]

    cases["tc_truncated_hot.csv"] = [row(t, bowl(t)) for t in grid if t <= 100.0]
    cases["tc_truncated_cold.csv"] = [row(t, bowl(t)) for t in grid if t >= -20.0]

    cases["tc_few.csv"] = [row(t, bowl(t)) for t in (-40.0, 27.0, 80.0, 125.0)]

    garbled = [row(t, bowl(t)) for t in grid]
    garbled[17] = garbled[17].replace("e+00", "x+00")
    cases["tc_garbled.csv"] = garbled

    unknown = [row(t, bowl(t)) for t in grid]
    unknown[9] = row(grid[9], math.nan)
    cases["tc_nan.csv"] = unknown

    cases["tc_empty.csv"] = []
    return cases


# ----------------------------------------------------------------------------
# Frequency sweeps
# ----------------------------------------------------------------------------

def psrr_cases():
    decades = [10.0 ** (index / 10.0) for index in range(10, 61)]
    octaves = [700.0 * 2.0 ** index for index in range(-6, 11)]
    cases = {}

    def complex_rows(frequencies, response):
        return [row(f, response(f).real, response(f).imag) for f in frequencies]

    cases["psrr_first_order.csv"] = complex_rows(decades, first_order)

    cases["psrr_first_order_wrdata4.csv"] = [
        row(f, first_order(f).real, f, first_order(f).imag) for f in decades]

    # 1 kHz falls between 700 Hz and 1.4 kHz
    cases["psrr_between.csv"] = complex_rows(octaves, differentiator)
    cases["psrr_between_reversed.csv"] = complex_rows(octaves[::-1], differentiator)

    cases["psrr_above.csv"] = complex_rows([f for f in decades if f >= 2e3], first_order)
    cases["psrr_below.csv"] = complex_rows([f for f in decades if f <= 500.0], first_order)

    garbled = complex_rows(decades, first_order)
    garbled[20] = garbled[20][:30] + "\n"
    cases["psrr_garbled.csv"] = garbled

    unknown = complex_rows(decades, first_order)
    unknown[20] = row(decades[20], math.nan, 0.0)
    cases["psrr_nan.csv"] = unknown
    return cases


# ----------------------------------------------------------------------------
# Model block runs
# ----------------------------------------------------------------------------

def model_cases():
    cases = {}
    points_header = "temperature vref vbe vref_raw ibias0 ibias1 ibias2 ibias3 vbe_pin iref_pin\n"

    def point(t):
        sinks = [model_ptat(MODEL_SINK_A * (1.0 + 0.01 * sink), t) for sink in range(4)]
        return row(t, model_bandgap(MODEL_VREF, t), model_bandgap(MODEL_VBE, t),
                   model_bandgap(MODEL_VREF, t), *sinks, model_bandgap(MODEL_VBE, t),
                   model_ptat(MODEL_IREF_A, t))

    cases["model_points.csv"] = [points_header] + [point(t) for t in MODEL_POINTS_C]
    cases["model_points_reversed.csv"] = [points_header] + [point(t) for t in MODEL_POINTS_C[::-1]]
    cases["model_points_short.csv"] = [points_header] + [point(t) for t in MODEL_POINTS_C[:2]]

    garbled = [points_header] + [point(t) for t in MODEL_POINTS_C]
    garbled[2] = garbled[2].replace("e-07", "x-07")
    cases["model_points_garbled.csv"] = garbled

    times = [index * 0.1e-6 for index in range(2101)]
    cases["model_start.csv"] = ["time vref vdda\n"] + [
        row(t, start_vref(t), start_supply(t)) for t in times]

    times = [index * 1e-6 for index in range(1441)]
    cases["model_fall.csv"] = ["time v(vref) v(vdda)\n"] + [
        row(t, fall_vref(fall_supply(t)), fall_supply(t)) for t in times]
    return cases


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def write_cases(folder):
    cases = {**tc_cases(), **psrr_cases(), **model_cases()}
    for name, lines in sorted(cases.items()):
        with open(os.path.join(folder, name), "w", encoding="ascii", newline="\n") as handle:
            handle.write(HEADER)
            handle.writelines(lines)
    return sorted(cases)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for written in write_cases(target):
        print(written)
