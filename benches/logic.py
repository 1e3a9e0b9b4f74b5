"""The calibration logic around the lane model in Icarus, with its failed checks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import logicbench  # noqa: E402

if __name__ == "__main__":
    logicbench.main("benches/sv/gaylux_cal_tb.sv", "gaylux_cal_tb", [*logicbench.RTL, logicbench.MODEL],
                    "failures", run_seconds=900)
