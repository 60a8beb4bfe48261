import pytest

from hulrc import sim


def test_figures_take_the_last_value_of_each_name():
    text = "noise\nblock_r_out = 1.5e4\nblock_r_out = 37476.5\nblock_v_ref = 0.3\n"
    assert sim.figures(text, ["block_r_out", "block_v_ref"]) == {"block_r_out": 37476.5, "block_v_ref": 0.3}


def test_figures_refuse_a_missing_or_empty_value():
    # ngspice echoes an empty string for a measure that did not run
    with pytest.raises(sim.SimulationError):
        sim.figures("loop_vc_end = \nloop_vf_min = 0.2\n", ["loop_vc_end", "loop_vf_min"])
    with pytest.raises(sim.SimulationError):
        sim.figures("loop_vf_min = 0.2\n", ["loop_idd_avg"])


def test_corner_needs_the_signoff_environment():
    with pytest.raises(sim.SimulationError):
        sim.Corner({"SIGNOFF_VDD": "1.2"})
