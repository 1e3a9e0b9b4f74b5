import math

import numpy as np
import pytest

from gaylux import lanemodel

TAU = 0.4e-9
STEP_AT = 10e-9


def kickback(time):
    return 3e-3 * np.exp(-((time - 10.3e-9) / 0.1e-9) ** 2) - 1e-3


def response(time, sign):
    rise = np.where(time > STEP_AT, 1 - 2 * np.exp(-(time - STEP_AT) / TAU), -1.0)
    return sign * 5e-3 * rise


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_of_an_exponential_step(sign):
    time = np.linspace(0, 20e-9, 4001)
    still_time = np.linspace(0, 20e-9, 2999)
    found = lanemodel.step_crossing(time, kickback(time) + response(time, sign), still_time, kickback(still_time),
                                    STEP_AT, 15e-9)
    assert found == pytest.approx(STEP_AT + TAU * math.log(2), abs=2e-12)


def test_kickback_alone_would_move_the_crossing():
    time = np.linspace(0, 20e-9, 4001)
    with_kick = lanemodel.step_crossing(time, kickback(time) + response(time, 1), time, kickback(time), STEP_AT, 15e-9)
    without = lanemodel.step_crossing(time, kickback(time) + response(time, 1), time, np.zeros_like(time), STEP_AT,
                                      15e-9)
    assert abs(with_kick - without) > 20e-12


def test_ripple_about_zero_keeps_the_last_crossing():
    time = np.linspace(0, 20e-9, 4001)
    ripple = 20e-6 * np.sin(2 * np.pi * time / 7e-12)
    found = lanemodel.step_crossing(time, response(time, 1) + ripple, time, np.zeros_like(time), STEP_AT, 15e-9)
    assert found == pytest.approx(STEP_AT + TAU * math.log(2), abs=5e-12)


def test_no_crossing_fails():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(ValueError, match="half its swing"):
        lanemodel.step_crossing(time, np.full_like(time, 1e-3), time, np.zeros_like(time), STEP_AT, 15e-9)


def test_short_still_run_fails():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(ValueError, match="cover"):
        lanemodel.step_crossing(time, response(time, 1), time[:100], np.zeros(100), STEP_AT, 15e-9)


def test_ragged_waveform_fails():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(ValueError, match="length"):
        lanemodel.step_crossing(time, response(time, 1)[:-1], time, np.zeros_like(time), STEP_AT, 15e-9)
