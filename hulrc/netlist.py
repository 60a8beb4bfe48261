"""Reading the netlists that signoff hands to the benches."""

import re


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each .subckt of a netlist as its ports and instance lines, continuations joined."""
    cells, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            cells[current][1].append([word.lower() for word in words if "=" not in word])
    return cells


def capacitor_nodes(text, cell, port, prefix):
    """Inner plate nodes of every cap_cmim in `cell` whose first terminal is on `port`.

    cap_cmim puts 55 mOhm in series with its plate, so an .ic that sets a node
    must set these too. The search follows the hierarchy, so it finds the same
    capacitor in the schematic and in the flat extracted netlist.
    """
    cells = subcircuits(text)
    found = []

    def walk(name, nets, path):
        ports, instances = cells[name]
        for words in instances:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            mapped = [nets.get(node, node) for node in nodes]
            if model == "cap_cmim" and mapped and mapped[0] == port:
                found.append(f"{path}.{instance}.1")
            elif model in cells:
                walk(model, dict(zip(cells[model][0], mapped)), f"{path}.{instance}")

    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    walk(cell, {name: name for name in cells[cell][0]}, prefix)
    if not found:
        raise ValueError(f"no cap_cmim on {port} in {cell}")
    return found


def split_net(text, cell, instances, net, new, lines=()):
    """`text` with the terminals on `net` of some instances of `cell` moved to the net `new`.

    The other instances stay on `net`. `lines` are added to the cell, so that a
    probe can join the two nets again (a 0 V source for a current, or the two
    sources of a loop break). The netlist must be flat SPICE with one line per
    instance, as xschem writes it.
    """
    wanted = {name.lower() for name in instances}
    found, inside, out = set(), False, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif inside and keyword == ".ends":
            out.extend(lines)
            inside = False
        elif inside and keyword in wanted:
            nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word][:-1]
            moved = [index for index in nodes if words[index].lower() == net.lower()]
            if not moved:
                raise ValueError(f"{words[0]} of {cell} has no terminal on {net}")
            for index in moved:
                words[index] = new
            line = " ".join(words)
            found.add(keyword)
        out.append(line)
    missing = wanted - found
    if missing:
        raise ValueError(f"no instance {', '.join(sorted(missing))} in {cell}")
    return "\n".join(out) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
PSP_CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
MOS_MODELS = tuple(PSP_CARDS)
SIDEWALL_MARGIN = 0.1e-6
JUNCTIONS = ("as", "ad", "ps", "pd")
SUMMED = ("w", "ng") + JUNCTIONS


def spice_value(text):
    """A SPICE number with its scale suffix (2.72p, 1.36246m, 4e-6)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            number = lowered[:-len(suffix)]
            try:
                return float(number) * SCALE[suffix]
            except ValueError:
                break
    return float(lowered)


def kit_junctions(width, fingers, z1=0.34e-6, z2=0.38e-6, minimum=0.15e-6):
    """as, ad, ps and pd that the kit's MOS subcircuits put in when as is zero."""
    finger = max(width / fingers, minimum)
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
            "ad": finger * z2 / 2 * fingers,
            "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2),
            "pd": (finger + z2) * fingers}


def kit_fringe(text):
    """Outer fringe capacitance per um at one finger, and dwq, of each kit MOS whose card divides cfrw by ng."""
    fringe = {}
    for block in re.split(r"(?im)^\.model\s+", text)[1:]:
        name = block.split()[0].lower()
        cfrw = re.search(r"\bcfrw\s*=\s*'?\s*([-+0-9.eE]+)\s*(/\s*ng)?", block)
        dwq = re.search(r"\bdwq\s*=\s*'?\s*([-+0-9.eE]+)", block)
        if cfrw and cfrw.group(2) and dwq:
            fringe[name] = (float(cfrw.group(1)), float(dwq.group(1)))
    return fringe


def merge_fingers(text, fringe=None):
    """Merge MOS fingers in parallel into one device each, for a faster transient.

    Fingers merge when they have the same model, length, finger width and
    other parameters, and the same drain, gate, source and bulk nets, drain
    and source taken either way round (the kit's PSP cards are symmetric,
    swjunasym = 0, so the junction values just follow their nets). Widths,
    junction areas and perimeters and ng are summed. PSP 103 computes one
    finger and multiplies it by ng, so this is exact but for four things
    in the kit. Three are handled here. The fourth is the gate tunnelling
    term iginvlw, which the kit scales by (1 + c/w) on the whole width, so a
    merged device's gate current differs from its fingers' by up to 0.54% here.

    The kit's subcircuit replaces every junction value when as is zero, so
    such a finger gets the kit's values before the sum. PSP clips a finger's
    junction sidewall (ps/ng less the finger width) at zero, so a finger
    whose ps or pd is not clear of its width stays on its own. The kit's
    cards divide the outer fringe capacitance (cfrw) by ng, so a merged
    device of k fingers loses k - 1 fingers' gate-drain and gate-source
    fringe, which goes back in as two capacitors. `fringe` maps the PSP
    model of each subcircuit (sg13g2_lv_nmos_psp) to its cfrw at ng = 1 and
    its dwq, as kit_fringe reads them.

    Every other line, Magic's capacitors included, is kept as it is.
    Returns the text and the number of devices before and after.
    """
    fringe = fringe or {}
    lines = joined_lines(text)
    groups, order, output = {}, [], []
    before = 0
    for line in lines:
        words = line.split()
        model = next((word.lower() for word in reversed(words) if "=" not in word), "")
        if not words or words[0][0].lower() != "x" or model not in MOS_MODELS:
            output.append(line)
            continue
        before += 1
        nets = tuple(word.lower() for word in words[1:5])
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        values = {key: spice_value(params[key]) for key in SUMMED if key in params}
        values.setdefault("ng", 1.0)
        if values.get("as", 0.0) <= 1e-50:
            values.update(kit_junctions(values["w"], int(values["ng"])))
        finger = values["w"] / values["ng"]
        clear = min(values["ps"], values["pd"]) >= values["w"] + values["ng"] * SIDEWALL_MARGIN
        others = tuple(sorted((key, spice_value(value) if key == "l" else value)
                              for key, value in params.items() if key not in SUMMED))
        key = (model, nets, round(finger * 1e12), others) if clear else (words[0],)
        swapped = (model, (nets[2], nets[1], nets[0], nets[3]), round(finger * 1e12), others)
        if clear and key not in groups and swapped in groups:
            key = swapped
            values["as"], values["ad"], values["ps"], values["pd"] = (values["ad"], values["as"],
                                                                      values["pd"], values["ps"])
        if key not in groups:
            groups[key] = {"name": words[0], "nets": words[1:5], "model": words[5], "params": params,
                           "values": dict(values), "finger": finger, "count": 1}
            order.append(key)
            output.append(key)
        else:
            group = groups[key]
            group["count"] += 1
            for name in SUMMED:
                group["values"][name] += values[name]

    result = []
    for item in output:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        values = group["values"]
        params = dict(group["params"])
        for name in SUMMED:
            params[name] = f"{values[name]:.10g}" if name != "ng" else f"{int(round(values[name]))}"
        name, (drain, gate, source, _) = group["name"], group["nets"]
        words = [name, drain, gate, source, group["nets"][3], group["model"]]
        result.append(" ".join(words + [f"{key}={value}" for key, value in params.items()]))

        card = fringe.get(PSP_CARDS.get(group["model"].lower(), ""))
        if card and group["count"] > 1:
            per_um, dwq = card
            capacitance = (group["count"] - 1) * per_um * (group["finger"] + dwq) / 1e-6
            for side, net in (("d", drain), ("s", source)):
                if net.lower() != gate.lower():
                    result.append(f"C{name}_fringe_{side} {gate} {net} {capacitance:.6g}")
    return "\n".join(result) + "\n", before, len(order)
