"""PRBS7 through the whole lane from reset: dark calibration, then 127 bits at the row's rate and photocurrent."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import lanebench, measure  # noqa: E402
from gaylux.prbs import prbs7, pwl_points, pwl_text  # noqa: E402

PREAMBLE = [1, 0] * 8
# the latch integrates its input from about 0.3 ns after the clock's rising edge
APERTURE = 0.3e-9
CALIBRATION_CYCLES = 60
DRIVER_LOAD = "30f"

# zero-volt sources in each block's supply, from the metered lane and logic
BLOCK_METERS = {
    "core": ["i(v.xlane.vmeter_xcore)"],
    "srlatch": ["i(v.xlane.vmeter_xsr)"],
    "outbuf": ["i(v.xlane.vmeter_xbuf)"],
    "logic": ["i(v.xlogic.vmeter_xclock_gate)"] + [f"i(v.xlogic.vmeter_xbuffer_{line})" for line in
                                                   ("trim4", "trim3", "trim2", "trim1", "trim0", "half", "quarter",
                                                    "cal_done")],
}


def eye_run(setting, pattern):
    """The front end alone with the clock held low, for the eye window and the driver's delay."""
    first = 5e-9
    signal = pwl_text(pwl_points(pattern, setting.rate, setting.photocurrent, 0.0, first, preamble=PREAMBLE))
    stop = first + (len(PREAMBLE) + len(pattern) + 2) * setting.period
    lines = lanebench.includes(setting, logic=False) + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", signal)
    lines += lanebench.photodiode("ref", "ref", f"dc {setting.photocurrent}")
    lines += [
        "vheld clk 0 0",
        "xlane sig ref clk vdd 0 0 0 0 0 0 fast dout vdd 0 gaylux_lane",
    ]
    lines += lanebench.clock_driver(setting, 1e-9, output="clkprobe")
    lines += [
        f"cprobe clkprobe 0 {DRIVER_LOAD}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.6e}",
        f"meas tran driver_delay trig v(clksrc) val={setting.vdd / 2} rise=1 targ v(clkprobe) val={setting.vdd / 2} rise=1",
        "wrdata eye.txt v(sig) v(ref)",
        ".endc",
    ]
    log = lanebench.run(setting, "eye", lines)
    delay = measure_value(log, "driver_delay")
    wave = measure.read_wrdata(setting.folder / "eye.txt")
    first_bit = first + len(PREAMBLE) * setting.period
    eye = measure.eye_window(wave.time, wave["v(sig)"], wave["v(ref)"], pattern, setting.rate, first_bit)
    return eye, delay


def measure_value(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"measure {name} failed")


def lane_run(setting, pattern, eye, driver_delay):
    period = setting.period
    light = lanebench.CAL_START + CALIBRATION_CYCLES * period
    data_start = light + 4 * period
    first_bit = data_start + len(PREAMBLE) * period
    stop = first_bit + (len(pattern) + 2) * period

    # clock edges at the pin fall on each bit's eye centre less the aperture
    edge_phase = (data_start + eye.centre - APERTURE - driver_delay + setting.shift) % period

    signal = pwl_text(pwl_points(pattern, setting.rate, setting.photocurrent, 0.0, data_start, preamble=PREAMBLE))
    reference = f"pwl(0 0 {light - 25e-12:.6e} 0 {light + 25e-12:.6e} {setting.photocurrent})"

    lanebench.link_logic(setting)
    lines = lanebench.includes(setting, metered=True) + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", signal)
    lines += lanebench.photodiode("ref", "ref", reference)
    lines += lanebench.calibrating_lane(setting, edge_phase)
    meters = [meter for names in BLOCK_METERS.values() for meter in names]
    lines += lanebench.transient("lane.txt", stop, lanebench.LANE_VECTORS + ["i(vdd)", "i(vclk)"] + meters)
    lanebench.run(setting, "lane", lines)
    wave = measure.read_wrdata(setting.folder / "lane.txt")
    return wave, light, first_bit, stop


def main():
    setting = lanebench.Setting.from_environment()
    pattern = prbs7()
    eye, driver_delay = eye_run(setting, pattern)
    wave, light, first_bit, stop = lane_run(setting, pattern, eye, driver_delay)
    half_supply = setting.vdd / 2
    period = setting.period

    levels = {name: float(np.interp(light, wave.time, wave[f"v({name})"])) for name in
              ("trim4", "trim3", "trim2", "trim1", "trim0", "half", "quarter", "cal_done")}
    code = sum(int(levels[f"trim{bit}"] > half_supply) << bit for bit in range(5))
    # without a held code the clock gate is still open, and neither errors nor power are the row's
    if levels["cal_done"] < half_supply:
        raise SystemExit("cal_done was still low when the detectors were lit")

    # bit j is decided at the edge placed in its eye, and read just before the next edge
    edges = measure.rising_crossings(wave.time, wave["v(clk)"], half_supply)
    placed = first_bit + np.arange(len(pattern)) * period + eye.centre - APERTURE + setting.shift
    nearest = np.abs(edges[np.newaxis, :] - placed[:, np.newaxis]).argmin(axis=1)
    decisions = edges[nearest]
    if np.max(np.abs(decisions - placed)) > 0.25 * period:
        raise SystemExit("the clock edges at the lane are not where the bench placed them")
    samples = decisions + period - 0.1e-9
    if samples[-1] > stop:
        raise SystemExit("the run ends before the last bit is read")
    result = measure.bit_errors(wave.time, wave["v(dout)"], samples, pattern, 0, setting.vdd)

    window = (first_bit, first_bit + len(pattern) * period)
    power = measure.supply_power(wave.time, wave["i(vdd)"], setting.vdd, *window)

    # the clock driver's own supply, which charges the CLK pin, kept apart from the IP's
    clock_power = measure.supply_power(wave.time, wave["i(vclk)"], setting.vdd, *window)
    blocks = {block: sum(measure.supply_power(wave.time, wave[meter], setting.vdd, *window) for meter in meters)
              for block, meters in BLOCK_METERS.items()}

    # every device on VDD sits in a metered block, so a shortfall is a block that the meters miss
    if abs(sum(blocks.values()) - power) > 0.005 * power:
        raise SystemExit(f"the blocks draw {sum(blocks.values()) * 1e6:.2f} uW of the supply's {power * 1e6:.2f} uW")

    print(f"errors = {result.errors}")
    print(f"eye_mv = {eye.opening * 1e3:.2f}")
    print(f"eye_width_ns = {eye.width * 1e9:.4f}")
    print(f"clock_phase_ns = {(decisions[0] - first_bit) * 1e9:.4f}")
    print(f"code = {code}")
    print(f"half = {int(levels['half'] > half_supply)}")
    print(f"quarter = {int(levels['quarter'] > half_supply)}")
    print(f"power_uw = {power * 1e6:.2f}")
    for block, value in blocks.items():
        print(f"power_{block}_uw = {value * 1e6:.2f}")
    print(f"power_clock_driver_uw = {clock_power * 1e6:.2f}")


if __name__ == "__main__":
    main()
