"""Reading the netlists that signoff hands to the benches."""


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
