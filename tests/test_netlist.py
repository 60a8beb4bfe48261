from pathlib import Path

import pytest

from hulrc import loop, netlist, sim

CASES = Path(__file__).parent / "cases"


def test_capacitor_nodes_follow_the_hierarchy():
    text = (CASES / "capacitors.spice").read_text()
    assert netlist.capacitor_nodes(text, "cell", "a", "xtop") == ["xtop.x5.x9.1"]
    assert netlist.capacitor_nodes(text, "cell", "top", "xtop") == ["xtop.x4.1"]
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "cell", "g", "xtop")
    with pytest.raises(ValueError):
        netlist.capacitor_nodes(text, "nocell", "a", "xtop")


SPLIT = """.subckt amp vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=1u l=1u
XM2 out out vdd vdd sg13_lv_pmos w=1u l=1u
XM3 in in vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt other a b
XM1 a in b b sg13_lv_nmos w=1u l=1u
.ends
"""


def test_split_net_moves_only_the_named_terminals():
    text = netlist.split_net(SPLIT, "amp", ["xm1"], "in", "in_load", ["vprobe in in_load 0"])
    lines = text.splitlines()
    assert "XM1 out in_load vss vss sg13_lv_nmos w=1u l=1u" in lines
    assert "XM3 in in vss vss sg13_lv_nmos w=1u l=1u" in lines
    assert lines.index("vprobe in in_load 0") == lines.index(".ends") - 1
    assert "XM1 a in b b sg13_lv_nmos w=1u l=1u" in lines
    # a diode moves both of its terminals on the net
    diode = netlist.split_net(SPLIT, "amp", ["XM2"], "out", "out_load")
    assert "XM2 out_load out_load vdd vdd sg13_lv_pmos w=1u l=1u" in diode.splitlines()


def test_split_net_refuses_what_it_cannot_find():
    with pytest.raises(ValueError):
        netlist.split_net(SPLIT, "amp", ["xm9"], "in", "in_load")
    with pytest.raises(ValueError):
        netlist.split_net(SPLIT, "amp", ["xm2"], "in", "in_load")
    with pytest.raises(ValueError):
        netlist.split_net(SPLIT, "nocell", ["xm1"], "in", "in_load")


def test_nodeset_from_the_initial_solution():
    text = (CASES / "initial_solution.log").read_text()
    nodeset = loop.solution_nodeset(text)
    assert nodeset == ".nodeset v(vdd)=1.08000 v(rst_n)=0.00000 v(xtop.v_c)=0.53920"
    with pytest.raises(sim.SimulationError):
        loop.solution_nodeset(text.replace("Initial Transient Solution", "Operating point"))
    with pytest.raises(sim.SimulationError):
        loop.solution_nodeset(text.split("vdd   ")[0])


def test_failed_operating_point_is_seen():
    assert loop.op_failed("Note: Transient op started\nError: Transient op failed, timestep too small")
    assert not loop.op_failed((CASES / "initial_solution.log").read_text())
