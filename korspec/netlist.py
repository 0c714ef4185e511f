"""Thin-oxide devices of a SPICE hierarchy, with their terminals as ngspice names the nets."""
from dataclasses import dataclass

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd!")


@dataclass
class Subckt:
    name: str
    ports: list
    body: list          # instance lines, tokens without parameters


@dataclass
class Device:
    path: str           # flattened instance name, e.g. xtree.xb0.x1ma.xmn1
    model: str
    nodes: tuple        # drain, gate, source, bulk as ngspice names them


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return [l.lower() for l in out]


def _split(tokens):
    """Nodes and subcircuit name of an X line (tokens after the name), parameters dropped."""
    plain = [t for t in tokens if "=" not in t]
    if not plain:
        raise ValueError("instance without a subcircuit name")
    return plain[:-1], plain[-1]


def parse(texts):
    """Subcircuits and top-level instances of one or more netlist texts."""
    subckts, top = {}, []
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.replace("(", " ").replace(")", " ").split() \
                if line.startswith("x") else line.split()
            word = tokens[0]
            if word == ".subckt":
                if current is not None:
                    raise ValueError(f".subckt {tokens[1]} inside .subckt {current.name}")
                if len(tokens) < 2:
                    raise ValueError("a .subckt line without a name")
                current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t], [])
                if current.name in subckts:
                    raise ValueError(f"subcircuit {current.name} defined twice")
            elif word == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                subckts[current.name] = current
                current = None
            elif word.startswith("x"):
                nodes, name = _split(tokens[1:])
                (current.body if current is not None else top).append((word, nodes, name))
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subckts, top


def thin_oxide_devices(texts):
    """Every sg13_lv device under the top level of TEXTS, with its flattened terminal nets."""
    subckts, top = parse(texts)
    devices = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            path = prefix + name
            nets = tuple(mapping.get(n, n if n in GROUND or not prefix else prefix + n)
                         for n in nodes)
            nets = tuple("0" if n in GROUND else n for n in nets)
            if model in THIN_OXIDE:
                if len(nets) != 4:
                    raise ValueError(f"{path}: {model} needs 4 terminals, has {len(nets)}")
                devices.append(Device(path, model, nets))
            elif model in subckts:
                sub = subckts[model]
                if len(nets) != len(sub.ports):
                    raise ValueError(f"{path}: {model} has {len(sub.ports)} ports, "
                                     f"given {len(nets)}")
                walk(sub.body, path + ".", dict(zip(sub.ports, nets)))

    walk(top, "", {})
    return devices
