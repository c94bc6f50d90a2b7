"""Cell descriptions for characterisation: ports, function, arcs and area."""

import itertools
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from erva import kit, spice, template

ROOT = template.ROOT
SUPPLIES = ("VDD", "VNW", "VSS")
STATE = ("IQ", "IQN")
KIT_CELLS = "signoff/kit.toml"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class CellError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    kind: str = "logic"
    functions: dict = field(default_factory=dict)
    kit: str = ""
    kit_pins: dict = field(default_factory=dict)
    area: float = 0.0
    clock: str = ""
    data: str = ""

    @property
    def sequential(self):
        return self.kind == "flipflop"

    @property
    def inputs(self):
        driven = set(self.functions)
        return [port for port in self.ports if port not in SUPPLIES and port not in driven]

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.functions]

    def evaluate(self, output, state):
        if self.sequential:
            state = {**state, STATE[1]: 1 - state[STATE[0]]}
        return evaluate(self.functions[output], state)

    def states(self):
        """Every input state, and for a flip-flop every stored value (IQ) with it."""
        names = self.inputs + [STATE[0]] * self.sequential
        for values in itertools.product((0, 1), repeat=len(names)):
            yield dict(zip(names, values))

    def arcs(self):
        """(input, output, sense, side states that let the input through); a flip-flop has no such arc."""
        if self.sequential:
            return []
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                others = [other for other in self.inputs if other != pin]
                sides, senses = [], set()
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    low = self.evaluate(output, {**side, pin: 0})
                    high = self.evaluate(output, {**side, pin: 1})
                    if low != high:
                        sides.append(side)
                        senses.add("positive_unate" if high else "negative_unate")
                if sides:
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    found.append((pin, output, sense, sides))
        return found


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()])|(\S))")


def parse(expression):
    """A Liberty function as a tree, with Liberty's precedence: ! over ^ over & over |."""
    tokens = []
    for name, operator, junk in TOKEN.findall(expression):
        if junk:
            raise CellError(f"function {expression!r}: unexpected {junk!r}")
        tokens.append(name or operator)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def level(operator, below):
        def parse_level():
            node = below()
            while peek() == operator:
                take()
                node = (operator, node, below())
            return node
        return parse_level

    def unary():
        token = peek()
        if token == "!":
            take()
            return ("!", unary())
        if token == "(":
            take()
            node = either()
            if peek() != ")":
                raise CellError(f"function {expression!r}: unbalanced parentheses")
            take()
            return node
        if token is None or token in "&|^)":
            raise CellError(f"function {expression!r}: missing operand")
        return take()

    either = level("|", level("&", level("^", unary)))
    if not tokens:
        raise CellError("empty function")
    tree = either()
    if position != len(tokens):
        raise CellError(f"function {expression!r}: trailing {tokens[position]!r}")
    return tree


def _value(node, state, expression):
    if isinstance(node, str):
        if node not in state:
            raise CellError(f"function {expression!r}: no pin {node}")
        return int(bool(state[node]))
    if node[0] == "!":
        return 1 - _value(node[1], state, expression)
    left, right = _value(node[1], state, expression), _value(node[2], state, expression)
    return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]


def evaluate(expression, state):
    """A Liberty-style function (! & | ^ and parentheses) at one input state."""
    return _value(parse(expression), state, expression)


def verilog(expression):
    """The same function in Verilog, parenthesised so Verilog's own precedence can't change it."""
    def text(node):
        if isinstance(node, str):
            return node
        if node[0] == "!":
            return f"~{text(node[1])}"
        return f"({text(node[1])} {node[0]} {text(node[2])})"
    return text(parse(expression))


def lef_size(path, name):
    text = Path(path).read_text()
    match = re.search(rf"MACRO {name}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not match:
        raise CellError(f"{path}: no SIZE for {name}")
    return float(match.group(1)), float(match.group(2))


def load(name, root=ROOT):
    folder = Path(root) / "cells" / name
    description = folder / f"{name}.toml"
    if not description.is_file():
        if name.startswith("sg13g2_"):
            return load_kit(name, root)
        raise CellError(f"{description}: no such cell description")
    with open(description, "rb") as handle:
        table = tomllib.load(handle)
    ports, _ = spice.subckt(folder / f"{name}.spice", name)
    width, height = lef_size(Path(root) / "lef" / f"{name}.lef", name)
    storage = table.get("ff", {})
    cell = Cell(name=name, ports=ports, kind=table.get("kind", "logic"), functions=dict(table.get("function", {})),
                kit=table.get("kit", ""), kit_pins=dict(table.get("kit_pins", {})), area=round(width * height, 4),
                clock=storage.get("clocked_on", ""), data=storage.get("next_state", ""))
    for ours in cell.kit_pins:
        if ours not in ports:
            raise CellError(f"{description}: kit_pins names {ours}, which is not a port of {name}")
    for output in cell.functions:
        if output not in ports:
            raise CellError(f"{description}: output {output} is not a port of {name}")
    if cell.kind == "logic":
        if not cell.functions:
            raise CellError(f"{description}: a logic cell needs a [function] table")
        for output in cell.outputs:
            cell.evaluate(output, dict.fromkeys(cell.inputs, 0))
    elif cell.kind == "flipflop":
        flipflop(cell, storage, description)
    return cell


def flipflop(cell, storage, where):
    """A positive-edge flip-flop: one clock, one data input, one output that shows the stored state only."""
    if not cell.functions:
        raise CellError(f"{where}: a flip-flop needs a [function] table")
    if storage.get("state", STATE[0]) != STATE[0]:
        raise CellError(f"{where}: [ff] state must be {STATE[0]}, the name that the Liberty ff group gives it")
    for key, pin in (("clocked_on", cell.clock), ("next_state", cell.data)):
        if not pin:
            raise CellError(f"{where}: a flip-flop needs [ff] {key}")
        if pin not in cell.inputs:
            raise CellError(f"{where}: [ff] {key} must name one input of {cell.name}, not {pin!r}")
    if cell.clock == cell.data or sorted(cell.inputs) != sorted((cell.clock, cell.data)):
        raise CellError(f"{where}: a flip-flop takes exactly a clock and a data input, and {cell.name} has "
                        f"{' '.join(cell.inputs) or 'none'}")
    if len(cell.outputs) != 1:
        raise CellError(f"{where}: a flip-flop has one output, and {cell.name} has {' '.join(cell.outputs)}")
    for function in cell.functions.values():
        evaluate(function, dict.fromkeys(STATE, 0))


def renamed(expression, pins):
    return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: pins.get(match.group(0), match.group(0)), expression)


def for_command(name, corner):
    """A command's cell and the project root it reads: ours with --corner, signoff's working folder without."""
    root = ROOT if corner else Path.cwd()
    try:
        return load(name, root), root
    except (spice.SchematicError, OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(str(error)) from error


def load_kit(name, root=ROOT):
    """A kit cell named by one of our cells: its ports from the kit's schematic, our function under kit_pins."""
    owners = []
    for path in sorted(Path(root).glob("cells/*/*.toml")):
        with open(path, "rb") as handle:
            if tomllib.load(handle).get("kit") == name:
                owners.append(path.stem)
    if len(owners) != 1:
        raise CellError(f"{name}: {len(owners)} cell descriptions name it as their kit cell, expected one")
    ours = load(owners[0], root)

    config = Path(root) / KIT_CELLS
    with open(config, "rb") as handle:
        library = tomllib.load(handle).get("library", {})
    if name not in library.get("cells", []):
        raise CellError(f"{config}: {name} is not among the kit cells that signoff extracts")
    try:
        ports, _ = spice.subckt(os.path.expandvars(library["schematic"]), name)
    except (KeyError, spice.SchematicError) as error:
        raise CellError(f"{config}: cannot read the ports of {name}: {error}")

    functions = {ours.kit_pins.get(output, output): renamed(text, ours.kit_pins)
                 for output, text in ours.functions.items()}
    width, height = lef_size(kit.root() / KIT_LEF, name)
    cell = Cell(name=name, ports=ports, functions=functions, area=round(width * height, 4))
    wanted = sorted(ours.kit_pins.get(pin, pin) for pin in ours.inputs)
    if sorted(cell.inputs) != wanted or not set(functions) <= set(ports):
        raise CellError(f"{name}: ports {' '.join(ports)} do not match {ours.name} under its kit_pins")
    return cell
