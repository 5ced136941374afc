#!/usr/bin/env python3
# ============================================================================
# make_body_noise.py  Writes the res_xhigh_po body noise generators
# ============================================================================
"""Write bench/body_noise.inc and bench/body_noise_set.inc.

ngspice turns the kit's res_xhigh_po body into a B source, which makes no
noise. Each body gets a noise resistor shorted by a 0 V source, whose noise
current a unity F source copies across the body's terminals. The set list
gives each noise resistor its body's resistance from the kit's sheet
resistance and geometry, with the temperature coefficient that the benches
restore. The voltage coefficients are left out, because no body carries more
than a few tens of millivolts.

Run from the project root: python3 bench/make_body_noise.py
With --extracted NETLIST, the subcircuits of that netlist replace their
schematics, as in bench/make_restore.py.
"""

import argparse
import pathlib
import re
import sys

from make_restore import (BODY_GENERIC, FIXED_WIDTH, RESISTOR, load_views, resistor_paths,
                          statements)

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROOTS = [("xdut", "pufref")]


def resistor_sizes(paths):
    """Map (subcircuit, instance) of each res_xhigh_po to its (w, l) in um."""
    sizes = {}
    for path in paths:
        for current, words, line in statements(path):
            if words[0].lower() == ".subckt":
                continue
            masters = [word for word in words[1:] if word == RESISTOR or FIXED_WIDTH.match(word)]
            if not current or not masters:
                continue
            values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            if masters[0] == RESISTOR:
                width = float(values["w"])
            else:
                width = float(masters[0].rsplit("_", 1)[1].replace("p", "."))
            sizes[(current, words[0].lower())] = (width, float(values["l"]))
    return sizes


def owner(subcircuits, body, master):
    """Subcircuit and instance name of the resistor that holds a body."""
    names = body.split(".")[1:-1]
    if names[-1] == "x0" and len(names) > 1:
        names = names[:-1]
    for name in names[:-1]:
        master = dict(subcircuits[master])[name]
    return master, names[-1]


def main():
    parser = argparse.ArgumentParser(description="Write the res_xhigh_po body noise generators.")
    parser.add_argument("--extracted", type=pathlib.Path, action="append", default=[],
                        help="extracted netlist whose subcircuits replace their schematics")
    args = parser.parse_args()

    subcircuits = load_views(args.extracted, "make_body_noise")
    sizes = resistor_sizes(sorted((ROOT / "circuit").glob("*.sp")) + args.extracted)
    bodies = []
    for path, master in ROOTS:
        for body in resistor_paths(subcircuits, path, master):
            bodies.append((body[:-len(BODY_GENERIC) - 1], sizes[owner(subcircuits, body, master)]))
    if not bodies:
        sys.exit("make_body_noise: no resistor bodies found")

    source = ", ".join(str(p) for p in args.extracted) or "circuit/"
    elements = ["* body_noise.inc  written by bench/make_body_noise.py, do not edit",
                f"* from {source}"]
    settings = ["* body_noise_set.inc  written by bench/make_body_noise.py, do not edit",
                f"* from {source}",
                "* kit body: rs (l - 0.0592) / (w - 0.056 + 2 polycd), TC about 27 C",
                "let body_tc = 1 + xhigh_tc1 * ($temp - 27) + 2.7e-6 * ($temp - 27)^2"]
    for index, (path, (width, length)) in enumerate(bodies):
        name = f"body{index}"
        narrow = 0.0672 * max(0.69 - width, 0)
        elements.append(f"f{name}  {path}.t1  {path}.t2  v{name}  1")
        elements.append(f"v{name}  n{name}  0  0")
        elements.append(f"r{name}  n{name}  0  1meg")
        settings.append(f"let body_ohm = body_rs * {length - 0.0592:.4f} "
                        f"/ ({width - 0.056 - narrow:.4f} + 2 * body_polycd) * body_tc")
        settings.append(f"alter r{name} = $&body_ohm")

    (ROOT / "bench" / "body_noise.inc").write_text("\n".join(elements) + "\n")
    (ROOT / "bench" / "body_noise_set.inc").write_text("\n".join(settings) + "\n")
    print(f"make_body_noise: {len(bodies)} bodies")


if __name__ == "__main__":
    main()
