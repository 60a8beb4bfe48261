#!/usr/bin/env python3
"""hulrc loop started near lock at the corner's own temperature and supply, at the code trimmed at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, sim  # noqa: E402


def main():
    corner = sim.Corner()

    _, code, grid = loop.trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    blocks = loop.block_values(corner, tag="near_blocks")
    result = loop.run_near_lock(corner, grid, blocks, "near")
    print(f"locked_mhz = {result['locked_hz'] / 1e6:.6f}")
    print(f"freq_error_pct = {measure.error_pct(result['locked_hz']):.4f}")
    print(f"settle_error_pct = {result['lock_error_pct']:.5f}")
    print(f"vc_v = {result['vc_v']:.4f}")
    print(f"vf_min_v = {result['vf_min_v']:.4f}")
    loop.report_periods(result)


if __name__ == "__main__":
    loop.bench("near_lock", main)
