#!/usr/bin/env python3
"""hulrc start-up with the control voltage at the top rail, from a supply step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, netlist, params, sim  # noqa: E402


def main():
    corner = sim.Corner()

    _, code, grid = params.model_trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    # Every node starts at 0 V but v_c, at vdd, so the VCO starts at its top frequency.
    # C_int's inner plate and one ring node are set too (see loop.start_nodes).
    text = corner.netlist.read_text()
    nodes = ["xtop.v_c"] + netlist.capacitor_nodes(text, "hulrc_core", "v_c", "xtop.xcore")
    initial = ".ic " + " ".join(f"v({node})={corner.vdd}" for node in nodes) + f" v(xtop.xvco.ring1)={corner.vdd}"
    result = loop.run_loop(corner, grid, name="startup", start="step", initial=initial)
    loop.report_lock(result)
    loop.report_periods(result)


if __name__ == "__main__":
    loop.bench("startup", main)
