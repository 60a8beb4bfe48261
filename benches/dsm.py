#!/usr/bin/env python3
"""hulrc_logic against its law in Verilator, and its reset in Icarus."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hulrc import logic  # noqa: E402

RTL = [ROOT / "rtl" / "hulrc_logic.sv", ROOT / "rtl" / "hulrc_dsm.sv"]


def main():
    work = logic.work_folder("dsm")

    # self-checking bench
    objects = work / "verilator"
    logic.run(["verilator", "--binary", "--top-module", "dsm_tb", "-j", "2", "--Mdir", objects,
               ROOT / "benches" / "dsm_tb.sv", *RTL], work / "verilator_build.log", cwd=work)
    output = logic.run([objects / "Vdsm_tb"], work / "dsm_tb.log", cwd=work, timeout=300)
    bench = logic.read_counts(output, ["codes", "checks", "failures"])
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    if bench["checks"] == 0 or bench["codes"] == 0:
        raise ValueError("the bench made no checks")

    # reset test
    logic.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", work / "dsm_reset_tb.vvp",
               ROOT / "benches" / "dsm_reset_tb.sv", *RTL], work / "iverilog_build.log", cwd=work)
    output = logic.run(["vvp", "-n", work / "dsm_reset_tb.vvp"], work / "dsm_reset_tb.log", cwd=work,
                       timeout=300)
    reset = logic.read_counts(output, ["reset_samples", "reset_unknowns"])
    if reset["reset_samples"] == 0:
        raise ValueError("the reset test sampled nothing")

    print(f"codes = {bench['codes']}")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_samples = {reset['reset_samples']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    logic.bench("dsm", main)
