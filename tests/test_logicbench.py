from pathlib import Path

import pytest

from gaylux import logicbench

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_count_and_lines():
    text = read("logic_known.txt")
    assert logicbench.figure(text, "failures") == 3
    lines = logicbench.failed_checks(text)
    assert len(lines) == 3
    assert lines[1].startswith("FAIL pulses: 0.3 ns at 3.90 ns")


def test_other_name_is_not_read():
    with pytest.raises(ValueError):
        logicbench.figure(read("logic_known.txt"), "unknowns")


def test_unknowns_count():
    assert logicbench.figure("FAIL clock held high, after release: half is x\nunknowns = 12\n", "unknowns") == 12


@pytest.mark.parametrize("name", ["logic_garbled.txt", "logic_missing.txt", "logic_twice.txt"])
def test_bad_output_raises(name):
    with pytest.raises(ValueError):
        logicbench.figure(read(name), "failures")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.0", "failures =", "failures = 0 1"])
def test_not_a_count_raises(line):
    with pytest.raises(ValueError):
        logicbench.figure(line + "\n", "failures")
