#!/usr/bin/env python3
"""Laurel-Balance phase generator testbench in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
FIGURES = ("checks", "failures", "reset_unknowns")


def fail(message):
    print(f"phasegen_tb: {message}", file=sys.stderr)
    sys.exit(1)


def used_cells(source):
    """Kit cells that a structural module instantiates."""
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", source, re.M)))


def cell_models(library, names):
    """The kit's own models of the named cells, without the rest of the library.

    Icarus cannot read the library whole (edge-sensitive paths with ifnone), and
    the specify blocks of these cells are zero delays anyway.
    """
    models = []
    for name in names:
        match = re.search(r"module %s \(.*?endmodule" % re.escape(name), library, re.S)
        if not match:
            fail(f"{name} is not in {LIBRARY}")
        models.append(match.group(0))
    return "`timescale 1ns / 10ps\n\n" + "\n\n".join(models) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "phasegen_tb")
    os.makedirs(folder, exist_ok=True)
    design = os.path.join(ROOT, "logic", "phasegen.sv")
    bench = os.path.join(ROOT, "logic", "phasegen_tb.sv")
    loop = os.path.join(ROOT, "model", "laurel_loop.sv")
    parameters = os.path.join(ROOT, "tests", "cases", "model_parameters_tt.txt")

    # take the kit models of the cells that the phase generator uses
    if not os.path.exists(LIBRARY):
        fail(f"no kit library at {LIBRARY}")
    with open(design) as handle:
        names = used_cells(handle.read())
    if not names:
        fail("the phase generator instantiates no kit cell")
    with open(LIBRARY) as handle:
        models = cell_models(handle.read(), names)
    cells = os.path.join(folder, "cells.v")
    with open(cells, "w") as handle:
        handle.write(models)
    print(f"phasegen_tb: {len(names)} kit cells ({', '.join(names)})", file=sys.stderr)

    # compile and run
    program = os.path.join(folder, "phasegen_tb.vvp")
    if not os.path.exists(parameters):
        fail(f"no model parameters at {parameters}")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, bench, design, loop, cells],
                              capture_output=True, text=True)
    if compiled.returncode:
        fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", program, f"+parameters={parameters}"],
                         capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode:
        fail(f"vvp exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "phasegen_tb:")):
            print(line, file=sys.stderr)

    # print every figure, or fail
    values = {}
    for name in FIGURES:
        match = re.search(r"^%s = (\d+)$" % name, run.stdout, re.M)
        if not match:
            fail(f"the bench printed no {name}")
        values[name] = int(match.group(1))
    if values["checks"] == 0:
        fail("the bench made no check")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
