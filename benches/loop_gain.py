#!/usr/bin/env python3
"""hulrc local feedback loops: gain boosters, OTA mirror and constant-gm bias, broken by double injection."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, loopgain, measure, netlist, sim  # noqa: E402

LOCK_HZ = measure.TARGET_HZ

# loop: cell, instances whose terminals are moved to the loaded side, net
BREAKS = {
    "booster1": ("hulrc_ota", ["xmc1"], "bo1"),
    "booster2": ("hulrc_ota", ["xmc2"], "bo2"),
    "mirror": ("hulrc_ota", ["xmp1", "xmp2"], "o1"),
    "bias": ("hulrc_ota_bias", ["xmnb2"], "nbias"),
}
INSTANCE = {"hulrc_ota": "xcore.xota", "hulrc_ota_bias": "xbias"}
GATE_MODEL = {"booster1": "sg13_lv_nmos", "booster2": "sg13_lv_nmos", "mirror": "sg13_lv_pmos"}

# ammeters at the operating point: the start-up devices and the 1 uA branch they kick
METERS = [("ms3", ["xms3"], "pbias"), ("ms4", ["xms4"], "nsink"), ("core", ["xmnb2"], "pbias")]

DECK = """* hulrc {name} loop gain, double injection at {net}
.include "{header}"
.include "{netlist}"
.include "{top}"
.param vdd={vdd} probe_v=1 probe_i=0
vdd vdd 0 {vdd}

* Without the shunts the operating point fails at ss and -40 C.
.option rshunt=1e12

* v_c is servoed to the loop's locked value below 1 Hz. The 1 F makes v_f an
* AC ground, so the OTA sees no feedback across the sweep.
xvref vdd 0 v_ref hulrc_vref
vshift v_c shift {shift}
rservo shift v_f 10Meg
cservo v_f 0 1
vchop chop 0 {chop}
vchopb chop_b 0 {chop_b}
vphi phi 0 0
vphib phi_b 0 {vdd}
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xcore vdd 0 phi phi_b phi phi_b chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_core
xvco vdd 0 v_c clk hulrc_vco

* wire loads
xw_pbias pbias 0 cparasitic c={{wire_analog}}
xw_nsink nsink 0 cparasitic c={{wire_analog}}
xw_pcas pcas 0 cparasitic c={{wire_analog}}
xw_fref fref 0 cparasitic c={{wire_analog}}
xw_v_ref v_ref 0 cparasitic c={{wire_analog}}
xw_v_f v_f 0 cparasitic c={{wire_vf}}
xw_v_c v_c 0 cparasitic c={{wire_analog}}

.control
option temp={temp}
op
let op_v_c = v(v_c)
echo "op_v_c = $&op_v_c"
{meters}
ac dec 40 100 10G
wrdata voltage.txt v({path}.{net}) v({path}.{net}_load)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 100 10G
wrdata current.txt i(v.{path}.vprobe)
.endc
.end
"""


def read_complex(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file of an .ac run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise sim.SimulationError(f"{path} cannot be read: {failure}")
    if data.shape[1] != 3 * count or data.shape[0] < 3:
        raise sim.SimulationError(f"{path} has {data.shape[1]} columns, not {3 * count}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def break_point(text, name):
    """Cell, instances, net and instance path of one loop's break, in this netlist.

    The extracted core is flat, so it has no hulrc_ota: there the OTA's nets
    carry the prefix xota_, and the devices to break are found by their gate
    net and model, with the fringe capacitors that merge_fingers gives them.
    """
    cell, instances, net = BREAKS[name]
    if cell != "hulrc_ota" or re.search(r"(?im)^\.subckt\s+hulrc_ota\s", text):
        return cell, instances, net, INSTANCE[cell]
    flat = f"xota_{net}"
    inside, rows = False, []
    for line in netlist.joined_lines(text):
        words = [word.lower() for word in line.split()]
        if words[:2] == [".subckt", "hulrc_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words:
            rows.append(words)
    devices = [words[0] for words in rows
               if words[0].startswith("x") and len(words) > 5 and words[2] == flat and GATE_MODEL[name] in words[5:]]
    if not devices:
        raise sim.SimulationError(f"no {GATE_MODEL[name]} with its gate on {flat} in hulrc_core")
    fringe = [words[0] for words in rows if any(words[0].startswith(f"c{device}_fringe") for device in devices)]
    return "hulrc_core", devices + fringe, flat, "xcore"


def run(corner, text, name, chop, v_c):
    """Return ratio of one loop at one static chop state, and the operating point's printed values."""
    cell, instances, net, path = break_point(text, name)
    probe = [f"vprobe {net} {net}_load dc 0 ac {{probe_v}}", f"iprobe 0 {net}_load dc 0 ac {{probe_i}}"]
    broken = netlist.split_net(text, cell, instances, net, f"{net}_load", probe)
    meters, names = "", ["op_v_c"]
    if cell == "hulrc_ota_bias":
        for meter, devices, node in METERS:
            broken = netlist.split_net(broken, cell, devices, node, f"{node}_{meter}",
                                       [f"vmeter_{meter} {node} {node}_{meter} 0"])
        lines = [f'let op_{meter} = i(v.xbias.vmeter_{meter})\necho "op_{meter} = $&op_{meter}"'
                 for meter, _, _ in METERS]
        meters, names = "\n".join(lines), names + [f"op_{meter}" for meter, _, _ in METERS]

    tag = f"{name}_chop{chop}"
    folder = loop.run_folder(corner, tag)
    netlist_path = folder / "broken.spice"
    netlist_path.write_text(broken)
    deck = DECK.format(name=name, net=net, header=corner.header, netlist=netlist_path,
                       top=sim.ROOT / loop.LEVELS[0], vdd=corner.vdd, shift=v_c - corner.vdd / 4,
                       chop=chop * corner.vdd, chop_b=(1 - chop) * corner.vdd, temp=corner.temp,
                       meters=meters, path=path)
    text_log, _ = sim.run(folder, tag, deck)
    values = sim.figures(text_log, names)
    if abs(values["op_v_c"] - v_c) > 0.01:
        raise sim.SimulationError(f"{tag}: v_c settled at {values['op_v_c']:.3f} V, not {v_c:.3f} V")

    frequency, (v_driver, v_load) = read_complex(folder / "voltage.txt", 2)
    frequency_i, (i_series,) = read_complex(folder / "current.txt", 1)
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise sim.SimulationError(f"{tag}: the two injections were swept differently")
    return frequency, loopgain.return_ratio(v_driver, v_load, i_series), values


def main():
    corner = sim.Corner()
    text = corner.netlist.read_text()
    v_c = loop.vco_control(corner, LOCK_HZ, tag="loop_gain_vco")
    print(f"control_v = {v_c:.4f}")

    # The chopper swaps which pair and sink drains each fold node sees, so the
    # OTA's loops are run in both chop states and the worse one is kept.
    for name in ("booster1", "booster2", "mirror"):
        results = []
        for chop in (0, 1):
            frequency, ratio, _ = run(corner, text, name, chop, v_c)
            results.append((loopgain.margins(frequency, ratio), 20 * np.log10(abs(ratio[0]))))
        worst = min(results, key=lambda result: result[0].phase_margin_deg)
        print(f"{name}_pm_deg = {worst[0].phase_margin_deg:.2f}")
        print(f"{name}_gm_db = {min(result[0].gain_margin_db for result in results):.2f}")
        print(f"{name}_crossover_mhz = {worst[0].crossover_hz / 1e6:.4f}")
        print(f"{name}_dc_gain_db = {min(result[1] for result in results):.2f}")

    # The constant-gm loop is positive feedback: its return ratio is negative at DC.
    frequency, ratio, values = run(corner, text, "bias", 0, v_c)
    if not ratio[0].real < 0:
        raise sim.SimulationError(f"the bias loop's return ratio at DC is {ratio[0]:.3g}, not negative")
    print(f"bias_loop_gain = {loopgain.peak_gain(frequency, ratio):.4f}")
    print(f"bias_core_ua = {values['op_core'] * 1e6:.4f}")
    startup = (abs(values["op_ms3"]) + abs(values["op_ms4"])) / abs(values["op_core"]) * 100
    print(f"bias_startup_leak_pct = {startup:.4g}")


if __name__ == "__main__":
    loop.bench("loop_gain", main)
