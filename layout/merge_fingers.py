"""Merge the parallel MOS fingers of Magic's extracted netlist, for the loop benches."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import netlist  # noqa: E402

source, target = (Path(argument) for argument in sys.argv[1:3])
cards = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
fringe = netlist.kit_fringe(cards.read_text())
missing = [card for card in netlist.PSP_CARDS.values() if card not in fringe]
if missing:
    sys.exit(f"merge_fingers: no cfrw / ng or dwq for {', '.join(missing)} in {cards}")

text, before, after = netlist.merge_fingers(source.read_text(), fringe)
target.write_text(f"* {source.name} with its parallel MOS fingers merged by layout/merge_fingers.py\n" + text)
print(f"merge_fingers: {before} MOS in {source}, {after} in {target}")
