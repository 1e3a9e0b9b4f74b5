import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def lengths(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = re.search(r"\bl=(\S+)", line).group(1)
    return found


def test_trimunit_bench_draws_the_netlist_devices():
    bench = lengths((ROOT / "benches/trimunit.sp").read_text(),
                    {"xon", "xoff", "xlon", "xloff", "xson", "xsoff", "xqon", "xqoff"})
    units = set(lengths((ROOT / "cells/gaylux_trim.spice").read_text(), {f"XU{k}" for k in range(1, 32)}).values())
    half = lengths((ROOT / "cells/gaylux_core.spice").read_text(), {"XUHS", "XUHR", "XUQS", "XUQR"})

    assert len(units) == 1
    assert bench["xon"] == bench["xoff"] == units.pop()
    assert bench["xlon"] == bench["xloff"] == half["XUHS"]
    assert bench["xson"] == bench["xsoff"] == half["XUHR"] == half["XUQR"]
    assert bench["xqon"] == bench["xqoff"] == half["XUQS"]
