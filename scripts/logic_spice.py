#!/usr/bin/env python3
"""Logic netlist to SPICE"""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd_logic", "VSS": "vss"}


def subckt_ports(spice_text):
    ports = {}
    for line in spice_text.splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_")
            names.setdefault(bit, label)
    return names


def to_spice(netlist, top, kit_ports):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    names = net_names(module)
    ports = [name for name in module["ports"]]
    lines = [f".subckt {top} {' '.join(ports)} vdd_logic vss"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_ports:
            raise ValueError(f"cell {instance} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise ValueError(f"pin {pin} of {instance} ({kind}) is not connected to one net")
            bit = bits[0]
            if isinstance(bit, str):
                raise ValueError(f"pin {pin} of {instance} is tied to constant {bit}; map constants to tie cells")
            nodes.append(names[bit])
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$")).strip("_")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    with open(args.kit_spice) as handle:
        kit_ports = subckt_ports(handle.read())
    text = to_spice(netlist, args.top, kit_ports)

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}: written by scripts/logic_spice.py from the Yosys netlist\n")
        handle.write(text)
    print(f"wrote {args.output}: {text.count(chr(10)) - 2} cells")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"logic_spice: {error}")
