"""Model parameter and model bench tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import figures  # noqa: E402
import parameters  # noqa: E402
from figures import BenchError  # noqa: E402

VS = 3.3


def write_table(path, name, levels, values):
    with open(path, "w") as handle:
        handle.write(f" v-sweep  {name}\n")
        for level, value in zip(levels, values):
            handle.write(f" {level:.10e} {value:.10e}\n")


# tables
def test_table_reads_back(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, "error", [0.1, 0.2, 0.3], [1e-6, -2e-6, 3e-6])
    levels, values = parameters.read_table(str(path), "error")
    assert list(levels) == [0.1, 0.2, 0.3]
    assert list(values) == [1e-6, -2e-6, 3e-6]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  current\n 0.1 1\n 0.2 2\n 0.3 3\n",
    " v-sweep  error\n 0.1 1\n 0.2 two\n 0.3 3\n",
    " v-sweep  error\n 0.1 1\n 0.2 2\n",
    " v-sweep  error\n 0.1 1\n 0.3 2\n 0.2 3\n",
    " v-sweep  error\n 0.1 1\n 0.2 nan\n 0.3 3\n",
    " v-sweep  error\n 0.1 1 7\n 0.2 2 7\n 0.3 3 7\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        parameters.read_table(str(path), "error")


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        parameters.read_table(str(tmp_path / "absent.txt"), "error")


# output range
def bent_error(levels, low, high, offset=-20e-6):
    """Flat at offset between low and high, then 10 mV per 0.1 V beyond."""
    return offset + 0.1 * np.clip(low - levels, 0, None) - 0.1 * np.clip(levels - high, 0, None)


@pytest.mark.parametrize("low, high", [(0.3, 3.0), (0.5, 2.8)])
def test_range_ends_where_the_error_leaves_its_band(low, high):
    levels = np.arange(0.066, 3.235, 0.005)
    found_low, found_high = parameters.output_range(levels, bent_error(levels, low, high), VS / 2)
    # 10 mV at 0.1 V/V lies 0.1 V beyond each knee
    assert found_low == pytest.approx(low - 0.1, abs=0.006)
    assert found_high == pytest.approx(high + 0.1, abs=0.006)


def test_range_takes_the_sweep_ends_when_the_error_stays_flat():
    levels = np.arange(0.1, 3.2, 0.01)
    assert parameters.output_range(levels, np.full(len(levels), 5e-6), VS / 2) == (levels[0], levels[-1])


def test_range_fails_without_a_flat_middle():
    levels = np.arange(0.1, 3.2, 0.01)
    with pytest.raises(BenchError):
        parameters.output_range(levels, 0.1 * np.sin(40 * levels), VS / 2)


def test_range_fails_when_the_sweep_misses_the_middle():
    levels = np.arange(2.0, 3.2, 0.01)
    with pytest.raises(BenchError):
        parameters.output_range(levels, np.zeros(len(levels)), VS / 2)


# current limits
@pytest.mark.parametrize("source, sink", [(5e-6, 6e-6), (6e-6, 5e-6)])
def test_saturation_reads_each_side(source, sink):
    inputs = np.arange(-0.5, 0.5001, 0.002)
    gm = 84e-6
    currents = np.where(inputs >= 0, source * np.tanh(gm * inputs / source), sink * np.tanh(gm * inputs / sink))
    found = parameters.saturation(inputs, currents)
    assert found == pytest.approx((source, sink), rel=1e-3)


def test_saturation_fails_on_a_swapped_sign():
    inputs = np.arange(-0.5, 0.5001, 0.002)
    with pytest.raises(BenchError):
        parameters.saturation(inputs, -5e-6 * np.tanh(inputs / 0.06))


def test_saturation_fails_without_both_signs():
    inputs = np.arange(-0.5, 0.5001, 0.002)
    with pytest.raises(BenchError):
        parameters.saturation(inputs, 5e-6 * (1 + np.tanh(inputs / 0.06)))


def test_even_grid_keeps_a_straight_line():
    grid, values = parameters.even_grid(np.array([0.0, 1.0, 3.3]), np.array([1.0, 2.0, 4.3]), 0.5, 3.0, 11)
    assert np.allclose(np.diff(grid), 0.25)
    assert np.allclose(values, grid + 1.0)


# netlist readers
def test_wire_loads_and_shunt_of_the_project():
    loads = parameters.wire_loads(os.path.join(ROOT, "spice", "laurel.spice"))
    assert loads["pad_c"] == pytest.approx(150e-15)
    assert loads["h"] == pytest.approx(40e-15)
    assert parameters.shunt(os.path.join(ROOT, "benches", "fixture.spice")) == pytest.approx(30e-15)


def test_missing_wire_load_fails(tmp_path):
    path = tmp_path / "laurel.spice"
    path.write_text("xwire_n pad_c vss cparasitic c=150f\n")
    with pytest.raises(BenchError):
        parameters.wire_loads(str(path))


# block runs in a folder
CAPS = """.subckt caps m h n p vss vr
XC3_1 m vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC3_2 m vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC3_3 m vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC3_4 m vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC4_1 h vss cap_cmim w=60e-6 l=60e-6 m=1
XC4_2 h vss cap_cmim w=60e-6 l=60e-6 m=1
XC4_3 h vss cap_cmim w=60e-6 l=60e-6 m=1
XC4_4 h vss cap_cmim w=40e-6 l=40e-6 m=1
XCC p n cap_cmim w=51.6e-6 l=51.6e-6 m=1
XCATT n vss cap_cmim w=44.7e-6 l=44.7e-6 m=1
XCVR vr vss cap_cmim w=60e-6 l=60e-6 m=1
.ends
"""


def block_folder(folder, gm_text="84.5"):
    (folder / "model_ota.log").write_text(
        f"vr_v = 1.65\noffset_mv = -0.02\ngm_us = {gm_text}\nvr_resistance_kohm = 156\n"
        "cout_ff = 48.4\nvr_cap_pf = 3.3\n")
    (folder / "model_buffer.log").write_text("tau_ns = 27.6\nslew_rise_v_per_us = 11\nslew_fall_v_per_us = 8.3\n")
    (folder / "clock_timer_act.log").write_text("act_us = 5.6\n")
    (folder / "cells.spice").write_text(CAPS)
    levels = np.arange(0.066, 3.235, 0.005)
    write_table(folder / "ota_error.txt", "error", levels, bent_error(levels, 0.3, 3.0))
    inputs = np.arange(-0.5, 0.5001, 0.002)
    write_table(folder / "ota_current.txt", "current", inputs, 5.4e-6 * np.tanh(84.5e-6 * inputs / 5.4e-6))
    levels = np.arange(0.0, 3.3001, 0.005)
    write_table(folder / "buffer_transfer.txt", "output", levels, np.clip(levels - 0.2e-3, 0.05, 3.25))


def test_parameters_from_block_runs(tmp_path):
    block_folder(tmp_path)
    values, tables = parameters.model_parameters(str(tmp_path), ROOT, VS)
    assert values["ota_gm_s"] == pytest.approx(84.5e-6)
    assert values["timer_delay_s"] == pytest.approx(5.6e-6)
    assert values["cap_o_f"] == pytest.approx(48.4e-15 + 28.6e-15)
    assert values["cap_h_f"] > values["cap_m_f"] > values["cap_c_f"] > values["cap_p_f"] > 0
    assert values["ota_low_v"] == pytest.approx(0.2, abs=0.006)
    assert values["ota_high_v"] == pytest.approx(3.1, abs=0.006)
    grid, errors = tables["ota_error"]
    assert len(grid) == parameters.GRID_POINTS and np.allclose(np.diff(grid), np.diff(grid)[0])
    assert np.all(np.abs(errors - errors[len(errors) // 2]) <= parameters.RANGE_ERROR + 1e-12)

    # the buffer clips 10 mV inside each rail of its table
    inputs, outputs = tables["buffer_output"]
    assert inputs[0] == pytest.approx(0.04, abs=0.006) and inputs[-1] == pytest.approx(3.26, abs=0.006)
    assert np.interp(VS / 2, inputs, outputs) == pytest.approx(VS / 2 - 0.2e-3, abs=1e-9)


@pytest.mark.parametrize("missing", ["model_ota.log", "model_buffer.log", "clock_timer_act.log", "cells.spice",
                                     "ota_error.txt", "ota_current.txt", "buffer_transfer.txt"])
def test_parameters_fail_on_a_missing_input(tmp_path, missing):
    block_folder(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(BenchError):
        parameters.model_parameters(str(tmp_path), ROOT, VS)


def test_parameters_fail_on_a_garbled_log(tmp_path):
    block_folder(tmp_path, gm_text="8x.5")
    with pytest.raises(BenchError):
        parameters.model_parameters(str(tmp_path), ROOT, VS)


# model output
def test_static_output_needs_every_sample():
    text = "".join(f"sample {number} 2.31\n" for number in range(1, bench.STATIC_SAMPLES))
    with pytest.raises(BenchError):
        bench.static_output(text)
    assert bench.static_output(text + f"sample {bench.STATIC_SAMPLES} 2.31\n") == pytest.approx(2.31)


@pytest.mark.parametrize("text", ["held 0.8\npeak 0.82\nfinal 0.0\n", "held 0.8\npeak 0.82\nfinal 0.0\nstuck 2\n"])
def test_stuck_needs_a_verdict(text):
    with pytest.raises(BenchError):
        bench.stuck(text, "test")


def test_stuck_reads_both_verdicts():
    assert bench.stuck("held 0.98\npeak 0.98\nfinal 0.98\nstuck 1\n", "test") == (1, 0.98)
    assert bench.stuck("held 0.81\npeak 0.82\nfinal 0.01\nstuck 0\n", "test") == (0, 0.82)


# the Icarus model against the loop's own equation
def model_values(slope):
    levels = np.linspace(0.2, 3.1, parameters.GRID_POINTS)
    values = {"vs": VS, "vr_v": VS / 2, "vr_resistance_ohm": 156e3, "sensor_c0_f": 1e-12,
              "stray_a_f": 1.5e-12, "stray_b_f": 1.5e-12, "cap_n_f": 8.2e-12, "cap_c_f": 4e-12,
              "cap_p_f": 0.13e-12, "cap_m_f": 10e-12, "cap_h_f": 18.6e-12, "cap_o_f": 77e-15,
              "cap_vr_f": 19.5e-12, "cap_load_f": 20e-12, "ota_gm_s": 84e-6, "ota_source_a": 5.4e-6,
              "ota_sink_a": 5.8e-6, "ota_low_v": 0.2, "ota_high_v": 3.1,
              "buffer_tau_s": 27e-9, "buffer_rise_v_per_s": 11e6, "buffer_fall_v_per_s": 8e6,
              "timer_delay_s": 5.6e-6}
    inputs = np.linspace(0.01, 3.29, parameters.GRID_POINTS)
    return values, {"ota_error": (levels, 1e-3 + slope * (levels - VS / 2)), "buffer_output": (inputs, inputs - 0.2e-3)}


def static_point(tmp_path, values, tables, x):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model tests")
    program = bench.compile_model(str(tmp_path))
    path = str(tmp_path / "model_parameters.txt")
    parameters.write_parameters(path, values, tables)
    return bench.static_output(bench.run_model(program, str(tmp_path), path, test="static", x=x,
                                               samples=bench.STATIC_SAMPLES))


def test_model_moves_with_the_ota_error(tmp_path):
    x = 0.4
    values, flat = model_values(0.0)
    base = static_point(tmp_path, values, flat, x)
    _, sloped = model_values(1e-3)
    moved = static_point(tmp_path, values, sloped, x) - base

    # I = 0 in i needs P - VR = e(VR) - e(H), which N gives with Vout off by that
    # much times the sense capacitance over the share of Cc and the gaps
    c1, c2 = 1e-12 / (1 - x), 1e-12 / (1 + x)
    share = values["cap_c_f"] / (values["cap_c_f"] + values["cap_p_f"])
    sense = c1 + c2 + values["cap_n_f"] + values["cap_c_f"] * values["cap_p_f"] / (values["cap_c_f"] + values["cap_p_f"])
    error_step = 1e-3 * ((1 + x) * VS / 2 - VS / 2)
    expected = error_step * sense / (share * (c1 + c2))
    print(f"model: Vout moved by {moved * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert moved == pytest.approx(expected, rel=0.1)


def test_model_is_ratiometric_at_mid_scale(tmp_path):
    values, flat = model_values(0.0)
    vout = static_point(tmp_path, values, flat, 0.0)
    assert abs(vout - VS / 2) < 0.1e-3
    assert not math.isnan(vout)


# tables for the plots
def test_transfer_table_holds_error_and_bow(tmp_path):
    bow = 1e-3
    vouts = {x: (1 + x) * VS / 2 + 0.5e-3 + bow * x * x for x in bench.WIDE_XS}
    path = str(tmp_path / "model_transfer.csv")
    bench.write_transfer(path, vouts, VS)
    table = figures.read_table(path, bench.TRANSFER_COLUMNS, least=len(bench.WIDE_XS))
    assert list(table["x"]) == pytest.approx(bench.WIDE_XS)
    assert table["error_mv"][-1] == pytest.approx(0.5 + 0.64, abs=1e-4)

    # the best line through x^2 on a symmetric grid is its mean, 0.24 here
    middle = bench.WIDE_XS.index(0.0)
    assert table["inl_pct"][middle] == pytest.approx(-100 * bow * 0.24 / (VS / 2), abs=1e-6)
    assert table["inl_pct"][-1] == pytest.approx(100 * bow * 0.40 / (VS / 2), abs=1e-6)


def test_transfer_table_needs_three_points(tmp_path):
    path = tmp_path / "model_transfer.csv"
    with pytest.raises(BenchError):
        bench.write_transfer(str(path), {-0.1: 1.5, 0.1: 1.8}, VS)
    assert not path.exists()


def stiction_trace(tmp_path, trace):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model tests")
    values, tables = model_values(0.0)
    program = bench.compile_model(str(tmp_path))
    path = str(tmp_path / "model_parameters.txt")
    parameters.write_parameters(path, values, tables)
    return bench.run_model(program, str(tmp_path), path, test="stiction", ramp_us=100, hold_us=20, wait_us=30,
                           trace=trace)


def test_stiction_trace_follows_the_ramp(tmp_path):
    trace = str(tmp_path / "stiction_balanced.csv")
    stiction_trace(tmp_path, trace)
    bench.check_trace(trace)
    table = figures.read_table(trace, bench.TRACE_COLUMNS)
    assert list(table["time_us"]) == pytest.approx(list(range(0, 150, 10)))

    # a raised cosine to the pull that holds x = 0.8, then none once let go
    holding = 4430.0 ** 2 * 0.8 * 5e-6
    assert table["acceleration_m_s2"][5] == pytest.approx(holding / 2, rel=1e-5)
    assert table["acceleration_m_s2"][10] == pytest.approx(holding, rel=1e-5)
    assert table["acceleration_m_s2"][12] == 0
    assert 0 < table["x"][10] < table["x"][12] < 0.8


def test_stiction_trace_to_a_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        stiction_trace(tmp_path, str(tmp_path / "absent" / "stiction_balanced.csv"))
    short = tmp_path / "short.csv"
    short.write_text("time_us,x,acceleration_m_s2\n0.000,0.000000,0.000000e+00\n10.000,0.1\n")
    with pytest.raises(BenchError):
        bench.check_trace(str(short))
