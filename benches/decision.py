"""Latch decision time against its input, from 10 mV down to 10 uV about the balance point."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import deadzone, lanebench, measure  # noqa: E402

INPUTS = (10e-3, 1e-3, 100e-6, 10e-6)
WARMUP = 3
HALVINGS = 26


def deck(setting):
    period = setting.period
    cycles = WARMUP + 1
    stop = (cycles + 0.5) * period
    judged = (WARMUP + 0.5) * period
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']

    # an extracted core is flat, so the replica takes the load from its own cell file
    if ".subckt gaylux_load" not in setting.netlist.read_text().lower():
        lines.append(f'.include "{lanebench.ROOT}/cells/gaylux_load.spice"')
    lines += [f"vdd vdd 0 {setting.vdd}", f"vpd vpd 0 {setting.vpd}"]

    # the lit reference level, from a replica of the two reference loads
    lines += [f"irep vpd rep dc {setting.photocurrent}", "xrep1 rep vdd 0 gaylux_load", "xrep2 rep vdd 0 gaylux_load"]

    # inputs from stiff sources about that level, so the balance point is found to nanovolts
    lines += ["vsig sig 0 dc 0", "vref ref 0 dc 0"]
    lines += [f"vclk clkd 0 pulse(0 {setting.vdd} {period / 2:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
              "rclk clkd clk 200", f"vfast fast 0 {setting.fast_level}"]
    lines += [f"vt4 t4 0 {setting.vdd}", "vt3 t3 0 0", "vt2 t2 0 0", "vt1 t1 0 0", "vt0 t0 0 0", f"vh th 0 {setting.vdd}", "vq tq 0 0"]
    lines += ["xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq fast vdd 0 gaylux_core",
              "xsr outp outn q vdd 0 gaylux_srlatch"]
    lines += [".save v(outp) v(outn) v(clk) v(rep) v(xcore.ints) v(xcore.intr)", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", "let common = v(rep)", 'set level = "$&common"', "echo \"reference_mv = $&common\"",
              "setplot const", "let lo = -0.03", "let hi = 0.03", "let k = 0"]

    lines += ["alter vref dc = $level"]
    lines += lanebench.balance_search(HALVINGS, stop, judged + period / 2 - 0.05e-9)
    lines += ["let width = bracket",
              'echo "balance_v = $&balance"',
              'echo "bracket_v = $&width"']

    # each input either side of the balance point, one waveform each
    for index, step in enumerate(INPUTS):
        for sign, name in ((1, "above"), (-1, "below")):
            lines += ["setplot const",
                      f"let vs = $level + balance + {sign * step:.3e}",
                      "alter vsig dc = vs",
                      f"tran 5p {stop:.6e}",
                      f"wrdata decision_{index}_{name}.txt v(outp) v(outn) v(clk) v(xcore.ints) v(xcore.intr)",
                      "destroy all"]

    # at the balance point itself, where the outputs sit together longest
    lines += ["setplot const", "let vs = $level + balance", "alter vsig dc = vs",
              f"tran 5p {stop:.6e}", "wrdata decision_balance.txt v(outp) v(outn) v(clk)", "destroy all"]
    lines += [".endc"]
    return lines, judged


def switch_deck(setting):
    """The SR latch's set input swept with reset low, for the level at which its input inverter switches."""
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f"vdd vdd 0 {setting.vdd}", "vsetp setp 0 dc 0",
             "xsr setp 0 q vdd 0 gaylux_srlatch",
             ".save v(setp) v(xsr.setb)", ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vsetp 0 {setting.vdd} 0.5m", "wrdata srswitch.txt v(setp) v(xsr.setb)", ".endc"]
    return lines


def main():
    setting = lanebench.Setting.from_environment()
    lines, judged = deck(setting)
    log = lanebench.run(setting, "decision", lines)

    # a failed measure keeps its old value, which would steer the search silently
    if re.search(r"(?im)^.*\bmeas\w*\b.*\bfail", log):
        raise SystemExit("decision: a measure failed during the balance search")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = words[2]
    for name in ("balance_v", "bracket_v"):
        if name not in values:
            raise SystemExit(f"decision: the search printed no {name}")
    if float(values["bracket_v"]) > INPUTS[-1] / 10:
        raise SystemExit(f"decision: the balance bracket is {values['bracket_v']} V, too wide for the smallest input")

    print(f"balance_mv = {float(values['balance_v']) * 1e3:.4f}")
    ends = []
    levels = []
    half_period = setting.period / 2
    for index, step in enumerate(INPUTS):
        times = []
        for name, sign in (("above", 1), ("below", -1)):
            wave = measure.read_wrdata(setting.folder / f"decision_{index}_{name}.txt")
            edges = measure.rising_crossings(wave.time, wave["v(clk)"], setting.vdd / 2)
            edge = edges[np.argmin(np.abs(edges - judged))]
            times.append(measure.decision_time(wave.time, wave["v(outp)"], wave["v(outn)"], edge, setting.vdd / 2, sign,
                                               edge + half_period))
            # where integration ends: the higher integrating node as the first output leaves the ground
            if index == 0:
                leading = np.maximum(wave["v(outp)"], wave["v(outn)"])
                starts = measure.rising_crossings(wave.time, leading, 0.1 * setting.vdd)
                starts = starts[starts > edge]
                if len(starts) == 0:
                    raise SystemExit(f"decision: no output left the ground after the judged edge ({name})")
                top = np.maximum(wave["v(xcore.ints)"], wave["v(xcore.intr)"])
                ends.append(float(np.interp(starts[0], wave.time, top)))

            # where both outputs sit while the smallest input is still undecided
            if step == INPUTS[-1]:
                levels.append(deadzone.balance_level(wave.time, wave["v(outp)"], wave["v(outn)"], edge,
                                                     edge + half_period))
        label = f"{step * 1e3:g}mv" if step >= 1e-3 else f"{step * 1e6:g}uv"
        worst = max(times)
        if np.isfinite(worst):
            print(f"decision_ns_{label} = {worst * 1e9:.4f}")
        else:
            print(f"unresolved_{label} = 1")
    print(f"integration_end_mv = {max(ends) * 1e3:.1f}")

    wave = measure.read_wrdata(setting.folder / "decision_balance.txt")
    edges = measure.rising_crossings(wave.time, wave["v(clk)"], setting.vdd / 2)
    edge = edges[np.argmin(np.abs(edges - judged))]
    levels.append(deadzone.balance_level(wave.time, wave["v(outp)"], wave["v(outn)"], edge, edge + half_period))

    lanebench.run(setting, "srswitch", switch_deck(setting))
    try:
        sweep = measure.read_wrdata(setting.folder / "srswitch.txt")
        switch = deadzone.switching_point(sweep.time, sweep["v(xsr.setb)"], setting.vdd / 2)
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"decision: SR latch sweep: {error}") from None
    print(f"balance_level_mv = {max(levels) * 1e3:.1f}")
    print(f"srlatch_switch_mv = {switch * 1e3:.1f}")
    print(f"switch_margin_mv = {(switch - max(levels)) * 1e3:.1f}")


if __name__ == "__main__":
    main()
