import pytest

from gaylux import extracted

NETLIST = """* two cells
.subckt block A B Q VDD VSS
Cw0 A VSS 1.5e-15
Cw1 A B 2e-16
Cw2 B VSS 4e-16
+
cw_q Q VSS 1f
X0 Q A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends block
.subckt other A Y VDD VSS
c1 A VSS 10f
.ends
"""


def test_spice_numbers():
    assert extracted.spice_number("4.405e-17") == pytest.approx(4.405e-17)
    assert extracted.spice_number("1f") == pytest.approx(1e-15)
    assert extracted.spice_number("0.3fF") == pytest.approx(0.3e-15)
    assert extracted.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert extracted.spice_number("10meg") == pytest.approx(1e7)
    for garbled in ("", "f1", "1x", "1..2f"):
        with pytest.raises(ValueError):
            extracted.spice_number(garbled)


def test_coupling_counts_on_both_nodes():
    assert extracted.node_capacitance(NETLIST, "block", "A") == pytest.approx(1.7e-15)
    assert extracted.node_capacitance(NETLIST, "block", "b") == pytest.approx(0.6e-15)
    assert extracted.node_capacitance(NETLIST, "block", "Q") == pytest.approx(1e-15)


def test_only_the_named_subcircuit():
    assert extracted.node_capacitance(NETLIST, "other", "A") == pytest.approx(10e-15)


def test_a_port_with_no_capacitor_reads_zero():
    assert extracted.node_capacitance(NETLIST, "block", "VDD") == 0.0


def test_missing_node_or_subcircuit_fails():
    with pytest.raises(ValueError):
        extracted.node_capacitance(NETLIST, "block", "nowhere")
    with pytest.raises(ValueError):
        extracted.node_capacitance(NETLIST, "absent", "A")
    with pytest.raises(ValueError):
        extracted.node_capacitance(".subckt block A\nc1 A 0 1f\n", "block", "A")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        extracted.node_capacitance(".subckt block A\nc1 A 0 lots\n.ends\n", "block", "A")
    with pytest.raises(ValueError):
        extracted.node_capacitance(".subckt block A\nc1 A 0\n.ends\n", "block", "A")
