# ============================================================================
# settled.py  Operating point held to the settled transient
# ============================================================================

"""Check that a bench's operating point is the settled state of its ramp.

A bench writes ``settled_tran.ic`` with ngspice's ``wrnodev`` at the end of its
ramp transient and ``settled_op.ic`` after the operating point that its AC runs
use. Each data line reads ``.ic v(NODE) = VALUE``; lines that start with ``*``
and blank lines are skipped, and every other line must parse.

Both files must hold the same nodes, every node must lie within the rails (0 V
and the vdda source node vdda_s, with 0.1 V to spare), and VREF must agree
within 1 mV. The res_xhigh_po body can otherwise settle with inner nodes at
hundreds of volts, which no figure of the bench would show.

With the argument ``rails``, a transient-only bench is checked: every node of
``settled_tran.ic`` must lie within the rails.
"""

import math
import os
import re
import sys

from wrdata import MeasureError, read_lines

TRANSIENT_FILE = "settled_tran.ic"
OPERATING_FILE = "settled_op.ic"
SUPPLY_NODE = "vdda_s"
OUTPUT_NODE = "vref"
RAIL_MARGIN_V = 0.1
VREF_TOLERANCE_V = 1e-3

LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_nodes(path):
    """Return {node: voltage} read from a wrnodev file."""
    lines = read_lines(path)

    nodes = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = LINE.match(text)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{text}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if name in nodes:
            raise MeasureError(f"{path}:{number}: node {name} repeats")
        nodes[name] = value

    if not nodes:
        raise MeasureError(f"{path}: no data")
    return nodes


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def outside_rails(nodes, label):
    """Raise if any node lies outside 0 V and the supply, with the margin."""
    if SUPPLY_NODE not in nodes:
        raise MeasureError(f"{label}: supply node {SUPPLY_NODE} missing")
    low = -RAIL_MARGIN_V
    high = nodes[SUPPLY_NODE] + RAIL_MARGIN_V
    bad = sorted((name for name, value in nodes.items() if not low <= value <= high),
                 key=lambda name: -abs(nodes[name]))
    if bad:
        shown = ", ".join(f"{name} {nodes[name]:.6g} V" for name in bad[:5])
        raise MeasureError(f"{label}: {len(bad)} nodes outside the rails ({shown})")


def compare(transient, operating):
    """Return the figures of a settled operating point, or raise."""
    if set(transient) != set(operating):
        missing = sorted(set(transient) ^ set(operating))
        raise MeasureError(f"node lists differ ({', '.join(missing[:5])})")
    outside_rails(transient, "transient")
    outside_rails(operating, "operating point")

    if OUTPUT_NODE not in operating:
        raise MeasureError(f"output node {OUTPUT_NODE} missing")
    shift = abs(operating[OUTPUT_NODE] - transient[OUTPUT_NODE])
    if shift > VREF_TOLERANCE_V:
        raise MeasureError(
            f"operating point VREF {operating[OUTPUT_NODE]:.6g} V differs from the "
            f"settled transient's {transient[OUTPUT_NODE]:.6g} V by {shift * 1e3:.3g} mV")

    # nodes of the block alone, not the bench's own references
    inside = [name for name in operating if name.startswith("xdut.") or name == OUTPUT_NODE]
    largest = max(abs(operating[name] - transient[name]) for name in inside)
    return {
        "op_vref_shift_mv": shift * 1e3,
        "op_node_shift_mv": largest * 1e3,
        "op_nodes": len(operating),
    }


def measure(folder):
    return compare(read_nodes(os.path.join(folder, TRANSIENT_FILE)),
                   read_nodes(os.path.join(folder, OPERATING_FILE)))


def measure_rails(folder):
    transient = read_nodes(os.path.join(folder, TRANSIENT_FILE))
    outside_rails(transient, "transient")
    return {"tran_nodes": len(transient)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if arguments not in ([], ["rails"]):
        print("usage: python3 measure/settled.py [rails]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settled: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure_rails(folder) if arguments else measure(folder)
    except MeasureError as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
