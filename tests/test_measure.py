import math
from pathlib import Path

import numpy as np
import pytest

from gaylux import lowz, measure, prbs

CASES = Path(__file__).parent / "cases"


# wrdata files

def test_reads_paired_columns_without_header():
    waves = measure.read_wrdata(CASES / "wrdata_paired.txt", names=["sig", "ref"])
    assert waves.time == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["sig"] == pytest.approx([0.0, 0.05, 0.2])
    assert waves["ref"] == pytest.approx([0.1, 0.1, 0.15])


def test_reads_header_in_both_layouts():
    for name in ("wrdata_named.txt", "wrdata_single.txt"):
        waves = measure.read_wrdata(CASES / name)
        assert list(waves.vectors) == ["v(sig)", "v(ref)"]
        assert waves["v(sig)"][2] == pytest.approx(0.2)
        assert waves["v(ref)"][2] == pytest.approx(0.15)


def test_default_names_without_header():
    waves = measure.read_wrdata(CASES / "wrdata_paired.txt")
    assert list(waves.vectors) == ["v1", "v2"]


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_ragged.txt", "wrdata_garbled.txt", "wrdata_scales.txt"])
def test_bad_files_raise(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt")


def test_wrong_name_count_raises():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_paired.txt", names=["sig"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_single.txt", single_scale=False, names=["a", "b", "c"])


# rise and fall

EDGE_ON, EDGE_OFF = 2e-9, 32e-9


def rc_node(tau, step=5e-12, stop=45e-9, offset=0.05, amplitude=0.3):
    time = np.arange(0.0, stop, step)
    charged = amplitude * (1 - np.exp(-np.clip(time - EDGE_ON, 0, None) / tau))
    at_off = amplitude * (1 - math.exp(-(EDGE_OFF - EDGE_ON) / tau))
    node = np.where(time < EDGE_OFF, charged, at_off * np.exp(-np.clip(time - EDGE_OFF, 0, None) / tau))
    return time, node + offset


def triode_node(m, photocurrent=50e-6, capacitance=150e-15, vdss=1.26, step=1e-12, stop=45e-9, edge=50e-12):
    k = 2 * photocurrent / (m * vdss ** 2)

    def current(t):
        rising = np.clip((t - EDGE_ON + edge / 2) / edge, 0, 1)
        falling = np.clip((t - EDGE_OFF + edge / 2) / edge, 0, 1)
        return photocurrent * (rising - falling)

    def slope(t, v):
        return (current(t) - k * (vdss * v - v * v / 2)) / capacitance

    time = np.arange(0.0, stop, step)
    node = np.empty_like(time)
    v = 0.0
    for index, t in enumerate(time):
        node[index] = v
        k1 = slope(t, v)
        k2 = slope(t + step / 2, v + step / 2 * k1)
        k3 = slope(t + step / 2, v + step / 2 * k2)
        k4 = slope(t + step, v + step * k3)
        v += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, node


def test_rc_step_reads_equal_times():
    tau = 1.5e-9
    time, node = rc_node(tau)
    result = measure.rise_fall(time, node, EDGE_ON, EDGE_OFF)
    assert result.rise == pytest.approx(tau * math.log(10), rel=0.005)
    assert result.fall == pytest.approx(tau * math.log(10), rel=0.005)
    assert result.ratio == pytest.approx(1.00, abs=0.01)
    assert result.low == pytest.approx(0.05, abs=1e-6)
    assert result.high == pytest.approx(0.35, abs=1e-6)


def test_square_law_triode_at_m_055():
    time, node = triode_node(0.55)
    result = measure.rise_fall(time, node, EDGE_ON, EDGE_OFF)
    assert result.ratio == pytest.approx(0.785, abs=0.01)

    # the integration also checks the closed forms, with a = 1 - vdss / vdd at vdd = 1.8 V
    period = lowz.normalisation_time(1.8, 150e-15, 50e-6)
    assert result.rise == pytest.approx(lowz.rise_time(0.55, 0.3) * period, rel=0.02)
    assert result.fall == pytest.approx(lowz.fall_time(0.55, 0.3) * period, rel=0.02)
    assert result.high == pytest.approx(lowz.high_level(0.55, 1.8, 0.3), rel=0.001)


def test_swapped_edges_raise():
    time, node = rc_node(1.5e-9)
    with pytest.raises(ValueError):
        measure.rise_fall(time, node, EDGE_OFF, EDGE_ON)


def test_inverted_node_raises():
    time, node = rc_node(1.5e-9)
    with pytest.raises(ValueError):
        measure.rise_fall(time, -node, EDGE_ON, EDGE_OFF)


def test_node_that_never_falls_raises():
    time, node = rc_node(1.5e-9)
    keep = time < EDGE_OFF + 1e-9
    with pytest.raises(ValueError, match="fall"):
        measure.rise_fall(time[keep], node[keep], EDGE_ON, EDGE_OFF)


def test_empty_window_raises():
    time, node = rc_node(1.5e-9)
    with pytest.raises(ValueError):
        measure.rise_fall(time[time < 20e-9], node[time < 20e-9], EDGE_ON, EDGE_OFF)
    with pytest.raises(ValueError):
        measure.rise_fall(time[time > 3e-9], node[time > 3e-9], EDGE_ON, EDGE_OFF)
    sparse = np.array([0.0, 1e-9, 40e-9, 45e-9])
    with pytest.raises(ValueError):
        measure.rise_fall(sparse, np.interp(sparse, time, node), EDGE_ON, EDGE_OFF)


# eye window

RATE = 250e6
PERIOD = 1 / RATE
FIRST_BIT = 2e-9


def nrz(bits, high, low, delay, edge=1e-12, step=10e-12):
    time = np.arange(0.0, FIRST_BIT + (len(bits) + 3) * PERIOD, step)
    levels = np.array([low] + [high if bit else low for bit in bits] + [low])
    boundaries = FIRST_BIT + delay + np.arange(len(bits) + 1) * PERIOD
    index = np.searchsorted(boundaries, time, side="right")
    wave = levels[index].astype(float)
    for number, boundary in enumerate(boundaries):
        near = np.abs(time - boundary) < edge / 2
        wave[near] = 0.5 * (levels[number] + levels[number + 1])
    return time, wave


@pytest.mark.parametrize("reference, opening", [(0.12, 0.12), (0.18, 0.12), (0.10, 0.10)])
def test_known_eye(reference, opening):
    bits = prbs.prbs7()
    delay = 1.2e-9
    time, signal = nrz(bits, 0.30, 0.0, delay)
    eye = measure.eye_window(time, signal, np.full_like(signal, reference), bits, RATE, FIRST_BIT)
    step = PERIOD / 200
    assert eye.opening == pytest.approx(opening, abs=1e-9)
    assert eye.centre == pytest.approx(delay + PERIOD / 2, abs=step)
    assert eye.width == pytest.approx(PERIOD, abs=2 * step)


def test_inverted_eye_raises():
    bits = prbs.prbs7()
    time, signal = nrz(bits, 0.0, 0.30, 1.2e-9)
    with pytest.raises(ValueError, match="closed"):
        measure.eye_window(time, signal, np.full_like(signal, 0.15), bits, RATE, FIRST_BIT)


def test_eye_needs_the_whole_pattern():
    bits = prbs.prbs7()
    time, signal = nrz(bits, 0.30, 0.0, 1.2e-9)
    keep = time < FIRST_BIT + 120 * PERIOD
    with pytest.raises(ValueError, match="outside"):
        measure.eye_window(time[keep], signal[keep], np.full(keep.sum(), 0.15), bits, RATE, FIRST_BIT)


@pytest.mark.parametrize("worst, centre, opening", [
    ([0.05, 0.1, 0.1, 0.1, 0.02, 0.2, 0.19, -0.1], 5.5, 0.2),
    ([-0.1, 0.19, 0.2, 0.02, 0.1, 0.1, 0.1, 0.05], 1.5, 0.2),
    ([0.1, 0.3, 0.28, 0.27, 0.26, 0.5, 0.2, 0.4], 5.0, 0.5),
    ([0.4, 0.2, 0.5, 0.26, 0.27, 0.28, 0.3, 0.1], 2.0, 0.5),
])
def test_window_picks_largest_in_either_order(worst, centre, opening):
    eye = measure.window(np.arange(len(worst), dtype=float), worst)
    assert eye.opening == opening
    assert eye.centre == centre


def test_window_stops_at_ninety_percent():
    worst = [-0.2, 0.089, 0.091, 0.1, 0.095, 0.0891, -0.5]
    eye = measure.window(np.arange(7.0), worst)
    assert (eye.width, eye.centre, eye.peak) == (2.0, 3.0, 3.0)


def test_closed_window_raises():
    with pytest.raises(ValueError):
        measure.window(np.arange(3.0), [-0.3, -0.1, -0.2])
    with pytest.raises(ValueError):
        measure.window(np.arange(0.0), [])


# bit errors

def dout_wave(bits, latency, vdd=1.8, offset=1e-9, extra=3):
    decisions = np.array([0] * latency + list(bits) + [0] * extra)
    edges = FIRST_BIT + np.arange(len(decisions)) * PERIOD
    time = np.arange(0.0, edges[-1] + PERIOD, 20e-12)
    index = np.searchsorted(edges, time, side="right") - 1
    wave = np.where((index >= 0) & (decisions[np.clip(index, 0, None)] == 1), vdd, 0.0)
    return time, wave, edges + offset


def test_sample_times():
    assert measure.sample_times(2e-9, 250e6, 3, 1e-9) == pytest.approx([3e-9, 7e-9, 11e-9], abs=1e-18)


def test_no_errors_at_the_right_latency():
    bits = prbs.prbs7()
    time, wave, samples = dout_wave(bits, latency=2)
    result = measure.bit_errors(time, wave, samples, bits, latency=2, vdd=1.8)
    assert result.errors == 0
    assert result.decided == bits


def test_wrong_latency_counts_errors():
    bits = prbs.prbs7()
    time, wave, samples = dout_wave(bits, latency=2)
    assert measure.bit_errors(time, wave, samples, bits, latency=1, vdd=1.8).errors > 20
    assert measure.bit_errors(time, wave, samples, bits, latency=3, vdd=1.8).errors > 20


def test_one_flipped_bit_and_threshold():
    bits = prbs.prbs7()
    time, wave, samples = dout_wave(bits, latency=2)
    flipped = list(bits)
    flipped[40] ^= 1
    result = measure.bit_errors(time, wave, samples, flipped, latency=2, vdd=1.8)
    assert (result.errors, result.wrong) == (1, [40])

    levels = np.array([0.95, 0.85, 0.95, 0.85])
    times = np.arange(4.0)
    result = measure.bit_errors(times, levels, times, [1, 0, 1, 0], latency=0, vdd=1.8)
    assert result.errors == 0
    result = measure.bit_errors(times, levels, times, [1, 0, 1, 0], latency=0, vdd=2.0)
    assert result.errors == 2


def test_missing_samples_raise():
    bits = prbs.prbs7()
    time, wave, samples = dout_wave(bits, latency=2)
    with pytest.raises(ValueError):
        measure.bit_errors(time, wave, samples[:128], bits, latency=2, vdd=1.8)
    keep = time < samples[128]
    with pytest.raises(ValueError):
        measure.bit_errors(time[keep], wave[keep], samples, bits, latency=2, vdd=1.8)
    with pytest.raises(ValueError):
        measure.bit_errors(time, wave, samples, bits, latency=2.0, vdd=1.8)


# supply power

def test_power_of_constant_and_ramp():
    time = np.linspace(0.0, 10e-9, 101)
    assert measure.supply_power(time, np.full_like(time, -100e-6), 1.8, 2e-9, 8e-9) == pytest.approx(180e-6)
    ramp = -200e-6 * time / 10e-9
    assert measure.supply_power(time, ramp, 1.8, 0.0, 10e-9) == pytest.approx(180e-6)
    assert measure.supply_power(time, ramp, 1.8, 0.0, 5e-9) == pytest.approx(90e-6)
    assert measure.supply_power(time, ramp, 1.8, 2.55e-9, 7.45e-9) == pytest.approx(180e-6)


def test_power_sign_follows_ngspice():
    time = np.linspace(0.0, 10e-9, 11)
    assert measure.supply_power(time, np.full_like(time, 100e-6), 1.8, 0.0, 10e-9) == pytest.approx(-180e-6)


def test_power_window_raises():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full_like(time, -1e-6)
    with pytest.raises(ValueError):
        measure.supply_power(time, current, 1.8, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.supply_power(time, current, 1.8, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.supply_power(time, current[:-1], 1.8, 0.0, 5e-9)


# clock edges

def test_rising_crossings_interpolate_and_skip_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 2.0])
    assert measure.rising_crossings(time, clock, 0.5) == pytest.approx([0.5, 4.25])


def test_rising_crossings_of_flat_line_raise():
    with pytest.raises(ValueError):
        measure.rising_crossings(np.array([0.0, 1.0]), np.array([0.2, 0.2]), 0.5)


# calibration codes

def test_majority_of_three():
    assert measure.majority([1, 0, 1]) == 1
    assert measure.majority([0, 1, 0]) == 0
    with pytest.raises(ValueError):
        measure.majority([1, 0])
    with pytest.raises(ValueError):
        measure.majority([1, 2, 0])


def test_sweep_code_is_last_low_code():
    decisions = [0] * 13 + [1] * 19
    assert measure.sweep_code(decisions) == 12
    assert measure.sweep_code([1] * 32) == 0
    assert measure.sweep_code([0] * 32) == 31


def test_sweep_code_takes_first_change():
    decisions = [0] * 10 + [1] + [0] * 3 + [1] * 18
    assert measure.sweep_code(decisions) == 9


def test_sweep_code_needs_every_code():
    with pytest.raises(ValueError):
        measure.sweep_code([0] * 31)
    with pytest.raises(ValueError):
        measure.sweep_code([0] * 31 + [3])


def test_code_error_drops_sign_in_both_orders():
    assert measure.code_error(12, 15) == 3
    assert measure.code_error(15, 12) == 3
    assert measure.code_error(7, 7) == 0


def test_code_error_needs_both_codes():
    with pytest.raises(ValueError):
        measure.code_error(None, 12)
    with pytest.raises(ValueError):
        measure.code_error(12, 32)


# decision time
def regenerating(start, tau, sign, vdd=1.8, step=1e-12, stop=3e-9):
    time = np.arange(0, stop, step)
    growth = np.where(time > start, 1e-3 * np.exp((time - start) / tau), 0.0)
    difference = sign * np.minimum(growth, vdd)
    return time, difference / 2 + vdd / 2, -difference / 2 + vdd / 2


def test_decision_time_of_exponential_growth():
    # 1 mV growing with 50 ps reaches 0.9 V after 50 ps * ln(900)
    time, outp, outn = regenerating(0.5e-9, 50e-12, 1)
    expected = 0.5e-9 + 50e-12 * math.log(900) - 0.2e-9
    assert measure.decision_time(time, outp, outn, 0.2e-9, 0.9, 1, 2e-9) == pytest.approx(expected, abs=2e-12)


def test_decision_time_of_a_low_decision():
    time, outp, outn = regenerating(0.5e-9, 100e-12, -1)
    expected = 0.5e-9 + 100e-12 * math.log(900)
    assert measure.decision_time(time, outp, outn, 0.0, 0.9, -1, 2e-9) == pytest.approx(expected, abs=2e-12)


def test_decision_the_wrong_way_or_late_is_infinite():
    time, outp, outn = regenerating(0.5e-9, 50e-12, 1)
    assert measure.decision_time(time, outp, outn, 0.0, 0.9, -1, 2e-9) == math.inf
    assert measure.decision_time(time, outp, outn, 0.0, 0.9, 1, 0.6e-9) == math.inf


def test_decision_time_bad_arguments_raise():
    time, outp, outn = regenerating(0.5e-9, 50e-12, 1)
    with pytest.raises(ValueError):
        measure.decision_time(time, outp, outn, 0.0, 0.9, 0, 2e-9)
    with pytest.raises(ValueError):
        measure.decision_time(time, outp, outn, 1e-9, 0.9, 1, 0.5e-9)
    with pytest.raises(ValueError):
        measure.decision_time(time, outp, outn[:-1], 0.0, 0.9, 1, 2e-9)


# one named value from a log

def test_logged_value_known_answer():
    log = "idsat = 0.000193934\nrise_ns = 0.9482\nrise_ns_extra = 7\n"
    assert measure.logged_value(log, "rise_ns") == pytest.approx(0.9482)
    assert measure.logged_value(log, "idsat") == pytest.approx(1.93934e-4)


def test_logged_value_missing_doubled_or_garbled_fails():
    with pytest.raises(ValueError, match="found 0"):
        measure.logged_value("fall_ns = 0.85\n", "rise_ns")
    with pytest.raises(ValueError, match="found 2"):
        measure.logged_value("rise_ns = 0.9\nrise_ns = 1.0\n", "rise_ns")
    with pytest.raises(ValueError, match="not a number"):
        measure.logged_value("rise_ns = 0.9ns\n", "rise_ns")
