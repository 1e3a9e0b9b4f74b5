import math
from pathlib import Path

import numpy as np
import pytest

from gaylux import lanemodel, modelrun

CASES = Path(__file__).parent / "cases"


# load fit

def test_fit_load_recovers_a_triode_curve():
    law = lanemodel.Load(beta=323e-6, vov=1.155, vc=8.0)
    voltage = np.linspace(0.0, 0.3, 41)
    fitted, error = lanemodel.fit_load(voltage, law.current(voltage), 0.2)
    assert fitted.beta == pytest.approx(323e-6, rel=1e-6)
    assert fitted.vov == pytest.approx(1.155, rel=1e-6)
    assert fitted.vc == pytest.approx(8.0, rel=1e-5)
    assert error < 1e-9


def test_fit_load_ignores_points_past_top():
    law = lanemodel.Load(beta=480e-6, vov=0.884, vc=6.7)
    voltage = np.linspace(0.0, 0.3, 31)
    current = law.current(voltage)
    current[voltage > 0.2] *= 3
    fitted, error = lanemodel.fit_load(voltage, current, 0.2)
    assert fitted.beta == pytest.approx(480e-6, rel=1e-6)
    assert error < 1e-9


def test_fit_load_error_shows_a_poor_fit():
    voltage = np.linspace(0.0, 0.3, 31)
    current = 1e-4 * voltage + 2e-5 * np.sin(40 * voltage)
    _, error = lanemodel.fit_load(voltage, current, 0.3)
    assert 0.01 < error < 1


def test_fit_load_bad_curves():
    voltage = np.linspace(0.0, 0.3, 31)
    with pytest.raises(ValueError):
        lanemodel.fit_load(voltage, voltage[:-1], 0.2)
    with pytest.raises(ValueError):
        lanemodel.fit_load(voltage, np.full_like(voltage, np.nan), 0.2)
    with pytest.raises(ValueError):
        lanemodel.fit_load(voltage, 1e-4 * voltage, 0.02)
    with pytest.raises(ValueError):
        lanemodel.fit_load(voltage, -1e-4 * voltage + 1e-4 * voltage ** 2, 0.2)


# trim fit

def test_fit_trim_recovers_the_law():
    scale, unit = 0.7116, 0.0186
    up = lanemodel.trim_shift(31.5, scale, unit) - lanemodel.trim_shift(16.5, scale, unit)
    down = lanemodel.trim_shift(16.5, scale, unit) - lanemodel.trim_shift(0.5, scale, unit)
    assert 0 < up < down
    trim = lanemodel.fit_trim(up, down)
    assert trim.scale == pytest.approx(scale, rel=1e-6)
    assert trim.unit == pytest.approx(unit, rel=1e-6)


def test_trim_shift_known_answer():
    assert lanemodel.trim_shift(16, 0.5, 0.02) == 0.0
    assert lanemodel.trim_shift(26, 0.5, 0.02) == pytest.approx(0.5 * 0.02 * 10 / (2 + 0.02 * 42))
    assert lanemodel.trim_shift(6, 0.5, 0.02) == pytest.approx(0.5 * 0.02 * -10 / (2 + 0.02 * 22))


def test_fit_trim_refuses_ranges_in_the_wrong_order():
    with pytest.raises(ValueError):
        lanemodel.fit_trim(60e-3, 40e-3)
    with pytest.raises(ValueError):
        lanemodel.fit_trim(40e-3, 40e-3)
    with pytest.raises(ValueError):
        lanemodel.fit_trim(-40e-3, 60e-3)
    with pytest.raises(ValueError):
        lanemodel.fit_trim(1e-3, 60e-3)


# capacitance over the swing

def test_effective_capacitance_is_the_mean_over_the_swing():
    assert lanemodel.effective_capacitance([0.0, 0.1, 0.2], [130e-15] * 3) == pytest.approx(130e-15)
    voltage = [0.0, 0.05, 0.1, 0.15, 0.2]
    capacitance = [120e-15 + 100e-15 * v for v in voltage]
    assert lanemodel.effective_capacitance(voltage, capacitance) == pytest.approx(130e-15)
    assert lanemodel.effective_capacitance(voltage[::-1], capacitance[::-1]) == pytest.approx(130e-15)


def test_effective_capacitance_bad():
    with pytest.raises(ValueError):
        lanemodel.effective_capacitance([0.1], [130e-15])
    with pytest.raises(ValueError):
        lanemodel.effective_capacitance([0.1, 0.1], [130e-15, 131e-15])
    with pytest.raises(ValueError):
        lanemodel.effective_capacitance([0.0, 0.1], [130e-15, -1e-15])


# noise through the integration window

def test_window_noise_of_white_noise_has_half_over_t_bandwidth():
    window = 200e-12
    frequency = np.linspace(0.0, 2e12, 2_000_001)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(1 / (2 * window))
    assert lanemodel.window_noise(frequency, density, window) == pytest.approx(expected, rel=2e-3)
    longer = lanemodel.window_noise(frequency, density, 2 * window)
    assert longer == pytest.approx(expected / math.sqrt(2), rel=2e-3)


def test_window_noise_bad():
    frequency = np.array([1e3, 1e6, 1e9])
    with pytest.raises(ValueError):
        lanemodel.window_noise(frequency, np.ones(2), 1e-10)
    with pytest.raises(ValueError):
        lanemodel.window_noise(frequency[::-1], np.ones(3), 1e-10)
    with pytest.raises(ValueError):
        lanemodel.window_noise(frequency, np.ones(3), 0.0)
    with pytest.raises(ValueError):
        lanemodel.window_noise(frequency, np.array([1.0, np.nan, 1.0]), 1e-10)


# error rates

def test_error_rate_bound_known_answer():
    assert lanemodel.error_rate_bound(0, 1000) == pytest.approx(2.995732e-3, rel=1e-6)
    assert lanemodel.error_rate_bound(0, 32767, 0.95) == pytest.approx(-math.log(0.05) / 32767)
    assert lanemodel.error_rate_bound(2, 1000) is None
    with pytest.raises(ValueError):
        lanemodel.error_rate_bound(0, 0)
    with pytest.raises(ValueError):
        lanemodel.error_rate_bound(-1, 1000)


def test_gaussian_error_rate_known_margin():
    assert lanemodel.gaussian_error_rate([3e-3], 1e-3) == pytest.approx(1.349898e-3, rel=1e-5)
    assert lanemodel.gaussian_error_rate([-3e-3], 1e-3) == pytest.approx(1 - 1.349898e-3, rel=1e-6)
    assert lanemodel.gaussian_error_rate([3e-3, 0.0], 1e-3) == pytest.approx((1.349898e-3 + 0.5) / 2, rel=1e-5)
    assert lanemodel.gaussian_error_rate([0.0, 3e-3], 1e-3) == pytest.approx((1.349898e-3 + 0.5) / 2, rel=1e-5)


def test_gaussian_error_rate_bad():
    with pytest.raises(ValueError):
        lanemodel.gaussian_error_rate([], 1e-3)
    with pytest.raises(ValueError):
        lanemodel.gaussian_error_rate([np.inf], 1e-3)
    with pytest.raises(ValueError):
        lanemodel.gaussian_error_rate([1e-3], -1e-3)


# parameter files

def test_read_parameters_known_answer():
    values = modelrun.read_parameters(CASES / "model_runs_parameters_known.svh")
    assert list(values) == ["VDD", "OFFSET_LIT", "TRIM_UNIT", "SEED", "STEP"]
    assert values["VDD"] == 1.8
    assert values["OFFSET_LIT"] == pytest.approx(-6.59216e-3)
    assert values["SEED"] == 1 and isinstance(values["SEED"], int)
    assert values["STEP"] == pytest.approx(20e-12)


def test_read_parameters_round_trip(tmp_path):
    values = modelrun.read_parameters(CASES / "model_runs_parameters_known.svh")
    (tmp_path / "model_parameters.svh").write_text(lanemodel.parameter_lines(values))
    assert modelrun.read_parameters(tmp_path / "model_parameters.svh") == values


@pytest.mark.parametrize("name", ["model_runs_parameters_garbled.svh", "model_runs_parameters_twice.svh",
                                  "model_runs_values_known.csv"])
def test_read_parameters_bad(name):
    with pytest.raises(ValueError):
        modelrun.read_parameters(CASES / name)


def test_read_parameters_missing_or_empty(tmp_path):
    with pytest.raises(OSError):
        modelrun.read_parameters(tmp_path / "model_parameters.svh")
    (tmp_path / "empty.svh").write_text("\n")
    with pytest.raises(ValueError):
        modelrun.read_parameters(tmp_path / "empty.svh")
