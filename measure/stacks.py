# ==============================================================================
# stacks.py
# Settled voltages across the pseudo-resistor stacks
# ==============================================================================

from .common import MeasureError

PORTS = ("in1p", "in1n", "in2p", "in2n", "in3p", "in3n", "out", "ib", "vbg", "wp", "wn", "vdd", "vss")
INPUTS = ("1p", "2p", "3p", "1n", "2n", "3n")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _statements(lines):
    """Netlist lines with continuations joined, comments and control blocks left out."""
    joined, inside = [], False
    for raw in lines:
        line = raw.split("$")[0].rstrip()
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside or not word or word.startswith("*"):
            continue
        elif word.startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _nodes_of(words):
    """Nodes and subcircuit name of an X line, its parameters left out."""
    words = [word for word in words[1:] if "=" not in word]
    if len(words) < 2:
        raise MeasureError(f"instance line too short: {' '.join(words)}")
    return words[:-1], words[-1].lower()


def instances(lines, cell="mi_ota", ports=PORTS):
    """Every instance of cell in a flat netlist, as {path: {port: flat net}}.

    lines holds the top level and every subcircuit definition above the cell.
    Nets inside a subcircuit are named path.net, as ngspice names them.
    """
    definitions, top, current = {}, [], None
    for statement in _statements(lines):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line has no name")
            current = words[1].lower()
            definitions[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (definitions[current][1] if current else top).append(words)

    found = {}

    def walk(body, prefix, mapping):
        for words in body:
            nodes, name = _nodes_of(words)
            path = prefix + words[0].lower()
            flat = [mapping.get(node.lower(), f"{prefix}{node.lower()}" if node != "0" else "0") for node in nodes]
            if name == cell:
                if len(flat) != len(ports):
                    raise MeasureError(f"{path} has {len(flat)} nodes, {cell} has {len(ports)} ports")
                found[path] = dict(zip(ports, flat))
            elif name in definitions:
                inner_ports, inner_body = definitions[name]
                if len(inner_ports) != len(flat):
                    raise MeasureError(f"{path} has {len(flat)} nodes, {name} has {len(inner_ports)} ports")
                walk(inner_body, path + ".", dict(zip(inner_ports, flat)))

    walk(top, "", {})
    if not found:
        raise MeasureError(f"no instance of {cell} in the netlist")
    return found


# ------------------------------------------------------------------------------
# Pair voltages
# ------------------------------------------------------------------------------

def pair_voltages(nodes, cells):
    """Voltage across each back-to-back pair of every stack, as {'path rkS pair j': volts}.

    A stack runs from input k of side S through rkS_1 to rkS_5 to the bulk
    node; pair 1 spans the input to rkS_2, pair 2 rkS_2 to rkS_4 and pair 3
    rkS_4 to the bulk node.
    """
    voltages = {}
    for path, ports in cells.items():
        for name in INPUTS:
            side = name[1]
            chain = [ports[f"in{name}"], f"{path}.r{name}_2", f"{path}.r{name}_4", ports[f"w{side}"]]
            for net in chain:
                if net not in nodes and net != "0":
                    raise MeasureError(f"node {net} is missing from the settled state")
            values = [nodes.get(net, 0.0) for net in chain]
            for pair in range(3):
                voltages[f"{path} r{name} pair {pair + 1}"] = values[pair] - values[pair + 1]
    return voltages
