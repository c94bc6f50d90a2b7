"""Leakage of every input state on the extracted netlists: the check of every Liberty leakage entry, and the
tables with VNW at VDD and at reverse bias.

Leakage of one input state is defined here, and the characteriser uses the same definition. VSS is at 0,
and VDD and VNW are each fed from an ideal source through their own 1 kOhm sense resistor, so a short gives
a current and not a singular matrix. VNW equals VDD for the Liberty check, since the Liberty corners are
characterised that way, and is raised for standby in the tables. Every input is held at 0 or VDD as the
state says, and outputs are left open. The leakage power of the state is the sum over the VDD and VNW
sources of source voltage times the current that the source delivers.

An input at 1 is tied to the ideal VDD source, ahead of the sense resistor, so the gate current that it
draws counts as leakage, as it would from the supply of the cell that drives it. This current is not
small: in INV_X1 at 1.2 V with A = 1 the NMOS gate draws more than the PMOS leaks. signoff's leakage
re-simulation counts all sources and so agrees with this definition.

This code shares nothing with the characteriser except the netlists and the Liberty files: it writes
its own decks, runs its own ngspice and reads its own logs.
"""

import argparse
import glob
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from erva import spice

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("VDD", "VNW", "VSS")
SENSE_OHMS = 1e3
LIMIT = 0.02
SETTLED = 0.10
RUN_TIMEOUT = 120
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# tables: the corners, and VNW at reverse bias for each supply (nominal VDD, VNW), within 10%
TABLE_CORNERS = ("typ_0p40V_25C", "slow_0p36V_m40C", "typ_1p20V_25C", "slow_1p08V_125C")
FAST_CORNERS = ("fast_0p44V_125C", "fast_1p32V_m40C")
REVERSE_VNW = ((0.40, 1.20), (1.20, 1.50))
CUT_MIN = 3.0
VNW_CURRENT_MAX = 1e-6
PMOS_MODELS = ("sg13_lv_pmos",)
NMOS_MODELS = ("sg13_lv_nmos",)

# an extracted resistor below this is wire; Magic ties a floating node to ground through 1e15 ohm
WIRE_OHMS = 1e6

# any line that matches makes the run a tool error, even when ngspice exits 0; the message quotes the
# first fatal line, else the first warning
LOG_FATAL = re.compile(r"error|timestep too small|no convergence|failed|aborted|not available|no such|unknown"
                       r"|cannot|can't", re.IGNORECASE)
LOG_WARNING = re.compile(r"warning|singular matrix", re.IGNORECASE)


class CheckError(Exception):
    """A problem that keeps the check from running: a missing or garbled input, or a failed ngspice run."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Entry:
    when: str
    value: float
    state: tuple = None


@dataclass(frozen=True)
class Condition:
    corner: Corner
    vnw: float

    @property
    def reverse(self):
        return not close(self.vnw, self.corner.vdd)

    @property
    def bias(self):
        return "reverse" if self.reverse else "nominal"


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    entries: list = field(default_factory=list)
    cell_leakage: float = None
    states: list = field(default_factory=list)
    stored: dict = field(default_factory=dict)


@dataclass
class Result:
    power: float
    vdd_current: float
    vnw_current: float
    voltages: dict
    input_current: float = 0.0

    @property
    def cell_power(self):
        """Power into the cell's own VDD and VNW pins, the gate current of its inputs left out."""
        return self.power - self.supply * self.input_current

    supply: float = 0.0


@dataclass
class Library:
    path: Path
    corner: Corner
    unit: str
    scale: float
    cells: list
    passed_over: list = field(default_factory=list)


@dataclass
class Row:
    corner: str
    cell: str
    entry: str
    liberty: float
    reference: float
    against: str
    unit: str

    @property
    def difference(self):
        if self.reference == 0:
            return 0.0 if self.liberty == 0 else float("inf")
        return (self.liberty - self.reference) / abs(self.reference)


# Liberty boolean expressions

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<constant>[01])|(?P<operator>[!'&*|+^()]))")


def parse_expression(text):
    """Parses a Liberty function or when string into nested tuples."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"cannot read {text!r} at {text[position:]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not tokens:
        raise ValueError("empty expression")

    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else (None, None)

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def either():
        node = both()
        while peek() in (("operator", "|"), ("operator", "+")):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while True:
            kind, value = peek()
            if (kind, value) in (("operator", "&"), ("operator", "*")):
                take()
            elif not (kind in ("name", "constant") or value in ("!", "(")):
                return node
            node = ("and", node, exclusive())

    def exclusive():
        node = unary()
        while peek() == ("operator", "^"):
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        if peek() == ("operator", "!"):
            take()
            return ("not", unary())
        node = primary()
        while peek() == ("operator", "'"):
            take()
            node = ("not", node)
        return node

    def primary():
        kind, value = take() if index < len(tokens) else (None, None)
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value == "1")
        if value == "(":
            node = either()
            if peek() != ("operator", ")"):
                raise ValueError(f"unbalanced parentheses in {text!r}")
            take()
            return node
        raise ValueError(f"cannot read {text!r}: an operand is missing")

    node = either()
    if index != len(tokens):
        raise ValueError(f"cannot read {text!r} at {tokens[index][1]!r}")
    return node


def pins_of(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(pins_of(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        return values[node[1]]
    if kind == "constant":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def state_text(inputs, state):
    return " ".join(f"{pin}={int(level)}" for pin, level in zip(inputs, state)) or "no inputs"


def folder_name(inputs, state):
    return "_".join(f"{pin}{int(level)}" for pin, level in zip(inputs, state)) or "none"


# corners and Liberty files

def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no such corner file")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot parse: {error}")
    corners = {}
    for table in data.get("corner", []):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: a [[corner]] table lacks name, process, vdd or temp ({error})")
        if corner.process not in PROCESSES:
            raise CheckError(f"{path}: corner {corner.name} has process {corner.process}, not one of {', '.join(PROCESSES)}")
        corners[corner.name] = corner
    if not corners:
        raise CheckError(f"{path}: no [[corner]] tables")
    return corners


def match_corner(path, library_name, corners):
    found = set()
    for candidate in (library_name, Path(path).stem):
        found |= {name for name in corners if candidate == name or candidate.endswith("_" + name)}
    if not found:
        raise CheckError(f"{path}: library {library_name} names no known corner ({', '.join(corners)})")
    if len(found) > 1:
        raise CheckError(f"{path}: library {library_name} names more than one corner ({', '.join(sorted(found))})")
    return corners[found.pop()]


def power_unit(path, text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpfa]?)W\s*", str(text))
    if not match:
        raise CheckError(f"{path}: cannot read leakage_power_unit {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"not a number: {value!r}")
    return float(value)


def close(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


def read_liberty(path, corners, elsewhere=()):
    """Reads one Liberty file. Returns the library and the misses found in its leakage groups."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such Liberty file")
    try:
        top = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"{path}: cannot parse the Liberty: {type(error).__name__}: {error}")
    if top.group_name != "library" or not top.args:
        raise CheckError(f"{path}: no library group")

    name = str(top.args[0])
    corner = match_corner(path, name, corners)
    unit = top["leakage_power_unit"]
    if unit is None:
        raise CheckError(f"{path}: no leakage_power_unit")
    unit = getattr(unit, "value", unit)
    scale = power_unit(path, unit)

    # the header must agree with the corner that the name gives
    try:
        for key, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            value = top[key]
            if value is not None and not close(number(value), expected):
                raise CheckError(f"{path}: {key} {value} disagrees with corner {corner.name} ({expected:g})")
        for pair in top.get_attributes("voltage_map"):
            if len(pair) == 2 and str(pair[0]) in ("VDD", "VNW") and not close(number(pair[1]), corner.vdd):
                raise CheckError(f"{path}: voltage_map of {pair[0]} is {pair[1]} V, but the leakage definition "
                                 f"holds VDD and VNW at {corner.vdd:g} V")
    except ValueError as error:
        raise CheckError(f"{path}: header: {error}")

    library = Library(path, corner, re.sub(r"^1(?=[a-zA-Z])", "", unit.strip()), scale, [])
    misses = []
    for group in top.get_groups("cell"):
        if str(group.args[0]) in elsewhere and sequential(group):
            library.passed_over.append(str(group.args[0]))
            continue
        cell, cell_misses = read_cell(path, corner.name, group)
        library.cells.append(cell)
        misses += cell_misses
    if not library.cells:
        raise CheckError(f"{path}: no cells")
    return library, misses


def sequential(group):
    return any(group.get_groups(kind) for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank"))


def read_cell(path, label, group):
    name = str(group.args[0])
    where = f"{label} {name}"
    for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank"):
        if group.get_groups(kind):
            raise CheckError(f"{path}: {name} has a {kind} group; this check sets only input states, "
                             f"so it does not handle sequential cells yet")
    if group.get_groups("bus") or group.get_groups("bundle"):
        raise CheckError(f"{path}: {name} has a bus or bundle, which this check does not read")

    inputs, outputs = [], {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0])
        direction = str(pin["direction"] or "")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            function = pin["function"]
            outputs[pin_name] = None
            if function is not None:
                text = str(getattr(function, "value", function))
                try:
                    outputs[pin_name] = (text, parse_expression(text))
                except ValueError as error:
                    raise CheckError(f"{path}: {name} pin {pin_name}: function {error}")
        elif direction != "internal":
            raise CheckError(f"{path}: {name} pin {pin_name} has direction {direction or 'none'}, "
                             f"which this check does not handle")

    cell = Cell(name, inputs, outputs)
    misses = []
    for output, function in outputs.items():
        if function is None:
            misses.append(f"{where}: output {output} has no function, so the settled states cannot be checked")
        elif not pins_of(function[1]) <= set(inputs):
            misses.append(f"{where}: the function of {output} names {', '.join(sorted(pins_of(function[1]) - set(inputs)))}, "
                          f"which is not an input pin")
            outputs[output] = None

    value = group["cell_leakage_power"]
    if value is not None:
        try:
            cell.cell_leakage = number(value)
        except ValueError:
            raise CheckError(f"{path}: {name}: cell_leakage_power is {value!r}")

    for leakage in group.get_groups("leakage_power"):
        when = leakage["when"]
        when = None if when is None else str(getattr(when, "value", when)).strip()
        try:
            value = number(leakage["value"])
        except ValueError:
            raise CheckError(f"{path}: {name}: leakage_power when {when!r} has no numeric value")
        cell.entries.append(Entry(when or "", value))

    all_states = list(itertools.product((False, True), repeat=len(inputs)))
    if inputs and not cell.entries:
        misses.append(f"{where}: no leakage_power group, although the cell has inputs")
        return cell, misses

    # each when picks exactly one input state
    taken = {}
    for entry in cell.entries:
        label = f'{where} when "{entry.when}"'
        if not entry.when:
            if inputs:
                misses.append(f"{where}: a leakage_power group has no when, although the cell has inputs")
                continue
            entry.state = ()
        else:
            try:
                expression = parse_expression(entry.when)
            except ValueError as error:
                misses.append(f"{label}: {error}")
                continue
            unknown = sorted(pins_of(expression) - set(inputs))
            if unknown:
                misses.append(f"{label}: names {', '.join(unknown)}, which is not an input pin of {name}")
                continue
            chosen = [state for state in all_states if evaluate(expression, dict(zip(inputs, state)))]
            if len(chosen) != 1:
                misses.append(f"{label}: covers {len(chosen)} input states, not one")
                continue
            entry.state = chosen[0]
        if entry.state in taken:
            misses.append(f'{label}: the same state ({state_text(inputs, entry.state)}) as when "{taken[entry.state].when}"')
            entry.state = None
            continue
        taken[entry.state] = entry

    # a cell without inputs may give its one state by cell_leakage_power alone
    if not inputs and not cell.entries:
        cell.states = [()] if cell.cell_leakage is not None else []
        return cell, misses

    for state in all_states:
        if state not in taken:
            misses.append(f"{where}: no leakage_power for the state {state_text(inputs, state)}")
    cell.states = [state for state in all_states if state in taken]
    if cell.cell_leakage is None:
        misses.append(f"{where}: leakage_power groups but no cell_leakage_power")
    return cell, misses


def mean_miss(label, cell, unit, cell_leakage, values):
    """The cell_leakage_power row against the mean of the state values, and its miss if over the limit."""
    mean = sum(values) / len(values)
    row = Row(label, cell, "cell_leakage_power", cell_leakage, mean, "state mean", unit)
    if abs(row.difference) > LIMIT:
        return row, (f"{label} {cell}: cell_leakage_power {cell_leakage:.6g} {unit} is not the mean {mean:.6g} {unit} "
                     f"of its states ({percent(row.difference)}, limit {LIMIT:.0%})")
    return row, None


def percent(difference):
    return "inf" if difference == float("inf") else f"{difference * 100:+.2f}%"


def worst(rows):
    """The row with the largest difference; the first of equals."""
    best = None
    for row in rows:
        if best is None or abs(row.difference) > abs(best.difference):
            best = row
    return best


# netlists and decks

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    ngspice = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    models = ngspice / "models" / "cornerMOSlv.lib"
    osdi = sorted((ngspice / "osdi").glob("*.osdi"))
    if not models.is_file():
        raise CheckError(f"{models}: no such model file; is {KIT} installed under {pdk_root}?")
    if not osdi:
        raise CheckError(f"{ngspice / 'osdi'}: no compiled device models")
    return models, osdi


def subckt_ports(path, name):
    """Ports of subcircuit name in an extracted netlist; checks that it ends."""
    try:
        return spice.subckt_ports(path, name)
    except spice.SchematicError as error:
        raise CheckError(str(error))


def write_run(folder, condition, cell, state, netlist, ports, models, osdi, header=None):
    corner = condition.corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))

    levels = dict(zip(cell.inputs, state))
    title = f"* erva leakage: {cell.name}, {state_text(cell.inputs, state)}, {corner.name}"
    if condition.reverse:
        title += f", VNW at {condition.vnw:g} V"
    # under signoff its header brings the corner's models and temperature
    setup = [f".include {Path(header).resolve()}"] if header else [f".lib {models} mos_{corner.process}",
                                                                    f".temp {corner.temp:g}"]
    lines = [
        title,
        *setup,
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies through sense resistors",
        f"vsupply_vdd supply_vdd 0 {corner.vdd:g}",
        f"rsense_vdd supply_vdd VDD {SENSE_OHMS:g}",
        f"vsupply_vnw supply_vnw 0 {condition.vnw:g}",
        f"rsense_vnw supply_vnw VNW {SENSE_OHMS:g}",
        "vsupply_vss VSS 0 0",
        "",
        "* input state",
    ]
    lines += [f"vinput_{pin} {pin} 0 {corner.vdd if level else 0:g}" for pin, level in levels.items()]
    lines += ["", f"xcell {' '.join(ports)} {cell.name}", ""]

    # stored nodes start from the state that is set, and are read back after the operating point
    for node, expected in stored_levels(cell, state).items():
        lines.append(f".nodeset v(xcell.{node})={corner.vdd if expected else 0:g}")

    lines += [
        ".control",
        "op",
        "let erva_vdd_current = -i(vsupply_vdd)",
        "let erva_vnw_current = -i(vsupply_vnw)",
        "let erva_input_current = " + (" + ".join(f"-i(vinput_{pin})" for pin, level in levels.items() if level) or "0"),
        "print erva_vdd_current",
        "print erva_vnw_current",
        "print erva_input_current",
    ]
    for output in cell.outputs:
        lines += [f"let erva_output_{output.lower()} = v({output})", f"print erva_output_{output.lower()}"]
    for node in cell.stored:
        lines += [f"let erva_stored_{node.lower()} = v(xcell.{node})", f"print erva_stored_{node.lower()}"]
    lines += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))


def stored_levels(cell, state):
    values = dict(zip(cell.inputs, state))
    return {node: evaluate(expression[1], values) for node, expression in cell.stored.items()}


def run_ngspice(folder, label):
    """Runs deck.sp in folder and returns the printed values; any trouble in the log is a CheckError."""
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise CheckError(f"{label}: ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise CheckError(f"{label}: ngspice took over {RUN_TIMEOUT} s (log: {log})")
    text = log.read_text(errors="replace")
    warnings = [line.strip() for line in text.splitlines() if LOG_WARNING.search(line)]
    fatal = [line.strip() for line in text.splitlines() if LOG_FATAL.search(line) and line.strip() not in warnings]
    if fatal or warnings:
        raise CheckError(f"{label}: ngspice reports {(fatal or warnings)[0]!r} (log: {log})")
    if result.returncode != 0:
        raise CheckError(f"{label}: ngspice exited {result.returncode} (log: {log})")
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(erva_\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = number(float(match.group(2)))
            except ValueError:
                raise CheckError(f"{label}: cannot read {line.strip()!r} (log: {log})")
    return values, log


def simulate(job):
    """One operating point: the leakage power in W, the supply currents and the voltages read back."""
    folder, condition, cell, state, netlist, ports, models, osdi, *rest = job
    header = rest[0] if rest else None
    label = f"{condition.corner.name} {cell.name} {state_text(cell.inputs, state)}"
    if condition.reverse:
        label += f" VNW {condition.vnw:g} V"
    write_run(folder, condition, cell, state, netlist, ports, models, osdi, header)
    values, log = run_ngspice(folder, label)
    read = {f"erva_output_{output.lower()}": output for output in cell.outputs}
    read.update({f"erva_stored_{node.lower()}": node for node in cell.stored})
    missing = [name for name in ["erva_vdd_current", "erva_vnw_current", "erva_input_current", *read]
               if name not in values]
    if missing:
        raise CheckError(f"{label}: ngspice printed no {', '.join(missing)} (log: {log})")
    vdd_current, vnw_current = values["erva_vdd_current"], values["erva_vnw_current"]
    input_current = values["erva_input_current"]

    # the Liberty's leakage counts every source, the high inputs' drivers included, as signoff does
    vdd = condition.corner.vdd
    power = vdd * (vdd_current + input_current) + condition.vnw * vnw_current + 0.0
    return Result(power, vdd_current, vnw_current, {node: values[name] for name, node in read.items()},
                  input_current, vdd)


def settled_miss(where, corner, cell, state, outputs):
    misses = []
    for output, function in cell.outputs.items():
        if function is None:
            continue
        high = evaluate(function[1], dict(zip(cell.inputs, state)))
        voltage = outputs[output]
        if off_rail(corner, voltage, high):
            misses.append(f'{where}: {output} settles at {voltage:.4g} V, not near {int(high)} as its function '
                          f'"{function[0]}" says')
    return misses


def off_rail(corner, voltage, high):
    return (voltage < (1 - SETTLED) * corner.vdd) if high else (voltage > SETTLED * corner.vdd)


def read_back(where, corner, cell, state, voltages):
    """Outputs against the function, and every stored node against the level that was set."""
    misses = settled_miss(where, corner, cell, state, voltages)
    for node, high in stored_levels(cell, state).items():
        voltage = voltages[node]
        if off_rail(corner, voltage, high):
            misses.append(f"{where}: stored node {node} reads {voltage:.4g} V after the operating point, "
                          f"not the {int(high)} that was set")
    return misses


def run_all(jobs_by_key, jobs=None):
    """Every run on a pool of one-thread ngspice processes; results by key, and the tool errors in key order."""
    keys = list(jobs_by_key)
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(simulate, jobs_by_key[key]) for key in keys}
        for key in keys:
            try:
                results[key] = futures[key].result()
            except CheckError as error:
                errors.append(str(error))
    return results, errors


# the Liberty check

def check(liberty_paths, netlists, work, limits, jobs=None, elsewhere=()):
    """Returns the table rows, the misses, the tool errors and the notes."""
    rows, misses, errors, notes = [], [], [], []
    try:
        corners = read_corners(limits)
    except CheckError as error:
        return rows, misses, [str(error)]

    # a pattern that reached us unexpanded is expanded here
    paths = []
    for path in map(str, liberty_paths):
        if glob.has_magic(path):
            found = sorted(glob.glob(path))
            if not found:
                errors.append(f"{path}: matches no Liberty file")
            paths += found
        else:
            paths.append(path)

    libraries = []
    for path in paths:
        try:
            library, library_misses = read_liberty(path, corners, elsewhere)
        except CheckError as error:
            errors.append(str(error))
            continue
        libraries.append(library)
        misses += library_misses
        notes += [f"{path}: {name} is sequential and checked elsewhere" for name in library.passed_over]

    # a cell named as checked elsewhere must be a sequential cell of every library
    for name in elsewhere:
        missing = [library.path for library in libraries if name not in library.passed_over]
        if missing:
            errors.append(f"{name} is named as checked elsewhere, but is no sequential cell of {', '.join(map(str, missing))}")

    try:
        models, osdi = kit_paths() if libraries else (None, None)
    except CheckError as error:
        return rows, misses, errors + [str(error)], notes

    # one run for each corner, cell and state, shared by Liberty files of the same corner
    jobs_by_key, ports_by_cell = {}, {}
    for library in libraries:
        for cell in library.cells:
            if not cell.states:
                continue
            netlist = Path(netlists) / f"{cell.name}.spice"
            if cell.name not in ports_by_cell:
                try:
                    ports = subckt_ports(netlist, cell.name)
                    expected = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
                    if set(ports) != expected or len(ports) != len(expected):
                        raise CheckError(f"{netlist}: ports {' '.join(ports)} are not the Liberty pins of {cell.name} "
                                         f"with VDD, VNW and VSS ({' '.join(sorted(expected))})")
                    ports_by_cell[cell.name] = ports
                except CheckError as error:
                    ports_by_cell[cell.name] = error
            if isinstance(ports_by_cell[cell.name], CheckError):
                continue
            for state in cell.states:
                key = (library.corner.name, cell.name, state)
                folder = Path(work) / library.corner.name / cell.name / folder_name(cell.inputs, state)
                jobs_by_key.setdefault(key, (folder, Condition(library.corner, library.corner.vdd), cell, state,
                                             netlist, ports_by_cell[cell.name], models, osdi))
    errors += sorted({str(value) for value in ports_by_cell.values() if isinstance(value, CheckError)})

    results, run_errors = run_all(jobs_by_key, jobs)
    errors += run_errors

    for library in libraries:
        label = library.corner.name
        for cell in library.cells:
            where = f"{label} {cell.name}"
            dc = {}
            for state in cell.states:
                result = results.get((label, cell.name, state))
                if result is None:
                    continue
                dc[state] = result.power / library.scale
                misses += read_back(f"{where} {state_text(cell.inputs, state)}", library.corner, cell, state,
                                    result.voltages)

            for entry in cell.entries:
                if entry.state is None or entry.state not in dc:
                    continue
                row = Row(label, cell.name, f'when "{entry.when}"' if entry.when else "leakage_power",
                          entry.value, dc[entry.state], "DC run", library.unit)
                rows.append(row)
                if abs(row.difference) > LIMIT:
                    misses.append(f'{where} {row.entry}: Liberty {row.liberty:.6g} {row.unit} disagrees with the DC run '
                                  f"{row.reference:.6g} {row.unit} ({percent(row.difference)}, limit {LIMIT:.0%})")

            if cell.cell_leakage is None:
                continue
            if cell.entries:
                if any(entry.state is None for entry in cell.entries):
                    continue
                row, miss = mean_miss(label, cell.name, library.unit, cell.cell_leakage, [entry.value for entry in cell.entries])
            elif () in dc:
                row = Row(label, cell.name, "cell_leakage_power", cell.cell_leakage, dc[()], "DC run", library.unit)
                miss = None
                if abs(row.difference) > LIMIT:
                    miss = (f"{where} cell_leakage_power: Liberty {row.liberty:.6g} {row.unit} disagrees with the DC run "
                            f"{row.reference:.6g} {row.unit} ({percent(row.difference)}, limit {LIMIT:.0%})")
            else:
                continue
            rows.append(row)
            if miss:
                misses.append(miss)
    return rows, misses, errors, notes


def table(rows):
    header = ("corner", "cell", "entry", "Liberty", "against", "reference", "unit", "difference")
    return columns([header] + [(row.corner, row.cell, row.entry, f"{row.liberty:.6g}", row.against,
                                f"{row.reference:.6g}", row.unit, percent(row.difference)) for row in rows])


def count(number, one, many):
    return f"{number} {one if number == 1 else many}"


# netlists for the tables

@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = None


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    elements: list


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.IGNORECASE)
SPICE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
               "t": 1e12}
TWO_TERMINALS = "RCLVID"


def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def read_netlist(path, name, writer):
    """The ports and elements of subcircuit name; any line that is not read is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no extracted netlist; {writer} {name} writes it")
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((index, raw))

    ports, elements = None, []
    for line_number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            return Netlist(path, name, ports, elements)
        try:
            elements.append(read_element(words))
        except ValueError as error:
            raise CheckError(f"{path}:{line_number}: cannot read {line.strip()!r} in .subckt {name} ({error})")
    if ports is None:
        raise CheckError(f"{path}: no .subckt {name}")
    raise CheckError(f"{path}: .subckt {name} has no .ends")


def read_element(words):
    kind = words[0][0].upper()
    if kind in TWO_TERMINALS:
        if len(words) < 4 - (kind in "VI"):
            raise ValueError("too few fields")
        value = spice_value(words[3]) if kind in "RC" else None
        return Element(words[0], words[1:3], value=value)
    if kind == "X":
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) < 2:
            raise ValueError("no nodes or no subcircuit")
        for word in words[1:]:
            if "=" in word:
                spice_value(word.split("=", 1)[1])
        return Element(words[0], fields[:-1], fields[-1])
    if kind == "M":
        if len(words) < 6:
            raise ValueError("too few fields")
        return Element(words[0], words[1:5], words[5])
    raise ValueError(f"an element of kind {kind}, which this check does not read")


def wire_path(netlist, start, goal):
    """The wires from one net to another through resistors alone, or None."""
    links = {}
    for element in netlist.elements:
        if element.name[0].upper() == "R" and element.value is not None and abs(element.value) < WIRE_OHMS:
            a, b = element.nodes
            links.setdefault(a, []).append((b, element.name))
            links.setdefault(b, []).append((a, element.name))
    came = {start: None}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        if net == goal:
            path = []
            while came[net]:
                net, name = came[net]
                path.append(name)
            return path[::-1]
        for other, name in links.get(net, []):
            if other not in came:
                came[other] = (net, name)
                queue.append(other)
    return None


def mos_of(netlist, models):
    found = []
    for element in netlist.elements:
        if element.model in models:
            if len(element.nodes) != 4:
                raise CheckError(f"{netlist.path}: {element.name} ({element.model}) has {len(element.nodes)} "
                                 f"terminals, not 4")
            found.append(element)
    return found


def well_misses(netlist):
    """VNW must be a node of its own and the body of every PMOS."""
    if "VNW" not in netlist.ports:
        return []
    misses = []
    where = f"{netlist.name}: VNW"
    joined = wire_path(netlist, "VNW", "VDD")
    if joined is not None:
        misses.append(f"{where} and VDD are one node in {netlist.path} (joined through {' '.join(joined)})")

    def on_vnw(net):
        return wire_path(netlist, net, "VNW") is not None

    pmos = mos_of(netlist, PMOS_MODELS)
    bodies = [element.nodes[3] for element in pmos + mos_of(netlist, NMOS_MODELS)]
    reasons = [f"{element.name} has its body on {element.nodes[3]}" for element in pmos if not on_vnw(element.nodes[3])]
    if pmos and not any(on_vnw(body) for body in bodies):
        reasons.append("VNW touches no device body")
    if reasons:
        misses.append(f"{where} is not the PMOS body in {netlist.path} ({', '.join(reasons)})")
    return misses


# cells for the tables

def read_cell_table(cell_dir, name):
    """cells/NAME/NAME.toml as a table, and its path."""
    path = Path(cell_dir) / name / f"{name}.toml"
    try:
        return tomllib.loads(path.read_text()), path
    except FileNotFoundError:
        raise CheckError(f"{path}: no such cell description")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot parse: {error}")


def read_description(cell_dir, name):
    """The [function] and [stored] expressions, kit and kit_pins of cells/NAME/NAME.toml."""
    table, path = read_cell_table(cell_dir, name)
    description = {"functions": table.get("function", {}), "stored": table.get("stored", {}),
                   "kit": table.get("kit"), "kit_pins": table.get("kit_pins", {})}
    for key in ("functions", "stored", "kit_pins"):
        if not isinstance(description[key], dict) or not all(isinstance(value, str)
                                                             for value in description[key].values()):
            raise CheckError(f"{path}: [{'function' if key == 'functions' else key}] must map names to strings")
    return description


def table_cell(netlist, functions, stored=None):
    """A cell whose inputs are the netlist's ports that are neither a supply nor an output."""
    where = f"{netlist.path}: {netlist.name}"
    for supply in ("VDD", "VSS"):
        if supply not in netlist.ports:
            raise CheckError(f"{where} has no {supply} port")
    missing = sorted(set(functions) - set(netlist.ports))
    if missing:
        raise CheckError(f"{where} has no port {', '.join(missing)}, which its function drives")
    inputs = [port for port in netlist.ports if port not in SUPPLIES and port not in functions]
    expressions = {}
    for node, text in {**functions, **(stored or {})}.items():
        try:
            expression = parse_expression(text)
        except ValueError as error:
            raise CheckError(f"{where}: {node} = {text!r}: {error}")
        unknown = sorted(pins_of(expression) - set(inputs))
        if unknown:
            raise CheckError(f"{where}: {node} = {text!r} names {', '.join(unknown)}, which is not an input port")
        expressions[node] = (text, expression)
    outputs = {output: expressions[output] for output in functions}
    kept = {node: expressions[node] for node in (stored or {})}
    cell = Cell(netlist.name, inputs, outputs, stored=kept)
    cell.states = list(itertools.product((False, True), repeat=len(inputs)))
    return cell


def pull_up_off(cell, state):
    """Whether state turns the pull-up network off: the output is 0. None for a cell with no output."""
    if not cell.outputs:
        return None
    if len(cell.outputs) > 1:
        raise CheckError(f"{cell.name} has {len(cell.outputs)} outputs; the states with the pull-up off are only "
                         f"defined for a single-output gate")
    [function] = cell.outputs.values()
    return not evaluate(function[1], dict(zip(cell.inputs, state)))


# conditions

def reverse_vnw(corner):
    for supply, vnw in REVERSE_VNW:
        if abs(corner.vdd - supply) <= 0.1 * supply + 1e-9:
            return vnw
    raise CheckError(f"corner {corner.name}: VDD {corner.vdd:g} V is neither the low supply nor 1.2 V, "
                     f"so it has no reverse bias")


def table_corners(path, names):
    corners = read_corners(path)
    missing = [name for name in names if name not in corners]
    if missing:
        raise CheckError(f"{path}: no corner {', '.join(missing)}")
    return [corners[name] for name in names]


@dataclass
class Figure:
    cell: Cell
    state: tuple
    corner: Corner
    nominal: Result
    reverse: Result = None
    vnw: float = None

    @property
    def where(self):
        return f"{self.cell.name} {state_text(self.cell.inputs, self.state)} at {self.corner.name}"

    @property
    def cut(self):
        if self.reverse is None:
            return None
        if self.reverse.cell_power > 0:
            return self.nominal.cell_power / self.reverse.cell_power
        return float("inf") if self.nominal.cell_power > 0 else float("nan")


def run_tables(entries, corners, work, jobs=None, header=None):
    """Every state of every (cell, netlist, reverse) entry at each corner; figures and tool errors."""
    models, osdi = kit_paths()
    jobs_by_key = {}
    for cell, netlist, reverse in entries:
        for corner in corners:
            biases = [Condition(corner, corner.vdd)]
            if reverse:
                biases.append(Condition(corner, reverse_vnw(corner)))
            for condition in biases:
                for state in cell.states:
                    folder = Path(work) / corner.name / cell.name / folder_name(cell.inputs, state) / condition.bias
                    jobs_by_key[(cell.name, condition, state)] = (folder, condition, cell, state, netlist.path,
                                                                  netlist.ports, models, osdi, header)
    results, errors = run_all(jobs_by_key, jobs)

    figures = []
    for cell, netlist, reverse in entries:
        for corner in corners:
            vnw = reverse_vnw(corner) if reverse else None
            for state in cell.states:
                nominal = results.get((cell.name, Condition(corner, corner.vdd), state))
                biased = results.get((cell.name, Condition(corner, vnw), state)) if reverse else None
                if nominal is None or (reverse and biased is None):
                    continue
                figures.append(Figure(cell, state, corner, nominal, biased, vnw))
    return figures, errors


# judging the tables

def read_back_misses(figure):
    """The outputs and stored nodes of one state, nominal and reverse-biased, against the function."""
    cell, corner = figure.cell, figure.corner
    misses = read_back(f"{figure.where} nominal", corner, cell, figure.state, figure.nominal.voltages)
    if figure.reverse is not None:
        misses += read_back(f"{figure.where} reverse", corner, cell, figure.state, figure.reverse.voltages)
    return misses


def judge(figures):
    """Misses and notes: the state read back, the cut at typ and the VNW current at reverse bias."""
    misses, notes, judged = [], [], set()
    for figure in figures:
        cell, corner = figure.cell, figure.corner
        misses += read_back_misses(figure)
        if figure.reverse is None:
            continue

        current = figure.reverse.vnw_current
        if abs(current) > VNW_CURRENT_MAX:
            misses.append(f"{figure.where}: VNW draws {current * 1e6:.4g} uA with VNW at {figure.vnw:g} V, "
                          f"above {VNW_CURRENT_MAX * 1e6:g} uA")

        if corner.process != "tt":
            continue
        off = pull_up_off(cell, figure.state)
        if off is None and cell.name not in judged:
            notes.append(f"{cell.name}: no cut check, since it has no output")
        judged.add(cell.name)
        if off and not figure.cut >= CUT_MIN:
            misses.append(f"{cell.name}: reverse bias does not cut the leakage of state "
                          f"{state_text(cell.inputs, figure.state)} at {corner.name} by {CUT_MIN:g} times "
                          f"({shown(figure.cut)} times, {figure.nominal.cell_power * 1e12:.4g} pW with VNW at VDD, "
                          f"{figure.reverse.cell_power * 1e12:.4g} pW with VNW at {figure.vnw:g} V)")
    return misses, notes


def cut_checked(figure):
    return figure.reverse is not None and figure.corner.process == "tt" and bool(pull_up_off(figure.cell, figure.state))


def least_cut(figures):
    """The checked state with the smallest cut; the first of equals."""
    least = None
    for figure in figures:
        if cut_checked(figure) and (least is None or figure.cut < least.cut):
            least = figure
    return least


def largest_vnw_current(figures):
    """The reverse-biased state that draws the most VNW current; the first of equals."""
    largest = None
    for figure in figures:
        if figure.reverse is not None and (largest is None or
                                           abs(figure.reverse.vnw_current) > abs(largest.reverse.vnw_current)):
            largest = figure
    return largest


def mean_power(figures, cell, corner, reverse=False):
    powers = [(figure.reverse if reverse else figure.nominal).cell_power for figure in figures
              if figure.cell.name == cell and figure.corner.name == corner]
    return sum(powers) / len(powers) if powers else None


# output

def shown(value):
    """Three significant digits, without an exponent over the usual range."""
    if value is None or math.isnan(value):
        return "n/a"
    if value == 0:
        return "0"
    if math.isinf(value):
        return f"{value:g}"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.2e}" if digits > 6 else f"{value:.{digits}f}"


def columns(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def state_table(figures):
    lines = [("cell", "state", "corner", "nominal pW", "VNW V", "reverse pW", "cut", "VNW pA")]
    for figure in figures:
        reverse = figure.reverse
        lines.append((figure.cell.name, state_text(figure.cell.inputs, figure.state), figure.corner.name,
                      shown(figure.nominal.cell_power * 1e12), shown(figure.vnw),
                      shown(reverse.cell_power * 1e12) if reverse else "n/a", shown(figure.cut),
                      shown(reverse.vnw_current * 1e12) if reverse else "n/a"))
    return columns(lines)


def git_commit():
    """The commit of the code that runs, as a generated page names it."""
    here = Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True,
                              check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here,
                                 capture_output=True, text=True, check=True)
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise CheckError(f"cannot read the git commit that the generated page must name: {error}")
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def leakage_page(command, commit, corners, figures, notes, misses):
    cells = list(dict.fromkeys(figure.cell.name for figure in figures))
    lines = [
        f"<!-- generated by {command} at commit {commit}; do not edit -->",
        "",
        "# Leakage with VNW bias",
        "",
        "Every cell is held at a DC operating point on its extracted netlist for each input state. VSS is at 0, "
        "every input sits at 0 or VDD from a source of its own, and VDD and VNW are each fed through a 1 kOhm sense "
        "resistor. The leakage in these tables is the power drawn through the cell's VDD and VNW pins. The gate "
        "current that an input at 1 draws is left out and listed on its own, because the driving cell supplies it "
        "and no well bias acts on it. The Liberty's leakage_power adds it, as signoff's re-simulation does. Each "
        "state is run twice, with VNW at VDD (nominal) and with VNW raised for standby (reverse bias).",
        "",
        "| corner | process | VDD (V) | temperature (C) | VNW at reverse bias (V) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} | {reverse_vnw(corner):.2f} |"
              for corner in corners]
    lines += [
        "",
        f"The cut is the nominal leakage over the reverse-biased one. At the typical corners it must be at least "
        f"{CUT_MIN:g} for every state with the output at 0, where the PMOS are off, and at every corner the VNW "
        f"current at reverse bias must stay below {VNW_CURRENT_MAX * 1e6:g} uA. The cuts that the limit applies to "
        f"are marked as checked.",
        "",
        "The extracted netlists hold no NWell to substrate diode, so the VNW current is that of the PMOS junctions "
        "and channels alone, and TAP_VNW and FILL read 0.",
        "",
        "## Mean over the states",
        "",
        "| cell | corner | nominal (pW) | reverse (pW) | cut |",
        "|---|---|---|---|---|",
    ]
    for cell in cells:
        for corner in corners:
            nominal = mean_power(figures, cell, corner.name)
            reverse = mean_power(figures, cell, corner.name, reverse=True)
            cut = nominal / reverse if reverse > 0 else float("nan")
            lines.append(f"| {cell} | {corner.name} | {shown(nominal * 1e12)} | {shown(reverse * 1e12)} | "
                         f"{shown(cut)} |")

    for cell in cells:
        lines += ["", f"## {cell}", "",
                  "| state | corner | nominal (pW) | reverse (pW) | cut | VNW current at reverse bias (pA) "
                  "| input gate current (pA) |",
                  "|---|---|---|---|---|---|---|"]
        for figure in figures:
            if figure.cell.name != cell:
                continue
            flag = " (checked)" if cut_checked(figure) else ""
            lines.append(f"| {state_text(figure.cell.inputs, figure.state)} | {figure.corner.name} | "
                         f"{shown(figure.nominal.cell_power * 1e12)} | {shown(figure.reverse.cell_power * 1e12)} | "
                         f"{shown(figure.cut)}{flag} | {shown(figure.reverse.vnw_current * 1e12)} | "
                         f"{shown(figure.nominal.input_current * 1e12)} |")
    if notes:
        lines += ["", "## Notes", ""] + [f"- {note}." for note in notes]
    if misses:
        lines += ["", "## Misses", "", "The run that wrote this page failed the check with these misses.", ""]
        lines += [f"- {miss}" for miss in misses]
    return "\n".join(lines) + "\n"


def tables(args, command):
    misses, notes, errors = [], [], []
    names = list(args.corners or TABLE_CORNERS + (FAST_CORNERS if args.fast else ()))
    try:
        corners = table_corners(args.corners_file, names)
        for corner in corners:
            reverse_vnw(corner)
    except CheckError as error:
        return [], [], [], [str(error)]

    entries = []
    for name in args.cells:
        try:
            description = read_description(args.cell_dir, name)
            netlist = read_netlist(Path(args.netlists) / f"{name}.spice", name, "signoff extract signoff/erva.toml")
            if "VNW" not in netlist.ports:
                raise CheckError(f"{netlist.path}: {name} has no VNW port")
            cell = table_cell(netlist, description["functions"], description["stored"])
            misses += well_misses(netlist)
        except CheckError as error:
            errors.append(str(error))
            continue
        entries.append((cell, netlist, True))
    if not entries:
        return [], misses, notes, errors or ["no cells to run"]

    try:
        figures, run_errors = run_tables(entries, corners, args.work, args.jobs)
        errors += run_errors
        judged, notes = judge(figures)
        misses += judged
    except CheckError as error:
        return [], misses, notes, errors + [str(error)]

    if args.out and not errors:
        try:
            page = leakage_page(command, git_commit(), corners, figures, notes, misses)
        except CheckError as error:
            return figures, misses, notes, errors + [str(error)]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(page)
    return figures, misses, notes, errors


def bench_main(args):
    """One cell at the corner that signoff sets: the figures of its [[spec]] rows, as 'name = number' lines."""
    environment = os.environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        print(f"leakage: error: --bench runs under signoff, and {', '.join(missing)} is not set")
        return 2
    try:
        corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                        float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
        if corner.process not in PROCESSES:
            raise CheckError(f"process {corner.process} is not one of {', '.join(PROCESSES)}")
        description = read_description(args.cell_dir, args.bench)
        netlist = read_netlist(environment["SIGNOFF_NETLIST"], args.bench, "signoff")
        cell = table_cell(netlist, description["functions"], description["stored"])
        body_misses = well_misses(netlist)
        figures, errors = run_tables([(cell, netlist, True)], [corner], Path(environment["SIGNOFF_DIR"]) / "leakage",
                                     args.jobs, environment.get("SIGNOFF_HEADER"))
    except (CheckError, ValueError) as error:
        print(f"leakage: error: {error}")
        return 2
    if errors or not figures:
        for error in errors or ["no state was run"]:
            print(f"leakage: error: {error}")
        return 2

    state_misses = [miss for figure in figures for miss in read_back_misses(figure)]
    for miss in body_misses + state_misses:
        print(f"leakage: {miss}")
    print(state_table(figures))

    # the cut is judged where the pull-up is off; the rows say at which corners
    checked = [figure for figure in figures if pull_up_off(cell, figure.state)]
    if checked:
        least = min(checked, key=lambda figure: figure.cut)
        print(f"least cut: {least.where}")
        print(f"cut_min = {least.cut:.6g}")
    print(f"vnw_current_pa = {max(abs(figure.reverse.vnw_current) for figure in figures) * 1e12:.6g}")
    print(f"leakage_pw = {sum(figure.nominal.cell_power for figure in figures) / len(figures) * 1e12:.6g}")
    print(f"leakage_reverse_pw = {sum(figure.reverse.cell_power for figure in figures) / len(figures) * 1e12:.6g}")
    print(f"state_misses = {len(state_misses)}")
    print(f"vnw_body_misses = {len(body_misses)}")
    return 0


def tables_main(args, command):
    figures, misses, notes, errors = tables(args, command)
    if figures:
        print(state_table(figures))
        least = least_cut(figures)
        if least:
            print(f"least cut of a checked state: {least.where}, {shown(least.cut)} times")
        largest = largest_vnw_current(figures)
        if largest:
            print(f"largest VNW current at reverse bias: {largest.where}, "
                  f"{shown(largest.reverse.vnw_current * 1e12)} pA with VNW at {largest.vnw:g} V")
    for note in notes:
        print(f"leakage: note: {note}")
    for miss in misses:
        print(f"leakage: {miss}")
    for error in errors:
        print(f"leakage: error: {error}")
    cells = len({figure.cell.name for figure in figures})
    summary = (f"leakage: {count(len(figures), 'state', 'states')} of {count(cells, 'cell', 'cells')} tabled, "
               f"{count(len(misses), 'miss', 'misses')}")
    if errors:
        summary += f", {count(len(errors), 'tool error', 'tool errors')}"
    print(summary)
    if args.out and not errors:
        print(f"leakage: wrote {args.out}")
    return 2 if errors else 1 if misses else 0


def main(argv=None):
    # python -m erva passes the arguments on, python -m erva.leakage does not
    command = "python -m erva leakage" if argv is not None else "python -m erva.leakage"
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="erva leakage",
                                     description="Check every Liberty leakage entry against a DC operating point, "
                                                 "or tabulate the leakage of every state with VNW nominal and "
                                                 "reverse-biased.")
    parser.add_argument("--liberty", nargs="+", help="Liberty files, one corner each")
    parser.add_argument("--tables", action="store_true", help="tabulate and check the leakage with VNW bias")
    parser.add_argument("--bench", metavar="CELL", help="one cell at signoff's corner, printing its spec figures")
    parser.add_argument("--cells", nargs="+", help="cells for the tables")
    parser.add_argument("--checked-elsewhere", nargs="+", metavar="CELL",
                        help="sequential cells whose Liberty leakage another check holds; each must be sequential")
    parser.add_argument("--corners", nargs="+", help=f"corners for the tables (default: {' '.join(TABLE_CORNERS)})")
    parser.add_argument("--fast", action="store_true", help=f"add {' and '.join(FAST_CORNERS)} to the tables")
    parser.add_argument("--corners-file", default="corners.toml", help="corner table for the tables")
    parser.add_argument("--cell-dir", default="cells", help="folder of the cells' NAME/NAME.toml")
    parser.add_argument("--out", help="Markdown page of the tables")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice netlists")
    parser.add_argument("--work", default="build/leakage", help="folder for the ngspice runs")
    parser.add_argument("--limits", default="signoff/erva.limits.toml", help="file with the [[corner]] tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    args = parser.parse_args(argv)

    if args.bench:
        if args.liberty or args.tables:
            parser.error("--bench takes no --liberty and no --tables")
        return bench_main(args)
    if args.tables:
        if args.liberty or not args.cells:
            parser.error("--tables takes --cells and no --liberty")
        args.work = str(Path(args.work) / "tables")
        return tables_main(args, " ".join([command, *argv]))
    if not args.liberty:
        parser.error("--liberty is required without --tables")

    rows, misses, errors, notes = check(args.liberty, args.netlists, args.work, args.limits, args.jobs,
                                        args.checked_elsewhere or ())
    if rows:
        print(table(rows))
        largest = worst(rows)
        print(f"largest difference: {largest.corner} {largest.cell} {largest.entry}, "
              f"{percent(largest.difference)} against the {largest.against}")
    for note in notes:
        print(f"leakage: note: {note}")
    for miss in misses:
        print(f"leakage: {miss}")
    for error in errors:
        print(f"leakage: error: {error}")

    disagree = sum(1 for row in rows if abs(row.difference) > LIMIT)
    summary = f"leakage: {count(len(rows), 'entry', 'entries')} checked, {disagree} disagree"
    if len(misses) > disagree:
        summary += f", {count(len(misses) - disagree, 'other miss', 'other misses')}"
    if errors:
        summary += f", {count(len(errors), 'tool error', 'tool errors')}"
    print(summary)
    return 2 if errors else 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
