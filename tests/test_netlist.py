import pytest

from hulrc import netlist
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return {word.split("=")[0]: netlist.number(word.split("=")[1]) for word in line.split() if "=" in word}


def test_parallel_fingers_merge_with_their_junctions_on_the_right_nets():
    merged = devices(netlist.merge_fingers((CASES / "fingers.spice").read_text()))
    assert set(merged) == {"X0", "X3", "X4", "X5", "X9"}
    first = parameters(merged["X0"])
    # X0 has drain a: its own ad (1p) plus X1's as (5p), since X1 has a as its source
    assert first["w"] == pytest.approx(4e-6)
    assert first["ng"] == 2
    assert first["ad"] == pytest.approx(6e-12)
    assert first["pd"] == pytest.approx(14e-6)
    assert first["as"] == pytest.approx(5e-12)
    assert first["ps"] == pytest.approx(14e-6)
    assert parameters(merged["X3"])["w"] == pytest.approx(2e-6)


def test_merge_refuses_a_device_without_size():
    with pytest.raises(ValueError):
        netlist.merge_fingers(".subckt c a b\nX0 a a b b sg13_lv_nmos l=0.13u\n.ends c\n")


def test_capacitor_nodes_follow_the_hierarchy():
    text = (CASES / "fingers.spice").read_text()
    assert netlist.capacitor_nodes(text, "cell", "a", "xtop") == ["xtop.x5.x9.1"]
    assert netlist.capacitor_nodes(text, "cell", "top", "xtop") == ["xtop.x4.1"]
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "cell", "g", "xtop")
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "nocell", "a", "xtop")
