#!/usr/bin/env python3
"""hulrc trim on the model at 27 C, then the two grid codes around it on transistors."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, model, params, sim, trim  # noqa: E402

ROOM = 27.0

# Near-lock runs from the model's lock point still ring at 8 us (the window
# ending there read 0.08 to 0.10% off the one ending at 7 us at slow), so
# they run to 10 us like the drift and supply runs.
STOP = 10e-6
SETTLE = 5e-6


def main():
    corner = sim.Corner()

    values, code, _ = params.model_trimmed(corner, ROOM)
    lower, upper = trim.bracket(code)
    print(f"trim_code = {code}")
    print(f"lower_code = {lower}")
    print(f"upper_code = {upper}")

    folder = loop.run_folder(corner, "confirm_model")
    expected = {grid: model.locked(values, grid, folder) for grid in (lower, upper)}

    # both codes side by side, each from the model's lock point
    def one(grid):
        start = (expected[grid].v_c, expected[grid].v_f)
        return loop.run_near_lock(corner, grid, None, f"confirm_{grid}", temp=ROOM, stop=STOP, settle=SETTLE,
                                  start=start)

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip((lower, upper), pool.map(one, (lower, upper))))

    for grid in (lower, upper):
        result = results[grid]
        print(f"model_mhz_{grid} = {expected[grid].frequency / 1e6:.6f}")
        print(f"locked_mhz_{grid} = {result['locked_hz'] / 1e6:.6f}")
        print(f"agreement_pct_{grid} = {measure.error_pct(expected[grid].frequency, result['locked_hz']):.4f}")
        print(f"last_windows_pct_{grid} = {result['last_windows_pct']:.5f}")
        print(f"cpu_s_{grid} = {result['cpu_s']:.1f}")

    transistor = [results[grid]["locked_hz"] for grid in (lower, upper)]
    print(f"bracket_margin_pct = {measure.bracket_margin_pct(*transistor):.4f}")
    pairs = [(expected[grid].frequency, results[grid]["locked_hz"]) for grid in (lower, upper)]
    print(f"agreement_pct = {measure.worst_agreement_pct(pairs):.4f}")


if __name__ == "__main__":
    loop.bench("confirm", main)
