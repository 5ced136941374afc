# ============================================================================
# test_make_restore.py  Restore lists from schematics and extracted netlists
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# two live units of the drawn core's resistors and one dummy, as Magic
# writes them
EXTRACTED = """* pufref_core, extracted by Magic
.subckt pufref_core vdda vss vpg vpc vref_raw vbe
X3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=15
X7 r1t net_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=15
X12 e1 nb nb vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=10
X40 vref_raw net_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=15
Cw0 e1 e2 3.6e-15
.ends
"""


def project_copy(tmp_path):
    """The generator and the schematics in a folder of their own."""
    (tmp_path / "bench").mkdir()
    shutil.copy(ROOT / "bench" / "make_restore.py", tmp_path / "bench")
    shutil.copytree(ROOT / "circuit", tmp_path / "circuit")
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED)
    return tmp_path, netlist


def run(folder, *arguments):
    return subprocess.run([sys.executable, str(folder / "bench" / "make_restore.py"), *arguments],
                          capture_output=True, text=True, check=False, cwd=folder)


def alters(path):
    return [line for line in path.read_text().splitlines() if line.startswith("alter")]


def test_schematic_lists_name_the_core_instances(tmp_path):
    folder, _ = project_copy(tmp_path)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    lines = alters(folder / "bench" / "restore_top.inc")
    assert "alter @b.xdut.xcore.xr1a.brbody[tc1] = xhigh_tc1" in lines
    assert not (folder / "bench" / "restore_core.inc").exists()


def test_extracted_core_reaches_the_body_through_the_kit_wrapper(tmp_path):
    folder, netlist = project_copy(tmp_path)
    result = run(folder, "--extracted", str(netlist))
    assert result.returncode == 0, result.stderr
    core = alters(folder / "bench" / "restore_core.inc")
    assert core == [f"alter @b.xcore.{name}.x0.brbody[{tc}] = {value}"
                    for name in ("x3", "x7", "x40")
                    for tc, value in (("tc1", "xhigh_tc1"), ("tc2", "2.7e-6"))]
    top = alters(folder / "bench" / "restore_top.inc")
    assert "alter @b.xdut.xcore.x7.x0.brbody[tc1] = xhigh_tc1" in top
    assert not any(".xr1a." in line for line in top)
    assert any(".xbuffer." in line for line in top)


def test_lists_limits_what_is_written(tmp_path):
    folder, netlist = project_copy(tmp_path)
    result = run(folder, "--extracted", str(netlist), "--lists", "restore_core.inc")
    assert result.returncode == 0, result.stderr
    assert (folder / "bench" / "restore_core.inc").exists()
    assert not (folder / "bench" / "restore_top.inc").exists()


def test_core_list_needs_an_extracted_netlist(tmp_path):
    folder, _ = project_copy(tmp_path)
    result = run(folder, "--lists", "restore_core.inc")
    assert result.returncode != 0
    assert "no list restore_core.inc" in result.stderr


def test_missing_netlist_fails(tmp_path):
    folder, _ = project_copy(tmp_path)
    result = run(folder, "--extracted", str(folder / "absent.spice"))
    assert result.returncode != 0
    assert "not found" in result.stderr
