#!/usr/bin/env python3
"""hulrc model over temperature at the corner's 27 C trimmed code, written to build/sweep."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, model, params, sim  # noqa: E402

ANCHORS = (-40.0, 27.0, 85.0)
TEMPERATURES = tuple(float(temp) for temp in range(-40, 90, 5))
OUT = sim.ROOT / "build" / "sweep"
COLUMNS = ("temp", "locked_hz", "error_pct", "v_c", "v_f", "r_out", "r_in", "c_s", "c_f", "v_ref", "q_s",
           "chop_term", "gm", "c_int")


def main():
    corner = sim.Corner()
    if not model.BINARY.exists():
        raise sim.SimulationError(f"{model.BINARY} is missing: run make model")
    vdd = corner.vdd
    _, _, chop_code = loop.trimmed(corner, 27.0, vdd)

    # fixed-clock runs at three temperatures only; q_s and the chopper term
    # between them come from the parabola through their three values
    def anchor(temp):
        return params.measure_all(corner, temp, vdd, chop_code, f"sweep_anchor_{loop.temp_tag(temp)}")

    with ThreadPoolExecutor(3) as pool:
        anchors = dict(zip(ANCHORS, pool.map(anchor, ANCHORS)))
    q_s = [anchors[temp][1].q_s for temp in ANCHORS]
    chop_term = [anchors[temp][1].chop_term for temp in ANCHORS]
    room = params.to_params(anchors[27.0][0], q_s[1], chop_term[1], chop_code)
    code = model.trim(room, loop.run_folder(corner, "sweep_trim"))
    room_hz = model.locked(room, code, loop.run_folder(corner, "sweep_trim")).frequency
    print(f"trim_code = {code}")
    print("q_s and chop_term are taken on a quadratic in temperature through the fixed-clock runs at "
          + ", ".join(f"{temp:g}" for temp in ANCHORS) + " C; every other parameter is from block runs at each temperature")

    def one(temp):
        if temp in anchors:
            block_values = anchors[temp][0]
        else:
            block_values = params.block_set(corner, temp, vdd, f"sweep_{loop.temp_tag(temp)}")
        values = params.to_params(block_values, params.quadratic(ANCHORS, q_s, temp),
                                  params.quadratic(ANCHORS, chop_term, temp), chop_code)
        locked = model.locked(values, code, loop.run_folder(corner, f"sweep_model_{loop.temp_tag(temp)}"))
        return values, locked

    with ThreadPoolExecutor(3) as pool:
        results = dict(zip(TEMPERATURES, pool.map(one, TEMPERATURES)))

    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{corner.name or 'corner'}.csv"
    rows = []
    for temp in TEMPERATURES:
        values, locked = results[temp]
        error = measure.error_pct(locked.frequency, room_hz)
        rows.append([temp, locked.frequency, error, locked.v_c, locked.v_f, values.r_out, values.r_in, values.c_s,
                     values.c_f, values.v_ref, values.q_s, values.chop_term, values.gm, values.c_int])
        print(f"drift_pct_{loop.temp_tag(temp)} = {error:.4f}")
    with open(path, "w") as out:
        out.write(f"# written by benches/sweep.py: the model at {corner.name}, {vdd:g} V, code {code}; "
                  f"q_s and chop_term on a quadratic through {', '.join(f'{temp:g}' for temp in ANCHORS)} C\n")
        out.write(",".join(COLUMNS) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.9g}" for value in row) + "\n")

    errors = [row[2] for row in rows]
    print(f"sweep_high_pct = {max(errors):.4f}")
    print(f"sweep_low_pct = {min(errors):.4f}")
    print(f"wrote {path.relative_to(sim.ROOT)}")


if __name__ == "__main__":
    loop.bench("sweep", main)
