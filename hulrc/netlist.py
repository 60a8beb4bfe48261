"""Reading the netlists that signoff hands to the benches."""

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale letter (0.5u, 1.36p, 2e-6)."""
    text = text.lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge_fingers(text):
    """The netlist with the parallel fingers of each MOS merged into one device.

    Magic extracts every finger as a device of its own, which makes the drawn
    core about 1.7 times slower to simulate than its schematic. Fingers on the
    same four nets (source and drain either way round) with the same model, w
    and l become one device with ng fingers and summed w and junctions, which
    the compact model treats the same way. Devices with every terminal on one
    net are dropped, since no current flows in them.
    """
    out, groups, order = [], {}, []
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    def flush():
        for key in order:
            first, count, width, junction = groups[key]
            words = first.split()
            fields = [word for word in words if "=" not in word]
            drain, source = fields[1].lower(), fields[3].lower()
            params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
            params["w"] = f"{width:.6g}"
            params["ad"], params["pd"] = (f"{value:.6g}" for value in junction[drain])
            params["as"], params["ps"] = (f"{value:.6g}" for value in junction[source])
            params["ng"] = str(count)
            out.append(" ".join(fields + [f"{name}={value}" for name, value in params.items()]))
        groups.clear()
        order.clear()

    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends"):
            flush()
            out.append(line)
            continue
        fields = [word for word in words if "=" not in word]
        if not (keyword.startswith("x") and len(fields) == 6 and fields[5].lower() in MOS_MODELS):
            out.append(line)
            continue
        drain, gate, source, bulk = (field.lower() for field in fields[1:5])
        if drain == gate == source == bulk:
            continue
        params = {word.split("=", 1)[0].lower(): number(word.split("=", 1)[1]) for word in words if "=" in word}
        if "w" not in params or "l" not in params:
            raise ValueError(f"MOS without w or l: {line}")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, fields[5].lower(), params["l"], params["w"] / params.get("ng", 1.0))
        if key not in groups:
            groups[key] = [line, 0, 0.0, {drain: [0.0, 0.0], source: [0.0, 0.0]}]
            order.append(key)
        group = groups[key]
        group[1] += int(params.get("ng", 1.0))
        group[2] += params["w"]
        group[3][drain][0] += params.get("ad", 0.0)
        group[3][drain][1] += params.get("pd", 0.0)
        group[3][source][0] += params.get("as", 0.0)
        group[3][source][1] += params.get("ps", 0.0)
    flush()
    return "\n".join(out) + "\n"


def subcircuits(text):
    """Each .subckt of a netlist as its ports and instance lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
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
