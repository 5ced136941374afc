#!/usr/bin/env python3
# ============================================================================
# make_restore.py  Writes the res_xhigh_po body TC restore lists
# ============================================================================
"""Write bench/restore_*.inc, the .control lines that give every
res_xhigh_po body back the kit's tc1 and tc2, which ngspice drops when it
turns the behavioural body into a B source.

Run from the project root: python3 bench/make_restore.py
With --extracted NETLIST, the subcircuits of that netlist (the drawn core as
signoff extracts it) replace their schematics, and restore_core.inc is
written for bench/core.sp as well. --lists names the lists to write.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESISTOR = "sky130_fd_pr__res_xhigh_po"
# The fixed-width resistors that Magic extracts are the kit's wrappers of
# the generic model, one instance x0 deeper.
BODY_GENERIC = "brbody"
FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_xhigh_po_\d+p\d+$")

# instance roots of each list: (instance path, subcircuit)
LISTS = {
    "restore_top.inc": [("xdut", "pufref")],
    "restore_loop.inc": [("xdut.xcore", "pufref_core"), ("xdut.xcbias", "pufref_cbias"),
                         ("xdut.xstartup", "pufref_startup"), ("xdut.xbuffer", "pufref_buffer")],
}
# written only from an extracted core
LISTS_EXTRACTED = {
    "restore_core.inc": [("xcore", "pufref_core")],
}


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def statements(path):
    """Yield (subcircuit, words, line) for each statement of a netlist.

    Comments and blank lines are skipped. The subcircuit is None outside
    .subckt and .ends, and the .subckt and .ends lines carry their own."""
    current = None
    for line in join_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
        yield current, words, line
        if keyword == ".ends":
            current = None


def read_subcircuits(paths):
    """Map each subcircuit name to its (instance, master) pairs."""
    subcircuits = {}
    for path in paths:
        for current, words, _ in statements(path):
            keyword = words[0].lower()
            if keyword == ".subckt":
                subcircuits[current] = []
            elif current and keyword.startswith("x"):
                nodes_and_master = [w for w in words[1:] if "=" not in w]
                subcircuits[current].append((words[0].lower(), nodes_and_master[-1]))
    return subcircuits


def load_views(extracted, tool):
    """Subcircuits of the schematics, with those of each extracted netlist
    in place of their schematics."""
    subcircuits = read_subcircuits(sorted((ROOT / "circuit").glob("*.sp")))
    for path in extracted:
        if not path.is_file():
            sys.exit(f"{tool}: extracted netlist {path} not found")
        subcircuits.update(read_subcircuits([path]))
    return subcircuits


def resistor_paths(subcircuits, path, master):
    if master == RESISTOR:
        yield f"{path}.{BODY_GENERIC}"
        return
    if FIXED_WIDTH.match(master):
        yield f"{path}.x0.{BODY_GENERIC}"
        return
    if master not in subcircuits:
        return
    for instance, child in subcircuits[master]:
        yield from resistor_paths(subcircuits, f"{path}.{instance}", child)


def main():
    parser = argparse.ArgumentParser(description="Write the res_xhigh_po TC restore lists.")
    parser.add_argument("--extracted", type=pathlib.Path, action="append", default=[],
                        help="extracted netlist whose subcircuits replace their schematics")
    parser.add_argument("--lists", nargs="+", help="write only these lists")
    args = parser.parse_args()

    subcircuits = load_views(args.extracted, "make_restore")
    lists = dict(LISTS)
    if args.extracted:
        lists.update(LISTS_EXTRACTED)
    if args.lists:
        unknown = set(args.lists) - set(lists)
        if unknown:
            sys.exit(f"make_restore: no list {', '.join(sorted(unknown))} from these views")
        lists = {name: lists[name] for name in args.lists}
    for name, roots in lists.items():
        paths = []
        for path, master in roots:
            if master not in subcircuits:
                sys.exit(f"make_restore: subcircuit {master} not found in circuit/")
            paths.extend(resistor_paths(subcircuits, path, master))
        if not paths:
            sys.exit(f"make_restore: no {RESISTOR} under the roots of {name}")
        source = ", ".join(str(p) for p in args.extracted) or "circuit/"
        out = [f"* {name}  written by bench/make_restore.py, do not edit",
               f"* from {source}",
               "* tc1 comes from the corner parameter xhigh_tc1 through .csparam"]
        for path in paths:
            out.append(f"alter @b.{path}[tc1] = xhigh_tc1")
            out.append(f"alter @b.{path}[tc2] = 2.7e-6")
        (ROOT / "bench" / name).write_text("\n".join(out) + "\n")
        print(f"make_restore: {name}, {len(paths)} resistors")


if __name__ == "__main__":
    main()
