"""The logic's dark search on transistors, then every code three times with HALF and QUARTER low."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import lanebench, measure  # noqa: E402

CALIBRATION_CYCLES = 55
VOTES = 3
SIGNALS = ("trim4", "trim3", "trim2", "trim1", "trim0", "half", "quarter")

# the sweep takes over the trim lines ahead of the kit buffers, so the same
# transistors and the same mismatch draw serve the search and the sweep
OUTPUTS = "aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d half_d quarter_d cal_done_d enable_d]"
MUXED = "aoutputs [trim4_m trim3_m trim2_m trim1_m trim0_m half_m quarter_m cal_done_d enable_d]"


def sweep_wrapper(setting):
    text = (lanebench.ROOT / "benches/lib/gaylux_logic.spice").read_text()
    if text.count(OUTPUTS) != 1 or text.count(".ends gaylux_logic") != 1:
        raise SystemExit("benches/lib/gaylux_logic.spice no longer has the output bridge that the sweep takes over")
    lines = [
        "asweep [select sweep_trim4 sweep_trim3 sweep_trim2 sweep_trim1 sweep_trim0 sweep_half sweep_quarter]",
        "+ sweep_source",
        "aselect_n select select_n sweep_inverter",
    ]
    for name in SIGNALS:
        source = f"sweep_{name}"
        lines += [
            f"a{name}_logic [{name}_d select_n] {name}_l sweep_and",
            f"a{name}_sweep [{source} select] {name}_s sweep_and",
            f"a{name}_mux [{name}_l {name}_s] {name}_m sweep_or",
        ]
    lines += [
        '.model sweep_source d_source input_file="sweep.txt"',
        ".model sweep_inverter d_inverter rise_delay=1p fall_delay=1p",
        ".model sweep_and d_and rise_delay=1p fall_delay=1p",
        ".model sweep_or d_or rise_delay=1p fall_delay=1p",
    ]
    text = text.replace(OUTPUTS, MUXED).replace(".ends gaylux_logic", "\n".join(lines) + "\n.ends gaylux_logic")
    path = setting.folder / "gaylux_logic_sweep.spice"
    path.write_text(text)
    return path


def sweep_schedule(setting, start):
    """d_source rows: the sweep holds each code for three clock cycles, changing just after an edge."""
    rows = ["0 0s 0s 0s 0s 0s 0s 0s 0s"]
    for code in range(32):
        when = start + code * VOTES * setting.period
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(4, -1, -1))
        rows.append(f"{when:.6e} 1s {bits} 0s 0s")
    (setting.folder / "sweep.txt").write_text("\n".join(rows) + "\n")


def main():
    setting = lanebench.Setting.from_environment()
    period = setting.period
    edge_delay = 1e-9
    cycles = int(np.ceil((lanebench.CAL_START + CALIBRATION_CYCLES * period) / period))
    sweep_start = edge_delay + cycles * period + 0.5e-9
    stop = sweep_start + (32 * VOTES + 1) * period

    lanebench.link_logic(setting)
    wrapper = sweep_wrapper(setting)
    sweep_schedule(setting, sweep_start)
    lines = lanebench.includes(setting, logic=False) + [f'.include "{wrapper}"'] + lanebench.supplies(setting)
    lines += lanebench.photodiode("sig", "sig", "dc 0")
    lines += lanebench.photodiode("ref", "ref", "dc 0")
    lines += lanebench.calibrating_lane(setting, edge_delay)
    lines += lanebench.transient("cal.txt", stop, lanebench.LANE_VECTORS)
    lanebench.run(setting, "cal", lines)
    wave = measure.read_wrdata(setting.folder / "cal.txt")
    half_supply = setting.vdd / 2

    # the search's code, read just before the sweep takes over
    held = sweep_start - 0.2e-9
    if np.interp(held, wave.time, wave["v(cal_done)"]) < half_supply:
        raise SystemExit("cal_done never rose before the sweep, so the search gave no code")
    sar_code = sum(int(np.interp(held, wave.time, wave[f"v(trim{bit})"]) > half_supply) << bit for bit in range(5))

    # each code's three decisions, read just before the edge that follows each one
    edges = measure.rising_crossings(wave.time, wave["v(clk)"], half_supply)
    majorities = []
    for code in range(32):
        begin = sweep_start + code * VOTES * period
        chosen = edges[(edges > begin) & (edges < begin + VOTES * period)]
        if len(chosen) != VOTES:
            raise SystemExit(f"code {code}: {len(chosen)} clock edges in its slot, expected {VOTES}")
        levels = np.interp(chosen + period - 0.1e-9, wave.time, wave["v(dout)"])
        majorities.append(measure.majority(levels > half_supply))
    swept = measure.sweep_code(majorities)
    (setting.folder / "sweep_decisions.txt").write_text("".join(map(str, majorities)) + "\n")

    print(f"sar_code = {sar_code}")
    print(f"sweep_code = {swept}")
    print(f"code_error_lsb = {measure.code_error(sar_code, swept)}")
    print(f"sweep_changes = {int(np.count_nonzero(np.diff(majorities)))}")


if __name__ == "__main__":
    main()
