#!/usr/bin/env python3
"""hulrc drift: the loop at -40, 27 and 85 C at the code trimmed at 27 C."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, params, sim  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 85.0)


def main():
    corner = sim.Corner()

    _, code, grid = params.model_trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    def one(temp):
        label = loop.temp_tag(temp)
        blocks = loop.block_values(corner, temp, tag=f"drift_{label}_blocks")
        return loop.run_near_lock(corner, grid, blocks, f"drift_{label}", temp=temp)

    # the three temperatures run side by side, each in its own folder
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        results = dict(zip(TEMPERATURES, pool.map(one, TEMPERATURES)))

    frequency = {}
    for temp, result in results.items():
        label = loop.temp_tag(temp)
        frequency[temp] = result["locked_hz"]
        print(f"locked_mhz_{label} = {result['locked_hz'] / 1e6:.6f}")
        print(f"settle_error_pct_{label} = {result['lock_error_pct']:.5f}")
        print(f"cpu_s_{label} = {result['cpu_s']:.1f}")
        if result["seed_temp"] is not None:
            print(f"the {label} run started from the operating point at {result['seed_temp']:g} C as nodeset")

    cold, room, hot = (frequency[temp] for temp in TEMPERATURES)
    print(f"drift_cold_pct = {measure.error_pct(cold, room):.4f}")
    print(f"drift_hot_pct = {measure.error_pct(hot, room):.4f}")
    print(f"drift_pct = {measure.drift_pct(cold, room, hot):.4f}")


if __name__ == "__main__":
    loop.bench("drift", main)
