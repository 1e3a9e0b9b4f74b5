"""Decks and ngspice runs of the command benches that simulate the whole lane."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"interrupted due to error|no such command|Unable to open input file|"
                    r"could not find a valid modelname|singular matrix|stepping failed")

RESET_RELEASE = 5e-9
FAST_ABOVE = 300e6
CAL_START = 10e-9
TRIM_NODES = "trim4 trim3 trim2 trim1 trim0 half quarter"
FORCE_NODES = "force_code forced_trim4 forced_trim3 forced_trim2 forced_trim1 forced_trim0 forced_half forced_quarter"
LANE_VECTORS = ["v(clk)", "v(dout)", "v(cal_done)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(half)",
                "v(quarter)"]

KIT_CELLS = {
    "clock_gate": "sky130_fd_sc_hd__dlclkp_1",
    "buffer": "sky130_fd_sc_hd__buf_2",
    "driver_small": "sky130_fd_sc_hd__inv_2",
    "driver_large": "sky130_fd_sc_hd__inv_8",
    "flop": "sky130_fd_sc_hd__dfxtp_1",
}


@dataclass
class Setting:
    """The corner and conditions that the sign-off tool hands a command bench."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vpd: float
    photocurrent: float
    rate: float
    shift: float = 0.0
    fast: bool = False

    @classmethod
    def from_environment(cls, photocurrent=50e-6, rate=250e6):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VPD")
                   if name not in os.environ]
        if missing:
            raise SystemExit(f"missing {', '.join(missing)}: run this bench through the sign-off tool")
        return cls(
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vpd=float(os.environ["SIGNOFF_VPD"]),
            photocurrent=float(os.environ.get("SIGNOFF_IPH", photocurrent)),
            rate=float(os.environ.get("SIGNOFF_RATE", rate)),
            shift=float(os.environ.get("SIGNOFF_SHIFT", 0.0)),
            fast=fast_mode(os.environ.get("SIGNOFF_FAST"), float(os.environ.get("SIGNOFF_RATE", rate))),
        )

    @property
    def period(self):
        return 1.0 / self.rate

    @property
    def fast_level(self):
        return self.vdd if self.fast else 0.0


def fast_mode(given, rate):
    """FAST as a row sets it, else high for the 400 Mb/s mode, whose rate is the only one above 300 Mb/s."""
    if given is None:
        return rate > FAST_ABOVE
    if given.strip() not in ("0", "1"):
        raise SystemExit(f"fast must be 0 or 1, not {given!r}")
    return given.strip() == "1"


def includes(setting, logic=True, metered=False):
    """The run's header, netlist, lane and logic; metered copies give each block's supply a source of its own."""
    files = [ROOT / "cells" / "gaylux_lane.spice"]
    if logic:
        files.append(ROOT / "benches" / "lib" / "gaylux_logic.spice")
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']

    # the kit cells' extracted netlists hold nodes of a few hundred aF, and at the default charge
    # tolerance the bench's clock edges at ss_105C_1v62 stopped on "timestep too small"
    lines.append(".option chgtol=1e-15")
    for path in files:
        if metered:
            text, _ = meter_supply(path.read_text())
            path = setting.folder / f"metered_{path.name}"
            path.write_text(text)
        lines.append(f'.include "{path}"')
    return lines


def meter_supply(text, supply="VDD"):
    """Each instance of the subcircuit fed from its supply port through a zero-volt source of its own.

    Returns the rewritten text and, for each instance, the name of its source. Each source is
    placed like the supply itself, so that its current reads negative while it feeds the block;
    ngspice names that current v.XINSTANCE.vmeter_NAME#branch from the level above.
    """
    lines = text.splitlines()
    out = []
    meters = {}
    inside = False
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise ValueError(f"line {number + 1}: nested .subckt")
            if supply.lower() not in (word.lower() for word in words[2:]):
                raise ValueError(f"line {number + 1}: {words[1]} has no {supply} port")
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise ValueError(f"line {number + 1}: an instance continued on the next line is not metered")
            fed = [index for index, word in enumerate(words) if word.lower() == supply.lower()]
            if fed:
                node = f"{supply}_{words[0]}"
                for index in fed:
                    words[index] = node
                source = f"vmeter_{words[0]}"
                meters[words[0]] = source
                out.append(f"{source} {node} {supply} 0")
                line = " ".join(words)
        out.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    if not meters:
        raise ValueError(f"no instance is fed from {supply}")
    return "\n".join(out) + "\n", meters


def supplies(setting):
    return [
        f"vdd vdd 0 {setting.vdd}",
        f"vclk vclk 0 {setting.vdd}",
        f"vflop vflop 0 {setting.vdd}",
        f"vpd vpd 0 {setting.vpd}",
        f"vfast fast 0 {setting.fast_level}",
    ]


def photodiode(name, node, current):
    """A current source, 100 fF and a 10 Mohm shunt from the detector bias to its node."""
    return [
        f"vpd{name} vpd pd{name} 0",
        f"i{name} pd{name} {node} {current}",
        f"c{name} vpd {node} 100f",
        f"r{name} vpd {node} 10meg",
    ]


def clock_driver(setting, delay, output="clk"):
    """A pulse through two kit inverters on a supply of their own."""
    period = setting.period
    high = period / 2 - 50e-12
    return [
        f"vclksrc clksrc 0 pulse(0 {setting.vdd} {delay:.6e} 50p 50p {high:.6e} {period:.6e})",
        f"xdrive1 clksrc 0 0 vclk vclk clkmid {KIT_CELLS['driver_small']}",
        f"xdrive2 clkmid 0 0 vclk vclk {output} {KIT_CELLS['driver_large']}",
    ]


def reset_line(name, node, vdd, release, resistance="1k"):
    """An active-low reset that starts high and falls after time zero.

    d_cosim drives every Verilog input to 0 before its flops watch for
    edges, so a reset held low from time zero never reaches them.
    """
    return [
        f"v{name} {node}_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})",
        f"r{name} {node}_drive {node} {resistance}",
    ]


def pulse_line(name, node, vdd, rise, fall, resistance="1k"):
    return [
        f"v{name} {node}_drive 0 pwl(0 0 {rise:.6e} 0 {rise + 100e-12:.6e} {vdd} {fall:.6e} {vdd} {fall + 100e-12:.6e} 0)",
        f"r{name} {node}_drive {node} {resistance}",
    ]


def forced_code(vdd, steps=(), edge=100e-12, resistance="1k"):
    """Piecewise sources on the logic's force_code, forced_trim, forced_half and forced_quarter, all low
    from time zero.

    steps holds (time, force, code, half, quarter) rows: from each time on, force_code is force,
    forced_trim is the 5-bit code and forced_half and forced_quarter are half and quarter, each change
    taking edge. Each step must come after time zero and after the edge of the step before; anything
    else raises ValueError.
    """
    nodes = FORCE_NODES.split()
    changes = {node: [] for node in nodes}
    levels = dict.fromkeys(nodes, 0)
    settled = 0.0
    for time, force, code, half, quarter in steps:
        if time <= settled:
            raise ValueError(f"forced code step at {time:.6e} s comes before {settled:.6e} s")
        if force not in (0, 1) or half not in (0, 1) or quarter not in (0, 1) or code not in range(32):
            raise ValueError(f"forced code step at {time:.6e} s: force {force}, code {code}, half {half}, "
                             f"quarter {quarter}")
        bits = {"force_code": force, "forced_half": half, "forced_quarter": quarter,
                **{f"forced_trim{bit}": (code >> bit) & 1 for bit in range(5)}}
        for node, level in bits.items():
            if level != levels[node]:
                changes[node].append((time, levels[node], level))
                levels[node] = level
        settled = time + edge

    lines = []
    for node in nodes:
        points = ["0 0"]
        for time, before, after in changes[node]:
            points += [f"{time:.6e} {before * vdd:.6g}", f"{time + edge:.6e} {after * vdd:.6g}"]
        source = f"pwl({' '.join(points)})" if changes[node] else "0"
        lines += [f"v{node} {node}_drive 0 {source}", f"r{node} {node}_drive {node} {resistance}"]
    return lines


def calibrating_lane(setting, clock_delay, force_steps=()):
    """The lane and its logic from reset, with one rise of cal_start, DOUT into 20 fF and a kit flop.

    force_steps drives the forced-code inputs as forced_code() reads them; without it they stay low.
    """
    lines = clock_driver(setting, clock_delay)
    lines += reset_line("reset", "rst_n", setting.vdd, RESET_RELEASE)
    lines += pulse_line("start", "cal_start", setting.vdd, CAL_START, CAL_START + 20 * setting.period)
    lines += forced_code(setting.vdd, force_steps)
    lines += [
        f"xlane sig ref clk {TRIM_NODES} fast dout vdd 0 gaylux_lane",
        f"xlogic clk rst_n cal_start dout {TRIM_NODES} cal_done {FORCE_NODES} vdd 0 gaylux_logic",
        "cdout dout 0 20f",
        f"xcapture clk dout 0 0 vflop vflop capture {KIT_CELLS['flop']}",
    ]
    return lines


def balance_search(halvings, stop, judged):
    """Control lines that bisect the input difference lo..hi about $level for the latch's balance point.

    A high decision, read as OUTP above OUTN at time judged, means sig is above the balance point.
    The difference alone is altered as a vector, so that it keeps every digit. Leaves balance and
    bracket as vectors in the const plot.
    """
    return [
        f"while k lt {halvings}",
        "  let mid = (lo + hi)/2",
        "  let vs = $level + mid",
        "  alter vsig dc = vs",
        f"  tran 5p {stop:.6e}",
        f"  meas tran final find v(outp) at={judged:.6e}",
        f"  meas tran finaln find v(outn) at={judged:.6e}",
        "  let difference = final - finaln",
        '  set result = "$&difference"',
        "  destroy all",
        "  setplot const",
        "  if $result gt 0",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let k = k + 1",
        "end",
        "let balance = (lo + hi)/2",
        "let bracket = hi - lo",
    ]


def transient(output, stop, vectors):
    """A transient that keeps only the given vectors and writes them to a file in the run folder."""
    names = " ".join(vectors)
    return [
        f".save {names}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {stop:.6e}",
        f"wrdata {output} {names}",
        ".endc",
    ]


def link_logic(setting):
    """ngspice lowers the case of sim_args, so the image is linked into the run folder."""
    image = ROOT / "build" / "rtl" / "gaylux_cal.vvp"
    if not image.is_file():
        raise SystemExit(f"{image} is missing: run make rtl first")
    target = setting.folder / "gaylux_cal.vvp"
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(image)


def run(setting, name, lines):
    """Write a deck, run ngspice in the run folder and return its log; any error stops the bench."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", *lines, ".end", ""]))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SystemExit(f"ngspice failed in {deck}: {reason}; see {log}")
    return text
