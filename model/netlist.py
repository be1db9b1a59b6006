# Passive devices of a cell, flattened
import re


class NetlistError(Exception):
    pass


PASSIVES = {"cap_cmim": 2, "rppd": 3}


def subcircuits(text):
    """Return {name: (ports, lines)} of every .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current:
            found[current][1].append(words)
    if current:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(text, top):
    """Devices of `top` with its subcircuits expanded: a list of (name, nodes, model, parameters).

    Inner nets are named instance_net, as Magic names the nets of a flat extraction."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def expand(cell, mapping, prefix, depth):
        if depth > 10:
            raise NetlistError("subcircuits nest too deep")
        for words in cells[cell][1]:
            name = words[0]
            if name.startswith("."):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if name[0] in "xX" and nets and nets[-1] in cells:
                child = nets[-1]
                ports = cells[child][0]
                if len(ports) != len(nets) - 1:
                    raise NetlistError(f"{name} connects {len(nets) - 1} nets to the {len(ports)} ports of {child}")
                inner = {port: mapping(net) for port, net in zip(ports, nets[:-1])}
                expand(child, lambda net, inner=inner, prefix=prefix + name + "_": inner.get(net, prefix + net),
                       prefix + name + "_", depth + 1)
            elif name[0] in "xX":
                devices.append((prefix + name, [mapping(net) for net in nets[:-1]], nets[-1], parameters))
            elif name[0] in "cC":
                if len(nets) != 3:
                    raise NetlistError(f"capacitor {name} is not two nets and a value")
                devices.append((prefix + name, [mapping(nets[0]), mapping(nets[1])], "C", {"c": nets[2]}))

    ports = set(cells[top][0])
    expand(top, lambda net: net if net in ports else net, "", 0)
    return devices


def between(devices, first, second, model):
    """Devices of one model that join two nets, in either order."""
    terminals = PASSIVES.get(model, 2)
    chosen = []
    for name, nets, kind, parameters in devices:
        if kind != model:
            continue
        if len(nets) != terminals:
            raise NetlistError(f"{name} has {len(nets)} terminals, {model} has {terminals}")
        if {nets[0], nets[1]} == {first, second}:
            chosen.append((name, nets, kind, parameters))
    return chosen
