# ============================================================================
# test_boxtc.py  Tests of the box-method temperature coefficient
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))

import boxtc  # noqa: E402

# The bowl peaks at 1.2 V at 30 C and falls by 2.0 mV to 125 C. Over the 34
# points from -40 to 125 C the mean of (T - 30)^2 is 2562.5 C^2, which puts the
# mean at 1.2 - 2.0e-3 * 2562.5 / 9025 V.
BOWL_MEAN_V = 1.2 - 2.0e-3 * 2562.5 / 9025.0
BOWL_TC_PPM = 2.0e-3 / (BOWL_MEAN_V * 165.0) * 1e6
BOWL_MIN_MV = 1198.0
BOWL_MAX_MV = 1200.0

# A 10 uV/C line through 1.2 V at 42.5 C spans 1.65 mV with a mean of 1.2 V.
LINE_TC_PPM = 1.65e-3 / (1.2 * 165.0) * 1e6


def run_command(tmp_path, case=None):
    """Run boxtc.py as signoff does, with the case copied in as tc.csv."""
    if case is not None:
        shutil.copy(os.path.join(CASES, case), tmp_path / "tc.csv")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "measure/boxtc.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          check=False)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def measure_case(case):
    return boxtc.box_tc(*boxtc.read_sweep(os.path.join(CASES, case)))


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

def test_bowl_value():
    figures = measure_case("tc_bowl.csv")
    assert figures["tc_ppm"] == pytest.approx(BOWL_TC_PPM, abs=1e-4)
    assert figures["tc_ppm"] == pytest.approx(10.1058, abs=1e-3)
    assert figures["vref_min_mv"] == pytest.approx(BOWL_MIN_MV, abs=1e-4)
    assert figures["vref_max_mv"] == pytest.approx(BOWL_MAX_MV, abs=1e-4)


def test_bowl_uses_mean_not_nominal():
    # Dividing by VREF at 27 C would give 10.1010 ppm/C.
    figures = measure_case("tc_bowl.csv")
    assert abs(figures["tc_ppm"] - 10.1010) > 3e-3


@pytest.mark.parametrize("case", ["tc_bowl_mirrored.csv", "tc_bowl_wrdata3.csv",
                                  "tc_bowl_wide.csv"])
def test_bowl_variants_agree(case):
    reference = measure_case("tc_bowl.csv")
    figures = measure_case(case)
    for name, value in reference.items():
        assert figures[name] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("case", ["tc_rising.csv", "tc_falling.csv"])
def test_line_in_both_directions(case):
    figures = measure_case(case)
    assert figures["tc_ppm"] == pytest.approx(LINE_TC_PPM, abs=1e-6)
    assert figures["vref_min_mv"] == pytest.approx(1199.175, abs=1e-6)
    assert figures["vref_max_mv"] == pytest.approx(1200.825, abs=1e-6)


def test_extremes_in_both_orders():
    temperatures = [-40.0, 0.0, 40.0, 80.0, 125.0]
    low_first = boxtc.box_tc(temperatures, [1.1990, 1.2000, 1.2004, 1.2002, 1.1996])
    high_first = boxtc.box_tc(temperatures, [1.2004, 1.1996, 1.1990, 1.2000, 1.2002])
    for figures in (low_first, high_first):
        assert figures["vref_min_mv"] == pytest.approx(1199.0)
        assert figures["vref_max_mv"] == pytest.approx(1200.4)
        assert figures["tc_ppm"] == pytest.approx(1.4e-3 / (1.19984 * 165.0) * 1e6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["tc_truncated_hot.csv", "tc_truncated_cold.csv",
                                  "tc_few.csv", "tc_garbled.csv", "tc_nan.csv",
                                  "tc_empty.csv"])
def test_bad_case_raises(case):
    with pytest.raises(boxtc.MeasureError):
        measure_case(case)


def test_missing_file_raises(tmp_path):
    with pytest.raises(boxtc.MeasureError):
        boxtc.read_sweep(str(tmp_path / "tc.csv"))


def test_disagreeing_temperature_columns(tmp_path):
    path = tmp_path / "tc.csv"
    path.write_text("".join(f"{t} {t} 1.2\n" for t in (-40, 0, 40, 80)) + "125 120 1.2\n")
    with pytest.raises(boxtc.MeasureError):
        boxtc.read_sweep(str(path))


def test_edge_tolerance():
    voltages = [1.2, 1.201, 1.2, 1.201, 1.2]
    boxtc.box_tc([-39.6, 0.0, 40.0, 80.0, 124.6], voltages)
    with pytest.raises(boxtc.MeasureError):
        boxtc.box_tc([-39.4, 0.0, 40.0, 80.0, 125.0], voltages)
    with pytest.raises(boxtc.MeasureError):
        boxtc.box_tc([-40.0, 0.0, 40.0, 80.0, 124.4], voltages)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    result = run_command(tmp_path, "tc_bowl.csv")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"tc_ppm", "vref_min_mv", "vref_max_mv"}
    assert figures["tc_ppm"] == pytest.approx(BOWL_TC_PPM, abs=1e-3)


@pytest.mark.parametrize("case", [None, "tc_truncated_hot.csv", "tc_garbled.csv"])
def test_command_fails(tmp_path, case):
    result = run_command(tmp_path, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "boxtc:" in result.stderr


def test_command_without_folder():
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "measure/boxtc.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True,
                            check=False)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Generated inputs
# ----------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    generated = sorted(os.listdir(tmp_path))
    assert generated
    for name in generated:
        with open(tmp_path / name, encoding="ascii") as fresh, \
                open(os.path.join(CASES, name), encoding="ascii") as committed:
            assert fresh.read() == committed.read(), name
