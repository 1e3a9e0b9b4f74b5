"""Wiring capacitance on the core's outputs at the lane level, from the extracted blocks and the lane's wire loads."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux.extracted import node_capacitance  # noqa: E402

# each lane net, with the block net that it meets in each netlist
NETS = {
    "OUTP": [("gaylux_core", "OUTP"), ("gaylux_srlatch", "SETP"), ("gaylux_lane", "OUTP")],
    "OUTN": [("gaylux_core", "OUTN"), ("gaylux_srlatch", "RSTP"), ("gaylux_lane", "OUTN")],
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lane", type=Path, default=Path("cells/gaylux_lane.spice"))
    arguments = parser.parse_args()

    texts = {"gaylux_lane": arguments.lane.read_text()}
    for block in ("gaylux_core", "gaylux_srlatch"):
        texts[block] = (arguments.extracted / f"{block}.spice").read_text()

    totals = {}
    print(f"{'net':5s} {'core':>7s} {'srlatch':>8s} {'wire':>7s} {'total':>7s}  fF")
    for net, parts in NETS.items():
        values = [node_capacitance(texts[cell], cell, node) * 1e15 for cell, node in parts]
        totals[net] = sum(values)
        print(f"{net:5s} {values[0]:7.3f} {values[1]:8.3f} {values[2]:7.3f} {totals[net]:7.3f}")
    print(f"OUTP - OUTN = {totals['OUTP'] - totals['OUTN']:.4f} fF")


if __name__ == "__main__":
    main()
