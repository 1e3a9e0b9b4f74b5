"""The lane's offset as its own search calibrates it at the row's rate, read at Q through the forced code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import deadzone, lanebench, measure  # noqa: E402

CALIBRATION_CYCLES = 55
CLOCK_DELAY = 1e-9

# the forced code reaches the trim lines two gated edges after FORCE_CODE rises, and holds off
# the search that the lane's cal_start pulse would start
FORCE_RISE = lanebench.RESET_RELEASE + 1e-9
TRIAL_EDGE = 12
PREPARE = 10e-3

# the signal steps just after the last warm-up decision has integrated. The detector node's time
# constant is near 0.5 ns at the slow corners, too long for a step of 18 mV to settle within one
# cycle at 400 Mb/s, so the trial input is held for two cycles and Q is read after the second
STEP_PHASE = 0.45
TRIAL_CYCLES = 2

CURVE_POINTS = 256


def curves(setting):
    """Each detector node against its own photocurrent, the clock held low."""
    top = 2 * setting.photocurrent
    step = top / CURVE_POINTS
    lines = lanebench.includes(setting, logic=False) + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", "dc 0")
    lines += lanebench.photodiode("ref", "ref", "dc 0")
    lines += [
        "vheld clk 0 0",
        "xlane sig ref clk 0 0 0 0 0 0 0 fast dout vdd 0 gaylux_lane",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc isig 0 {top:.6e} {step:.6e}",
        "wrdata curve_sig.txt v(sig)",
        f"dc iref 0 {top:.6e} {step:.6e}",
        "wrdata curve_ref.txt v(ref)",
        ".endc",
    ]
    lanebench.run(setting, "curves", lines)
    signal = measure.read_wrdata(setting.folder / "curve_sig.txt")
    reference = measure.read_wrdata(setting.folder / "curve_ref.txt")
    return (signal.time, signal["v(sig)"]), (reference.time, reference["v(ref)"])


class Detectors:
    """Inputs in volts about the lit reference, as signal currents, from the two curves."""

    def __init__(self, signal, reference, photocurrent):
        currents, volts = (np.asarray(values) for values in signal)
        if not np.all(np.diff(volts) > 0):
            raise SystemExit("the signal node does not rise with its photocurrent over the whole curve")
        self.currents = currents
        self.volts = volts
        self.reference = float(np.interp(photocurrent, *reference))

    def current(self, difference):
        """The signal current that puts the signal node difference above the lit reference."""
        target = self.reference + difference
        if not self.volts[0] < target < self.volts[-1]:
            raise SystemExit(f"an input of {difference * 1e3:.3f} mV lies beyond the signal detector's curve")
        return float(np.interp(target, self.volts, self.currents))


def search_run(setting):
    """The lane's own dark search at the row's rate, and the code, half and quarter that it holds."""
    stop = lanebench.CAL_START + CALIBRATION_CYCLES * setting.period
    lanebench.link_logic(setting)
    lines = lanebench.includes(setting) + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", "dc 0")
    lines += lanebench.photodiode("ref", "ref", "dc 0")
    lines += lanebench.calibrating_lane(setting, CLOCK_DELAY)
    lines += lanebench.transient("search.txt", stop, lanebench.LANE_VECTORS)
    lanebench.run(setting, "search", lines)
    wave = measure.read_wrdata(setting.folder / "search.txt")
    half_supply = setting.vdd / 2
    held = stop - 0.2e-9
    if np.interp(held, wave.time, wave["v(cal_done)"]) < half_supply:
        raise SystemExit("cal_done never rose, so the search gave no code")
    code = sum(int(np.interp(held, wave.time, wave[f"v(trim{bit})"]) > half_supply) << bit for bit in range(5))
    half = int(np.interp(held, wave.time, wave["v(half)"]) > half_supply)
    quarter = int(np.interp(held, wave.time, wave["v(quarter)"]) > half_supply)
    return code, half, quarter


def edge_time(setting, index):
    """Rising edge index of the clock source, ahead of the driver's delay."""
    return CLOCK_DELAY + index * setting.period


def trial_deck(setting, held, before, after, output):
    """Warm-up cycles at the current before, then the trial cycles at the current after, with the code forced."""
    step = edge_time(setting, TRIAL_EDGE - 1) + STEP_PHASE * setting.period
    stop = edge_time(setting, TRIAL_EDGE + TRIAL_CYCLES) + 0.4 * setting.period
    signal = f"pwl(0 {before:.9e} {step:.6e} {before:.9e} {step + 20e-12:.6e} {after:.9e})"
    lanebench.link_logic(setting)
    lines = lanebench.includes(setting) + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", signal)
    lines += lanebench.photodiode("ref", "ref", f"dc {setting.photocurrent:.9e}")
    lines += lanebench.calibrating_lane(setting, CLOCK_DELAY, [(FORCE_RISE, 1, *held)])
    lines += lanebench.transient(output, stop, ["v(clk)", "v(xlane.q)"] + lanebench.LANE_VECTORS[2:])
    return lines


def forced_code(wave, at, vdd):
    """The code, half and quarter on the trim lines at time at."""
    code = sum(int(np.interp(at, wave.time, wave[f"v(trim{bit})"]) > vdd / 2) << bit for bit in range(5))
    return (code, int(np.interp(at, wave.time, wave["v(half)"]) > vdd / 2),
            int(np.interp(at, wave.time, wave["v(quarter)"]) > vdd / 2))


def main():
    setting = lanebench.Setting.from_environment()
    signal, reference = curves(setting)
    detectors = Detectors(signal, reference, setting.photocurrent)
    held = search_run(setting)
    print(f"code = {held[0]}")
    print(f"half = {held[1]}")
    print(f"quarter = {held[2]}")

    searches = {1: deadzone.ThresholdSearch(1, limit=8e-3, resolution=20e-6),
                -1: deadzone.ThresholdSearch(-1, limit=8e-3, resolution=20e-6)}
    record = []
    names = []

    def trial(direction, prepare, drive):
        name = f"trial_{len(names):02d}"
        names.append(name)
        lines = trial_deck(setting, held, detectors.current(prepare), detectors.current(drive), f"{name}.txt")
        lanebench.run(setting, name, lines)
        wave = measure.read_wrdata(setting.folder / f"{name}.txt")
        edges, bits = deadzone.bits_before_edges(wave.time, wave["v(xlane.q)"], wave["v(clk)"], setting.vdd)
        if len(edges) != TRIAL_EDGE + TRIAL_CYCLES + 1:
            raise ValueError(f"{len(edges)} rising clock edges, expected {TRIAL_EDGE + TRIAL_CYCLES + 1}")

        # the trim lines must carry the searched code through the warm-up and the trial
        for at in (edges[TRIAL_EDGE - 3], edges[TRIAL_EDGE + TRIAL_CYCLES]):
            seen = forced_code(wave, at, setting.vdd)
            if seen != held:
                raise ValueError(f"the trim lines held {seen} at {at * 1e9:.2f} ns, not the forced {held}")
        record.append(f"{name} direction {direction:+d} input_uv {drive * 1e6:.3f} q {bits[TRIAL_EDGE - 2:]}")

        # a first trial cycle that already takes the bit leaves the second to keep it
        return bits[TRIAL_EDGE], bits[TRIAL_EDGE + TRIAL_CYCLES]

    try:
        deadzone.run_searches(searches, PREPARE, trial)
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"calibrated: {names[-1] if names else 'trials'}: {error}") from None
    count = len(names)
    (setting.folder / "trials.txt").write_text("\n".join(record) + "\n")

    up, down = searches[1], searches[-1]
    for label, search in (("up", up), ("down", down)):
        if search.stage != "converged":
            raise SystemExit(f"calibrated: the {label} search ended {search.stage}, with no trip within "
                             f"{search.limit * 1e3:g} mV of zero")
    rising, falling = up.moved_at, down.moved_at
    worst = rising if abs(rising) >= abs(falling) else falling
    print(f"trip_up_mv = {rising * 1e3:.4f}")
    print(f"trip_down_mv = {falling * 1e3:.4f}")
    print(f"offset_mv = {worst * 1e3:.4f}")

    # the dead-zone bench's width, with the detectors' memory of the last decision in it
    band = deadzone.width(up.moved_at, down.moved_at, up.stayed_at, down.stayed_at)
    print(f"dead_zone_mv = {band * 1e3:.4f}")
    print(f"trials = {count}")


if __name__ == "__main__":
    main()
