"""The routed block's worst path at each corner, rebuilt in ngspice and timed against OpenSTA."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from erva import corners as corner_table
from erva import spice, template
from erva.char import cells, measure, ngspice

LIMIT = 5.0
CI_CORNERS = ("typ_0p40V_25C", "slow_0p36V_m40C", "typ_1p20V_25C")
STEP = 1e-12
WINDOW = 4.0
POINTS = 10000
SETTLED = 0.1
LOAD_TOLERANCE = 0.01
STA_GUARD = 600
MAX_JOBS = 3

EDGES = {"^": "rise", "v": "fall"}
UNITS = {"ohm": 1.0, "kohm": 1e3, "mohm": 1e6, "f": 1.0, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9, "uf": 1e-6}
SLEW_SPAN = 0.6
NOTES = (
    "coupling capacitances to other nets are grounded, as OpenSTA's read_spef does without -keep_capacitive_coupling",
    "side inputs are tied to the rail of their non-controlling value, and side sinks are their Liberty pin capacitance",
)


class PathCheckError(Exception):
    """A missing or garbled input, or a run that failed, so the check cannot decide."""


# SPEF

@dataclass
class Net:
    name: str
    total: float
    pins: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)
    bridges: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def owns(self, node, delimiter):
        return node in self.pins or node in self.ports or node.startswith(self.name + delimiter)


@dataclass
class Spef:
    design: str
    delimiter: str
    nets: dict


def _unescape(text):
    return re.sub(r"\\(.)", r"\1", text)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PathCheckError(f"{where}: {text!r} is not a number")
    if value != value or value in (float("inf"), float("-inf")) or value < 0:
        raise PathCheckError(f"{where}: {text!r} is not a finite non-negative value")
    return value


def _unit(words, where):
    if len(words) != 3:
        raise PathCheckError(f"{where}: expected {words[0]} NUMBER UNIT")
    unit = words[2].lower()
    if unit not in UNITS:
        raise PathCheckError(f"{where}: unknown unit {words[2]}")
    return _number(words[1], where) * UNITS[unit]


def read_spef(path):
    """Every D_NET of a SPEF file, with names mapped, ohms and farads, coupling folded into ground caps."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathCheckError(f"{path}: {error.strerror or error}")

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if line:
            lines.append((number, line.split()))
    if not lines or lines[0][1][0] != "*SPEF":
        raise PathCheckError(f"{path}: not a SPEF file (no *SPEF line)")

    design, delimiter = None, ":"
    scale = {}
    names = {}
    nets = {}
    section = None
    net = None

    def resolve(token):
        head, separator, tail = token.partition(delimiter)
        if head.startswith("*"):
            if head not in names:
                raise PathCheckError(f"{path}: {token} uses {head}, which the name map lacks")
            head = names[head]
        return _unescape(head) + (separator + _unescape(tail) if separator else "")

    for number, words in lines:
        where = f"{path}:{number}"
        keyword = words[0]
        if net is None:
            if keyword == "*DESIGN":
                design = " ".join(words[1:]).strip('"')
            elif keyword == "*DELIMITER":
                delimiter = words[1] if len(words) == 2 else ""
                if len(delimiter) != 1:
                    raise PathCheckError(f"{where}: *DELIMITER needs one character")
            elif keyword in ("*C_UNIT", "*R_UNIT"):
                scale[keyword] = _unit(words, where)
            elif keyword in ("*NAME_MAP", "*PORTS"):
                section = keyword
            elif keyword == "*R_NET":
                raise PathCheckError(f"{where}: reduced nets (*R_NET) are not read; write detailed nets")
            elif keyword == "*D_NET":
                if len(words) != 3:
                    raise PathCheckError(f"{where}: expected *D_NET NAME TOTAL")
                if set(scale) != {"*C_UNIT", "*R_UNIT"}:
                    raise PathCheckError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
                net = Net(resolve(words[1]), _number(words[2], where) * scale["*C_UNIT"])
                if net.name in nets:
                    raise PathCheckError(f"{where}: net {net.name} is given twice")
                section = None
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword):
                if len(words) != 2:
                    raise PathCheckError(f"{where}: expected *INDEX NAME in the name map")
                names[keyword] = words[1]
            elif section == "*PORTS" and (re.fullmatch(r"\*\d+", keyword) or not keyword.startswith("*")):
                if len(words) < 2 or words[1] not in ("I", "O", "B"):
                    raise PathCheckError(f"{where}: expected NAME I|O|B in the ports")
            elif re.fullmatch(r"\*[A-Z_]+", keyword):
                section = None
            else:
                raise PathCheckError(f"{where}: cannot read {' '.join(words)!r}")
            continue

        if keyword in ("*CONN", "*CAP", "*RES"):
            section = keyword
        elif keyword == "*END":
            _close(path, net, delimiter)
            nets[net.name] = net
            net, section = None, None
        elif section == "*CONN" and keyword in ("*P", "*I"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise PathCheckError(f"{where}: expected {keyword} NAME I|O|B")
            node = resolve(words[1])
            if keyword == "*P":
                net.ports[node] = words[2]
            else:
                cell = words[words.index("*D") + 1] if "*D" in words[3:-1] else None
                net.pins[node] = (words[2], cell)
        elif section == "*CAP" and len(words) in (3, 4):
            value = _number(words[-1], where) * scale["*C_UNIT"]
            nodes = [resolve(word) for word in words[1:-1]]
            mine = [node for node in nodes if net.owns(node, delimiter)]
            if not mine:
                raise PathCheckError(f"{where}: capacitor {' '.join(words[1:-1])} touches no node of {net.name}")
            if len(nodes) == 2 and len(mine) == 2:
                net.bridges.append((nodes[0], nodes[1], value))
            else:
                net.caps[mine[0]] = net.caps.get(mine[0], 0.0) + value
        elif section == "*RES" and len(words) == 4:
            first, second = resolve(words[1]), resolve(words[2])
            for node in (first, second):
                if not net.owns(node, delimiter):
                    raise PathCheckError(f"{where}: resistor end {node} is not a node of {net.name}")
            net.resistors.append((first, second, _number(words[3], where) * scale["*R_UNIT"]))
        else:
            raise PathCheckError(f"{where}: cannot read {' '.join(words)!r} in net {net.name}")

    if net is not None:
        raise PathCheckError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise PathCheckError(f"{path}: no *D_NET")
    return Spef(design, delimiter, nets)


def _close(path, net, delimiter):
    """A net must add up to its total and be one piece of wire."""
    total = sum(net.caps.values()) + sum(value for *_, value in net.bridges)
    if abs(total - net.total) > 1e-3 * net.total + 1e-21:
        raise PathCheckError(f"{path}: net {net.name}: capacitors add up to {total:.6g} F, "
                             f"but the net gives {net.total:.6g} F")
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in net.resistors:
        parent[root(first)] = root(second)
    nodes = set(net.pins) | set(net.ports) | set(net.caps)
    pieces = {root(node) for node in nodes}
    if len(pieces) > 1:
        raise PathCheckError(f"{path}: net {net.name} falls apart into {len(pieces)} pieces")


# OpenSTA

@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    time: float = 0.0
    side: dict = field(default_factory=dict)
    preset: dict = field(default_factory=dict)


@dataclass
class TimingPath:
    start: str
    end: str
    start_edge: str
    end_edge: str
    arrival: float
    nets: list
    stages: list
    loads: dict
    launch: bool = False
    capture_cell: str = ""
    clock: str = ""
    start_slew: float = None
    start_shape: list = None
    start_waveform: str = ""
    slack: float = None


POINT = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([v^])\s+(\S+)\s+\(([^()]+)\)\s*$")
NET_LINE = re.compile(r"^\s+(\S+)\s+\(net\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
HEADER = re.compile(r"^\s*((?:[A-Z]\w*\s+)*)Delay\s+Time\s+Description\s*$")
NETWORK = re.compile(r"\sclock network delay \((ideal|propagated)\)\s*$")
UNIT_LINE = re.compile(r"^\s*(time|capacitance)\s+(\S+)\s*$")
FLIP_FLOP = re.compile(r"(?:rising|falling) edge-triggered flip-flop clocked by \S+")
DONE = "pathcheck: report complete"


def sta_script(results, design, liberty):
    return "\n".join([
        f"# worst max path of {design} for erva pathcheck",
        f"read_liberty {{{Path(liberty).resolve()}}}",
        f"read_verilog {{{Path(results).resolve() / '6_final.v'}}}",
        f"link_design {design}",
        f"read_sdc {{{Path(results).resolve() / '6_final.sdc'}}}",
        f"read_spef {{{Path(results).resolve() / '6_final.spef'}}}",
        "report_units",
        "report_checks -path_delay max -group_path_count 1 -format full -fields {slew cap input_pin net} -digits 6",
        f'puts "{DONE}"',
    ]) + "\n"


def run_sta(folder, results, design, liberty):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder.resolve() / "sta.tcl"
    script.write_text(sta_script(results, design, liberty))
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=STA_GUARD)
    except FileNotFoundError:
        raise PathCheckError("sta is not on PATH")
    except subprocess.TimeoutExpired:
        raise PathCheckError(f"sta hung in {folder}")
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    # a warning while reading the SPEF or the Liberty means STA timed something other than what we rebuild
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or problems:
        raise PathCheckError(f"sta failed in {folder}: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


def parse_report(text):
    """The worst max path of a report_checks -fields {slew cap input_pin net} report, times in ns and loads in pF.

    A report holds a path for each path group; the one of least slack is taken, the first of equals.
    """
    units = dict(match.groups() for match in map(UNIT_LINE.match, text.splitlines()) if match)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise PathCheckError(f"sta report: expected units of 1ns and 1pF, got {units or 'none'}")
    if DONE not in text:
        raise PathCheckError("sta report is cut short")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise PathCheckError("sta report has no Startpoint or Endpoint line")
    slacks = []
    for block in blocks:
        match = SLACK.search(block)
        if not match:
            raise PathCheckError(f"sta report: the path of {block.splitlines()[0]!r} has no slack")
        slacks.append(float(match.group(1)))
    worst = slacks.index(min(slacks))
    return parse_path(blocks[worst], slacks[worst])


def parse_path(block, slack=None):
    """One path of the report."""
    # OpenSTA puts the description on a line of its own when the name is long, as a flip-flop's often is
    start = re.search(r"^Startpoint: (\S+)\s*\n?\s*\((.*)\)$", block, re.M)
    end = re.search(r"^Endpoint: (\S+)\s*\n?\s*\((.*)\)$", block, re.M)
    if not start or not end:
        raise PathCheckError("sta report has no Startpoint or Endpoint line")
    launch, capture = FLIP_FLOP.fullmatch(start.group(2)), FLIP_FLOP.fullmatch(end.group(2))
    from_port, to_port = start.group(2).startswith("input port"), end.group(2).startswith("output port")
    if not (launch or from_port) or not (capture or to_port):
        raise PathCheckError(f"worst path runs from {start.group(1)} ({start.group(2)}) to {end.group(1)} "
                             f"({end.group(2)}); only paths from an input port or a flip-flop's clock to an output "
                             f"port or a flip-flop's data pin are rebuilt")
    if launch and capture:
        raise PathCheckError(f"worst path runs from flip-flop {start.group(1)} to flip-flop {end.group(1)}; a path "
                             f"between two flip-flops is not rebuilt")

    points, nets, loads, arrival, columns, clock = [], [], {}, None, None, ""
    for line in block.splitlines():
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
        match = HEADER.match(line)
        if match:
            columns = match.group(1).split()
            if not set(columns) <= {"Cap", "Slew"}:
                raise PathCheckError(f"sta report: cannot read the columns {' '.join(columns)}")
            continue
        match = NETWORK.search(line)
        if match:
            clock = clock or match.group(1)
            continue
        match = POINT.match(line)
        if match:
            if columns is None:
                raise PathCheckError("sta report: a path point comes before the column header")
            numbers = [float(word) for word in match.group(1).split()]
            given = 2 + ("Slew" in columns)
            if len(numbers) not in (given, given + 1) or (len(numbers) > given and "Cap" not in columns):
                raise PathCheckError(f"sta report: cannot read {line.strip()!r}")
            points.append(dict(edge=EDGES[match.group(2)], pin=match.group(3), kind=match.group(4),
                               time=numbers[-1], cap=numbers[0] if len(numbers) > given else None,
                               slew=numbers[-3] if "Slew" in columns else None))
            continue
        match = NET_LINE.match(line)
        if match:
            if not points or points[-1]["cap"] is None:
                raise PathCheckError(f"sta report: net {match.group(1)} follows no driving pin")
            nets.append(match.group(1))
            loads[match.group(1)] = points[-1]["cap"] * 1e-12
    if arrival is None:
        raise PathCheckError("sta report has no data arrival time")

    # the path's ends: a port by its name, a flip-flop by its instance
    if len(points) < 2:
        raise PathCheckError("sta report: the path has fewer than two points")
    first, last = points[0], points[-1]
    if launch:
        if first["kind"] in ("in", "out") or first["pin"].rpartition("/")[0] != start.group(1):
            raise PathCheckError(f"sta report: the path does not start at a pin of flip-flop {start.group(1)}")
        if first["slew"] is None:
            raise PathCheckError(f"sta report gives no slew at {first['pin']}; it needs the Slew column")
    elif first["kind"] != "in" or first["pin"] != start.group(1):
        raise PathCheckError(f"sta report: the path does not start at input port {start.group(1)}")
    if capture:
        if last["kind"] in ("in", "out") or last["pin"].rpartition("/")[0] != end.group(1):
            raise PathCheckError(f"sta report: the path does not end at a pin of flip-flop {end.group(1)}")
    elif last["kind"] != "out" or last["pin"] != end.group(1):
        raise PathCheckError(f"sta report: the path does not end at output port {end.group(1)}")

    inner = points[0 if launch else 1:-1]
    if (launch and not inner) or len(inner) % 2 or len(nets) != len(inner) // 2 + (not launch):
        raise PathCheckError("sta report: the path's pins and nets do not pair up into cells")
    stages = []
    for sink, driver in zip(inner[0::2], inner[1::2]):
        instance, _, pin_in = sink["pin"].rpartition("/")
        other, _, pin_out = driver["pin"].rpartition("/")
        if not instance or instance != other or sink["kind"] != driver["kind"]:
            raise PathCheckError(f"sta report: {sink['pin']} and {driver['pin']} are not one cell's arc")
        stages.append(Stage(instance, sink["kind"], pin_in, pin_out, sink["edge"], driver["edge"],
                            driver["time"] - first["time"]))
    if abs(last["time"] - arrival) > 1e-5:
        raise PathCheckError("sta report: the last point's time is not the data arrival time")
    return TimingPath(first["pin"], last["pin"], first["edge"], last["edge"], arrival - first["time"], nets, stages,
                      loads, launch=bool(launch), capture_cell=last["kind"] if capture else "", clock=clock,
                      start_slew=first["slew"] if launch else None, slack=slack)


# cells, pins and loads

@dataclass
class FlipFlop:
    clock: str
    data: str
    edge: str
    outputs: dict
    problem: str = ""


def choose_sides(stage, root=template.ROOT):
    """Side inputs at the state that passes the stage's edge, the non-controlling values."""
    try:
        cell = cells.load(stage.cell, root)
    except cells.CellError as error:
        raise PathCheckError(str(error))
    rises_together = stage.input_edge == stage.output_edge
    for pin, output, _, sides in cell.arcs():
        if pin != stage.input or output != stage.output:
            continue
        for side in sides:
            positive = cell.evaluate(output, {**side, pin: 1}) == 1
            if positive == rises_together:
                return side
    raise PathCheckError(f"{stage.instance} ({stage.cell}): no side state lets {stage.input} "
                         f"{stage.input_edge} make {stage.output} {stage.output_edge}")


def launch_levels(stage, flip_flops):
    """D at the level that moves Q in the path's direction, and the other level for the clock edge before."""
    flip_flop = flip_flops.get(stage.cell)
    if flip_flop is None:
        raise PathCheckError(f"{stage.instance} ({stage.cell}): the Liberty has no ff group for it")
    if flip_flop.problem:
        raise PathCheckError(f"{stage.instance} ({stage.cell}): {flip_flop.problem}")
    if stage.input != flip_flop.clock or stage.input_edge != flip_flop.edge:
        raise PathCheckError(f"{stage.instance} ({stage.cell}): the path starts at {stage.input} {stage.input_edge}, "
                             f"but the flip-flop is clocked on {flip_flop.clock} {flip_flop.edge}")
    if stage.output not in flip_flop.outputs:
        raise PathCheckError(f"{stage.instance} ({stage.cell}): {stage.output} does not show the stored state")
    value = int((stage.output_edge == "rise") == flip_flop.outputs[stage.output])
    return {flip_flop.data: value}, {flip_flop.data: 1 - value}


def check_capture(path, flip_flops):
    """A path that ends at a flip-flop must end at its data pin."""
    flip_flop = flip_flops.get(path.capture_cell)
    if flip_flop is None:
        raise PathCheckError(f"{path.end} ({path.capture_cell}): the Liberty has no ff group for it")
    if flip_flop.problem:
        raise PathCheckError(f"{path.end} ({path.capture_cell}): {flip_flop.problem}")
    if path.end.rpartition("/")[2] != flip_flop.data:
        raise PathCheckError(f"{path.end} ({path.capture_cell}): the path ends at a pin other than the data pin "
                             f"{flip_flop.data}")


def _library(liberty):
    try:
        return parse_liberty(Path(liberty).read_text())
    except OSError as error:
        raise PathCheckError(f"{liberty}: {error.strerror or error}")
    except Exception as error:
        raise PathCheckError(f"{liberty}: cannot parse the Liberty: {type(error).__name__}: {error}")


def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"').strip()


def pin_capacitances(liberty):
    """{(cell, pin): {"rise": F, "fall": F}} of every input pin of a Liberty file."""
    top = _library(liberty)
    unit = top["capacitive_load_unit"]
    if not isinstance(unit, list) or len(unit) != 2 or str(unit[1]).lower() not in UNITS:
        raise PathCheckError(f"{liberty}: cannot read capacitive_load_unit {unit!r}")
    scale = float(unit[0]) * UNITS[str(unit[1]).lower()]
    found = {}
    for cell in top.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "input":
                continue
            plain = pin["capacitance"]
            values = {edge: pin[f"{edge}_capacitance"] if pin[f"{edge}_capacitance"] is not None else plain
                      for edge in ("rise", "fall")}
            if any(not isinstance(value, (int, float)) for value in values.values()):
                raise PathCheckError(f"{liberty}: {cell.args[0]}/{pin.args[0]} has no capacitance")
            found[(str(cell.args[0]), str(pin.args[0]))] = {edge: value * scale for edge, value in values.items()}
    return found


def flip_flops(liberty):
    """{cell: FlipFlop} of every cell with an ff group; one that is not rebuilt says why in its problem."""
    found = {}
    for cell in _library(liberty).get_groups("cell"):
        groups = cell.get_groups("ff")
        if not groups:
            continue
        name = str(cell.args[0])
        if len(groups) > 1 or len(groups[0].args) != 2:
            found[name] = FlipFlop("", "", "", {}, "the Liberty gives it more than one ff group or state pair")
            continue
        state, inverse = (str(arg) for arg in groups[0].args)
        clock = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)\s*('?)", _text(groups[0]["clocked_on"] or ""))
        data = re.fullmatch(r"[A-Za-z_]\w*", _text(groups[0]["next_state"] or ""))
        if not clock or not data:
            found[name] = FlipFlop("", "", "", {}, "its ff group's clocked_on and next_state do not each name one "
                                                   "pin")
            continue
        outputs = {}
        for pin in cell.get_groups("pin"):
            function = _text(pin["function"]) if pin["function"] is not None else ""
            if pin["direction"] == "output" and function in (state, inverse, f"!{state}", f"{state}'"):
                outputs[str(pin.args[0])] = function == state
        edge = "fall" if bool(clock.group(1)) != bool(clock.group(3)) else "rise"
        found[name] = FlipFlop(clock.group(2), data.group(0), edge, outputs)
    return found


def driver_waveform(liberty, cell, edge, slew):
    """The input edge that the Liberty characterised a cell with, at a slew in ns, as [(ns, part of the swing)].

    Returns the waveform's name too. A Liberty without one gets a linear ramp whose 20 to 80% is the slew.
    """
    top = _library(liberty)
    name = ""
    for group in top.get_groups("cell"):
        if str(group.args[0]) == cell and group[f"driver_waveform_{edge}"] is not None:
            name = _text(group[f"driver_waveform_{edge}"])
    tables = [group for group in top.get_groups("normalized_driver_waveform")
              if _text(group["driver_waveform_name"] or "") == name]
    if not tables:
        if name:
            raise PathCheckError(f"{liberty}: {cell} names the driver waveform {name}, which the Liberty lacks")
        return [(0.0, 0.0), (slew / SLEW_SPAN, 1.0)], "a linear ramp"
    try:
        slews = [float(value) for value in tables[0].get_array("index_1")[0]]
        parts = [float(value) for value in tables[0].get_array("index_2")[0]]
        rows = [[float(value) for value in row] for row in tables[0].get_array("values")]
    except Exception as error:
        raise PathCheckError(f"{liberty}: cannot read the driver waveform {name or '(unnamed)'}: {error}")
    rising = all(later > earlier for row in [slews, parts] + rows for earlier, later in zip(row, row[1:]))
    if (not rising or len(rows) != len(slews) or any(len(row) != len(parts) for row in rows)
            or parts[0] != 0 or parts[-1] != 1 or slews[0] <= 0):
        raise PathCheckError(f"{liberty}: the driver waveform {name or '(unnamed)'} is not a table of rising times")

    # between two slews the times are interpolated, as STA does; outside, the nearest edge is stretched
    if slew <= slews[0] or slew >= slews[-1]:
        index = 0 if slew <= slews[0] else -1
        times = [time * slew / slews[index] for time in rows[index]]
    else:
        index = next(index for index in range(len(slews) - 1) if slews[index + 1] >= slew)
        weight = (slew - slews[index]) / (slews[index + 1] - slews[index])
        times = [low + weight * (high - low) for low, high in zip(rows[index], rows[index + 1])]
    return [(time - times[0], part) for time, part in zip(times, parts)], name or "the unnamed driver waveform"


# the deck

class Nodes:
    """SPICE node names for SPEF nodes, unique after ngspice folds the case."""

    def __init__(self):
        self.names, self.taken = {}, set()

    def __getitem__(self, node):
        if node not in self.names:
            base = "n_" + re.sub(r"[^a-z0-9]", "_", node.lower())
            name, count = base, 1
            while name in self.taken:
                count += 1
                name = f"{base}_{count}"
            self.names[node] = name
            self.taken.add(name)
        return self.names[node]


def pin_node(pin, delimiter):
    instance, _, name = pin.rpartition("/")
    return f"{instance}{delimiter}{name}"


def wires(path, delimiter):
    """(driver, sink, edge) of every net of the path as SPEF nodes, the sink being the path's next pin."""
    inputs = [f"{stage.instance}{delimiter}{stage.input}" for stage in path.stages]
    outputs = [f"{stage.instance}{delimiter}{stage.output}" for stage in path.stages]
    edges = [stage.output_edge for stage in path.stages]
    end = pin_node(path.end, delimiter) if path.capture_cell else path.end
    if path.launch:
        return list(zip(outputs, inputs[1:] + [end], edges))
    return list(zip([path.start] + outputs, inputs + [end], [path.start_edge] + edges))


def net_loads(path, spef, pin_caps, port_loads):
    """For every net of the path: lumped side loads {node: F} and the total that STA should see."""
    found = []
    end = pin_node(path.end, spef.delimiter) if path.capture_cell else None
    for name, (driver, sink, edge) in zip(path.nets, wires(path, spef.delimiter)):
        if name not in spef.nets:
            raise PathCheckError(f"the SPEF has no net {name}")
        net = spef.nets[name]
        for node in (driver, sink):
            if node not in net.pins and node not in net.ports:
                raise PathCheckError(f"SPEF net {name} does not connect {node}")
        side, own = {}, 0.0
        for node, (direction, cell) in net.pins.items():
            if node == driver:
                continue
            if direction == "O":
                raise PathCheckError(f"SPEF net {name} is driven by {driver} and by {node}")
            pin = node.rpartition(spef.delimiter)[2]
            if cell is None or (cell, pin) not in pin_caps:
                raise PathCheckError(f"SPEF net {name}: no Liberty input capacitance for {node} ({cell})")
            value = pin_caps[(cell, pin)][edge]
            # the capturing flip-flop is not simulated, so its data pin is loaded as a side sink
            if node == sink and node != end:
                own = value
            else:
                side[node] = value
        for port, direction in net.ports.items():
            if port == driver:
                continue
            if direction == "I":
                raise PathCheckError(f"SPEF net {name} is driven by {driver} and by input port {port}")
            side[port] = port_loads.get(port, 0.0)
        total = sum(net.caps.values()) + sum(value for *_, value in net.bridges) + sum(side.values()) + own
        found.append((net, side, total))
    return found


def check_loads(path, spef, pin_caps, port_loads):
    """Every net of the deck must carry the load that STA timed it with."""
    for net, _, total in net_loads(path, spef, pin_caps, port_loads):
        sta_load = path.loads[net.name]
        if abs(total - sta_load) > LOAD_TOLERANCE * sta_load:
            raise PathCheckError(f"net {net.name} carries {total * 1e12:.6g} pF in the deck but "
                                 f"{sta_load * 1e12:.6g} pF in STA")


def deck(path, spef, corner, netlists, pin_caps, port_loads, edge=STEP, header=None):
    """The path as an ngspice deck; returns the deck and the names of its measures.

    netlists maps every cell of the path to its extracted netlist. A header (signoff's) brings the models,
    temperature and seed in place of our own .lib and .temp lines.
    """
    nodes = Nodes()
    vdd = corner.vdd
    delimiter = spef.delimiter
    span = path.arrival * 1e-9
    lead = max(edge, span / 100)
    low, high = (0.0, vdd) if path.start_edge == "rise" else (vdd, 0.0)

    # a path from a flip-flop gets two clock edges: the first stores the level opposite to the one that the
    # path launches, and the second is timed
    shape = [(0.0, 0.0), (edge, 1.0)]
    if path.launch and path.start_shape:
        shape = [(time * 1e-9, part) for time, part in path.start_shape]
        edge = shape[-1][0]
        lead = max(edge, span / 100)

    def rising(at):
        return [(at + time, low + part * (high - low)) for time, part in shape]

    if path.launch:
        start = pin_node(path.start, delimiter)
        phase = WINDOW * span
        release = lead + edge + phase
        change = release + edge + phase / 2
        timed = change + phase / 2
        stimulus = rising(lead) + [(release, high), (release + edge, low)] + rising(timed)
    else:
        start, change, timed = path.start, None, lead
        stimulus = rising(timed)
    stop = timed + edge + WINDOW * span
    step = (stop - timed + lead) / POINTS
    since = timed - lead / 2
    end = pin_node(path.end, delimiter) if path.capture_cell else path.end

    cell_names = sorted({stage.cell for stage in path.stages})
    lines = [f"* erva pathcheck {corner.name}: {path.start} {path.start_edge} to {path.end} {path.end_edge}"]
    if header:
        lines.append(f".include {Path(header).resolve()}")
    else:
        lines += [ngspice.models(corner.process), f".temp {corner.temp}"]
    ports = {}
    for name in cell_names:
        if name not in netlists:
            raise PathCheckError(f"{path.end}: no extracted netlist is given for {name}")
        netlist = Path(netlists[name])
        try:
            ports[name] = spice.subckt_ports(netlist, name)
        except spice.SchematicError as error:
            raise PathCheckError(str(error))
        lines.append(f".include {netlist.resolve()}")
    # our tolerances stay under signoff's header too, because a cold stage at 0.36 V runs on a few tens of pA
    lines += [".option reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-16",
              measure.supplies(vdd),
              f"VSTART {nodes[start]} 0 PWL(0 {low} {' '.join(f'{time:.9e} {level:.6g}' for time, level in stimulus)})"]

    # wires
    count = 0
    for net, side, _ in net_loads(path, spef, pin_caps, port_loads):
        lines.append(f"* net {net.name}")
        for first, second, ohms in net.resistors:
            count += 1
            lines.append(f"R{count} {nodes[first]} {nodes[second]} {max(ohms, 1e-3):.6e}")
        for node, farads in list(net.caps.items()) + list(side.items()):
            if farads > 0:
                count += 1
                lines.append(f"C{count} {nodes[node]} 0 {farads:.6e}")
        for first, second, farads in net.bridges:
            if farads > 0:
                count += 1
                lines.append(f"C{count} {nodes[first]} {nodes[second]} {farads:.6e}")

    # cells
    outputs = []
    for index, stage in enumerate(path.stages):
        wiring = {"VDD": "VDD", "VNW": "VNW", "VSS": "VSS",
                  stage.input: nodes[f"{stage.instance}{delimiter}{stage.input}"],
                  stage.output: nodes[f"{stage.instance}{delimiter}{stage.output}"]}
        for pin, value in stage.side.items():
            wiring[pin] = "VDD" if value else "VSS"
            if pin in stage.preset and change is not None:
                wiring[pin] = nodes[f"{stage.instance}{delimiter}{pin}"]
                before, after = (vdd if level else 0.0 for level in (stage.preset[pin], value))
                lines.append(f"VSET_{index}_{pin} {wiring[pin]} 0 PWL(0 {before} {change:.9e} {before} "
                             f"{change + STEP:.9e} {after})")
        missing = [port for port in ports[stage.cell] if port not in wiring]
        if missing:
            raise PathCheckError(f"{stage.instance} ({stage.cell}): port {missing[0]} of the netlist is not wired")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', stage.instance)}_{index} "
                     f"{' '.join(wiring[port] for port in ports[stage.cell])} {stage.cell}")
        outputs.append(wiring[stage.output])

    mid = vdd / 2
    names = ["start_cross", "end_cross", "end_before", "end_after"]
    # the settled level is read one step before the stop, because at the stop itself a rounded time can fall
    # just outside the run and ngspice fails the measure
    lines += [f".tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f".meas tran start_cross when v({nodes[start]})={mid} {path.start_edge}=1 td={since:.9e}",
              f".meas tran end_cross when v({nodes[end]})={mid} {path.end_edge}=1 td={since:.9e}",
              f".meas tran end_before find v({nodes[end]}) at={since:.9e}",
              f".meas tran end_after find v({nodes[end]}) at={stop - step:.9e}"]
    if path.launch:
        lines += [f".meas tran launch_before find v({outputs[0]}) at={since:.9e}",
                  f".meas tran launch_after find v({outputs[0]}) at={stop - step:.9e}"]
        names += ["launch_before", "launch_after"]
    for index, (stage, node) in enumerate(zip(path.stages, outputs)):
        lines.append(f".meas tran stage_{index} when v({node})={mid} {stage.output_edge}=1 td={since:.9e}")
        names.append(f"stage_{index}")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def wrong_level(path, values, vdd):
    """What is wrong with the launching flip-flop or the path's end before and after the timed edge, if anything."""
    checks = []
    if path.launch:
        stage = path.stages[0]
        pin = f"{stage.instance}/{stage.output}"
        data = ", ".join(f"{name} at {level}" for name, level in stage.side.items())
        checks += [("launch_before", pin, stage.output_edge, False,
                    ", so the flip-flop did not start in the state opposite to the one it launches"),
                   ("launch_after", pin, stage.output_edge, True,
                    f", so the flip-flop did not take the launched level ({data}) at the timed clock edge")]
    checks += [("end_before", path.end, path.end_edge, False, ""), ("end_after", path.end, path.end_edge, True, "")]
    for key, pin, edge, after, reason in checks:
        level = vdd if (edge == "rise") == after else 0.0
        if key in values and abs(values[key] - level) > SETTLED * vdd:
            return (f"{pin} is at {values[key]:.4g} V {'after' if after else 'before'} the timed edge, not at "
                    f"{level:g} V{reason}")
    return ""


def simulate(folder, path, spef, corner, netlists, pin_caps, port_loads, edge=STEP, header=None):
    """Simulated arrival in ns, and the arrival at every stage output."""
    text, names = deck(path, spef, corner, netlists, pin_caps, port_loads, edge, header)
    try:
        values = ngspice.run(folder, text, expect=names)
    except ngspice.MeasureFailed as error:
        # a level that is wrong says why the crossing failed
        log = Path(folder) / "ngspice.log"
        printed = dict((match.group(1).lower(), float(match.group(2)))
                       for match in map(ngspice.VALUE.match, log.read_text().splitlines()) if match)
        reason = wrong_level(path, printed, corner.vdd)
        if reason:
            raise PathCheckError(f"{error}: {reason}")
        raise
    reason = wrong_level(path, values, corner.vdd)
    if reason:
        raise PathCheckError(f"{reason}, in {folder}")
    start = values["start_cross"]
    stages = [(values[f"stage_{index}"] - start) * 1e9 for index in range(len(path.stages))]
    return (values["end_cross"] - start) * 1e9, stages


# the comparison

def compare(sta, simulated, limit=LIMIT):
    """Difference of STA from the simulation in percent of the simulation, and whether it is within the limit."""
    if simulated <= 0:
        raise PathCheckError(f"simulated arrival {simulated:g} ns is not positive")
    difference = (sta - simulated) / simulated * 100
    return difference, abs(difference) <= limit


def verdict(rows, errors):
    """0 when every corner is within the limit, 1 on any miss, 2 when any corner could not be checked."""
    if errors:
        return 2
    return 1 if any(not row["passed"] for row in rows) else 0


def port_loads_from_sdc(path):
    """set_load on output ports; a driving cell or input transition is refused, since the source is ideal."""
    loads = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathCheckError(f"{path}: {error.strerror or error}")
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("set_driving_cell", "set_drive", "set_input_transition"):
            raise PathCheckError(f"{path}: {words[0]} is set; the check drives the input with an ideal step")
        if words[0] == "set_load":
            match = re.fullmatch(r"set_load\s+(?:-pin_load\s+)?(\S+)\s+\[get_ports\s+\{?([^{}\[\]]+?)\}?\]\s*",
                                 line.strip())
            if not match:
                raise PathCheckError(f"{path}: cannot read {line.strip()!r}")
            for port in match.group(2).split():
                loads[port] = _number(match.group(1), path) * 1e-12
    return loads


@dataclass
class Setting:
    results: Path
    design: str
    liberty_dir: Path
    netlists: Path
    limit: float = LIMIT
    header: Path = None
    given: tuple = None


def read_block(setting):
    """The routed block's SPEF and output loads."""
    results = setting.results
    for suffix in ("v", "sdc", "spef"):
        if not (results / f"6_final.{suffix}").is_file():
            raise PathCheckError(f"{results / f'6_final.{suffix}'}: no such file")
    spef = read_spef(results / "6_final.spef")
    if spef.design != setting.design:
        raise PathCheckError(f"{results / '6_final.spef'} is of design {spef.design}, not {setting.design}")
    return spef, port_loads_from_sdc(results / "6_final.sdc")


def netlist_files(path, setting):
    """Every cell's extracted netlist, and under signoff its own netlist for the bench's cell."""
    names = {stage.cell for stage in path.stages}
    files = {name: setting.netlists / f"{name}.spice" for name in names}
    if setting.given:
        cell, netlist = setting.given
        if cell not in names:
            raise PathCheckError(f"the worst path has no {cell}, so signoff's netlist {netlist} would not be "
                                 f"simulated")
        files[cell] = netlist
    for name, netlist in sorted(files.items()):
        if not netlist.is_file():
            raise PathCheckError(f"{netlist}: no extracted netlist; signoff extract signoff/erva.toml {name} "
                                 f"writes it")
    return files


def check_corner(corner, setting, spef, port_loads, folder):
    """STA's path and its deck at one corner; returns a callable that simulates it."""
    liberty = setting.liberty_dir / f"erva_{corner.name}.lib"
    if not liberty.is_file():
        raise PathCheckError(f"{liberty}: no such Liberty file")
    path = parse_report(run_sta(folder, setting.results, setting.design, liberty))
    storage = flip_flops(liberty) if path.launch or path.capture_cell else {}
    for index, stage in enumerate(path.stages):
        if index == 0 and path.launch:
            stage.side, stage.preset = launch_levels(stage, storage)
            if path.start_slew * 1e-9 / SLEW_SPAN > STEP:
                path.start_shape, path.start_waveform = driver_waveform(liberty, stage.cell, stage.input_edge,
                                                                        path.start_slew)
        else:
            stage.side = choose_sides(stage)
    if path.capture_cell:
        check_capture(path, storage)
    files = netlist_files(path, setting)
    pin_caps = pin_capacitances(liberty)
    check_loads(path, spef, pin_caps, port_loads)

    def run():
        simulated, stages = simulate(folder / "ngspice", path, spef, corner, files, pin_caps, port_loads,
                                     header=setting.header)
        difference, passed = compare(path.arrival, simulated, setting.limit)
        write_stages(folder / "stages.txt", corner.name, path, stages)
        return dict(corner=corner.name, path=path, simulated=simulated, difference=difference, passed=passed,
                    stages=stages)
    return run


def notes(path):
    """What the deck takes for the path, beside what STA takes."""
    found = list(NOTES)
    if path.launch:
        stage = path.stages[0]
        clock = f"{stage.instance}/{stage.input}"
        shape = (f"{path.start_waveform} at {path.start_slew:g} ns" if path.start_shape else
                 f"a {STEP * 1e12:g} ps step")
        held = ", ".join(f"{pin} at {value}" for pin, value in stage.side.items())
        found += [f"{clock} is driven with {shape} for STA's slew of {path.start_slew:g} ns there on the "
                  f"{path.clock or 'given'} clock, and the arrival counts from its edge",
                  f"{stage.instance} is held with {held} and started in the other state by a clock edge before"]
    else:
        found.append(f"the first input is a {STEP * 1e12:g} ps step, since STA gives an input port without a driving "
                     f"cell a slew of 0")
    if path.capture_cell:
        found.append(f"{path.end} is loaded with its Liberty pin capacitance, and the arrival is STA's data arrival "
                     f"time there")
    return found


def write_stages(target, name, path, simulated):
    Path(target).write_text("\n".join([f"# erva pathcheck at {name}: arrival at every stage output from the start, ns",
                                       stage_table(path, simulated)]) + "\n")


def stage_table(path, simulated):
    lines = [f"{'pin':<16} {'edge':<5} {'cell':<10} {'STA':>12} {'ngspice':>12}"]
    for stage, value in zip(path.stages, simulated):
        lines.append(f"{stage.instance + '/' + stage.output:<16} {stage.output_edge:<5} {stage.cell:<10} "
                     f"{stage.time:>12.4f} {value:>12.4f}")
    return "\n".join(lines)


# under signoff

SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
           "SIGNOFF_NETLIST")


@dataclass
class Bench:
    corner: measure.Corner
    folder: Path
    header: Path
    netlist: Path
    seed: str


def signoff_bench(environment):
    """The corner, folder, header and netlist that signoff sets for one run."""
    missing = [name for name in SIGNOFF if not environment.get(name)]
    if missing:
        raise PathCheckError(f"--bench runs under signoff, and {', '.join(missing)} is not set")
    name = environment["SIGNOFF_CORNER"]
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise PathCheckError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                             f"{environment['SIGNOFF_TEMP']!r} is not a number")
    try:
        liberty = corner_table.get(name)
    except SystemExit as error:
        raise PathCheckError(str(error.code))

    # STA reads the Liberty of the corner's name, so a row moved to another supply or temperature is refused
    given = measure.Corner(name, environment["SIGNOFF_PROCESS"], vdd, temp)
    if (given.process, round(vdd, 6), round(temp, 6)) != (liberty.process, round(liberty.vdd, 6),
                                                           round(liberty.temp, 6)):
        raise PathCheckError(f"signoff runs {name} at {given.process}, {vdd:g} V and {temp:g} C, but its Liberty "
                             f"is of {liberty.process}, {liberty.vdd:g} V and {liberty.temp:g} C")
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for kind, file in (("header", header), ("netlist", netlist)):
        if not file.is_file():
            raise PathCheckError(f"{file}: signoff's {kind} is not there")
    return Bench(given, Path(environment["SIGNOFF_DIR"]), header, netlist, environment.get("SIGNOFF_SEED", ""))


def bench_main(args, environment):
    """One corner or sample under signoff: the figures of the path rows, as 'name = number' lines."""
    try:
        bench = signoff_bench(environment)
        setting = Setting(Path(args.results), args.design, Path(args.liberty_dir), Path(args.netlists),
                          header=bench.header, given=(args.bench, bench.netlist))
        spef, port_loads = read_block(setting)
        row = check_corner(bench.corner, setting, spef, port_loads, bench.folder)()
    except (PathCheckError, ngspice.SimulationError) as error:
        print(f"pathcheck: error: {error}")
        return 2

    path = row["path"]
    sample = f", sample with seed {bench.seed}" if bench.seed else ""
    print(f"pathcheck {args.design} at {bench.corner.name}{sample}: {path.start} {path.start_edge} to {path.end} "
          f"{path.end_edge} through {len(path.stages)} cells, arrival in ns from the start")
    print(stage_table(path, row["stages"]))
    print("\n".join(f"note: {note}" for note in notes(path)))
    print(f"path_sta_ns = {path.arrival:.6g}")
    print(f"path_spice_ns = {row['simulated']:.6g}")
    print(f"path_error_pct = {row['difference']:.4f}")
    return 0


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="erva pathcheck", description=__doc__)
    parser.add_argument("--bench", metavar="CELL", help="one run under signoff, whose $SIGNOFF_NETLIST holds CELL")
    parser.add_argument("--results", default=str(template.ROOT / "build" / "block" / "results" / "erva" / "wake4" /
                                                 "base"), help="folder of 6_final.v, 6_final.sdc and 6_final.spef")
    parser.add_argument("--design", default="wake4")
    parser.add_argument("--corner", action="append", help="Liberty corner; the CI corners when not given")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest difference in percent (default 5)")
    parser.add_argument("--liberty-dir", default=str(template.ROOT / "lib"))
    parser.add_argument("--netlists", default=str(template.ROOT / "build" / "extracted"))
    parser.add_argument("--work", help="folder for the runs (default build/pathcheck)")
    parser.add_argument("--jobs", type=int, help=f"parallel corners (default {MAX_JOBS})")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)

    if args.bench:
        given = [option for option in ("corner", "work", "jobs", "out") if getattr(args, option) is not None]
        if given:
            parser.error(f"--bench takes its corner and folder from signoff, and no --{given[0]}")
        return bench_main(args, dict(os.environ) if environment is None else environment)

    names = args.corner or list(CI_CORNERS)
    work = Path(args.work or template.ROOT / "build" / "pathcheck")
    jobs = MAX_JOBS if args.jobs is None else args.jobs
    setting = Setting(Path(args.results), args.design, Path(args.liberty_dir), Path(args.netlists), args.limit)

    errors, runs = [], []
    try:
        if len(set(names)) != len(names):
            raise PathCheckError("a corner is given twice")
        if not 1 <= jobs <= MAX_JOBS:
            raise PathCheckError(f"--jobs must be 1 to {MAX_JOBS}")
        spef, port_loads = read_block(setting)
    except PathCheckError as error:
        print(f"pathcheck: error: {error}", file=sys.stderr)
        return 2

    for name in names:
        try:
            runs.append((name, check_corner(corner_table.get(name), setting, spef, port_loads, work / name)))
        except PathCheckError as error:
            errors.append(f"{name}: {error}")
        except SystemExit as error:
            errors.append(f"{name}: {error.code}")

    def attempt(item):
        name, run = item
        try:
            return run()
        except (PathCheckError, ngspice.SimulationError) as error:
            return f"{name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(attempt, runs))
    rows = [row for row in done if isinstance(row, dict)]
    errors += [row for row in done if isinstance(row, str)]

    code = verdict(rows, errors)
    table = [f"pathcheck {args.design}: worst max path at each corner, OpenSTA against ngspice, limit {args.limit:g}%",
             f"{'corner':<18} {'path':<28} {'cells':>5} {'STA (ns)':>12} {'ngspice (ns)':>13} {'difference':>11}"]
    for row in rows:
        path = row["path"]
        route = f"{path.start} {path.start_edge} -> {path.end} {path.end_edge}"
        table.append(f"{row['corner']:<18} {route:<28} {len(path.stages):>5} {path.arrival:>12.4f} "
                     f"{row['simulated']:>13.4f} {row['difference']:>+10.2f}%{'' if row['passed'] else '  MISS'}")
    table += [f"note: {note}" for note in dict.fromkeys(note for row in rows for note in notes(row["path"]))]
    print("\n".join(table))
    for error in errors:
        print(f"pathcheck: error: {error}", file=sys.stderr)
    table += [f"pathcheck: error: {error}" for error in errors]
    table.append(f"pathcheck: {['pass', 'FAIL', 'ERROR'][code]}")
    print(table[-1])
    if args.out:
        command = " ".join(["python -m erva pathcheck"] + list(sys.argv[1:] if argv is None else argv))
        Path(args.out).write_text(f"# {command}\n" + "\n".join(table) + "\n")
    return code


if __name__ == "__main__":
    sys.exit(main())
