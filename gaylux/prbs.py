"""PRBS7 and PRBS15 patterns and the PWL text of a photocurrent source."""

PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767


def lfsr(order, count, seed):
    """Bits of x^order + x^(order-1) + 1, oldest stage first, so the seed leads."""
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed must be a nonzero {order}-bit value, got {seed}")
    mask = (1 << order) - 1
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        bits.append((state >> (order - 1)) & 1)
        state = ((state << 1) | feedback) & mask
    return bits


def prbs7(count=PRBS7_PERIOD, seed=0x7F):
    return lfsr(7, count, seed)


def prbs15(count=PRBS15_PERIOD, seed=0x7FFF):
    return lfsr(15, count, seed)


def pwl_points(bits, rate, one, zero, start, edge=50e-12, preamble=()):
    """Corner points of the current, dark before start and after the last bit.

    The preamble bits come first, so the pattern's first bit starts at
    start + len(preamble) / rate. Every edge is centred on its bit boundary.
    """
    sequence = [int(bit) for bit in preamble] + [int(bit) for bit in bits]
    if not sequence:
        raise ValueError("no bits to write")
    if any(bit not in (0, 1) for bit in sequence):
        raise ValueError("bits must be 0 or 1")
    period = 1.0 / rate
    if not 0 < edge < period:
        raise ValueError(f"edge {edge} must be positive and shorter than a bit ({period})")
    if start - edge / 2 <= 0:
        raise ValueError(f"start {start} leaves no room for the first half edge")

    points = [(0.0, zero)]
    level = zero
    for index, bit in enumerate(sequence + [0]):
        boundary = start + index * period
        target = one if bit else zero
        if target != level:
            points.append((boundary - edge / 2, level))
            points.append((boundary + edge / 2, target))
            level = target
    return points


def pwl_text(points):
    """An ngspice pwl() value, one point a continuation line."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("pwl times must increase")
    lines = ["pwl("]
    lines += [f"+ {time:.9e} {value:.6e}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines)
