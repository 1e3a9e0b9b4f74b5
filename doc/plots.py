"""The datasheet's plots, from the model runs, the trim sweep and a sign-off run's values."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gaylux import lanemodel, measure  # noqa: E402
from model_runs import (CONFIDENCE, CORNERS, FLOOR_LOG10_BER, SENSITIVITY_PATTERN, TARGET_LOG10_BER,  # noqa: E402
                        equivalent_q, log_tail, read_offsets)

TRIM_CORNERS = ("tt_025C_1v80", "ss_n40C_1v62", "ff_n40C_1v98")
CODES = 32
COLOURS = {"tt_025C_1v80": "black", "ss_105C_1v62": "tab:red", "ss_n40C_1v62": "tab:blue",
           "ff_n40C_1v98": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def read_trip_sweep(path):
    """Lit trips in mV at codes 0 to 31 from a trip sweep's run.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    trips = {}
    for line in text.splitlines():
        found = re.match(r"^trip_mv_code(\d+)\s*=\s*(\S+)\s*$", line)
        if not found:
            if line.startswith("trip_mv_code"):
                raise PlotError(f"{path}: unreadable line '{line}'")
            continue
        code = int(found.group(1))
        try:
            trip = float(found.group(2))
        except ValueError:
            raise PlotError(f"{path}: trip at code {code} is not a number: {found.group(2)}") from None
        if code in trips:
            raise PlotError(f"{path}: code {code} given twice")
        trips[code] = trip
    missing = [code for code in range(CODES) if code not in trips]
    if missing or len(trips) != CODES:
        raise PlotError(f"{path}: expected trips at codes 0 to {CODES - 1}, missing {missing or 'none'}, "
                        f"{len(trips)} found")
    return [trips[code] for code in range(CODES)]


def fold(time, values, start, period, count):
    """Two-bit traces of values, one starting at each of count bit starts after start, time from its bit start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or not np.all(np.diff(time) > 0):
        raise PlotError("a wave needs increasing times and one value at each")
    if count < 1:
        raise PlotError("no bits to fold")
    if start < time[0] or start + (count + 1) * period > time[-1] + 1e-15:
        raise PlotError("the wave does not cover the bits to fold")
    traces = []
    for index in range(count):
        begin = start + index * period
        low = np.searchsorted(time, begin - 1e-15)
        high = np.searchsorted(time, begin + 2 * period + 1e-15)
        traces.append(np.column_stack([time[low:high] - begin, values[low:high]]))
    return traces


def read_wave(path, *columns):
    try:
        wave = measure.read_wrdata(path)
        return wave.time, [wave[column] for column in columns]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: unreadable wave ({error})") from None


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None


def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")


def save(figure_handle, path):
    figure_handle.savefig(path, dpi=DPI)
    plt.close(figure_handle)


def read_pulse(path):
    """Height, centre of the rising edge and centre of the falling edge of the pulse on isig in a frontend deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"(?mi)^isig\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text)
    if len(found) != 1:
        raise PlotError(f"{path}: expected one pulse on isig, found {len(found)}")
    try:
        low, high, delay, rise, fall, width = (float(word) for word in found[0].split()[:6])
    except ValueError:
        raise PlotError(f"{path}: unreadable pulse '{found[0]}'") from None
    if not (high > low and delay >= 0 and rise > 0 and fall > 0 and width > 0):
        raise PlotError(f"{path}: pulse '{found[0]}' is not a rising step and back")
    return high - low, delay + rise / 2, delay + rise + width + fall / 2


def plot_detector(folder, png):
    pulses = {read_pulse(Path(folder) / corner / "frontend.sp") for corner in CORNERS}
    if len(pulses) != 1:
        raise PlotError(f"{folder}: the corners' pulses differ")
    (height, on, off), = pulses
    figure_handle, (rising, falling) = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        for name, style in (("frontend_rise.txt", "-"), ("rise_wave.txt", "--")):
            time, (node,) = read_wave(Path(folder) / corner / name, "v(sig)")
            for axes in (rising, falling):
                axes.plot(time * 1e9, node * 1e3, color=COLOURS[corner], linewidth=1.2, linestyle=style,
                          label=corner if style == "-" else None)
    rising.plot([], [], color="grey", label="extracted core")
    rising.plot([], [], color="grey", linestyle="--", label="model")
    for axes, edge, name in ((rising, on, "rising"), (falling, off, "falling")):
        axes.set_xlim((edge - 1e-9) * 1e9, (edge + 5e-9) * 1e9)
        axes.set_xlabel(f"time, {name} edge (ns)")
        axes.grid(alpha=0.3)
    rising.set_ylabel("v(sig) (mV)")
    rising.legend(fontsize=7)
    figure_handle.suptitle(f"Detector node, {height * 1e6:.0f} uA pulse")
    save(figure_handle, png)


def plot_eye(runs, wave_file, png):
    eye = read_json(runs).get("eye_wave")
    if not eye:
        raise PlotError(f"{runs}: no eye_wave entry; the run it names failed or was not made")
    time, (signal, reference) = read_wave(wave_file, "v(sig)", "v(ref)")
    period = eye["period_s"]
    traces = fold(time, signal - reference, eye["first_bit_s"], period, eye["bits"] - 1)
    figure_handle, axes = figure()
    scaled = [trace * np.array([1e9, 1e3]) for trace in traces]
    axes.add_collection(LineCollection(scaled, colors="tab:blue", linewidths=0.5, alpha=0.15))
    axes.autoscale()
    instants = [(eye["instant_s"] + shift) * 1e9 for shift in (0, period)]
    for index, instant in enumerate(instants):
        axes.axvline(instant, color="black", linewidth=0.8, label="sampling instant" if index == 0 else None)
    axes.axhline(eye["trip_v"] * 1e3, color="black", linestyle="--", linewidth=0.8, label="trip at the held code")
    axes.set_xlabel("time from the bit start (ns)")
    axes.set_ylabel("v(sig) - v(ref) (mV)")
    axes.set_title(f"Model eye, {eye['corner']}, {eye['current_a'] * 1e6:.0f} uA, {eye['bits']} bits")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure_handle, png)


def plot_offset(values, png):
    try:
        offsets = read_offsets(values)
    except OSError as error:
        raise PlotError(f"cannot read {values}: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(str(error)) from None
    missing = [corner for corner in CORNERS if corner not in offsets]
    if missing:
        raise PlotError(f"{values}: no offset samples at {', '.join(missing)}")
    figure_handle, axes = figure()
    ticks = []
    first = 0
    for corner in CORNERS:
        samples = sorted(offsets[corner])
        place = first + np.arange(len(samples))
        before = [offsets[corner][sample]["untrimmed"] * 1e3 for sample in samples]
        after = [offsets[corner][sample]["trimmed"] * 1e3 for sample in samples]
        axes.plot(place, before, "o", markerfacecolor="none", color="grey", markersize=4,
                  label="before trim" if first == 0 else None)
        axes.plot(place, after, "o", color="black", markersize=3, label="after trim" if first == 0 else None)
        ticks.append(first + (len(samples) - 1) / 2)
        first += len(samples) + 3
    axes.set_xticks(ticks, CORNERS, fontsize=8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("corner, mismatch samples in order")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("Latch offset before and after trim")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    save(figure_handle, png)


def plot_trim(folder, png):
    figure_handle, axes = figure()
    for corner in TRIM_CORNERS:
        trips = read_trip_sweep(Path(folder) / corner / "run.log")
        axes.plot(range(CODES), trips, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("lit trip, half unit on (mV)")
    axes.set_title("Trim transfer")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure_handle, png)


def floor_clip(log10_rates, floor):
    """Rates to draw and which of them lie below the floor, drawn at it."""
    log10_rates = np.asarray(log10_rates, dtype=float)
    if log10_rates.ndim != 1 or len(log10_rates) == 0 or not np.all(np.isfinite(log10_rates)):
        raise PlotError("need finite log10 BERs to draw")
    below = log10_rates < floor
    return 10.0 ** np.where(below, floor, log10_rates), below


def ber_line(currents, log10_rates, steps=16):
    """The estimate between its points with its equivalent Q linear in the current, as the 1e-12 crossing takes it."""
    if len(currents) != len(log10_rates) or len(currents) < 2:
        raise PlotError("need a log10 BER at each of two or more currents")
    points = sorted(zip(currents, log10_rates))
    try:
        points = [(current, equivalent_q(rate)) for current, rate in points]
    except ValueError as error:
        raise PlotError(str(error)) from None
    line = []
    for (low, low_q), (high, high_q) in zip(points, points[1:]):
        for fraction in np.arange(steps) / steps:
            line.append((low + fraction * (high - low), low_q + fraction * (high_q - low_q)))
    line.append(points[-1])
    return (np.array([current for current, _ in line]),
            np.array([log_tail(q) / np.log(10) for _, q in line]))


def ber_curve(record, corner):
    """Currents, log10 estimates, errors and bits of a corner's curve: its sweep, then the PRBS7 x 8 runs above it."""
    sweep = [entry for entry in record.get("sensitivity", []) if entry["corner"] == corner]
    if not sweep:
        raise PlotError(f"no sensitivity sweep at {corner}")
    if any(entry["status"] != "done" for entry in sweep):
        raise PlotError(f"the sensitivity sweep at {corner} has failed runs")
    top = max(entry["current_a"] for entry in sweep)
    above = [entry for entry in record.get("long_runs", []) if entry["corner"] == corner and
             entry["pattern"] == SENSITIVITY_PATTERN and entry["current_a"] > top]
    if not above or any(entry["status"] != "done" for entry in above):
        raise PlotError(f"no finished {SENSITIVITY_PATTERN} runs above {top * 1e6:g} uA at {corner}")
    return sorted((entry["current_a"], entry["log10_gaussian_ber"], entry["errors"], entry["bits"])
                  for entry in sweep + above)


def plot_ber(runs, png):
    record = read_json(runs)
    curves = {corner: ber_curve(record, corner) for corner in CORNERS}
    prbs15 = [entry for entry in record.get("long_runs", []) if entry["pattern"] == "prbs15"]
    if not prbs15 or any(entry["status"] != "done" for entry in prbs15):
        raise PlotError(f"{runs}: missing or failed PRBS15 runs")

    figure_handle, axes = figure()
    floor = 10.0 ** FLOOR_LOG10_BER
    bounds = {}
    counted = []
    clipped = False
    for corner, points in curves.items():
        currents, rates, errors, bits = (np.array(column) for column in zip(*points))
        drawn, below = floor_clip(rates, FLOOR_LOG10_BER)
        noise = record["corners"][corner]["noise_v"]
        line_currents, line_rates = ber_line(currents, rates)

        # the line runs a decade past the floor, so that the axes cut it where it leaves them
        axes.plot(line_currents * 1e6, 10.0 ** np.maximum(line_rates, FLOOR_LOG10_BER - 1), "-",
                  color=COLOURS[corner], linewidth=1.2, label=f"{corner}, sigma {noise * 1e6:.0f} uV")
        axes.plot(currents[~below] * 1e6, drawn[~below], "o", color=COLOURS[corner], markersize=3)
        if below.any():
            clipped = True
            axes.plot(currents[below] * 1e6, drawn[below], "v", color=COLOURS[corner], markersize=5,
                      linestyle="none", clip_on=False)
        for current, count, total in zip(currents, errors, bits):
            if count == 0:
                bounds.setdefault(int(total), []).append(current * 1e6)
            else:
                counted.append((current * 1e6, count / total, COLOURS[corner]))
    for entry in prbs15:
        if entry["errors"] == 0:
            bounds.setdefault(entry["bits"], []).append(entry["current_a"] * 1e6)
        else:
            counted.append((entry["current_a"] * 1e6, entry["errors"] / entry["bits"], COLOURS[entry["corner"]]))

    for index, (total, currents) in enumerate(sorted(bounds.items())):
        limit = lanemodel.error_rate_bound(0, total, CONFIDENCE)
        axes.plot(sorted(set(currents)), [limit] * len(set(currents)), "^sD"[index % 3], color="grey",
                  markerfacecolor="none",
                  markersize=6, linestyle="none", label=f"{CONFIDENCE:.0%} bound, no errors in {total} bits")
    for current, rate, colour in counted:
        axes.plot(current, rate, "*", color=colour, markersize=8, linestyle="none")
    if counted:
        axes.plot([], [], "*", color="grey", linestyle="none", label="errors counted with noise on")
    if clipped:
        axes.plot([], [], "v", color="grey", linestyle="none", label=f"estimate below 1e{FLOOR_LOG10_BER}, at the edge")
    axes.axhline(10.0 ** TARGET_LOG10_BER, color="black", linestyle="--", linewidth=0.8,
                 label=f"1e{TARGET_LOG10_BER:.0f}")

    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(0.9, 55)
    axes.set_ylim(floor, 1)
    ticks = [1, 2, 3, 5, 10, 20, 30, 50]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.set_yticks([10.0 ** exponent for exponent in range(FLOOR_LOG10_BER, 1, 5)])
    axes.set_xlabel("one-level photocurrent (uA)")
    axes.set_ylabel("BER")
    axes.set_title("Model BER estimate, noise sigma from .noise, PRBS7 x 8 margins", fontsize=10)
    axes.grid(alpha=0.3, which="major")
    axes.legend(fontsize=6.5, loc="lower right", bbox_to_anchor=(1, 0.06))
    save(figure_handle, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-runs", default=ROOT / "build/signoff/modelruns/spec/model", type=Path,
                        help="the model bench's run folder, one folder a corner")
    parser.add_argument("--runs-json", default=ROOT / "build/records/model_runs.json", type=Path)
    parser.add_argument("--eye-wave", default=ROOT / "build/model_runs/tt_025C_1v80/prbs7x8_50ua_wave.txt",
                        type=Path)
    parser.add_argument("--values", default=ROOT / "build/signoff/gaylux/spec/values.csv", type=Path)
    parser.add_argument("--trip-sweep", default=ROOT / "build/signoff/gaylux.sim.tripsweep/spec/tripsweep",
                        type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    arguments = parser.parse_args()

    plots = {
        "plot_detector.png": lambda png: plot_detector(arguments.model_runs, png),
        "plot_eye.png": lambda png: plot_eye(arguments.runs_json, arguments.eye_wave, png),
        "plot_offset.png": lambda png: plot_offset(arguments.values, png),
        "plot_trim.png": lambda png: plot_trim(arguments.trip_sweep, png),
        "plot_ber.png": lambda png: plot_ber(arguments.runs_json, png),
    }
    failed = []
    for name, draw in plots.items():
        try:
            draw(arguments.out / name)
            print(f"wrote {arguments.out / name}")
        except PlotError as error:
            plt.close("all")
            failed.append(f"{name}: {error}")
        except (KeyError, TypeError) as error:
            plt.close("all")
            failed.append(f"{name}: an entry of its input is missing or garbled ({error!r})")
    if failed:
        raise SystemExit("plots failed:\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
