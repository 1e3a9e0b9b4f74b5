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
