"""Bench figure tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import figures  # noqa: E402
from figures import BenchError  # noqa: E402

VS = 3.3
RAMP = 2.5e-9
# ramp starts in ns after the clock edge that enters each sub-phase
NOMINAL = {
    "a": {("si", "fall"): 2, ("s", "fall"): 6, ("z", "rise"): 11, ("zc", "rise"): 17, ("zr", "rise"): 17.5,
          ("za", "rise"): 25},
    "p": {("za", "fall"): 3, ("zp", "rise"): 10},
    "c": {("zr", "fall"): 2, ("zc", "fall"): 7.5, ("z", "fall"): 12, ("s", "rise"): 19.5},
    "i": {("zp", "fall"): 2, ("si", "rise"): 10.5},
}
# 10 to 90 % takes 2 ns, so a gap is the difference of ramp starts less 2 ns
NOMINAL_GAPS = {
    "si_fall_s_fall": 2.0, "s_fall_z_rise": 3.0, "z_rise_zc_rise": 4.0, "z_rise_zr_rise": 4.5,
    "zc_rise_za_rise": 6.0, "za_fall_zp_rise": 5.0, "zr_fall_zc_fall": 3.5, "zc_fall_z_fall": 2.5,
    "z_fall_s_rise": 5.5, "zp_fall_si_rise": 6.5,
}


# synthetic gate waveforms
def gate_points(end, changes=None):
    """Gate levels as a share of vs, (time, level) points per net, sub-phase a up to 2.5 us."""
    changes = changes or {}
    points = {net: [(0.0, float(net in figures.SWITCHES_ON["a"]))] for net in figures.GATE_NETS}
    number = 1
    while 2.0e-6 + number * 0.5e-6 < end:
        clock = 2.0e-6 + number * 0.5e-6
        phase = figures.SUB_PHASES[number % 4]
        offsets = dict(NOMINAL[phase])
        offsets.update(changes.get(round(clock * 1e9), {}))
        for (net, edge), offset in offsets.items():
            if offset is None:
                continue
            start = clock + offset * 1e-9
            old, new = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
            points[net] += [(start, old), (start + RAMP, new)]
        number += 1
    return points


def add_points(points, net, extra):
    points[net] = sorted(points[net] + extra)


def sampled(points, end, supply=None):
    """Time grid on every breakpoint, and each net in volts."""
    grid = sorted({0.0, end} | {when for net in points.values() for when, _ in net if when <= end})
    time = np.array(grid)
    supply = np.full(len(time), VS) if supply is None else supply(time)
    levels = {}
    for net, pairs in points.items():
        pairs = pairs + [(end + 1e-6, pairs[-1][1])]
        levels[net] = np.interp(time, [when for when, _ in pairs], [level for _, level in pairs]) * supply
    return time, levels, supply


def timing(changes=None, end=8.0e-6, extra=None):
    points = gate_points(end, changes)
    for net, added in (extra or {}).items():
        add_points(points, net, added)
    time, gates, supply = sampled(points, end)
    return figures.gate_timing(time, nmos_only(gates), supply)


def nmos_only(gates):
    """Each switch driven by its NMOS gate net alone."""
    return {net: [values] for net, values in gates.items()}


# raw files
def write_raw(path, time, vectors):
    """A binary raw file laid out as ngspice 45 writes it."""
    names = list(vectors)
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    for index, name in enumerate(names, 1):
        kind = "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name if kind == 'current' else f'v({name})'}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([time] + [vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(data.tobytes())


DECK = """raw reader check
vsupply vs 0 3.3
vin in 0 pwl(0 0 1u 1)
xdut vs 0 in out top
.subckt top vs vss in out
xsw vs vss in out cell
.ends
.subckt cell vs vss in out
r1 vs mid 1k
r2 mid vss 2k
r3 in out 1k
c1 out vss 1p
.ends
.control
save all
tran 10n 2u
set filetype=binary
write check.raw
.endc
.end
"""


def run_deck(tmp_path_factory, name, deck, raw):
    """Run one deck in ngspice in a folder of its own and return the raw file it writes."""
    folder = tmp_path_factory.mktemp(name)
    (folder / f"{name}.sp").write_text(deck)
    print(f"running ngspice on {name}.sp")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
    return folder / raw


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    return run_deck(tmp_path_factory, "check", DECK, "check.raw")


def test_raw_file_from_ngspice(ngspice_raw):
    time, vectors = figures.read_raw(str(ngspice_raw))
    assert {"vs", "in", "out", "xdut.xsw.mid", "i(vsupply)", "i(vin)"} <= set(vectors)
    assert time[0] == 0 and time[-1] == pytest.approx(2e-6)
    assert np.allclose(vectors["xdut.xsw.mid"], 2.2)
    assert np.allclose(vectors["vs"], 3.3)
    ramp = time <= 1e-6
    assert np.allclose(vectors["in"][ramp], time[ramp] * 1e6, atol=1e-9)
    assert vectors["i(vsupply)"][-1] == pytest.approx(-3.3 / 3e3, rel=1e-6)


def test_truncated_raw_file_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes()
    for size in (len(data) - 8, len(data) // 2, 200):
        (tmp_path / "cut.raw").write_bytes(data[:size])
        with pytest.raises(BenchError):
            figures.read_raw(str(tmp_path / "cut.raw"))


def test_garbled_or_missing_raw_file_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes()
    for old, new in ((b"No. Points:", b"No. Pints:"), (b"Flags: real", b"Flags: complex"),
                     (b"\t0\ttime\ttime", b"\t0\tv(in)\tvoltage")):
        (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
        with pytest.raises(BenchError):
            figures.read_raw(str(tmp_path / "bad.raw"))
    (tmp_path / "double.raw").write_bytes(data + data[-800:])
    with pytest.raises(BenchError):
        figures.read_raw(str(tmp_path / "double.raw"))
    with pytest.raises(BenchError):
        figures.read_raw(str(tmp_path / "none.raw"))


# end-of-i samples
def test_samples_read_where_si_starts_to_fall():
    time, gates, supply = sampled(gate_points(10.1e-6), 10.1e-6)
    vectors = {"vs": supply, "vout": time * 1e6, "xdut.xsw.si": gates["si"]}
    when, vouts, supplies = figures.end_of_i_samples(time, vectors)
    # si ramps down from 2 ns after the clock edge, so it leaves 90 % at 2.25 ns
    expected = np.array([4.0, 6.0, 8.0, 10.0]) * 1e-6 + 2.25e-9
    assert np.allclose(when, expected, rtol=0, atol=1e-15)
    assert np.allclose(vouts, expected * 1e6, rtol=0, atol=1e-9)
    assert np.allclose(supplies, VS)


def test_supply_is_read_ahead_of_the_edge():
    coarse, gates, _ = sampled(gate_points(10.1e-6), 10.1e-6)
    time = np.arange(0, 10.1e-6, 1e-9)
    # a 0.35 mV dip for 20 ns after every clock edge that ends i
    dip = np.where((time - 2e-6) % 2e-6 < 20e-9, 0.35e-3, 0.0)
    vectors = {"vs": VS - dip, "vout": np.full(len(time), VS / 2), "xdut.xsw.si": np.interp(time, coarse, gates["si"])}
    _, _, supplies = figures.end_of_i_samples(time, vectors)
    assert np.allclose(supplies, VS, rtol=0, atol=1e-9)


def test_an_extra_fall_of_si_fails():
    points = gate_points(10.1e-6)
    add_points(points, "si", [(5.0e-6, 0.0), (5.001e-6, 1.0), (5.002e-6, 0.0)])
    time, gates, supply = sampled(points, 10.1e-6)
    with pytest.raises(BenchError):
        figures.end_of_i_samples(time, {"vs": supply, "vout": supply, "xdut.xsw.si": gates["si"]})


def test_too_few_samples_fail():
    time, gates, supply = sampled(gate_points(7.0e-6), 7.0e-6)
    with pytest.raises(BenchError):
        figures.end_of_i_samples(time, {"vs": supply, "vout": supply, "xdut.xsw.si": gates["si"]})


# static points
def geometric(limit, error, k, count):
    return [limit + error * (1 - k) ** number for number in range(count)]


@pytest.mark.parametrize("k", [0.125, 0.15, 0.8, 1.5])
@pytest.mark.parametrize("error", [0.05, -0.05])
def test_limit_of_a_geometric_sequence(k, error):
    values = geometric(2.31, error, k, 6)
    assert abs(values[-1] - 2.31) > 1e-5
    assert figures.geometric_limit(values) == pytest.approx(2.31, abs=1e-12)


@pytest.mark.parametrize("k", [-0.1, 2.0, 2.3])
def test_a_sequence_that_does_not_converge_fails(k):
    with pytest.raises(BenchError):
        figures.geometric_limit(geometric(2.31, 0.01, k, 10))


def test_steps_below_twenty_microvolts_count_as_settled():
    assert figures.geometric_limit([1.0, 1.0 + 16e-6, 1.0 + 34e-6]) == 1.0 + 34e-6
    with pytest.raises(BenchError):
        figures.geometric_limit([1.0, 1.0 + 16e-6, 1.0 + 40e-6])
    with pytest.raises(BenchError):
        figures.geometric_limit([1.0, 1.1])


def samples_of(values, first=4.0e-6, supply=VS):
    times = first + 2e-6 * np.arange(len(values))
    return times, np.array(values, dtype=float), np.full(len(values), supply)


def test_static_error_sign():
    above = samples_of(geometric(1.4 * VS / 2 + 0.003, 0.02, 0.3, 12))
    below = samples_of(geometric(VS / 2 - 0.002, -0.02, 0.3, 12))
    assert figures.static_error(above, 0.4) == pytest.approx(0.003, abs=1e-12)
    assert figures.static_error(below, 0.0) == pytest.approx(-0.002, abs=1e-12)


# settling
def step_run(k, after, start=1.65, final=2.31, t_step=12.25e-6):
    """Samples every 2 us from 12 us, with a geometric approach to final after the step."""
    count = int((t_step + after - 12e-6) / 2e-6 + 1e-9) + 1
    values = [start] + geometric(final, start - final, k, count)[1:]
    return samples_of(values, first=12e-6)


def test_settling_at_k_0_125_reads_about_104_us():
    for start, final in ((1.65, 2.31), (2.31, 1.65)):
        response = figures.step_response(step_run(0.125, 120e-6, start, final), 12.25e-6, 0.4)
        # 0.875^52 is the first error below 1e-3, on the sample at 12 + 104 us
        assert response["settle"] == pytest.approx(103.75e-6, abs=1e-12)
        assert response["overshoot"] == 0


def test_settling_cut_at_96_us_fails():
    with pytest.raises(BenchError):
        figures.step_response(step_run(0.125, 96e-6), 12.25e-6, 0.4)


@pytest.mark.parametrize("k", [0.15, 0.8, 1.5])
def test_loop_gain_from_successive_errors(k):
    for start, final in ((1.65, 2.31), (2.31, 1.65)):
        response = figures.step_response(step_run(k, 120e-6, start, final), 12.25e-6, 0.4)
        assert response["k"] == pytest.approx(k, abs=1e-4)


def test_loop_gain_needs_samples_in_the_linear_region():
    with pytest.raises(BenchError):
        figures.loop_gain([1.65, 2.31, 2.31, 2.31], 1.65, 2.31)
    with pytest.raises(BenchError):
        figures.loop_gain(geometric(2.31, -0.66, 0.15, 4), 1.65, 2.31)


def test_overshoot_in_both_directions():
    up = figures.step_response(step_run(1.5, 120e-6, 1.65, 2.31), 12.25e-6, 0.4)
    down = figures.step_response(step_run(1.5, 120e-6, 2.31, 1.65), 12.25e-6, 0.4)
    assert up["overshoot"] == pytest.approx(50.0) and down["overshoot"] == pytest.approx(50.0)


def test_step_figures_take_the_worse_run_in_either_order():
    slow = step_run(0.125, 120e-6, 1.65, 1.4 * VS / 2 + 0.002)
    fast = step_run(1.3, 120e-6, 1.65, 1.4 * VS / 2 - 0.001)
    bench = figures.BENCHES["step"]
    for one, zero in ((slow, fast), (fast, slow)):
        found = figures.step_figures(bench, {"step_1": {"samples": one}, "step_0": {"samples": zero}})
        assert found["settle_us"] == pytest.approx(103.75, abs=1e-6)
        assert found["overshoot_pct"] == pytest.approx(30.0)
    assert found["k_strays1"] == pytest.approx(1.3) and found["k_strays0"] == pytest.approx(0.125)
    assert found["final_error_strays1_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert found["final_error_strays0_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["overshoot_strays0_pct"] == 0


# start-up
RISING_START = [-1.9, -0.9, -0.07, -0.005, -0.0017, 0.0016, 0.0004, 0.0001, 0.000025]
FALLING_START = [0.6, 0.03, -0.0018, 0.0008, 0.0002, 0.00005, 0.0000125]


def test_startup_takes_the_worse_rail_in_either_order():
    final = 1.5 * VS / 2
    late = samples_of([final + error for error in RISING_START])
    early = samples_of([final + error for error in FALLING_START])
    bench = figures.BENCHES["startup"]
    for zero, one in ((late, early), (early, late)):
        found = figures.startup_figures(bench, {"start_0": {"samples": zero}, "start_1": {"samples": one}})
        # the last run of samples inside 1.65 mV starts at 14 us or at 10 us, after release at 1.6 us
        assert found["start_us"] == pytest.approx(12.4, abs=1e-6)
        assert found["final_error_rail0_mv"] == pytest.approx(0, abs=1e-9)
    assert found["start_rail0_us"] == pytest.approx(8.4, abs=1e-6)


def test_startup_unsettled_at_the_end_fails():
    with pytest.raises(BenchError):
        figures.startup_time(samples_of(geometric(1.5 * VS / 2, -0.5, 0.1, 20)), 1.6e-6)


# drift and linearity
def test_drift_is_the_spread_in_either_order():
    bench = figures.BENCHES["drift"]
    for offsets in ((0.0010, 0.0004, -0.0012), (-0.0012, 0.0004, 0.0010)):
        runs = {name: {"samples": samples_of(geometric(VS / 2 + offset, 0.01, 0.3, 12))}
                for (name, _), offset in zip(bench["runs"], offsets)}
        found = figures.drift_figures(bench, runs)
        assert found["drift_mv"] == pytest.approx(2.2, abs=1e-9)
    assert found["offset_m40c_mv"] == pytest.approx(-1.2, abs=1e-9)
    assert found["offset_125c_mv"] == pytest.approx(1.0, abs=1e-9)


def test_linearity_from_the_limits_of_seven_runs():
    bench = figures.BENCHES["linearity"]
    bow = 0.01
    runs = {name: {"samples": samples_of(geometric(VS / 2 * (1.02 * x + 1) + bow * x * x, 0.02, 0.2, 12))}
            for name, x in bench["runs"]}
    found = figures.linearity_figures(bench, runs)
    xs = [x for _, x in bench["runs"]]
    mean_square = sum(x * x for x in xs) / len(xs)
    worst = max(abs(bow * (x * x - mean_square)) for x in xs)
    assert found["inl_pct"] == pytest.approx(100 * worst / (VS / 2), rel=1e-6)
    assert found["gain_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_linearity_known_bow_and_gain():
    xs = [-0.5, -1 / 3, -1 / 6, 0, 1 / 6, 1 / 3, 0.5]
    _, low = figures.linearity(xs, [1.65 * (0.99 * x + 1) for x in xs], 1.65)
    _, high = figures.linearity(xs, [1.65 * (1.01 * x + 1) for x in xs], 1.65)
    inl, _ = figures.linearity(xs, [1.65 * (1 + x) for x in xs], 1.65)
    assert low == pytest.approx(-1.0) and high == pytest.approx(1.0)
    assert inl == pytest.approx(0, abs=1e-9)
    with pytest.raises(BenchError):
        figures.linearity([0, 1], [0, 1], 1.0)


# gate timing
def test_gate_timing_of_the_nominal_sequence():
    found = timing()
    assert set(found["gaps"]) == set(NOMINAL_GAPS)
    for name, gap in NOMINAL_GAPS.items():
        assert found["gaps"][name] == pytest.approx(gap * 1e-9, abs=1e-14), name
    assert found["edge"] == pytest.approx(25e-9, abs=1e-14)
    # za is the shortest high pulse, from 25.25 ns after a to 5.25 ns after p
    assert found["pulse"] == pytest.approx(480e-9, abs=1e-14)
    assert found["overlap"] == 0


def test_each_gap_takes_its_worst_cycle_in_either_order():
    for first, second in ((15, 16), (16, 15)):
        found = timing({4000: {("zc", "rise"): first}, 6000: {("zc", "rise"): second}})
        assert found["gaps"]["z_rise_zc_rise"] == pytest.approx(2e-9, abs=1e-14)
        assert found["gaps"]["zc_rise_za_rise"] == pytest.approx(7e-9, abs=1e-14)


def test_a_make_ahead_of_its_break_gives_a_negative_gap():
    # s rises at 10 ns while z still falls from 12 ns
    found = timing({5000: {("s", "rise"): 10}})
    assert found["gaps"]["z_fall_s_rise"] == pytest.approx(-4e-9, abs=1e-14)
    assert min(found["gaps"].values()) == found["gaps"]["z_fall_s_rise"]


def test_slowest_transition_sets_the_edge_time():
    found = timing({6000: {("za", "rise"): 35}})
    assert found["edge"] == pytest.approx(35e-9, abs=1e-14)


def test_glitches_show_as_short_pulses():
    dip = [(4.7e-6, 1.0), (4.702e-6, 0.5), (4.704e-6, 1.0)]
    found = timing(extra={"z": dip})
    # z leaves 90 % a fifth of the way down and returns four fifths of the way up
    assert found["pulse"] == pytest.approx(3.2e-9, abs=1e-14)
    runt = [(4.7e-6, 0.0), (4.701e-6, 0.3), (4.702e-6, 0.0)]
    found = timing(extra={"si": runt})
    assert found["pulse"] == pytest.approx(2e-9 * 2 / 3, abs=1e-14)


def test_overlap_of_switches_on_the_ota_output():
    # zp above 10 % from 1.25 ns, za until 5.25 ns
    found = timing({4500: {("zp", "rise"): 1}})
    assert found["overlap"] == pytest.approx(4e-9, abs=1e-14)
    # si above 10 % from 1.25 ns, zp until 4.25 ns
    found = timing({5500: {("si", "rise"): 1}})
    assert found["overlap"] == pytest.approx(3e-9, abs=1e-14)
    found = timing({4500: {("zp", "rise"): 1}, 5500: {("si", "rise"): 1}})
    assert found["overlap"] == pytest.approx(4e-9, abs=1e-14)


def test_a_missing_edge_fails():
    with pytest.raises(BenchError):
        timing({5000: {("s", "rise"): None}})
    with pytest.raises(BenchError):
        timing({4500: {("zp", "rise"): None}})


def test_timing_needs_a_whole_sub_phase():
    with pytest.raises(BenchError):
        timing(end=4.3e-6)


def test_timing_of_several_runs_takes_the_worst_in_either_order():
    one = {"gaps": {"a": 2e-9, "b": 5e-9}, "edge": 20e-9, "pulse": 400e-9, "overlap": 0.0, "pad_overlap": 2e-9}
    two = {"gaps": {"a": 3e-9, "b": 4e-9}, "edge": 25e-9, "pulse": 300e-9, "overlap": 1e-9, "pad_overlap": 0.0}
    for order in ((one, two), (two, one)):
        merged = figures.merge_timing(list(order))
        assert merged == {"gaps": {"a": 2e-9, "b": 4e-9}, "edge": 25e-9, "pulse": 300e-9, "overlap": 1e-9,
                          "pad_overlap": 2e-9}


def test_overlap_of_the_pad_switch_pairs():
    assert timing()["pad_overlap"] == 0
    # s above 10 % from 10.25 ns, z until 14.25 ns
    found = timing({5000: {("s", "rise"): 10}})
    assert found["pad_overlap"] == pytest.approx(4e-9, abs=1e-14)
    # z above 10 % from 4.25 ns after a, s until 8.25 ns
    found = timing({6000: {("z", "rise"): 4}})
    assert found["pad_overlap"] == pytest.approx(4e-9, abs=1e-14)
    assert found["overlap"] == 0


def test_the_pmos_gate_net_counts_for_gaps_and_overlaps():
    end = 8.0e-6
    nmos_points = gate_points(end)
    # the PMOS gate of s turns on 4 ns early at 5 us, before z is off
    pmos_points = gate_points(end, {5000: {("s", "rise"): 15.5}})
    grid = sorted({0.0, end} | {when for points in (nmos_points, pmos_points) for net in points.values()
                                for when, _ in net if when <= end})
    time = np.array(grid)
    supply = np.full(len(time), VS)

    def levels(points, net):
        pairs = points[net] + [(end + 1e-6, points[net][-1][1])]
        return np.interp(time, [when for when, _ in pairs], [level for _, level in pairs]) * supply

    both = {net: [levels(nmos_points, net), levels(pmos_points, net)] for net in figures.GATE_NETS}
    found = figures.gate_timing(time, both, supply)
    assert found["gaps"]["z_fall_s_rise"] == pytest.approx(1.5e-9, abs=1e-14)
    alone = figures.gate_timing(time, {net: [levels(nmos_points, net)] for net in figures.GATE_NETS}, supply)
    assert alone["gaps"]["z_fall_s_rise"] == pytest.approx(5.5e-9, abs=1e-14)

    # the PMOS gate of zp still on 3 ns into i overlaps si
    pmos_points = gate_points(end, {5500: {("zp", "fall"): 12.5}})
    grid = sorted({0.0, end} | {when for points in (nmos_points, pmos_points) for net in points.values()
                                for when, _ in net if when <= end})
    time = np.array(grid)
    supply = np.full(len(time), VS)
    both = {net: [levels(nmos_points, net), levels(pmos_points, net)] for net in figures.GATE_NETS}
    found = figures.gate_timing(time, both, supply)
    # zp stays above 10 % until 14.75 ns, si is above 10 % from 10.75 ns
    assert found["overlap"] == pytest.approx(4e-9, abs=1e-14)
    assert found["gaps"]["zp_fall_si_rise"] == pytest.approx(-4e-9, abs=1e-14)


def test_union_of_intervals():
    assert figures.union_intervals([[(0, 2), (5, 6)], [(1, 3), (6, 7)], []]) == [(0, 3), (5, 7)]
    assert figures.union_intervals([[(4, 5)], [(0, 1)]]) == [(0, 1), (4, 5)]


def released(delay, end=9.0e-6, extra=None):
    """The nominal sequence with its first a moved from 2 us to 2 us + delay, held in a before."""
    points = {net: [(0.0, pairs[0][1])] + [(when + delay, level) for when, level in pairs]
              for net, pairs in gate_points(end - delay).items()}
    for net, added in (extra or {}).items():
        add_points(points, net, added)
    time, gates, supply = sampled(points, end)
    return time, nmos_only(gates), supply


def test_timing_after_a_late_release():
    time, gates, supply = released(1e-6)
    found = figures.gate_timing(time, gates, supply, start=2.25e-6, origin=3.0e-6)
    for name, gap in NOMINAL_GAPS.items():
        assert found["gaps"][name] == pytest.approx(gap * 1e-9, abs=1e-14), name
    assert found["pulse"] == pytest.approx(480e-9, abs=1e-14)
    assert found["overlap"] == 0 and found["pad_overlap"] == 0
    # read from the loop's own origin, every sub-phase is off by one period
    with pytest.raises(BenchError):
        figures.gate_timing(time, gates, supply)


def test_a_glitch_at_the_release_edge_is_a_short_pulse():
    # s pulses to half of vs on the rising edge where the first a begins
    time, gates, supply = released(1e-6, extra={"s": [(3.0e-6, 0.0), (3.002e-6, 0.5), (3.004e-6, 0.0)]})
    found = figures.gate_timing(time, gates, supply, start=2.25e-6, origin=3.0e-6)
    assert found["pulse"] == pytest.approx(4e-9 * 0.8, abs=1e-14)
    assert found["pad_overlap"] == pytest.approx(4e-9 * 0.8, abs=1e-14)


# device voltage
CELLS = """* leaf cells
.subckt pair a b vs vss
* a against vs, b against ground
XC1 a vs cap_cmim w=10e-6 l=10e-6
XC2 b vss cap_cmim w=10e-6 l=10e-6
.ends pair
.subckt drive in out vs vss
XMP out in vs vs sg13_hv_pmos w=1u
+ l=0.4u ng=1 m=1
XMN out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt other vs vss in out
XMO out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
"""
SWITCHES = """* switches
.subckt switches vs vss n out en
xpair n out vs vss pair
xdrive en inner vs vss drive
r1 inner out 1k
.ends switches
"""
LAUREL = """* top
.subckt laurel vs vss vdd_logic ibias clk rst_n pad_a pad_b pad_c vout
xsw vs vss pad_c vout clk switches
xota vs vss pad_c vout other
.ends laurel
"""


def netlists(tmp_path, cells=CELLS, switches=SWITCHES, laurel=LAUREL):
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "spice" / "switches.spice").write_text(switches)
    (tmp_path / "spice" / "laurel.spice").write_text(laurel)
    return figures.ip_devices(str(tmp_path), str(tmp_path))


def test_flattened_devices_reach_the_top_nets(tmp_path):
    devices = dict(netlists(tmp_path))
    assert devices == {
        "xdut.xsw.xpair.xc1": ["pad_c", "vs"],
        "xdut.xsw.xpair.xc2": ["vout", "0"],
        "xdut.xsw.xdrive.xmp": ["xdut.xsw.inner", "clk", "vs", "vs"],
        "xdut.xsw.xdrive.xmn": ["xdut.xsw.inner", "clk", "0", "0"],
        "xdut.xsw.r1": ["xdut.xsw.inner", "vout"],
        "xdut.xota.xmo": ["vout", "pad_c", "0", "0"],
    }


def test_included_cells_and_digital_models(tmp_path):
    # the drive cell from a file that cells.spice includes, and an XSPICE gate beside it
    drive = CELLS[CELLS.index(".subckt drive"):CELLS.index(".subckt other")]
    (tmp_path / "Logic").mkdir()
    (tmp_path / "Logic" / "drive.spice").write_text(drive)
    cells = CELLS.replace(drive, "").replace("* leaf cells", f'* leaf cells\n.include "{tmp_path}/Logic/drive.spice"')
    switches = SWITCHES.replace("r1 inner out 1k", "r1 inner out 1k\nagate [en] [late] delayed")
    devices = dict(netlists(tmp_path, cells=cells, switches=switches))
    assert devices["xdut.xsw.xdrive.xmn"] == ["xdut.xsw.inner", "clk", "0", "0"]
    assert not any(".agate" in name for name in devices)
    (tmp_path / "Logic" / "drive.spice").unlink()
    with pytest.raises(BenchError):
        netlists(tmp_path, cells=cells)


def test_device_voltage_follows_the_port_mapping(tmp_path):
    devices = netlists(tmp_path)
    time = np.array([0.0, 1e-6, 2e-6])
    vectors = {"vs": np.full(3, 3.3), "pad_c": np.array([1.0, -0.4, 1.0]), "vout": np.array([2.0, 2.0, 3.4]),
               "clk": np.zeros(3), "xdut.xsw.inner": np.array([1.0, 3.45, -0.2])}
    found = figures.device_stress(time, vectors, devices)
    # pad_c to vs, 3.7 V; with a and b of pair swapped the largest would be 3.6 V on r1
    assert found["vmax"] == (pytest.approx(3.7), "xdut.xsw.xpair.xc1", 1e-6)
    assert found["switches"] == found["vmax"]
    # the OTA's own worst, vout against ground at 2 us
    assert found["ota"] == (pytest.approx(3.4), "xdut.xota.xmo", 2e-6)
    assert "buffer" not in found
    # pad_c, a net of the switch network outside its subcircuit, 0.4 V below vss
    assert found["excess"] == (pytest.approx(0.4), "pad_c", 1e-6)
    vectors["xdut.xsw.inner"] = np.array([1.0, 3.75, -0.2])
    assert figures.device_stress(time, vectors, devices)["excess"] == (pytest.approx(0.45), "xdut.xsw.inner", 1e-6)
    # the rails themselves are not an excursion
    vectors["vs"] = np.array([3.3, 3.3, 4.0])
    vectors["xdut.xsw.inner"] = np.array([1.0, 3.45, -0.2])
    assert figures.device_stress(time, vectors, devices)["excess"] == (pytest.approx(0.4), "pad_c", 1e-6)


def test_device_voltage_is_taken_at_one_instant():
    devices = [("xdut.xsw.r1", ["xdut.xsw.a", "xdut.xsw.b"])]
    vectors = {"vs": np.full(2, 3.3), "xdut.xsw.a": np.array([3.0, 1.5]), "xdut.xsw.b": np.array([2.0, 0.5])}
    found = figures.device_stress(np.array([0.0, 1e-6]), vectors, devices)
    assert found["vmax"][0] == pytest.approx(1.0)
    # no node reaches a rail, so the excess is negative
    assert found["excess"] == (pytest.approx(-0.3), "xdut.xsw.a", 0.0)


def test_stress_of_several_runs_takes_the_worst_in_either_order():
    one = {"vmax": (3.4, "x1", 1e-6), "excess": (0.1, "n1", 2e-6)}
    two = {"vmax": (3.6, "x2", 3e-6), "excess": (-0.2, "n2", 4e-6)}
    for order in ((one, two), (two, one)):
        assert figures.merge_stress(list(order)) == {"vmax": (3.6, "x2", 3e-6), "excess": (0.1, "n1", 2e-6)}
    one["ota"], two["ota"] = (2.0, "o1", 1e-6), (3.1, "o2", 1e-6)
    del one["excess"]
    for order in ((one, two), (two, one)):
        merged = figures.merge_stress(list(order))
        assert merged["ota"] == (3.1, "o2", 1e-6) and merged["excess"] == (-0.2, "n2", 4e-6)


def test_each_view_of_the_phase_generator(tmp_path):
    laurel = LAUREL.replace("xota vs vss pad_c vout other",
                            ".if (logic_digital == 1)\nxota vs vss pad_c vout gates\n.else\n"
                            "xota vs vss pad_c vout other\n.endif")
    cells = CELLS + ".subckt gates vs vss in out\nagate [in] [out] digital\nxpin in vss cparasitic c=5f\n.ends\n"
    netlists(tmp_path, cells=cells, laurel=laurel)
    kit = dict(figures.ip_devices(str(tmp_path), str(tmp_path)))
    gates = dict(figures.ip_devices(str(tmp_path), str(tmp_path), digital=True))
    assert kit["xdut.xota.xmo"] == ["vout", "pad_c", "0", "0"] and "xdut.xota.xpin" not in kit
    assert gates["xdut.xota.xpin"] == ["pad_c", "0"] and "xdut.xota.xmo" not in gates

    # an unknown parameter or an unclosed block fails
    (tmp_path / "spice" / "laurel.spice").write_text(laurel.replace("logic_digital", "other_view"))
    with pytest.raises(BenchError):
        figures.ip_devices(str(tmp_path), str(tmp_path))
    (tmp_path / "spice" / "laurel.spice").write_text(laurel.replace(".endif\n", ""))
    with pytest.raises(BenchError):
        figures.ip_devices(str(tmp_path), str(tmp_path))


def test_flattener_fails_on_what_it_cannot_read(tmp_path):
    with pytest.raises(BenchError):
        netlists(tmp_path, cells=CELLS.replace("sg13_hv_nmos", "nokit"))
    with pytest.raises(BenchError):
        netlists(tmp_path, switches=SWITCHES.replace("xpair n out vs vss pair", "xpair n out vs pair"))
    with pytest.raises(BenchError):
        netlists(tmp_path, laurel=LAUREL.replace("xsw ", "xswitch "))
    with pytest.raises(BenchError):
        figures.device_stress(np.zeros(2), {"vs": np.zeros(2)}, netlists(tmp_path))
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(BenchError):
        figures.ip_devices(str(tmp_path), str(tmp_path))


# whole bench
def loop_files(folder, root, end=26.0e-6):
    """A loop run: supply ramp, nominal gates, and Vout settling to 1.4 vs/2 + 1.2 mV."""
    netlists(root)
    shutil.copy(root / "cells.spice", folder / "cells.spice")
    (root / "build").mkdir(exist_ok=True)
    saves = figures.save_lines([str(root / "cells.spice")], str(root))
    (root / "build" / "saves.spice").write_text("\n".join(saves) + "\n")
    points = gate_points(end)
    limit = 1.4 * VS / 2 + 1.2e-3
    vout = [(0.0, limit + 0.05)]
    for number, clock in enumerate(np.arange(3.0e-6, end, 2e-6)):
        vout += [(clock, vout[-1][1]), (clock + 1e-9, limit + 0.05 * 0.7 ** (number + 1))]
    points["vout"] = [(when, level / VS) for when, level in vout]
    time, levels, supply = sampled(points, end, supply=lambda time: VS * np.minimum(time / 1e-6, 1.0))
    nets = {"vs": supply, "vout": levels["vout"], "pad_c": levels["vout"], "clk": levels["z"],
            "xdut.xsw.inner": supply - levels["z"]}
    nets.update({f"xdut.xsw.{net}": levels[net] for net in figures.GATE_NETS})
    nets.update({f"xdut.xsw.{net}b": supply - levels[net] for net in figures.GATE_NETS})
    nets["i(vsupply)"] = np.zeros(len(time))
    write_raw(folder / "loop.raw", time, nets)
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.0\nbinary raw file \"loop.raw\"\n"
                                    "Total analysis time (seconds) = 52.0\n")


def run_main(monkeypatch, capsys, folder, root, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(figures, "PROJECT_ROOT", str(root))
    status = figures.main(["figures.py", bench])
    lines = capsys.readouterr().out.splitlines()
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_loop_bench_prints_its_figures_and_removes_the_raw_file(tmp_path, monkeypatch, capsys):
    folder, root = tmp_path / "run", tmp_path / "root"
    folder.mkdir()
    root.mkdir()
    loop_files(folder, root)
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 0
    assert found["vm_error_mv"] == pytest.approx(1.2, abs=1e-6)
    assert found["min_gap_ns"] == pytest.approx(2.0, abs=1e-3)
    assert found["gap_zc_fall_z_fall_ns"] == pytest.approx(2.5, abs=1e-3)
    assert found["edge_ns"] == pytest.approx(25.0, abs=1e-3)
    assert found["pulse_ns"] == pytest.approx(480.0, abs=1e-3)
    assert found["overlap_ns"] == 0
    assert found["vmax_device_v"] == pytest.approx(VS, abs=1e-9)
    assert found["cpu_s_per_us"] == pytest.approx(2.0, abs=1e-6)
    assert found["rail_excess_v"] == pytest.approx(0, abs=1e-12)
    assert not (folder / "loop.raw").exists()


def test_failed_bench_prints_nothing_and_keeps_its_raw_file(tmp_path, monkeypatch, capsys):
    folder, root = tmp_path / "run", tmp_path / "root"
    folder.mkdir()
    root.mkdir()
    loop_files(folder, root)
    data = (folder / "loop.raw").read_bytes()
    (folder / "loop.raw").write_bytes(data[:-16])
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 1 and found == {}
    assert (folder / "loop.raw").exists()

    (folder / "loop.raw").write_bytes(data)
    with open(folder / "run.log", "a") as handle:
        handle.write("doAnalyses: TRAN:  Timestep too small; time = 3.5e-06\ntran simulation(s) aborted\n")
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 1 and found == {}
    assert (folder / "loop.raw").exists()


def test_nets_of_an_extracted_cell_are_left_out(tmp_path, monkeypatch, capsys):
    folder, root = tmp_path / "run", tmp_path / "root"
    folder.mkdir()
    root.mkdir()
    loop_files(folder, root)
    _, baseline = run_main(monkeypatch, capsys, folder, root, "loop")

    # the drive cell as Magic extracts it, with a resistor of two bars and a body net
    extracted = CELLS.replace(".ends\n", "X9 out link vss rhigh l=5u w=0.5u\nX10 link vs vss rhigh l=5u w=0.5u\n"
                                       "Cw0 body vss 1e-15\nCw1 body link 2e-16\n.ends\n", 1)
    loop_files(folder, root)
    (folder / "cells.spice").write_text(extracted)
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 0 and found == baseline

    devices = figures.ip_devices(str(folder), str(root))
    kept = dict(figures.without_extracted_nets(devices, figures.saved_nets(str(root))))
    assert "2 nets of extracted cells" in capsys.readouterr().err
    assert kept["xdut.xsw.xdrive.x9"] == ["xdut.xsw.inner", "0"]
    assert "xdut.xsw.xdrive.cw1" not in kept

    # a saved net with no vector still fails, and so does a missing save list
    loop_files(folder, root)
    (folder / "cells.spice").write_text(extracted)
    saves = figures.save_lines([str(folder / "cells.spice")], str(root))
    (root / "build" / "saves.spice").write_text("\n".join(saves) + "\n")
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 1 and found == {}
    (root / "build" / "saves.spice").unlink()
    status, found = run_main(monkeypatch, capsys, folder, root, "loop")
    assert status == 1 and found == {}


def test_analysis_time_is_the_last_one_in_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 3.5\nTotal analysis time (seconds) = 41.25\n")
    assert figures.cpu_seconds(str(log)) == 41.25
    log.write_text("Total elapsed time (seconds) = 0.124\n")
    with pytest.raises(BenchError):
        figures.cpu_seconds(str(log))


# noise
def test_ktc_and_band_share():
    assert figures.ktc(1e-12, 27) == pytest.approx(4.1424e-9, rel=1e-3)
    assert figures.in_band_share(990, 1e6) == pytest.approx(0.04450, rel=1e-3)
    with pytest.raises(BenchError):
        figures.ktc(0, 27)


def test_log_values_and_missing_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vout_1 = 2.31\nvout_2               =  2.3100e+00 targ\n")
    found = figures.log_values(str(path), ["vout_1", "vout_2"])
    assert found == {"vout_1": 2.31, "vout_2": 2.31}
    with pytest.raises(BenchError):
        figures.log_values(str(path), ["vout_3"])


def test_spice_numbers():
    assert figures.spice_number("40.8e-6") == pytest.approx(40.8e-6)
    assert figures.spice_number("60u") == pytest.approx(60e-6)
    assert figures.spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(BenchError):
        figures.spice_number("6o")


CAPS = """.subckt caps m h n p vss
XC3_1 m vss cap_cmim w=40e-6 l=40e-6 m=1
XC3_2 m vss cap_cmim w=40u l=40u m=1
XC4_1 h vss cap_cmim w=60e-6 l=60e-6 m=1
XCC p n cap_cmim w=50e-6 l=50e-6 m=1
XCATT n vss cap_cmim w=40e-6 l=40e-6 m=1
.ends
"""


def test_caps_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CAPS)
    caps = figures.caps_from_netlist(str(path))
    unit = 1.5e-15 * 1600 + 40e-18 * 160
    assert caps[("m", "vss")] == pytest.approx(2 * unit)
    assert caps[("p", "n")] == pytest.approx(1.5e-15 * 2500 + 40e-18 * 200)
    path.write_text(CAPS.replace("XCC p n", "XCC p q"))
    with pytest.raises(BenchError):
        figures.caps_from_netlist(str(path))


NOISE_DECK = """noise reader check
vin in 0 dc 0 ac 1
xcell in out cell
xother in far cell
.subckt cell a b
r1 a b 100k
c1 b 0 10p
.ends
.control
noise v(out) vin dec 50 1 1g 1
setplot noise1
write spectrum.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    return run_deck(tmp_path_factory, "noise", NOISE_DECK, "spectrum.raw")


def test_rc_noise_from_ngspice(noise_raw):
    spectrum = figures.read_noise_raw(str(noise_raw))
    frequency = spectrum[0]
    density = figures.cell_density(spectrum, "xcell")
    assert np.allclose(figures.cell_density(spectrum, "xother"), 0)
    # an RC holds kT/C, and its change over one time constant is 2 kT/C (1 - 1/e)
    held = figures.ktc(10e-12, 27)
    assert figures.band_power(frequency, density) == pytest.approx(held, rel=0.02)
    change = figures.difference_power(frequency, density, 100e3 * 10e-12)
    assert change == pytest.approx(2 * held * (1 - math.exp(-1)), rel=0.02)
    assert figures.density_at(frequency, density, 10) == pytest.approx(
        math.sqrt(4 * figures.BOLTZMANN * 300.15 * 100e3), rel=0.01)


def test_truncated_or_garbled_noise_raw_fails(noise_raw, tmp_path):
    data = noise_raw.read_bytes()
    cases = [data[:len(data) - 8], data[:300], data.replace(b"\t0\tfrequency", b"\t0\ttime", 1),
             data.replace(b"Flags: real", b"Flags: complex", 1)]
    for number, case in enumerate(cases):
        (tmp_path / f"bad{number}.raw").write_bytes(case)
        with pytest.raises(BenchError):
            figures.read_noise_raw(str(tmp_path / f"bad{number}.raw"))
    with pytest.raises(BenchError):
        figures.read_noise_raw(str(tmp_path / "none.raw"))


def noise_spectrum(devices, frequency=None, gain=1.0):
    """A spectrum as read from a raw file, from {vector name: density} with one value or an array each."""
    frequency = np.logspace(1, 9, 161) if frequency is None else frequency
    names = ["frequency", "inoise_spectrum"] + list(devices) + ["onoise_spectrum"]
    rows = [frequency]
    for name in names[1:]:
        rows.append(np.broadcast_to(np.asarray(devices.get(name, 1e-9), dtype=float), frequency.shape))
    table = np.array(rows)
    total = np.sqrt(sum(table[names.index(name)] ** 2 for name in devices if "_" not in name.split(".")[-1]))
    table[names.index("onoise_spectrum")] = np.where(total > 0, total, 1e-30)
    table[names.index("inoise_spectrum")] = table[names.index("onoise_spectrum")] / gain
    return frequency, names, table


def test_device_groups_and_the_resistors_thermal_noise():
    spectrum = noise_spectrum({
        "onoise_n.xota_zero.x1.nr1": 5e-8,
        "onoise_n.xota_zero.x1.nr1_body 1/f noise": 1e-8,
        "onoise_n.xota_zero.x1.nr1_body thermal noise": 3e-8,
        "onoise_n.xota_zero.x1.nr1_end 1 resistance thermal noise": 4e-8,
        "onoise_n.xota_zero.x2.nsg13_hv_nmos": 12e-8,
        "onoise_n.xota_zero.x2.nsg13_hv_nmos_flicker": 1e-8,
        "onoise_n.xswitches_zero.x3.nsg13_hv_nmos": -1e-9,
    })
    assert figures.cell_density(spectrum, "xota_zero")[0] == pytest.approx(13e-8)
    assert figures.cell_density(spectrum, "xota_zero", "resistors")[0] == pytest.approx(5e-8)
    assert figures.cell_density(spectrum, "xota_zero", "thermal")[0] == pytest.approx(5e-8)
    with pytest.raises(BenchError):
        figures.cell_density(spectrum, "xswitches_zero")
    with pytest.raises(BenchError):
        figures.cell_density(spectrum, "xbuffer_zero")


NOISE_CAPS = {("m", "vss"): 10e-12, ("h", "vss"): 18.6e-12, ("p", "n"): 4e-12, ("n", "vss"): 3e-12}


def quiet_spectra(**loud):
    """The six spectra of the bench with every cell at 0.1 nV, and some at a louder white density."""
    cells = {"zero_mp": "xota_zero", "zero_p": "xota_zero", "zero_pad": "xbuffer_zero", "zero_n": "xbuffer_zero",
             "hold_h": "xota_hold", "hold_vout": "xbuffer_hold"}
    spectra = {}
    for name, cell in cells.items():
        density = loud.get(name, 1e-10)
        spectra[name] = noise_spectrum({f"onoise_n.{cell}.x1.nr1": density,
                                        f"onoise_n.{cell}.x1.nr1_body thermal noise": density},
                                       gain=3.0 if name == "hold_h" else 1.0)
    return spectra


def test_noise_terms_reach_vout_with_their_own_gain():
    rate = 80e-6 / 18.6e-12
    quiet, loop, _ = figures.noise_estimate(quiet_spectra(), NOISE_CAPS, rate, 27)
    input_node = 4e-12 * 100e-15 / (4e-12 + 100e-15)
    sense = 2e-12 + 5e-12 + 150e-15 + 3e-12 + input_node
    share = 4e-12 / (4e-12 + 100e-15)
    gain = sense / (share * 2e-12)
    assert loop["gain"] == pytest.approx(gain, rel=1e-9)
    assert 4.5 < gain < 5.7
    assert loop["loop_gain"] == pytest.approx(rate * 490e-9 * share * 2e-12 / sense, rel=1e-9)
    assert quiet["c4_ktc"] == pytest.approx(figures.ktc(18.6e-12, 27) / loop["loop_gain"] ** 2, rel=1e-9)
    assert quiet["c3_ktc"] == pytest.approx(gain ** 2 * figures.ktc(10e-12, 27), rel=1e-9)
    assert quiet["pads_ktc"] == pytest.approx(figures.ktc(2.5e-12, 27) / 2, rel=1e-9)

    # 100 nV/rtHz white to 1 GHz: the OTA's autozero sample at the input, the buffer's at Vout
    width = 1e9 - 10
    white = 100e-9 ** 2 * width
    loud, _, _ = figures.noise_estimate(quiet_spectra(zero_mp=100e-9), NOISE_CAPS, rate, 27)
    assert loud["ota_autozero"] - quiet["ota_autozero"] == pytest.approx(gain ** 2 * white, rel=1e-3)
    loud, _, _ = figures.noise_estimate(quiet_spectra(zero_pad=100e-9, hold_vout=100e-9), NOISE_CAPS, rate, 27)
    assert loud["buffer"] == pytest.approx(2 * white, rel=0.01)

    # the integrating OTA: 30 nV/rtHz at H over a gain of 3 is 10 nV/rtHz at the input
    loud, _, extra = figures.noise_estimate(quiet_spectra(hold_h=30e-9), NOISE_CAPS, rate, 27)
    assert extra["input_density"] == pytest.approx(10e-9, rel=1e-6)
    assert loud["ota_integration"] == pytest.approx(gain ** 2 * 10e-9 ** 2 / (2 * 490e-9), rel=1e-6)


def write_noise_raw(path, spectrum):
    frequency, names, table = spectrum
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names[1:], 1)]
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.T.astype("<f8").tobytes())


def noise_folder(folder, divider, log="vr_resistance_kohm = 150\nintegration_rate_per_us = 4.3\nc4_pf = 5.95056\n"):
    spectra = quiet_spectra(zero_p=divider)
    for name, spectrum in spectra.items():
        write_noise_raw(folder / f"{name}.raw", spectrum)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(CAPS)
    return str(folder)


def test_noise_figures_check_the_divider_makes_noise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    thermal = math.sqrt(4 * figures.BOLTZMANN * 300.15 * 150e3)
    found = figures.noise_figures(noise_folder(tmp_path, thermal))
    assert found["vr_thermal_ratio"] == pytest.approx(1.0)
    assert found["noise_uv"] ** 2 == pytest.approx(sum(value ** 2 for name, value in found.items()
                                                       if name.endswith("_uv") and name not in
                                                       ("noise_uv", "vr_sampled_uv", "buffer_at_n_uv")))
    # C4 measures 1.1 of the 5.41 pF drawn in CAPS
    assert found["gm_us"] == pytest.approx(4.3e6 * 5.95056e-12 * 1e6)
    assert found["c4_pf"] == pytest.approx(5.95056)
    with pytest.raises(BenchError):
        figures.noise_figures(noise_folder(tmp_path, thermal / 100))
    with pytest.raises(BenchError):
        figures.noise_figures(noise_folder(tmp_path, thermal, log="vr_resistance_kohm = 150\n"))
    os.remove(tmp_path / "hold_vout.raw")
    with pytest.raises(BenchError):
        figures.noise_figures(str(tmp_path))


# release sweep
def test_release_figures_for_each_case():
    bench = figures.BENCHES["release"]
    runs = {}
    for number, (name, x) in enumerate(bench["runs"]):
        gaps = {"z_fall_s_rise": (2 + number) * 1e-9, "za_fall_zp_rise": 3e-9}
        runs[name] = {"samples": samples_of(geometric(1.4 * VS / 2 + number * 1e-4, 0.02, 0.3, 12)),
                      "timing": {"gaps": gaps, "edge": 20e-9, "pulse": (480 - number) * 1e-9,
                                 "overlap": 0.0, "pad_overlap": number * 1e-9}}
    found = figures.release_figures(bench, runs)
    assert [name.split("_")[1] for name, _ in bench["runs"]] == ["p", "c", "i", "a"]
    assert found["min_gap_p_ns"] == pytest.approx(2.0)
    assert found["min_gap_a_ns"] == pytest.approx(3.0)
    assert found["pulse_i_ns"] == pytest.approx(478.0)
    assert found["pad_overlap_c_ns"] == pytest.approx(1.0)
    assert found["overlap_a_ns"] == 0
    assert found["vm_error_i_mv"] == pytest.approx(0.2, abs=1e-9)


def test_release_windows_start_after_the_presets_and_before_the_first_a():
    bench = figures.BENCHES["release"]
    for name, _ in bench["runs"]:
        start, origin = bench["windows"][name]
        assert 1.4e-6 < start < origin
        # the first a begins on the rising edge after the release, or after the next low clock
        assert origin - start in (pytest.approx(0.25e-6), pytest.approx(0.75e-6))


# reset
def test_reset_field_takes_the_worst_pad_in_any_case(tmp_path):
    (tmp_path / "fields.txt").write_text("0 0.001 -0.002\n1 -0.03 0.004\n2 0.01 0.0\n")
    found = figures.reset_figures(str(tmp_path))
    assert found["reset_field_v"] == pytest.approx(0.03)
    assert found["field_stopped_low_v"] == pytest.approx(0.002)
    (tmp_path / "fields.txt").write_text("0 0.001 -0.002\n1 -0.03 0.004\n")
    with pytest.raises(BenchError):
        figures.reset_figures(str(tmp_path))


# tables for the plots
def test_step_table_holds_every_sample_and_its_error(tmp_path):
    bench = figures.BENCHES["step"]
    one, zero = step_run(0.5, 120e-6, 1.65, 2.31), step_run(0.25, 120e-6, 1.65, 2.0)
    path = tmp_path / "step_response.csv"
    runs = {"step_1": {"samples": one}, "step_0": {"samples": zero}}
    figures.write_table(str(path), *figures.step_table(bench, runs))
    table = figures.read_table(str(path), figures.STEP_COLUMNS)
    strays = table["strays"] == 1
    assert strays.sum() == len(one[0]) and (~strays).sum() == len(zero[0])
    assert table["time_us"][strays][:3] == pytest.approx([12.0, 14.0, 16.0])
    assert table["vout_v"][~strays][0] == pytest.approx(1.65)

    # the error halves each sample at k = 0.5 and falls by a quarter at k = 0.25
    assert table["error_mv"][strays][:4] == pytest.approx([-660.0, -330.0, -165.0, -82.5], abs=1e-3)
    assert table["error_mv"][~strays][:3] == pytest.approx([-350.0, -262.5, -196.875], abs=1e-3)
    assert abs(table["error_mv"][strays][-1]) < 1e-3


def test_step_table_of_an_unsettled_run_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    growing = samples_of(geometric(2.31, 0.01, 2.3, 60), first=12e-6)
    settled = step_run(0.5, 120e-6)
    with pytest.raises(BenchError):
        figures.step_table(figures.BENCHES["step"], {"step_1": {"samples": settled}, "step_0": {"samples": growing}})
    status, found = run_main(monkeypatch, capsys, tmp_path, tmp_path, "step")
    assert status == 1 and found == {}
    assert not (tmp_path / "step_response.csv").exists()


@pytest.mark.parametrize("text", [
    "",
    "strays,time_us,vout_v\n1,12.0,1.65\n1,14.0,1.98\n",
    "strays,time_us,vout_v,error_mv\n1,12.0,1.65,-660\n1,14.0,1.98\n",
    "strays,time_us,vout_v,error_mv\n1,12.0,1.65,-660\n1,14.0,one,-330\n",
    "strays,time_us,vout_v,error_mv\n1,12.0,1.65,-660\n1,14.0,nan,-330\n",
    "strays,time_us,vout_v,error_mv\n1,12.0,1.65,-660\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "step_response.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        figures.read_table(str(path), figures.STEP_COLUMNS)
    with pytest.raises(BenchError):
        figures.read_table(str(tmp_path / "absent.csv"), figures.STEP_COLUMNS)
