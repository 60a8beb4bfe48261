from pathlib import Path

import pytest

from hulrc import netlist

CASES = Path(__file__).parent / "cases"


def test_capacitor_nodes_follow_the_hierarchy():
    text = (CASES / "capacitors.spice").read_text()
    assert netlist.capacitor_nodes(text, "cell", "a", "xtop") == ["xtop.x5.x9.1"]
    assert netlist.capacitor_nodes(text, "cell", "top", "xtop") == ["xtop.x4.1"]
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "cell", "g", "xtop")
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "nocell", "a", "xtop")
