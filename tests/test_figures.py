"""Bench figure tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import figures  # noqa: E402
from figures import BenchError  # noqa: E402


def write_table(path, times, *columns):
    with open(path, "w") as handle:
        for index, when in enumerate(times):
            handle.write(" ".join(f"{when:.12e} {column[index]:.12e}" for column in columns) + "\n")


# tables
def test_table_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, [0, 1e-6, 2e-6], [0.0, 1.0, 2.0], [5.0, 4.0, 3.0])
    times, (first, second) = figures.read_table(str(path), 2)
    assert times == [0, 1e-6, 2e-6]
    assert first == [0.0, 1.0, 2.0] and second == [5.0, 4.0, 3.0]


def test_table_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        figures.read_table(str(tmp_path / "none.txt"), 1)


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-6 x\n")
    with pytest.raises(BenchError):
        figures.read_table(str(path), 1)
    path.write_text("0 1 2\n")
    with pytest.raises(BenchError):
        figures.read_table(str(path), 1)


def test_samples_taken_before_each_rising_edge():
    times = [0, 3e-6]
    samples = figures.end_of_s_samples(times, [0.0, 3.0])
    assert [round(when * 1e9) for when, _ in samples] == [995, 1995, 2995]
    assert samples[0][1] == pytest.approx(0.995e6 * 1e-6)


# linearity
def test_linearity_of_a_straight_line_is_zero():
    xs = [-0.5, -1 / 3, -1 / 6, 0, 1 / 6, 1 / 3, 0.5]
    vouts = [1.65 * (1 + x) for x in xs]
    inl, gain = figures.linearity(xs, vouts, 1.65)
    assert inl == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_linearity_known_bow_and_gain():
    xs = [-0.5, -1 / 3, -1 / 6, 0, 1 / 6, 1 / 3, 0.5]
    bow = 0.01
    vouts = [1.65 * (1.02 * x + 1) + bow * (x * x) for x in xs]
    inl, gain = figures.linearity(xs, vouts, 1.65)
    mean_square = sum(x * x for x in xs) / len(xs)
    worst = max(abs(bow * (x * x - mean_square)) for x in xs)
    assert inl == pytest.approx(100 * worst / 1.65, rel=1e-6)
    assert gain == pytest.approx(2.0, rel=1e-6)


def test_linearity_sign_of_gain_error():
    xs = [-0.5, 0, 0.5]
    _, low = figures.linearity(xs, [1.65 * 0.99 * x for x in xs], 1.65)
    _, high = figures.linearity(xs, [1.65 * 1.01 * x for x in xs], 1.65)
    assert low == pytest.approx(-1.0) and high == pytest.approx(1.0)


def test_linearity_needs_points():
    with pytest.raises(BenchError):
        figures.linearity([0, 1], [0, 1], 1.0)


# settling
def exponential(start, final, k, cycles, t_step=10e-6):
    samples, value = [], start
    for cycle in range(cycles):
        when = t_step + (cycle + 1) * 1e-6
        value = value + k * (final - value)
        samples.append((when, value))
    return [(t_step - 1e-6, start)] + samples


def test_settling_of_a_first_order_loop():
    samples = exponential(1.65, 2.31, 0.2, 120)
    settle, overshoot = figures.settling(samples, 10e-6, 1.65, 2.31, 1e-3)
    cycles = math.ceil(math.log(1e-3) / math.log(0.8))
    assert settle == pytest.approx((cycles - 1) * 1e-6, abs=1e-9)
    assert overshoot == 0


def test_overshoot_in_both_directions():
    up = exponential(1.0, 2.0, 1.5, 60)
    down = exponential(2.0, 1.0, 1.5, 60)
    _, over_up = figures.settling(up, 10e-6, 1.0, 2.0, 1e-3)
    _, over_down = figures.settling(down, 10e-6, 2.0, 1.0, 1e-3)
    assert over_up == pytest.approx(50.0) and over_down == pytest.approx(50.0)


def test_settling_never_reached_fails():
    samples = exponential(1.0, 2.0, 0.01, 20)
    with pytest.raises(BenchError):
        figures.settling(samples, 10e-6, 1.0, 2.0, 1e-3)


# phase gaps
def trapezoid(times, rise_at, fall_at, edge, high):
    values = []
    for when in times:
        if when < rise_at:
            values.append(0.0)
        elif when < rise_at + edge:
            values.append(high * (when - rise_at) / edge)
        elif when < fall_at:
            values.append(high)
        elif when < fall_at + edge:
            values.append(high * (1 - (when - fall_at) / edge))
        else:
            values.append(0.0)
    return values


def test_gap_between_break_and_make():
    times = [index * 0.1e-9 for index in range(2000)]
    earlier = trapezoid(times, -1, 50e-9, 10e-9, 3.3)
    later = trapezoid(times, 63e-9, 1, 10e-9, 3.3)
    gaps = figures.phase_gaps(times, {"a": earlier, "b": later}, 3.3, (0, 200e-9), [("a", "fall", "b", "rise")])
    # a completes at 90 % of its fall (59 ns), b starts at 10 % of its rise (64 ns)
    assert gaps["a_fall_b_rise"] == pytest.approx(5e-9, abs=0.15e-9)


def test_overlapping_edges_give_a_negative_gap():
    times = [index * 0.1e-9 for index in range(2000)]
    earlier = trapezoid(times, -1, 50e-9, 10e-9, 3.3)
    later = trapezoid(times, 45e-9, 1, 10e-9, 3.3)
    gaps = figures.phase_gaps(times, {"a": earlier, "b": later}, 3.3, (0, 200e-9), [("a", "fall", "b", "rise")])
    # a completes its fall at 59 ns, b starts its rise at 46 ns
    assert gaps["a_fall_b_rise"] == pytest.approx(-13e-9, abs=0.15e-9)
    swapped = figures.phase_gaps(times, {"a": later, "b": earlier}, 3.3, (0, 200e-9), [("b", "fall", "a", "rise")])
    assert swapped["b_fall_a_rise"] == pytest.approx(-13e-9, abs=0.15e-9)


def test_missing_edge_fails():
    times = [index * 1e-9 for index in range(100)]
    flat = [0.0] * 100
    with pytest.raises(BenchError):
        figures.phase_gaps(times, {"a": flat, "b": flat}, 3.3, (0, 100e-9), [("a", "fall", "b", "rise")])


def test_device_voltage_takes_the_widest_pair():
    assert figures.device_voltage([[0.0, 3.3], [1.0, 1.2]]) == pytest.approx(3.3)
    assert figures.device_voltage([[1.0, 1.2], [-0.4, 3.6]]) == pytest.approx(4.0)


# noise
def test_ktc_and_band_share():
    assert figures.ktc(1e-12, 27) == pytest.approx(4.1424e-9, rel=1e-3)
    assert figures.in_band_share(990, 1e6) == pytest.approx(0.04450, rel=1e-3)
    with pytest.raises(BenchError):
        figures.ktc(0, 27)


# logs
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


def test_noise_estimate_scales_with_its_terms():
    caps = {("m", "vss"): 10e-12, ("h", "vss"): 32.5e-12, ("p", "n"): 4e-12, ("n", "vss"): 3e-12}
    quiet, gain, loop_gain = figures.noise_estimate(0, 0, 80e-6, caps, 27)
    loud, _, _ = figures.noise_estimate(100e-6, 0, 80e-6, caps, 27)
    input_node = 4e-12 * 100e-15 / (4e-12 + 100e-15)
    sense = 2e-12 + 5e-12 + 150e-15 + 3e-12 + input_node
    share = 4e-12 / (4e-12 + 100e-15)
    assert gain == pytest.approx(sense / (share * 2e-12), rel=1e-9)
    assert 4.5 < gain < 5.7
    assert loop_gain == pytest.approx(80e-6 * 440e-9 * share * 2e-12 / (32.5e-12 * sense), rel=1e-9)
    # a 100 uV sample at the input reaches the band as gain * 100 uV * sqrt(2 BW / fs)
    expected = math.sqrt(quiet ** 2 + (gain * 100e-6 * figures.in_band_share(990, 1e6)) ** 2)
    assert loud == pytest.approx(expected, rel=1e-9)


def test_reset_field_takes_the_worst_pad_in_any_case(tmp_path, capsys):
    (tmp_path / "fields.txt").write_text("0 0.001 -0.002\n1 -0.03 0.004\n2 0.01 0.0\n")
    figures.reset_figures(str(tmp_path))
    out = capsys.readouterr().out
    assert "reset_field_v = 0.03\n" in out
    assert "field_stopped_low_v = 0.002\n" in out
    (tmp_path / "fields.txt").write_text("0 0.001 -0.002\n1 -0.03 0.004\n")
    with pytest.raises(BenchError):
        figures.reset_figures(str(tmp_path))


def test_drift_is_the_spread_in_either_order(tmp_path, capsys):
    for text in ("-40 0.0010\n27 0.0004\n125 -0.0012\n", "-40 -0.0012\n27 0.0004\n125 0.0010\n"):
        (tmp_path / "offsets.txt").write_text(text)
        figures.drift_figures(str(tmp_path))
        assert "drift_mv = 2.2\n" in capsys.readouterr().out
