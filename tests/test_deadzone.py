import math

import numpy as np
import pytest

from gaylux import deadzone

VDD = 1.8
STEP = 5e-12


def clock_and_q(q_edges, stop=16e-9, period=4e-9):
    """A clock rising at 2, 6, 10 and 14 ns, and a Q that moves at the given (time, level) pairs."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - period / 2, period)
    clock = np.where(time < period / 2, 0.0, np.interp(phase, [0, 50e-12, period / 2, period / 2 + 50e-12, period],
                                                        [0, VDD, VDD, 0, 0]))
    q = np.zeros_like(time)
    for when, level in q_edges:
        q = np.where(time >= when, level, q)
    return time, q, clock


# Q before each rising edge

def test_reads_q_before_each_rising_edge():
    # Q rises in the first high phase, and falls in the low phase ahead of the fourth edge
    time, q, clock = clock_and_q([(2.8e-9, VDD), (13.0e-9, 0.0)])
    edges, bits = deadzone.bits_before_edges(time, q, clock, VDD)
    assert edges == pytest.approx([2.025e-9, 6.025e-9, 10.025e-9, 14.025e-9], abs=1e-12)
    assert bits == [0, 1, 1, 0]


def test_q_between_the_rails_reads_none():
    time, q, clock = clock_and_q([(2.8e-9, VDD), (7.0e-9, 0.6 * VDD)])
    _, bits = deadzone.bits_before_edges(time, q, clock, VDD)
    assert bits == [0, 1, None, None]


def test_missing_or_garbled_waveforms_fail():
    time, q, clock = clock_and_q([(2.8e-9, VDD)])
    with pytest.raises(ValueError):
        deadzone.bits_before_edges(time, q, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        deadzone.bits_before_edges(time, q[:-1], clock, VDD)
    garbled = q.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        deadzone.bits_before_edges(time, garbled, clock, VDD)
    with pytest.raises(ValueError):
        deadzone.bits_before_edges(time, q, clock, 0.0)


def test_cycles_pair_each_input_with_q_either_side():
    found = deadzone.cycles([-10e-3, -10e-3, 5e-6], [1, 0, 0, 1])
    assert [(cycle.input, cycle.before, cycle.after) for cycle in found] == [
        (-10e-3, 1, 0), (-10e-3, 0, 0), (5e-6, 0, 1)]
    with pytest.raises(ValueError):
        deadzone.cycles([-10e-3, 5e-6], [0, 0, 1, 1])
    with pytest.raises(ValueError):
        deadzone.cycles([5e-6], [0, 2])


# threshold searches against a latch with known thresholds

def run(search, moves):
    while not search.done:
        search.record(moves(search.trial))
    return search


@pytest.mark.parametrize("up, down", [(12.3e-6, -4.1e-6), (4.1e-6, -12.3e-6)])
def test_search_brackets_each_threshold(up, down):
    high = run(deadzone.ThresholdSearch(1), lambda value: value >= up)
    low = run(deadzone.ThresholdSearch(-1), lambda value: value <= down)
    for search, threshold in ((high, up), (low, down)):
        assert search.stage == "converged"
        assert search.trials == 12
        assert abs(search.moved_at - search.stayed_at) <= 5e-6 + 1e-15
        assert min(search.stayed_at, search.moved_at) <= threshold <= max(search.stayed_at, search.moved_at)

    # the brackets lie on a 5 uV grid about the balance point
    assert high.moved_at == pytest.approx(math.ceil(up / 5e-6) * 5e-6, abs=1e-12)
    assert low.moved_at == pytest.approx(math.floor(down / 5e-6) * 5e-6, abs=1e-12)
    band = deadzone.width(high.moved_at, low.moved_at, high.stayed_at, low.stayed_at)
    assert band == pytest.approx(20e-6, abs=1e-12)


def test_width_of_a_dead_zone():
    # Q kept low up to 10 uV and set high at 15 uV; kept high down to 0 and set low at -5 uV
    assert deadzone.width(15e-6, -5e-6, 10e-6, 0.0) == pytest.approx(20e-6)
    assert deadzone.width(40e-6, -5e-6, 35e-6, 0.0) == pytest.approx(45e-6)
    assert deadzone.width(15e-6, -30e-6, 10e-6, -25e-6) == pytest.approx(45e-6)


def test_width_of_a_band_where_q_toggles():
    # set low after a high bit at inputs above those that set it high after a low bit
    assert deadzone.width(15e-6, 105e-6, 10e-6, 110e-6) == pytest.approx(100e-6)
    assert deadzone.width(-95e-6, -5e-6, -100e-6, 0.0) == pytest.approx(100e-6)


def test_width_refuses_swapped_or_missing_ends():
    with pytest.raises(ValueError):
        deadzone.width(-5e-6, 15e-6, 0.0, 10e-6)
    with pytest.raises(ValueError):
        deadzone.width(10e-6, -5e-6, 15e-6, 0.0)
    with pytest.raises(ValueError):
        deadzone.width(None, -5e-6, 10e-6, 0.0)
    with pytest.raises(ValueError):
        deadzone.width(15e-6, float("nan"), 10e-6, 0.0)


def test_outer_end_widens_by_doubling():
    search = run(deadzone.ThresholdSearch(1), lambda value: value >= 7e-3)
    assert search.stage == "converged"
    assert search.trials == 3 + 10
    assert search.stayed_at < 7e-3 <= search.moved_at <= search.stayed_at + 5e-6


def test_inner_end_widens_by_doubling():
    search = run(deadzone.ThresholdSearch(-1), lambda value: value <= 3e-3)
    assert search.stage == "converged"
    assert search.moved_at <= 3e-3 < search.stayed_at <= search.moved_at + 5e-6


def test_slow_latch_ends_beyond_the_limit():
    tried = []

    def moves(value):
        tried.append(value)
        return value >= 25e-3

    search = run(deadzone.ThresholdSearch(1), moves)
    assert search.stage == "beyond"
    assert tried == pytest.approx([2.56e-3, 5.12e-3, 10.24e-3, 20e-3])
    with pytest.raises(ValueError):
        search.moved_at


def test_move_against_the_input_fails():
    search = deadzone.ThresholdSearch(1)
    with pytest.raises(ValueError):
        run(search, lambda value: value >= -30e-3)


def test_garbled_outcomes_and_ended_searches_fail():
    with pytest.raises(ValueError):
        deadzone.ThresholdSearch(0)
    search = deadzone.ThresholdSearch(1)
    with pytest.raises(ValueError):
        search.record(1)
    search.unprepared()
    assert search.done
    with pytest.raises(ValueError):
        search.trial
    with pytest.raises(ValueError):
        search.record(True)


# least dead zone when a search ends without a bracket

def test_lower_bound_from_inputs_that_left_q_alone():
    seen = deadzone.cycles([20e-3, 25e-3, -5e-3, -12e-3], [0, 0, 1, 1, 0])
    # 20 mV left Q low and -5 mV left it high; the two moves tell nothing
    assert deadzone.lower_bound(seen) == pytest.approx(25e-3)
    flipped = deadzone.cycles([-5e-3, 20e-3], [1, 1, 1])
    assert deadzone.lower_bound(flipped) == pytest.approx(5e-3)


def test_lower_bound_starts_at_the_balance_point():
    assert deadzone.lower_bound(deadzone.cycles([20e-3], [0, 0])) == pytest.approx(20e-3)
    with pytest.raises(ValueError):
        deadzone.lower_bound([deadzone.Cycle(float("nan"), 0, 0)])


def test_lower_bound_needs_a_held_bit():
    # Q kept low at a negative input, and a reading between the rails, bound nothing
    with pytest.raises(ValueError):
        deadzone.lower_bound(deadzone.cycles([-3e-3, 4e-3], [0, 0, None]))
    with pytest.raises(ValueError):
        deadzone.lower_bound(deadzone.cycles([2e-3, -2e-3], [None, None, None]))
    with pytest.raises(ValueError):
        deadzone.lower_bound([])


# balance level and the SR latch's switching point

def test_balance_level_is_the_losing_output_peak():
    time = np.arange(0.0, 4e-9, STEP)
    rise = np.clip((time - 1e-9) / 0.5e-9, 0, 1) * 0.8
    split = np.clip((time - 1.6e-9) / 0.2e-9, 0, 1)
    winner = rise + split * (VDD - 0.8)
    loser = rise * (1 - split)
    # a glitch on both outputs after the window must not count
    late = np.where(time > 3.5e-9, 1.2, 0.0)
    outp, outn = winner + late, loser + late
    assert deadzone.balance_level(time, outp, outn, 1e-9, 3e-9) == pytest.approx(0.8, abs=1e-3)
    assert deadzone.balance_level(time, outn, outp, 1e-9, 3e-9) == pytest.approx(0.8, abs=1e-3)
    assert deadzone.balance_level(time, outp, outn, 1e-9, 3.9e-9) == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(ValueError):
        deadzone.balance_level(time, outp, outn, 3e-9, 1e-9)
    with pytest.raises(ValueError):
        deadzone.balance_level(time, outp, outn, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        deadzone.balance_level(time, outp[:-1], outn, 1e-9, 3e-9)


def test_switching_point_of_an_inverter():
    sweep = np.arange(0.0, VDD + 1e-9, 7e-3)
    output = np.interp(sweep, [0.0, 0.8, 1.04, VDD], [VDD, VDD, 0.0, 0.0])
    assert deadzone.switching_point(sweep, output, VDD / 2) == pytest.approx(0.92, abs=1e-6)
    assert deadzone.switching_point(sweep, output, VDD / 4) == pytest.approx(0.98, abs=1e-6)
    with pytest.raises(ValueError):
        deadzone.switching_point(sweep, VDD - output, VDD / 2)
    with pytest.raises(ValueError):
        deadzone.switching_point(sweep, np.where(sweep > 1.5, VDD, output), VDD / 2)
    garbled = output.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        deadzone.switching_point(sweep, garbled, VDD / 2)


# the shared driver of both threshold searches, against a latch with a fixed band
def test_run_searches_finds_both_thresholds():
    searches = {1: deadzone.ThresholdSearch(1), -1: deadzone.ThresholdSearch(-1)}
    seen = []

    def trial(direction, warmup, drive):
        seen.append((direction, warmup))
        before = 1 if warmup > 0 else 0
        after = 1 if drive > 40e-6 else 0 if drive < -25e-6 else before
        return before, after

    deadzone.run_searches(searches, 10e-3, trial)
    assert {stage.stage for stage in searches.values()} == {"converged"}
    assert searches[1].moved_at == pytest.approx(40e-6, abs=6e-6)
    assert searches[-1].moved_at == pytest.approx(-25e-6, abs=6e-6)
    assert {(direction, warmup) for direction, warmup in seen} == {(1, -10e-3), (-1, 10e-3)}


def test_run_searches_stops_on_q_between_the_rails():
    with pytest.raises(ValueError, match="between the rails"):
        deadzone.run_searches({1: deadzone.ThresholdSearch(1)}, 10e-3, lambda direction, warmup, drive: (None, 1))


def test_run_searches_marks_an_unprepared_search():
    search = deadzone.ThresholdSearch(1)
    deadzone.run_searches({1: search}, 10e-3, lambda direction, warmup, drive: (1, 1))
    assert search.stage == "unprepared"
