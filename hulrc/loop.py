"""Block runs, trim and loop runs shared by the loop benches."""

import os
from pathlib import Path
import sys

from hulrc import measure, netlist, sim, trim

LEVELS = ("spice/hulrc_top.spice",)
COSIM = sim.ROOT / "build" / "cosim" / "hulrc_logic_cosim.so"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
AC_HZ = 100e3
SEED_TEMPS = (27.0, 85.0)


def run_folder(corner, name):
    """A folder of its own for one ngspice run, with the kit's compiled models loaded."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{kit / model}'" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


BLOCKS_DECK = """* hulrc block values for the trim
{includes}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vsel sel_source 0 {{vdd}}
rsel sel_source sel 1k
vlow low_source 0 0
rlow low_source low 1k

* V_REF
xvref vdd 0 v_ref hulrc_vref

* R_REF with R2 shorted and in circuit, v_f held at VDD/4
vout r_out 0 {{vdd/4}}
xrout vdd 0 r_out sel low sel hulrc_rref
vin r_in 0 {{vdd/4}}
xrin vdd 0 r_in sel sel sel hulrc_rref

* capacitance on v_f with one switched capacitor on it, then with none
vphi phi_source 0 {{vdd}}
rphi phi_source phi 1k
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
vdump dump 0 dc {{vdd/4}} ac 1
xcdump vdd 0 phi 0 0 phi 0 phi pbias nsink pcas fref v_ref dump vc_dump hulrc_core
xrdump vdd 0 dump sel low sel hulrc_rref
xwdump dump 0 cparasitic c={{wire_vf}}
vhold hold 0 dc {{vdd/4}} ac 1
xchold vdd 0 0 phi 0 phi 0 phi pbias nsink pcas fref v_ref hold vc_hold hulrc_core
xrhold vdd 0 hold sel low sel hulrc_rref
xwhold hold 0 cparasitic c={{wire_vf}}

* The two cores' outputs and chopper nodes float, and hot the singular matrix
* sent the operating point into gmin stepping for 200 s of CPU; rshunt ends it
.options rshunt=1e12
.control
option temp={temp}
op
let value_r_out = v(r_out) / (-i(vout))
let value_r_in = v(r_in) / (-i(vin))
let value_v_ref = v(v_ref)
echo "block_r_out = $&value_r_out"
echo "block_r_in = $&value_r_in"
echo "block_v_ref = $&value_v_ref"
ac lin 1 {ac} {ac}
let value_c_dump = imag(-i(vdump)) / (2 * pi * {ac})
let value_c_hold = imag(-i(vhold)) / (2 * pi * {ac})
echo "block_c_dump = $&value_c_dump"
echo "block_c_hold = $&value_c_hold"
.endc
.end
"""


def block_values(corner, temp=None, vdd=None, tag="blocks"):
    """R_REF states, V_REF and the capacitances on v_f, from one run at this corner."""
    return block_run(corner, temp, vdd, tag)[0]


def block_run(corner, temp=None, vdd=None, tag="blocks"):
    """The block values and the CPU seconds of their run."""
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    deck = BLOCKS_DECK.format(includes=corner.includes(*LEVELS), vdd=vdd, temp=temp, ac=AC_HZ)
    name = f"{tag}_{temp:g}_{vdd:g}".replace("-", "m")
    text, cpu = sim.run(run_folder(corner, name), name, deck)
    names = ["block_r_out", "block_r_in", "block_v_ref", "block_c_dump", "block_c_hold"]
    value = sim.figures(text, names)
    blocks = trim.Blocks(r_out=value["block_r_out"], r_in=value["block_r_in"],
                         c_s=value["block_c_dump"] - value["block_c_hold"], c_f=value["block_c_hold"],
                         vdd=vdd, v_ref=value["block_v_ref"])
    return blocks, cpu


LOOP_DECK = """* hulrc loop from power-up
{includes}
.param vdd={vdd}
.model hulrc_logic_cosim d_cosim simulation="{cosim}" delay=10p

* supplies: the IP, and the clock load apart so that idd is the IP's alone
vdd vdd 0 {supply}
vload vload 0 {supply}

* pins through 1 kOhm
vrst rst_source 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_source rst_n 1k
{trim_pins}
rsel1 vdd sel_r1 1k
rsel3 vdd sel_r3 1k

xtop vdd 0 rst_n {trim_nodes} sel_r1 sel_r3 clk_out hulrc_top

* clk_out load: one sg13g2_buf_4 and 20 fF of wire
xload load_out clk_out vload 0 sg13g2_buf_4
xwire clk_out 0 cparasitic c=20f
cload load_out 0 20f
{initial}
* KLU, because Sparse picks its pivots at the 0 V operating point and then
* spends a third of a power-up run factoring the extracted core's matrix
.options klu
.control
option temp={temp}
save v(xtop.clk_sc) v(clk_out) v(xtop.v_f) v(xtop.v_c) i(vdd)
tran 0.5n {stop} {uic}
meas tran idd_avg avg i(vdd) from={idd_from} to={idd_to}
meas tran vf_min min v(xtop.v_f) from={settle} to={stop}
meas tran vc_end find v(xtop.v_c) at={vc_at}
echo "loop_idd_avg = $&idd_avg"
echo "loop_vf_min = $&vf_min"
echo "loop_vc_end = $&vc_end"
wrdata edges.txt v(xtop.clk_sc) v(clk_out)
.endc
.end
"""


# ramp: 1 us from 0 V; step: every node starts at 0 V but those set by .ic;
# op: the operating point with the .ic nodes held, reset asserted
SUPPLY = {"ramp": "pwl(0 0 1u {vdd})", "step": "dc {vdd}", "op": "dc {vdd}"}


def trim_pins(code):
    """One 1 kOhm resistor per trim pin, to vdd for a one and to ground for a zero."""
    lines = []
    for bit in range(11, -1, -1):
        rail = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"rtrim{bit} {rail} trim{bit} 1k")
    return "\n".join(lines)


def run_loop(corner, code, name="loop", stop=28.1e-6, settle=12e-6, reference_end=28e-6,
             temp=None, vdd=None, initial="", start="ramp", release=1.5e-6):
    """One loop run at a fixed code; the figures of the run.

    The run stops 0.1 us after the reference window ends, less than one
    clk_sc period, so the record holds that window's last edge.
    """
    if not COSIM.exists():
        raise sim.SimulationError(f"{COSIM} is missing: run make cosim")
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    deck = LOOP_DECK.format(
        includes=corner.includes(*LEVELS), vdd=vdd, cosim=COSIM, release=release, release_end=release + 20e-9,
        supply=SUPPLY[start], uic="uic" if start == "step" else "",
        trim_pins=trim_pins(code), trim_nodes=" ".join(f"trim{bit}" for bit in range(11, -1, -1)),
        initial=initial, temp=temp, stop=stop, settle=settle,
        idd_from=reference_end - 4e-6, idd_to=reference_end, vc_at=reference_end - 2e-9)
    folder = run_folder(corner, name)
    try:
        text, cpu = sim.run(folder, name, deck)
    except sim.SimulationError:
        if start == "op" and op_failed((folder / f"{name}.log").read_text(errors="replace")):
            raise OperatingPointError(f"{name}: the operating point did not converge ({folder})")
        raise
    if start == "op" and op_failed(text):
        raise OperatingPointError(f"{name}: the operating point did not converge ({folder})")
    value = sim.figures(text, ["loop_idd_avg", "loop_vf_min", "loop_vc_end"])

    columns = measure.read_columns(folder / "edges.txt", ["clk_sc", "clk_out"])
    half = vdd / 2
    sc_edges = measure.crossings(columns["time"], columns["clk_sc"], half)
    out_edges = measure.crossings(columns["time"], columns["clk_out"], half)
    locked, lock_error = measure.lock_error(sc_edges, settle, reference_end)
    try:
        settled = measure.settle_time(sc_edges, reference_end)
    except ValueError:
        settled = None
    return {
        "settle_s": settled,
        "locked_hz": locked,
        "lock_error_pct": lock_error,
        "idd_ua": -value["loop_idd_avg"] * 1e6,
        "vf_min_v": value["loop_vf_min"],
        "vc_v": value["loop_vc_end"],
        "last_windows_pct": measure.windows_agreement_pct(sc_edges, reference_end),
        "min_period_ns": measure.shortest_period(out_edges, settle) * 1e9,
        "period_spread_pct": measure.period_spread(out_edges, settle),
        "cpu_s": cpu,
    }


class OperatingPointError(sim.SimulationError):
    pass


def op_failed(text):
    """ngspice falls back to a transient op when the operating point fails."""
    return "transient op" in text.lower()


def solution_nodeset(text):
    """.nodeset lines from the initial transient solution that ngspice prints."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Initial Transient Solution"))
    except StopIteration:
        raise sim.SimulationError("the log holds no initial transient solution") from None
    nodes = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0] in ("Node", "----") or set(fields[0]) <= {"-"}:
            if nodes and not fields:
                break
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            nodes.append(f"v({fields[0]})={value:.5f}")
    if not nodes:
        raise sim.SimulationError("the initial transient solution lists no node")
    return "\n".join(".nodeset " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8))


def seed_nodeset(corner, code, initial, temp, vdd, name):
    """Operating point of the loop deck at another temperature, as .nodeset for a run that failed to find its own."""
    deck = LOOP_DECK.format(
        includes=corner.includes(*LEVELS), vdd=vdd, cosim=COSIM, release=20e-9, release_end=40e-9,
        supply=SUPPLY["op"], uic="", trim_pins=trim_pins(code),
        trim_nodes=" ".join(f"trim{bit}" for bit in range(11, -1, -1)),
        initial=initial, temp=temp, stop=1e-9, settle=0, idd_from=0, idd_to=0, vc_at=0)
    deck = deck.split(".control")[0] + f".control\noption temp={temp}\ntran 0.5n 1n\n.endc\n.end\n"
    text, _ = sim.run(run_folder(corner, name), name, deck)
    if op_failed(text):
        raise OperatingPointError(f"{name}: the operating point did not converge at {temp:g} C either")
    return solution_nodeset(text)


def trimmed(corner, temp=27.0, vdd=None):
    """Block values at 27 C, the trimmed code on the per-period law and its grid code."""
    blocks = block_values(corner, temp, vdd)
    code = trim.trim(blocks)
    return blocks, code, trim.grid_code(code)


def temp_tag(temp):
    """A temperature as the benches name their runs and figures: -40 C is m40."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def report(prefix, values):
    for key, value in values.items():
        print(f"{prefix}{key} = {value:.6g}")


def report_lock(result):
    """The locked frequency, its error and how it settled, as the loop benches print them."""
    print(f"locked_mhz = {result['locked_hz'] / 1e6:.6f}")
    print(f"freq_error_pct = {measure.error_pct(result['locked_hz']):.4f}")
    print(f"lock_error_pct = {result['lock_error_pct']:.5f}")
    if result["settle_s"] is None:
        print("the last windows are not settled within 0.1%")
    else:
        print(f"settle_us = {result['settle_s'] * 1e6:.3f}")


def report_periods(result):
    """clk_out's shortest period and its period spread, then the run's CPU, as the loop benches print them."""
    print(f"min_period_ns = {result['min_period_ns']:.3f}")
    rms, low, high = result["period_spread_pct"]
    print(f"period_rms_pct = {rms:.3f}")
    print(f"period_low_pct = {low:.3f}")
    print(f"period_high_pct = {high:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


def bench(name, main):
    """Run a bench's main; a failed run exits non-zero with its reason."""
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


VCO_DECK = """* hulrc VCO law on a slow control ramp
{includes}
.param vdd={vdd}
vdd vdd 0 dc {{vdd}}
vcontrol control 0 pwl(0 {low} 0.5u {low} {stop} {high})
rcontrol control v_c 10k
xvco vdd 0 v_c clk hulrc_vco
xdiv vdd 0 clk 0 0 clk_sc chop chop_b hulrc_div4
xload load_out clk vdd 0 sg13g2_buf_4
xwire clk 0 cparasitic c=20f
cload load_out 0 20f
.control
option temp={temp}
save v(clk) v(v_c)
tran 0.2n {stop}
wrdata vco.txt v(clk) v(v_c)
.endc
.end
"""


def vco_control(corner, frequency, temp=None, vdd=None, low=0.3, high=None, stop=6e-6, tag="vco"):
    """Control voltage at which the VCO runs at `frequency`, from one slow ramp of v_c."""
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    high = vdd - 0.2 if high is None else high
    deck = VCO_DECK.format(includes=corner.includes(*LEVELS), vdd=vdd, temp=temp, low=low, high=high, stop=stop)
    name = f"{tag}_{temp:g}_{vdd:g}".replace("-", "m")
    folder = run_folder(corner, name)
    sim.run(folder, name, deck)
    columns = measure.read_columns(folder / "vco.txt", ["clk", "v_c"])
    try:
        return measure.control_at(columns["time"], columns["clk"], columns["v_c"], vdd / 2, frequency, 0.6e-6)
    except ValueError as failure:
        raise sim.SimulationError(f"{name}: {failure}") from None


def start_nodes(corner, v_c, v_f, vdd):
    """.ic that starts v_c and v_f near lock.

    The inner plates of C_int and C_F are set with the nets. One ring node
    starts high: noise does that in silicon, and from an even start the
    simulated ring would sit at its balance point.
    """
    text = corner.netlist.read_text()
    nodes = [("xtop.v_c", v_c), ("xtop.v_f", v_f), ("xtop.xvco.ring1", vdd)]
    nodes += [(node, v_c) for node in netlist.capacitor_nodes(text, "hulrc_core", "v_c", "xtop.xcore")]
    nodes += [(node, v_f) for node in netlist.capacitor_nodes(text, "hulrc_core", "v_f", "xtop.xcore")]
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in nodes)


def run_near_lock(corner, code, blocks, name, temp=None, vdd=None, stop=10e-6, settle=5e-6, start=None):
    """A loop run that starts with v_c and v_f near their locked values.

    Its locked frequency is the window ending at `stop`. In the 15 near-lock
    runs of the clean-clone CI of commit 6a759dc (12 us each), the window
    ending at 10 us was within 0.004% of the one ending at 12 us, and the drift
    and supply figures moved by 0.002% at most.

    It starts from the operating point, so the bias and the gain boosters are
    settled at t = 0. From a supply step they took 3 us to settle at slow,
    which pulled v_c from 0.54 to 0.32 V at slow (Design failures, near-lock start).

    `start` is the model's (v_c, v_f) at lock. Without it v_c comes from a VCO
    ramp at the per-period law's frequency and v_f starts at V_REF.
    """
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    if start is None:
        expected = trim.locked_frequency(code, blocks)
        v_c = vco_control(corner, expected, temp, vdd, tag=f"{name}_vco")
        v_f = blocks.v_ref
    else:
        v_c, v_f = start
    initial = start_nodes(corner, v_c, v_f, vdd)
    try:
        result = run_loop(corner, code, name=name, stop=stop, settle=settle, reference_end=stop,
                          temp=temp, vdd=vdd, initial=initial, start="op", release=20e-9)
        result["seed_temp"] = None
    except OperatingPointError:
        # Newton finds no operating point from zero at ss -40 C; one at a
        # warmer temperature, given as .nodeset, is close enough to start from
        seed_temp = SEED_TEMPS[0] if temp != SEED_TEMPS[0] else SEED_TEMPS[1]
        seed = seed_nodeset(corner, code, initial, seed_temp, vdd, f"{name}_seed")
        result = run_loop(corner, code, name=f"{name}_seeded", stop=stop, settle=settle, reference_end=stop,
                          temp=temp, vdd=vdd, initial=initial + "\n" + seed, start="op", release=20e-9)
        result["seed_temp"] = seed_temp
    result["v_c_start"] = v_c
    return result
