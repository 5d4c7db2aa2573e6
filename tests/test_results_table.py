"""Results table tests"""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

CONFIGURATION = """
[library]
cells = ["buffer"]

[[spec]]
name = "gain"
about = "Gain error at x = 0.4"
figure = "loop.gain_pct"
unit = "%"
min = -1
max = 1

[[spec]]
name = "margin"
about = "Phase margin"
figure = "buffer_ac.margin_deg"
unit = "deg"
min = 60

[[spec]]
name = "stuck"
about = "Mass at a stop"
figure = "model.stuck"
max = 0
"""


def make_run(tmp_path, values):
    spec = tmp_path / "run" / "spec"
    for bench, cells in (("loop", ["ota", "buffer"]), ("buffer_ac", ["buffer"])):
        folder = spec / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    configuration = tmp_path / "laurel.toml"
    configuration.write_text(CONFIGURATION)
    return str(tmp_path / "run"), str(configuration)


def rows_of(text):
    cells = [[cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines()[2:]]
    return {row[0]: row[1:] for row in cells}


# a table with a known answer
def test_values_go_to_their_corner_and_source(tmp_path):
    run, configuration = make_run(tmp_path, "gain,tt,0.25,%,schematic\ngain,ss_hot,-1.5,%,schematic\n"
                                            "margin,ff_cold,66.3,deg,schematic\n")
    rows = rows_of(results_table.table(run, configuration))
    assert rows["gain"][1:7] == ["±1 %", "0.25", "", "-1.5, missed", "", "schematic, drawn cells extracted"]
    assert rows["margin"][1:7] == [">= 60 deg", "", "", "", "66.3", "schematic"]
    assert rows["stuck"][1:3] == ["<= 0", "not measured"]


# samples of one corner as a range, in either order
@pytest.mark.parametrize("order", [("0.9", "0.6"), ("0.6", "0.9")])
def test_samples_give_a_range(tmp_path, order):
    values = "".join(f"gain,tt sample {index},{value},%,schematic\n" for index, value in enumerate(order, 1))
    run, configuration = make_run(tmp_path, values)
    assert rows_of(results_table.table(run, configuration))["gain"][2] == "0.6 to 0.9"


# missing or garbled runs fail
@pytest.mark.parametrize("values", ["", "gain,tt,high,%,schematic\n", "gain,nowhere,1,%,schematic\n"])
def test_garbled_values_fail(tmp_path, values):
    run, configuration = make_run(tmp_path, values)
    with pytest.raises(TableError):
        results_table.table(run, configuration)


def test_missing_run_fails(tmp_path):
    with pytest.raises(TableError):
        results_table.table(str(tmp_path / "none"), str(tmp_path / "none.toml"))


def test_document_needs_both_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Datasheet\n" + results_table.BEGIN + "\nold\n")
    with pytest.raises(TableError):
        results_table.replace_section(str(document), "new\n")
    document.write_text("# Datasheet\n" + results_table.BEGIN + "\nold\n" + results_table.END + "\nafter\n")
    results_table.replace_section(str(document), "new\n")
    assert document.read_text() == "# Datasheet\n" + results_table.BEGIN + "\nnew\n" + results_table.END + "\nafter\n"
