# ============================================================================
# test_samples.py  Tests of the sample list of a seeded run
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import samples  # noqa: E402

CORE_LINE = "core check at 27 C: vref 1.209 V, idd 4.1E-06 A in 1.2E-06 to 1.1E-05 A"


def make_sample(folder, number, run_lines, post_lines=None):
    path = folder / f"tt_sample_{number}"
    path.mkdir()
    (path / "run.log").write_text("\n".join(run_lines) + "\n")
    if post_lines is not None:
        (path / "post.log").write_text("\n".join(post_lines) + "\n")


def test_figure_in_the_log(tmp_path, capsys):
    for number, value in enumerate([1208.0, 1210.0, 1209.0], start=1):
        make_sample(tmp_path, number, [CORE_LINE, f"vref_mv = {value}"])
    assert samples.main([str(tmp_path), "vref_mv"]) == 0
    out = capsys.readouterr().out
    assert "3 samples read, 0 voided" in out
    assert "median 1209," in out


# ----------------------------------------------------------------------------
# Figures that the post prints
# ----------------------------------------------------------------------------

def test_figure_from_the_post(tmp_path, capsys):
    for number, value in enumerate([11.0, 15.0, 13.0, 30.0], start=1):
        make_sample(tmp_path, number, [CORE_LINE, "tc_points = 34"],
                    [f"tc_ppm = {value}", "vref_min_mv = 1200.1"])
    assert samples.main([str(tmp_path), "tc_ppm"]) == 0
    out = capsys.readouterr().out
    assert "4 samples read, 0 voided" in out
    assert "median 14," in out
    assert "highest 30" in out


def test_post_figure_after_a_run_error_is_voided(tmp_path, capsys):
    make_sample(tmp_path, 1, [CORE_LINE, "Error: 2.6e+211, 2 out of range for ^"],
                ["tc_ppm = 12.0"])
    make_sample(tmp_path, 2, [CORE_LINE], ["tc_ppm = 12.5"])
    assert samples.main([str(tmp_path), "tc_ppm"]) == 1
    out = capsys.readouterr().out
    assert "sample 1 voided: Error: 2.6e+211, 2 out of range for ^" in out
    assert "1 samples read, 1 voided" in out


def test_post_with_a_message_is_voided(tmp_path, capsys):
    make_sample(tmp_path, 1, [CORE_LINE, "core check failed at some temperature: no data written"],
                ["boxtc: tc.csv: file not found"])
    assert samples.main([str(tmp_path), "tc_ppm"]) == 1
    out = capsys.readouterr().out
    assert "sample 1 voided:" in out
    assert "core check failed at some temperature" in out


def test_post_figure_without_a_run_log_is_voided(tmp_path, capsys):
    path = tmp_path / "tt_sample_1"
    path.mkdir()
    (path / "post.log").write_text("tc_ppm = 12.0\n")
    assert samples.main([str(tmp_path), "tc_ppm"]) == 1
    out = capsys.readouterr().out
    assert "sample 1 voided: no run.log" in out


def test_post_figure_after_an_unparsed_figure_is_voided(tmp_path, capsys):
    make_sample(tmp_path, 1, [CORE_LINE, "tc_ppm = garbled"], ["tc_ppm = 12.0"])
    assert samples.main([str(tmp_path), "tc_ppm"]) == 1
    out = capsys.readouterr().out
    assert "sample 1 voided: cannot parse 'tc_ppm = garbled'" in out
