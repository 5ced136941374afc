# ============================================================================
# test_model_fit.py  Tests of the model parameter fits
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))

import model_fit as fit  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# the forms and values that tests/cases/make_cases.py writes
VREF = (1.15, 2.0e-4, -1.9e-4)
VBE = (1.13, -1.5e-3, -2.5e-4)
SINK_A = 1.0e-6
IREF_A = 0.25e-6
TC1 = -2.47e-3
TC2 = 2.7e-6
SWEEP_C = np.arange(-40.0, 126.0, 5.0)

POINT_COLUMNS = ("temperature", "vref", "vbe", "vref_raw", "ibias0", "ibias1", "ibias2",
                 "ibias3", "vbe_pin", "iref_pin")

START_DELAY_S = 12e-6
START_TAU_S = 8e-6

# 1 % below 1.2 V at 0.5 V/V under the 2.3 V knee
FALL_DROP_OUT_V = 2.3 - 0.012 / 0.5


def read_points(case):
    return fit.read_table(os.path.join(CASES, case), POINT_COLUMNS)


# ----------------------------------------------------------------------------
# Temperature forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_points.csv", "model_points_reversed.csv"])
def test_bandgap_recovered(case):
    points = read_points(case)
    for column, known in (("vref", VREF), ("vbe_pin", VBE)):
        coefficients = fit.fit_bandgap(points["temperature"], points[column])
        # 8 digits in the file fix the curve to well under 1 uV
        assert np.max(np.abs(fit.bandgap(coefficients, SWEEP_C) - fit.bandgap(known, SWEEP_C))) < 1e-7
        assert coefficients[1] == pytest.approx(known[1], rel=1e-3)
        assert coefficients[2] == pytest.approx(known[2], rel=1e-3)


@pytest.mark.parametrize("case", ["model_points.csv", "model_points_reversed.csv"])
def test_ptat_recovered(case):
    points = read_points(case)
    for sink in range(4):
        at_reference, tc1, tc2 = fit.fit_ptat(points["temperature"], points[f"ibias{sink}"])
        assert at_reference == pytest.approx(SINK_A * (1.0 + 0.01 * sink), rel=1e-7)
        assert tc1 == pytest.approx(TC1, rel=1e-5)
        assert tc2 == pytest.approx(TC2, rel=1e-3)
    coefficients = fit.fit_ptat(points["temperature"], points["iref_pin"])
    expected = fit.ptat((IREF_A, TC1, TC2), SWEEP_C)
    assert np.max(np.abs(fit.ptat(coefficients, SWEEP_C) / expected - 1.0)) < 1e-6


def test_ptat_follows_absolute_temperature():
    # a current proportional to T alone, no resistor TC
    temperatures = [-40.0, 27.0, 125.0]
    currents = [1e-6 * (t + 273.15) / 300.15 for t in temperatures]
    at_reference, tc1, tc2 = fit.fit_ptat(temperatures, currents)
    assert at_reference == pytest.approx(1e-6, rel=1e-12)
    assert abs(tc1) < 1e-12 and abs(tc2) < 1e-12


def test_two_temperatures_fail():
    points = read_points("model_points_short.csv")
    with pytest.raises(MeasureError, match="at least 3"):
        fit.fit_bandgap(points["temperature"], points["vref"])


def test_repeated_temperature_fails():
    with pytest.raises(MeasureError, match="within 1 C"):
        fit.fit_bandgap([-40.0, 27.0, 27.0], [1.2, 1.21, 1.21])


def test_negative_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        fit.fit_ptat([-40.0, 27.0, 125.0], [1e-6, -1e-6, 1e-6])


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="cannot parse"):
        read_points("model_points_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        fit.read_table(str(tmp_path / "points.csv"), POINT_COLUMNS)


def test_wrong_columns_fail():
    with pytest.raises(MeasureError, match="columns"):
        fit.read_table(os.path.join(CASES, "model_points.csv"), POINT_COLUMNS[:-1])


def test_figures_missing_or_twice_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("startup_us = 58.2\nvref_end = 1.2\n", encoding="ascii")
    assert fit.read_figures(str(log), ["startup_us"]) == {"startup_us": 58.2}
    with pytest.raises(MeasureError, match="not printed"):
        fit.read_figures(str(log), ["startup_us", "psrr_db"])
    log.write_text("startup_us = 58.2\nstartup_us = 60.0\n", encoding="ascii")
    with pytest.raises(MeasureError, match="twice"):
        fit.read_figures(str(log), ["startup_us"])


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def test_supply_gain_in_both_orders():
    assert fit.supply_gain([3.0, 3.6], [1.2000, 1.2012]) == pytest.approx(2e-3)
    assert fit.supply_gain([3.6, 3.0], [1.2012, 1.2000]) == pytest.approx(2e-3)
    assert fit.supply_gain([3.0, 3.6], [1.2012, 1.2000]) == pytest.approx(-2e-3)
    with pytest.raises(MeasureError, match="apart"):
        fit.supply_gain([3.3, 3.31], [1.2, 1.2])


def test_supply_path_recovered():
    gain, zero_hz, pole_hz = 2.4e-3, 1.2e3, 13e3
    low = fit.supply_response(gain, zero_hz, pole_hz, 1e3)
    high = fit.supply_response(gain, zero_hz, pole_hz, 100e3)
    found_zero, found_pole = fit.fit_supply_path(-gain, 1e3, low, 100e3, high)
    assert found_zero == pytest.approx(zero_hz, rel=1e-9)
    assert found_pole == pytest.approx(pole_hz, rel=1e-9)


def test_supply_path_falling_recovered():
    # pole below the zero, a response that falls from its DC value
    gain, zero_hz, pole_hz = 5e-3, 40e3, 2e3
    low = fit.supply_response(gain, zero_hz, pole_hz, 1e3)
    high = fit.supply_response(gain, zero_hz, pole_hz, 100e3)
    assert fit.fit_supply_path(gain, 1e3, low, 100e3, high) == pytest.approx((zero_hz, pole_hz))


def test_supply_path_above_unity_fails():
    # a zero at 1 kHz and a pole at 1 MHz on 10 mV/V flatten at a gain of 10
    low = fit.supply_response(0.01, 1e3, 1e6, 1e3)
    high = fit.supply_response(0.01, 1e3, 1e6, 100e3)
    assert high < 1.0
    with pytest.raises(MeasureError, match="above unity"):
        fit.fit_supply_path(0.01, 1e3, low, 100e3, high)


def test_supply_path_without_real_roots_fails():
    # The DC gain again at 1 kHz puts the zero on the pole, and no such pair
    # rises by 54 dB at 100 kHz.
    with pytest.raises(MeasureError, match="no real zero"):
        fit.fit_supply_path(1e-3, 1e3, 1e-3, 100e3, 0.5)


def test_drop_out():
    fall = fit.read_table(os.path.join(CASES, "model_fall.csv"), ("time", "v(vref)", "v(vdda)"))
    found = fit.drop_out_supply(fall["time"], fall["v(vdda)"], fall["v(vref)"], 1.2, 440e-6)
    assert found == pytest.approx(FALL_DROP_OUT_V, abs=1e-6)


def test_drop_out_never_reached_fails():
    times = np.linspace(0.0, 1e-3, 101)
    with pytest.raises(MeasureError, match="never falls"):
        fit.drop_out_supply(times, np.full(101, 3.3), np.full(101, 1.2), 1.2, 0.0)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_start_recovered():
    wave = fit.read_table(os.path.join(CASES, "model_start.csv"), ("time", "vref", "vdda"))
    start = fit.fit_start(wave["time"], wave["vref"], wave["vdda"], 2.31, 10e-6)
    assert start["crossing"] == pytest.approx(17e-6, abs=1e-9)
    # the settled time is read at the last 0.1 us sample outside 1 %
    assert start["settled"] == pytest.approx(17e-6 + START_DELAY_S + START_TAU_S * math.log(100.0),
                                             abs=0.1e-6)
    assert start["delay"] == pytest.approx(START_DELAY_S, abs=0.1e-6)
    assert start["tau"] == pytest.approx(START_TAU_S, abs=0.05e-6)


def test_start_with_no_delay():
    times = np.linspace(0.0, 200e-6, 2001)
    supplies = np.full(times.size, 3.3)
    supplies[0] = 0.0
    voltages = 1.2 * (1.0 - np.exp(-times / 20e-6))
    start = fit.fit_start(times, voltages, supplies, 2.0, 10e-6)
    assert start["delay"] == 0.0
    assert start["tau"] == pytest.approx(20e-6, rel=5e-3)


def test_flat_start_fails():
    times = np.linspace(0.0, 200e-6, 2001)
    with pytest.raises(MeasureError, match="no start-up"):
        fit.fit_start(times, np.full(times.size, 1.2), np.full(times.size, 3.3), 2.0, 10e-6)


# ----------------------------------------------------------------------------
# Comparison and parameter files
# ----------------------------------------------------------------------------

def test_largest_error_in_both_orders():
    model = [1.2000, 1.2015, 1.1990]
    reference = [1.2001, 1.2000, 1.2000]
    assert fit.largest_error(model, reference) == pytest.approx((1.5e-3, 1))
    assert fit.largest_error(model[::-1], reference[::-1]) == pytest.approx((1.5e-3, 1))
    assert fit.largest_error(reference, model)[0] == pytest.approx(1.5e-3)


def test_parameters_round_trip(tmp_path):
    parameters = {name: float(index + 1) for index, name in enumerate(fit.PARAMETER_NAMES)}
    path = tmp_path / "model_parameters.txt"
    fit.write_parameters(str(path), parameters, ["written at tt"])
    assert fit.read_parameters(str(path)) == parameters
    overrides = fit.verilog_overrides(parameters)
    assert overrides.count("\n") == len(parameters)
    assert overrides.count(",") == len(parameters) - 1


def test_missing_parameter_fails(tmp_path):
    parameters = {name: 1.0 for name in fit.PARAMETER_NAMES[:-1]}
    with pytest.raises(MeasureError, match="missing"):
        fit.write_parameters(str(tmp_path / "model_parameters.txt"), parameters, [])
