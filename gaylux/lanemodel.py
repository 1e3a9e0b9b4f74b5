"""Parameters of the lane's real-number model from block simulations."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Load:
    """i = beta (vov v - v^2/2) / (1 + v/vc) below vov."""

    beta: float
    vov: float
    vc: float

    def current(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        return self.beta * (self.vov * voltage - voltage ** 2 / 2) / (1 + voltage / self.vc)

    @property
    def saturation(self):
        return self.beta * self.vov ** 2 / 2 / (1 + self.vov / self.vc)


def fit_load(voltage, current, top):
    """Least-squares triode law over 0 <= v <= top, and its rms error as a fraction of the largest current.

    Multiplied out, i = a v - b v^2 - c i v is linear in a = beta vov,
    b = beta/2 and c = 1/vc. Each of the three is held non-negative, so a
    curve with no triode region (a diode-connected load) still gets the
    nearest triode law, and a large error shows it.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise ValueError("voltage and current must be matching 1-d arrays")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite load curve")
    used = (voltage >= 0) & (voltage <= top)
    if np.count_nonzero(used) < 4:
        raise ValueError(f"only {np.count_nonzero(used)} points of the load curve lie in 0 to {top} V")
    v, i = voltage[used], current[used]
    matrix = np.column_stack([v, -v ** 2, -i * v])

    # non-negative least squares over the few free sets
    best = None
    for free in ((0, 1, 2), (0, 1), (0, 2), (0,)):
        solution, *_ = np.linalg.lstsq(matrix[:, free], i, rcond=None)
        if np.any(solution < 0):
            continue
        terms = np.zeros(3)
        terms[list(free)] = solution
        residual = float(np.sqrt(np.mean((matrix @ terms - i) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, terms)
    if best is None or not best[1][0] > 0:
        raise ValueError("no triode law with a positive conductance fits the load curve")
    residual, (a, b, c) = best

    # a resistor-like fit keeps a tiny beta, so vov stays finite
    beta = max(2 * b, 1e-12)
    vc = 1 / c if c > 1e-6 else 1e6
    return Load(beta=beta, vov=a / beta, vc=vc), residual / float(np.max(np.abs(i)))


def curve_from_sweep(photocurrent, voltage, vpd, shunt):
    """Load current at each point of a dc sweep of a detector's photocurrent."""
    photocurrent = np.asarray(photocurrent, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if photocurrent.shape != voltage.shape:
        raise ValueError("sweep vectors differ in length")
    return voltage, photocurrent + (vpd - voltage) / shunt


def effective_capacitance(voltage, capacitance):
    """Charge over swing: the mean of c(v) over the biased range of v."""
    order = np.argsort(voltage)
    voltage = np.asarray(voltage, dtype=float)[order]
    capacitance = np.asarray(capacitance, dtype=float)[order]
    if len(voltage) < 2 or not voltage[-1] > voltage[0]:
        raise ValueError("need at least two distinct bias points")
    if not np.all(capacitance > 0):
        raise ValueError("capacitance must be positive")
    steps = np.diff(voltage)
    charge = np.sum(steps * (capacitance[1:] + capacitance[:-1]) / 2)
    return float(charge / (voltage[-1] - voltage[0]))


def trim_shift(code, scale, unit):
    """Trip shift of an INTS setting of code units (half units included)."""
    units = np.asarray(code, dtype=float) - 16
    return scale * unit * units / (2 + unit * (units + 32))


@dataclass
class Trim:
    scale: float
    unit: float

    def shift(self, code):
        return trim_shift(code, self.scale, self.unit)


def fit_trim(up, down, iterations=200):
    """Scale and unit of the trim law from the ranges up and down of mid-code.

    up is the trip's move from code 16.5 to 31.5 and down from 0.5 to 16.5,
    both positive. Compression makes up smaller than down; their ratio
    fixes the unit, and up then fixes the scale.
    """
    if not (up > 0 and down > 0):
        raise ValueError(f"trim ranges must be positive, got up {up} and down {down}")
    if not up < down:
        raise ValueError(f"up range {up} is not below down range {down}: no compression to fit")

    def ratio(unit):
        return (trim_shift(31.5, 1, unit) - trim_shift(16.5, 1, unit)) / (trim_shift(16.5, 1, unit) - trim_shift(0.5, 1, unit))

    low, high = 1e-6, 10.0
    target = up / down
    if not ratio(high) < target < ratio(low):
        raise ValueError(f"ratio {target:.4f} of the trim ranges lies outside the law's reach")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    unit = math.sqrt(low * high)
    scale = up / (trim_shift(31.5, 1, unit) - trim_shift(16.5, 1, unit))
    return Trim(scale=scale, unit=unit)


def window_noise(frequency, density, window):
    """RMS of a noise density seen through an integration window of length window.

    density is in V/sqrt(Hz); the window's power response is sinc^2(pi f T),
    whose noise bandwidth is 1/(2 T).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("need matching frequency and density vectors")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must increase")
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("noise density must be finite and non-negative")
    response = np.sinc(frequency * window) ** 2
    power = density ** 2 * response
    return float(math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def step_crossing(time, stepped, still_time, still, start, stop):
    """Time at which a step's own response crosses zero, between start and stop.

    stepped and still are a node difference with and without the step, each
    on its own time grid; their difference leaves out what both carry (the
    latch's kickback). The response may cross either way.
    """
    time = np.asarray(time, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    still_time = np.asarray(still_time, dtype=float)
    still = np.asarray(still, dtype=float)
    if time.shape != stepped.shape or still_time.shape != still.shape:
        raise ValueError("waveform and time differ in length")
    if np.any(np.diff(time) < 0) or np.any(np.diff(still_time) < 0):
        raise ValueError("time must not decrease")
    if still_time[0] > start or still_time[-1] < stop:
        raise ValueError("the run without the step does not cover the window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples of the step's response in its window")
    time = time[inside]
    response = stepped[inside] - np.interp(time, still_time, still)

    # the last zero crossing before the response reaches half its swing on the far side, since
    # two runs on their own time grids leave ripple of a few microvolts about zero
    side = np.sign(response[0])
    if side == 0:
        raise ValueError("the step's response starts at zero")
    past = np.flatnonzero(side * response <= -abs(response[0]) / 2)
    if len(past) == 0:
        raise ValueError("the step's response never reaches half its swing on the far side")
    sign = np.sign(response[:past[0] + 1])
    turns = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    turns = turns[sign[turns] != 0]
    if len(turns) == 0:
        raise ValueError("the step's response never crosses zero")
    index = turns[-1]
    t0, t1 = time[index], time[index + 1]
    r0, r1 = response[index], response[index + 1]
    return float(t0 - r0 * (t1 - t0) / (r1 - r0))


def error_rate_bound(errors, bits, confidence=0.95):
    """Upper bound on the BER from errors in bits, by the Poisson limit for no errors."""
    if bits <= 0 or errors < 0:
        raise ValueError("need a positive bit count and no negative error count")
    if errors == 0:
        return -math.log(1 - confidence) / bits
    return None


def gaussian_error_rate(margins, sigma):
    """Mean over decisions of the chance that noise of sigma turns each one.

    A margin is the decision's input less its trip, signed so that a
    correct decision has a positive margin.
    """
    margins = np.asarray(margins, dtype=float)
    if len(margins) == 0 or not np.all(np.isfinite(margins)):
        raise ValueError("need finite margins")
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    return float(np.mean([0.5 * math.erfc(margin / (sigma * math.sqrt(2))) for margin in margins]))


def parameter_lines(values):
    """Named parameter overrides for the model's instance, one a line."""
    if not values:
        raise ValueError("no parameters")
    lines = []
    for index, (name, value) in enumerate(values.items()):
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite: {value}")
        text = f"{value:.9e}" if isinstance(value, float) else str(int(value))
        lines.append(f"  .{name}({text}){',' if index < len(values) - 1 else ''}")
    return "\n".join(lines) + "\n"
