#!/usr/bin/env python3
"""hulrc_logic through the kit's stock OpenROAD flow at the slow and fast corners."""

import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hulrc import logic  # noqa: E402

FLOW = ROOT / "benches" / "flow"


def main():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/nonexistent")
    if not (flow_home / "Makefile").is_file():
        raise logic.ToolError(f"no OpenROAD flow at FLOW_HOME ({os.environ.get('FLOW_HOME')!r})")
    work = logic.work_folder("flow")
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)

    env = dict(os.environ, HULRC_ROOT=str(ROOT))
    start = time.monotonic()
    logic.run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=2"], work / "flow.log", env=env, timeout=1200)
    seconds = time.monotonic() - start

    logs = work / "logs" / "ihp-sg13g2" / "hulrc_logic" / "base"
    results = work / "results" / "ihp-sg13g2" / "hulrc_logic" / "base"

    # each corner from the routed design
    env.update(HULRC_RESULTS=str(results), HULRC_SDC=str(FLOW / "hulrc_logic.sdc"),
               HULRC_PLATFORM=str(flow_home / "platforms" / "ihp-sg13g2"))
    output = logic.run(["openroad", "-no_init", "-exit", FLOW / "timing.tcl"], work / "timing.log",
                       cwd=work, env=env)
    slacks = logic.read_slacks(output)
    _, slack = logic.worst(slacks)

    violations = logic.route_violations(logs / "5_2_route.json")
    final = logic.read_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell",
                                                        "finish__design__instance__area__stdcell"])

    print(f"slack_ns = {slack:.4f}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {int(final['finish__design__instance__count__stdcell'])}")
    print(f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    logic.bench("flow", main)
