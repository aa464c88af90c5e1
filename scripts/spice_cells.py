#!/usr/bin/env python3
# ==============================================================================
# spice_cells.py : Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": 0, "VPB": 0, "VGND": 1, "VNB": 1}


class NetlistError(ValueError):
    """The synthesised netlist or the kit library cannot be turned into SPICE."""


# ------------------------------------------------------------------------------
# Kit library
# ------------------------------------------------------------------------------

def kit_ports(path):
    """Port order of every subcircuit in a SPICE library, by subcircuit name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def node_name(name):
    return re.sub(r"\W", "_", name.replace("[", "_").replace("]", "")).strip("_") or "n"


def convert(netlist, top, kit, name, ports, supplies):
    """Return the text of one subcircuit `name` for module `top` of a Yosys JSON netlist.

    ports: [(SPICE port, Verilog port), ...] in subcircuit order, after the two supplies.
    supplies: (power, ground) port names, tied to VPWR/VPB and VGND/VNB."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]

    names = {}
    for spice_port, verilog_port in ports:
        if verilog_port not in module["ports"]:
            raise NetlistError(f"{top} has no port {verilog_port}")
        bits = module["ports"][verilog_port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {verilog_port} has {len(bits)} bits; only single-bit ports are mapped")
        if not isinstance(bits[0], int):
            raise NetlistError(f"port {verilog_port} is tied to constant {bits[0]}")
        if bits[0] in names:
            raise NetlistError(f"ports {names[bits[0]]} and {spice_port} are one net; buffer one of them")
        names[bits[0]] = spice_port
    if unmapped := sorted(set(module["ports"]) - {verilog for _, verilog in ports}):
        raise NetlistError(f"ports of {top} not mapped: {', '.join(unmapped)}")

    taken = set(names.values()) | set(supplies)
    for net, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(entry["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if entry.get("hide_name", 0):
                base = f"n{bit}"
            else:
                base = node_name(f"{net}_{index}" if len(entry["bits"]) > 1 else net)
            candidate, number = base, 1
            while candidate.lower() in {name.lower() for name in taken}:
                candidate, number = f"{base}_{number}", number + 1
            names[bit] = candidate
            taken.add(candidate)

    lines = []
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit library does not define")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(supplies[SUPPLY_PINS[pin]])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is not connected to one bit")
            if not isinstance(bits[0], int):
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is tied to constant {bits[0]}; map ties to cells")
            nodes.append(names[bits[0]])
        if extra := sorted(set(cell["connections"]) - set(kit[kind])):
            raise NetlistError(f"cell {cell_name} ({kind}): pins {', '.join(extra)} are not in the kit's subcircuit")
        instance = f"Xg{number}" if cell.get("hide_name", 0) else f"X{node_name(cell_name)}"
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError(f"module {top} has no cells")

    header = " ".join([*supplies, *(spice for spice, _ in ports)])
    return "\n".join([f".subckt {name} {header}", *lines, f".ends {name}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", required=True, help="the kit's SPICE library of the cells")
    parser.add_argument("--name", required=True, help="name of the subcircuit written")
    parser.add_argument("--supplies", nargs=2, required=True, metavar=("POWER", "GROUND"))
    parser.add_argument("--port", action="append", required=True, metavar="SPICE=verilog",
                        help="one subcircuit port in order, with the Verilog port it carries")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        ports = []
        for text in arguments.port:
            spice, _, verilog = text.partition("=")
            if not spice or not verilog:
                raise NetlistError(f"--port {text}: expected SPICE=verilog")
            ports.append((spice, verilog))
        path = Path(arguments.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        try:
            netlist = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: {error}") from None
        body = convert(netlist, arguments.top, kit_ports(arguments.kit), arguments.name, ports, arguments.supplies)
    except NetlistError as error:
        print(f"spice_cells: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(
        f"* {arguments.name}: generated by scripts/spice_cells.py from {arguments.netlist}; do not edit\n" + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
