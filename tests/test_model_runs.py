import argparse
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gaylux import prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_runs = load("model_runs", "benches/model_runs.py")
plots = load("plots", "doc/plots.py")

PARAMETERS = {"OFFSET_LIT": -6.592e-3, "TRIM_SCALE": 0.7116, "TRIM_UNIT": 0.0186}


# prbs15

def test_prbs15_period_and_weight():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:100] != bits[127:227]


def test_prbs15_seed_leads_and_recurrence():
    bits = prbs.prbs15(200)
    assert bits[:15] == [1] * 15
    assert bits[15:30] == [0] * 14 + [1]
    for n in range(15, 200):
        assert bits[n] == bits[n - 14] ^ bits[n - 15]


def test_prbs15_bad_seed():
    with pytest.raises(ValueError):
        prbs.prbs15(seed=0)
    with pytest.raises(ValueError):
        prbs.prbs15(seed=1 << 15)


# phase sweep and bathtub width

def test_phase_offsets_about_the_centre():
    assert model_runs.phase_offsets(4, 4e-9) == pytest.approx([-2e-9, -1e-9, 0.0, 1e-9], abs=1e-21)
    offsets = model_runs.phase_offsets(32, 4e-9)
    assert len(offsets) == 32 and 0.0 in offsets
    assert offsets[1] - offsets[0] == pytest.approx(0.125e-9)


def test_phase_offsets_bad():
    for count, period in ((3, 4e-9), (0, 4e-9), (4, 0.0)):
        with pytest.raises(ValueError):
            model_runs.phase_offsets(count, period)


def test_width_picks_the_longer_run_in_either_order():
    errors = [1, 0, 0, 0, 2, 0, 0, 1]
    assert model_runs.zero_error_width(errors, 8e-9) == pytest.approx(3e-9)
    assert model_runs.zero_error_width(errors[::-1], 8e-9) == pytest.approx(3e-9)
    assert model_runs.zero_error_width([1, 0, 0, 2, 0, 0, 0, 0], 8e-9) == pytest.approx(4e-9)
    assert model_runs.zero_error_width([0, 0, 0, 0, 2, 0, 0, 1], 8e-9) == pytest.approx(4e-9)


def test_width_wraps_round_the_bit():
    assert model_runs.zero_error_width([0, 0, 1, 0, 0, 1, 0, 0], 8e-9) == pytest.approx(4e-9)


def test_width_all_open_and_all_closed():
    assert model_runs.zero_error_width([0] * 8, 4e-9) == pytest.approx(4e-9)
    assert model_runs.zero_error_width([3] * 8, 4e-9) == 0.0


def test_width_bad_counts():
    for errors in ([0, -1, 0, 0], [0, 0.5, 0, 0], [0, float("nan"), 0, 0], [0]):
        with pytest.raises(ValueError):
            model_runs.zero_error_width(errors, 4e-9)


# gaussian estimate past underflow

def test_log_rate_known_answers():
    assert model_runs.log10_gaussian_error_rate([3e-3], 1e-3) == pytest.approx(-2.869699, abs=1e-5)
    assert model_runs.log10_gaussian_error_rate([-3e-3], 1e-3) == pytest.approx(math.log10(1 - 1.349898e-3),
                                                                                 abs=1e-7)
    assert model_runs.log10_gaussian_error_rate([40e-3], 1e-3) == pytest.approx(-349.437006, abs=1e-5)


def test_log_rate_series_meets_erfc():
    for x in (20.0, 25.0, 30.0, 35.0):
        exact = math.log10(0.5 * math.erfc(x / math.sqrt(2)))
        assert model_runs.log10_gaussian_error_rate([x * 1e-3], 1e-3) == pytest.approx(exact, abs=1e-7)


def test_log_rate_is_a_mean_in_either_order():
    half = math.log10(0.5 * 1.3498980e-3)
    assert model_runs.log10_gaussian_error_rate([3e-3, 30e-3], 1e-3) == pytest.approx(half, abs=1e-6)
    assert model_runs.log10_gaussian_error_rate([30e-3, 3e-3], 1e-3) == pytest.approx(half, abs=1e-6)


def test_log_rate_bad_input():
    with pytest.raises(ValueError):
        model_runs.log10_gaussian_error_rate([], 1e-3)
    with pytest.raises(ValueError):
        model_runs.log10_gaussian_error_rate([float("nan")], 1e-3)
    with pytest.raises(ValueError):
        model_runs.log10_gaussian_error_rate([1e-3], 0.0)


# trips and margins at a held code

def test_held_trip_known_answer():
    shift = 0.7116 * 0.0186 * 0.25 / (2 + 0.0186 * 32.25)
    assert model_runs.held_trip(PARAMETERS, 16) == pytest.approx(-6.592e-3 - shift, rel=1e-9)
    assert model_runs.held_trip(PARAMETERS, 16, 2e-3) == pytest.approx(-4.592e-3 - shift, rel=1e-9)
    shift = 0.7116 * 0.0186 * 0.75 / (2 + 0.0186 * 32.75)
    assert model_runs.held_trip(PARAMETERS, 16.5) == pytest.approx(-6.592e-3 - shift, rel=1e-9)
    assert model_runs.held_trip(PARAMETERS, 0) > 75e-3 > -75e-3 > model_runs.held_trip(PARAMETERS, 31)


def test_margins_follow_the_code_with_the_bit():
    step = model_runs.held_trip(PARAMETERS, 16) - model_runs.held_trip(PARAMETERS, 17)
    assert step > 0
    moved = model_runs.margins_at_code([10e-3, 20e-3], [1, 0], PARAMETERS, 16, 17)
    assert moved == pytest.approx([10e-3 + step, 20e-3 - step])
    back = model_runs.margins_at_code(moved, [1, 0], PARAMETERS, 17, 16)
    assert back == pytest.approx([10e-3, 20e-3])


def test_ber_text():
    assert model_runs.ber_text(-2.0) == "1.0e-2"
    assert model_runs.ber_text(math.log10(3.7e-9)) == "3.7e-9"
    assert model_runs.ber_text(-12.00001) == "1.0e-12"


def test_ber_text_floor():
    assert model_runs.ber_text(-39.99) == "1.0e-40"
    assert model_runs.ber_text(-40.0) == "1.0e-40"
    assert model_runs.ber_text(-40.01) == "< 1e-40"
    assert model_runs.ber_text(-5791.13) == "< 1e-40"
    for bad in (float("nan"), float("-inf")):
        with pytest.raises(ValueError):
            model_runs.ber_text(bad)


# sensitivity

def log10_q(x):
    return math.log10(0.5 * math.erfc(x / math.sqrt(2)))


def test_equivalent_q_known_answers():
    assert model_runs.equivalent_q(-12.0) == pytest.approx(7.0345, abs=1e-4)
    assert model_runs.equivalent_q(math.log10(0.5)) == pytest.approx(0.0, abs=1e-9)
    assert model_runs.equivalent_q(math.log10(0.9)) == pytest.approx(-1.28155, abs=1e-5)
    assert model_runs.equivalent_q(log10_q(30.0)) == pytest.approx(30.0, abs=1e-6)
    assert model_runs.equivalent_q(model_runs.log10_gaussian_error_rate([163.27e-3], 1e-3)) == pytest.approx(163.27)
    for bad in (float("nan"), 0.5):
        with pytest.raises(ValueError):
            model_runs.equivalent_q(bad)


def test_crossing_known_answer_in_either_order():
    currents = [1e-6, 2e-6, 4e-6]
    rates = [log10_q(2.0), log10_q(6.0), log10_q(10.0)]
    expected = 2e-6 + (7.034484 - 6.0) / 4.0 * 2e-6
    for order in (slice(None), slice(None, None, -1)):
        where, current = model_runs.crossing_current(currents[order], rates[order])
        assert where == "at"
        assert current == pytest.approx(expected, rel=1e-6)


def test_crossing_takes_the_highest_current_still_at_the_target():
    currents = [1e-6, 2e-6, 3e-6, 4e-6]
    rates = [log10_q(2.0), log10_q(7.5), log10_q(6.5), log10_q(9.0)]
    expected = 3e-6 + (7.034484 - 6.5) / 2.5 * 1e-6
    for order in (slice(None), slice(None, None, -1)):
        assert model_runs.crossing_current(currents[order], rates[order]) == ("at", pytest.approx(expected, rel=1e-6))


def test_crossing_outside_the_sweep():
    assert model_runs.crossing_current([1e-6, 2e-6], [-13.0, -20.0]) == ("below", 1e-6)
    assert model_runs.crossing_current([1e-6, 2e-6], [-3.0, -12.0]) == ("above", 2e-6)
    assert model_runs.crossing_current([2e-6, 1e-6], [-12.0, -3.0]) == ("above", 2e-6)


def test_crossing_bad_input():
    for currents, rates in (([1e-6, 2e-6], [-3.0]), ([1e-6], [-3.0]), ([1e-6, 2e-6], [-3.0, float("nan")]),
                            ([0.0, 2e-6], [-3.0, -20.0]), ([2e-6, 2e-6], [-3.0, -20.0])):
        with pytest.raises(ValueError):
            model_runs.crossing_current(currents, rates)


def test_crossing_text():
    assert model_runs.crossing_text(("at", 2.1435e-6)) == "2.14"
    assert model_runs.crossing_text(("below", 1e-6)) == "< 1"
    assert model_runs.crossing_text(("above", 20e-6)) == "> 20"


def sweep_entry(corner, current, log10_rate, margin, noise=400e-6, errors=0):
    return {"corner": corner, "current_a": current, "pattern": "prbs7x8", "status": "done", "bits": 1016,
            "errors": errors, "code": 14, "ber_bound": 2.949e-3 if errors == 0 else None,
            "log10_gaussian_ber": log10_rate, "least_margin_v": margin, "least_margin_sigma": margin / noise}


def test_crossings_need_a_whole_sweep():
    entries = [sweep_entry("tt_025C_1v80", 1e-6, -2.0, 1e-3), sweep_entry("tt_025C_1v80", 2e-6, -10.0, 2.6e-3),
               sweep_entry("tt_025C_1v80", 4e-6, -30.0, 4.6e-3),
               sweep_entry("ss_105C_1v62", 1e-6, -2.0, 1e-3),
               {"corner": "ss_105C_1v62", "current_a": 2e-6, "status": "failed", "reason": "vvp timed out"}]
    failed = []
    found = model_runs.crossings(entries, failed)
    expected = model_runs.crossing_current([1e-6, 2e-6, 4e-6], [-2.0, -10.0, -30.0])[1]
    assert 2e-6 < expected < 4e-6
    assert found["tt_025C_1v80"] == {"status": "done", "where": "at", "current_a": pytest.approx(expected)}
    assert found["ss_105C_1v62"]["status"] == "failed"
    assert found["ff_n40C_1v98"]["status"] == "failed"
    assert failed == []


def test_sensitivity_tables_known_answer():
    entries = [sweep_entry("tt_025C_1v80", 1e-6, math.log10(2.3e-3), 1.16e-3, errors=3),
               sweep_entry("tt_025C_1v80", 1.5e-6, -40.01, 5.0e-3),
               {"corner": "tt_025C_1v80", "current_a": 2e-6, "pattern": "prbs7x8", "status": "failed",
                "reason": "vvp timed out"}]
    found = {"tt_025C_1v80": {"status": "done", "where": "at", "current_a": 2.1435e-6},
             "ss_105C_1v62": {"status": "done", "where": "above", "current_a": 20e-6},
             "ff_n40C_1v98": {"status": "failed", "reason": "the sweep is incomplete"}}
    lines = model_runs.sensitivity_tables(entries, found)
    assert lines[2:5] == ["| tt_025C_1v80 | 2.14 |", "| ss_105C_1v62 | > 20 |",
                          "| ff_n40C_1v98 | failed: the sweep is incomplete |"]
    assert lines[-3] == "| tt_025C_1v80 | 1 | 1016 | 3 | 14 | - | 2.3e-3 | 1.16 | 2.9 |"
    assert lines[-2] == "| tt_025C_1v80 | 1.5 | 1016 | 0 | 14 | 2.95e-03 | < 1e-40 | 5.00 | 12.5 |"
    assert lines[-1].startswith("| tt_025C_1v80 | 2 | failed: vvp timed out |")
    assert all(line.count("|") == lines[-3].count("|") for line in lines[6:])


def test_workers_option():
    assert model_runs.workers("6") == 6
    for bad in ("0", "-2", "six", "2.5"):
        with pytest.raises(argparse.ArgumentTypeError):
            model_runs.workers(bad)


# readers

def test_read_noise_known_answer():
    assert model_runs.read_noise(CASES / "model_runs_command_known.log") == pytest.approx(431.3e-6)


@pytest.mark.parametrize("name", ["model_runs_command_nonoise.log", "model_runs_command_twice.log",
                                  "model_runs_command_garbled.log", "model_runs_command_unit.log",
                                  "model_runs_command_stale.log"])
def test_read_noise_bad(name):
    with pytest.raises(ValueError):
        model_runs.read_noise(CASES / name)


def test_read_noise_missing(tmp_path):
    with pytest.raises(OSError):
        model_runs.read_noise(tmp_path / "command.log")


def test_read_offsets_known_answer():
    offsets = model_runs.read_offsets(CASES / "model_runs_values_known.csv")
    assert sorted(offsets) == ["ss_105C_1v62", "tt_025C_1v80"]
    assert sorted(offsets["tt_025C_1v80"]) == [1, 2]
    assert offsets["tt_025C_1v80"][1]["untrimmed"] == pytest.approx(-5.46666e-3)
    assert offsets["tt_025C_1v80"][2]["trimmed"] == pytest.approx(0.154593e-3)
    assert offsets["ss_105C_1v62"][1] == {"untrimmed": pytest.approx(16.723e-3), "trimmed": pytest.approx(-1.5e-3)}


@pytest.mark.parametrize("name", ["model_runs_values_garbled.csv", "model_runs_values_unpaired.csv",
                                  "model_runs_values_twice.csv", "model_runs_command_known.log"])
def test_read_offsets_bad(name):
    with pytest.raises(ValueError):
        model_runs.read_offsets(CASES / name)


def test_read_offsets_missing(tmp_path):
    with pytest.raises(OSError):
        model_runs.read_offsets(tmp_path / "values.csv")


def test_read_offset_code_known_answer():
    assert model_runs.read_offset_code(CASES / "model_runs_offset_known.log") == 15.5


@pytest.mark.parametrize("name", ["model_runs_offset_twice.log", "model_runs_offset_garbled.log",
                                  "model_runs_offset_range.log", "model_runs_command_known.log",
                                  "model_runs_offset_nohalf.log", "model_runs_offset_half_range.log"])
def test_read_offset_code_bad(name):
    with pytest.raises(ValueError):
        model_runs.read_offset_code(CASES / name)


def test_read_offset_code_missing(tmp_path):
    with pytest.raises(OSError):
        model_runs.read_offset_code(tmp_path / "run.log")


def test_largest_apart_keeps_the_sign_in_either_order():
    assert model_runs.largest_apart([1.0, 2.0, -3.0], [0.5, 1.0, 1.0]) == pytest.approx(-4.0)
    assert model_runs.largest_apart([-3.0, 2.0, 1.0], [1.0, 1.0, 0.5]) == pytest.approx(-4.0)
    assert model_runs.largest_apart([5.0, 0.0], [0.0, 1.0]) == pytest.approx(5.0)
    assert model_runs.largest_apart([0.0, 5.0], [1.0, 0.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        model_runs.largest_apart([1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        model_runs.largest_apart([], [])


def test_held_code_known_answer():
    assert model_runs.held_code(CASES / "model_runs_cal_done.txt") == 14.5


@pytest.mark.parametrize("name", ["model_runs_cal_open.txt", "model_runs_cal_garbled.txt",
                                  "model_runs_cal_quarter_low.txt"])
def test_held_code_bad(name):
    with pytest.raises(ValueError):
        model_runs.held_code(CASES / name)


def test_read_trip_sweep_known_answer():
    trips = plots.read_trip_sweep(CASES / "model_runs_tripsweep_known.log")
    assert len(trips) == 32
    assert trips[0] == pytest.approx(50.25)
    assert trips[31] == pytest.approx(50.25 - 3.25 * 31)


@pytest.mark.parametrize("name", ["model_runs_tripsweep_missing.log", "model_runs_tripsweep_garbled.log",
                                  "model_runs_tripsweep_twice.log", "model_runs_command_known.log",
                                  "no_such_run.log"])
def test_read_trip_sweep_bad(name):
    with pytest.raises(plots.PlotError):
        plots.read_trip_sweep(CASES / name)


def test_read_pulse_known_answer():
    height, on, off = plots.read_pulse(CASES / "model_runs_frontend_known.sp")
    assert height == pytest.approx(50e-6)
    assert on == pytest.approx(5e-9, abs=1e-15)
    assert off == pytest.approx(35e-9, abs=1e-15)


@pytest.mark.parametrize("name", ["model_runs_frontend_garbled.sp", "model_runs_frontend_nopulse.sp",
                                  "no_such_deck.sp"])
def test_read_pulse_bad(name):
    with pytest.raises(plots.PlotError):
        plots.read_pulse(CASES / name)


# eye folding

def test_fold_known_answer():
    time = np.arange(11.0)
    traces = plots.fold(time, 10 * time, 1.0, 2.0, 3)
    assert len(traces) == 3
    assert traces[0][:, 0] == pytest.approx([0, 1, 2, 3, 4])
    assert traces[0][:, 1] == pytest.approx([10, 20, 30, 40, 50])
    assert traces[2][:, 1] == pytest.approx([50, 60, 70, 80, 90])


def test_fold_bad():
    time = np.arange(11.0)
    with pytest.raises(plots.PlotError):
        plots.fold(time, time, 1.0, 2.0, 5)
    with pytest.raises(plots.PlotError):
        plots.fold(time[::-1], time, 1.0, 2.0, 2)
    with pytest.raises(plots.PlotError):
        plots.fold(time, time[:5], 1.0, 2.0, 2)


# ber plot

def test_floor_clip_just_either_side_in_either_order():
    drawn, below = plots.floor_clip([-39.99, -40.01, -3.0], -40)
    assert drawn == pytest.approx([10 ** -39.99, 1e-40, 1e-3], rel=1e-9)
    assert below.tolist() == [False, True, False]
    drawn, below = plots.floor_clip([-3.0, -40.01, -39.99], -40)
    assert drawn == pytest.approx([1e-3, 1e-40, 10 ** -39.99], rel=1e-9)
    assert below.tolist() == [False, True, False]


def test_floor_clip_bad():
    for rates in ([], [float("nan")], [-3.0, float("-inf")]):
        with pytest.raises(plots.PlotError):
            plots.floor_clip(rates, -40)


def test_ber_line_meets_its_points_and_the_crossing():
    currents, rates = plots.ber_line([4e-6, 2e-6], [log10_q(10.0), log10_q(6.0)])
    assert currents[0] == pytest.approx(2e-6) and currents[-1] == pytest.approx(4e-6)
    assert rates[0] == pytest.approx(log10_q(6.0), abs=1e-9) and rates[-1] == pytest.approx(log10_q(10.0), abs=1e-9)
    assert rates[8] == pytest.approx(log10_q(8.0), abs=1e-9) and currents[8] == pytest.approx(3e-6)
    assert np.all(np.diff(rates) < 0)
    where, crossing = model_runs.crossing_current([2e-6, 4e-6], [log10_q(6.0), log10_q(10.0)])
    assert np.interp(crossing, currents, rates) == pytest.approx(-12.0, abs=0.05)


def test_ber_line_bad():
    with pytest.raises(plots.PlotError):
        plots.ber_line([1e-6], [-3.0])
    with pytest.raises(plots.PlotError):
        plots.ber_line([1e-6, 2e-6], [-3.0, float("nan")])


def ber_record():
    record = {"corners": {}, "sensitivity": [], "long_runs": []}
    for index, corner in enumerate(model_runs.CORNERS):
        noise = 400e-6 + 50e-6 * index
        record["corners"][corner] = {"status": "done", "noise_v": noise}
        for current in model_runs.SENSITIVITY_CURRENTS:
            q = 3.2 * current * 1e6
            rate = math.log10(0.5 * math.erfc(q / math.sqrt(2))) if q < 20 else -q * q / 2 / math.log(10)
            record["sensitivity"].append(sweep_entry(corner, current, rate, q * noise, noise,
                                                     errors=2 if current == 1e-6 else 0))
        for current in model_runs.CURRENTS:
            for pattern, bits in (("prbs7x8", 1016), ("prbs15", 32767)):
                record["long_runs"].append({**sweep_entry(corner, current, -(3.2 * current * 1e6) ** 2 / 4.6, 0.1,
                                                          noise), "pattern": pattern, "bits": bits})
    return record


def test_ber_curve_joins_the_sweep_and_the_runs_above_it():
    curve = plots.ber_curve(ber_record(), "tt_025C_1v80")
    assert [point[0] for point in curve] == pytest.approx([*model_runs.SENSITIVITY_CURRENTS, 30e-6, 50e-6])
    assert all(point[3] == 1016 for point in curve)
    assert curve[0][2] == 2


def test_ber_curve_refuses_a_failed_sweep_point():
    record = ber_record()
    record["sensitivity"][3] = {"corner": "tt_025C_1v80", "current_a": 3e-6, "status": "failed", "reason": "x"}
    with pytest.raises(plots.PlotError):
        plots.ber_curve(record, "tt_025C_1v80")
    record = ber_record()
    record["long_runs"] = [entry for entry in record["long_runs"] if entry["current_a"] != 50e-6]
    record["long_runs"] = [entry for entry in record["long_runs"] if entry["current_a"] != 30e-6]
    with pytest.raises(plots.PlotError):
        plots.ber_curve(record, "tt_025C_1v80")


def test_plot_ber_draws(tmp_path):
    (tmp_path / "runs.json").write_text(json.dumps(ber_record()))
    plots.plot_ber(tmp_path / "runs.json", tmp_path / "ber.png")
    assert (tmp_path / "ber.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# plots refuse missing inputs

def test_plots_fail_on_missing_inputs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.plot_trim(tmp_path, tmp_path / "trim.png")
    with pytest.raises(plots.PlotError):
        plots.plot_detector(tmp_path, tmp_path / "detector.png")
    with pytest.raises(plots.PlotError):
        plots.plot_offset(tmp_path / "values.csv", tmp_path / "offset.png")
    with pytest.raises(plots.PlotError):
        plots.plot_offset(CASES / "model_runs_values_garbled.csv", tmp_path / "offset.png")
    (tmp_path / "runs.json").write_text(json.dumps({"long_runs": []}))
    with pytest.raises(plots.PlotError):
        plots.plot_eye(tmp_path / "runs.json", tmp_path / "wave.txt", tmp_path / "eye.png")
    with pytest.raises(plots.PlotError):
        plots.plot_ber(tmp_path / "runs.json", tmp_path / "ber.png")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(plots.PlotError):
        plots.plot_ber(tmp_path / "broken.json", tmp_path / "ber.png")
    assert not list(tmp_path.glob("*.png"))


# one corner's entry from its noisy and quiet runs

class Corner:
    def __init__(self, eye):
        self.eye = eye


def test_corner_entry_pairs_the_noisy_and_quiet_runs(monkeypatch):
    seen = []
    monkeypatch.setattr(model_runs, "paired_entry",
                        lambda entry, corner, current, bits, noisy, quiet: seen.append((noisy, quiet)) or entry)
    results = {("tt", 2e-6, True): "noisy", ("tt", 2e-6, False): "quiet"}
    entry = model_runs.corner_entry({"corner": "tt"}, Corner({2e-6: {}}), 2e-6, [1, 0], results, ("tt", 2e-6))
    assert entry == {"corner": "tt"}
    assert seen == [("noisy", "quiet")]


def test_corner_entry_carries_a_failure():
    entry = model_runs.corner_entry({"corner": "ss"}, RuntimeError("bench stopped"), 2e-6, [1], {}, ("ss", 2e-6))
    assert entry["status"] == "failed" and "bench stopped" in entry["reason"]
    entry = model_runs.corner_entry({"corner": "ss"}, Corner({2e-6: ValueError("eye closed")}), 2e-6, [1], {},
                                    ("ss", 2e-6))
    assert entry["status"] == "failed" and "eye closed" in entry["reason"]
