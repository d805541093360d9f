import re

OPEN_PORTS = ("ring_drive_p", "ring_drive_n", "ring_return_p", "ring_return_n", "cell_p", "cell_n",
              "sweep_p", "sweep_n")


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and body lines, by lower-case name."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["body"].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def instance_nets(line, ports):
    """Nets of an instance line by its subcircuit's port names, and the subcircuit's name."""
    words = [word for word in line.split() if "=" not in word]
    nets = words[1:1 + len(ports)]
    if len(words) != len(ports) + 2:
        raise NetlistError(f"instance {words[0]} has {len(words) - 2} nets for {len(ports)} ports")
    return dict(zip(ports, nets)), words[-1].lower()


def ring_cells(circuits, top="vco"):
    """Ring cell instances of the top subcircuit in ring order, starting from the first listed.

    A ring cell is an instance of a subcircuit with ports inp, inn, outp and outn that lies in a
    loop of such instances."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    cells = []
    for line in circuits[top]["body"]:
        if not line.lower().startswith("x"):
            continue
        name = [word for word in line.split() if "=" not in word][-1].lower()
        ports = circuits.get(name, {}).get("ports", [])
        if {"inp", "inn", "outp", "outn"} <= set(ports):
            nets, _ = instance_nets(line, ports)
            cells.append({"line": line, "name": line.split()[0], "cell": name, "nets": nets})

    # buffers share the port names, so keep only cells that both drive and are driven by a cell
    while True:
        driven = {cell["nets"][port] for cell in cells for port in ("outp", "outn")}
        read = {cell["nets"][port] for cell in cells for port in ("inp", "inn")}
        kept = [cell for cell in cells
                if {cell["nets"]["inp"], cell["nets"]["inn"]} <= driven
                and {cell["nets"]["outp"], cell["nets"]["outn"]} & read]
        if len(kept) == len(cells):
            break
        cells = kept
    if len(cells) < 2:
        raise NetlistError(f"{top} holds {len(cells)} ring cells")

    order = [0]
    while True:
        current = cells[order[-1]]
        following = [index for index, cell in enumerate(cells)
                     if cell["nets"]["inp"] in (current["nets"]["outp"], current["nets"]["outn"])]
        if len(following) != 1:
            raise NetlistError(f"{current['name']} drives {len(following)} ring cells")
        if following[0] == 0:
            break
        if following[0] in order:
            raise NetlistError("the ring cells do not close into one loop")
        order.append(following[0])
    if len(order) != len(cells):
        raise NetlistError(f"{len(cells) - len(order)} ring cells lie outside the loop")
    return [cells[index] for index in order]


def _copy_line(cell, ports, name, nets, copied):
    """An instance line of the cell with some nets replaced and every other net but vss copied."""
    parameters = [word for word in cell["line"].split() if "=" in word]
    out = [name]
    for port in ports:
        net = cell["nets"][port]
        if port in nets:
            out.append(nets[port])
        elif net in ("0", "vss"):
            out.append(net)
        else:
            out.append(f"copy_{net}")
            copied.add(net)
    return " ".join(out + [cell["cell"]] + parameters)


def open_ring(text, top="vco", name="vco_open", latch=True):
    """A copy of the top subcircuit with its ring broken at the first cell's inputs.

    The first cell is driven from ring_drive_p and ring_drive_n. The nets that drove it keep a
    copy of that cell as their load and are buffered out as ring_return_p and ring_return_n. Two more copies,
    cell_p/cell_n and sweep_p/sweep_n, stand alone for the latch checks, unless latch is false,
    which leaves those ports open. The copies take every bias net through an ideal buffer, so
    they load neither the bias nor the ring's shared nodes."""
    circuits = subcircuits(text)
    cells = ring_cells(circuits, top)
    first = cells[0]
    ports = circuits[first["cell"]]["ports"]
    if "vbase" not in ports:
        raise NetlistError(f"{first['cell']} has no vbase port to rest the copies' inputs on")

    body = []
    for line in circuits[top]["body"]:
        if line == first["line"]:
            nets, _ = instance_nets(line, ports)
            nets["inp"], nets["inn"] = "ring_drive_p", "ring_drive_n"
            parameters = [word for word in line.split() if "=" in word]
            line = " ".join([first["name"]] + [nets[port] for port in ports] + [first["cell"]]
                            + parameters)
        body.append(line)

    copied = set()
    vbase_copy = f"copy_{first['nets']['vbase']}"
    body.append(_copy_line(first, ports, "xring_load",
                           {"inp": first["nets"]["inp"], "inn": first["nets"]["inn"],
                            "outp": "load_p", "outn": "load_n"}, copied))
    if latch:
        body.append(_copy_line(first, ports, "xlatch_cell",
                               {"inp": vbase_copy, "inn": vbase_copy, "outp": "cell_p", "outn": "cell_n"},
                               copied))
        body.append(_copy_line(first, ports, "xlatch_sweep",
                               {"inp": vbase_copy, "inn": vbase_copy, "outp": "sweep_p", "outn": "sweep_n"},
                               copied))
    vss = "vss" if "vss" in circuits[top]["ports"] else "0"
    for net in sorted(copied):
        body.append(f"ecopy_{net} copy_{net} {vss} {net} {vss} 1")
    body.append(f"ereturn_p ring_return_p {vss} {first['nets']['inp']} {vss} 1")
    body.append(f"ereturn_n ring_return_n {vss} {first['nets']['inn']} {vss} 1")

    header = " ".join([".subckt", name] + circuits[top]["ports"] + list(OPEN_PORTS))
    return "\n".join([header] + body + [".ends"]) + "\n", cells
