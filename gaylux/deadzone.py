"""The latch's decisions as the SR latch takes them, read at Q about the balance point."""

import math
from dataclasses import dataclass, field

import numpy as np

from gaylux import measure


def bits_before_edges(time, q, clock, vdd, guard=50e-12, margin=0.2):
    """Q as a bit just before each rising clock edge, or None where it sits between the rails.

    An edge is where the clock rises through vdd/2, and Q is read guard ahead of it. A level
    within margin x vdd of either rail is a bit.
    """
    time, (q, clock) = measure._check_waveform(time, q, clock)
    if not vdd > 0 or not 0 < margin < 0.5:
        raise ValueError(f"bad supply {vdd!r} or margin {margin!r}")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(clock))):
        raise ValueError("non-finite sample in Q or the clock")
    edges = measure.rising_crossings(time, clock, vdd / 2)
    levels = measure._at(time, q, edges - guard)
    bits = []
    for level in levels:
        if level >= (1 - margin) * vdd:
            bits.append(1)
        elif level <= margin * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return edges, bits


@dataclass
class Cycle:
    """One clock cycle at an input, with Q before its rising edge and before the next."""

    input: float
    before: object
    after: object


def cycles(inputs, bits):
    """Cycle n runs at inputs[n] from edge n to edge n + 1."""
    inputs = [float(value) for value in inputs]
    if len(bits) != len(inputs) + 1:
        raise ValueError(f"{len(bits)} readings of Q for {len(inputs)} cycles")
    for bit in bits:
        if bit not in (0, 1, None):
            raise ValueError(f"a reading of Q must be 0, 1 or None, got {bit!r}")
    return [Cycle(value, bits[index], bits[index + 1]) for index, value in enumerate(inputs)]


@dataclass
class ThresholdSearch:
    """Bisection for the input about the balance point at which a trial cycle moves Q.

    direction +1 looks for the least input that sets Q high after a low bit, and -1 for the
    greatest that sets it low after a high bit. The input is held as a drive, direction x
    input, so that Q moves at large drive. The bracket starts at -start and +start; an end
    that does not give its outcome is doubled, up to limit, and the bracket is then halved
    until it is no wider than resolution.
    """

    direction: int
    start: float = 2.56e-3
    limit: float = 20e-3
    resolution: float = 5e-6
    stays: float = field(init=False)
    moves: float = field(init=False)
    stage: str = field(init=False, default="outer")
    halvings: int = field(init=False, default=0)
    trials: int = field(init=False, default=0)

    def __post_init__(self):
        if self.direction not in (1, -1):
            raise ValueError(f"direction must be +1 or -1, got {self.direction!r}")
        if not (0 < self.resolution and 0 < self.start <= self.limit):
            raise ValueError("need a positive resolution and 0 < start <= limit")
        self.stays = -self.start
        self.moves = self.start
        self._inner_seen = False

    @property
    def done(self):
        return self.stage in ("converged", "beyond", "unprepared")

    @property
    def trial(self):
        """The next input to try, about the balance point."""
        if self.done:
            raise ValueError(f"the search has ended ({self.stage})")
        if self.stage == "outer":
            drive = self.moves
        elif self.stage == "inner":
            drive = self.stays
        else:
            drive = (self.stays + self.moves) / 2
        return self.direction * drive

    def record(self, moved):
        """The trial's outcome: True if Q took the searched bit."""
        if moved is not True and moved is not False:
            raise ValueError(f"an outcome must be True or False, got {moved!r}")
        if self.done:
            raise ValueError(f"the search has ended ({self.stage})")
        self.trials += 1

        if self.stage == "outer":
            if moved:
                if self._inner_seen:
                    self._bisect()
                else:
                    self.stage = "inner"
            elif self.moves >= self.limit:
                self.stays = self.moves
                self.stage = "beyond"
            else:
                self._inner_seen = True
                self.stays = self.moves
                self.moves = min(2 * self.moves, self.limit)

        elif self.stage == "inner":
            if not moved:
                self._bisect()
            elif -self.stays >= self.limit:
                raise ValueError(f"Q moved at {self.direction * self.stays:.4g} V from the balance point, "
                                 "against the input's sign")
            else:
                self.moves = self.stays
                self.stays = max(2 * self.stays, -self.limit)

        else:
            middle = (self.stays + self.moves) / 2
            if moved:
                self.moves = middle
            else:
                self.stays = middle
            self.halvings -= 1
            if self.halvings == 0:
                self.stage = "converged"

    def _bisect(self):
        # a count of halvings, fixed once the bracket is known
        self.halvings = max(0, math.ceil(math.log2((self.moves - self.stays) / self.resolution) - 1e-9))
        self.stage = "bisect" if self.halvings else "converged"

    def unprepared(self):
        """The warm-up cycles left Q without the bit that the trial needs."""
        if self.done:
            raise ValueError(f"the search has ended ({self.stage})")
        self.stage = "unprepared"

    @property
    def moved_at(self):
        """The input nearest the balance point that was seen to move Q."""
        if self.stage != "converged":
            raise ValueError(f"the search has not converged ({self.stage})")
        return self.direction * self.moves

    @property
    def stayed_at(self):
        """The input nearest the move that was seen to leave Q as it was."""
        if self.stage != "converged":
            raise ValueError(f"the search has not converged ({self.stage})")
        return self.direction * self.stays


def run_searches(searches, prepare, trial):
    """Drive each threshold search to its end.

    searches maps a direction to its ThresholdSearch. trial(direction, warmup, drive) runs the
    warm-up cycles at warmup and then the trial at drive, and returns Q before the trial edge and
    after the trial, as 0, 1 or None. Warm-up sits at -direction x prepare. Q between the rails
    before the trial edge raises ValueError; Q still between them after it has not taken the bit.
    """
    for direction, search in searches.items():
        wanted = 1 if direction > 0 else 0
        while not search.done:
            before, after = trial(direction, -direction * prepare, search.trial)
            if before is None:
                raise ValueError("Q sits between the rails before the trial edge")
            if before != 1 - wanted:
                search.unprepared()
            else:
                search.record(after == wanted)


def width(up_moved, down_moved, up_stayed, down_stayed):
    """Widest band of inputs, within the brackets seen, over which Q depends on its previous bit.

    The up threshold lies between up_stayed (Q left low) and up_moved (Q set high), the down
    threshold between down_moved (Q set low) and down_stayed (Q left high). With the up threshold
    above the down one, Q keeps its bit between them (the dead zone), and the width is
    up_moved - down_moved. With it below, Q takes the other bit between them, and the width is
    down_stayed - up_stayed.
    """
    for value in (up_moved, down_moved, up_stayed, down_stayed):
        if value is None or not math.isfinite(value):
            raise ValueError(f"a bracket end must be a finite number, got {value!r}")
    if not (up_stayed < up_moved and down_moved < down_stayed):
        raise ValueError("each bracket must run from the input that left Q alone to the one that moved it, "
                         "upwards for the up threshold and downwards for the down threshold")
    return max(up_moved - down_moved, down_stayed - up_stayed)


def lower_bound(observed):
    """Least width that the cycles seen allow, for a search that found no bracket.

    Each threshold is taken as far out as the farthest input seen to leave Q as it was, on its
    own side of the balance point; the balance point stands in for a side with no such input.
    Cycles with no input that held Q against its sign bound nothing, and fail.
    """
    up = 0.0
    down = 0.0
    held = False
    for cycle in observed:
        if not math.isfinite(cycle.input):
            raise ValueError(f"non-finite input {cycle.input!r}")
        if cycle.before == 0 and cycle.after == 0 and cycle.input > 0:
            up = max(up, cycle.input)
            held = True
        elif cycle.before == 1 and cycle.after == 1 and cycle.input < 0:
            down = min(down, cycle.input)
            held = True
    if not held:
        raise ValueError("no cycle held Q against its input, so the cycles bound no dead zone")
    return up - down


def balance_level(time, outp, outn, start, stop):
    """Highest level of the losing latch output between start and stop: where both sit while undecided."""
    time, (outp, outn) = measure._check_waveform(time, outp, outn)
    if not stop > start:
        raise ValueError("the window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    losing = np.minimum(outp, outn)
    levels = np.concatenate((measure._at(time, losing, [start, stop]), losing[inside]))
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite sample in the latch outputs")
    return float(levels.max())


def switching_point(sweep, output, level):
    """Input of a DC sweep at which an inverting stage's output falls through level, once."""
    sweep, (output,) = measure._check_waveform(sweep, output)
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise ValueError("non-finite sample in the sweep")
    below = output < level
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if len(falls) != 1 or np.any(below[1:] < below[:-1]):
        raise ValueError(f"the output must fall through {level:.4g} exactly once, not {len(falls)} times")
    index = falls[0]
    x0, x1 = sweep[index], sweep[index + 1]
    y0, y1 = output[index], output[index + 1]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
