"""Measurements on ngspice waveforms for the lane's benches."""

import re
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Waveforms:
    time: np.ndarray
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.vectors[name]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata file, with or without its wr_vecnames header.

    Without a header the default layout is ngspice's own (time v1 time v2 ...)
    and names gives the vector names. With a header the layout and names are
    taken from it.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle]
    rows = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = None
    first_number, first_tokens = rows[0]
    if not any(_is_number(token) for token in first_tokens):
        header = first_tokens
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(rows[0][1])
    data = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            data.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
    table = np.array(data)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header has {len(header)} names for {width} columns")
        paired = width % 2 == 0 and all(name == header[0] for name in header[::2])
        names_found = header[1::2] if paired else header[1:]
    else:
        paired = not single_scale
        if paired and width % 2:
            raise ValueError(f"{path}: odd column count {width} for time/value pairs")
        names_found = None
    if width < 2:
        raise ValueError(f"{path}: no vector beside the scale")

    if paired:
        scale_columns = table[:, ::2]
        if not np.all(scale_columns == scale_columns[:, :1]):
            raise ValueError(f"{path}: scale columns differ")
        columns = table[:, 1::2]
    else:
        columns = table[:, 1:]
    count = columns.shape[1]

    if names_found is None:
        if names is None:
            names_found = [f"v{index + 1}" for index in range(count)]
        else:
            names_found = list(names)
    elif names is not None:
        names_found = list(names)
    if len(names_found) != count:
        raise ValueError(f"{path}: {len(names_found)} names for {count} vectors")
    if len(set(names_found)) != count:
        raise ValueError(f"{path}: repeated vector name")

    return Waveforms(table[:, 0].copy(), {name: columns[:, index].copy() for index, name in enumerate(names_found)})


def _check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("waveform needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise ValueError("waveform and time differ in length")
        arrays.append(value)
    return time, arrays


def _at(time, values, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError(f"sample time outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(when, time, values)


def _first_crossing(time, values, start, stop, level, rising):
    inside = (time > start) & (time <= stop)
    times = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([_at(time, values, start)], values[inside]))
    if len(times) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    reached = samples >= level if rising else samples <= level
    if not reached.any():
        direction = "rise to" if rising else "fall to"
        raise ValueError(f"node does not {direction} {level:.4g} V between {start:.4g} and {stop:.4g} s")
    index = int(np.argmax(reached))
    if index == 0:
        return start
    t0, t1 = times[index - 1], times[index]
    v0, v1 = samples[index - 1], samples[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Transition:
    rise: float
    fall: float
    high: float
    low: float

    @property
    def ratio(self):
        return self.fall / self.rise

    @property
    def swing(self):
        return self.high - self.low


def rise_fall(time, node, edge_on, edge_off, guard=25e-12):
    """Rise to 90 % and fall to 10 % of the settled swing of a detector node.

    edge_on and edge_off are the midpoints of the current's rising and
    falling edges. The levels are read guard before each edge starts to move.
    """
    time, (node,) = _check_waveform(time, node)
    if not edge_on < edge_off:
        raise ValueError("the falling edge must follow the rising edge")
    low = float(_at(time, node, edge_on - guard))
    high = float(_at(time, node, edge_off - guard))
    if not high > low:
        raise ValueError(f"no positive swing: {low:.4g} V before the pulse, {high:.4g} V at its end")
    if time[-1] <= edge_off:
        raise ValueError("waveform ends before the falling edge")

    swing = high - low
    rise_cross = _first_crossing(time, node, edge_on, edge_off, low + 0.9 * swing, rising=True)
    fall_cross = _first_crossing(time, node, edge_off, time[-1], low + 0.1 * swing, rising=False)
    return Transition(rise=rise_cross - edge_on, fall=fall_cross - edge_off, high=high, low=low)


@dataclass
class Eye:
    opening: float
    width: float
    centre: float
    peak: float
    phases: np.ndarray
    worst: np.ndarray


def worst_case(time, signal, reference, bits, rate, first_bit, phases):
    """Worst margin over all bits at each phase after the bit start."""
    time, (signal, reference) = _check_waveform(time, signal, reference)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) == 0:
        raise ValueError("no phases")

    starts = first_bit + np.arange(len(bits)) / rate
    when = starts[np.newaxis, :] + phases[:, np.newaxis]
    difference = _at(time, signal, when) - _at(time, reference, when)
    sign = np.where(bits == 1, 1.0, -1.0)
    return (difference * sign[np.newaxis, :]).min(axis=1)


def window(phases, worst, fraction=0.9):
    """Largest worst case and the span around it within fraction of it."""
    phases = np.asarray(phases, dtype=float)
    worst = np.asarray(worst, dtype=float)
    if len(phases) == 0 or phases.shape != worst.shape:
        raise ValueError("phases and worst cases must match and be non-empty")
    best = int(np.argmax(worst))
    opening = float(worst[best])
    if not opening > 0:
        raise ValueError(f"eye closed: largest worst case {opening:.4g} V")

    limit = fraction * opening
    left = best
    while left > 0 and worst[left - 1] >= limit:
        left -= 1
    right = best
    while right < len(worst) - 1 and worst[right + 1] >= limit:
        right += 1
    return Eye(
        opening=opening,
        width=float(phases[right] - phases[left]),
        centre=float(0.5 * (phases[left] + phases[right])),
        peak=float(phases[best]),
        phases=phases,
        worst=worst,
    )


def eye_window(time, signal, reference, bits, rate, first_bit, points_per_bit=200, span=1.5, fraction=0.9):
    """Eye opening, width and centre phase, with the clock held.

    Phases run from the bit start over span bit periods. centre and peak
    are phases after the bit start, in seconds.
    """
    if points_per_bit < 2:
        raise ValueError("need at least two phases a bit")
    period = 1.0 / rate
    count = int(round(span * points_per_bit))
    phases = np.arange(count + 1) * (period / points_per_bit)
    worst = worst_case(time, signal, reference, bits, rate, first_bit, phases)
    return window(phases, worst, fraction)


def rising_crossings(time, values, level):
    """Times at which a waveform rises through a level, interpolated."""
    time, (values,) = _check_waveform(time, values)
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    if len(index) == 0:
        raise ValueError(f"the waveform never rises through {level:.4g}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decision_time(time, outp, outn, edge, level, sign, deadline):
    """Time from a clock edge until OUTP - OUTN reaches level with the given sign.

    sign is +1 for a high decision and -1 for a low one. A decision that goes
    the other way, or has not reached level by the deadline, reads infinite.
    """
    time, (outp, outn) = _check_waveform(time, outp, outn)
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, got {sign!r}")
    if not deadline > edge:
        raise ValueError("the deadline must come after the edge")
    difference = sign * (outp - outn)
    inside = np.flatnonzero((time >= edge) & (time <= deadline))
    if len(inside) == 0:
        raise ValueError("no samples between the edge and the deadline")
    reached = inside[difference[inside] >= level]
    if len(reached) == 0:
        return np.inf
    index = reached[0]
    if index == 0 or time[index - 1] < edge:
        return time[index] - edge
    t0, t1 = time[index - 1], time[index]
    d0, d1 = difference[index - 1], difference[index]
    return t0 + (level - d0) * (t1 - t0) / (d1 - d0) - edge


def sample_times(first_edge, rate, count, offset):
    return first_edge + np.arange(count) / rate + offset


@dataclass
class BitErrors:
    errors: int
    decided: list
    wrong: list


def bit_errors(time, dout, times, expected, latency, vdd):
    """Compare DOUT with the pattern at a fixed latency in clock cycles.

    times[n] is the sample after clock edge n, and expected bit j is read
    at times[j + latency].
    """
    time, (dout,) = _check_waveform(time, dout)
    if not isinstance(latency, (int, np.integer)) or latency < 0:
        raise ValueError(f"latency must be a non-negative integer, got {latency!r}")
    expected = [int(bit) for bit in expected]
    if not expected or any(bit not in (0, 1) for bit in expected):
        raise ValueError("expected bits must be 0 or 1")
    times = np.asarray(times, dtype=float)
    needed = len(expected) + latency
    if len(times) < needed:
        raise ValueError(f"{len(times)} samples for {len(expected)} bits at latency {latency}")

    levels = _at(time, dout, times[latency:needed])
    decided = [int(level > vdd / 2) for level in levels]
    wrong = [index for index, (got, want) in enumerate(zip(decided, expected)) if got != want]
    return BitErrors(errors=len(wrong), decided=decided, wrong=wrong)


def supply_power(time, branch_current, vdd, start, stop):
    """Mean power delivered by a supply over [start, stop].

    branch_current is ngspice's i(source), which flows into the source's
    positive terminal, so a supply that delivers power reads negative.
    """
    time, (current,) = _check_waveform(time, branch_current)
    if not stop > start:
        raise ValueError("empty power window")
    ends = _at(time, current, [start, stop])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    currents = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return -vdd * charge / (stop - start)


def majority(votes):
    """Majority of an odd number of 0/1 decisions."""
    votes = [int(vote) for vote in votes]
    if len(votes) % 2 == 0 or any(vote not in (0, 1) for vote in votes):
        raise ValueError(f"need an odd number of 0/1 votes, got {votes}")
    return int(2 * sum(votes) > len(votes))


def sweep_code(decisions):
    """The last code before the dark decision first goes high.

    decisions[c] is the majority decision at code c, from code 0 upwards. A
    decision that is high already at code 0 gives 0, and one that never goes
    high gives the top code.
    """
    decisions = [int(decision) for decision in decisions]
    if len(decisions) != 32 or any(decision not in (0, 1) for decision in decisions):
        raise ValueError("need one 0/1 decision for each of the 32 codes")
    if 1 not in decisions:
        return 31
    return max(decisions.index(1) - 1, 0)


def code_error(sar_code, swept_code):
    """Distance in LSB between the search's code and the sweep's, sign dropped."""
    for code in (sar_code, swept_code):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
            raise ValueError(f"a code must be an integer from 0 to 31, got {code!r}")
    return abs(int(sar_code) - int(swept_code))


def logged_value(text, name):
    """The number on the one line 'name = value' of a log; none, two or a non-number raise ValueError."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = value', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {found[0]}") from None
