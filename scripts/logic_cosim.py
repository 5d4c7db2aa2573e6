#!/usr/bin/env python3
"""Logic netlist for co-simulation in ngspice"""

import argparse
import re
import sys


def module_ports(verilog, top):
    """Input and output ports of a structural module, in the order of its header."""
    match = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;(.*?)\bendmodule" % re.escape(top), verilog, re.S)
    if not match:
        raise ValueError(f"module {top} is not in the netlist")
    header = [name.strip() for name in match.group(1).split(",") if name.strip()]
    body = match.group(2)
    inputs = set(re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M))
    outputs = set(re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M))
    if re.search(r"^\s*(input|output|inout)\s*\[", body, re.M) or re.search(r"^\s*inout\b", body, re.M):
        raise ValueError(f"{top} has a vector or inout port; only scalar inputs and outputs are bridged")
    unknown = [name for name in header if name not in inputs and name not in outputs]
    if unknown:
        raise ValueError(f"ports of {top} without a direction: {', '.join(unknown)}")
    return [name for name in header if name in inputs], [name for name in header if name in outputs]


def used_cells(verilog):
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\\?[\w$.]+\s*\(", verilog, re.M)))


def kit_model(library, cell):
    match = re.search(r"\bmodule\s+%s\s*\(.*?\bendmodule" % re.escape(cell), library, re.S)
    if not match:
        raise ValueError(f"{cell} is not in the kit's Verilog")
    return match.group(0)


def cosim_verilog(netlist, top, library, wrapper):
    inputs, outputs = module_ports(netlist, top)
    cells = used_cells(netlist)
    if not cells:
        raise ValueError(f"{top} instantiates no kit cell")
    models = [kit_model(library, cell) for cell in cells]

    # One input and one output vector, because the port order is not kept.
    # d_cosim gives the first node of a vector its top bit.
    connections = [f".{name}(in[{len(inputs) - 1 - index}])" for index, name in enumerate(inputs)]
    connections += [f".{name}(out[{len(outputs) - 1 - index}])" for index, name in enumerate(outputs)]
    lines = [
        "`timescale 1ns / 1ps",
        "",
        "\n\n".join(models),
        "",
        netlist.strip(),
        "",
        f"// d_cosim nodes: [{' '.join(inputs)}] [{' '.join(outputs)}]",
        f"module {wrapper} (input [{len(inputs) - 1}:0] in, output [{len(outputs) - 1}:0] out);",
        f"  {top} core ({', '.join(connections)});",
        "endmodule",
    ]
    return "\n".join(lines) + "\n", inputs, outputs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="structural Verilog from Yosys")
    parser.add_argument("library", help="the kit's cell Verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--wrapper", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    texts = []
    for path in (args.netlist, args.library):
        with open(path) as handle:
            texts.append(handle.read())
    text, inputs, outputs = cosim_verilog(texts[0], args.top, texts[1], args.wrapper)

    with open(args.output, "w") as handle:
        handle.write(f"// {args.wrapper}: written by scripts/logic_cosim.py from the Yosys netlist\n")
        handle.write(text)
    print(f"wrote {args.output}: in [{' '.join(inputs)}], out [{' '.join(outputs)}]")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"logic_cosim: {error}")
