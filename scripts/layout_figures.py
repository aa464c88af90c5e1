#!/usr/bin/env python3
# ==============================================================================
# layout_figures.py : the datasheet's table of the drawn core's figures
# ==============================================================================
# Reads the core's GDS, Magic's flat extraction of the core and of each leaf
# (build/extracted, one instance a finger) and the core's schematic, and
# writes one reStructuredText table: the core's size, its devices, its wiring
# capacitance, the VX to OUT coupling, and the capacitance of the main nets
# with the part drawn between the leaves. A net's part inside the leaves is
# the sum of its leaf ports' capacitance in the leaves' own extractions.

import argparse
import sys
from pathlib import Path

from measure.coupling import read_capacitors, subcircuit_lines
from measure.spice_data import SpiceDataError

NETS = [("VXP, VXN", ["VXP", "VXN"]), ("OUTP, OUTN", ["OUTP", "OUTN"]),
        ("AMPP, AMPN", ["AMPP", "AMPN"]), ("STOP", ["STOP"])]
VX = ["VXP", "VXN"]
OUT = ["OUTP", "OUTN"]


def subcircuit(path, cell):
    """Ports (upper case) and instance lines (as word lists) of subcircuit cell."""
    ports, elements = subcircuit_lines(path, cell)
    return [port.upper() for port in ports], [words for words in elements if words[0].lower().startswith("x")]


def device_counts(path, cell):
    """Transistor fingers, MIM units and resistors of an extracted cell."""
    counts = {"transistors": 0, "mim": 0, "resistors": 0}
    for words in subcircuit(path, cell)[1]:
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise SpiceDataError(f"{path}: instance {words[0]} names no kit device")
        model = models[0]
        if "fet" in model:
            counts["transistors"] += 1
        elif "cap_mim" in model:
            counts["mim"] += 1
        elif "res_" in model:
            counts["resistors"] += 1
        else:
            raise SpiceDataError(f"{path}: device {model} is neither transistor, MIM nor resistor")
    return counts


def net_capacitance(capacitors, net):
    """Total wiring capacitance on net, F: every capacitor with net at one end."""
    return sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def coupling(capacitors, group_a, group_b):
    return sum(value for a, b, value in capacitors
               if (a in group_a and b in group_b) or (a in group_b and b in group_a))


def leaf_ports(schematic, core, leaves):
    """{core net: [(leaf cell, leaf port)]} from the core's schematic, with
    each leaf's port order from its extracted netlist."""
    joined = {}
    for words in subcircuit(schematic, core)[1]:
        cell = words[-1]
        if cell not in leaves:
            raise SpiceDataError(f"{schematic}: {words[0]} is an instance of {cell}, which has no extraction")
        ports = leaves[cell]["ports"]
        nets = words[1:-1]
        if len(nets) != len(ports):
            raise SpiceDataError(f"{schematic}: {words[0]} has {len(nets)} nets for {len(ports)} ports of {cell}")
        for net, port in zip(nets, ports):
            joined.setdefault(net.upper(), []).append((cell, port))
    return joined


def gds_size(path):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def figures(gds, schematic, extracted, core="lysca_mdac"):
    core_path = Path(extracted) / f"{core}.spice"
    core_caps = read_capacitors(core_path, core)
    cells = sorted({words[-1] for words in subcircuit(schematic, core)[1]})
    leaves = {}
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        leaves[cell] = {"ports": subcircuit(path, cell)[0], "caps": read_capacitors(path, cell)}
    joined = leaf_ports(schematic, core, leaves)
    nets = {}
    for net in [name for _, group in NETS for name in group]:
        if net not in joined:
            raise SpiceDataError(f"{schematic}: no net {net} in {core}")
        total = net_capacitance(core_caps, net)
        if total <= 0:
            raise SpiceDataError(f"{core_path}: no capacitance on {net}")
        inside = sum(net_capacitance(leaves[cell]["caps"], port) for cell, port in joined[net])
        nets[net] = (total, total - inside)
    return {"size": gds_size(gds), "devices": device_counts(core_path, core),
            "wiring": sum(value for a, b, value in core_caps if a != b),
            "coupling_core": coupling(core_caps, VX, OUT),
            "coupling_sampler": coupling(leaves["lysca_sampler"]["caps"], VX, OUT),
            "nets": nets}


def table(found, commit):
    def ff(value):
        return f"{value * 1e15:.0f} fF"

    width, height = found["size"]
    devices = found["devices"]
    rows = [("Size", f"{width:.0f} x {height:.0f} um"),
            ("Devices, extracted", f"{devices['transistors']} transistor fingers, "
                                   f"{devices['mim']} MIM units, {devices['resistors']} resistors"),
            ("Wiring capacitance", f"{found['wiring'] * 1e12:.2f} pF"),
            ("VX to OUT coupling, core and sampler alone",
             f"{ff(found['coupling_core'])}, {ff(found['coupling_sampler'])}")]
    for label, group in NETS:
        totals = ", ".join(ff(found["nets"][net][0]) for net in group)
        between = ", ".join(ff(found["nets"][net][1]) for net in group)
        rows.append((label, f"{totals} ({between})"))
    lines = [f".. Generated by scripts/layout_figures.py from the GDS and the extraction of commit {commit}.",
             "   Do not edit.", "", ".. list-table::", "   :header-rows: 1", "   :widths: 50 50", "",
             "   * - Figure", "     - Value"]
    for label, value in rows:
        lines += [f"   * - {label}", f"     - {value}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/lysca_mdac.gds")
    parser.add_argument("--schematic", default="spice/lysca_mdac.spice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        text = table(figures(args.gds, args.schematic, args.extracted), args.commit)
    except SpiceDataError as error:
        print(f"layout_figures: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
