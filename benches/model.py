#!/usr/bin/env python3
"""hulrc real-number model: trim, code range, stability, drift and the long record, from block runs."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, model, params, sim, trim  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 85.0)


def main():
    corner = sim.Corner()
    if not model.BINARY.exists():
        raise sim.SimulationError(f"{model.BINARY} is missing: run make model")
    vdd = corner.vdd

    # the fixed-clock runs use the grid code of the per-period law's trim
    _, law_code, chop_code = loop.trimmed(corner, 27.0, vdd)
    print(f"law_trim_code = {law_code}")
    print(f"chop_code = {chop_code}")

    # three temperatures side by side, each in its own folders
    def one(temp):
        return params.measure_all(corner, temp, vdd, chop_code, f"model_{loop.temp_tag(temp)}")

    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        measured = dict(zip(TEMPERATURES, pool.map(one, TEMPERATURES)))
    sets = {temp: params.to_params(block_values, charge.q_s, charge.chop_term, chop_code)
            for temp, (block_values, charge) in measured.items()}

    for temp in TEMPERATURES:
        block_values, charge = measured[temp]
        label = loop.temp_tag(temp)
        for name in ("r_out", "r_in", "c_s", "c_f", "v_ref", "q_s", "gm", "c_int", "offset", "chop_term"):
            print(f"{name}_{label} = {getattr(sets[temp], name):.6g}")
        print(f"vc_16mhz_{label} = {block_values.control_target:.5f}")
        print(f"balance_mhz_{label} = {charge.balance_hz / 1e6:.6f}")
        print(f"ota_lock_mhz_{label} = {charge.ota_lock_hz / 1e6:.6f}")
        for name, cpu in block_values.cpu.items():
            print(f"cpu_{name}_s_{label} = {cpu:.1f}")
        print(f"cpu_charge_s_{label} = {charge.cpu:.1f}")

    # code range, then the trim, at 27 C
    room = sets[27.0]
    folder = loop.run_folder(corner, "model_runs")
    top, bottom = model.range_spare_pct(room, folder)
    print(f"range_spare_top_pct = {top:.3f}")
    print(f"range_spare_bottom_pct = {bottom:.3f}")
    print(f"range_spare_pct = {measure.smallest([top, bottom]):.3f}")
    code = model.trim(room, folder)
    grid = trim.grid_code(code)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    # the trimmed code at each temperature
    locked = {temp: model.locked(sets[temp], code, folder) for temp in TEMPERATURES}
    margins = {temp: model.phase_margin_deg(sets[temp], code) for temp in TEMPERATURES}
    measured_margins = {temp: model.measured_margin(sets[temp], code) for temp in TEMPERATURES}
    for temp in TEMPERATURES:
        label = loop.temp_tag(temp)
        print(f"locked_mhz_{label} = {locked[temp].frequency / 1e6:.6f}")
        print(f"phase_margin_deg_{label} = {margins[temp]:.2f}")
        print(f"phase_margin_measured_deg_{label} = {measured_margins[temp].margin:.2f}")
        print(f"loop_crossing_khz_{label} = {measured_margins[temp].crossing / 1e3:.1f}")
    print(f"phase_margin_deg = {measure.smallest(margins.values()):.2f}")
    cold, room_hz, hot = (locked[temp].frequency for temp in TEMPERATURES)
    print(f"drift_cold_pct = {measure.error_pct(cold, room_hz):.4f}")
    print(f"drift_hot_pct = {measure.error_pct(hot, room_hz):.4f}")
    print(f"drift_pct = {measure.drift_pct(cold, room_hz, hot):.4f}")
    print(f"freq_error_pct = {measure.error_pct(room_hz):.4f}")
    print(f"min_period_ns = {measure.smallest(result.shortest for result in locked.values()) * 1e9:.3f}")
    print(f"lock_vc = {locked[27.0].v_c:.5f}")
    print(f"lock_vf = {locked[27.0].v_f:.5f}")

    # datasheet values
    room_blocks = measured[27.0][0]
    print(f"segment_r1_kohm = {room_blocks.r1 / 1e3:.4f}")
    print(f"segment_r2_kohm = {room_blocks.r2 / 1e3:.4f}")
    print(f"segment_r3_kohm = {room_blocks.r3 / 1e3:.4f}")
    print(f"switch_leak_85c_pa = {measured[85.0][0].leak * 1e12:.4g}")

    # 1 ms after lock at the trimmed code
    record = model.long_record(room, code, folder)
    print(f"record_window_pct = {record.window_pct:.5f}")
    print(f"frame_error_ns = {record.frame_mean_ns:.3f}")
    print(f"frame_error_target_ns = {record.frame_target_ns:.3f}")
    print(f"record_error_ns = {record.record_mean_ns:.3f}")
    print(f"record_error_target_ns = {record.record_target_ns:.3f}")

    cpu = sum(sum(block_values.cpu.values()) + charge.cpu for block_values, charge in measured.values())
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    loop.bench("model", main)
