"""Untrimmed offset over the mismatch samples of offset-bench runs, per corner.

Reads the figures from each sample's run.log; a missing run or an unparsed figure fails. With
the dark trips (darktrip=2) it also gives the residual that the change of trim gain between
dark and lit leaves: the lit-minus-dark shift at the held code less that at code 16.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("vos_untrimmed_mv", "vos_trimmed_mv", "code")
DARK = ("vos_dark_mv", "vos_dark_trimmed_mv")
BOUND_MV = 30.0  # the plan's bound on the largest untrimmed offset of 80 samples


def read(folder, dark):
    text = (folder / "run.log").read_text()
    values = {}
    for name in FIGURES + (DARK if dark else ()):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{folder}: {len(found)} lines of {name} in run.log")
        values[name] = float(found[0])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--dark", action="store_true", help="the runs carry both dark trips")
    arguments = parser.parse_args()

    failed = False
    print(f"{'corner':14s} {'n':>3s} {'least':>8s} {'largest':>8s} {'mean':>7s} {'sigma':>6s}  untrimmed, mV")
    for corner in arguments.corners:
        runs = {}
        for sample in range(1, arguments.samples + 1):
            folders = sorted(arguments.runs.glob(f"{corner}*_sample_{sample}"))
            try:
                if len(folders) != 1:
                    raise ValueError(f"{len(folders)} run folders for {corner} sample {sample}")
                runs[sample] = read(folders[0], arguments.dark)
            except (OSError, ValueError) as error:
                print(f"missing: {error}")
                failed = True
        if len(runs) != arguments.samples:
            failed = True
            continue
        values = [run["vos_untrimmed_mv"] for run in runs.values()]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        worst = max(runs, key=lambda sample: abs(runs[sample]["vos_untrimmed_mv"]))
        untrimmed = runs[worst]["vos_untrimmed_mv"]
        verdict = "within" if abs(untrimmed) <= BOUND_MV else "outside"
        trimmed = [run["vos_trimmed_mv"] for run in runs.values()]
        print(f"{corner:14s} {len(values):3d} {min(values):8.2f} {max(values):8.2f} {mean:7.2f} {sigma:6.2f}"
              f"  worst {untrimmed:.2f} mV (sample {worst}, code {runs[worst]['code']:.0f},"
              f" trimmed {runs[worst]['vos_trimmed_mv']:.2f} mV), {verdict} +/-{BOUND_MV:g} mV;"
              f" trimmed {min(trimmed):.2f} to {max(trimmed):.2f} mV")
        if arguments.dark:
            def gain_residual(run):
                return (run["vos_trimmed_mv"] - run["vos_dark_trimmed_mv"]) - (run["vos_untrimmed_mv"] - run["vos_dark_mv"])
            largest = max(runs, key=lambda sample: abs(gain_residual(runs[sample])))
            print(f"{'':14s} dark-to-lit gain residual {gain_residual(runs[worst]):.2f} mV at the worst sample,"
                  f" largest {gain_residual(runs[largest]):.2f} mV (sample {largest})")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
