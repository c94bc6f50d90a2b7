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
NOTES = (
    "coupling capacitances to other nets are grounded, as OpenSTA's read_spef does without -keep_capacitive_coupling",
    "side inputs are tied to the rail of their non-controlling value, and side sinks are their Liberty pin capacitance",
    f"the first input is a {STEP * 1e12:g} ps step, since STA gives an input port without a driving cell a slew of 0",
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


POINT = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,3})([v^])\s+(\S+)\s+\(([^()]+)\)\s*$")
NET_LINE = re.compile(r"^\s+(\S+)\s+\(net\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
UNIT_LINE = re.compile(r"^\s*(time|capacitance)\s+(\S+)\s*$")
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
        "report_checks -path_delay max -group_path_count 1 -format full -fields {cap input_pin net} -digits 6",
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
    """The worst path of a report_checks -fields {cap input_pin net} report, times in ns and loads in pF."""
    units = dict(match.groups() for match in map(UNIT_LINE.match, text.splitlines()) if match)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise PathCheckError(f"sta report: expected units of 1ns and 1pF, got {units or 'none'}")
    if DONE not in text:
        raise PathCheckError("sta report is cut short")
    start = re.search(r"^Startpoint: (\S+) \((.*)\)$", text, re.M)
    end = re.search(r"^Endpoint: (\S+) \((.*)\)$", text, re.M)
    if not start or not end:
        raise PathCheckError("sta report has no Startpoint or Endpoint line")
    if not start.group(2).startswith("input port") or not end.group(2).startswith("output port"):
        raise PathCheckError(f"worst path runs from {start.group(1)} ({start.group(2)}) to {end.group(1)} "
                             f"({end.group(2)}); only paths from an input port to an output port are rebuilt")

    points, nets, loads, arrival = [], [], {}, None
    for line in text[start.start():].splitlines():
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
        match = POINT.match(line)
        if match:
            numbers = [float(word) for word in match.group(1).split()]
            points.append(dict(edge=EDGES[match.group(2)], pin=match.group(3), kind=match.group(4),
                               time=numbers[-1], cap=numbers[0] if len(numbers) == 3 else None))
            continue
        match = NET_LINE.match(line)
        if match:
            if not points or points[-1]["cap"] is None:
                raise PathCheckError(f"sta report: net {match.group(1)} follows no driving pin")
            nets.append(match.group(1))
            loads[match.group(1)] = points[-1]["cap"] * 1e-12
    if arrival is None:
        raise PathCheckError("sta report has no data arrival time")

    if len(points) < 2 or points[0]["kind"] != "in" or points[-1]["kind"] != "out":
        raise PathCheckError("sta report: the path does not run from an (in) point to an (out) point")
    if points[0]["pin"] != start.group(1) or points[-1]["pin"] != end.group(1):
        raise PathCheckError("sta report: the path's first and last points are not its start and end")
    inner = points[1:-1]
    if len(inner) % 2 or len(nets) != len(inner) // 2 + 1:
        raise PathCheckError("sta report: the path's pins and nets do not pair up into cells")
    stages = []
    for sink, driver in zip(inner[0::2], inner[1::2]):
        instance, _, pin_in = sink["pin"].rpartition("/")
        other, _, pin_out = driver["pin"].rpartition("/")
        if not instance or instance != other or sink["kind"] != driver["kind"]:
            raise PathCheckError(f"sta report: {sink['pin']} and {driver['pin']} are not one cell's arc")
        stages.append(Stage(instance, sink["kind"], pin_in, pin_out, sink["edge"], driver["edge"],
                            driver["time"] - points[0]["time"]))
    if abs(points[-1]["time"] - arrival) > 1e-5:
        raise PathCheckError("sta report: the last point's time is not the data arrival time")
    return TimingPath(points[0]["pin"], points[-1]["pin"], points[0]["edge"], points[-1]["edge"],
                      arrival - points[0]["time"], nets, stages, loads)


# cells, pins and loads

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


def pin_capacitances(liberty):
    """{(cell, pin): {"rise": F, "fall": F}} of every input pin of a Liberty file."""
    try:
        top = parse_liberty(Path(liberty).read_text())
    except OSError as error:
        raise PathCheckError(f"{liberty}: {error.strerror or error}")
    except Exception as error:
        raise PathCheckError(f"{liberty}: cannot parse the Liberty: {type(error).__name__}: {error}")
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


def _net_edges(path):
    return [path.start_edge] + [stage.output_edge for stage in path.stages]


def _sink(path, index, delimiter):
    if index < len(path.stages):
        stage = path.stages[index]
        return f"{stage.instance}{delimiter}{stage.input}"
    return path.end


def _driver(path, index, delimiter):
    if index == 0:
        return path.start
    stage = path.stages[index - 1]
    return f"{stage.instance}{delimiter}{stage.output}"


def net_loads(path, spef, pin_caps, port_loads):
    """For every net of the path: lumped side loads {node: F} and the total that STA should see."""
    found = []
    for index, (name, edge) in enumerate(zip(path.nets, _net_edges(path))):
        if name not in spef.nets:
            raise PathCheckError(f"the SPEF has no net {name}")
        net = spef.nets[name]
        driver, sink = _driver(path, index, spef.delimiter), _sink(path, index, spef.delimiter)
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
            if node == sink:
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
    low, high = (0.0, vdd) if path.start_edge == "rise" else (vdd, 0.0)
    lead = max(edge, path.arrival * 1e-9 / 100)
    stop = lead + edge + WINDOW * path.arrival * 1e-9
    step = stop / POINTS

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
              f"VSTART {nodes[path.start]} 0 PWL(0 {low} {lead:.6e} {low} {lead + edge:.6e} {high})"]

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
                  stage.input: nodes[_sink(path, index, spef.delimiter)],
                  stage.output: nodes[_driver(path, index + 1, spef.delimiter)]}
        wiring.update({pin: "VDD" if value else "VSS" for pin, value in stage.side.items()})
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
              f".meas tran start_cross when v({nodes[path.start]})={mid} {path.start_edge}=1",
              f".meas tran end_cross when v({nodes[path.end]})={mid} {path.end_edge}=1",
              f".meas tran end_before find v({nodes[path.end]}) at={lead / 2:.6e}",
              f".meas tran end_after find v({nodes[path.end]}) at={stop - step:.6e}"]
    for index, (stage, node) in enumerate(zip(path.stages, outputs)):
        lines.append(f".meas tran stage_{index} when v({node})={mid} {stage.output_edge}=1")
        names.append(f"stage_{index}")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def simulate(folder, path, spef, corner, netlists, pin_caps, port_loads, edge=STEP, header=None):
    """Simulated arrival in ns, and the arrival at every stage output."""
    text, names = deck(path, spef, corner, netlists, pin_caps, port_loads, edge, header)
    values = ngspice.run(folder, text, expect=names)
    before, after = (0.0, corner.vdd) if path.end_edge == "rise" else (corner.vdd, 0.0)
    for key, level in (("end_before", before), ("end_after", after)):
        if abs(values[key] - level) > SETTLED * corner.vdd:
            raise PathCheckError(f"{path.end} is at {values[key]:.4g} V {key.replace('end_', '')} the edge, "
                                 f"not at {level:g} V, in {folder}")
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
    for stage in path.stages:
        stage.side = choose_sides(stage)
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
    print("\n".join(f"note: {note}" for note in NOTES))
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
    table += [f"note: {note}" for note in NOTES]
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
