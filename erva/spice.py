"""Reading device sizes from a cell's schematic, so the layout script draws what the schematic says."""

import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class SchematicError(ValueError):
    pass


def value(text):
    """A SPICE number in metres or plain units, such as 0.25u or 250n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise SchematicError(f"not a SPICE number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def _lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such schematic")
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt(path, name):
    """Ports and MOS devices of one subcircuit; sizes in um."""
    ports, devices, inside = None, {}, False
    for line in _lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            if inside:
                return ports, devices
            continue
        if not inside:
            continue
        if not head.startswith("x"):
            raise SchematicError(f"{path}: {words[0]}: only X instances of {' or '.join(MODELS)} are read")
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[4] not in MODELS:
            raise SchematicError(f"{path}: {words[0]} is not a four-terminal {' or '.join(MODELS)}: {line}")
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{path}: {words[0]} has no {key}")
        try:
            w, l = (round(value(params[key]) * 1e6, 4) for key in ("w", "l"))
            ng, m = (int(value(params.get(key, "1"))) for key in ("ng", "m"))
        except SchematicError as error:
            raise SchematicError(f"{path}: {words[0]}: {error}") from None
        devices[words[0]] = dict(model=nodes[4], drain=nodes[0], gate=nodes[1], source=nodes[2], body=nodes[3],
                                 w=w, l=l, ng=ng, m=m)
    if ports is None:
        raise SchematicError(f"{path}: no subcircuit {name}")
    raise SchematicError(f"{path}: subcircuit {name} has no .ends")


def continued_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(path, name):
    """Ports of one subcircuit of a netlist, which must end with .ends."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no extracted netlist; signoff extract signoff/erva.toml {name} writes it")
    ports = None
    for line in continued_lines(text):
        words = line.split()
        if ports is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words and words[0].lower() == ".ends":
            return ports
    if ports is None:
        raise SchematicError(f"{path}: no .subckt {name}")
    raise SchematicError(f"{path}: .subckt {name} has no .ends")
