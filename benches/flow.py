"""The calibration logic through the kit's stock OpenROAD flow, its figures read from the flow's own reports."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gaylux import flowreport  # noqa: E402

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the flow's steps race under make -j, so each step runs alone on two threads
THREADS = 2


def environment(name):
    if not os.environ.get(name):
        raise SystemExit(f"flow: {name} is not set")
    return Path(os.environ[name])


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    if done.returncode != 0:
        raise SystemExit(f"flow: {' '.join(map(str, command[:3]))} ... exited {done.returncode}; see {log}")


def main():
    folder = environment("SIGNOFF_DIR").resolve()
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}"], folder / "flow.log")
    print(f"flow: the stock flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    place = Path("sky130hd") / "gaylux_cal" / "base"
    reports, logs, results = work / "reports" / place, work / "logs" / place, work / "results" / place
    for libraries in flowreport.LIBRARIES.values():
        for library in libraries:
            env = dict(os.environ, CORNER=library, RESULTS_DIR=str(results),
                       CORNER_LIB=str(pdk_root / LIBRARY / f"sky130_fd_sc_hd__{library}.lib"),
                       REPORT=str(reports / f"flow_sta_{library}.rpt"))
            run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                 str(ROOT / "flow/corner_sta.tcl")], folder / f"sta_{library}.log", env)

    try:
        found = flowreport.figures(reports, logs, results)
    except flowreport.ReportError as error:
        raise SystemExit(f"flow: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
