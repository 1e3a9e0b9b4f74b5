"""Wiring capacitance of the core's nets that swing fully each cycle, from its extracted netlist."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaylux.extracted import node_capacitance  # noqa: E402

# each net with its name in the extracted netlist: ports keep theirs, nets of the latch
# instance XL come out as xl_<net>; CLKF switches only in the 400 Mb/s mode
NETS = {"INTS": "ints", "INTR": "intr", "CLKB": "xl_clkb", "TAIL": "xl_tail", "OUTP": "OUTP", "OUTN": "OUTN",
        "CLKF": "xl_clkf"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/gaylux_core.spice"))
    arguments = parser.parse_args()
    text = arguments.netlist.read_text()
    # a capacitor between two of these nets counts once on each, as each net's charge sees it
    total = 0.0
    for net, node in NETS.items():
        value = node_capacitance(text, "gaylux_core", node) * 1e15
        total += value
        print(f"{net:5s} {value:6.2f} fF")
    print(f"sum   {total:6.2f} fF")


if __name__ == "__main__":
    main()
