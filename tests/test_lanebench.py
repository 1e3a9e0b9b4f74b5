import pytest

from gaylux import lanebench

LANE = """.subckt lane IN OUT VDD VSS
xfirst IN MID VDD VSS stage
xsecond MID OUT VDD VSS stage
cw MID VSS 1f
.ends
"""


def test_each_instance_gets_its_own_source():
    text, meters = lanebench.meter_supply(LANE)
    lines = text.splitlines()
    assert meters == {"xfirst": "vmeter_xfirst", "xsecond": "vmeter_xsecond"}
    assert lines[0] == ".subckt lane IN OUT VDD VSS"
    assert "vmeter_xfirst VDD_xfirst VDD 0" in lines
    assert "xfirst IN MID VDD_xfirst VSS stage" in lines
    assert "xsecond MID OUT VDD_xsecond VSS stage" in lines
    assert "cw MID VSS 1f" in lines
    assert lines.index("vmeter_xsecond VDD_xsecond VDD 0") == lines.index("xsecond MID OUT VDD_xsecond VSS stage") - 1


def test_source_reads_like_the_supply():
    # the supply's current reads negative while it delivers, and so must a meter's: the
    # block's node is the meter's positive end
    text, _ = lanebench.meter_supply(LANE)
    source = next(line for line in text.splitlines() if line.startswith("vmeter_xfirst"))
    assert source.split()[1:3] == ["VDD_xfirst", "VDD"]


def test_every_supply_pin_of_an_instance_moves():
    text, meters = lanebench.meter_supply(".subckt gate A Y VDD VSS\nxcell A VSS VSS VDD VDD Y kitcell\n.ends\n")
    assert "xcell A VSS VSS VDD_xcell VDD_xcell Y kitcell" in text.splitlines()
    assert list(meters) == ["xcell"]


def test_instances_without_the_supply_stay():
    text, meters = lanebench.meter_supply(".subckt pair A VDD VSS\nxa A VDD VSS inv\nxb A VSS res\n.ends\n")
    assert "xb A VSS res" in text.splitlines()
    assert list(meters) == ["xa"]


def test_supply_names_match_whatever_their_case():
    text, meters = lanebench.meter_supply(".subckt low a vdd vss\nxa a vdd vss inv\n.ends\n")
    assert "xa a VDD_xa vss inv" in text.splitlines()
    assert list(meters) == ["xa"]


@pytest.mark.parametrize("text, reason", [
    (".subckt lane IN VSS\nxa IN VSS stage\n.ends\n", "has no VDD port"),
    (".subckt lane IN VDD VSS\nxa IN VSS stage\n.ends\n", "no instance"),
    (".subckt lane IN VDD VSS\nxa IN VDD VSS stage\n", "no .ends"),
    (".subckt lane IN VDD VSS\nxa IN VDD\n+ VSS stage\n.ends\n", "continued"),
    (".subckt lane IN VDD VSS\n.subckt inner VDD\n.ends\n.ends\n", "nested"),
    ("", "no instance"),
])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(ValueError, match=reason):
        lanebench.meter_supply(text)


# forced-code sources

def sources(lines):
    """{node: source text} from the voltage sources that forced_code writes."""
    found = {}
    for line in lines:
        words = line.split(maxsplit=3)
        if line.startswith("v"):
            found[words[1].removesuffix("_drive")] = words[3]
    return found


def test_forced_inputs_held_low_by_default():
    found = sources(lanebench.forced_code(1.8))
    assert list(found) == lanebench.FORCE_NODES.split()
    assert set(found.values()) == {"0"}


def test_forced_steps_known_answer():
    found = sources(lanebench.forced_code(1.8, [(200e-9, 1, 0b10110, 1, 0), (400e-9, 0, 0b10110, 1, 1)]))
    assert found["force_code"] == "pwl(0 0 2.000000e-07 0 2.001000e-07 1.8 4.000000e-07 1.8 4.001000e-07 0)"
    assert found["forced_trim4"] == "pwl(0 0 2.000000e-07 0 2.001000e-07 1.8)"
    assert found["forced_trim0"] == "0"
    assert found["forced_trim3"] == "0"
    assert found["forced_half"] == "pwl(0 0 2.000000e-07 0 2.001000e-07 1.8)"
    assert found["forced_quarter"] == "pwl(0 0 4.000000e-07 0 4.001000e-07 1.8)"


def test_forced_code_changed_while_forced():
    found = sources(lanebench.forced_code(1.62, [(1e-7, 1, 0b00001, 0, 1), (2e-7, 1, 0b00010, 0, 1)], edge=50e-12))
    assert found["force_code"] == "pwl(0 0 1.000000e-07 0 1.000500e-07 1.62)"
    assert found["forced_trim0"] == "pwl(0 0 1.000000e-07 0 1.000500e-07 1.62 2.000000e-07 1.62 2.000500e-07 0)"
    assert found["forced_trim1"] == "pwl(0 0 2.000000e-07 0 2.000500e-07 1.62)"


@pytest.mark.parametrize("steps", [
    [(0.0, 1, 3, 0, 0)],
    [(1e-7, 1, 3, 0, 0), (1e-7, 0, 3, 0, 0)],
    [(1e-7, 1, 3, 0, 0), (1e-7 + 50e-12, 0, 3, 0, 0)],
    [(2e-7, 1, 3, 0, 0), (1e-7, 0, 3, 0, 0)],
    [(1e-7, 1, 32, 0, 0)],
    [(1e-7, 2, 3, 0, 0)],
    [(1e-7, 1, 3, -1, 0)],
    [(1e-7, 1, 3, 0, 2)],
    [(1e-7, 1, 3, 0)],
])
def test_bad_forced_steps_raise(steps):
    with pytest.raises(ValueError):
        lanebench.forced_code(1.8, steps)


def test_logic_instance_matches_the_wrapper():
    text = (lanebench.ROOT / "benches" / "lib" / "gaylux_logic.spice").read_text()
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt gaylux_logic"))
    setting = lanebench.Setting(folder=None, header=None, netlist=None, vdd=1.8, vpd=1.8, photocurrent=50e-6,
                                rate=250e6)
    instance = next(line.split() for line in lanebench.calibrating_lane(setting, 1e-9) if line.startswith("xlogic"))
    assert instance[-3:] == ["vdd", "0", "gaylux_logic"]
    assert ports[-2:] == ["VDD", "VSS"]
    assert [node.upper() for node in instance[1:-3]] == ports[:-2]
    lanebench.meter_supply(text)


# FAST as a number in an instance line would be a floating node of that name
@pytest.mark.parametrize("rate, level", [(250e6, "0.0"), (400e6, "1.62")])
def test_fast_is_a_driven_node(tmp_path, rate, level):
    setting = lanebench.Setting(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", vdd=1.62, vpd=1.62,
                                photocurrent=50e-6, rate=rate, fast=lanebench.fast_mode(None, rate))
    assert f"vfast fast 0 {level}" in lanebench.supplies(setting)
    lane = next(line for line in lanebench.calibrating_lane(setting, 1e-9) if line.startswith("xlane"))
    words = lane.split()
    text = (lanebench.ROOT / "cells" / "gaylux_lane.spice").read_text()
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt gaylux_lane"))
    assert words[-1] == "gaylux_lane" and words[1 + ports.index("FAST")] == "fast"


# a floating node leaves ngspice to carry on from a failed operating point
@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node 1.8", "Warning: gmin stepping failed",
                                  "Warning: source stepping failed"])
def test_failed_operating_point_is_an_error(line):
    assert lanebench.ERRORS.search(f"Circuit: lane\n{line}\nDoing analysis at TEMP = 25\n")
