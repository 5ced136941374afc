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
    return [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("alter")]


def branches(path):
    """The alter lines of each branch of the first view switch, by name."""
    found = {}
    branch = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["if"]:
            branch = words[1]
            found[branch] = []
        elif words[:1] == ["else"]:
            branch = "else"
            found[branch] = []
        elif words[:1] == ["end"]:
            return found
        elif branch and line.strip().startswith("alter"):
            found[branch].append(line.strip())
    return found


def test_schematic_lists_name_the_core_instances(tmp_path):
    folder, _ = project_copy(tmp_path)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    lines = alters(folder / "bench" / "restore_top.inc")
    assert "alter @b.xdut.xreference.xcore.xr1a.brbody[tc1] = xhigh_tc1" in lines
    assert "if $?schematic_core" not in (folder / "bench" / "restore_top.inc").read_text()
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
    assert "alter @b.xdut.xreference.xcore.x7.x0.brbody[tc1] = xhigh_tc1" in top
    assert any(".xbuffer." in line for line in top)


def test_drawn_core_keeps_its_schematic_list_behind_the_switch(tmp_path):
    folder, netlist = project_copy(tmp_path)
    result = run(folder, "--extracted", str(netlist))
    assert result.returncode == 0, result.stderr
    found = branches(folder / "bench" / "restore_top.inc")
    assert set(found) == {"$?schematic_core", "else"}
    schematic = found["$?schematic_core"]
    assert len(schematic) == 2 * 30
    assert all(".xcore.xr" in line for line in schematic)
    assert found["else"][0] == "alter @b.xdut.xreference.xcore.x3.x0.brbody[tc1] = xhigh_tc1"
    assert not any(".xcore.xr" in line for line in found["else"])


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
