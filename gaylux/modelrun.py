"""Icarus runs of the lane's real-number model."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaylux import lanemodel

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
PARAMETER = re.compile(r"^\s*\.([A-Z_]+)\(([^()]+)\),?\s*$")


def read_parameters(path):
    """The named overrides of a model_parameters.svh file, in order."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = PARAMETER.match(line)
        if not found:
            raise ValueError(f"{path}:{number}: unreadable parameter line")
        name, text = found.groups()
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        values[name] = int(text) if re.fullmatch(r"-?\d+", text) else float(text)
    if not values:
        raise ValueError(f"{path}: no parameters")
    return values


class ModelRun:
    """Icarus runs of the model testbench with the fitted parameters."""

    def __init__(self, folder, parameters):
        self.folder = folder.resolve()
        (self.folder / "model_parameters.svh").write_text(lanemodel.parameter_lines(parameters))
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_VERILOG
        for name in ("primitives.v", "sky130_fd_sc_hd.v"):
            if not (kit / name).is_file():
                raise RuntimeError(f"kit Verilog {kit / name} is missing")
        image = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-I", str(self.folder), "-s", "gaylux_model_tb", "-o", str(image),
                   str(ROOT / "model" / "gaylux_lane_model.sv"), str(ROOT / "model" / "gaylux_model_tb.sv"),
                   str(ROOT / "rtl" / "gaylux_cal.sv"), str(ROOT / "rtl" / "gaylux_cal_search.sv"),
                   str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{done.stderr[-2000:]}")
        self.image = image

    def run(self, name, signal, reference, stop, arguments=(), timeout=600):
        for suffix, points in (("signal", signal), ("reference", reference)):
            (self.folder / f"{name}_{suffix}.pwl").write_text("".join(f"{t:.9e} {i:.9e}\n" for t, i in points))
        command = ["vvp", "-n", str(self.image), f"+stop={stop:.6e}", f"+signal={name}_signal.pwl",
                   f"+reference={name}_reference.pwl", *arguments]
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=timeout)
        (self.folder / f"{name}_model.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "model run ended" not in done.stdout or re.search(r"(?m)^(FATAL|ERROR)", done.stdout):
            raise RuntimeError(f"the {name} run failed; see {name}_model.log")


@dataclass
class Decisions:
    errors: int
    margins: np.ndarray
    code: float

    @property
    def margin(self):
        return float(self.margins.min())


def decision_errors(decisions, pattern, first_edge, period, light):
    """Errors and margins of the decisions placed in each bit's eye, and the code in units held at light.

    A margin is the latch's input less its trip, signed so that a correct
    decision has a positive margin.
    """
    edges = decisions.time
    pattern = np.asarray(pattern, dtype=int)
    placed = first_edge + np.arange(len(pattern)) * period
    after = np.clip(np.searchsorted(edges, placed), 1, len(edges) - 1)
    nearest = np.where(np.abs(edges[after] - placed) < np.abs(edges[after - 1] - placed), after, after - 1)
    if np.max(np.abs(edges[nearest] - placed)) > 0.25 * period:
        raise ValueError("the clock edges are not where the bench placed them")
    got = decisions["dout"][nearest].astype(int)
    sign = np.where(pattern == 1, 1.0, -1.0)
    margins = decisions["margin"][nearest] * sign
    before = np.flatnonzero(edges < light)
    if len(before) == 0 or decisions["cal_done"][before[-1]] != 1:
        raise ValueError("cal_done was still low when the detectors were lit")
    code = int(decisions["trim"][before[-1]]) + float(decisions["half"][before[-1]]) / 2
    return Decisions(int(np.count_nonzero(got != pattern)), margins, code)
