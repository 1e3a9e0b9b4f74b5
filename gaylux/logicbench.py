"""Icarus runs of the calibration logic's testbenches, and the count each one prints."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
RTL = ("rtl/gaylux_cal.sv", "rtl/gaylux_cal_search.sv")
MODEL = "model/gaylux_lane_model.sv"
COMPILE_SECONDS = 120
FAILED_CHECK = "FAIL "


def figure(text, name):
    """The count printed on the one line 'name = N'; a missing, doubled or garbled line raises ValueError."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
    if not found:
        raise ValueError(f"no '{name} = N' line")
    if len(found) > 1:
        raise ValueError(f"{len(found)} '{name} = N' lines, expected one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"'{name} = {value}' is not a count")
    return int(value)


def failed_checks(text):
    return [line for line in text.splitlines() if line.startswith(FAILED_CHECK)]


def run_folder():
    """The tool's run folder, or a temporary one for a run by hand."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return Path(tempfile.mkdtemp(prefix="gaylux_logic_"))
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set, so the kit's clock gate model can't be read")
    folder = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    paths = [folder / name for name in KIT_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"kit model missing: {', '.join(missing)}")
    return paths


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def simulate(testbench, top, sources, folder, run_seconds):
    """Compile with the kit's functional cells, run vvp and return its output; any failure stops the bench."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(image),
               *map(str, kit_models()), *(str(ROOT / source) for source in sources), str(ROOT / testbench)]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS,
                               stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SystemExit("iverilog is not on the path")
    except subprocess.TimeoutExpired:
        raise SystemExit(f"iverilog did not finish in {COMPILE_SECONDS} s")
    if built.returncode != 0:
        raise SystemExit(f"iverilog failed on {testbench} (exit code {built.returncode}):\n{tail(built.stderr)}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=run_seconds,
                              cwd=folder, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SystemExit("vvp is not on the path")
    except subprocess.TimeoutExpired:
        raise SystemExit(f"vvp did not finish {top} in {run_seconds} s")
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SystemExit(f"vvp failed on {top} (exit code {done.returncode}); see {log}:\n{tail(text)}")
    return text


def main(testbench, top, sources, name, run_seconds):
    folder = run_folder()
    text = simulate(testbench, top, sources, folder, run_seconds)
    try:
        count = figure(text, name)
    except ValueError as error:
        raise SystemExit(f"{top}: {error}; see {folder / (top + '.log')}")
    for line in failed_checks(text):
        print(line)
    print(f"{name} = {count}")
