"""Dead zone of the latch as the SR latch sees it: the inputs about the balance point that leave Q unchanged."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import deadzone, lanebench, measure  # noqa: E402

WARMUP = 3
HALVINGS = 20
SPAN = 30e-3
PREPARE = 10e-3
STEP_EDGE = 20e-12
VECTORS = "v(q) v(clk) v(outp) v(outn)"


def circuit(setting, sig, ref):
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']

    # an extracted core is flat, so the replica takes the load from its own cell file
    if ".subckt gaylux_load" not in setting.netlist.read_text().lower():
        lines.append(f'.include "{lanebench.ROOT}/cells/gaylux_load.spice"')
    lines += [f"vdd vdd 0 {setting.vdd}", f"vsig sig 0 {sig}", f"vref ref 0 {ref}"]

    period = setting.period
    lines += [f"vclk clkd 0 pulse(0 {setting.vdd} {period / 2:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
              "rclk clkd clk 200", f"vfast fast 0 {setting.fast_level}"]
    lines += [f"vt4 t4 0 {setting.vdd}", "vt3 t3 0 0", "vt2 t2 0 0", "vt1 t1 0 0", "vt0 t0 0 0", f"vh th 0 {setting.vdd}", "vq tq 0 0"]

    # q carries the output buffer and the lane's load on dout
    lines += ["xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq fast vdd 0 gaylux_core",
              "xsr outp outn q vdd 0 gaylux_srlatch",
              "xbuf q dout vdd 0 gaylux_outbuf",
              "cdout dout 0 20f"]
    return lines


def balance_deck(setting):
    period = setting.period
    stop = (WARMUP + 1.5) * period
    judged = (WARMUP + 0.5) * period
    lines = circuit(setting, "dc 0", "dc 0")

    # the lit reference level, from a replica of the two reference loads
    lines += [f"vpd vpd 0 {setting.vpd}", f"irep vpd rep dc {setting.photocurrent}",
              "xrep1 rep vdd 0 gaylux_load", "xrep2 rep vdd 0 gaylux_load"]
    lines += [f".save {VECTORS} v(rep)", ".control",
              "op", "let common = v(rep)", 'set level = "$&common"', 'echo "level = $level"',
              "destroy all", "setplot const", "alter vref dc = $level",
              f"let lo = {-SPAN}", f"let hi = {SPAN}", "let k = 0"]

    lines += lanebench.balance_search(HALVINGS, stop, judged + period / 2 - 0.05e-9)
    lines += ["print balance",
              "print bracket",
              ".endc"]
    return lines


def trial_deck(setting, level, balance, prepare, trial, output):
    period = setting.period
    step = (WARMUP + 0.25) * period
    stop = (WARMUP + 1.5) * period + 0.2e-9
    before = level + balance + prepare
    after = level + balance + trial

    # warm-up cycles at the preparing input, then sig moves during the reset ahead of the trial edge
    sig = f"pwl(0 {before:.12e} {step:.6e} {before:.12e} {step + STEP_EDGE:.6e} {after:.12e})"
    lines = circuit(setting, sig, f"dc {level:.12e}")
    lines += [f".save {VECTORS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:.6e}", f"wrdata {output} {VECTORS}", ".endc"]
    return lines


def main():
    setting = lanebench.Setting.from_environment()
    log = lanebench.run(setting, "deadzone_balance", balance_deck(setting))

    # a failed measure keeps its old value, which would steer the search silently
    if re.search(r"(?im)^.*\bmeas\w*\b.*\bfail", log):
        raise SystemExit("deadzone: a measure failed during the balance search")
    try:
        level = measure.logged_value(log, "level")
        balance = measure.logged_value(log, "balance")
        bracket = measure.logged_value(log, "bracket")
    except ValueError as error:
        raise SystemExit(f"deadzone: balance search: {error}") from None
    if not bracket < 1e-6:
        raise SystemExit(f"deadzone: the balance bracket is {bracket:.3g} V")
    print(f"balance_mv = {balance * 1e3:.4f}")

    searches = {1: deadzone.ThresholdSearch(1), -1: deadzone.ThresholdSearch(-1)}
    observed = []
    record = []
    names = []

    def trial(direction, prepare, drive):
        name = f"deadzone_trial_{len(names):02d}"
        names.append(name)
        lanebench.run(setting, name, trial_deck(setting, level, balance, prepare, drive, f"{name}.txt"))
        wave = measure.read_wrdata(setting.folder / f"{name}.txt")
        edges, bits = deadzone.bits_before_edges(wave.time, wave["v(q)"], wave["v(clk)"], setting.vdd)
        if len(edges) != WARMUP + 2:
            raise ValueError(f"{len(edges)} rising clock edges, expected {WARMUP + 2}")
        cycles = deadzone.cycles([prepare] * WARMUP + [drive], bits)
        record.append(f"{name} direction {direction:+d} input_uv {drive * 1e6:.3f} q {bits}")

        # the first cycle starts from the operating point, so it tells nothing of the latch as it runs
        observed.extend(cycle for cycle in cycles[1:] if cycle.before is not None and cycle.after is not None)
        return cycles[-1].before, cycles[-1].after

    try:
        deadzone.run_searches(searches, PREPARE, trial)
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"deadzone: {names[-1] if names else 'balance'}: {error}") from None
    count = len(names)
    (setting.folder / "deadzone_trials.txt").write_text("\n".join(record) + "\n")

    up, down = searches[1], searches[-1]
    if up.stage == "converged" and down.stage == "converged":
        # Q's previous bit reaches back through the SR latch's inputs into the decision, so the down
        # threshold can lie above the up one. Q then takes the other bit across the band between
        # them, which costs the residual as much as a dead zone of that width.
        band = deadzone.width(up.moved_at, down.moved_at, up.stayed_at, down.stayed_at)
        print(f"dead_zone_mv = {band * 1e3:.4f}")
        print(f"up_uv = {up.moved_at * 1e6 + 0.0:.2f}")
        print(f"down_uv = {down.moved_at * 1e6 + 0.0:.2f}")
    else:
        try:
            bound = deadzone.lower_bound(observed)
        except ValueError as error:
            raise SystemExit(f"deadzone: {error}") from None
        print(f"dead_zone_mv = {bound * 1e3:.4f}")
        stages = ", ".join(f"{name} search {search.stage}" for name, search in (("up", up), ("down", down)))
        print(f"deadzone: no bracket on Q within {up.limit * 1e3:g} mV of the balance point ({stages}), "
              "so the dead zone is at least the figure above")
    print(f"transients = {HALVINGS + count}")


if __name__ == "__main__":
    main()
