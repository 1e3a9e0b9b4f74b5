"""Long runs of the lane's real-number model at the sign-off corners, with the .noise-based noise switched on."""

import argparse
import csv
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import lanebench, lanemodel, measure, modelrun  # noqa: E402
from gaylux.prbs import prbs7, prbs15, pwl_points  # noqa: E402

ROOT = lanebench.ROOT
CORNERS = ("tt_025C_1v80", "ss_105C_1v62", "ss_n40C_1v62", "ff_n40C_1v98")
CURRENTS = (50e-6, 30e-6, 20e-6)
BATHTUB_CURRENTS = (50e-6, 20e-6)
SENSITIVITY_CURRENTS = (1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 10e-6, 15e-6, 20e-6)
SENSITIVITY_PATTERN = "prbs7x8"
TARGET_LOG10_BER = -12.0
# the tables print estimates below this as a bound; the record keeps their log10
FLOOR_LOG10_BER = -40
PHASES = 32
RATE = 250e6
STEP = 20e-12
SEED = 1
EDGE = 50e-12
PREAMBLE = [1, 0] * 8
CALIBRATION_CYCLES = 60
CONFIDENCE = 0.95
EYE_CORNER = "tt_025C_1v80"
EYE_CURRENT = 50e-6
EYE_PATTERN = "prbs7x8"
# the asymptotic series of Q(x) below is good to a few parts in 1e9 from here on
SERIES_FROM = 20.0


def patterns():
    return {"prbs7x8": prbs7() * 8, "prbs15": prbs15()}


def phase_offsets(count, period):
    """Sampling instants about the eye centre, evenly over one bit, the centre itself included."""
    if count < 2 or count % 2:
        raise ValueError(f"need an even phase count of at least 2, got {count}")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    return [(index / count - 0.5) * period for index in range(count)]


def zero_error_width(errors, period):
    """Longest run of error-free phases, wrapping round the bit, each phase standing for one step."""
    errors = np.asarray(errors)
    if errors.ndim != 1 or len(errors) < 2:
        raise ValueError("need the errors at two or more phases")
    if not (np.all(np.isfinite(errors)) and np.all(errors >= 0) and np.all(errors == np.round(errors))):
        raise ValueError("error counts must be whole and non-negative")
    step = period / len(errors)
    free = errors == 0
    if free.all():
        return period
    if not free.any():
        return 0.0
    rolled = np.roll(free, -int(np.flatnonzero(~free)[0]))
    longest = run = 0
    for clear in rolled:
        run = run + 1 if clear else 0
        longest = max(longest, run)
    return longest * step


def log10_gaussian_error_rate(margins, sigma):
    """log10 of lanemodel.gaussian_error_rate, which underflows to zero beyond about 37 sigma."""
    margins = np.asarray(margins, dtype=float)
    if len(margins) == 0 or not np.all(np.isfinite(margins)):
        raise ValueError("need finite margins")
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    logs = np.array([log_tail(x) for x in margins / sigma])
    top = logs.max()
    return float((top + math.log(np.mean(np.exp(logs - top)))) / math.log(10))


def log_tail(x):
    """Natural log of Q(x), the Gaussian tail beyond x sigma."""
    if x < SERIES_FROM:
        return math.log(0.5 * math.erfc(x / math.sqrt(2)))
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6 + 105 / x ** 8
    return -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)


def equivalent_q(log10_rate):
    """The Q, in sigma, at which the Gaussian tail equals 10**log10_rate, by bisection."""
    if not (math.isfinite(log10_rate) and log10_rate <= 0):
        raise ValueError(f"log10 of a BER must be finite and not above zero, got {log10_rate}")
    target = log10_rate * math.log(10)
    low, high = -40.0, 40.0
    while log_tail(high) > target:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if log_tail(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def named_figure(path, name):
    """The one 'name = value' line of a log, as a number."""
    try:
        return measure.logged_value(Path(path).read_text(), name)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def read_noise(path):
    """The bench's input-referred noise estimate, noise_estimate_uv in command.log, in volts."""
    noise = named_figure(path, "noise_estimate_uv") * 1e-6
    if not (math.isfinite(noise) and noise > 0):
        raise ValueError(f"{path}: noise_estimate_uv must be positive, got {noise * 1e6:g}")
    return noise


def read_offsets(path):
    """Untrimmed and trimmed offsets in volts of each corner's mismatch samples, from a sign-off values.csv."""
    offsets = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise ValueError(f"{path}: not a sign-off values.csv")
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 4:
            raise ValueError(f"{path}:{number}: {len(row)} fields")
        name, where, text, unit = row[:4]
        if name not in ("offset_untrimmed", "offset_trimmed"):
            continue
        found = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not found or unit != "mV":
            raise ValueError(f"{path}:{number}: unreadable offset row")
        try:
            millivolts = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: offset is not a number: {text}") from None
        if not math.isfinite(millivolts):
            raise ValueError(f"{path}:{number}: offset is not finite")
        corner, sample = found.group(1), int(found.group(2))
        kind = name.removeprefix("offset_")
        entry = offsets.setdefault(corner, {}).setdefault(sample, {})
        if kind in entry:
            raise ValueError(f"{path}:{number}: {name} of {where} given twice")
        entry[kind] = millivolts * 1e-3
    if not offsets:
        raise ValueError(f"{path}: no offset rows")
    for corner, samples in offsets.items():
        for sample, entry in samples.items():
            if set(entry) != {"untrimmed", "trimmed"}:
                raise ValueError(f"{path}: {corner} sample {sample} lacks an untrimmed or a trimmed offset")
    return offsets


def read_offset_code(path):
    """The code in units that an offset run of the transistors held, 'code = N' and 'half = N' in its run.log."""
    code = named_figure(path, "code")
    half = named_figure(path, "half")
    if not (code == round(code) and 0 <= code <= 31):
        raise ValueError(f"{path}: code {code:g} is not one of 0 to 31")
    if half not in (0, 1):
        raise ValueError(f"{path}: half {half:g} is neither 0 nor 1")
    return int(code) + half / 2


def held_code(path):
    """Code in units, half included, held at the end of a calibration run, from the testbench's decisions file."""
    decisions = measure.read_wrdata(path)
    for name in ("trim", "half", "quarter", "cal_done"):
        if name not in decisions.vectors:
            raise ValueError(f"{path}: no {name} column")
    done = np.flatnonzero(decisions["cal_done"] == 1)
    if len(done) == 0:
        raise ValueError(f"{path}: cal_done never rose")
    if decisions["quarter"][-1] != 1 or decisions["cal_done"][-1] != 1:
        raise ValueError(f"{path}: the last decision has quarter or cal_done low")
    return int(decisions["trim"][-1]) + float(decisions["half"][-1]) / 2


def held_trip(parameters, code, shift=0.0):
    """The model's lit trip at a held code in units, quarter unit on: trip(code + 1/4, REF_LIT)."""
    return (parameters["OFFSET_LIT"] + shift
            - float(lanemodel.trim_shift(code + 0.25, parameters["TRIM_SCALE"], parameters["TRIM_UNIT"])))


def margins_at_code(margins, bits, parameters, run_code, code):
    """Signed margins of a run held at run_code moved to another held code.

    Noise enters only the decisions, so a quiet run's detector nodes are the
    noisy run's, and only the trip differs when the searches ended apart.
    """
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    return np.asarray(margins) + sign * (held_trip(parameters, run_code) - held_trip(parameters, code))


def largest_apart(model, transistors):
    """The model's value less the transistors' of the pair furthest apart, with its sign."""
    if len(model) != len(transistors) or not model:
        raise ValueError("need pairs of model and transistor values")
    return max((a - b for a, b in zip(model, transistors)), key=abs)


def ber_text(log10_rate):
    """A BER from its log10, to two figures, or '< 1e-40' below the floor."""
    if not math.isfinite(log10_rate):
        raise ValueError(f"log10 of a BER must be finite, got {log10_rate}")
    if log10_rate < FLOOR_LOG10_BER:
        return f"< 1e{FLOOR_LOG10_BER}"
    exponent = math.floor(log10_rate)
    mantissa = round(10 ** (log10_rate - exponent), 1)
    if mantissa >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.1f}e{exponent}"


def crossing_current(currents, log10_rates, target=TARGET_LOG10_BER):
    """One-level current above which the estimate stays below 10**target, and how it was found.

    Returns ('at', current), or ('below', lowest current) when no current
    reaches the target, or ('above', highest current) when the highest one
    still does. Between the highest current still at or above the target
    and the next one up, the estimate's equivalent Q is taken as linear in
    the current, since the margins grow about in proportion to it; a
    straight line on log-log axes would put the crossing several per cent low.
    """
    if len(currents) != len(log10_rates) or len(currents) < 2:
        raise ValueError("need a log10 BER at each of two or more currents")
    points = sorted(zip(currents, log10_rates))
    for current, rate in points:
        if not (math.isfinite(current) and current > 0 and math.isfinite(rate)):
            raise ValueError(f"unusable point: {current} A, log10 BER {rate}")
    if len({current for current, _ in points}) != len(points):
        raise ValueError("a current is given twice")

    reaching = [index for index, (_, rate) in enumerate(points) if rate >= target]
    if not reaching:
        return "below", points[0][0]
    last = reaching[-1]
    if last == len(points) - 1:
        return "above", points[-1][0]
    (low, low_rate), (high, high_rate) = points[last], points[last + 1]
    low_sigma, high_sigma = equivalent_q(low_rate), equivalent_q(high_rate)
    return "at", float(low + (equivalent_q(target) - low_sigma) / (high_sigma - low_sigma) * (high - low))


def crossing_text(crossing):
    where, current = crossing
    return {"at": f"{current * 1e6:.2f}", "below": f"< {current * 1e6:g}",
            "above": f"> {current * 1e6:g}"}[where]


class Corner:
    """The fitted parameters of one corner, with noise on and with noise off."""

    def __init__(self, name, runs, out):
        self.name = name
        folder = Path(runs) / name
        self.parameters = modelrun.read_parameters(folder / "model_parameters.svh")
        self.noise = read_noise(folder / "command.log")
        self.parameters.update(NOISE=self.noise, SEED=SEED, STEP=STEP)
        self.period = 1 / RATE
        self.aperture = self.parameters["APERTURE"]
        self.eye = {}
        (out / name / "quiet").mkdir(parents=True, exist_ok=True)
        self.noisy = modelrun.ModelRun(out / name, self.parameters)
        self.quiet = modelrun.ModelRun(out / name / "quiet", {**self.parameters, "NOISE": 0.0})

    def timing(self):
        light = lanebench.CAL_START + CALIBRATION_CYCLES * self.period
        data_start = light + 4 * self.period
        return light, data_start, data_start + len(PREAMBLE) * self.period

    def calibration(self):
        return [f"+period={self.period:.9e}", f"+release={lanebench.RESET_RELEASE:.6e}",
                f"+start_rise={lanebench.CAL_START:.6e}",
                f"+start_fall={lanebench.CAL_START + 20 * self.period:.6e}"]

    def eye_centre(self, current):
        """Sampling instant after the bit start at the centre of the model's eye, from an unclocked PRBS7 run."""
        pattern = prbs7()
        first = 5e-9
        name = f"eye_{current * 1e9:.0f}na"
        signal = pwl_points(pattern, RATE, current, 0.0, first, edge=EDGE, preamble=PREAMBLE)
        stop = first + (len(PREAMBLE) + len(pattern) + 2) * self.period
        self.quiet.run(name, signal, [(0.0, current)], stop, [f"+dump_step={STEP:.3e}", f"+wave={name}_wave.txt"])
        wave = measure.read_wrdata(self.quiet.folder / f"{name}_wave.txt")
        eye = measure.eye_window(wave.time, wave["v(sig)"], wave["v(ref)"], pattern, RATE,
                                 first + len(PREAMBLE) * self.period)
        return {"centre_s": eye.centre, "opening_v": eye.opening}

    def lane(self, model, name, bits, current, instant, extra=()):
        """A run from reset through dark calibration into the pattern, clock placed for the given instant."""
        light, data_start, first_bit = self.timing()
        first_edge = first_bit + instant - self.aperture
        signal = pwl_points(bits, RATE, current, 0.0, data_start, edge=EDGE, preamble=PREAMBLE)
        reference = [(0.0, 0.0), (light - EDGE / 2, 0.0), (light + EDGE / 2, current)]
        stop = first_bit + (len(bits) + 2) * self.period
        model.run(name, signal, reference, stop,
                  [*self.calibration(), f"+phase={first_edge % self.period:.9e}", f"+decisions={name}_decisions.txt",
                   *extra], timeout=120 + 10 * stop * 1e6)
        decisions = measure.read_wrdata(model.folder / f"{name}_decisions.txt")
        return modelrun.decision_errors(decisions, bits, first_edge, self.period, light)

    def dark_calibration(self, name, shift):
        stop = lanebench.CAL_START + CALIBRATION_CYCLES * self.period
        self.noisy.run(name, [(0.0, 0.0)], [(0.0, 0.0)], stop,
                       [*self.calibration(), f"+phase={self.period / 2:.9e}", f"+offset={shift:.9e}",
                        f"+decisions={name}_decisions.txt"])
        return held_code(self.noisy.folder / f"{name}_decisions.txt")


def summary(corner, bits, noisy, quiet):
    """Errors with noise on; margins from the quiet run, moved to the noisy run's held code."""
    margins = margins_at_code(quiet.margins, bits, corner.parameters, quiet.code, noisy.code)
    bound = lanemodel.error_rate_bound(noisy.errors, len(bits), CONFIDENCE)
    return {
        "status": "done", "bits": len(bits), "errors": noisy.errors, "code": noisy.code, "quiet_code": quiet.code,
        "ber_bound": bound,
        "gaussian_ber": lanemodel.gaussian_error_rate(margins, corner.noise),
        "log10_gaussian_ber": log10_gaussian_error_rate(margins, corner.noise),
        "least_margin_v": float(margins.min()),
        "least_margin_sigma": float(margins.min() / corner.noise),
        "least_noisy_margin_v": noisy.margin,
    }


def paired_entry(entry, corner, current, bits, noisy, quiet):
    problem = next((result for result in (noisy, quiet) if isinstance(result, Exception)), None)
    if problem:
        return failure(entry, problem)
    return {**entry, "instant_s": corner.eye[current]["centre_s"], **summary(corner, bits, noisy, quiet)}


def attempt(work):
    try:
        return work()
    except Exception as error:
        return RuntimeError(f"{type(error).__name__}: {error}")


def run_all(pool, works):
    """Each work's result or its exception, in order."""
    return [future.result() for future in [pool.submit(attempt, work) for work in works]]


def failure(entry, reason):
    return {**entry, "status": "failed", "reason": str(reason)}


def long_runs(pool, corners, failed):
    table = patterns()
    keys = [(name, current, pattern) for name in CORNERS for current in CURRENTS for pattern in ("prbs15", "prbs7x8")]
    works = []
    for name, current, pattern in keys:
        corner = corners[name]
        if isinstance(corner, Exception) or isinstance(corner.eye.get(current), Exception):
            continue
        tag = f"{pattern}_{current * 1e6:.0f}ua"
        instant = corner.eye[current]["centre_s"]
        extra = ()
        if (name, current, pattern) == (EYE_CORNER, EYE_CURRENT, EYE_PATTERN):
            extra = (f"+dump_step={STEP:.3e}", f"+wave={tag}_wave.txt")
        for model, more in ((corner.noisy, extra), (corner.quiet, ())):
            works.append(((name, current, pattern, model is corner.noisy),
                          lambda c=corner, m=model, t=tag, b=table[pattern], i=current, s=instant, e=more:
                          c.lane(m, t, b, i, s, e)))
    results = dict(zip([key for key, _ in works], run_all(pool, [work for _, work in works])))

    entries = []
    for name, current, pattern in keys:
        entry = {"corner": name, "current_a": current, "pattern": pattern}
        entries.append(corner_entry(entry, corners[name], current, table[pattern], results, (name, current, pattern)))
        if entries[-1]["status"] == "failed":
            failed.append(f"{pattern} at {name}, {current * 1e6:.0f} uA: {entries[-1]['reason']}")
    return entries


def corner_entry(entry, corner, current, bits, results, key):
    """A noisy and a quiet run of one corner and current as one entry, or the failure that stopped them."""
    if isinstance(corner, Exception):
        return failure(entry, corner)
    if isinstance(corner.eye.get(current), Exception):
        return failure(entry, corner.eye[current])
    return paired_entry(entry, corner, current, bits, results[key + (True,)], results[key + (False,)])


def sensitivity(pool, corners, failed):
    bits = patterns()[SENSITIVITY_PATTERN]
    keys = [(name, current) for name in CORNERS for current in SENSITIVITY_CURRENTS]
    works = []
    for name, current in keys:
        corner = corners[name]
        if isinstance(corner, Exception) or isinstance(corner.eye.get(current), Exception):
            continue
        instant = corner.eye[current]["centre_s"]
        for model in (corner.noisy, corner.quiet):
            works.append(((name, current, model is corner.noisy),
                          lambda c=corner, m=model, i=current, s=instant:
                          c.lane(m, f"sweep_{i * 1e9:.0f}na", bits, i, s)))
    results = dict(zip([key for key, _ in works], run_all(pool, [work for _, work in works])))

    entries = []
    for name, current in keys:
        entry = {"corner": name, "current_a": current, "pattern": SENSITIVITY_PATTERN}
        entries.append(corner_entry(entry, corners[name], current, bits, results, (name, current)))
        if entries[-1]["status"] == "failed":
            failed.append(f"sensitivity at {name}, {current * 1e6:g} uA: {entries[-1]['reason']}")
    return entries


def crossings(entries, failed):
    """Each corner's 1e-12 crossing from its sweep, or the reason there is none."""
    found = {}
    for name in CORNERS:
        points = [entry for entry in entries if entry["corner"] == name]
        if not points or any(entry["status"] != "done" for entry in points):
            found[name] = {"status": "failed", "reason": "the sweep is incomplete"}
            continue
        try:
            where, current = crossing_current([entry["current_a"] for entry in points],
                                              [entry["log10_gaussian_ber"] for entry in points])
        except ValueError as error:
            found[name] = {"status": "failed", "reason": str(error)}
            failed.append(f"1e-12 crossing at {name}: {error}")
            continue
        found[name] = {"status": "done", "where": where, "current_a": current}
    return found


def bathtubs(pool, corners, failed):
    bits = prbs7() * 4
    period = 1 / RATE
    offsets = phase_offsets(PHASES, period)
    keys = [(name, current) for name in CORNERS for current in BATHTUB_CURRENTS]
    works = []
    for name, current in keys:
        corner = corners[name]
        if isinstance(corner, Exception) or isinstance(corner.eye.get(current), Exception):
            continue
        for index, offset in enumerate(offsets):
            instant = corner.eye[current]["centre_s"] + offset
            for model in (corner.noisy, corner.quiet):
                works.append(((name, current, index, model is corner.noisy),
                              lambda c=corner, m=model, i=current, s=instant, k=index:
                              c.lane(m, f"tub_{i * 1e6:.0f}ua_{k:02d}", bits, i, s)))
    results = dict(zip([key for key, _ in works], run_all(pool, [work for _, work in works])))

    entries = []
    for name, current in keys:
        entry = {"corner": name, "current_a": current, "bits": len(bits), "offsets_s": offsets}
        corner = corners[name]
        problem = corner if isinstance(corner, Exception) else corner.eye.get(current)
        if not isinstance(problem, Exception):
            runs = [(results[(name, current, index, True)], results[(name, current, index, False)])
                    for index in range(PHASES)]
            problem = next((result for pair in runs for result in pair if isinstance(result, Exception)), None)
        if isinstance(problem, Exception):
            entries.append(failure(entry, problem))
            failed.append(f"bathtub at {name}, {current * 1e6:.0f} uA: {problem}")
            continue
        phases = [summary(corner, bits, noisy, quiet) for noisy, quiet in runs]
        errors = [phase["errors"] for phase in phases]
        entries.append({**entry, "status": "done", "centre_s": corner.eye[current]["centre_s"], "errors": errors,
                        "codes": [phase["code"] for phase in phases],
                        "gaussian_ber": [phase["gaussian_ber"] for phase in phases],
                        "log10_gaussian_ber": [phase["log10_gaussian_ber"] for phase in phases],
                        "least_margin_v": [phase["least_margin_v"] for phase in phases],
                        "least_margin_sigma": [phase["least_margin_sigma"] for phase in phases],
                        "zero_error_width_s": zero_error_width(errors, period)})
    return entries


def calibrations(pool, corners, offsets, values, failed):
    keys = [(name, sample) for name in CORNERS for sample in sorted(offsets.get(name, {}))]
    works = []
    for name, sample in keys:
        corner = corners[name]
        if isinstance(corner, Exception):
            continue
        shift = offsets[name][sample]["untrimmed"] - corner.parameters["OFFSET_LIT"]
        works.append(((name, sample), lambda c=corner, k=sample, s=shift: c.dark_calibration(f"cal_{k:02d}", s)))
    results = dict(zip([key for key, _ in works], run_all(pool, [work for _, work in works])))

    entries = []
    for name in CORNERS:
        if name not in offsets:
            failed.append(f"calibration at {name}: no offset samples in the values file")
    for name, sample in keys:
        corner = corners[name]
        untrimmed = offsets[name][sample]["untrimmed"]
        entry = {"corner": name, "sample": sample, "untrimmed_v": untrimmed,
                 "transistor_trimmed_v": offsets[name][sample]["trimmed"]}
        code = corner if isinstance(corner, Exception) else results[(name, sample)]
        try:
            transistor_code = read_offset_code(Path(values).parent / "offset" / f"{name}_sample_{sample}" / "run.log")
        except (OSError, ValueError) as error:
            transistor_code = error
        problem = next((item for item in (code, transistor_code) if isinstance(item, Exception)), None)
        if problem:
            entries.append(failure(entry, problem))
            failed.append(f"calibration at {name} sample {sample}: {problem}")
            continue
        shift = untrimmed - corner.parameters["OFFSET_LIT"]
        entries.append({**entry, "status": "done", "shift_v": shift, "code": code, "transistor_code": transistor_code,
                        "residual_v": held_trip(corner.parameters, code, shift)})
    return entries


def long_table(entries):
    lines = ["| Corner | One level (uA) | Pattern | Bits | Errors | Code | BER bound (95 %) | Gaussian BER | "
             "Least margin (mV) | Least margin (sigma) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append(run_row(f"| {entry['corner']} | {entry['current_a'] * 1e6:.0f} | {entry['pattern']} |", entry))
    return lines


def run_row(head, entry):
    """One run's cells after its head: bits, errors, code, bound, estimate and least margin."""
    if entry["status"] != "done":
        return f"{head} failed: {entry['reason']} | | | | | | |"
    bound = f"{entry['ber_bound']:.2e}" if entry["ber_bound"] is not None else "-"
    return (f"{head} {entry['bits']} | {entry['errors']} | {entry['code']:g} | {bound} | "
            f"{ber_text(entry['log10_gaussian_ber'])} | {entry['least_margin_v'] * 1e3:.2f} | "
            f"{entry['least_margin_sigma']:.1f} |")


def sensitivity_tables(entries, found):
    lines = ["| Corner | Estimate crosses 1e-12 at (uA) |", "|---|---|"]
    for name, crossing in found.items():
        text = crossing_text((crossing["where"], crossing["current_a"])) if crossing["status"] == "done" else \
            f"failed: {crossing['reason']}"
        lines.append(f"| {name} | {text} |")
    lines += ["", "| Corner | One level (uA) | Bits | Errors | Code | BER bound (95 %) | Gaussian BER | "
              "Least margin (mV) | Least margin (sigma) |", "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append(run_row(f"| {entry['corner']} | {entry['current_a'] * 1e6:g} |", entry))
    return lines


def bathtub_tables(entries):
    lines = ["| Corner | One level (uA) | Eye centre (ps) | Zero-error width (ps) | Gaussian BER at the centre | "
             "Least margin at the centre (mV) | Least margin at the centre (sigma) |", "|---|---|---|---|---|---|---|"]
    for entry in entries:
        head = f"| {entry['corner']} | {entry['current_a'] * 1e6:.0f} |"
        if entry["status"] != "done":
            lines.append(f"{head} failed: {entry['reason']} | | | | |")
            continue
        centre = entry["offsets_s"].index(0.0)
        lines.append(f"{head} {entry['centre_s'] * 1e12:.0f} | {entry['zero_error_width_s'] * 1e12:.0f} | "
                     f"{ber_text(entry['log10_gaussian_ber'][centre])} | {entry['least_margin_v'][centre] * 1e3:.2f} | "
                     f"{entry['least_margin_sigma'][centre]:.1f} |")
    for entry in entries:
        if entry["status"] != "done":
            continue
        lines += ["", f"{entry['corner']}, {entry['current_a'] * 1e6:.0f} uA, {entry['bits']} bits a phase:", "",
                  "| Offset from the eye centre (ps) | Errors | Code | Gaussian BER | Least margin (mV) | "
                  "Least margin (sigma) |", "|---|---|---|---|---|---|"]
        for index, offset in enumerate(entry["offsets_s"]):
            lines.append(f"| {offset * 1e12:.0f} | {entry['errors'][index]} | {entry['codes'][index]:g} | "
                         f"{ber_text(entry['log10_gaussian_ber'][index])} | "
                         f"{entry['least_margin_v'][index] * 1e3:.2f} | {entry['least_margin_sigma'][index]:.1f} |")
    return lines


def calibration_tables(entries):
    lines = ["| Corner | Samples | Codes | Codes off the transistors' | Model residual (mV) | "
             "Transistors' trimmed (mV) | Largest model less transistors (mV) |", "|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        done = [entry for entry in entries if entry["corner"] == name and entry["status"] == "done"]
        if not done:
            continue
        codes = [entry["code"] for entry in done]
        model = [entry["residual_v"] * 1e3 for entry in done]
        transistors = [entry["transistor_trimmed_v"] * 1e3 for entry in done]
        apart = largest_apart(model, transistors)
        off = sum(entry["code"] != entry["transistor_code"] for entry in done)
        lines.append(f"| {name} | {len(done)} | {min(codes):g} to {max(codes):g} | {off} | "
                     f"{min(model):.2f} to {max(model):.2f} | {min(transistors):.2f} to {max(transistors):.2f} | "
                     f"{apart:.2f} |")
    lines += ["", "| Corner | Sample | Untrimmed (mV) | Model code | Transistors' code | Model residual (mV) | "
              "Transistors' trimmed (mV) |", "|---|---|---|---|---|---|---|"]
    for entry in entries:
        head = f"| {entry['corner']} | {entry['sample']} | {entry['untrimmed_v'] * 1e3:.2f} |"
        if entry["status"] != "done":
            lines.append(f"{head} failed: {entry['reason']} | | | |")
            continue
        lines.append(f"{head} {entry['code']:g} | {entry['transistor_code']:g} | {entry['residual_v'] * 1e3:.2f} | "
                     f"{entry['transistor_trimmed_v'] * 1e3:.2f} |")
    return lines


def report(record):
    """The human-readable tables of a record."""
    lines = ["# Long runs of the lane model", "",
             f"Parameters from {record['runs']}, noise from each corner's noise_estimate_uv, seed {record['seed']}, "
             f"step {record['step_s'] * 1e12:.0f} ps, {record['rate_bps'] / 1e6:.0f} Mb/s. Errors come from the runs "
             "with noise. Margins and the Gaussian BER come from the same runs without noise, moved to the noisy "
             "run's held code, so that the noise is not counted twice. A Gaussian BER below "
             f"1e{FLOOR_LOG10_BER} is shown as such; model_runs.json keeps its log10.", "",
             "| Corner | Noise (uV) | Aperture (ps) |", "|---|---|---|"]
    for name, corner in record["corners"].items():
        lines.append(f"| {name} | failed: {corner['reason']} | |" if corner["status"] != "done" else
                     f"| {name} | {corner['noise_v'] * 1e6:.1f} | {corner['aperture_s'] * 1e12:.1f} |")
    lines += ["", "## Sensitivity", "",
              f"Each one level runs from reset through the dark calibration into PRBS7 eight times over, the "
              f"reference lit at the same level and the clock at that level's eye centre. The crossing of "
              f"1e{TARGET_LOG10_BER:.0f} lies between the sweep points either side of it, with the estimate's "
              "equivalent Q taken as linear in the photocurrent.", "",
              *sensitivity_tables(record["sensitivity"], record["crossings"])]
    lines += ["", "## PRBS runs", "", *long_table(record["long_runs"])]
    lines += ["", "## Bathtubs", "", *bathtub_tables(record["bathtubs"])]
    lines += ["", "## Calibration over the mismatch samples", "",
              f"Offsets from {record['values']} and the transistors' codes from the offset runs beside it. Each "
              "sample's untrimmed offset shifts the model's, which then runs the dark calibration with its noise on. "
              "Codes are in units, half included, and the model's residual is its lit trip at the held code "
              "with the quarter unit on.", "",
              *calibration_tables(record["calibrations"])]
    lines += ["", "## Run times", "", "| Part | Time (s) |", "|---|---|"]
    lines += [f"| {part} | {seconds:.0f} |" for part, seconds in record["times_s"].items()]
    if record["failed"]:
        lines += ["", "## Failed runs", "", *[f"- {reason}" for reason in record["failed"]]]
    return lines


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"need at least one worker, got {count}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=ROOT / "build/signoff/modelruns/spec/model", type=Path,
                        help="the model bench's run folder, one folder a corner")
    parser.add_argument("--values", default=ROOT / "build/signoff/gaylux/spec/values.csv", type=Path,
                        help="values.csv of a sign-off run, its offset runs beside it in offset/")
    parser.add_argument("--out", default=ROOT / "build/model_runs", type=Path)
    parser.add_argument("--records", default=ROOT / "build/records", type=Path)
    parser.add_argument("--workers", default=2, type=workers, help="model runs at once (default 2)")
    arguments = parser.parse_args()

    failed = []
    times = {}
    record = {"runs": str(arguments.runs), "values": str(arguments.values), "rate_bps": RATE, "step_s": STEP,
              "seed": SEED, "confidence": CONFIDENCE, "workers": arguments.workers}
    arguments.records.mkdir(parents=True, exist_ok=True)

    # corners and offset samples
    corners = {}
    for name in CORNERS:
        try:
            corners[name] = Corner(name, arguments.runs, arguments.out)
        except (OSError, RuntimeError, ValueError) as error:
            corners[name] = error
            failed.append(f"{name}: {error}")
    try:
        offsets = read_offsets(arguments.values)
    except (OSError, ValueError) as error:
        offsets = {}
        failed.append(f"offset samples: {error}")

    with ThreadPoolExecutor(arguments.workers) as pool:
        started = time.monotonic()
        record["calibrations"] = calibrations(pool, corners, offsets, arguments.values, failed) if offsets else []
        times["calibrations"] = time.monotonic() - started

        started = time.monotonic()
        ready = [corner for corner in corners.values() if not isinstance(corner, Exception)]
        currents = sorted(set(CURRENTS) | set(BATHTUB_CURRENTS) | set(SENSITIVITY_CURRENTS), reverse=True)
        found = run_all(pool, [lambda c=corner, i=current: c.eye_centre(i) for corner in ready for current in currents])
        for index, corner in enumerate(ready):
            for place, current in enumerate(currents):
                corner.eye[current] = found[index * len(currents) + place]
                if isinstance(corner.eye[current], Exception):
                    failed.append(f"eye centre at {corner.name}, {current * 1e6:g} uA: {corner.eye[current]}")
        times["eye centres"] = time.monotonic() - started

        started = time.monotonic()
        record["bathtubs"] = bathtubs(pool, corners, failed)
        times["bathtubs"] = time.monotonic() - started

        started = time.monotonic()
        record["sensitivity"] = sensitivity(pool, corners, failed)
        record["crossings"] = crossings(record["sensitivity"], failed)
        times["sensitivity"] = time.monotonic() - started

        started = time.monotonic()
        record["long_runs"] = long_runs(pool, corners, failed)
        times["PRBS7 x 8 and PRBS15"] = time.monotonic() - started

    record["corners"] = {}
    for name, corner in corners.items():
        if isinstance(corner, Exception):
            record["corners"][name] = {"status": "failed", "reason": str(corner)}
            continue
        record["corners"][name] = {
            "status": "done", "noise_v": corner.noise, "aperture_s": corner.aperture, "parameters": corner.parameters,
            "eyes": {f"{current * 1e6:g}": (str(eye) if isinstance(eye, Exception) else eye)
                     for current, eye in corner.eye.items()}}
    eye_run = next((entry for entry in record["long_runs"] if entry["status"] == "done" and
                    (entry["corner"], entry["current_a"], entry["pattern"]) == (EYE_CORNER, EYE_CURRENT, EYE_PATTERN)),
                   None)
    if eye_run:
        corner = corners[EYE_CORNER]
        wave = arguments.out / EYE_CORNER / f"{EYE_PATTERN}_{EYE_CURRENT * 1e6:.0f}ua_wave.txt"
        record["eye_wave"] = {"file": str(wave), "corner": EYE_CORNER, "current_a": EYE_CURRENT,
                              "first_bit_s": corner.timing()[2], "bits": eye_run["bits"], "period_s": corner.period,
                              "instant_s": eye_run["instant_s"], "trip_v": held_trip(corner.parameters, eye_run["code"])}
    record["times_s"] = times
    record["failed"] = failed

    lines = report(record)
    (arguments.records / "model_runs.txt").write_text("\n".join(lines) + "\n")
    (arguments.records / "model_runs.json").write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(lines))
    if failed:
        raise SystemExit(f"model_runs: {len(failed)} failed; see {arguments.records / 'model_runs.txt'}")


if __name__ == "__main__":
    main()
