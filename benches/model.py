"""The lane's real-number model, with its parameters from block simulations at the same corner."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import lanebench, lanemodel, lowz, measure, modelrun  # noqa: E402
from gaylux.prbs import prbs7, pwl_points  # noqa: E402

ROOT = lanebench.ROOT
SHUNT = 10e6
EDGE = 50e-12
PULSE_ON = 5e-9
PULSE_OFF = 35e-9
RISE_STOP = 70e-9
BIAS_POINTS = 6
AC_FREQUENCY = 1e9
WARMUP = 2
BALANCE_HALVINGS = 10
APERTURE_HALVINGS = 8
SIGNAL_RANGE = (0.25, 0.75)
STEP_CURRENT = 0.05
DELAY_CURRENT = 0.1
SEARCH_WINDOW = (-2.0e-9, 0.8e-9)
# mid-ramp of the integrating nodes, which end integration near 0.5 to 0.6 V
HOLD_LEVEL = 0.3
PREAMBLE = [1, 0] * 8
CALIBRATION_CYCLES = 60


def value(log, name):
    try:
        return measure.logged_value(log, name)
    except ValueError as error:
        raise SystemExit(f"model: a block run: {error}") from None


def includes(setting, load=True):
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    # an extracted core is flat, so replicas take the load from its own cell file
    if load and ".subckt gaylux_load" not in setting.netlist.read_text().lower():
        lines.append(f'.include "{ROOT}/cells/gaylux_load.spice"')
    return lines


def held_code(vdd, code=16, half=0):
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    lines = [f"vt{bit} t{bit} 0 {vdd * level}" for bit, level in zip((4, 3, 2, 1, 0), bits)]
    return lines + [f"vh th 0 {vdd * half}", "vq tq 0 0"]


def frontend_deck(setting):
    """Rise and fall, load curves, node capacitance, idsat and front-end noise, clock held in reset."""
    iph = setting.photocurrent
    vdd = setting.vdd
    lines = includes(setting)
    lines += [f"vdd vdd 0 {vdd}", f"vpd vpd 0 {setting.vpd}"]
    lines += ["vpdsig vpd pdsig 0",
              f"isig pdsig sig pulse(0 {iph} {PULSE_ON - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
              f"{PULSE_OFF - PULSE_ON - EDGE:.6e} 100n)",
              "csig vpd sig 100f", "rsig vpd sig 10meg",
              f"iref vpd ref dc {iph}", "cref vpd ref 100f", "rref vpd ref 10meg",
              "iacs vpd sig dc 0 ac 0", "iacr vpd ref dc 0 ac 0",
              "vclk clk 0 0"]
    lines += held_code(vdd)
    lines += ["xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq 0 vdd 0 gaylux_core",
              "xsr outp outn q vdd 0 gaylux_srlatch",
              f"vdsat dsat 0 {vdd}", "xsat dsat vdd 0 gaylux_load"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
              f"tran 5p {RISE_STOP:.6e}", "wrdata frontend_rise.txt v(sig)", "destroy all"]

    # load curves from a sweep of each photocurrent
    top = 2 * iph
    step = top / 40
    lines += ["alter iref dc = 0",
              f"dc isig 0 {top:.6e} {step:.6e}", "wrdata frontend_sig_curve.txt v(sig)", "destroy all",
              f"dc iref 0 {top:.6e} {step:.6e}", "wrdata frontend_ref_curve.txt v(ref)", "destroy all"]

    # small-signal capacitance of each node over its swing
    for index in range(BIAS_POINTS):
        bias = iph * index / (BIAS_POINTS - 1)
        for node, source in (("sig", "iacs"), ("ref", "iacr")):
            other = "iacr" if source == "iacs" else "iacs"
            lines += [f"alter {source} dc = {bias:.6e}", f"alter @{source}[acmag] = 1", f"alter @{other}[acmag] = 0",
                      "op", f"let level = v({node})", f'echo "level_{node}_{index} = $&level"',
                      f"ac lin 1 {AC_FREQUENCY:.3e} {AC_FREQUENCY:.3e}",
                      f"let cap = imag(1/v({node}))/(2*pi*{AC_FREQUENCY:.3e})",
                      f'echo "cap_{node}_{index} = $&cap"',
                      "destroy all",
                      f"alter {source} dc = 0"]

    # front-end noise between the nodes, signal and reference lit
    lines += [f"alter iacs dc = {iph:.6e}", f"alter iacr dc = {iph:.6e}", "alter @iacs[acmag] = 1", "alter @iacr[acmag] = 0",
              "op", "let level = v(ref)", 'echo "reference_level = $&level"', "let idsat = -i(vdsat)",
              'echo "idsat = $&idsat"', "destroy all",
              "noise v(sig,ref) iacs dec 10 1e3 1e12", "setplot noise1", "wrdata frontend_noise.txt onoise_spectrum",
              ".endc"]
    return lines


def sampler_deck(setting):
    """Balance, sampling instant, DOUT delay and integration time of the latch on a running clock.

    Both detector nodes are driven as in operation, by photocurrents into the photodiode model, so
    the kickback stays in every run. A step of signal current moves the nodes with their own time
    constant, and the sampling instant is read later from the node waveforms.
    """
    period = setting.period
    vdd = setting.vdd
    iph = setting.photocurrent
    judged = (WARMUP + 0.5) * period
    stop = judged + period - 0.05e-9
    read = judged + period / 2 - 0.05e-9
    lines = includes(setting) + [f'.include "{ROOT}/cells/gaylux_lane.spice"']
    lines += [f"vdd vdd 0 {vdd}", f"vpd vpd 0 {setting.vpd}",
              "isig vpd sig dc 0", "istep vpd sig pulse(0 0 0 50p 50p 1 2)", "csig vpd sig 100f", "rsig vpd sig 10meg",
              f"iref vpd ref dc {iph}", "cref vpd ref 100f", "rref vpd ref 10meg",
              f"vclk clkd 0 pulse(0 {vdd} {period / 2:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
              "rclk clkd clk 200"]
    lines += held_code(vdd, 16, 1)
    lines += ["xlane sig ref clk t4 t3 t2 t1 t0 th tq 0 dout vdd 0 gaylux_lane", "cdout dout 0 20f",
              ".save v(clk) v(dout) v(xlane.outp) v(xlane.outn) v(sig) v(ref)",
              ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit", "setplot const"]

    def judge(result):
        return [f"tran 5p {stop:.6e}",
                f"meas tran final find v(xlane.outp) at={read:.6e}",
                f"meas tran finaln find v(xlane.outn) at={read:.6e}",
                "let difference = final - finaln",
                f'set {result} = "$&difference"']

    def both_ways(what):
        return ["if highs eq 0 or lows eq 0",
                f'  echo "Error: the decision never went both ways in the {what} search"',
                "end"]

    # balance: the signal current at which the decision turns, a high decision meaning too much
    lines += [f"let lo = {SIGNAL_RANGE[0] * iph:.6e}", f"let hi = {SIGNAL_RANGE[1] * iph:.6e}",
              "let k = 0", "let highs = 0", "let lows = 0",
              f"while k lt {BALANCE_HALVINGS}", "  let mid = (lo + hi)/2", '  set current = "$&mid"',
              "  alter isig dc = $current"]
    lines += ["  " + line for line in judge("result")]
    lines += ["  destroy all", "  setplot const", "  if $result gt 0", "    let hi = mid", "    let highs = highs + 1",
              "  else", "    let lo = mid", "    let lows = lows + 1", "  end", "  let k = k + 1", "end"]
    lines += both_ways("balance")
    lines += ["let balance = (lo + hi)/2", 'set current = "$&balance"', "alter isig dc = $current",
              'echo "balance_current = $&balance"',
              f"tran 5p {stop:.6e}", "wrdata sampler_still.txt v(sig) v(ref)", "destroy all", "setplot const"]

    # sampling instant: the step time, against the judged edge, at which the decision turns
    step = STEP_CURRENT * iph
    for direction, sign in (("rising", 1), ("falling", -1)):
        pulse = f"{-sign * step:.6e} {sign * step:.6e} $stepat 50p 50p 1 2"
        lines += [f"let early = {judged + SEARCH_WINDOW[0]:.6e}", f"let late = {judged + SEARCH_WINDOW[1]:.6e}",
                  "let k = 0", "let highs = 0", "let lows = 0",
                  f"while k lt {APERTURE_HALVINGS}", "  let when = (early + late)/2", '  set stepat = "$&when"',
                  f"  alter @istep[pulse] = [ {pulse} ]"]
        lines += ["  " + line for line in judge("result")]
        # a step that came before the sampling instant decides its own way
        test = "gt" if sign > 0 else "lt"
        lines += ["  destroy all", "  setplot const", f"  if $result {test} 0", "    let early = when",
                  "    let highs = highs + 1", "  else", "    let late = when", "    let lows = lows + 1", "  end",
                  "  let k = k + 1", "end"]
        lines += both_ways(f"{direction} step")
        lines += ["let when = (early + late)/2", 'set stepat = "$&when"', f"alter @istep[pulse] = [ {pulse} ]",
                  f'echo "step_{direction} = $&when"',
                  f"tran 5p {stop:.6e}", f"wrdata sampler_{direction}.txt v(sig) v(ref)",
                  f"meas tran edge_{direction} when v(clk)={vdd / 2} rise={WARMUP + 1}",
                  "destroy all", "setplot const"]

    # dout delay and integration time from the judged edge, both ways
    step = DELAY_CURRENT * iph
    for direction, sign in (("rise", 1), ("fall", -1)):
        lines += [f"alter @istep[pulse] = [ {-sign * step:.6e} {sign * step:.6e} {judged - 1.5e-9:.6e} 50p 50p 1 2 ]",
                  f"tran 5p {stop:.6e}",
                  f"meas tran clock_{direction} when v(clk)={vdd / 2} rise={WARMUP + 1}",
                  f"meas tran dout_{direction} when v(dout)={vdd / 2} {direction}=last",
                  f"meas tran out_{direction} when v(xlane.{'outp' if sign > 0 else 'outn'})={0.1 * vdd} rise=last",
                  f"let delay_{direction} = dout_{direction} - clock_{direction}",
                  f"let window_{direction} = out_{direction} - clock_{direction}",
                  f'echo "delay_{direction} = $&delay_{direction}"',
                  f'echo "window_{direction} = $&window_{direction}"',
                  "destroy all", "setplot const"]
    lines += [".endc"]
    return lines


def latch_noise_deck(setting, level):
    """The latch held mid-integration: clock high, inputs at the lit reference, integrating nodes held.

    The integrating nodes are internal to the drawn core, so this deck holds the latch's schematic.
    """
    vdd = setting.vdd
    lines = [f'.include "{setting.header}"', f'.include "{ROOT}/cells/gaylux_latch.spice"']
    lines += [f"vdd vdd 0 {vdd}", f"vclk clk 0 {vdd}",
              f"vins ins 0 dc {level:.6e} ac 1", f"vinr inr 0 dc {level:.6e}",
              f"vints ints 0 {HOLD_LEVEL}", f"vintr intr 0 {HOLD_LEVEL}",
              "hs outs 0 vints 1k", "hr outr 0 vintr 1k",
              "xlatch ins inr clk 0 ints intr outp outn vdd 0 gaylux_latch",
              ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
              "noise v(outs,outr) vins dec 10 1e3 1e12", "setplot noise1", "wrdata latch_noise.txt inoise_spectrum",
              ".endc"]
    return lines


def offset_deck(setting):
    """The offset bench's own deck at this corner, nominal, with its dark trip as well."""
    text = (ROOT / "benches" / "offset.sp").read_text().splitlines()
    lines = includes(setting, load=False) + text[1:]
    # the deck's own defaults follow the corner's, so the corner is stated again after them
    body_end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines = lines[:body_end]
    lines += [f".param vdd={setting.vdd} vpd={setting.vpd} iph={setting.photocurrent} rate={setting.rate} darktrip=1"]
    return lines


def noise_table(path, column):
    table = measure.read_wrdata(path)
    return table.time, np.abs(table[column])


def sweep_table(path, column):
    table = measure.read_wrdata(path)
    return table.time, table[column]


def launch(setting, name, lines):
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", *lines, ".end", ""]))
    handle = open(setting.folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=handle,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return process, handle


def finish(setting, name, started):
    process, handle = started
    code = process.wait()
    handle.close()
    log = setting.folder / f"{name}.log"
    text = log.read_text(errors="replace")
    found = lanebench.ERRORS.search(text)
    if code != 0 or found:
        reason = found.group(0) if found else f"exit code {code}"
        raise SystemExit(f"ngspice failed in {name}.sp: {reason}; see {log}")
    return text


def main():
    setting = lanebench.Setting.from_environment()

    # block simulations, the offset search alongside the rest; the detector node is printed
    # first, so that a load fault that stops the latch's searches still shows in its figures
    offset_run = launch(setting, "offset", offset_deck(setting))
    try:
        frontend = lanebench.run(setting, "frontend", frontend_deck(setting))
        detector = detector_node(setting, frontend)
        sampler = lanebench.run(setting, "sampler", sampler_deck(setting))
        lanebench.run(setting, "latchnoise", latch_noise_deck(setting, value(frontend, "reference_level")))
        offset = finish(setting, "offset", offset_run)
        lane(setting, detector, sampler, offset)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"model: {error}") from None
    finally:
        if offset_run[0].poll() is None:
            offset_run[0].kill()
            offset_run[0].wait()


def detector_node(setting, frontend):
    """Loads and node capacitance fitted, then the model's rise against the transistors'."""
    folder = setting.folder
    iph = setting.photocurrent
    vdd = setting.vdd

    # transistors
    wave = measure.read_wrdata(folder / "frontend_rise.txt")
    transistor = measure.rise_fall(wave.time, wave["v(sig)"], PULSE_ON, PULSE_OFF)

    # loads, over the swing and a little beyond
    currents, volts = sweep_table(folder / "frontend_sig_curve.txt", "v(sig)")
    load_sig, fit_error = lanemodel.fit_load(*lanemodel.curve_from_sweep(currents, volts, setting.vpd, SHUNT),
                                             1.2 * transistor.high)
    reference_level = value(frontend, "reference_level")
    currents, volts = sweep_table(folder / "frontend_ref_curve.txt", "v(ref)")
    load_ref, _ = lanemodel.fit_load(*lanemodel.curve_from_sweep(currents, volts, setting.vpd, SHUNT),
                                     1.2 * reference_level)

    capacitance = {}
    for node in ("sig", "ref"):
        levels = [value(frontend, f"level_{node}_{index}") for index in range(BIAS_POINTS)]
        caps = [value(frontend, f"cap_{node}_{index}") for index in range(BIAS_POINTS)]
        capacitance[node] = lanemodel.effective_capacitance(levels, caps)

    parameters = {
        "VDD": vdd, "VPD": setting.vpd, "SHUNT": SHUNT,
        "C_SIG": capacitance["sig"], "C_REF": capacitance["ref"],
        "BETA_SIG": load_sig.beta, "VOV_SIG": load_sig.vov, "VC_SIG": load_sig.vc,
        "BETA_REF": load_ref.beta, "VOV_REF": load_ref.vov, "VC_REF": load_ref.vc,
        "REF_LIT": reference_level, "STEP": 5e-12,
    }

    # model
    pulse = [(0.0, 0.0), (PULSE_ON - EDGE / 2, 0.0), (PULSE_ON + EDGE / 2, iph), (PULSE_OFF - EDGE / 2, iph),
             (PULSE_OFF + EDGE / 2, 0.0)]
    modelrun.ModelRun(folder, parameters).run("rise", pulse, [(0.0, iph)], RISE_STOP,
                                              ["+dump_step=5e-12", "+wave=rise_wave.txt"])
    wave = measure.read_wrdata(folder / "rise_wave.txt")
    modelled = measure.rise_fall(wave.time, wave["v(sig)"], PULSE_ON, PULSE_OFF)

    # closed forms of the square-law triode load beside it
    m = iph / value(frontend, "idsat")
    ratio = 1 - load_sig.vov / vdd
    scale = lowz.normalisation_time(vdd, capacitance["sig"], iph)

    print(f"rise_ns = {transistor.rise * 1e9:.4f}")
    print(f"model_rise_ns = {modelled.rise * 1e9:.4f}")
    print(f"rise_error_pct = {(modelled.rise / transistor.rise - 1) * 100:.3f}")
    print(f"fall_ns = {transistor.fall * 1e9:.4f}")
    print(f"model_fall_ns = {modelled.fall * 1e9:.4f}")
    print(f"voh_mv = {transistor.high * 1e3:.2f}")
    print(f"model_voh_mv = {modelled.high * 1e3:.2f}")
    print(f"m = {m:.4f}")
    if 0 <= ratio < 1:
        print(f"closed_rise_ns = {lowz.rise_time(m, ratio) * scale * 1e9:.4f}")
        print(f"closed_fall_ns = {lowz.fall_time(m, ratio) * scale * 1e9:.4f}")
        print(f"closed_voh_mv = {lowz.high_level(m, vdd, ratio) * 1e3:.2f}")
    print(f"c_sig_ff = {capacitance['sig'] * 1e15:.2f}")
    print(f"c_ref_ff = {capacitance['ref'] * 1e15:.2f}")
    print(f"load_beta_ua_v2 = {load_sig.beta * 1e6:.2f}")
    print(f"load_vov_v = {load_sig.vov:.4f}")
    print(f"load_vc_v = {load_sig.vc:.3f}")
    print(f"load_fit_error_pct = {fit_error * 100:.3g}", flush=True)
    return parameters


def lane(setting, parameters, sampler, offset):
    """Latch parameters from the trips, aperture and noise, then 127 bits of PRBS7 through the model."""
    folder = setting.folder
    iph = setting.photocurrent
    period = setting.period

    # trips and the trim law
    trips = {name: value(offset, name) * 1e-3 for name in ("vos_untrimmed_mv", "trip_mv_code16", "trip_mv_code0",
                                                            "trip_mv_code31")}
    # in units, half included, as the model's own search holds it
    dark_code = value(offset, "code") + value(offset, "half") / 2
    trim = lanemodel.fit_trim(trips["trip_mv_code16"] - trips["trip_mv_code31"],
                              trips["trip_mv_code0"] - trips["trip_mv_code16"])
    trim_check = trips["vos_untrimmed_mv"] - float(trim.shift(16.5)) - trips["trip_mv_code16"]

    offset_dark = value(offset, "vos_dark_mv") * 1e-3

    # sampling instant, dout delay and the integration window; the window runs from the sampling
    # instant, not the edge, to an output at 10 % of VDD, which errs toward more noise
    still = measure.read_wrdata(folder / "sampler_still.txt")
    instants = []
    for direction in ("rising", "falling"):
        stepped = measure.read_wrdata(folder / f"sampler_{direction}.txt")
        step_time = value(sampler, f"step_{direction}")
        edge = value(sampler, f"edge_{direction}")
        instants.append(lanemodel.step_crossing(
            stepped.time, stepped["v(sig)"] - stepped["v(ref)"], still.time, still["v(sig)"] - still["v(ref)"],
            step_time, edge + 1.5e-9) - edge)
    aperture = sum(instants) / 2
    delay = max(value(sampler, "delay_rise"), value(sampler, "delay_fall"))
    window = max(value(sampler, "window_rise"), value(sampler, "window_fall")) - aperture
    if not 0 < aperture < period / 2 or not window > 0:
        raise ValueError(f"aperture {aperture:.3e} s or window {window:.3e} s out of range")

    # noise estimate from .noise, both spectra seen through the window; the latch part is from its schematic
    frequency, density = noise_table(folder / "latch_noise.txt", "inoise_spectrum")
    latch_sigma = lanemodel.window_noise(frequency, density, window)
    frequency, density = noise_table(folder / "frontend_noise.txt", "onoise_spectrum")
    frontend_sigma = lanemodel.window_noise(frequency, density, window)
    noise = math.hypot(latch_sigma, frontend_sigma)

    parameters = dict(parameters)
    parameters.update({
        "OFFSET_LIT": trips["vos_untrimmed_mv"], "OFFSET_DARK": offset_dark,
        "TRIM_SCALE": trim.scale, "TRIM_UNIT": trim.unit,
        "APERTURE": aperture, "DOUT_DELAY": delay, "NOISE": 0.0, "SEED": 1,
    })
    model = modelrun.ModelRun(folder, parameters)

    # eye with the clock held, for the clock's phase
    pattern = prbs7()
    first = 5e-9
    signal = pwl_points(pattern, setting.rate, iph, 0.0, first, edge=EDGE, preamble=PREAMBLE)
    stop = first + (len(PREAMBLE) + len(pattern) + 2) * period
    model.run("eye", signal, [(0.0, iph)], stop, ["+wave=eye_wave.txt"])
    wave = measure.read_wrdata(folder / "eye_wave.txt")
    eye = measure.eye_window(wave.time, wave["v(sig)"], wave["v(ref)"], pattern, setting.rate,
                             first + len(PREAMBLE) * period)

    # from reset: dark calibration, then the reference and the pattern lit
    light = lanebench.CAL_START + CALIBRATION_CYCLES * period
    data_start = light + 4 * period
    first_bit = data_start + len(PREAMBLE) * period
    first_edge = first_bit + eye.centre - aperture + setting.shift
    signal = pwl_points(pattern, setting.rate, iph, 0.0, data_start, edge=EDGE, preamble=PREAMBLE)
    reference = [(0.0, 0.0), (light - EDGE / 2, 0.0), (light + EDGE / 2, iph)]
    stop = first_bit + (len(pattern) + 2) * period
    model.run("lane", signal, reference, stop,
              [f"+period={period:.9e}", f"+phase={first_edge % period:.9e}",
               f"+release={lanebench.RESET_RELEASE:.6e}", f"+start_rise={lanebench.CAL_START:.6e}",
               f"+start_fall={lanebench.CAL_START + 20 * period:.6e}", "+decisions=lane_decisions.txt"])
    decisions = modelrun.decision_errors(measure.read_wrdata(folder / "lane_decisions.txt"), pattern, first_edge,
                                         period, light)

    print(f"offset_lit_mv = {trips['vos_untrimmed_mv'] * 1e3:.3f}")
    print(f"offset_dark_mv = {offset_dark * 1e3:.3f}")
    print(f"trim_scale_mv = {trim.scale * 1e3:.2f}")
    print(f"trim_unit = {trim.unit:.5f}")
    print(f"trim_fit_residual_mv = {trim_check * 1e3:.3f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"dout_delay_ns = {delay * 1e9:.4f}")
    print(f"window_ps = {window * 1e12:.1f}")
    print(f"noise_latch_estimate_uv = {latch_sigma * 1e6:.1f}")
    print(f"noise_frontend_estimate_uv = {frontend_sigma * 1e6:.1f}")
    print(f"noise_estimate_uv = {noise * 1e6:.1f}")
    print(f"dark_code = {dark_code:g}")
    print(f"model_code = {decisions.code}")
    print(f"model_eye_mv = {eye.opening * 1e3:.2f}")
    print(f"model_margin_mv = {decisions.margin * 1e3:.3f}")
    print(f"model_errors = {decisions.errors}")


if __name__ == "__main__":
    main()
