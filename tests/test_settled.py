# ============================================================================
# test_settled.py  Tests of the settled operating-point check
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import settled  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# A few nodes of a healthy state at tt, as wrnodev writes them
HEALTHY = {
    "vdda_s": 3.3,
    "vdda": 3.29996,
    "vref": 1.20891,
    "xdut.vref_raw": 1.20889,
    "xdut.xcore.r2k": 0.947159,
    "xdut.vpg": 1.84596,
}


def write_nodes(path, nodes, header=True):
    lines = []
    if header:
        lines += ["* Intermediate Transient Solution", "* Recorded at simulation time: 0"]
    lines += [f".ic v({name}) = {value:g}" for name, value in nodes.items()]
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, transient, operating):
    write_nodes(folder / settled.TRANSIENT_FILE, transient)
    write_nodes(folder / settled.OPERATING_FILE, operating)


def run_command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "measure/settled.py", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          check=False)


# ----------------------------------------------------------------------------
# Settled states
# ----------------------------------------------------------------------------

def test_equal_states(tmp_path):
    write_pair(tmp_path, HEALTHY, HEALTHY)
    figures = settled.measure(str(tmp_path))
    assert figures["op_vref_shift_mv"] == pytest.approx(0.0)
    assert figures["op_node_shift_mv"] == pytest.approx(0.0)
    assert figures["op_nodes"] == len(HEALTHY)


def test_small_shift(tmp_path):
    operating = dict(HEALTHY, vref=1.20941)
    write_pair(tmp_path, HEALTHY, operating)
    figures = settled.measure(str(tmp_path))
    assert figures["op_vref_shift_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["op_node_shift_mv"] == pytest.approx(0.5, abs=1e-6)


def test_command_prints_figures(tmp_path):
    write_pair(tmp_path, HEALTHY, HEALTHY)
    result = run_command(tmp_path)
    assert result.returncode == 0
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["op_vref_shift_mv", "op_node_shift_mv", "op_nodes"]


# ----------------------------------------------------------------------------
# False states
# ----------------------------------------------------------------------------

def test_false_state_refused(tmp_path):
    # the R2 chain at hundreds of volts with VREF_RAW below ground
    operating = dict(HEALTHY, vref=0.00333, **{"xdut.vref_raw": -1.13016,
                                              "xdut.xcore.r2k": -694.981})
    write_pair(tmp_path, HEALTHY, operating)
    with pytest.raises(MeasureError, match="outside the rails"):
        settled.measure(str(tmp_path))


def test_false_transient_refused(tmp_path):
    transient = dict(HEALTHY, **{"xdut.xcore.r2k": 74838.8})
    write_pair(tmp_path, transient, HEALTHY)
    with pytest.raises(MeasureError, match="transient: 1 nodes outside"):
        settled.measure(str(tmp_path))


def test_vref_shift_refused(tmp_path):
    operating = dict(HEALTHY, vref=1.21091)
    write_pair(tmp_path, HEALTHY, operating)
    with pytest.raises(MeasureError, match="differs from the settled"):
        settled.measure(str(tmp_path))


def test_command_fails_on_false_state(tmp_path):
    operating = dict(HEALTHY, **{"xdut.xcore.r2k": -694.981})
    write_pair(tmp_path, HEALTHY, operating)
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "outside the rails" in result.stderr


# ----------------------------------------------------------------------------
# Transient-only benches
# ----------------------------------------------------------------------------

def test_rails_healthy(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    result = run_command(tmp_path, "rails")
    assert result.returncode == 0
    assert result.stdout.strip() == f"tran_nodes = {len(HEALTHY)}"


def test_rails_false_state(tmp_path):
    transient = dict(HEALTHY, **{"xdut.xcore.r1t": 74838.8})
    write_nodes(tmp_path / settled.TRANSIENT_FILE, transient)
    result = run_command(tmp_path, "rails")
    assert result.returncode == 1
    assert "xdut.xcore.r1t 74838.8 V" in result.stderr


def test_unknown_argument(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    result = run_command(tmp_path, "everything")
    assert result.returncode == 2


# ----------------------------------------------------------------------------
# Files that can't be read
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    with pytest.raises(MeasureError, match="file not found"):
        settled.measure(str(tmp_path))


def test_node_lists_differ(tmp_path):
    operating = dict(HEALTHY)
    del operating["xdut.vpg"]
    write_pair(tmp_path, HEALTHY, operating)
    with pytest.raises(MeasureError, match="node lists differ"):
        settled.measure(str(tmp_path))


def test_supply_missing(tmp_path):
    nodes = dict(HEALTHY)
    del nodes["vdda_s"]
    write_pair(tmp_path, nodes, nodes)
    with pytest.raises(MeasureError, match="supply node vdda_s missing"):
        settled.measure(str(tmp_path))


def test_garbled_line(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    (tmp_path / settled.OPERATING_FILE).write_text(".ic v(vref) = one\n")
    with pytest.raises(MeasureError, match="cannot parse"):
        settled.measure(str(tmp_path))


def test_empty_file(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    write_nodes(tmp_path / settled.OPERATING_FILE, {}, header=True)
    with pytest.raises(MeasureError, match="no data"):
        settled.measure(str(tmp_path))


def test_value_not_finite(tmp_path):
    write_nodes(tmp_path / settled.TRANSIENT_FILE, HEALTHY)
    (tmp_path / settled.OPERATING_FILE).write_text(".ic v(vref) = nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        settled.measure(str(tmp_path))


def test_no_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "measure/settled.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
