#!/usr/bin/env python3
"""hulrc supply: the loop at 1.08 and 1.32 V, 27 C, at the code trimmed at 1.2 V."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, params, sim  # noqa: E402

NOMINAL = 1.2
SUPPLIES = (1.08, 1.32)
ROOM = 27.0


def main():
    corner = sim.Corner()

    _, code, grid = params.model_trimmed(corner, ROOM, NOMINAL)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    def one(vdd):
        blocks = loop.block_values(corner, ROOM, vdd, tag=f"supply_{vdd * 100:.0f}_blocks")
        return loop.run_near_lock(corner, grid, blocks, f"supply_{vdd * 100:.0f}", temp=ROOM, vdd=vdd)

    # both supplies run side by side, each in its own folder
    with ThreadPoolExecutor(len(SUPPLIES)) as pool:
        results = dict(zip(SUPPLIES, pool.map(one, SUPPLIES)))

    frequency = {}
    for vdd, result in results.items():
        tag = f"{vdd * 100:.0f}"
        frequency[vdd] = result["locked_hz"]
        print(f"locked_mhz_{tag} = {result['locked_hz'] / 1e6:.6f}")
        print(f"settle_error_pct_{tag} = {result['lock_error_pct']:.5f}")
        print(f"cpu_s_{tag} = {result['cpu_s']:.1f}")
        if result["seed_temp"] is not None:
            print(f"the {tag} run started from the operating point at {result['seed_temp']:g} C as nodeset")

    print(f"supply_change_pct = {measure.supply_change_pct(frequency[1.08], frequency[1.32]):.4f}")


if __name__ == "__main__":
    loop.bench("supply", main)
