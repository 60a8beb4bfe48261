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


def test_spice_values_take_their_suffix():
    assert netlist.spice_value("2.72p") == pytest.approx(2.72e-12)
    assert netlist.spice_value("1.36246m") == pytest.approx(1.36246e-3)
    assert netlist.spice_value("10Meg") == pytest.approx(1e7)
    assert netlist.spice_value("4e-6") == pytest.approx(4e-6)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: netlist.spice_value(value) for key, value in params.items()})
    return found


def test_parallel_fingers_merge_exactly():
    text, before, after = netlist.merge_fingers((CASES / "fingers.spice").read_text())
    assert (before, after) == (7, 4)
    merged = devices(text)

    # X1 is X0 turned round and X2 gets the kit's junctions, since its as is zero
    nets, values = merged["X0"]
    kit = netlist.kit_junctions(2e-6, 1)
    assert nets == ["a", "g", "b", "vss"]
    assert values["w"] == pytest.approx(6e-6)
    assert values["ng"] == 3
    assert values["ad"] == pytest.approx(1e-12 + 5e-12 + kit["ad"])
    assert values["as"] == pytest.approx(2e-12 + 3e-12 + kit["as"])
    assert values["pd"] == pytest.approx(6e-6 + 12e-6 + kit["pd"])
    assert values["ps"] == pytest.approx(8e-6 + 10e-6 + kit["ps"])

    # another length, and a drain perimeter that PSP would clip, stay apart
    assert merged["X3"][1]["ng"] == 1
    assert merged["X4"][1]["ng"] == 1
    assert merged["X5"][1]["ng"] == 2
    assert "X7 a vss cap_cmim l=10u w=10u" in text
    assert "C0 a b 1f" in text


def test_merged_fingers_keep_their_fringe():
    card = """.model sg13g2_lv_nmos_psp psp103va type = +1
+ dwq = -1e-08 cfrw = '2e-16 / ng'
.model other_psp psp103va type = +1
+ dwq = -1e-08 cfrw = 2e-16
"""
    fringe = netlist.kit_fringe(card)
    assert fringe == {"sg13g2_lv_nmos_psp": (2e-16, -1e-08)}

    text, _, _ = netlist.merge_fingers((CASES / "fingers.spice").read_text(), fringe)
    lost = 2 * 2e-16 * (2e-6 - 1e-8) / 1e-6
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if "_fringe_" in line}
    assert set(lines) == {"CX0_fringe_d", "CX0_fringe_s"}
    assert lines["CX0_fringe_d"][:2] == ["g", "a"]
    assert lines["CX0_fringe_s"][:2] == ["g", "b"]
    assert netlist.spice_value(lines["CX0_fringe_d"][2]) == pytest.approx(lost)


def test_capacitor_nodes_in_a_flat_extraction():
    text, _, _ = netlist.merge_fingers((CASES / "fingers.spice").read_text())
    assert netlist.capacitor_nodes(text, "cell", "a", "xtop.xcore") == ["xtop.xcore.x7.1"]


def test_temp_tag_names_cold_temperatures_with_m():
    assert [loop.temp_tag(temp) for temp in (-40.0, -5.0, 0.0, 27.0, 85.0)] == ["m40", "m5", "0", "27", "85"]


def test_report_periods_prints_the_spread_in_order(capsys):
    loop.report_periods({"min_period_ns": 56.3771, "period_spread_pct": (6.2221, -10.27, 11.002), "cpu_s": 1437.64})
    assert capsys.readouterr().out.splitlines() == [
        "min_period_ns = 56.377", "period_rms_pct = 6.222", "period_low_pct = -10.270",
        "period_high_pct = 11.002", "cpu_s = 1437.6"]
    with pytest.raises(KeyError):
        loop.report_periods({"min_period_ns": 56.4, "cpu_s": 1.0})
