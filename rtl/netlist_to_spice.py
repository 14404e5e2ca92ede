#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys

POWER = "VDD"
GROUND = "VSS"
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}


class ConversionError(Exception):
    pass


def read_subcircuits(path):
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    subcircuits = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            subcircuits[fields[1]] = pins
    if not subcircuits:
        raise ConversionError(f"no .subckt found in {path}")
    return subcircuits


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, subcircuits, top, source, converter):
    if top not in netlist.get("modules", {}):
        raise ConversionError(f"module {top} not in the JSON netlist")
    module = netlist["modules"][top]

    # Port nets
    net_names = {}
    port_names = []
    constant_ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port if len(bits) == 1 else f"{port}[{index}]")
            if name in (POWER, GROUND) or name in port_names:
                raise ConversionError(f"port name {name} clashes")
            port_names.append(name)
            if isinstance(bit, str):
                if info["direction"] != "output" or bit not in TIE_CELLS:
                    raise ConversionError(f"port {name} is tied to '{bit}'")
                constant_ports.append((name, bit))
            elif bit in net_names:
                raise ConversionError(
                    f"ports {net_names[bit]} and {name} share one net, "
                    "insert a buffer in synthesis")
            else:
                net_names[bit] = name

    # Internal nets, named after their wires where Yosys kept a name
    used = set(port_names) | {POWER, GROUND}
    for wire, info in sorted(module["netnames"].items(),
                             key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net_names:
                continue
            if info.get("hide_name", 0):
                name = f"net{bit}"
            else:
                name = spice_name(wire if len(bits) == 1
                                  else f"{wire}[{index}]")
            while name in used:
                name = f"{name}_{bit}"
            used.add(name)
            net_names[bit] = name

    def node(bit, where):
        if bit == "1":
            return POWER
        if bit == "0":
            return GROUND
        if isinstance(bit, str):
            raise ConversionError(f"{where} is connected to '{bit}'")
        if bit not in net_names:
            name = f"net{bit}"
            while name in used:
                name = f"{name}_{bit}"
            used.add(name)
            net_names[bit] = name
        return net_names[bit]

    # Instances
    lines = []
    instance_names = set()
    for cell, info in sorted(module["cells"].items()):
        cell_type = info["type"]
        if cell_type not in subcircuits:
            raise ConversionError(
                f"cell {cell} has type {cell_type}, which has no kit subcircuit")
        pins = subcircuits[cell_type]
        if POWER not in pins or GROUND not in pins:
            raise ConversionError(f"{cell_type} has no {POWER}/{GROUND} pins")
        connections = info["connections"]
        directions = info.get("port_directions", {})

        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise ConversionError(
                f"cell {cell} ({cell_type}) has unknown pins {unknown}")

        if info.get("hide_name", 0):
            instance = f"X{len(lines)}"
        else:
            instance = "X" + spice_name(cell)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)

        nodes = []
        for pin in pins:
            where = f"pin {pin} of {cell} ({cell_type})"
            if pin == POWER:
                nodes.append(POWER)
            elif pin == GROUND:
                nodes.append(GROUND)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ConversionError(f"{where} is {len(bits)} bits wide")
                nodes.append(node(bits[0], where))
            elif directions.get(pin) == "output":
                name = spice_name(f"{instance}_{pin}_open")
                used.add(name)
                nodes.append(name)
            else:
                raise ConversionError(f"{where} is not connected")
        lines.append(" ".join([instance] + nodes + [cell_type]))

    # Every used net needs exactly one driver
    drivers = {}
    loads = {}
    for port, info in module["ports"].items():
        side = drivers if info["direction"] == "input" else loads
        for bit in info["bits"]:
            side.setdefault(bit, []).append(f"port {port}")
    for cell, info in module["cells"].items():
        directions = info.get("port_directions", {})
        for pin, bits in info["connections"].items():
            if pin not in directions:
                raise ConversionError(f"pin {pin} of {cell} has no direction")
            side = drivers if directions[pin] == "output" else loads
            for bit in bits:
                side.setdefault(bit, []).append(f"pin {pin} of {cell}")
    for bit, sources in drivers.items():
        if len(sources) > 1 and not isinstance(bit, str):
            raise ConversionError(f"net {net_names.get(bit, bit)} has "
                                  f"several drivers: {', '.join(sources)}")
    for bit, sinks in loads.items():
        if not isinstance(bit, str) and bit not in drivers:
            raise ConversionError(f"net {net_names.get(bit, bit)} has no "
                                  f"driver, it feeds {', '.join(sinks)}")

    # Constant outputs
    for name, bit in constant_ports:
        cell_type, pin = TIE_CELLS[bit]
        if subcircuits.get(cell_type) != [pin, POWER, GROUND]:
            raise ConversionError(f"{cell_type} is not a {pin} tie cell")
        lines.append(f"Xtie_{name} {name} {POWER} {GROUND} {cell_type}")

    header = [
        f"* Generated by {converter} from {source}, do not edit.",
        f"* {len(lines)} standard cells, supplied by the simulator harness.",
        "",
        f".subckt {top} {' '.join(port_names)} {POWER} {GROUND}",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("--cells", required=True,
                        help="kit standard-cell SPICE library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--source", required=True,
                        help="RTL source named in the header line")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    try:
        with open(arguments.json) as handle:
            netlist = json.load(handle)
        subcircuits = read_subcircuits(arguments.cells)
        text = convert(netlist, subcircuits, arguments.top, arguments.source,
                       "rtl/netlist_to_spice.py")
    except (OSError, ValueError, KeyError, ConversionError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    # Atomic write, so a failed run never leaves a stale netlist
    temporary = arguments.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
