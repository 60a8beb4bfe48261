#!/usr/bin/env python3
"""hulrc switched capacitor, R_REF and chopped OTA at a fixed clock: where the loop locks, and why."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import fixed_clock, loop, measure, sim  # noqa: E402

# loop's v_c at each corner, where the OTA output is held
CONTROL = {"typ": 0.47, "slow": 0.54, "fast": 0.38}
STEP = 1.004
SETTLE = 3e-6
WINDOW_CLOCKS = 16
CONDITIONS = [(1.08, 27.0), (1.2, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 85.0)]


def tag(vdd, temp):
    return f"{vdd * 100:.0f}_{temp:g}".replace("-", "m")


def run(corner, code, name, vdd, temp, frequency, chop_state=None):
    """Mean v_f - V_REF, the OTA's mean output current and the CPU, over one bitstream and chop period."""
    return fixed_clock.run(corner, code, name, vdd, temp, frequency, CONTROL.get(corner.name, 0.45),
                           SETTLE, WINDOW_CLOCKS, chop_state)


def main():
    corner = sim.Corner()
    if not loop.COSIM.exists():
        raise sim.SimulationError(f"{loop.COSIM} is missing: run make cosim")

    _, code, grid = loop.trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    # clock near lock, from the per-period law at the grid code
    start = {}
    for vdd, temp in CONDITIONS:
        blocks = loop.block_values(corner, temp, vdd, tag=f"charge_{tag(vdd, temp)}_blocks")
        start[(vdd, temp)] = loop.trim.locked_frequency(grid, blocks)

    jobs = []
    for vdd, temp in CONDITIONS:
        f0 = start[(vdd, temp)]
        name = f"charge_{tag(vdd, temp)}"
        jobs += [(f"{name}_run", vdd, temp, f0), (f"{name}_step", vdd, temp, f0 * STEP),
                 (f"{name}_held0", vdd, temp, f0, 0), (f"{name}_held1", vdd, temp, f0, 1)]
    # three runs at once, since the machine is shared
    with ThreadPoolExecutor(3) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(lambda job: run(corner, grid, *job), jobs)))

    # Two lock points from each run and its step: the charge balance (mean
    # v_f at V_REF) and the loop's own, where the OTA's mean current is zero.
    balance, ota, ripple, kick = {}, {}, {}, {}
    for vdd, temp in CONDITIONS:
        f0 = start[(vdd, temp)]
        name = f"charge_{tag(vdd, temp)}"
        v_run, i_run, _ = results[f"{name}_run"]
        v_step, i_step, _ = results[f"{name}_step"]
        if not v_step > v_run:
            raise sim.SimulationError(f"mean v_f does not rise with frequency at {tag(vdd, temp)}")
        balance[(vdd, temp)] = measure.zero_crossing(f0, v_run, f0 * STEP, v_step)
        ota[(vdd, temp)] = measure.zero_crossing(f0, i_run, f0 * STEP, i_step)
        ripple[(vdd, temp)] = measure.error_pct(ota[(vdd, temp)], balance[(vdd, temp)])

        # Kick: the charge balance with the chopper running against the mean
        # of its two static states, each read on the running slope.
        v_held = sum(results[f"{name}_held{state}"][0] for state in (0, 1)) / 2
        slope = (v_step - v_run) / (f0 * (STEP - 1.0))
        kick[(vdd, temp)] = measure.error_pct(balance[(vdd, temp)], f0 - v_held / slope)

        label = tag(vdd, temp)
        print(f"balance_mhz_{label} = {balance[(vdd, temp)] / 1e6:.6f}")
        print(f"ota_lock_mhz_{label} = {ota[(vdd, temp)] / 1e6:.6f}")
        print(f"chop_ripple_pct_{label} = {ripple[(vdd, temp)]:.5f}")
        print(f"kick_pct_{label} = {kick[(vdd, temp)]:.5f}")

    low, high = (1.08, 27.0), (1.32, 27.0)
    print(f"balance_supply_pct = {measure.supply_change_pct(balance[low], balance[high]):.5f}")
    print(f"ota_lock_supply_pct = {measure.supply_change_pct(ota[low], ota[high]):.5f}")
    print(f"chop_ripple_supply_pct = {ripple[high] - ripple[low]:.5f}")
    print(f"kick_supply_pct = {kick[high] - kick[low]:.5f}")
    temps = [(1.2, temp) for temp in (-40.0, 27.0, 85.0)]
    print(f"chop_ripple_temp_pct = {max(ripple[key] for key in temps) - min(ripple[key] for key in temps):.5f}")
    print(f"kick_temp_pct = {max(kick[key] for key in temps) - min(kick[key] for key in temps):.5f}")
    print(f"cpu_s = {sum(value[2] for value in results.values()):.0f}")


if __name__ == "__main__":
    loop.bench("charge", main)
