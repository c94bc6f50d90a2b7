"""Minimum functional supply of one cell, by bisection on its extracted netlist."""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from erva import corners, spice, template
from erva.char import cells

KIT = "ihp-sg13g2"
LOWEST = 0.02
HIGHEST = 0.60
STEPS = 12
SETTLED = 0.10
FANOUT = 4
VECTOR_DELAYS = 100
VECTOR_FLOOR = 1e-3
TARGET = 0.25
REFERENCE = "INV_X1"
LOAD = "vmin_load_inv"
SUPPLIES = ("VDD", "VNW", "VSS")

# fanout-of-4 window: grown until both edges settle
FO4_START = 1e-7
FO4_GROWTH = 16
FO4_TRIES = 10
FO4_HINT = 50
FO4_STILL = 0.01
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_SHARE = 0.01

# Gear integration, because the trapezoidal rule rings from point to point over the long steps that
# settled outputs allow. Sub-threshold currents at 0.02 V are femtoamperes, so abstol and chgtol sit
# far below their defaults.
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-16 vntol=1e-7 chgtol=1e-19"
FO4_POINTS = 50
VECTOR_POINTS = 20
HANG_GUARD = 900

# flip-flops: stored values in turn, so that each is followed once by itself and once by the other
STORED = (0, 1, 1, 0, 0, 1)
CLOCK_SHORTEST = 10e-9
CLOCK_STEPS = 12

LOG_FATAL = re.compile(r"error|warning|fail|abort|singular|timestep too small|no convergence|not found|"
                       r"unknown|cannot|can't|no such|unable", re.IGNORECASE)
DONE = "erva_vmin_done"
GMIN_FAILED = re.compile(r"Warning: (Dynamic|True) gmin stepping failed")
HOMOTOPY_DONE = re.compile(r"^Note: (True gmin|Source) stepping completed", re.MULTILINE)


class VminError(Exception):
    """The search could not run: a missing or garbled input, or a failed ngspice run."""


class NotSettled(Exception):
    pass


@dataclass
class Setup:
    corner: str
    header: Path
    init: str
    netlist: Path
    loads: Path
    work: Path


@dataclass
class Reference:
    supply: float
    delay: float
    ramp: float
    half: float


@dataclass
class Trial:
    supply: float
    functional: bool
    reference: Reference
    vector: float
    misses: list = field(default_factory=list)


@dataclass
class Result:
    cell: str
    corner: str
    vmin: float
    bound: int
    fo4: float
    trials: list


# kit and environment

def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise VminError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise VminError(f"{folder}: no cornerMOSlv.lib; is {KIT} installed under {pdk_root}?")
    return folder


def own_init():
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise VminError(f"{kit_folder() / 'osdi'}: no compiled device models")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi)


def signoff_init(environment=os.environ):
    """signoff's own .spiceinit, kept to one thread; ours when signoff gave none.

    Every run folder gets a copy, which ngspice reads in place of the one in SPICE_USERINIT_DIR, so the
    OSDI models are loaded once.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    path = Path(folder) / ".spiceinit" if folder else None
    if path is None or not path.is_file():
        return own_init()
    text = path.read_text()
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", text, re.MULTILINE):
        text = text.rstrip("\n") + "\nset num_threads=1\n"
    return text


def standalone(name, corner_name, netlist, loads, work, root=template.ROOT):
    try:
        corner = corners.get(corner_name)
    except SystemExit as error:
        raise VminError(str(error.code))
    work = Path(work or root / "build" / "vmin" / corner.name / name)
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text("\n".join([
        f"* erva vmin: models and temperature of {corner.name}",
        f".lib {kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        "",
    ]))
    return Setup(corner.name, header, own_init(), Path(netlist or root / "build" / "extracted" / f"{name}.spice"),
                 Path(loads or root / "build" / "extracted" / f"{REFERENCE}.spice"), work)


def from_signoff(netlist, loads, work, environment=os.environ):
    """signoff starts us in the project's root, so the INV_X1 loads are found from there."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_CORNER") if not environment.get(key)]
    if missing:
        raise VminError(f"no --corner and no {missing[0]} in the environment")
    netlist = netlist or environment.get("SIGNOFF_NETLIST")
    work = work or environment.get("SIGNOFF_DIR")
    if not netlist or not work:
        raise VminError("signoff gave no SIGNOFF_NETLIST or SIGNOFF_DIR")
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise VminError(f"{header}: no such header")
    return Setup(environment["SIGNOFF_CORNER"], header, signoff_init(environment), Path(netlist),
                 Path(loads or Path.cwd() / "build" / "extracted" / f"{REFERENCE}.spice"), Path(work))


# netlists

def joined_lines(text):
    return spice.continued_lines(text)


def subckt_ports(path, name):
    try:
        return spice.subckt_ports(path, name)
    except spice.SchematicError as error:
        raise VminError(str(error).replace("no extracted netlist", "no such netlist"))


def check_ports(path, name, ports, expected):
    if sorted(ports) != sorted(expected):
        raise VminError(f"{path}: {name} has ports {' '.join(ports)}, not {' '.join(expected)}")


def write_loads(source, target):
    """A copy of INV_X1 under its own name, so it never clashes with the cell under test."""
    ports = subckt_ports(source, REFERENCE)
    check_ports(source, REFERENCE, ports, ["A", "Y", *SUPPLIES])
    lines = []
    for line in joined_lines(Path(source).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1].lower() == REFERENCE.lower():
            words[1] = LOAD
            line = " ".join(words)
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return ports


def instance(name, ports, nodes, subckt):
    return f"{name} {' '.join(nodes[port] for port in ports)} {subckt}"


# ngspice

def trouble(text):
    """The lines of an ngspice log that void its run.

    A failed gmin stepping is no trouble where a later homotopy then found the operating point.
    """
    bad = [line.strip() for line in text.splitlines() if LOG_FATAL.search(line)]
    if HOMOTOPY_DONE.search(text):
        bad = [line for line in bad if not GMIN_FAILED.fullmatch(line)]
    return bad


def simulate(folder, init, deck):
    """Runs deck.sp in its own folder; any trouble in the log is a VminError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=HANG_GUARD)
    except FileNotFoundError:
        raise VminError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise VminError(f"ngspice hung for {HANG_GUARD} s (log: {log})")
    text = log.read_text(errors="replace")
    bad = trouble(text)
    if bad:
        raise VminError(f"ngspice reports {bad[0]!r} (log: {log})")
    if done.returncode != 0:
        raise VminError(f"ngspice exited {done.returncode} (log: {log})")
    if not any(line.strip() == DONE for line in text.splitlines()):
        raise VminError(f"ngspice stopped before the end of its script (log: {log})")


def read_columns(path):
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise VminError(f"{path}: ngspice wrote no data")
    names = lines[0].split()
    if len(names) < 2 or any(re.fullmatch(r"[-+0-9.eE]+", name) for name in names):
        raise VminError(f"{path}: no header line")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise VminError(f"{path}:{number}: cannot read {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[names[0]]:
        raise VminError(f"{path}: no data")
    return columns


def value_at(times, values, moment):
    # wrdata keeps nine digits, so the stop time may read a little short
    if times[-1] < moment <= times[-1] * (1 + 1e-7):
        return values[-1]
    index = bisect.bisect_left(times, moment)
    if index < len(times) and times[index] == moment:
        return values[index]
    if index == 0 or index == len(times):
        raise VminError(f"no data at {moment:.4g} s")
    left, right = index - 1, index
    share = (moment - times[left]) / (times[right] - times[left])
    return values[left] + share * (values[right] - values[left])


def crossing(times, values, level, start, stop):
    """First time in [start, stop] where the waveform reaches level, linearly interpolated."""
    previous_time, previous = start, value_at(times, values, start)
    if previous == level:
        return start
    for index in range(bisect.bisect_right(times, start), len(times)):
        moment, value = times[index], values[index]
        if moment > stop:
            break
        if (previous - level) * (value - level) <= 0:
            return previous_time + (level - previous) / (value - previous) * (moment - previous_time)
        previous_time, previous = moment, value
    return None


def deck(title, setup, lines, analyses):
    return "\n".join([
        f"* erva vmin: {title}",
        f".include {setup.header.resolve()}",
        f".include {Path(setup.loads).resolve()}",
        *lines,
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *analyses,
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])


def transient(stop, step, data, nodes):
    return [f"tran {step / 10:.6e} {stop:.12e} 0 {step:.6e}",
            f"wrdata {data} {' '.join(f'v({node})' for node in nodes)}"]


# INV_X1 fanout-of-4 delay

def fanout_of_four(setup, supply, folder, half):
    """Delay and output ramp of an INV_X1 stage driving four INV_X1, the slower of both edges.

    The stage is driven by an INV_X1 that also drives three more loads, so its input has a real edge.
    Delays run from 50% to 50% of the supply. The ramp is the 20% to 80% time of the output's swing
    between its DC levels, stretched to the full swing. Returns None where the stage's DC levels do not
    lie on both sides of 50%, since INV_X1 does not switch there and has no delay.
    """
    edge = half * 1e-4
    first, second = edge, edge + half
    stop = second + half
    lines = [f"vsupply vdd 0 {supply:.9g}",
             f"vsource source 0 PWL(0 0 {first:.6e} 0 {first + edge:.6e} {supply:.9g} "
             f"{second:.6e} {supply:.9g} {second + edge:.6e} 0)"]
    ports = ["A", "Y", *SUPPLIES]
    rails = dict(VDD="vdd", VNW="vdd", VSS="0")
    lines.append(instance("xshape", ports, dict(A="source", Y="stage_in", **rails), LOAD))
    lines.append(instance("xstage", ports, dict(A="stage_in", Y="stage_out", **rails), LOAD))
    for index in range(1, FANOUT):
        lines.append(instance(f"xside{index}", ports, dict(A="stage_in", Y=f"side{index}", **rails), LOAD))
    for index in range(1, FANOUT + 1):
        lines.append(instance(f"xload{index}", ports, dict(A="stage_out", Y=f"load{index}", **rails), LOAD))
    nodes = ["stage_in", "stage_out"]
    analyses = [f"dc vsource 0 {supply:.9g} {supply:.9g}",
                f"wrdata fo4_dc.txt {' '.join(f'v({node})' for node in nodes)}",
                *transient(stop, half / FO4_POINTS, "fo4.txt", nodes)]
    simulate(folder, setup.init, deck(f"{REFERENCE} fanout-of-4 at {supply:.5f} V", setup, lines, analyses))
    levels = read_columns(Path(folder) / "fo4_dc.txt")
    if len(levels["v(stage_in)"]) != 2:
        raise VminError(f"{folder / 'fo4_dc.txt'}: not the two DC states of the input")
    low_in, high_in = ({node: levels[f"v({node})"][index] for node in nodes} for index in (0, 1))
    middle = supply / 2
    if not (low_in["stage_in"] > middle > high_in["stage_in"] and low_in["stage_out"] < middle < high_in["stage_out"]):
        return None

    data = read_columns(Path(folder) / "fo4.txt")
    times = data["time"]
    delays, ramps = [], []
    for start, end, before, after in ((first, second, low_in, high_in), (second, stop, high_in, low_in)):
        for node in nodes:
            if abs(value_at(times, data[f"v({node})"], end) - after[node]) > FO4_STILL * supply:
                raise NotSettled(f"{node} has not reached its DC level at the end of a {half:.3g} s half period")
        swing = after["stage_out"] - before["stage_out"]
        marks = []
        for node, level in (("stage_in", middle), ("stage_out", middle),
                            ("stage_out", before["stage_out"] + SLEW_LOW * swing),
                            ("stage_out", before["stage_out"] + SLEW_HIGH * swing)):
            moment = crossing(times, data[f"v({node})"], level, start, end)
            if moment is None:
                raise NotSettled(f"{node} has not crossed {level:.4g} V within a {half:.3g} s half period")
            marks.append(moment)
        delays.append(marks[1] - marks[0])
        ramps.append((marks[3] - marks[2]) / (SLEW_HIGH - SLEW_LOW))
    return Reference(supply, max(delays), max(ramps), half)


# the cell under test

def walk(inputs):
    """Input states from all zeros through every single-input change, in both directions, back to zeros."""
    count = len(inputs)
    unused = {state: list(range(count)) for state in range(2 ** count)}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(state ^ (1 << unused[state].pop(0)))
        else:
            path.append(stack.pop())
    path.reverse()
    return [{pin: (state >> (count - 1 - index)) & 1 for index, pin in enumerate(inputs)} for state in path]


def vectors(cell, setup, ports, supply, folder, vector, ramp):
    """Drives the walk of input states, one vector each, and returns the misses at the vector ends."""
    states = walk(cell.inputs)
    nodes = {"VDD": "vdd", "VNW": "vdd", "VSS": "0"}
    nodes.update({pin: f"in_{pin.lower()}" for pin in cell.inputs})
    nodes.update({pin: f"out_{pin.lower()}" for pin in cell.outputs})
    lines = [f".include {Path(setup.netlist).resolve()}", f"vsupply vdd 0 {supply:.9g}"]
    for pin in cell.inputs:
        points = [(0.0, states[0][pin])]
        for index in range(1, len(states)):
            if states[index][pin] != states[index - 1][pin]:
                points += [(index * vector, states[index - 1][pin]), (index * vector + ramp, states[index][pin])]
        pwl = " ".join(f"{moment:.9e} {level * supply:.9g}" for moment, level in points)
        lines.append(f"vinput_{pin.lower()} {nodes[pin]} 0 PWL({pwl})")
    lines.append(instance("xcell", ports, nodes, cell.name))
    load_ports = ["A", "Y", *SUPPLIES]
    for pin in cell.outputs:
        for index in range(1, FANOUT + 1):
            lines.append(instance(f"xload_{pin.lower()}{index}", load_ports,
                                  dict(A=nodes[pin], Y=f"load_{pin.lower()}{index}", VDD="vdd", VNW="vdd", VSS="0"),
                                  LOAD))
    outputs = [nodes[pin] for pin in cell.outputs]
    analyses = transient(len(states) * vector, vector / VECTOR_POINTS, "vectors.txt", outputs)
    simulate(folder, setup.init, deck(f"{cell.name} at {supply:.5f} V, {len(states)} vectors of {vector:.4g} s",
                                      setup, lines, analyses))
    data = read_columns(Path(folder) / "vectors.txt")
    ends = [{pin: value_at(data["time"], data[f"v({nodes[pin]})"], (index + 1) * vector) for pin in cell.outputs}
            for index in range(len(states))]
    return judge(cell, states, ends, supply)


def judge(cell, states, ends, supply):
    """Misses where an output ends farther than 10% of the supply from the rail its function gives."""
    misses = []
    for index, (state, values) in enumerate(zip(states, ends)):
        for pin in cell.outputs:
            want = cell.evaluate(pin, state) * supply
            if abs(values[pin] - want) > SETTLED * supply:
                inputs = " ".join(f"{name}={level}" for name, level in state.items()) or "no inputs"
                misses.append(f"{pin} ends at {values[pin]:.4g} V in vector {index + 1} ({inputs}), not within "
                              f"{SETTLED:.0%} of {want:g} V")
    return misses


# A flip-flop's latch nodes near its Vmin at ss, -40 C can stall ngspice's step control over phases of
# seconds, and which setting gets past it differs from sample to sample, so they are tried in this order.
STEPPINGS = (("", 1, ".option trtol=1"), ("finer", 5, ".option trtol=1"), ("second_order", 1, ".option maxord=2"),
             ("finest", 25, ".option trtol=1"))


def stepped(folder, setup, lines, stop, phase, data, title):
    """Runs a flip-flop's transient with the first of STEPPINGS that does not stall ("timestep too small"); any
    other trouble, or a stall in every one, is an error. Returns the folder that holds the data."""
    for name, share, option in STEPPINGS:
        run = Path(folder) / name if name else Path(folder)
        try:
            simulate(run, setup.init, deck(title, setup, lines + [option],
                                           transient(stop, phase / VECTOR_POINTS / share, data, ["out_q"])))
            return run
        except VminError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stalled = error
    raise stalled


def flipflop_circuit(cell, setup, ports, supply, clock_points, data_points):
    """The flip-flop on its supply with ideal PWL sources on its clock and data pins, four INV_X1 on Q.

    A flip-flop has two operating points, and near its Vmin the solver finds one only from the hint on Q.
    """
    nodes = {"VDD": "vdd", "VNW": "vdd", "VSS": "0", cell.clock: "in_clock", cell.data: "in_data",
             cell.outputs[0]: "out_q"}
    lines = [f".include {Path(setup.netlist).resolve()}", f"vsupply vdd 0 {supply:.9g}"]
    for name, points in (("clock", clock_points), ("data", data_points)):
        pwl = " ".join(f"{moment:.9e} {value * supply:.9g}" for moment, value in points)
        lines.append(f"vinput_{name} in_{name} 0 PWL({pwl})")
    lines.append(instance("xcell", ports, nodes, cell.name))
    for index in range(1, FANOUT + 1):
        lines.append(instance(f"xload{index}", ["A", "Y", *SUPPLIES],
                              dict(A="out_q", Y=f"load{index}", VDD="vdd", VNW="vdd", VSS="0"), LOAD))
    return lines + [".nodeset v(out_q)=0"]


def phase_ends(folder, data, values, phase):
    """(stored value, phase, Q) at the end of the high and the low phase after each capturing edge."""
    wave = read_columns(Path(folder) / data)
    ends = []
    for index, value in enumerate(values):
        for moment, phase_name in (((2 * index + 2) * phase, "high"), ((2 * index + 3) * phase, "low")):
            ends.append((value, phase_name, value_at(wave["time"], wave["v(out_q)"], moment)))
    return ends


def clocked(cell, setup, ports, supply, folder, phase, ramp):
    """Stores each value of STORED in turn, with equal clock phases; returns the misses.

    D takes the value at the falling edge before its capturing edge and goes to the opposite value in the
    middle of the high phase. Q must show the stored value at the end of the high phase, which a master
    that is open while the clock is high fails, and at the end of the low phase, after D has moved on.
    """
    clock_points, data_points = [(0.0, 0)], [(0.0, STORED[0])]
    level = STORED[0]
    for index, value in enumerate(STORED):
        rise, middle, fall = (2 * index + 1) * phase, (2 * index + 1.5) * phase, (2 * index + 2) * phase
        clock_points += [(rise, 0), (rise + ramp, 1), (fall, 1), (fall + ramp, 0)]
        data_points += [(middle, level), (middle + ramp, 1 - value)]
        level = 1 - value
        if index + 1 < len(STORED) and STORED[index + 1] != level:
            data_points += [(fall, level), (fall + ramp, STORED[index + 1])]
            level = STORED[index + 1]
    lines = flipflop_circuit(cell, setup, ports, supply, clock_points, data_points)
    stop = (2 * len(STORED) + 1) * phase
    folder = stepped(folder, setup, lines, stop, phase, "clocked.txt",
                     f"{cell.name} at {supply:.5f} V, clock phases of {phase:.4g} s")
    return phase_ends(folder, "clocked.txt", STORED, phase)


def constraints(liberty, cell, slew):
    """Setup and hold of a captured 1 and 0 from the Liberty, in s, at one data and clock slew in s."""
    from erva import datasheet
    try:
        library = datasheet.Library(liberty)
        found = {}
        for kind in ("setup", "hold"):
            group, where = datasheet.timing_group(library, cell.name, cell.data, cell.clock, f"{kind}_rising")
            # a captured 1 has D rising for its setup and falling at the end of its hold
            for value, table in ((1, "rise_constraint" if kind == "setup" else "fall_constraint"),
                                 (0, "fall_constraint" if kind == "setup" else "rise_constraint")):
                grid = datasheet.read_grid(datasheet.one_table(group, table, where), library.templates, library.units,
                                           library.units.time, where)
                points = {datasheet.CONSTRAINED: slew * 1e9, datasheet.RELATED: slew * 1e9}
                found[(kind, value)] = datasheet.look_up(grid, points) * 1e-9
    except datasheet.DatasheetError as error:
        raise VminError(str(error))
    return found


def raced(cell, setup, ports, supply, folder, phase, ramp, limits):
    """Four captures at the Liberty's limits: a 1 and a 0 with D arriving its setup time ahead of the edge, then a 1
    and a 0 with D leaving its hold time after it. Returns the ends of the phases as clocked() does."""
    races = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))
    clock_points, data_points, level = [(0.0, 0)], [(0.0, 0)], 0
    for index, (kind, value) in enumerate(races):
        edge = (2 * index + 1) * phase
        clock_points += [(edge - ramp / 2, 0), (edge + ramp / 2, 1), (edge + phase - ramp / 2, 1),
                         (edge + phase + ramp / 2, 0)]
        if kind == "setup":
            moment = edge - limits[(kind, value)]
            data_points += [(moment - ramp / 2, level), (moment + ramp / 2, value)]
        else:
            early = edge - phase / 2
            if level != value:
                data_points += [(early - ramp / 2, level), (early + ramp / 2, value)]
            moment = edge + limits[(kind, value)]
            data_points += [(moment - ramp / 2, value), (moment + ramp / 2, 1 - value)]
            value = 1 - value
        level = value
    times = [moment for moment, _ in data_points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise VminError(f"the Liberty's setup and hold of {cell.name} leave no room for a {ramp:.3g} s data ramp "
                        f"in phases of {phase:.3g} s")
    lines = flipflop_circuit(cell, setup, ports, supply, clock_points, data_points)
    stop = (2 * len(races) + 1) * phase
    folder = stepped(folder, setup, lines, stop, phase, "raced.txt",
                     f"{cell.name} at {supply:.5f} V, setup and hold at the Liberty's limits")
    return phase_ends(folder, "raced.txt", [value for _, value in races], phase)


def clocked_worst(cell, ends, supply):
    """The largest distance of Q from the stored value's rail at the ends of the phases, as a share of supply."""
    if not ends:
        raise VminError("no phase ends to judge")
    return max(abs(level - cell.evaluate(cell.outputs[0], {"IQ": value}) * supply) / supply
               for value, _, level in ends)


def judge_clocked(cell, ends, supply):
    """Misses where Q ends a clock phase farther than 10% of the supply from the stored value's rail."""
    misses = []
    for number, (value, phase_name, level) in enumerate(ends):
        want = cell.evaluate(cell.outputs[0], {"IQ": value, "IQN": 1 - value}) * supply
        if abs(level - want) > SETTLED * supply:
            misses.append(f"{cell.outputs[0]} ends the {phase_name} phase of cycle {number // 2 + 1} at {level:.4g} V "
                          f"with {value} stored, not within {SETTLED:.0%} of {want:g} V")
    return misses


def vector_length(reference):
    """(vector, ramp) in s: 100 FO4 delays and never under 1 ms, with inputs ramped like an FO4 output."""
    if reference is None:
        return VECTOR_FLOOR, VECTOR_FLOOR * RAMP_SHARE
    return max(VECTOR_DELAYS * reference.delay, VECTOR_FLOOR), reference.ramp


# the search

def search(functional, lowest=LOWEST, highest=HIGHEST, steps=STEPS, parallel=True):
    """(supply, bound): the lowest functional supply found, with -1 below lowest and 1 above highest."""
    if parallel:
        with ThreadPoolExecutor(max_workers=2) as pool:
            high, low = pool.map(functional, (highest, lowest))
    else:
        high, low = functional(highest), functional(lowest)
    if not high:
        return highest, 1
    if low:
        return lowest, -1
    failing, passing = lowest, highest
    for _ in range(steps):
        middle = (failing + passing) / 2
        if functional(middle):
            passing = middle
        else:
            failing = middle
    return passing, 0


class Search:
    def __init__(self, cell, setup, log=print):
        self.cell, self.log = cell, log
        self.ports = subckt_ports(setup.netlist, cell.name)
        check_ports(setup.netlist, cell.name, self.ports, cell.ports)
        setup.work.mkdir(parents=True, exist_ok=True)
        self.setup = replace(setup, loads=setup.work / "loads.spice")
        write_loads(setup.loads, self.setup.loads)
        self.references, self.trials = {}, {}

    def reference(self, supply):
        """INV_X1's FO4 at supply, or None where it does not switch; the window starts from the nearest one."""
        known = sorted((found for found in list(self.references.values()) if found),
                       key=lambda found: abs(found.supply - supply))
        half = FO4_HINT * max(known[0].delay, known[0].ramp) if known else FO4_START
        for attempt in range(FO4_TRIES):
            try:
                found = fanout_of_four(self.setup, supply, self.setup.work / f"{supply:.5f}" / f"fo4_{attempt}", half)
            except NotSettled:
                half *= FO4_GROWTH
                continue
            self.references[supply] = found
            return found
        raise VminError(f"{REFERENCE} fanout-of-4 at {supply:.5f} V did not settle in {FO4_TRIES} windows up to "
                        f"{half / FO4_GROWTH:.3g} s")

    def functional(self, supply):
        reference = self.reference(supply)
        vector, ramp = vector_length(reference)
        timing = f"FO4 {reference.delay:.3g} s" if reference else f"{REFERENCE} does not switch"
        if self.cell.sequential:
            misses = judge_clocked(self.cell, clocked(self.cell, self.setup, self.ports, supply,
                                                      self.setup.work / f"{supply:.5f}" / "clocked", vector, ramp),
                                   supply)
        else:
            misses = vectors(self.cell, self.setup, self.ports, supply, self.setup.work / f"{supply:.5f}" / "vectors",
                             vector, ramp)
        trial = Trial(supply, not misses, reference, vector, misses)
        self.trials[supply] = trial
        verdict = "functional" if trial.functional else f"fails, {misses[0]}"
        self.log(f"  {supply:.5f} V: {verdict} ({timing}, vectors of {vector:.3g} s)")
        return trial.functional

    def clock_works(self, supply, phase):
        """Whether the flip-flop keeps STORED with clock phases of phase, its inputs ramped as INV_X1's FO4."""
        reference = self.reference(supply)
        ramp = min(reference.ramp if reference else phase * RAMP_SHARE, phase / 20)
        misses = judge_clocked(self.cell, clocked(self.cell, self.setup, self.ports, supply,
                                                  self.setup.work / f"{supply:.5f}" / f"clock_{phase:.4e}", phase,
                                                  ramp), supply)
        self.log(f"  {supply:.5f} V, phases of {phase:.4g} s: " + ("works" if not misses else f"fails, {misses[0]}"))
        return not misses

    def fastest(self, supply):
        """(clock in Hz, bound) at supply; the bound is 1 where even CLOCK_SHORTEST phases work and -1 where
        VECTOR_FLOOR phases already fail."""
        phase, bound = clock_search(lambda phase: self.clock_works(supply, phase))
        return 0.5 / phase, bound

    def run(self, parallel=True):
        supply, bound = search(self.functional, parallel=parallel)
        trials = [self.trials[key] for key in sorted(self.trials)]
        reference = self.references[supply]
        return Result(self.cell.name, self.setup.corner, supply, bound, reference.delay if reference else None, trials)


def clock_search(works, shortest=CLOCK_SHORTEST, longest=VECTOR_FLOOR, steps=CLOCK_STEPS):
    """(phase, bound): the shortest working phase found by halvings on a log scale between shortest and
    longest; bound 1 where shortest works, -1 where longest fails (phase is then longest)."""
    if works(shortest):
        return shortest, 1
    if not works(longest):
        return longest, -1
    failing, passing = shortest, longest
    for _ in range(steps):
        middle = math.sqrt(failing * passing)
        if works(middle):
            passing = middle
        else:
            failing = middle
    return passing, 0


def find(cell, setup, log=print, parallel=True):
    return Search(cell, setup, log).run(parallel)


# signoff's report

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"(?P<worst>{NUMBER}) \(at most {NUMBER}\) at (?P<corner>[\w.-]+)"
                  rf"(?:; (?P<count>\d+) values? from (?P<least>{NUMBER}) to (?P<greatest>{NUMBER}))?"
                  r"(?:, \d+ outside)?")


@dataclass
class Measured:
    cell: str
    worst: float
    corner: str
    least: float
    count: int


def read_report(path):
    """The Vmin rows of signoff's report.json, one per cell, from the text of their spec items."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise VminError(f"{path}: no such report; signoff run writes it")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise VminError(f"{path}: not JSON: {error}")
    try:
        items = report["checks"]["spec"]["items"]
        if not isinstance(items, list):
            raise TypeError
    except (KeyError, TypeError):
        raise VminError(f"{path}: no spec check with items")
    rows = []
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise VminError(f"{path}: a spec item has no name")
        match = re.fullmatch(r"vmin_(\w+)", item["name"])
        if not match or item["name"].endswith("_stretch"):
            continue
        cell, text = match.group(1), str(item.get("text", ""))
        if item.get("status") not in ("pass", "fail"):
            raise VminError(f"{path}: {item['name']} was not measured ({item.get('status')}): {text}")
        found = ITEM.fullmatch(text)
        if not found:
            raise VminError(f"{path}: cannot read the text of {item['name']}: {text!r}")
        worst = float(found["worst"])
        if found["count"]:
            least, greatest, count = float(found["least"]), float(found["greatest"]), int(found["count"])
            if greatest != worst or least > greatest:
                raise VminError(f"{path}: {item['name']} gives {worst:g} as its worst but values up to {greatest:g}")
        else:
            least, count = worst, 1
        rows.append(Measured(cell, worst, found["corner"], least, count))
    if not rows:
        raise VminError(f"{path}: no vmin_CELL rows in the spec check")
    return rows


def report_main(path, target):
    rows = read_report(path)
    over = [row for row in rows if row.worst > target]
    for row in over:
        spread = f" (least {row.least:.4g} V over {row.count} corners)" if row.count > 1 else ""
        print(f"{row.cell}: Vmin {row.worst:.4g} V at {row.corner}{spread}")
    print(f"vmin: {len(over)} of {len(rows)} cells above {target:g} V at some corner")
    return 1 if over else 0


# command line

def print_result(result):
    if result.bound < 0:
        print(f"vmin: {result.cell} at {result.corner} works at {LOWEST:g} V, so its Vmin is below the search")
    elif result.bound > 0:
        print(f"vmin: {result.cell} at {result.corner} is not functional at {HIGHEST:g} V")
    else:
        print(f"vmin: {result.cell} at {result.corner} is functional from {result.vmin:.4f} V "
              f"({STEPS} steps between {LOWEST:g} V and {HIGHEST:g} V)")
    print(f"vmin = {result.vmin:.4f}")
    print(f"vmin_bound = {result.bound}")
    if result.fo4 is None:
        print(f"vmin: note: {REFERENCE} does not switch at {result.vmin:g} V, so there is no fo4_s")
    else:
        print(f"fo4_s = {result.fo4:.4e}")


def corner_supply(environment=os.environ):
    try:
        return float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise VminError("signoff gave no readable SIGNOFF_VDD")


def command_setup(name, corner, netlist, loads, work):
    """(Setup, supply) of a command: from corners.toml with --corner, else from signoff's environment."""
    if corner:
        return standalone(name, corner, netlist, loads, work), corners.get(corner).vdd
    return from_signoff(netlist, loads, work), corner_supply()


def print_clock(cell, corner, supply, clock, bound):
    if bound > 0:
        print(f"vmin: {cell} at {corner} works with phases of {CLOCK_SHORTEST:g} s at {supply:g} V, so its clock "
              f"limit is above the search")
    elif bound < 0:
        print(f"vmin: {cell} at {corner} fails with phases of {VECTOR_FLOOR:g} s at {supply:g} V")
    else:
        print(f"vmin: {cell} at {corner} works up to {clock:.5g} Hz at {supply:g} V")
    print(f"clock_hz = {clock:.5g}")
    print(f"clock_bound = {bound}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva vmin",
                                     description="Minimum functional supply of one cell, or the cells above a target.")
    parser.add_argument("--cell", help="cell to search")
    parser.add_argument("--netlist", help="the cell's extracted netlist")
    parser.add_argument("--loads", help="the extracted INV_X1 netlist used for the loads and the FO4 delay")
    parser.add_argument("--corner", help="a corner of corners.toml; without it, signoff's SIGNOFF_* environment")
    parser.add_argument("--work", help="folder for the ngspice runs")
    parser.add_argument("--report", help="signoff's report.json, to list the cells above --target")
    parser.add_argument("--target", type=float, default=TARGET, help="Vmin target in V")
    parser.add_argument("--race", type=float, metavar="PHASE",
                        help="only the flip-flop's captures with D at the Liberty's setup and hold, clock phases of "
                             "PHASE s, at the corner's supply")
    parser.add_argument("--liberty", help="the Liberty whose setup and hold --race takes (default lib/erva_CORNER.lib)")
    parser.add_argument("--capture", type=float, metavar="PHASE",
                        help="only the flip-flop sequence at the corner's supply with clock phases of PHASE s")
    args = parser.parse_args(argv)

    try:
        if args.report:
            return report_main(args.report, args.target)
        if not args.cell:
            parser.error("give --cell or --report")
        try:
            cell, root = cells.for_command(args.cell, args.corner)
        except cells.CellError as error:
            raise VminError(f"{args.cell}: {error}")
        if not cell.outputs:
            print(f"vmin: note: {cell.name} is left out, since it has no output to judge (kind {cell.kind})")
            return 0
        if cell.kind not in ("logic", "flipflop"):
            raise VminError(f"{cell.name} is a {cell.kind} cell, which this search does not drive yet")
        setup, supply = command_setup(cell.name, args.corner, args.netlist, args.loads, args.work)
        search_ = Search(cell, setup)
        if args.race:
            if not cell.sequential:
                raise VminError(f"{cell.name} is not a flip-flop, so it has no setup or hold")
            reference = search_.reference(supply)
            ramp = min(reference.ramp if reference else args.race * RAMP_SHARE, args.race / 20)
            liberty = Path(args.liberty or Path.cwd() / "lib" / f"erva_{setup.corner}.lib")
            limits = constraints(liberty, cell, ramp * (SLEW_HIGH - SLEW_LOW))
            ends = raced(cell, search_.setup, search_.ports, supply, search_.setup.work / "race", args.race, ramp,
                         limits)
            worst = clocked_worst(cell, ends, supply)
            shown = ", ".join(f"{kind} of a {value} {limit * 1e6:.4g} us" for (kind, value), limit in limits.items())
            print(f"vmin: {cell.name} at {setup.corner} with D at the Liberty's limits ({shown}) ends a phase at "
                  f"most {worst:.2%} of the supply off the stored value's rail")
            print(f"race_worst = {worst:.6f}")
            return 0
        if args.capture:
            if not cell.sequential:
                raise VminError(f"{cell.name} is not a flip-flop, so it has no capture run")
            reference = search_.reference(supply)
            ramp = min(reference.ramp if reference else args.capture * RAMP_SHARE, args.capture / 20)
            ends = clocked(cell, search_.setup, search_.ports, supply, search_.setup.work / "capture", args.capture, ramp)
            worst = clocked_worst(cell, ends, supply)
            print(f"vmin: {cell.name} at {setup.corner} with clock phases of {args.capture:g} s at {supply:g} V ends "
                  f"a phase at most {worst:.2%} of the supply off the stored value's rail")
            print(f"capture_worst = {worst:.6f}")
            return 0
        print_result(search_.run())
        if cell.sequential:
            clock, bound = search_.fastest(supply)
            print_clock(cell.name, setup.corner, supply, clock, bound)
        return 0
    except VminError as error:
        print(f"vmin: error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
