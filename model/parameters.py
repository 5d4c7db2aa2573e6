#!/usr/bin/env python3
"""Laurel-Balance model parameters"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import figures  # noqa: E402
from figures import BenchError  # noqa: E402

# bench sensor (benches/sensor.spice) and load (benches/fixture.spice)
SENSOR_C0 = 1e-12
STRAY_PAD = 1.5e-12
STRAY_N = 5e-12
OUTPUT_LOAD = 20e-12

# Node O outside the OTA: SZ, SP and SH with their wiring in the switch array
# (c_o_ff of the sw_array bench at tt) and the route estimate of the top level.
SWITCH_O = 18.6e-15
ROUTE_O = 10e-15

# An output range ends where the OTA's input error, or the buffer's output error,
# has moved this far from its value at mid supply. The buffer's offset moves by
# a few millivolts over its input range (-3.8 to -0.4 mV at ss_hot), which the
# loop takes out, so the bound sits well above that.
RANGE_ERROR = 10e-3
GRID_POINTS = 400

OTA_FIGURES = ["vr_v", "offset_mv", "gm_us", "vr_resistance_kohm", "cout_ff", "vr_cap_pf"]
BUFFER_FIGURES = ["tau_ns", "slew_rise_v_per_us", "slew_fall_v_per_us"]
TIMER_FIGURES = ["act_us"]


def progress(message):
    print(f"parameters: {message}", file=sys.stderr)


def read_table(path, name):
    """Sweep and one vector from a wrdata file with its header line."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][1] != name:
        raise BenchError(f"{path}: expected a header naming {name}")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a row is not two numbers")
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 2:
        raise BenchError(f"{path}: expected three or more rows of two numbers")
    if not np.isfinite(rows).all():
        raise BenchError(f"{path} holds values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep does not rise")
    return rows[:, 0], rows[:, 1]


def output_range(levels, errors, middle, limit=RANGE_ERROR):
    """Span of levels around middle where the error stays within limit of its value there."""
    if not levels[0] < middle < levels[-1]:
        raise BenchError(f"the sweep from {levels[0]:.3f} to {levels[-1]:.3f} V does not hold {middle:.3f} V")
    reference = float(np.interp(middle, levels, errors))
    inside = np.abs(errors - reference) <= limit
    centre = int(np.searchsorted(levels, middle))
    if not inside[centre]:
        raise BenchError(f"the error moves by more than {limit * 1e3:g} mV next to {middle:.3f} V")
    low = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    high = centre
    while high < len(levels) - 1 and inside[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high])


def saturation(inputs, currents):
    """Largest current that the OTA sources and sinks, from its current against its input."""
    if not inputs[0] < 0 < inputs[-1]:
        raise BenchError("the input sweep does not cross zero")
    slope = np.polyfit(inputs[np.abs(inputs) <= 0.01], currents[np.abs(inputs) <= 0.01], 1)[0]
    if slope <= 0:
        raise BenchError("the output current falls as the input rises")
    source, sink = float(np.max(currents)), float(-np.min(currents))
    if source <= 0 or sink <= 0:
        raise BenchError("the OTA does not both source and sink")
    return source, sink


def even_grid(levels, values, low, high, points=GRID_POINTS):
    """Values resampled on an even grid from low to high, for the model's table."""
    grid = np.linspace(low, high, points)
    return grid, np.interp(grid, levels, values)


def wire_loads(path):
    """Estimated wire loads of the top level, by net."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    loads = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*xwire_\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", line)
            if match:
                loads[match.group(1)] = figures.spice_number(match.group(2))
    for net in ("pad_c", "p", "m", "o", "h"):
        if net not in loads:
            raise BenchError(f"{path}: no wire load on {net}")
    return loads


def shunt(path):
    """The cshunt that the loop fixture puts on every node."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        found = re.findall(r"^\.option\b.*\bcshunt=(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one cshunt option, found {len(found)}")
    return figures.spice_number(found[0])


def model_parameters(folder, root, supply):
    """Every parameter of the loop model, from the block runs in folder and the netlists."""
    ota = figures.log_values(os.path.join(folder, "model_ota.log"), OTA_FIGURES)
    buffer = figures.log_values(os.path.join(folder, "model_buffer.log"), BUFFER_FIGURES)
    timer = figures.log_values(os.path.join(folder, "clock_timer_act.log"), TIMER_FIGURES)
    caps = figures.caps_from_netlist(os.path.join(folder, "cells.spice"))
    if ("vr", "vss") not in caps:
        raise BenchError("no cap_cmim between vr and vss in the caps cell")
    wires = wire_loads(os.path.join(root, "spice", "laurel.spice"))
    cshunt = shunt(os.path.join(root, "benches", "fixture.spice"))
    if not 0 < ota["gm_us"] < 1e4 or ota["cout_ff"] <= 0 or buffer["tau_ns"] <= 0:
        raise BenchError("gm, the output capacitance or the buffer time constant is out of reach")

    # OTA input error against its output, and its range
    levels, errors = read_table(os.path.join(folder, "ota_error.txt"), "error")
    ota_low, ota_high = output_range(levels, errors, supply / 2)
    grid, grid_errors = even_grid(levels, errors, ota_low, ota_high)
    progress(f"OTA range {ota_low:.3f} to {ota_high:.3f} V, error {grid_errors.min() * 1e6:.1f} "
             f"to {grid_errors.max() * 1e6:.1f} uV")

    # OTA current limits
    inputs, currents = read_table(os.path.join(folder, "ota_current.txt"), "current")
    source, sink = saturation(inputs, currents)
    progress(f"OTA sources {source * 1e6:.2f} uA and sinks {sink * 1e6:.2f} uA")

    # buffer transfer over its range
    inputs, outputs = read_table(os.path.join(folder, "buffer_transfer.txt"), "output")
    buffer_low, buffer_high = output_range(inputs, outputs - inputs, supply / 2)
    buffer_grid, buffer_outputs = even_grid(inputs, outputs, buffer_low, buffer_high)
    offset = float(np.interp(supply / 2, inputs, outputs)) - supply / 2
    progress(f"buffer offset {offset * 1e3:.3f} mV at mid supply, input range {buffer_low:.3f} to {buffer_high:.3f} V")

    values = {
        "vs": supply,
        "vr_v": ota["vr_v"],
        "vr_resistance_ohm": ota["vr_resistance_kohm"] * 1e3,
        "sensor_c0_f": SENSOR_C0,
        "stray_a_f": STRAY_PAD,
        "stray_b_f": STRAY_PAD,
        "cap_n_f": caps[("n", "vss")] + wires["pad_c"] + STRAY_N + cshunt,
        "cap_c_f": caps[("p", "n")],
        "cap_p_f": figures.INPUT_NODE + cshunt,
        "cap_m_f": caps[("m", "vss")] + wires["m"] + cshunt,
        "cap_h_f": caps[("h", "vss")] + wires["h"] + cshunt,
        "cap_o_f": ota["cout_ff"] * 1e-15 + SWITCH_O + ROUTE_O,
        "cap_vr_f": caps[("vr", "vss")] + ota["vr_cap_pf"] * 1e-12,
        "cap_load_f": OUTPUT_LOAD + cshunt,
        "ota_gm_s": ota["gm_us"] * 1e-6,
        "ota_source_a": source,
        "ota_sink_a": sink,
        "ota_low_v": ota_low,
        "ota_high_v": ota_high,
        "buffer_tau_s": buffer["tau_ns"] * 1e-9,
        "buffer_rise_v_per_s": buffer["slew_rise_v_per_us"] * 1e6,
        "buffer_fall_v_per_s": buffer["slew_fall_v_per_us"] * 1e6,
        "timer_delay_s": timer["act_us"] * 1e-6,
    }
    tables = {"ota_error": (grid, grid_errors), "buffer_output": (buffer_grid, buffer_outputs)}
    return values, tables


def write_parameters(path, values, tables):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
        for name, (levels, entries) in tables.items():
            handle.write(f"{name} {len(levels)}\n")
            for level, entry in zip(levels, entries):
                handle.write(f"{level:.9e} {entry:.9e}\n")
