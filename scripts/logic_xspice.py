#!/usr/bin/env python3
"""Kit-cell netlist to XSPICE digital gates"""

import argparse
import re
import sys

# kit cell: (XSPICE gate, number of inputs); pins are Y, then the inputs, then VDD and VSS
GATES = {
    "sg13g2_inv_1": ("d_inverter", 1),
    "sg13g2_nand2_1": ("d_nand", 2),
    "sg13g2_nand3_1": ("d_nand", 3),
}
# Each gate switches 0.2 ns after its input, so clk reaches A through two gates
# and B through three, close to the kit cells at tt.
GATE_DELAY = "0.2n"

# A and B leave through switches to the logic rail, so they follow it as it
# ramps. The on resistances give the 10-90 % edges that the kit cells drive
# (nand3 on A, nand2 on B), and the capacitors are the input pins of the cells
# on each net (typical Liberty).
OUTPUT_STAGE = """\
* input pins of the cells on clk and rst_n, four each
xpins_clk clk vss cparasitic c=11.5f
xpins_rst_n rst_n vss cparasitic c=11.9f

* thresholds at half the logic rail
ainputs [clk rst_n] [clk_d rst_n_d] {top}_in
.model {top}_in adc_bridge in_low={{vdd_logic/2}} in_high={{vdd_logic/2}} rise_delay=1p fall_delay=1p

* A and B pulled to the logic rail or to vss
aoutputs [a_d b_d] [a_on b_on] {top}_out
.model {top}_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
apull_up_a a_on (vdd_logic a) {top}_up_a
apull_down_a a_on (a vss) {top}_down_a
apull_up_b b_on (vdd_logic b) {top}_up_b
apull_down_b b_on (b vss) {top}_down_b
.model {top}_up_a aswitch cntl_off=0 cntl_on=1 r_off=1e9 r_on=4.2k log=true
.model {top}_down_a aswitch cntl_off=1 cntl_on=0 r_off=1e9 r_on=6.8k log=true
.model {top}_up_b aswitch cntl_off=0 cntl_on=1 r_off=1e9 r_on=4.5k log=true
.model {top}_down_b aswitch cntl_off=1 cntl_on=0 r_off=1e9 r_on=4.5k log=true
xpins_a a vss cparasitic c=6f
xpins_b b vss cparasitic c=6f
"""
PORTS = ["clk", "rst_n", "a", "b", "vdd_logic", "vss"]
BRIDGED = {"clk": "clk_d", "rst_n": "rst_n_d", "a": "a_d", "b": "b_d"}


def read_cells(text, top):
    """Kit-cell instances of subcircuit `top` as (name, cell, output, inputs)."""
    match = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % re.escape(top), text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {top}")
    if match.group(1).split() != PORTS:
        raise ValueError(f"{top} has ports {match.group(1).split()}, not {PORTS}")
    cells = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name, *nodes, cell = words
        if cell not in GATES:
            raise ValueError(f"{name} is a {cell}, which has no digital gate here")
        _, inputs = GATES[cell]
        if len(nodes) != inputs + 3 or nodes[-2:] != ["vdd_logic", "vss"]:
            raise ValueError(f"{name} ({cell}) does not have {inputs} inputs and the logic rails")
        cells.append((name, cell, nodes[0], nodes[1:1 + inputs]))
    if not cells:
        raise ValueError(f"{top} holds no cell")
    return cells


def digital(cells, top):
    def node(net):
        return BRIDGED.get(net, f"{net}_d")

    lines = [f".subckt {top} {' '.join(PORTS)}", "", OUTPUT_STAGE.format(top=top).rstrip("\n"), "",
             "* gates"]
    for name, cell, output, inputs in cells:
        gate, _ = GATES[cell]
        pins = node(inputs[0]) if gate == "d_inverter" else f"[{' '.join(node(net) for net in inputs)}]"
        lines.append(f"a{name[1:]} {pins} {node(output)} {top}_{gate}")
    for gate in sorted({GATES[cell][0] for _, cell, _, _ in cells}):
        lines.append(f".model {top}_{gate} {gate} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the kit-cell netlist from scripts/logic_spice.py")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the digital subcircuit")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        cells = read_cells(handle.read(), args.top)
    text = digital(cells, args.name)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.name}: written by scripts/logic_xspice.py from {args.netlist}\n")
        handle.write(text)
    print(f"wrote {args.output}: {len(cells)} gates")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"logic_xspice: {error}")
