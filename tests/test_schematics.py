from pathlib import Path
import subprocess
import sys

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sc", "rref", "vref", "ota", "vco"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_what_its_generator_writes(cell, tmp_path):
    out = tmp_path / f"hulrc_{cell}.sch"
    subprocess.run([sys.executable, f"{cell}.py", str(out)], cwd=ROOT / "xschem" / "gen", check=True)
    assert out.read_text() == (ROOT / "xschem" / f"hulrc_{cell}.sch").read_text()
