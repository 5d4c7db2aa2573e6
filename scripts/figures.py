#!/usr/bin/env python3
"""Laurel-Balance bench figures"""

import math
import os
import re
import sys

PERIOD = 1e-6
READ_BEFORE_EDGE = 5e-9
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


# wrdata tables
def read_table(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...])."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise BenchError(f"{path}:{number}: expected {2 * columns} fields, found {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}")
            times.append(numbers[0])
            for index in range(columns):
                values[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time is not monotonic")
    return times, values


def interpolate(times, values, when):
    if when < times[0] or when > times[-1]:
        raise BenchError(f"t = {when:.4g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def end_of_s_samples(times, values, period=PERIOD):
    """Output read just before each rising clock edge, the end of phase s."""
    samples = []
    cycle = 1
    while cycle * period - READ_BEFORE_EDGE <= times[-1]:
        when = cycle * period - READ_BEFORE_EDGE
        samples.append((when, interpolate(times, values, when)))
        cycle += 1
    return samples


# linearity
def straight_line(xs, ys):
    if len(xs) != len(ys) or len(xs) < 3:
        raise BenchError("a straight-line fit needs three or more points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def linearity(xs, vouts, span):
    """INL from the best straight line and gain error, both as a share of span in %."""
    slope, intercept = straight_line(xs, vouts)
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(xs, vouts))
    return 100 * worst / span, 100 * (slope / span - 1)


# step response
def settling(samples, t_step, start, final, band_share):
    """Settling time after t_step to within band_share of the step, and overshoot in % of the step."""
    step = final - start
    if step == 0:
        raise BenchError("the step has no size")
    after = [(when, value) for when, value in samples if when > t_step]
    if not after:
        raise BenchError("no sample follows the step")
    band = abs(step) * band_share
    last_out = t_step
    for when, value in after:
        if abs(value - final) > band:
            last_out = when
    if last_out == after[-1][0]:
        raise BenchError("the output never settled within the run")
    overshoot = max(0.0, max((value - final) / step for _, value in after))
    return (last_out - t_step), 100 * overshoot


# phase gaps
def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def gap(times, falling, rising, level, window):
    """Time from `falling` dropping through level to `rising` rising through it, inside window."""
    start, stop = window
    falls = [when for when in crossings(times, falling, level, False) if start <= when < stop]
    rises = [when for when in crossings(times, rising, level, True) if start <= when < stop]
    if not falls or not rises:
        raise BenchError("an edge is missing in the window")
    fall, rise = falls[0], rises[0]
    return rise - fall


# sampled noise
def in_band_share(bandwidth, sample_rate):
    return math.sqrt(2 * bandwidth / sample_rate)


def ktc(capacitance, temperature_c):
    if capacitance <= 0:
        raise BenchError("a sampling capacitance must be positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


# bench log
def log_values(path, names):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{path}: {match.group(1)} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return found


# phase order over one period from the rising clk edge: (earlier, edge, later, edge)
PHASE_ORDER = [
    ("si", "fall", "s", "fall"),
    ("s", "fall", "z", "rise"),
    ("z", "rise", "zc", "rise"),
    ("zc", "rise", "za", "rise"),
    ("za", "fall", "zc", "fall"),
    ("zc", "fall", "z", "fall"),
    ("z", "fall", "zp", "rise"),
    ("zp", "rise", "s", "rise"),
    ("zp", "fall", "si", "rise"),
]
GATE_NETS = ["z", "zc", "za", "zp", "s", "si"]


def edge_time(times, values, low, high, edge, window, completes, near=None):
    """An edge starts at 10 % of the swing (rise) or 90 % (fall) and completes at the other."""
    if edge == "rise":
        level, rising = (high if completes else low), True
    else:
        level, rising = (low if completes else high), False
    start, stop = window
    found = [when for when in crossings(times, values, level, rising) if start <= when < stop]
    if not found:
        raise BenchError(f"no {edge} edge in the window")
    if near is not None:
        return min(found, key=lambda when: abs(when - near))
    return found[0]


def phase_gaps(times, gates, supply, window, order=PHASE_ORDER):
    """Each ordered pair: start of the later edge minus completion of the earlier one."""
    low, high = 0.1 * supply, 0.9 * supply
    gaps = {}
    for earlier, earlier_edge, later, later_edge in order:
        done = edge_time(times, gates[earlier], low, high, earlier_edge, window, True)
        begun = edge_time(times, gates[later], low, high, later_edge, window, False, near=done)
        gaps[f"{earlier}_{earlier_edge}_{later}_{later_edge}"] = begun - done
    return gaps


def device_voltage(columns):
    """Largest difference between any two saved nets over the run, with ground included."""
    top = max(max(values) for values in columns)
    bottom = min(0.0, min(min(values) for values in columns))
    return top - bottom


def cpu_seconds(log_path):
    with open(log_path) as handle:
        text = handle.read()
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not match:
        raise BenchError(f"{log_path} has no analysis time")
    return float(match.group(1))


def transient_checks(folder, stop, supply_name="vs"):
    """Smallest phase gap over the last period and largest device voltage, from gates.txt."""
    names = GATE_NETS + ["vs", "pad_a", "pad_b", "pad_c", "vout", "o", "h", "m", "p"]
    times, columns = read_table(os.path.join(folder, "gates.txt"), len(names))
    table = dict(zip(names, columns))
    supply = interpolate(times, table[supply_name], stop - 0.5e-6)
    window = (stop - PERIOD - 10e-9, stop - 10e-9)
    gaps = phase_gaps(times, table, supply, window)
    return gaps, device_voltage(columns)


def report(name, value, scale=1.0):
    print(f"{name} = {value * scale:.6g}")


def post_transient(folder, stop_us):
    gaps, voltage = transient_checks(folder, stop_us * 1e-6)
    for name, value in gaps.items():
        report(f"gap_{name}_ns", value, 1e9)
    report("min_gap_ns", min(gaps.values()), 1e9)
    report("vmax_device_v", voltage)
    report("cpu_s_per_us", cpu_seconds(os.path.join(folder, "run.log")) / stop_us)


def read_rows(path, columns):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not rows:
        raise BenchError(f"{path} is empty")
    return rows


def linearity_figures(folder):
    rows = read_rows(os.path.join(folder, "points.txt"), 5)
    if len(rows) != 7:
        raise BenchError(f"points.txt holds {len(rows)} points, not 7")
    xs = [row[0] for row in rows]
    vouts = [(row[1] + row[2]) / 2 for row in rows]
    supplies = [(row[3] + row[4]) / 2 for row in rows]
    span = sum(supplies) / len(supplies) / 2
    inl, gain = linearity(xs, vouts, span)
    report("inl_pct", inl)
    report("gain_error_pct", gain)


def drift_figures(folder):
    rows = read_rows(os.path.join(folder, "offsets.txt"), 2)
    if len(rows) != 3:
        raise BenchError(f"offsets.txt holds {len(rows)} temperatures, not 3")
    for celsius, offset in rows:
        report(f"offset_{'m' if celsius < 0 else ''}{abs(celsius):.0f}c_mv", offset, 1e3)
    offsets = [offset for _, offset in rows]
    report("drift_mv", max(offsets) - min(offsets), 1e3)


def step_response(path, t_step, x_before, x_after):
    times, (vout, supply) = read_table(path, 2)
    samples = end_of_s_samples(times, vout)
    span = interpolate(times, supply, times[-1]) / 2
    start = span * (1 + x_before)
    final = samples[-1][1]
    settle, overshoot = settling(samples, t_step, start, final, 1e-3)
    return settle, overshoot, final - span * (1 + x_after)


def step_figures(folder):
    settles, overshoots = [], []
    for strays in (1, 0):
        settle, overshoot, error = step_response(os.path.join(folder, f"step_{strays}.txt"), 10.25e-6, 0, 0.4)
        report(f"settle_strays{strays}_us", settle, 1e6)
        report(f"overshoot_strays{strays}_pct", overshoot)
        report(f"final_error_strays{strays}_mv", error, 1e3)
        settles.append(settle)
        overshoots.append(overshoot)
    report("settle_us", max(settles), 1e6)
    report("overshoot_pct", max(overshoots))


def startup_figures(folder, release=2.1e-6, x=0.5):
    starts = []
    for rail in (0, 1):
        times, (vout, supply) = read_table(os.path.join(folder, f"start_{rail}.txt"), 2)
        samples = end_of_s_samples(times, vout)
        span = interpolate(times, supply, times[-1]) / 2
        final = samples[-1][1]
        band = 1e-3 * span
        last_out = release
        for when, value in samples:
            if when > release and abs(value - final) > band:
                last_out = when
        if last_out == samples[-1][0]:
            raise BenchError(f"start_{rail}.txt: the output never settled within the run")
        report(f"start_rail{rail}_us", last_out - release, 1e6)
        report(f"final_error_rail{rail}_mv", final - span * (1 + x), 1e3)
        starts.append(last_out - release)
    report("start_us", max(starts), 1e6)


# noise estimate
CMIM_AREA = 1.5e-15      # F per um2
CMIM_EDGE = 40e-18       # F per um
SENSOR_C0 = 1e-12
SENSE_STRAY = 5e-12
SENSE_WIRE = 150e-15
INPUT_NODE = 100e-15     # P: wire, OTA gate and switch
INTEGRATION = 440e-9     # si high time in the loop bench at tt
BAND = (10.0, 1000.0)
SAMPLE_RATE = 1e6


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def caps_from_netlist(path):
    """Sum the cap_cmim units of the caps cell by the pair of nets they join."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    totals, inside = {}, False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "caps"
            elif words[0].lower().startswith(".ends"):
                inside = False
            elif inside and "cap_cmim" in words:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                width, length = (spice_number(values[key]) * 1e6 for key in ("w", "l"))
                pair = tuple(words[1:3])
                totals[pair] = totals.get(pair, 0.0) + CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
    for pair in (("m", "vss"), ("h", "vss"), ("p", "n"), ("n", "vss")):
        if pair not in totals:
            raise BenchError(f"{path}: no cap_cmim between {pair[0]} and {pair[1]} in the caps cell")
    return totals


def noise_estimate(zero_sample, input_density, gm, caps, celsius):
    """Output noise in band, in V rms, from per-sample terms at the OTA input."""
    c4 = caps[("h", "vss")]
    coupling, attenuator = caps[("p", "n")], caps[("n", "vss")]
    sensor = 2 * SENSOR_C0
    input_node = coupling * INPUT_NODE / (coupling + INPUT_NODE)
    sense = sensor + SENSE_STRAY + SENSE_WIRE + attenuator + input_node
    share = coupling / (coupling + INPUT_NODE)
    gain_to_output = sense / (share * sensor)
    loop_gain = gm * INTEGRATION * share * sensor / (c4 * sense)
    per_sample = (zero_sample ** 2
                  + ktc(coupling + INPUT_NODE, celsius)
                  + share ** 2 * ktc(sense, celsius)
                  + input_density ** 2 / (2 * INTEGRATION))
    band = in_band_share(BAND[1] - BAND[0], SAMPLE_RATE)
    output = math.sqrt(gain_to_output ** 2 * per_sample + ktc(c4, celsius) / loop_gain ** 2) * band
    return output, gain_to_output, loop_gain


def noise_figures(folder):
    found = log_values(os.path.join(folder, "run.log"), ["zero_sample_uv", "input_density_nv", "gm_us"])
    caps = caps_from_netlist(os.path.join(folder, "cells.spice"))
    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    output, gain, loop_gain = noise_estimate(found["zero_sample_uv"] * 1e-6, found["input_density_nv"] * 1e-9,
                                             found["gm_us"] * 1e-6, caps, celsius)
    report("input_to_output_gain", gain)
    report("loop_gain_per_cycle", loop_gain)
    report("noise_uv", output, 1e6)


def reset_figures(folder):
    rows = read_rows(os.path.join(folder, "fields.txt"), 3)
    if len(rows) != 3:
        raise BenchError(f"fields.txt holds {len(rows)} cases, not 3")
    names = {0: "stopped_low", 1: "stopped_high", 2: "powerup"}
    for case, field_a, field_b in rows:
        report(f"field_{names[int(case)]}_v", max(abs(field_a), abs(field_b)))
    report("reset_field_v", max(max(abs(row[1]), abs(row[2])) for row in rows))


# stop time of the last transient run of each bench, in us; ngspice's analysis
# time covers that last run only
BENCHES = {
    "loop": (25, None),
    "offset": (25, None),
    "supply": (15, None),
    "drift": (25, drift_figures),
    "linearity": (25, linearity_figures),
    "step": (130, step_figures),
    "startup": (80, startup_figures),
    "noise": (None, noise_figures),
    "reset": (None, reset_figures),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    stop, extra = BENCHES[argv[1]]
    try:
        print(f"figures: {argv[1]} in {folder}", file=sys.stderr)
        if extra:
            extra(folder)
        if stop:
            post_transient(folder, stop)
    except (BenchError, ValueError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
