"""Untrimmed offset over the mismatch samples of offset-bench runs, per corner.

Reads vos_untrimmed_mv from each sample's run.log; a missing run or an unparsed figure fails.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^vos_untrimmed_mv = (\S+)$", re.MULTILINE)
BOUND_MV = 30.0  # the plan's bound on the largest untrimmed offset of 80 samples


def read(folder):
    text = (folder / "run.log").read_text()
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} untrimmed offsets in run.log")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()

    failed = False
    print(f"{'corner':14s} {'n':>3s} {'least':>8s} {'largest':>8s} {'mean':>7s} {'sigma':>6s}  mV")
    for corner in arguments.corners:
        values = []
        for sample in range(1, arguments.samples + 1):
            folder = arguments.runs / f"{corner}_sample_{sample}"
            try:
                values.append(read(folder))
            except (OSError, ValueError) as error:
                print(f"missing: {error}")
                failed = True
        if len(values) != arguments.samples:
            failed = True
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        worst = max(values, key=abs)
        verdict = "within" if abs(worst) <= BOUND_MV else "outside"
        print(f"{corner:14s} {len(values):3d} {min(values):8.2f} {max(values):8.2f} {mean:7.2f} {sigma:6.2f}"
              f"  worst {worst:.2f} mV, {verdict} +/-{BOUND_MV:g} mV")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
