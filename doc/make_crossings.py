#!/usr/bin/env python3
# ============================================================================
# make_crossings.py  Figure tables of the crossings document
# ============================================================================
"""Write doc/crossings_tables.rst from the run folders that `make crossings`
leaves in build/crossings/spec. Run from the project root after that target."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings" / "spec"
OUTPUT = ROOT / "doc" / "crossings_tables.rst"

CROSSINGS = (
    ("C1", "ss_3v0_cold_passive_high"),
    ("C2", "ff_3v0_hot_passive_low"),
    ("C3", "ss_3v6_cold_passive_low"),
    ("C4", "ff_3v0_hot_passive_high"),
    ("C5", "ss_3v6_cold_vddl_low"),
    ("C6", "tt_3v0_hot"),
    ("C7", "tt_3v6_cold"),
    ("C8", "sf_3v0_cold_passive_high"),
    ("C9", "fs_3v6_hot_passive_low"),
    ("C10", "ff_3v6_cold_passive_low"),
)

# bench, title, and its figures: (figure, row, limit, unit, scale)
TABLES = (
    ("core", "Drawn core", (
        ("vref_raw_mv", "core_vref_raw", "1150 to 1250", "mV", 1),
    )),
    ("startup", "Start-up from a 10 us ramp", (
        ("startup_us", "startup", "max 100", "us", 1),
        ("vref_peak_mv", "-", "-", "mV", 1),
    )),
    ("dead", "Dead start", (
        ("dead_start_us", "seq_dead_start", "max 100", "us", 1),
        ("vref_peak_mv", "-", "-", "mV", 1),
    )),
    ("compliance", "Bias sinks", (
        ("ibias0_err_pct", "bias0", "max 2", "%", 1),
        ("ibias1_err_pct", "bias1", "max 2", "%", 1),
        ("ibias2_err_pct", "bias2", "max 2", "%", 1),
        ("ibias3_err_pct", "bias3", "max 2", "%", 1),
    )),
    ("pm", "Buffer", (
        ("pm_deg", "pm", "min 55", "deg", 1),
        ("gbw_khz", "-", "-", "kHz", 1),
    )),
    ("psrr", "Supply rejection and output resistance", (
        ("psrr_db", "psrr", "min 40", "dB", 1),
        ("vref_zout_ohm", "-", "-", "ohm", 1),
    )),
    ("idd", "Supply current", (
        ("idd_ua", "-", "-", "uA", 1),
    )),
    ("top", "Whole circuit and test modes", (
        ("vref_mv", "vref", "1150 to 1250", "mV", 1),
        ("ibias_low_ua", "ibias_low", "min 0.5", "uA", 1),
        ("ibias_high_ua", "ibias_high", "max 2.5", "uA", 1),
        ("readback_vbe_mv", "readback_vbe", "max 3", "mV", 1),
        ("readback_vref_mv", "readback_vref", "max 3", "mV", 1),
        ("readback_iref_pct", "readback_iref", "max 3", "%", 1),
        ("vref_shift_mv", "test_shift", "max 0.5", "mV", 1),
        ("vbe_entry_pct", "vbe_entry", "max 1", "%", 1),
        ("vbe_exit_pct", "vbe_exit", "max 1", "%", 1),
        ("vref_entry_pct", "vref_entry", "max 1", "%", 1),
        ("vref_exit_pct", "vref_exit", "max 1", "%", 1),
        ("iref_entry_pct", "iref_entry", "max 1", "%", 1),
        ("iref_exit_pct", "iref_exit", "max 1", "%", 1),
        ("idd_testmux_ua", "-", "-", "uA", 1),
        ("vref_gate_close_us", "-", "-", "us", 1),
    )),
    ("seq", "Power sequencing", (
        ("absent_gate_v", "seq_vddl_absent_gate", "max 0.5", "V", 1),
        ("absent_vref_mv", "seq_vddl_absent_vref", "max 3", "mV", 1),
        ("late_gate_v", "seq_vddl_late_gate", "max 0.5", "V", 1),
        ("late_startup_us", "seq_vddl_late_startup", "max 100", "us", 1),
        ("lost_gate_v", "seq_vddl_lost_gate", "max 0.5", "V", 1),
        ("slow_ramp_ms", "seq_slow_ramp", "max 10.1", "ms", 1),
        ("brownout_us", "seq_brownout", "max 100", "us", 1),
    )),
    ("supply", "Supply sweep", (
        ("early_v", "n2_early_voltage", "min 50", "V", 1),
        ("vref_gain_mv_per_v", "n2_vref_supply_gain", "max 10", "mV/V", 1),
    )),
)

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(bench, corner):
    """Figures that a run printed, the last value of each name."""
    folder = RUNS / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"make_crossings: {log} is missing; run make crossings first")
    found = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def number(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3f}"
    return f"{value:.1e}"


def table(bench, rows):
    runs = {label: figures(bench, corner) for label, corner in CROSSINGS}
    header = ["Figure", "Row", "Limit", "Unit"] + [label for label, _ in CROSSINGS]
    body = []
    for figure, row, limit, unit, scale in rows:
        cells = [figure, row, limit, unit]
        for label, _ in CROSSINGS:
            if figure not in runs[label]:
                sys.exit(f"make_crossings: {bench} at {label} printed no {figure}")
            cells.append(number(runs[label][figure] * scale))
        body.append(cells)
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in body]
    lines.append(rule)
    return lines


def main():
    lines = [".. Written by doc/make_crossings.py from build/crossings/spec. Edit that script, not this file.", ""]
    for index, (bench, title, rows) in enumerate(TABLES, start=1):
        heading = f"3.{index} {title}"
        lines += [heading, "-" * len(heading), "",
                  f"The {bench} bench's figures are listed in the table below.", ""]
        lines += table(bench, rows)
        lines.append("")
    OUTPUT.write_text("\n".join(lines))
    print(f"make_crossings: {len(TABLES)} tables written to {OUTPUT}")


if __name__ == "__main__":
    main()
