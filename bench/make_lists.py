#!/usr/bin/env python3
# ============================================================================
# make_lists.py  Writes the generated lists of one configuration's view
# ============================================================================
"""Write build/lists/VIEW/ for one sign-off configuration from its own
extraction. Run from the project root after `signoff extract`:
    python3 bench/make_lists.py signoff/VIEW.toml
"""

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESISTOR = "sky130_fd_pr__res_xhigh_po"
# The fixed-width resistors that Magic extracts are the kit's wrappers of
# the generic model, one instance x0 deeper.
FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_xhigh_po_\d+p\d+$")
BODY = "brbody"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# name lists: (instance path, subcircuit)
RESTORE_ROOTS = {
    "restore_top":  ("xdut", "pufref"),
    "restore_loop": ("xdut", "pufref_reference"),
    "restore_core": ("xcore", "pufref_core"),
}
# the noise bench's bodies are those restored under xdut of pufref
NOISE_LIST = "restore_top"
CORE = "pufref_core"
CORE_PATH = "xdut.xreference.xcore"
SUPPLY_LEAVES = [("xdut.xreference.xcore",    "pufref_core"),
                 ("xdut.xreference.xstartup", "pufref_startup"),
                 ("xdut.xreference.xcbias",   "pufref_cbias"),
                 ("xdut.xreference.xbuffer",  "pufref_buffer"),
                 ("xdut.xtestmux",            "pufref_testmux")]


class ListError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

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


def subcircuit_sources(paths):
    """Map each subcircuit that the netlists define to its netlist."""
    sources = {}
    for path in paths:
        for current, words, _ in statements(path):
            if words[0].lower() == ".subckt":
                sources[current] = path
    return sources


# ----------------------------------------------------------------------------
# View of a configuration
# ----------------------------------------------------------------------------

def drawn_cells(config):
    """Cells of a configuration that are simulated from their layout."""
    library = config.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], ""))
    return sorted(name for name, layout in layouts.items() if layout)


def read_view(config_path, extracted_dir):
    """(view name, extracted netlists) of a configuration, with its own
    [spice] lines checked against the view."""
    view = config_path.stem
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    spice = config.get("spice", {})
    if f"set pufref_view = {view}" not in spice.get("init", []):
        raise ListError(f"{config_path} does not name its view: [spice] init lacks "
                        f"'set pufref_view = {view}'")
    wanted = f"build/lists/{view}/lists.inc"
    if wanted not in spice.get("include", []):
        raise ListError(f"{config_path} does not hand its runs {wanted} in [spice] include")
    netlists = [extracted_dir / f"{cell}.spice" for cell in drawn_cells(config)]
    for path in netlists:
        if not path.is_file():
            raise ListError(f"extracted netlist {path} not found; run signoff extract {config_path}")
    return view, netlists


def load_view(netlists):
    """Subcircuits of the schematics, with those of each extracted netlist
    in place of their schematics."""
    subcircuits = read_subcircuits(sorted((ROOT / "circuit").glob("*.sp")))
    subcircuits.update(read_subcircuits(netlists))
    return subcircuits


# ----------------------------------------------------------------------------
# Resistor bodies
# ----------------------------------------------------------------------------

def body_paths(subcircuits, path, master):
    """ngspice names of the B source of every res_xhigh_po body below path."""
    if master == RESISTOR:
        yield f"b.{path}.{BODY}"
        return
    if FIXED_WIDTH.match(master):
        yield f"b.{path}.x0.{BODY}"
        return
    for instance, child in subcircuits.get(master, []):
        yield from body_paths(subcircuits, f"{path}.{instance}", child)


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
    names = body.split(".")[2:-1]
    if names[-1] == "x0" and len(names) > 1:
        names = names[:-1]
    for name in names[:-1]:
        master = dict(subcircuits[master])[name]
    return master, names[-1]


# ----------------------------------------------------------------------------
# MOS probes
# ----------------------------------------------------------------------------

def branch_devices(path):
    """Instance names of the R1-side NMOS in the core subcircuit of a netlist."""
    devices = []
    for current, words, _ in statements(path):
        if current == CORE and NFET in words:
            drain, gate, source = words[1:4]
            if gate == "nb" and "r1t" in (drain, source):
                devices.append(words[0].lower())
    return devices


def supply_devices(path, leaf):
    """(instance, master) of each MOS of a leaf with a drain or source on vdda."""
    devices = []
    for current, words, _ in statements(path):
        if current != leaf or not words[0].lower().startswith("x"):
            continue
        master = next((model for model in (NFET, PFET) if model in words), None)
        if master and "vdda" in (words[1], words[3]):
            devices.append((words[0].lower(), master))
    return devices


def mos_name(path, device, master):
    return f"m.{path}.{device}.m{master}"


# ----------------------------------------------------------------------------
# Lists of a view
# ----------------------------------------------------------------------------

def name_lists(subcircuits, netlists):
    """{list name: ngspice names} of a view."""
    lists = {}
    for name, (path, master) in RESTORE_ROOTS.items():
        if master not in subcircuits:
            raise ListError(f"subcircuit {master} not found in circuit/")
        lists[name] = list(body_paths(subcircuits, path, master))
        if not lists[name]:
            raise ListError(f"no {RESISTOR} under {path} of {master}")

    sources = subcircuit_sources(netlists)
    core = sources.get(CORE, ROOT / "circuit" / f"{CORE}.sp")
    lists["probe_branch"] = [mos_name(CORE_PATH, device, NFET) for device in branch_devices(core)]
    if not lists["probe_branch"]:
        raise ListError(f"no R1-side NMOS found in {core}")
    for path, leaf in SUPPLY_LEAVES:
        source = sources.get(leaf, ROOT / "circuit" / f"{leaf}.sp")
        name = "probe_" + leaf.removeprefix("pufref_")
        lists[name] = [mos_name(path, device, master) for device, master in supply_devices(source, leaf)]
        if not lists[name]:
            raise ListError(f"no device on vdda found for {leaf} in {source}")
    return lists


def noise_bodies(subcircuits, netlists, restored):
    """(instance path, (w, l)) of every body that the noise list restores."""
    sizes = resistor_sizes(sorted((ROOT / "circuit").glob("*.sp")) + list(netlists))
    master = RESTORE_ROOTS[NOISE_LIST][1]
    return [(body[2:-len(BODY) - 1], sizes[owner(subcircuits, body, master)]) for body in restored]


def view_guard(view, file_name):
    """.control lines that stop a run whose configuration names another view."""
    return [".control",
            "if $?pufref_view",
            f"  strcmp other_view $pufref_view {view}",
            "  if $other_view ne 0",
            f"    echo \"Error: {file_name} was written for the view {view}, not $pufref_view\"",
            "  end",
            "else",
            f"  echo \"Error: {file_name} was written for the view {view}, and the run names none\"",
            "end",
            ".endc"]


# lists.inc holds .control lines that set the name lists, which the
# configuration's [spice] include hands to every run and the bench includes
# loop over. body_noise.inc gives each body a noise resistor shorted by a
# 0 V source, whose current a unity F source copies across the body, since
# the body's B source makes no noise; body_noise_set.inc sizes them from the
# kit's sheet resistance with the restored TC, leaving out the voltage
# coefficients, as no body carries more than a few tens of millivolts.
def write_view(view, netlists, out_dir):
    source = ", ".join(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
                       for path in netlists) or "the schematics alone"
    header = f"written by bench/make_lists.py for the view {view}, do not edit"
    out_dir.mkdir(parents=True, exist_ok=True)

    subcircuits = load_view(netlists)
    lists = name_lists(subcircuits, netlists)
    lines = [f"* lists.inc  {header}", f"* from {source}"] + view_guard(view, "lists.inc")[:-1]
    lines.append(f"set lists_view = {view}")
    for name, names in lists.items():
        lines.append(f"set {name} = ( {' '.join(names)} )")
    lines.append(".endc")
    (out_dir / "lists.inc").write_text("\n".join(lines) + "\n")

    elements = [f"* body_noise.inc  {header}", f"* from {source}"]
    settings = [f"* body_noise_set.inc  {header}", f"* from {source}",
                "* kit body: rs (l - 0.0592) / (w - 0.056 + 2 polycd), TC about 27 C",
                "let body_tc = 1 + xhigh_tc1 * ($temp - 27) + 2.7e-6 * ($temp - 27)^2"]
    bodies = noise_bodies(subcircuits, netlists, lists[NOISE_LIST])
    for index, (path, (width, length)) in enumerate(bodies):
        name = f"body{index}"
        narrow = 0.0672 * max(0.69 - width, 0)
        elements.append(f"f{name}  {path}.t1  {path}.t2  v{name}  1")
        elements.append(f"v{name}  n{name}  0  0")
        elements.append(f"r{name}  n{name}  0  1meg")
        settings.append(f"let body_ohm = body_rs * {length - 0.0592:.4f} "
                        f"/ ({width - 0.056 - narrow:.4f} + 2 * body_polycd) * body_tc")
        settings.append(f"alter r{name} = $&body_ohm")
    elements += view_guard(view, "body_noise.inc")
    (out_dir / "body_noise.inc").write_text("\n".join(elements) + "\n")
    (out_dir / "body_noise_set.inc").write_text("\n".join(settings) + "\n")

    counts = ", ".join(f"{len(names)} {name}" for name, names in lists.items())
    print(f"make_lists: {view}: {counts}, {len(bodies)} noise bodies")


def main():
    parser = argparse.ArgumentParser(description="Write the generated lists of a configuration's view.")
    parser.add_argument("configs", nargs="+", type=pathlib.Path, help="sign-off configuration")
    parser.add_argument("--extracted-dir", type=pathlib.Path, default=ROOT / "build" / "extracted",
                        help="folder of signoff extract's netlists")
    parser.add_argument("--out-dir", type=pathlib.Path, default=ROOT / "build" / "lists",
                        help="folder that receives one folder for each view")
    args = parser.parse_args()
    try:
        for config in args.configs:
            view, netlists = read_view(config, args.extracted_dir)
            write_view(view, netlists, args.out_dir / view)
    except ListError as error:
        sys.exit(f"make_lists: {error}")


if __name__ == "__main__":
    main()
