# ============================================================================
# test_make_lists.py  Generated lists of a view from its extraction
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# two live units of the drawn core's resistors, one dummy, the R1-side NMOS
# and a mirror unit on vdda, as Magic writes them
EXTRACTED = """* pufref_core, extracted by Magic
.subckt pufref_core vdda vss vpg vpc vref_raw vbe
X3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=15
X7 r1t net_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=15
X12 e1 nb r1t vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=10
X19 nb vpg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=20
X40 vref_raw net_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=15
Cw0 e1 e2 3.6e-15
.ends
"""

CONFIG = """include = "signoff/{view}.limits.toml"

[library]
cells     = ["pufref_core"]
layout    = "build/layout/{{cell}}.gds"
schematic = "circuit/{{cell}}.sp"

[spice]
init    = ["set pufref_view = {view}"]
include = ["build/lists/{view}/lists.inc"]
"""


def project_copy(tmp_path, view="pufref_core", config=CONFIG):
    """The generator, the schematics, one configuration and its extraction."""
    (tmp_path / "bench").mkdir()
    shutil.copy(ROOT / "bench" / "make_lists.py", tmp_path / "bench")
    shutil.copytree(ROOT / "circuit", tmp_path / "circuit")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / f"{view}.toml").write_text(config.format(view=view))
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "pufref_core.spice").write_text(EXTRACTED)
    return tmp_path


def run(folder, *configs):
    return subprocess.run([sys.executable, str(folder / "bench" / "make_lists.py"), *configs],
                          capture_output=True, text=True, check=False, cwd=folder)


def lists(path):
    """{name: words} of the set lines of a lists.inc."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["set"] and words[3:4] == ["("]:
            found[words[1]] = words[4:-1]
        elif words[:1] == ["set"]:
            found[words[1]] = words[3:]
    return found


def test_drawn_core_reaches_the_body_through_the_kit_wrapper(tmp_path):
    folder = project_copy(tmp_path)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode == 0, result.stderr
    found = lists(folder / "build" / "lists" / "pufref_core" / "lists.inc")
    assert found["lists_view"] == ["pufref_core"]
    assert found["restore_core"] == [f"b.xcore.{name}.x0.brbody" for name in ("x3", "x7", "x40")]
    assert "b.xdut.xreference.xcore.x7.x0.brbody" in found["restore_top"]
    assert not any(".xcore.xr" in name for name in found["restore_top"])
    assert any(".xbuffer." in name for name in found["restore_top"])
    assert "b.xdut.xcore.x40.x0.brbody" in found["restore_loop"]


def test_probes_follow_the_drawn_core(tmp_path):
    folder = project_copy(tmp_path)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode == 0, result.stderr
    found = lists(folder / "build" / "lists" / "pufref_core" / "lists.inc")
    assert found["probe_branch"] == ["m.xdut.xreference.xcore.x12.msky130_fd_pr__nfet_g5v0d10v5"]
    assert found["probe_core"] == ["m.xdut.xreference.xcore.x19.msky130_fd_pr__pfet_g5v0d10v5"]
    # leaves on their schematics keep their schematic names
    assert all(".xtestmux.xbias_" in name or ".xtestmux.x" in name for name in found["probe_testmux"])
    assert "m.xdut.xtestmux.xrep_unita.msky130_fd_pr__pfet_g5v0d10v5" in found["probe_testmux"]


def test_schematic_view_names_the_schematic_instances(tmp_path):
    config = CONFIG.replace('layout    = "build/layout/{{cell}}.gds"\n', "")
    folder = project_copy(tmp_path, "pufref_plain", config)
    result = run(folder, "signoff/pufref_plain.toml")
    assert result.returncode == 0, result.stderr
    found = lists(folder / "build" / "lists" / "pufref_plain" / "lists.inc")
    assert "b.xdut.xreference.xcore.xr1a.brbody" in found["restore_top"]
    assert len(found["restore_core"]) == 30


def test_guard_names_the_view(tmp_path):
    folder = project_copy(tmp_path)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode == 0, result.stderr
    for name in ("lists.inc", "body_noise.inc"):
        text = (folder / "build" / "lists" / "pufref_core" / name).read_text()
        assert "strcmp other_view $pufref_view pufref_core" in text
        assert text.count("echo \"Error:") == 2


def test_noise_bodies_of_the_drawn_core(tmp_path):
    folder = project_copy(tmp_path)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode == 0, result.stderr
    text = (folder / "build" / "lists" / "pufref_core" / "body_noise.inc").read_text()
    assert "fbody0  xdut.xreference.xcore.x3.x0.t1  xdut.xreference.xcore.x3.x0.t2  vbody0  1" in text
    settings = (folder / "build" / "lists" / "pufref_core" / "body_noise_set.inc").read_text()
    # 15 um units at 0.69 um: (15 - 0.0592) / (0.69 - 0.056 + 2 polycd)
    assert "let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc" in settings


def test_configuration_without_its_view_fails(tmp_path):
    config = CONFIG.replace('init    = ["set pufref_view = {view}"]\n', "")
    folder = project_copy(tmp_path, config=config)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode != 0
    assert "does not name its view" in result.stderr


def test_configuration_with_another_views_lists_fails(tmp_path):
    config = CONFIG.replace("build/lists/{view}/lists.inc", "build/lists/pufref/lists.inc")
    folder = project_copy(tmp_path, config=config)
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode != 0
    assert "does not hand its runs build/lists/pufref_core/lists.inc" in result.stderr


def test_missing_extraction_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "build" / "extracted" / "pufref_core.spice").unlink()
    result = run(folder, "signoff/pufref_core.toml")
    assert result.returncode != 0
    assert "not found" in result.stderr
