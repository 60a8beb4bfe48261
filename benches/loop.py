#!/usr/bin/env python3
"""hulrc loop from power-up at the grid code nearest the trimmed code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, params, sim  # noqa: E402


def main():
    corner = sim.Corner()

    values, code, grid = params.model_trimmed(corner)
    loop.report("block_", {"r_out_kohm": values.r_out / 1e3, "r_in_kohm": values.r_in / 1e3,
                           "c_s_pf": values.c_s * 1e12, "c_f_pf": values.c_f * 1e12, "v_ref_v": values.v_ref,
                           "q_s_v": values.q_s, "chop_term_mv": values.chop_term * 1e3})
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    result = loop.run_loop(corner, grid)
    loop.report_lock(result)
    print(f"idd_ua = {result['idd_ua']:.3f}")
    print(f"vf_min_v = {result['vf_min_v']:.4f}")
    print(f"vc_v = {result['vc_v']:.4f}")
    loop.report_periods(result)


if __name__ == "__main__":
    loop.bench("loop", main)
