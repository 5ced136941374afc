#!/usr/bin/env python3
# ============================================================================
# make_restore.py  Writes the res_xhigh_po body TC restore lists
# ============================================================================
"""Write bench/restore_*.inc, the .control lines that give every
res_xhigh_po body back the kit's tc1 and tc2, which ngspice drops when it
turns the behavioural body into a B source.

Run from the project root: python3 bench/make_restore.py
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESISTOR = "sky130_fd_pr__res_xhigh_po"

# instance roots of each list: (instance path, subcircuit)
LISTS = {
    "restore_top.inc": [("xdut", "pufref")],
    "restore_loop.inc": [("xdut.xcore", "pufref_core"), ("xdut.xcbias", "pufref_cbias"),
                         ("xdut.xstartup", "pufref_startup"), ("xdut.xbuffer", "pufref_buffer")],
}


def read_subcircuits(folder):
    """Map each subcircuit name to its (instance, master) pairs."""
    subcircuits = {}
    for path in sorted(folder.glob("*.sp")):
        current = None
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                nodes_and_master = [w for w in words[1:] if "=" not in w]
                subcircuits[current].append((words[0].lower(), nodes_and_master[-1]))
    return subcircuits


def resistor_paths(subcircuits, path, master):
    if master == RESISTOR:
        yield path
        return
    if master not in subcircuits:
        return
    for instance, child in subcircuits[master]:
        yield from resistor_paths(subcircuits, f"{path}.{instance}", child)


def main():
    subcircuits = read_subcircuits(ROOT / "circuit")
    for name, roots in LISTS.items():
        paths = []
        for path, master in roots:
            if master not in subcircuits:
                sys.exit(f"make_restore: subcircuit {master} not found in circuit/")
            paths.extend(resistor_paths(subcircuits, path, master))
        if not paths:
            sys.exit(f"make_restore: no {RESISTOR} under the roots of {name}")
        out = [f"* {name}  written by bench/make_restore.py, do not edit",
               "* tc1 comes from the corner parameter xhigh_tc1 through .csparam"]
        for path in paths:
            out.append(f"alter @b.{path}.brbody[tc1] = xhigh_tc1")
            out.append(f"alter @b.{path}.brbody[tc2] = 2.7e-6")
        (ROOT / "bench" / name).write_text("\n".join(out) + "\n")
        print(f"make_restore: {name}, {len(paths)} resistors")


if __name__ == "__main__":
    main()
