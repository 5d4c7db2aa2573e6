"""Datasheet plot tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import figures  # noqa: E402
import plots  # noqa: E402

VS = 3.3
CELLS = """* The cells of bench step
* ota, extracted by Magic
.subckt ota vs vss ibias inp inm out vr
.ends ota

* caps
.subckt caps m h n p vss vr
.ends caps

* buffer
.subckt buffer vs vss ibias inp inm out
.ends buffer
"""


def write_csv(path, header, rows):
    figures.write_table(str(path), header, [[f"{value:.7g}" for value in row] for row in rows])


def model_corner(run, corner, stiction=True):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    write_csv(folder / "model_transfer.csv", bench.TRANSFER_COLUMNS,
              [[x, (1 + x) * VS / 2 + 1e-4 * x, 0.1 * x, 0.001 * x * x] for x in bench.WIDE_XS])
    if stiction:
        times = np.arange(0, 2500, 10.0)
        for readout, end in (("balanced", 0.0), ("difference", 0.98)):
            x = np.where(times < 1500, 0.8 * times / 1500, end)
            write_csv(folder / f"stiction_{readout}.csv", bench.TRACE_COLUMNS,
                      [[time, place, 78.5 * (time < 1500)] for time, place in zip(times, x)])
        (folder / "command.log").write_text("model: stiction run\nbalanced_stuck = 0\ndifference_stuck = 1\n")


def step_corner(run, corner, settles):
    folder = run / "spec" / "step" / corner
    folder.mkdir(parents=True)
    rows = []
    for strays, k in ((1, 0.2), (0, 0.3)):
        for number in range(66):
            error = -660.0 * (1 - k) ** max(number - 1, 0) if number else -660.0
            rows.append([strays, 12.0 + 2 * number, 2.31 + error * 1e-3, error])
    write_csv(folder / "step_response.csv", figures.STEP_COLUMNS, rows)
    (folder / "post.log").write_text(f"figures: step in {folder}\nsettle_strays1_us = {settles[0]}\n"
                                     f"settle_strays0_us = {settles[1]}\nsettle_us = {max(settles)}\n")
    (folder / "cells.spice").write_text(CELLS)


def whole_run(run):
    model_corner(run, "tt")
    model_corner(run, "ss_hot", stiction=False)
    step_corner(run, "tt", (60.0, 40.0))
    step_corner(run, "ss_hot", (85.5, 50.0))


def draw(run, out, *options):
    print(f"drawing plots from {run}")
    return plots.main(["plots.py", str(run), "--out", str(out), *options])


def test_plots_of_a_whole_run(tmp_path, capsys):
    run, out = tmp_path / "run", tmp_path / "img"
    whole_run(run)
    (run / "commit").write_text("dfffda6\n")
    assert draw(run, out) == 0
    for name in ("transfer.png", "step.png", "stiction.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert (out / name).stat().st_size < plots.LARGEST_BYTES
    errors = capsys.readouterr().err
    assert "run commit dfffda6" in errors
    assert "longest settling at ss_hot, 85.5 us" in errors


def test_footer_names_the_run_without_a_commit(tmp_path):
    run = tmp_path / "run"
    whole_run(run)
    assert plots.run_name(str(run), None) == str(run)
    assert plots.run_name(str(run), "nightly") == "nightly"
    words = plots.netlist_words(str(run / "spec" / "step" / "tt"))
    assert words == "drawn cells extracted, caps and buffer as schematics"


@pytest.mark.parametrize("damage", [
    "spec/model/tt/stiction_difference.csv",
    "spec/model/ss_hot/model_transfer.csv",
    "spec/step/ss_hot/post.log",
    "spec/step/ss_hot/cells.spice",
    "spec/step",
])
def test_a_missing_file_fails(tmp_path, capsys, damage):
    run, out = tmp_path / "run", tmp_path / "img"
    whole_run(run)
    target = run / damage
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        target.rmdir()
    else:
        target.unlink()
    assert draw(run, out) == 1
    assert "not drawn" in capsys.readouterr().err


def test_a_garbled_table_or_commit_fails(tmp_path, capsys):
    run, out = tmp_path / "run", tmp_path / "img"
    whole_run(run)
    path = run / "spec" / "step" / "ss_hot" / "step_response.csv"
    path.write_text(path.read_text().replace("2.31", "2,31", 1))
    assert draw(run, out, "--only", "step") == 1
    assert "step_response.csv" in capsys.readouterr().err
    (run / "commit").write_text("not a commit\n")
    assert draw(run, out, "--only", "transfer") == 1
    assert not (out / "transfer.png").exists()
