# ============================================================================
# test_restore_tc.py  Restored res_xhigh_po body against the kit's formula
# ============================================================================
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
TEMPERATURES = (-40.0, 27.0, 125.0)
TC2 = 2.7e-6

# The B source acts about 27 C where the kit means 25 C, which leaves the
# restored body about 0.5 % high at every temperature.
TOLERANCE = 0.007


def lock_corners():
    with open(ROOT / "signoff" / "pufref.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def run_body(folder, res_corner, tc1, length):
    """Return the sheet resistance and the body current at each temperature."""
    includes = "\n".join(
        f".include {KIT / 'continuous' / name}"
        for name in ("parameters_fet_tt.spice", f"parameters_res_{res_corner}.spice",
                     "parameters_cap_nom.spice", "models_global.spice", "models_resistors.spice",
                     "models_capacitors.spice"))
    points = "\n".join(
        f"option temp = {temperature}\nop\nlet current = -i(vbody)\necho \"current = $&current\""
        for temperature in TEMPERATURES)
    deck = f"""* restored body check
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
.csparam rs = {{sw_sky130_fd_pr__res_xhigh_po_rs}}
vbody top 0 0.1
xbody top 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l={length}
.control
set num_threads=1
echo "rs = $&rs"
alter @b.xbody.brbody[tc1] = {tc1}
alter @b.xbody.brbody[tc2] = {TC2}
{points}
.endc
.end
"""
    path = folder / "body.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=120, check=False, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    rs = [float(v) for v in re.findall(r"^rs = (\S+)", result.stdout, re.MULTILINE)]
    currents = [float(v) for v in re.findall(r"^current = (\S+)", result.stdout, re.MULTILINE)]
    assert len(rs) == 1 and len(currents) == len(TEMPERATURES), result.stdout
    return rs[0], currents


@pytest.mark.parametrize("corner", lock_corners(), ids=lambda corner: corner["name"])
def test_restored_body_follows_kit(corner, tmp_path):
    res_corner = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    tc1 = corner["params"]["xhigh_tc1"]
    length = 100.0
    rs, currents = run_body(tmp_path, res_corner, tc1, length)

    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * rs, abs=1e-9)

    weff = 0.69 - 0.056
    body_25 = rs * (length - 0.0592) / (weff - 0.0672 * max(0.69 - 0.69, 0))
    head = 188.2 / (weff + 1.41)
    for temperature, current in zip(TEMPERATURES, currents):
        delta = temperature - 25.0
        expected = body_25 * (1 + tc1 * delta + TC2 * delta ** 2) + 2 * head
        simulated = 0.1 / current
        print(f"{corner['name']:8s} {temperature:6.1f} C  simulated {simulated:10.1f}  "
              f"kit {expected:10.1f}  error {100 * (simulated / expected - 1):+.3f} %")
        assert simulated == pytest.approx(expected, rel=TOLERANCE)
