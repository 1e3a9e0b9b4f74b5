"""The calibration logic from unknown registers through reset in Icarus, with its unknown outputs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux import logicbench  # noqa: E402

if __name__ == "__main__":
    logicbench.main("benches/sv/gaylux_cal_reset_tb.sv", "gaylux_cal_reset_tb", logicbench.RTL,
                    "unknowns", run_seconds=120)
