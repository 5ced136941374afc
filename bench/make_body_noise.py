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
"""

import pathlib
import re
import sys

from make_restore import RESISTOR, read_subcircuits, resistor_paths

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROOTS = [("xdut", "pufref")]


def resistor_sizes(folder):
    """Map each res_xhigh_po instance path inside its subcircuit to (w, l)."""
    sizes = {}
    for path in sorted(folder.glob("*.sp")):
        current = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
            elif current and RESISTOR in words:
                values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
                sizes[(current, words[0].lower())] = (float(values["w"]), float(values["l"]))
    return sizes


def owner(subcircuits, path, master):
    """Subcircuit that holds the instance at the end of path."""
    names = path.split(".")[1:]
    for name in names[:-1]:
        master = dict(subcircuits[master])[name]
    return master, names[-1]


def main():
    subcircuits = read_subcircuits(ROOT / "circuit")
    sizes = resistor_sizes(ROOT / "circuit")
    bodies = []
    for path, master in ROOTS:
        if master not in subcircuits:
            sys.exit(f"make_body_noise: subcircuit {master} not found in circuit/")
        for body in resistor_paths(subcircuits, path, master):
            bodies.append((body, sizes[owner(subcircuits, body, master)]))
    if not bodies:
        sys.exit("make_body_noise: no resistor bodies found")

    elements = ["* body_noise.inc  written by bench/make_body_noise.py, do not edit"]
    settings = ["* body_noise_set.inc  written by bench/make_body_noise.py, do not edit",
                "* kit body: rs (l - 0.0592) / (w - 0.056 + 2 polycd), TC about 27 C, w of 0.69 or more"]
    settings.append("let body_tc = 1 + xhigh_tc1 * ($temp - 27) + 2.7e-6 * ($temp - 27)^2")
    for index, (path, (width, length)) in enumerate(bodies):
        name = f"body{index}"
        elements.append(f"f{name}  {path}.t1  {path}.t2  v{name}  1")
        elements.append(f"v{name}  n{name}  0  0")
        elements.append(f"r{name}  n{name}  0  1meg")
        narrow = 0.0672 * max(0.69 - width, 0)
        settings.append(f"let body_ohm = body_rs * {length - 0.0592:.4f} "
                        f"/ ({width - 0.056 - narrow:.4f} + 2 * body_polycd) * body_tc")
        settings.append(f"alter r{name} = $&body_ohm")

    (ROOT / "bench" / "body_noise.inc").write_text("\n".join(elements) + "\n")
    (ROOT / "bench" / "body_noise_set.inc").write_text("\n".join(settings) + "\n")
    print(f"make_body_noise: {len(bodies)} bodies")


if __name__ == "__main__":
    main()
