# ============================================================================
# test_psrr.py  Tests of the 1 kHz supply rejection reading
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))

import psrr  # noqa: E402

# H = 1e-3 (1 + j f / 1 kHz) is 3.01 dB above its low-frequency 60 dB at 1 kHz.
FIRST_ORDER_DB = 60.0 - 10.0 * math.log10(2.0)

# H = j f / 1 MHz is exactly -60 dB at 1 kHz and straight on a log axis, so
# interpolation between 700 Hz and 1.4 kHz must return it exactly.
DIFFERENTIATOR_DB = 60.0


def run_command(tmp_path, case=None):
    """Run psrr.py as signoff does, with the case copied in as psrr.csv."""
    if case is not None:
        shutil.copy(os.path.join(CASES, case), tmp_path / "psrr.csv")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "measure/psrr.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          check=False)


def measure_case(case):
    return psrr.psrr_at(*psrr.read_response(os.path.join(CASES, case)))


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["psrr_first_order.csv", "psrr_first_order_wrdata4.csv"])
def test_first_order(case):
    assert measure_case(case) == pytest.approx(FIRST_ORDER_DB, abs=0.05)
    assert measure_case(case) == pytest.approx(56.9897, abs=1e-3)


@pytest.mark.parametrize("case", ["psrr_between.csv", "psrr_between_reversed.csv"])
def test_between_points(case):
    # Linear |H| or a linear frequency axis would read 59.49 or 60.52 dB.
    assert measure_case(case) == pytest.approx(DIFFERENTIATOR_DB, abs=1e-6)


def test_sign_follows_gain():
    frequencies = [100.0, 1e3, 1e4]
    assert psrr.psrr_at(frequencies, [0.01, 0.01, 0.01]) == pytest.approx(40.0)
    assert psrr.psrr_at(frequencies, [100.0, 100.0, 100.0]) == pytest.approx(-40.0)


def test_slope_in_both_orders():
    frequencies = [500.0, 2000.0]
    rising = psrr.psrr_at(frequencies, [1e-3, 4e-3])
    falling = psrr.psrr_at(frequencies, [4e-3, 1e-3])
    assert rising == pytest.approx(-20.0 * math.log10(2e-3))
    assert falling == pytest.approx(rising)


def test_phase_is_ignored():
    frequencies = [100.0, 1e3, 1e4]
    assert psrr.psrr_at(frequencies, [-1e-3j] * 3) == pytest.approx(60.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["psrr_above.csv", "psrr_below.csv",
                                  "psrr_garbled.csv", "psrr_nan.csv"])
def test_bad_case_raises(case):
    with pytest.raises(psrr.MeasureError):
        measure_case(case)


def test_missing_file_raises(tmp_path):
    with pytest.raises(psrr.MeasureError):
        psrr.read_response(str(tmp_path / "psrr.csv"))


def test_zero_response_raises():
    with pytest.raises(psrr.MeasureError):
        psrr.psrr_at([100.0, 1e3, 1e4], [1e-3, 0.0, 1e-3])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_figure(tmp_path):
    result = run_command(tmp_path, "psrr_first_order.csv")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split("=")
    assert name.strip() == "psrr_db"
    assert float(value) == pytest.approx(FIRST_ORDER_DB, abs=0.05)


@pytest.mark.parametrize("case", [None, "psrr_above.csv", "psrr_garbled.csv"])
def test_command_fails(tmp_path, case):
    result = run_command(tmp_path, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "psrr:" in result.stderr
