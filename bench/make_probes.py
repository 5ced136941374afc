#!/usr/bin/env python3
# ============================================================================
# make_probes.py  Writes the core branch and supply current probes
# ============================================================================
"""Write bench/probe_save.inc, bench/probe_core.inc and
bench/probe_supply.inc for the top bench.

The core branch current is the sum of the drain currents of the R1-side
NMOS, the devices of pufref_core with their gate on nb and a terminal on
r1t. The vdda current of each leaf is the sum of the currents of its MOS
devices with a drain or source on vdda. Their names follow the netlist that
is simulated, so the lists are written from it. An extracted device may
have drain and source exchanged, so each current is taken by its magnitude.

Run from the project root: python3 bench/make_probes.py
With --extracted NETLIST, once for each drawn leaf, the subcircuits of that
netlist replace their schematics, as in bench/make_restore.py.
"""

import argparse
import pathlib
import sys

from make_restore import statements, subcircuit_sources

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = "pufref_core"
CORE_PATH = "xdut.xreference.xcore"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# leaves on vdda: (instance path, subcircuit)
SUPPLY_LEAVES = [("xdut.xreference.xcore", "pufref_core"),
                 ("xdut.xreference.xstartup", "pufref_startup"),
                 ("xdut.xreference.xcbias", "pufref_cbias"),
                 ("xdut.xreference.xbuffer", "pufref_buffer"),
                 ("xdut.xtestmux", "pufref_testmux")]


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


def device_current(path, device, master):
    return f"@m.{path}.{device}.m{master}[id]"


def main():
    parser = argparse.ArgumentParser(description="Write the core branch and supply current probes.")
    parser.add_argument("--extracted", type=pathlib.Path, action="append", default=[],
                        help="extracted netlist of a drawn leaf, in place of its schematic")
    args = parser.parse_args()

    sources = subcircuit_sources(args.extracted, "make_probes")
    netlist = sources.get(CORE, ROOT / "circuit" / f"{CORE}.sp")
    devices = branch_devices(netlist)
    if not devices:
        sys.exit(f"make_probes: no R1-side NMOS found in {netlist}")

    currents = [device_current(CORE_PATH, device, NFET) for device in devices]
    header = f"written by bench/make_probes.py from {netlist.name}, do not edit"
    total = [f"* probe_core.inc  {header}",
             "let icore_all = " + " + ".join(f"abs({current})" for current in currents)]

    names = ", ".join(path.name for path in args.extracted) or "the schematics"
    supply = [f"* probe_supply.inc  written by bench/make_probes.py from {names}"
              + (" and the schematics" if args.extracted else "") + ", do not edit"]
    for path, leaf in SUPPLY_LEAVES:
        source = sources.get(leaf, ROOT / "circuit" / f"{leaf}.sp")
        leaf_currents = [device_current(path, device, master)
                         for device, master in supply_devices(source, leaf)]
        if not leaf_currents:
            sys.exit(f"make_probes: no device on vdda found for {leaf} in {source}")
        currents += leaf_currents
        name = leaf.removeprefix("pufref_")
        supply.append(f"let idd_{name}_all = " + " + ".join(f"abs({current})" for current in leaf_currents))

    save = [f"* probe_save.inc  {header}"] + [f"save {current}" for current in currents]
    (ROOT / "bench" / "probe_save.inc").write_text("\n".join(save) + "\n")
    (ROOT / "bench" / "probe_core.inc").write_text("\n".join(total) + "\n")
    (ROOT / "bench" / "probe_supply.inc").write_text("\n".join(supply) + "\n")
    print(f"make_probes: {len(devices)} branch and {len(currents) - len(devices)} supply devices")


if __name__ == "__main__":
    main()
