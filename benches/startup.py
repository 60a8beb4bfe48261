#!/usr/bin/env python3
"""hulrc start-up with the control voltage at the top rail, from a supply step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, sim  # noqa: E402


def main():
    corner = sim.Corner()

    _, code, grid = loop.trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    # Every node starts at 0 V but v_c, at vdd, so the VCO starts at its top frequency.
    # cap_cmim has 55 mOhm in series with its plate, so C_int's inner node is set too.
    # One ring node starts high: noise does that in silicon, and from a perfectly
    # even start the simulated ring would sit at its balance point.
    initial = (f".ic v(xtop.v_c)={corner.vdd} v(xtop.xcore.xota.xci.1)={corner.vdd}"
               f" v(xtop.xvco.ring1)={corner.vdd}")
    result = loop.run_loop(corner, grid, name="startup", start="step", initial=initial)
    print(f"locked_mhz = {result['locked_hz'] / 1e6:.6f}")
    print(f"freq_error_pct = {measure.error_pct(result['locked_hz']):.4f}")
    print(f"lock_error_pct = {result['lock_error_pct']:.5f}")
    if result["settle_s"] is None:
        print("the last windows are not settled within 0.1%")
    else:
        print(f"settle_us = {result['settle_s'] * 1e6:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"startup bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
