"""Checks every Liberty leakage entry against a fresh DC operating point of the cell's extracted netlist.

Leakage of one input state is defined here, and the characteriser uses the same definition. VSS is at 0
and VNW is tied to VDD, since the Liberty corners are characterised with VNW = VDD. VDD and VNW are each
fed from an ideal source through their own 1 kOhm sense resistor, so a short gives a current and not a
singular matrix. Every input is held at 0 or VDD as the state says, and outputs are left open. The
leakage power of the state is the sum over the VDD and VNW sources of source voltage times the current
that the source delivers, given in the Liberty's leakage_power_unit.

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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("VDD", "VNW", "VSS")
SENSE_OHMS = 1e3
LIMIT = 0.02
SETTLED = 0.10
RUN_TIMEOUT = 120
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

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


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    entries: list = field(default_factory=list)
    cell_leakage: float = None
    states: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    corner: Corner
    unit: str
    scale: float
    cells: list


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
        raise CheckError(f"{path}: no such limits file")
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


def read_liberty(path, corners):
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
        cell, cell_misses = read_cell(path, corner.name, group)
        library.cells.append(cell)
        misses += cell_misses
    if not library.cells:
        raise CheckError(f"{path}: no cells")
    return library, misses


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
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no extracted netlist; signoff extract signoff/erva.toml {name} writes it")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words and words[0].lower() == ".ends":
            return ports
    if ports is None:
        raise CheckError(f"{path}: no .subckt {name}")
    raise CheckError(f"{path}: .subckt {name} has no .ends")


def write_run(folder, corner, cell, state, netlist, ports, models, osdi):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))

    levels = dict(zip(cell.inputs, state))
    lines = [
        f"* erva leakage: {cell.name}, {state_text(cell.inputs, state)}, {corner.name}",
        f".lib {models} mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        "* supplies through sense resistors",
        f"vsupply_vdd supply_vdd 0 {corner.vdd:g}",
        f"rsense_vdd supply_vdd VDD {SENSE_OHMS:g}",
        f"vsupply_vnw supply_vnw 0 {corner.vdd:g}",
        f"rsense_vnw supply_vnw VNW {SENSE_OHMS:g}",
        "vsupply_vss VSS 0 0",
        "",
        "* input state",
    ]
    lines += [f"vinput_{pin} {pin} {'supply_vdd' if level else '0'} 0" for pin, level in levels.items()]
    lines += [
        "",
        f"xcell {' '.join(ports)} {cell.name}",
        "",
        ".control",
        "op",
        "let erva_vdd_current = -i(vsupply_vdd)",
        "let erva_vnw_current = -i(vsupply_vnw)",
        "print erva_vdd_current",
        "print erva_vnw_current",
    ]
    for output in cell.outputs:
        lines += [f"let erva_output_{output.lower()} = v({output})", f"print erva_output_{output.lower()}"]
    lines += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))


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
    """One operating point. Returns the leakage power in W and the output voltages."""
    folder, corner, cell, state, netlist, ports, models, osdi = job
    label = f"{corner.name} {cell.name} {state_text(cell.inputs, state)}"
    write_run(folder, corner, cell, state, netlist, ports, models, osdi)
    values, log = run_ngspice(folder, label)
    wanted = ["erva_vdd_current", "erva_vnw_current"] + [f"erva_output_{output.lower()}" for output in cell.outputs]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise CheckError(f"{label}: ngspice printed no {', '.join(missing)} (log: {log})")
    power = corner.vdd * (values["erva_vdd_current"] + values["erva_vnw_current"]) + 0.0
    outputs = {output: values[f"erva_output_{output.lower()}"] for output in cell.outputs}
    return power, outputs


def settled_miss(where, corner, cell, state, outputs):
    misses = []
    for output, function in cell.outputs.items():
        if function is None:
            continue
        high = evaluate(function[1], dict(zip(cell.inputs, state)))
        voltage = outputs[output]
        if (voltage < (1 - SETTLED) * corner.vdd) if high else (voltage > SETTLED * corner.vdd):
            misses.append(f'{where}: {output} settles at {voltage:.4g} V, not near {int(high)} as its function '
                          f'"{function[0]}" says')
    return misses


# the check

def check(liberty_paths, netlists, work, limits, jobs=None):
    """Returns the table rows, the misses and the tool errors."""
    rows, misses, errors = [], [], []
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
            library, library_misses = read_liberty(path, corners)
        except CheckError as error:
            errors.append(str(error))
            continue
        libraries.append(library)
        misses += library_misses

    try:
        models, osdi = kit_paths() if libraries else (None, None)
    except CheckError as error:
        return rows, misses, errors + [str(error)]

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
                jobs_by_key.setdefault(key, (folder, library.corner, cell, state, netlist,
                                             ports_by_cell[cell.name], models, osdi))
    errors += sorted({str(value) for value in ports_by_cell.values() if isinstance(value, CheckError)})

    keys = list(jobs_by_key)
    results = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(simulate, jobs_by_key[key]) for key in keys}
        for key in keys:
            try:
                results[key] = futures[key].result()
            except CheckError as error:
                errors.append(str(error))

    for library in libraries:
        label = library.corner.name
        for cell in library.cells:
            where = f"{label} {cell.name}"
            dc = {}
            for state in cell.states:
                result = results.get((label, cell.name, state))
                if result is None:
                    continue
                dc[state] = result[0] / library.scale
                misses += settled_miss(f"{where} {state_text(cell.inputs, state)}", library.corner, cell, state,
                                       result[1])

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
    return rows, misses, errors


def table(rows):
    header = ("corner", "cell", "entry", "Liberty", "against", "reference", "unit", "difference")
    lines = [header] + [(row.corner, row.cell, row.entry, f"{row.liberty:.6g}", row.against,
                         f"{row.reference:.6g}", row.unit, percent(row.difference)) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def count(number, one, many):
    return f"{number} {one if number == 1 else many}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erva leakage",
                                     description="Check every Liberty leakage entry against a DC operating point.")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files, one corner each")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice netlists")
    parser.add_argument("--work", default="build/leakage", help="folder for the ngspice runs")
    parser.add_argument("--limits", default="signoff/erva.limits.toml", help="file with the [[corner]] tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    args = parser.parse_args(argv)

    rows, misses, errors = check(args.liberty, args.netlists, args.work, args.limits, args.jobs)
    if rows:
        print(table(rows))
        largest = worst(rows)
        print(f"largest difference: {largest.corner} {largest.cell} {largest.entry}, "
              f"{percent(largest.difference)} against the {largest.against}")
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
