#!/usr/bin/env python3
"""Laurel-Balance bench figures"""

import csv
import math
import os
import re
import sys

import numpy as np

PROJECT_ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BOLTZMANN = 1.380649e-23

# loop timing
HALF_PERIOD = 0.5e-6
SAMPLE_PERIOD = 2e-6
FIRST_SAMPLE = 2.0e-6
TIMING_FROM = 4.0e-6
LOW, HIGH = 0.1, 0.9

# static points and settling
# ngspice leaves a few microvolts of sample-to-sample noise at reltol 1e-3 (up
# to 9 uV in the start-up bench at tt), so steps below 20 uV count as settled.
SETTLED_STEP = 20e-6
# vs is read ahead of the clock edge that ends i, because the switch network
# draws its edge current through the 1 ohm of the bench supply and vs dips by
# about 0.35 mV just as si starts to fall, while Vout still holds.
SUPPLY_LEAD = 50e-9
SETTLE_BAND = 1e-3
STEP_COLUMNS = ("strays", "time_us", "vout_v", "error_mv")
GAIN_REGION = (3e-3, 0.3)

# switch network and the rest of the IP
TOP_INSTANCE = "xdut vs 0 vdd_logic ibias clk rst_n pad_a pad_b pad_c vout laurel"
SWITCH_PATH = "xdut.xsw"
# blocks whose largest device voltage is printed on its own
BLOCKS = {"xdut.xlogic": "logic", "xdut.xsw": "switches", "xdut.xota": "ota", "xdut.xbuf": "buffer"}
# parameter of the top level that runs the phase generator as digital gates, and
# the instance whose kit-cell nets the raw file then lacks
LOGIC_VIEW = "logic_digital"
LOGIC_PATH = "xdut.xlogic"
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
GROUND = {"0", "gnd", "vss"}
RAILS = GROUND | {"vs", "vdd_logic", "ibias"}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
               "rhigh", "rppd", "rsil", "cap_cmim", "cparasitic"}
GATE_NETS = ("z", "zc", "zr", "za", "zp", "s", "si")
# PMOS gate net of each switch, one driver stage ahead of its NMOS gate net
COMPLEMENTS = {net: f"{net}b" for net in GATE_NETS}
SUB_PHASES = ("a", "p", "c", "i")
SWITCHES_ON = {
    "a": {"z", "zc", "zr", "za"},
    "p": {"z", "zc", "zr", "zp"},
    "c": {"s", "zp"},
    "i": {"s", "si"},
}
# break before make: (earlier net, edge, later net, edge) for each sub-phase entered
EDGE_ORDER = {
    "p": [("za", "fall", "zp", "rise")],
    "c": [("zr", "fall", "zc", "fall"), ("zc", "fall", "z", "fall"), ("z", "fall", "s", "rise")],
    "i": [("zp", "fall", "si", "rise")],
    "a": [("si", "fall", "s", "fall"), ("s", "fall", "z", "rise"), ("z", "rise", "zc", "rise"),
          ("z", "rise", "zr", "rise"), ("zc", "rise", "za", "rise")],
}
OVERLAP_NETS = ("za", "zp", "si")
PAD_PAIR = ("z", "s")


class BenchError(Exception):
    pass


def progress(message):
    print(f"figures: {message}", file=sys.stderr)


# binary raw files
def raw_header(handle, path):
    """Header fields and variable lines of a raw file, read up to Binary:."""
    fields, names = {}, []
    while True:
        line = handle.readline()
        if not line or len(line) > 4096:
            raise BenchError(f"{path}: the header does not end in Binary:")
        try:
            text = line.decode("ascii").rstrip("\r\n")
        except UnicodeDecodeError:
            raise BenchError(f"{path}: the header is not text")
        if text == "Binary:":
            return fields, names
        if text == "Values:":
            raise BenchError(f"{path} is an ASCII raw file, not a binary one")
        if "Variables" in fields and text.startswith(("\t", " ")):
            # ngspice separates the fields by tabs, and noise names such as
            # "body thermal noise" hold spaces
            entry = text.strip()
            names.append(entry.split("\t") if "\t" in entry else entry.split())
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise BenchError(f"{path}: unreadable header line {text!r}")
        fields[key.strip()] = value.strip()


def raw_plot(path, first):
    """Variable entries and data table of a one-plot real binary raw file whose first variable is `first`."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path, "rb") as handle:
        fields, names = raw_header(handle, path)
        data = handle.read()

    # check the layout
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: the header lacks the number of variables or points")
    flags = fields.get("Flags", "")
    if "complex" in flags or "real" not in flags:
        raise BenchError(f"{path}: expected real data, found flags {flags!r}")
    if len(names) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(names)):
        raise BenchError(f"{path}: the variable list does not match No. Variables = {count}")
    if names[0][1].lower() != first:
        raise BenchError(f"{path}: the first variable is {names[0][1]}, not {first}")
    if points < 2:
        raise BenchError(f"{path} holds {points} points")
    expected = 8 * count * points
    if len(data) != expected:
        raise BenchError(f"{path}: {len(data)} bytes of data where {count} variables of {points} points need "
                         f"{expected} (truncated, or more than one plot)")
    return names, np.ascontiguousarray(np.frombuffer(data, dtype="<f8").reshape(points, count).T)


def read_raw(path):
    """Time and named vectors of a one-plot binary ngspice raw file."""
    names, table = raw_plot(path, "time")
    if not np.isfinite(table).all():
        raise BenchError(f"{path} holds values that are not finite")
    time = table[0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time is not monotonic")

    # name node voltages without v()
    vectors = {}
    for index, (_, name, kind, *_) in enumerate(names[1:], 1):
        name = name.lower()
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match:
            name = match.group(1)
        if name in vectors:
            raise BenchError(f"{path}: vector {name} appears twice")
        vectors[name] = table[index]
    return time, vectors


def node_voltage(vectors, node, length):
    if node in GROUND:
        return np.zeros(length)
    if node not in vectors:
        raise BenchError(f"no vector for node {node}")
    return vectors[node]


# level crossings
def crossings(time, difference, rising):
    """Interpolated times where `difference` passes through zero in one direction."""
    below = difference < 0
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    before, after = difference[index], difference[index + 1]
    share = before / (before - after)
    return time[index] + share * (time[index + 1] - time[index])


# end-of-i samples
def end_of_i_samples(time, vectors):
    """Vout where each falling edge of si starts, one per sample, and vs SUPPLY_LEAD before."""
    supply = node_voltage(vectors, "vs", len(time))
    si = node_voltage(vectors, f"{SWITCH_PATH}.si", len(time))
    vout = node_voltage(vectors, "vout", len(time))
    when = crossings(time, si - HIGH * supply, rising=False)
    when = when[when >= FIRST_SAMPLE]
    if len(when) < 3:
        raise BenchError(f"only {len(when)} falling edges of si after {FIRST_SAMPLE * 1e6:g} us")
    spacing = np.diff(when)
    odd = np.nonzero(np.abs(spacing - SAMPLE_PERIOD) > HALF_PERIOD / 2)[0]
    if len(odd):
        raise BenchError(f"si falls {spacing[odd[0]] * 1e6:.3f} us after its edge at {when[odd[0]] * 1e6:.3f} us, "
                         f"not once per {SAMPLE_PERIOD * 1e6:g} us sample")
    return when, np.interp(when, time, vout), np.interp(when - SUPPLY_LEAD, time, supply)


def geometric_limit(values):
    """Limit of the last three samples, read as a geometric sequence."""
    if len(values) < 3:
        raise BenchError("a static point needs three samples")
    first, second, third = (float(value) for value in values[-3:])
    earlier, later = second - first, third - second
    if abs(earlier) < SETTLED_STEP and abs(later) < SETTLED_STEP:
        return third
    if abs(later) >= abs(earlier):
        raise BenchError(f"the samples do not converge: step {later * 1e6:.3g} uV after {earlier * 1e6:.3g} uV")
    return third - later ** 2 / (later - earlier)


def static_error(samples, x):
    """Limit of Vout minus (1 + x) vs/2, with vs at the last sample."""
    _, vouts, supplies = samples
    return geometric_limit(vouts) - (1 + x) * supplies[-1] / 2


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


def line_residues(xs, vouts, span):
    """Distance of each point from the best straight line as a share of span in %, and the line's slope."""
    slope, intercept = straight_line(xs, vouts)
    return [100 * (y - (slope * x + intercept)) / span for x, y in zip(xs, vouts)], slope


def linearity(xs, vouts, span):
    """INL from the best straight line and gain error, both as a share of span in %."""
    residues, slope = line_residues(xs, vouts, span)
    return max(abs(residue) for residue in residues), 100 * (slope / span - 1)


# settling
def settle_time(times, values, final, band, since):
    """Time from `since` until every later sample lies within band of final."""
    after = [(when, value) for when, value in zip(times, values) if when > since]
    if not after:
        raise BenchError(f"no sample after {since * 1e6:g} us")
    outside = [index for index, (_, value) in enumerate(after) if abs(value - final) > band]
    if outside and outside[-1] == len(after) - 1:
        raise BenchError(f"the run ends unsettled, {abs(after[-1][1] - final) * 1e3:.3g} mV from its final value "
                         f"against a band of {band * 1e3:.3g} mV")
    entry = outside[-1] + 1 if outside else 0
    return after[entry][0] - since


def overshoot(values, start, final):
    """Largest excursion beyond final, in % of the step."""
    step = final - start
    return 100 * max(0.0, max((value - final) / step for value in values))


def loop_gain(values, start, final, region=GAIN_REGION):
    """Per-sample loop gain k from the ratio of successive errors, fitted over the linear region."""
    errors = (np.asarray(values, dtype=float) - final) / (final - start)
    inside = (np.abs(errors) >= region[0]) & (np.abs(errors) <= region[1])
    pairs = inside[:-1] & inside[1:]
    if not pairs.any():
        raise BenchError(f"no two successive samples with errors between {region[0] * 100:g} and "
                         f"{region[1] * 100:g} % of the step")
    earlier, later = errors[:-1][pairs], errors[1:][pairs]
    return 1 - float(np.sum(earlier * later) / np.sum(earlier ** 2))


def step_response(samples, t_step, x_after):
    """Settling time, overshoot, loop gain and final error of one step run."""
    times, vouts, supplies = samples
    before = times < t_step
    if not before.any():
        raise BenchError("no sample before the step")
    start = float(vouts[before][-1])
    final = geometric_limit(vouts)
    if abs(final - start) < SETTLED_STEP:
        raise BenchError("the step has no size")
    after = ~before
    band = SETTLE_BAND * abs(final - start)
    return {
        "settle": settle_time(times[after], vouts[after], final, band, t_step),
        "overshoot": overshoot(vouts[after], start, final),
        "k": loop_gain(vouts[after], start, final),
        "error": final - (1 + x_after) * supplies[-1] / 2,
    }


def startup_time(samples, t_release):
    times, vouts, supplies = samples
    final = geometric_limit(vouts)
    return settle_time(times, vouts, final, SETTLE_BAND * supplies[-1] / 2, t_release)


# gate timing
def gate_edges(time, values, supply):
    """Edges as (kind, start, completion): a rise runs from 10 % to 90 % of vs, a fall from 90 % to 10 %."""
    low, high = values - LOW * supply, values - HIGH * supply
    events = sorted(
        [(when, 0, "low_up") for when in crossings(time, low, True)]
        + [(when, 1, "high_up") for when in crossings(time, high, True)]
        + [(when, 0, "high_down") for when in crossings(time, high, False)]
        + [(when, 1, "low_down") for when in crossings(time, low, False)])
    edges, rise_start, fall_start = [], None, None
    for when, _, event in events:
        if event == "low_up":
            rise_start = when
        elif event == "high_down":
            fall_start = when
        elif event == "high_up":
            if rise_start is not None:
                edges.append(("rise", rise_start, when))
            rise_start = fall_start = None
        else:
            if fall_start is not None:
                edges.append(("fall", fall_start, when))
            rise_start = fall_start = None
    return edges


def pulse_widths(time, values, supply):
    """High pulses from rise to fall through 10 % of vs, low pulses from fall to rise through 90 %."""
    widths = []
    for level, first, second in ((LOW, True, False), (HIGH, False, True)):
        difference = values - level * supply
        begins, ends = crossings(time, difference, first), crossings(time, difference, second)
        following = np.searchsorted(ends, begins, side="right")
        complete = following < len(ends)
        widths.extend(ends[following[complete]] - begins[complete])
    return widths


def above_intervals(time, values, supply):
    difference = values - LOW * supply
    ups, downs = list(crossings(time, difference, True)), list(crossings(time, difference, False))
    if difference[0] >= 0:
        ups.insert(0, time[0])
    if len(downs) < len(ups):
        downs.append(time[-1])
    return list(zip(ups, downs))


def union_intervals(lists):
    """Sorted, non-overlapping union of several lists of (start, stop)."""
    merged = []
    for start, stop in sorted(interval for intervals in lists for interval in intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def longest_overlap(first, second):
    longest, one, two = 0.0, 0, 0
    while one < len(first) and two < len(second):
        start = max(first[one][0], second[two][0])
        stop = min(first[one][1], second[two][1])
        longest = max(longest, stop - start)
        if first[one][1] < second[two][1]:
            one += 1
        else:
            two += 1
    return longest


def expected_edges(phase):
    previous = SUB_PHASES[SUB_PHASES.index(phase) - 1]
    rises = SWITCHES_ON[phase] - SWITCHES_ON[previous]
    falls = SWITCHES_ON[previous] - SWITCHES_ON[phase]
    return [(net, "rise") for net in sorted(rises)] + [(net, "fall") for net in sorted(falls)]


def transition(edges, clock, origin=FIRST_SAMPLE):
    """Sub-phase entered at a clock edge, and (start, completion) of each edge it expects."""
    phase = SUB_PHASES[round((clock - origin) / HALF_PERIOD) % len(SUB_PHASES)]
    found = {}
    for net, kind in expected_edges(phase):
        inside = [(start, done) for edge, start, done in edges[net]
                  if edge == kind and clock <= start < clock + HALF_PERIOD]
        if not inside:
            raise BenchError(f"no {kind} of {net} after the clock edge at {clock * 1e6:.2f} us "
                             f"(entering sub-phase {phase})")
        found[net, kind] = (min(start for start, _ in inside), max(done for _, done in inside))
    return phase, found


def gate_timing(time, gates, supply, start=TIMING_FROM, origin=FIRST_SAMPLE):
    """Break-before-make gaps, transition spans, shortest pulse and largest overlaps from `start` on.

    Each switch has a list of gate waveforms, each high while it turns the
    switch on (the NMOS gate net, and vs less the PMOS gate net). A switch is
    on while any of them is, and off once all of them are. Transitions are
    timed from the first clock edge after `origin`, the start of a sub-phase a,
    that is not before `start`.
    """
    keep = time >= start
    if keep.sum() < 2:
        raise BenchError(f"the run ends before {start * 1e6:g} us")
    time, supply = time[keep], supply[keep]
    gates = {net: [values[keep] for values in waves] for net, waves in gates.items()}

    # find pulses and overlaps
    pulses = [width for net in GATE_NETS for values in gates[net] for width in pulse_widths(time, values, supply)]
    if not pulses:
        raise BenchError("no complete pulse on any gate net")
    intervals = {net: union_intervals([above_intervals(time, values, supply) for values in gates[net]])
                 for net in OVERLAP_NETS + PAD_PAIR}
    overlap = max(longest_overlap(intervals[first], intervals[second])
                  for index, first in enumerate(OVERLAP_NETS) for second in OVERLAP_NETS[index + 1:])
    pad_overlap = longest_overlap(*(intervals[net] for net in PAD_PAIR))

    # time each transition
    edges = {net: [edge for values in gates[net] for edge in gate_edges(time, values, supply)] for net in GATE_NETS}
    first = origin + HALF_PERIOD * max(1, math.ceil((start - origin) / HALF_PERIOD - 1e-6))
    count = int(math.floor((time[-1] - first) / HALF_PERIOD + 1e-6))
    if count < 1:
        raise BenchError(f"no whole sub-phase after {first * 1e6:g} us")
    gaps, spans = {}, []
    for number in range(count):
        phase, found = transition(edges, first + number * HALF_PERIOD, origin)
        spans.append(max(done for _, done in found.values()) - min(start for start, _ in found.values()))
        for earlier, earlier_edge, later, later_edge in EDGE_ORDER[phase]:
            name = f"{earlier}_{earlier_edge}_{later}_{later_edge}"
            gap = found[later, later_edge][0] - found[earlier, earlier_edge][1]
            gaps[name] = min(gaps.get(name, math.inf), gap)
    return {"gaps": gaps, "edge": max(spans), "pulse": min(pulses), "overlap": overlap, "pad_overlap": pad_overlap}


def merge_timing(timings):
    gaps = {}
    for timing in timings:
        for name, gap in timing["gaps"].items():
            gaps[name] = min(gaps.get(name, math.inf), gap)
    return {
        "gaps": gaps,
        "edge": max(timing["edge"] for timing in timings),
        "pulse": min(timing["pulse"] for timing in timings),
        "overlap": max(timing["overlap"] for timing in timings),
        "pad_overlap": max(timing["pad_overlap"] for timing in timings),
    }


# netlists
def spice_lines(path):
    """Logical lines of a SPICE file, lower case, comments dropped and continuations joined."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"\s[$;]", raw.rstrip("\n"), maxsplit=1)[0].strip()
            # keep the case of an included path
            if re.match(r"\.include\s", line, re.IGNORECASE):
                lines.append(".include " + line.split(None, 1)[1].strip().strip("'\""))
                continue
            line = line.lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise BenchError(f"{path}: continuation line with nothing to continue")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return [re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line))
            for line in lines]


def condition(line, parameters, path):
    """Truth of an `.if (name == value)` line for the given parameters."""
    match = re.fullmatch(r"\.if\s*\(\s*(\w+)\s*==\s*([-+.\w]+)\s*\)", line)
    if not match:
        raise BenchError(f"{path}: cannot read {line}")
    name, value = match.groups()
    if name not in parameters:
        raise BenchError(f"{path}: {line} needs the parameter {name}")
    return float(parameters[name]) == float(value)


def read_subckts(paths, parameters=None):
    """Subcircuits of several files as name -> (ports, element lines), `.if` blocks decided by parameters."""
    subckts, current = {}, None
    pending, seen = list(paths), set()
    while pending:
        path = pending.pop(0)
        if os.path.abspath(path) in seen:
            continue
        seen.add(os.path.abspath(path))
        branches = []
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".if":
                branches.append(condition(line, parameters or {}, path))
                continue
            if words[0] in (".else", ".endif"):
                if not branches:
                    raise BenchError(f"{path}: {words[0]} without .if")
                if words[0] == ".else":
                    branches[-1] = not branches[-1]
                else:
                    branches.pop()
                continue
            if not all(branches):
                continue
            if words[0] == ".include":
                included = line.split(None, 1)[1]
                pending.append(included if os.path.isabs(included)
                               else os.path.join(os.path.dirname(path), included))
            elif words[0] == ".subckt":
                if len(words) < 2:
                    raise BenchError(f"{path}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = (words[1], ports, [])
                # keep the first definition, as ngspice does
                if words[1] in subckts:
                    progress(f"{path}: {words[1]} is defined again, the second definition is ignored")
                else:
                    subckts[words[1]] = current[1:]
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current[2].append(words)
        if branches:
            raise BenchError(f"{path}: .if without .endif")
    return subckts


def element_terminals(words):
    """(terminal nodes, model) of an element line, model None for a primitive."""
    letter = words[0][0]
    if letter == "x":
        names = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(names) < 2:
            raise BenchError(f"cannot read the subcircuit call {' '.join(words)}")
        return names[:-1], names[-1]
    if letter in "rcld":
        return words[1:3], None
    if letter == "m":
        return words[1:5], None
    # sources, controlled sources and XSPICE models hold no device to scan
    if letter in "vibefghka":
        return [], None
    raise BenchError(f"cannot tell the terminals of {words[0]}")


def local_net(mapping, path, node):
    """Net of a node inside instance `path`: a port's net in the parent, or the node under the path."""
    if node in ("0", "gnd"):
        return "0"
    return mapping.get(node, f"{path}.{node}")


def flatten(subckts, model, path, nets, devices):
    """Append (device, nets) for every kit device and primitive below instance `path` of `model`."""
    if model not in subckts:
        raise BenchError(f"no subcircuit {model} for {path}")
    ports, elements = subckts[model]
    if len(ports) != len(nets):
        raise BenchError(f"{path} has {len(nets)} nodes where {model} has {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    for words in elements:
        terminals, inner = element_terminals(words)
        name = f"{path}.{words[0]}"
        terminal_nets = [local_net(mapping, path, node) for node in terminals]
        if inner is None:
            if terminals:
                devices.append((name, terminal_nets))
        elif inner in subckts:
            flatten(subckts, inner, name, terminal_nets, devices)
        elif inner in KIT_DEVICES:
            devices.append((name, terminal_nets))
        else:
            raise BenchError(f"{name} calls {inner}, which is neither a kit device nor a known subcircuit")
    return devices


def ip_devices(folder, root=None, cell_paths=None, digital=False):
    """Every device under xdut with the nets of its terminals, named as ngspice names them.

    digital picks the view of the phase generator that the top level's `.if`
    on LOGIC_VIEW selects, kit cells or digital gates.
    """
    root = root or PROJECT_ROOT
    cell_paths = cell_paths or [os.path.join(folder, "cells.spice")]
    spice = [os.path.join(root, "spice", name) for name in ("switches.spice", "laurel.spice")]
    spice.append(os.path.join(root, "build", "cells", "phasegen_digital.spice"))
    subckts = read_subckts(list(cell_paths) + [path for path in spice if os.path.exists(path)]
                           + ([KIT_CELLS] if os.path.exists(KIT_CELLS) else []),
                           {LOGIC_VIEW: int(digital)})
    top = TOP_INSTANCE.split()
    top_nets = ["0" if node in GROUND else node for node in top[1:-1]]
    devices = flatten(subckts, top[-1], top[0], top_nets, [])
    if not any(name.startswith(SWITCH_PATH + ".") for name, _ in devices):
        raise BenchError(f"{SWITCH_PATH} holds no device")
    return devices


def saved_nets(root=None):
    """Nets that build/saves.spice names, which come from the schematic netlists."""
    path = os.path.join(root or PROJECT_ROOT, "build", "saves.spice")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        return set(re.findall(r"^\.save v\((.+)\)$", handle.read(), re.MULTILINE))


# Magic gives each rhigh bar a body net, and bars in series the nets between
# them, which no schematic has and so no bench saves. Leave those nets out of
# the device voltages and say how many; a saved net without a vector still fails.
def without_extracted_nets(devices, saved):
    own = sorted({net for _, nets in devices for net in nets if net != "0" and net not in saved})
    if not own:
        return devices
    progress(f"{len(own)} nets of extracted cells are in no schematic and not saved, "
             f"left out of the device voltages ({own[0]} to {own[-1]})")
    kept = [(name, [net for net in nets if net not in own]) for name, nets in devices]
    return [(name, nets) for name, nets in kept if nets]


# device voltage
def device_stress(time, vectors, devices):
    """Largest terminal-pair voltage of any device, and largest excursion of a switch-network net beyond the rails."""
    length = len(time)
    supply = node_voltage(vectors, "vs", length)
    worst = {key: (-math.inf, None, None) for key in ["vmax"] + list(BLOCKS.values())}
    for name, nets in devices:
        stack = np.vstack([node_voltage(vectors, net, length) for net in sorted(set(nets))])
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        found = (float(spread[index]), name, float(time[index]))
        for key in ["vmax"] + [block for path, block in BLOCKS.items() if name.startswith(path + ".")]:
            if found[0] > worst[key][0]:
                worst[key] = found

    # Take every net that a device of the switch network touches, the pads, N
    # and Vout included, but not the rails, nor ibias, which the bench's current
    # source pulls below vss while vs is still ramping.
    excess = (-math.inf, None, None)
    nodes = sorted({net for name, nets in devices if name.startswith(SWITCH_PATH + ".")
                    for net in nets if net not in RAILS})
    for node in nodes:
        values = node_voltage(vectors, node, length)
        beyond = np.maximum(values - supply, -values)
        index = int(np.argmax(beyond))
        if beyond[index] > excess[0]:
            excess = (float(beyond[index]), node, float(time[index]))
    if excess[1] is None:
        raise BenchError(f"no node under {SWITCH_PATH}")
    stress = {key: entry for key, entry in worst.items() if entry[1] is not None}
    stress["excess"] = excess
    return stress


def merge_stress(stresses):
    keys = set(stresses[0]).union(*stresses[1:])
    return {key: max((stress[key] for stress in stresses if key in stress), key=lambda entry: entry[0])
            for key in sorted(keys)}


# one transient run
def summarize_run(path, views, sampled, window=(TIMING_FROM, FIRST_SAMPLE)):
    """Samples, gate timing and device voltages of one raw file, timed over window (start, origin).

    views gives the device list for the kit-cell view (False) and the
    digital view (True) of the phase generator. A run of the kit cells
    holds the saved nets under LOGIC_PATH, and a digital run none.
    """
    time, vectors = read_raw(path)
    digital = not any(name.startswith(LOGIC_PATH + ".") for name in vectors)
    devices = views(digital)
    progress(f"{os.path.basename(path)}: {len(vectors)} vectors, {len(time)} points to {time[-1] * 1e6:.2f} us, "
             f"phase generator {'as digital gates' if digital else 'as kit cells'}")
    supply = node_voltage(vectors, "vs", len(time))
    gates = {net: [node_voltage(vectors, f"{SWITCH_PATH}.{net}", len(time)),
                   supply - node_voltage(vectors, f"{SWITCH_PATH}.{COMPLEMENTS[net]}", len(time))]
             for net in GATE_NETS}
    return {
        "end": float(time[-1]),
        "samples": end_of_i_samples(time, vectors) if sampled else None,
        "timing": gate_timing(time, gates, supply, *window),
        "stress": device_stress(time, vectors, devices),
    }


def check_finished(log_path):
    """Fail on a run that ngspice gave up, as its raw file still looks whole."""
    if not os.path.exists(log_path):
        raise BenchError(f"{log_path} is missing")
    with open(log_path) as handle:
        text = handle.read()
    if re.search(r"simulation\(s\) aborted", text):
        reason = re.search(r"^.*too small.*$", text, re.MULTILINE)
        raise BenchError(f"ngspice aborted a run{': ' + reason.group(0).strip() if reason else ''}")


def cpu_seconds(log_path):
    """Last analysis time that `rusage time` wrote to the log."""
    if not os.path.exists(log_path):
        raise BenchError(f"{log_path} is missing")
    with open(log_path) as handle:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise BenchError(f"{log_path} has no analysis time")
    return float(found[-1])


def transient_figures(bench, runs, folder):
    timing = merge_timing([run["timing"] for run in runs.values()])
    stress = merge_stress([run["stress"] for run in runs.values()])
    figures = {f"gap_{name}_ns": gap * 1e9 for name, gap in timing["gaps"].items()}
    figures["min_gap_ns"] = min(timing["gaps"].values()) * 1e9
    figures["edge_ns"] = timing["edge"] * 1e9
    figures["pulse_ns"] = timing["pulse"] * 1e9
    figures["overlap_ns"] = timing["overlap"] * 1e9
    figures["pad_overlap_ns"] = timing["pad_overlap"] * 1e9

    voltage, device, when = stress["vmax"]
    progress(f"largest device voltage {voltage:.3f} V across {device} at {when * 1e6:.3f} us")
    excess, node, when = stress["excess"]
    progress(f"largest rail excess {excess:.3f} V at {node} at {when * 1e6:.3f} us")
    figures["vmax_device_v"] = voltage
    for block in BLOCKS.values():
        if block in stress:
            figures[f"vmax_{block}_v"] = stress[block][0]
    figures["rail_excess_v"] = excess

    last = bench["runs"][-1][0]
    figures["cpu_s_per_us"] = cpu_seconds(os.path.join(folder, "run.log")) / (runs[last]["end"] * 1e6)
    return figures


# bench figures
def loop_figures(bench, runs):
    (name, x), = bench["runs"]
    return {"vm_error_mv": static_error(runs[name]["samples"], x) * 1e3}


def release_figures(bench, runs):
    figures = {}
    for name, x in bench["runs"]:
        case = name.split("_", 1)[1]
        timing = runs[name]["timing"]
        figures[f"min_gap_{case}_ns"] = min(timing["gaps"].values()) * 1e9
        figures[f"pulse_{case}_ns"] = timing["pulse"] * 1e9
        figures[f"overlap_{case}_ns"] = timing["overlap"] * 1e9
        figures[f"pad_overlap_{case}_ns"] = timing["pad_overlap"] * 1e9
        figures[f"vm_error_{case}_mv"] = static_error(runs[name]["samples"], x) * 1e3
    return figures


def offset_figures(bench, runs):
    (name, x), = bench["runs"]
    return {"offset_mv": static_error(runs[name]["samples"], x) * 1e3}


def drift_figures(bench, runs):
    figures = {}
    for name, x in bench["runs"]:
        figures[f"offset_{name.split('_', 1)[1]}c_mv"] = static_error(runs[name]["samples"], x) * 1e3
    offsets = list(figures.values())
    figures["drift_mv"] = max(offsets) - min(offsets)
    return figures


def linearity_figures(bench, runs):
    xs, vouts, supplies = [], [], []
    for name, x in bench["runs"]:
        _, values, supply = runs[name]["samples"]
        xs.append(x)
        vouts.append(geometric_limit(values))
        supplies.append(supply[-1])
    inl, gain = linearity(xs, vouts, sum(supplies) / len(supplies) / 2)
    return {"inl_pct": inl, "gain_error_pct": gain}


def step_figures(bench, runs):
    figures, settles, overshoots = {}, [], []
    for name, x in bench["runs"]:
        strays = name.split("_", 1)[1]
        response = step_response(runs[name]["samples"], bench["t_step"], x)
        figures[f"settle_strays{strays}_us"] = response["settle"] * 1e6
        figures[f"overshoot_strays{strays}_pct"] = response["overshoot"]
        figures[f"k_strays{strays}"] = response["k"]
        figures[f"final_error_strays{strays}_mv"] = response["error"] * 1e3
        settles.append(response["settle"])
        overshoots.append(response["overshoot"])
    figures["settle_us"] = max(settles) * 1e6
    figures["overshoot_pct"] = max(overshoots)
    return figures


def step_table(bench, runs):
    """Vout at the end of each sub-phase i of every run, and its distance from the run's final value."""
    rows = []
    for name, _ in bench["runs"]:
        strays = name.split("_", 1)[1]
        times, vouts, _ = runs[name]["samples"]
        final = geometric_limit(vouts)
        rows += [[strays, f"{when * 1e6:.4f}", f"{vout:.7f}", f"{(vout - final) * 1e3:.4f}"]
                 for when, vout in zip(times, vouts)]
    return STEP_COLUMNS, rows


def write_table(path, header, rows):
    if not rows:
        raise BenchError(f"no rows for {os.path.basename(path)}")
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)
    progress(f"{os.path.basename(path)}: {len(rows)} rows")


def read_table(path, header, least=2):
    """Columns of a table written for the plots, each as an array, failing on anything unexpected."""
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != list(header):
        found = ",".join(lines[0]) if lines else "none"
        raise BenchError(f"{name}: expected the columns {','.join(header)}, found {found}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{name}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{name}:{number}: not a number in {','.join(fields)!r}")
    if len(rows) < least:
        raise BenchError(f"{name} holds {len(rows)} rows, fewer than {least}")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise BenchError(f"{name} holds values that are not finite")
    return dict(zip(header, table.T))


def startup_figures(bench, runs):
    figures, starts = {}, []
    for name, x in bench["runs"]:
        rail = name.split("_", 1)[1]
        samples = runs[name]["samples"]
        start = startup_time(samples, bench["t_release"])
        figures[f"start_rail{rail}_us"] = start * 1e6
        figures[f"final_error_rail{rail}_mv"] = static_error(samples, x) * 1e3
        starts.append(start)
    figures["start_us"] = max(starts) * 1e6
    return figures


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


# noise estimate
CMIM_AREA = 1.5e-15      # F per um2
CMIM_EDGE = 40e-18       # F per um
SENSOR_C0 = 1e-12
SENSE_STRAY = 5e-12
PAD_STRAY = 1.5e-12
SENSE_WIRE = 150e-15
INPUT_NODE = 100e-15     # P: wire, OTA gate and switch
INTEGRATION = 490e-9     # si high time in the loop bench at tt
BAND = (10.0, 1000.0)
SAMPLE_RATE = 500e3
WHITE_FREQUENCY = 200e3

# C3 takes VR through the follower at the end of a, and SR samples VR again at
# the end of p, so only the change of VR over that half period reaches the OTA.
AUTOZERO_GAP = 0.5e-6
# The loop takes Vout in at the end of p and Vout is read at the end of i.
READ_GAP = 1.0e-6

# .noise spectra that the bench writes, one plot a file
NOISE_FILES = ("zero_mp", "zero_p", "zero_pad", "zero_n", "hold_h", "hold_vout")
OTA_ZERO, OTA_HOLD = "xota_zero", "xota_hold"
BUFFER_ZERO, BUFFER_HOLD = "xbuffer_zero", "xbuffer_hold"
# a component that only the kit's rhigh and rppd devices (r3_cmc) have
RESISTOR_BODY = "body thermal noise"
THERMAL_RATIO = (0.5, 2.0)
MIM_SCALE = (0.8, 1.2)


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


def read_noise_raw(path):
    """Frequency and named density vectors of a binary raw file of one .noise spectrum."""
    entries, table = raw_plot(path, "frequency")
    names = [entry[1] for entry in entries]
    frequency = table[0]
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequency is not rising")
    return frequency, names, table


def device_groups(names):
    """Each device's total density vector with its component vectors, by vector index."""
    known = {name: index for index, name in enumerate(names)}
    devices = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parent = next((name[:cut] for cut in range(len("onoise_") + 1, len(name))
                       if name[cut] == "_" and name[:cut] in known), None)
        if parent is None:
            devices.setdefault(name, [index, []])[0] = index
        else:
            devices.setdefault(parent, [known[parent], []])[1].append(index)
    return devices


def instance_of(device):
    """Top-level instance that holds a device, from its vector name (onoise_n.xcell.x1.m)."""
    parts = device[len("onoise_"):].split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def cell_density(spectrum, instance, part="all"):
    """Density from the devices of one instance: all of them, its resistors, or their thermal noise alone."""
    frequency, names, table = spectrum
    rows = []
    for device, (total, components) in device_groups(names).items():
        if instance_of(device) != instance:
            continue
        resistor = any(names[index].endswith(RESISTOR_BODY) for index in components)
        if part == "all":
            rows.append(total)
        elif part == "resistors" and resistor:
            rows.append(total)
        elif part == "thermal" and resistor:
            rows += [index for index in components if "thermal" in names[index]]
    if not rows:
        raise BenchError(f"no {part} noise from {instance}")
    densities = table[rows]
    if not np.isfinite(densities).all() or (densities < 0).any():
        raise BenchError(f"a noise density of {instance} is negative or not finite")
    return np.sqrt((densities ** 2).sum(axis=0))


def spectrum_gain(spectrum):
    _, names, table = spectrum
    output, referred = (table[names.index(name)] for name in ("onoise_spectrum", "inoise_spectrum"))
    if not np.all(referred > 0):
        raise BenchError("the input-referred noise is not positive")
    return output / referred


def band_power(frequency, density):
    """Variance of a noise voltage from its density, over the whole sweep."""
    power = density ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def difference_power(frequency, density, delay):
    """Variance of x(t) - x(t - delay): the density weighted by 2(1 - cos 2 pi f delay)."""
    power = density ** 2
    turn = 2 * math.pi * delay
    weight = np.diff(frequency) - (np.sin(turn * frequency[1:]) - np.sin(turn * frequency[:-1])) / turn
    return float(2 * np.sum((power[1:] + power[:-1]) / 2 * weight))


def density_at(frequency, density, where):
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(density))))


def loop_figures_for_noise(caps, rate):
    """Gain from the OTA input to Vout, share of Cc on P, and the loop gain per sample."""
    c4 = caps[("h", "vss")]
    coupling, attenuator = caps[("p", "n")], caps[("n", "vss")]
    sensor = 2 * SENSOR_C0
    input_node = coupling * INPUT_NODE / (coupling + INPUT_NODE)
    sense = sensor + SENSE_STRAY + SENSE_WIRE + attenuator + input_node
    share = coupling / (coupling + INPUT_NODE)
    loop_gain = rate * INTEGRATION * share * sensor / sense
    return {"gain": sense / (share * sensor), "share": share, "sense": sense, "loop_gain": loop_gain, "c4": c4}


def noise_estimate(spectra, caps, rate, celsius):
    """Per-sample variance of each term, referred to Vout, and the loop figures.

    rate is the OTA's integration rate onto H, gm over the capacitance on H, in 1/s."""
    loop = loop_figures_for_noise(caps, rate)
    gain, share = loop["gain"], loop["share"]

    # OTA, divider and switch terms at the OTA input
    frequency = spectra["hold_h"][0]
    input_density = cell_density(spectra["hold_h"], OTA_HOLD) / spectrum_gain(spectra["hold_h"])
    white = density_at(frequency, input_density, WHITE_FREQUENCY)
    divider = cell_density(spectra["zero_p"], OTA_ZERO, "resistors")
    at_input = {
        "ota_autozero": band_power(spectra["zero_mp"][0], cell_density(spectra["zero_mp"], OTA_ZERO)),
        "ota_integration": white ** 2 / (2 * INTEGRATION),
        "c3_ktc": ktc(caps[("m", "vss")], celsius),
        "p_ktc": ktc(caps[("p", "n")] + INPUT_NODE, celsius),
        "n_ktc": share ** 2 * ktc(loop["sense"], celsius),
        "vr_divider": difference_power(spectra["zero_p"][0], divider, AUTOZERO_GAP),
    }
    terms = {name: gain ** 2 * value for name, value in at_input.items()}

    # buffer: the pads take Vout in at the end of p, and Vout is read at the end of i
    pads = cell_density(spectra["zero_pad"], BUFFER_ZERO)
    read = cell_density(spectra["hold_vout"], BUFFER_HOLD)
    terms["buffer"] = (difference_power(spectra["zero_pad"][0], pads, READ_GAP)
                       + difference_power(spectra["hold_vout"][0], read, READ_GAP)) / 2

    # kT/C of C4 when SH opens, and of each pad when N is released
    # A pad reaches Vout through C1/(C1 + C2), which is a half at x = 0.
    terms["c4_ktc"] = ktc(loop["c4"], celsius) / loop["loop_gain"] ** 2
    terms["pads_ktc"] = 2 * 0.5 ** 2 * ktc(PAD_STRAY + SENSOR_C0, celsius)

    extra = {
        "input_density": white,
        "vr_sampled": gain ** 2 * band_power(spectra["zero_p"][0], divider),
        "buffer_at_n": difference_power(spectra["zero_n"][0], cell_density(spectra["zero_n"], BUFFER_ZERO),
                                        READ_GAP) / 2,
        "divider_thermal": float(cell_density(spectra["zero_p"], OTA_ZERO, "thermal")[0]),
    }
    return terms, loop, extra


def corner_caps(caps, c4):
    """The caps cell's capacitances scaled to the MIM density of the corner, which sets C4 as measured."""
    scale = c4 / caps[("h", "vss")]
    if not MIM_SCALE[0] <= scale <= MIM_SCALE[1]:
        raise BenchError(f"C4 measures {scale:.3f} of its drawn value")
    progress(f"MIM capacitance {scale:.4f} of its typical value")
    return {pair: value * scale for pair, value in caps.items()}


def noise_figures(folder):
    found = log_values(os.path.join(folder, "run.log"), ["vr_resistance_kohm", "integration_rate_per_us", "c4_pf"])
    caps = corner_caps(caps_from_netlist(os.path.join(folder, "cells.spice")), found["c4_pf"] * 1e-12)
    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    spectra = {name: read_noise_raw(os.path.join(folder, f"{name}.raw")) for name in NOISE_FILES}
    terms, loop, extra = noise_estimate(spectra, caps, found["integration_rate_per_us"] * 1e6, celsius)

    # the kit's rhigh must make thermal noise, or the divider term means nothing
    resistance = found["vr_resistance_kohm"] * 1e3
    ratio = extra["divider_thermal"] / math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)
    progress(f"divider thermal density {extra['divider_thermal'] * 1e9:.2f} nV/rtHz, "
             f"{ratio:.3f} of sqrt(4kT R) with R = {resistance / 1e3:.1f} kOhm")
    if not THERMAL_RATIO[0] <= ratio <= THERMAL_RATIO[1]:
        raise BenchError(f"the VR divider makes {ratio:.3f} of its thermal noise")

    band = in_band_share(BAND[1] - BAND[0], SAMPLE_RATE)
    figures = {f"{name}_uv": math.sqrt(value) * band * 1e6 for name, value in terms.items()}
    figures["vr_sampled_uv"] = math.sqrt(extra["vr_sampled"]) * band * 1e6
    figures["buffer_at_n_uv"] = math.sqrt(extra["buffer_at_n"]) * band * 1e6
    figures.update({
        "input_density_nv": extra["input_density"] * 1e9,
        "gm_us": found["integration_rate_per_us"] * loop["c4"] * 1e12,
        "input_to_output_gain": loop["gain"],
        "loop_gain_per_cycle": loop["loop_gain"],
        "c4_pf": found["c4_pf"],
        "vr_resistance_kohm": found["vr_resistance_kohm"],
        "vr_thermal_ratio": ratio,
        "noise_uv": math.sqrt(sum(terms.values())) * band * 1e6,
    })
    return figures


def reset_figures(folder):
    rows = read_rows(os.path.join(folder, "fields.txt"), 3)
    if len(rows) != 3:
        raise BenchError(f"fields.txt holds {len(rows)} cases, not 3")
    names = {0: "stopped_low", 1: "stopped_high", 2: "powerup"}
    figures = {}
    for case, field_a, field_b in rows:
        figures[f"field_{names[int(case)]}_v"] = max(abs(field_a), abs(field_b))
    figures["reset_field_v"] = max(max(abs(row[1]), abs(row[2])) for row in rows)
    return figures


# Runs are listed in the order the deck runs them, because the analysis time in
# run.log is divided by the simulated time of the last one.
BENCHES = {
    "loop": {"runs": [("loop", 0.4)], "figures": loop_figures},
    "offset": {"runs": [("offset", 0.0)], "figures": offset_figures},
    "supply": {"runs": [("supply", None)]},
    "drift": {"runs": [("drift_m40", 0.0), ("drift_27", 0.0), ("drift_125", 0.0)], "figures": drift_figures},
    "linearity": {"runs": [("point_1", -0.5), ("point_2", -1 / 3), ("point_3", -1 / 6), ("point_4", 0.0),
                           ("point_5", 1 / 6), ("point_6", 1 / 3), ("point_7", 0.5)],
                  "figures": linearity_figures},
    "step": {"runs": [("step_1", 0.4), ("step_0", 0.4)], "t_step": 12.25e-6, "figures": step_figures,
             "table": ("step_response.csv", step_table)},
    "startup": {"runs": [("start_0", 0.5), ("start_1", 0.5)], "t_release": 1.6e-6, "figures": startup_figures},
    "noise": {"post": noise_figures, "raw": NOISE_FILES},
    "reset": {"post": reset_figures},
    # rst_n released in mid p, c, i and a (start), and the first sub-phase a that follows (origin)
    "release": {"runs": [("release_p", 0.4), ("release_c", 0.4), ("release_i", 0.4), ("release_a", 0.4)],
                "windows": {"release_p": (1.75e-6, 2.0e-6), "release_c": (2.25e-6, 3.0e-6),
                            "release_i": (2.75e-6, 3.0e-6), "release_a": (3.25e-6, 4.0e-6)},
                "figures": release_figures},
}


def bench_figures(name, folder, root=None):
    """Every figure of one bench, in print order."""
    bench = BENCHES[name]
    if "post" in bench:
        return bench["post"](folder)
    check_finished(os.path.join(folder, "run.log"))
    saved, found = saved_nets(root), {}

    def views(digital):
        if digital not in found:
            found[digital] = without_extracted_nets(ip_devices(folder, root, digital=digital), saved)
            progress(f"{len(found[digital])} devices under xdut")
        return found[digital]

    windows = bench.get("windows", {})
    runs = {run: summarize_run(os.path.join(folder, f"{run}.raw"), views, x is not None,
                               windows.get(run, (TIMING_FROM, FIRST_SAMPLE)))
            for run, x in bench["runs"]}
    figures = bench["figures"](bench, runs) if "figures" in bench else {}
    figures.update(transient_figures(bench, runs, folder))

    # write the bench's table for the plots
    if "table" in bench:
        filename, table = bench["table"]
        write_table(os.path.join(folder, filename), *table(bench, runs))
    return figures


def checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    return figures


def remove_raw_files(name, folder):
    runs = [run for run, _ in BENCHES[name].get("runs", [])] + list(BENCHES[name].get("raw", []))
    for run in runs:
        os.remove(os.path.join(folder, f"{run}.raw"))


def save_lines(cell_paths, root=None):
    """A .save line for every net of the IP, for the transient benches."""
    nets = sorted({net for _, nets in ip_devices(None, root, cell_paths) for net in nets if net != "0"})
    extra = [net for net in ("vdd_logic", "xdut.h", "xdut.m", "xdut.p", "xdut.o") if net not in nets]
    return [f".save v({net})" for net in nets + extra]


def main(argv):
    if len(argv) >= 3 and argv[1] == "saves":
        lines = save_lines(argv[2:])
        progress(f"{len(lines)} nets to save")
        print("* Nets saved by the transient benches, written by scripts/figures.py saves")
        print("\n".join(lines))
        return 0
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        progress(f"{name} in {folder}")
        figures = checked(bench_figures(name, folder))
    except (BenchError, ValueError, OSError) as error:
        progress(str(error))
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")

    # Remove the raw files only now, so a failed step leaves them for a look.
    try:
        remove_raw_files(name, folder)
    except OSError as error:
        progress(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
