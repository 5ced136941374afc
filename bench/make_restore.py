#!/usr/bin/env python3
# ============================================================================
# make_restore.py  Writes the res_xhigh_po body TC restore lists
# ============================================================================
"""Write bench/restore_*.inc, the .control lines that give every
res_xhigh_po body back the kit's tc1 and tc2, which ngspice drops when it
turns the behavioural body into a B source.

Run from the project root: python3 bench/make_restore.py
With --extracted NETLIST, the subcircuits of that netlist (a drawn leaf as
signoff extracts it) replace their schematics, and restore_core.inc is
written for bench/core.sp once the core is among them. --lists names the
lists to write.

A drawn leaf is simulated extracted in the models configuration and on its
schematic in another leaf's configuration, which sets the variable
schematic_LEAF (schematic_core, schematic_buffer) in its ngspice start-up
lines. Each extracted leaf that holds a resistor therefore gets both lists,
chosen by that variable.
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
    "restore_loop.inc": [("xdut", "pufref_reference")],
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


def subcircuit_sources(paths, tool):
    """Map each subcircuit that the netlists define to its netlist."""
    sources = {}
    for path in paths:
        if not path.is_file():
            sys.exit(f"{tool}: extracted netlist {path} not found")
        for current, words, _ in statements(path):
            if words[0].lower() == ".subckt":
                sources[current] = path
    return sources


def view_switch(master):
    """The start-up variable that puts a drawn leaf back on its schematic."""
    return "schematic_" + master.removeprefix("pufref_")


def restore_blocks(schematics, views, drawn, path, master):
    """Yield (switch, schematic paths, extracted paths) down the hierarchy.

    switch is None where the two views agree, and then the first list holds
    the paths."""
    if master in drawn:
        schematic = list(resistor_paths(schematics, path, master))
        extracted = list(resistor_paths(views, path, master))
        if schematic or extracted:
            yield view_switch(master), schematic, extracted
        return
    if master == RESISTOR or FIXED_WIDTH.match(master) or master not in views:
        yield None, list(resistor_paths(views, path, master)), []
        return
    for instance, child in views[master]:
        yield from restore_blocks(schematics, views, drawn, f"{path}.{instance}", child)


def alter_lines(paths, indent=""):
    lines = []
    for path in paths:
        lines.append(f"{indent}alter @b.{path}[tc1] = xhigh_tc1")
        lines.append(f"{indent}alter @b.{path}[tc2] = 2.7e-6")
    return lines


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
    schematics = load_views([], "make_restore")
    drawn = set(subcircuit_sources(args.extracted, "make_restore"))
    lists = dict(LISTS)
    if "pufref_core" in drawn:
        lists.update(LISTS_EXTRACTED)
    if args.lists:
        unknown = set(args.lists) - set(lists)
        if unknown:
            sys.exit(f"make_restore: no list {', '.join(sorted(unknown))} from these views")
        lists = {name: lists[name] for name in args.lists}
    for name, roots in lists.items():
        blocks = []
        for path, master in roots:
            if master not in subcircuits:
                sys.exit(f"make_restore: subcircuit {master} not found in circuit/")
            # a list rooted at a drawn leaf is only ever simulated extracted
            root_drawn = drawn - {master}
            blocks.extend(restore_blocks(schematics, subcircuits, root_drawn, path, master))
        if not any(schematic or extracted for _, schematic, extracted in blocks):
            sys.exit(f"make_restore: no {RESISTOR} under the roots of {name}")
        source = ", ".join(str(p) for p in args.extracted) or "circuit/"
        out = [f"* {name}  written by bench/make_restore.py, do not edit",
               f"* from {source}",
               "* tc1 comes from the corner parameter xhigh_tc1 through .csparam"]
        count = 0
        for switch, schematic, extracted in blocks:
            if switch is None:
                out += alter_lines(schematic)
                count += len(schematic)
                continue
            out.append(f"if $?{switch}")
            out += alter_lines(schematic, "  ")
            out.append("else")
            out += alter_lines(extracted, "  ")
            out.append("end")
            count += len(extracted)
        (ROOT / "bench" / name).write_text("\n".join(out) + "\n")
        print(f"make_restore: {name}, {count} resistors")


if __name__ == "__main__":
    main()
