#!/usr/bin/env python3
"""hulrc model parameters at the corner's own temperature and supply, from block runs."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import fixed_clock, loop, measure, params, sim  # noqa: E402

# a second fixed-clock run this much faster checks the law's slope
STEP = 1.004


def main():
    corner = sim.Corner()
    _, code, grid = loop.trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    block_values = params.block_set(corner, corner.temp, corner.vdd, "params")
    f0 = loop.trim.locked_frequency(grid, block_values.blocks)
    control = block_values.control_at(f0)

    # the run at f0, and one at STEP times f0 that checks the law's slope
    def one(frequency, name):
        return fixed_clock.run(corner, grid, name, corner.vdd, corner.temp, frequency, control,
                               params.SETTLE, params.WINDOW_CLOCKS)

    with ThreadPoolExecutor(2) as pool:
        (vf_offset, ota_current, cpu), (vf_step, ota_step, cpu_step) = pool.map(
            one, (f0, f0 * STEP), ("params_charge", "params_step"))
    charge = params.read_charge(grid, f0, control, vf_offset, ota_current, block_values.blocks, block_values.gm, cpu)
    result = params.to_params(block_values, charge.q_s, charge.chop_term, grid)
    for name in ("v_ref", "r_out", "r_in", "c_s", "c_f", "q_s", "gm", "c_int", "offset", "chop_term"):
        print(f"param_{name} = {getattr(result, name):.6g}")
    print(f"segment_r1_kohm = {block_values.r1 / 1e3:.4f}")
    print(f"segment_r2_kohm = {block_values.r2 / 1e3:.4f}")
    print(f"segment_r3_kohm = {block_values.r3 / 1e3:.4f}")
    print(f"switch_leak_pa = {block_values.leak * 1e12:.4g}")
    print(f"offset_chop0_mv = {block_values.offset_states[0] * 1e3:.4f}")
    print(f"offset_chop1_mv = {block_values.offset_states[1] * 1e3:.4f}")
    print(f"vco_law_points = {len(result.vco_hz)}")
    print(f"vco_law_low_v = {result.vco_control[0]:.4f}")
    print(f"vco_law_high_v = {result.vco_control[-1]:.4f}")
    print(f"vco_law_low_mhz = {result.vco_hz[0] / 1e6:.4f}")
    print(f"vco_law_high_mhz = {result.vco_hz[-1] / 1e6:.4f}")
    print(f"vc_16mhz = {block_values.control_target:.5f}")
    print(f"f0_mhz = {charge.f0 / 1e6:.6f}")
    print(f"vc_f0 = {charge.control:.5f}")
    print(f"vf_offset_mv = {charge.vf_offset * 1e3:.4f}")
    print(f"ota_current_na = {charge.ota_current * 1e9:.4f}")
    print(f"law_slope_mv_per_mhz = {charge.slope * 1e9:.4f}")
    print(f"balance_mhz = {charge.balance_hz / 1e6:.6f}")
    print(f"ota_lock_mhz = {charge.ota_lock_hz / 1e6:.6f}")
    print(f"chop_term_pct = {measure.error_pct(charge.ota_lock_hz, charge.balance_hz):.5f}")
    for name, cpu in block_values.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_charge_s = {charge.cpu:.1f}")

    step_f = f0 * STEP
    slope = (vf_step - vf_offset) / (step_f - f0)
    print(f"run_slope_mv_per_mhz = {slope * 1e9:.4f}")
    print(f"step_balance_mhz = {measure.zero_crossing(f0, vf_offset, step_f, vf_step) / 1e6:.6f}")
    print(f"step_ota_lock_mhz = {measure.zero_crossing(f0, ota_current, step_f, ota_step) / 1e6:.6f}")
    print(f"cpu_step_s = {cpu_step:.1f}")


if __name__ == "__main__":
    loop.bench("params", main)
