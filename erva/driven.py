"""Setup and hold of a flip-flop with D and CK driven by the library's own cells, against its Liberty."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from erva import datasheet, spice, vmin
from erva.char import cells

# each pin is reached from an ideal ramp of half an FO4 delay through two stages: an INV_X1 that also
# drives three INV_X1 side loads, then the driver named here
DRIVERS = {"INV_X1": ("A", "Y", ""), "NAND2_X1": ("A", "Y", "B")}
SIDE_LOADS = 3
CLOCK_DRIVER = "INV_X1"
CASES = (("INV_X1", "setup", 0), ("INV_X1", "setup", 1), ("INV_X1", "hold", 0), ("INV_X1", "hold", 1),
         ("NAND2_X1", "setup", 0), ("NAND2_X1", "setup", 1), ("NAND2_X1", "hold", 0), ("NAND2_X1", "hold", 1))

# clock phases and the window of the search, in FO4 delays
PHASE_FO4 = 16
SETUP_WINDOW = (-1.0, 4.0)
HOLD_WINDOW = (-2.0, 3.0)
HALVINGS = 10
POINTS = 200
SETTLED = 0.10
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


class DrivenError(Exception):
    """A missing or garbled input, or a run that could not be judged."""


@dataclass
class Run:
    offset: float
    captured: bool
    constraint: float
    d_slew: float
    ck_slew: float
    clock_to_q: float = math.inf


@dataclass
class Case:
    driver: str
    kind: str
    value: int
    needed: float
    bound: int
    liberty: float
    d_slew: float
    ck_slew: float
    d_slew_spice: float
    ck_slew_spice: float
    offset: float = 0.0
    sta_offset: float = 0.0

    @property
    def edge(self):
        return timed_edge(self.kind, self.value)

    @property
    def margin(self):
        return self.liberty - self.needed

    @property
    def sta_margin(self):
        """How far ahead of the least passing source offset STA starts to pass a run, in ns."""
        return (self.sta_offset - self.offset) * 1e9


def timed_edge(kind, value):
    """The D edge that a constraint times: towards the captured value for setup, away from it for hold."""
    return ("rise" if value else "fall") if kind == "setup" else ("fall" if value else "rise")


# Liberty, read as STA reads it

def pin_capacitance(library, cell_name, pin, edge):
    where = f"{library.path}: {cell_name} pin {pin}"
    value = library.pin(cell_name, pin).get(f"{edge}_capacitance")
    if value is None:
        raise DrivenError(f"{where} has no {edge}_capacitance")
    return datasheet.number(value, f"{where} {edge}_capacitance") * library.units.capacitance


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage(library, cell_name, pin, output, edge, slew, load):
    """(delay, slew) in ns of an inverting arc whose output makes edge, read at an input slew and load."""
    if library.sense(cell_name, pin, output) != "negative_unate":
        raise DrivenError(f"{library.path}: {cell_name} {pin} to {output} is not negative unate")
    tables = library.arc(cell_name, pin, output)
    try:
        return (datasheet.interpolate(tables[f"cell_{edge}"], slew, load, below=True),
                datasheet.interpolate(tables[f"{edge}_transition"], slew, load, below=True))
    except datasheet.DatasheetError as error:
        raise DrivenError(str(error))


def propagated(library, driver, flipflop, pin, edge, source_slew):
    """(arrival after the source's 50% point, slew) in ns at the flip-flop's pin, for a pin edge, through the two
    stages of the bench with the loads that STA would see."""
    driver_pin, driver_output, _ = DRIVERS[driver]
    middle = other(edge)
    first_load = (SIDE_LOADS * pin_capacitance(library, "INV_X1", "A", middle)
                  + pin_capacitance(library, driver, driver_pin, middle))
    first_delay, first_slew = stage(library, "INV_X1", "A", "Y", middle, source_slew, first_load)
    second_load = pin_capacitance(library, flipflop, pin, edge)
    second_delay, second_slew = stage(library, driver, driver_pin, driver_output, edge, first_slew, second_load)
    return first_delay + second_delay, second_slew


def liberty_constraint(library, cell, kind, edge, d_slew, ck_slew):
    """The Liberty's setup or hold in ns for a D edge, at the constrained and related slews in ns."""
    try:
        group, where = datasheet.timing_group(library, cell.name, cell.data, cell.clock, f"{kind}_rising")
        grid = datasheet.read_grid(datasheet.one_table(group, f"{edge}_constraint", where), library.templates,
                                   library.units, library.units.time, where)
        return datasheet.look_up(grid, {datasheet.CONSTRAINED: d_slew, datasheet.RELATED: ck_slew})
    except datasheet.DatasheetError as error:
        raise DrivenError(str(error))


def read_library(path, cell):
    try:
        library = datasheet.Library(path)
        for name in ("INV_X1", "NAND2_X1", cell.name):
            library.cell(name)
    except datasheet.DatasheetError as error:
        raise DrivenError(str(error))
    return library


# the bench

def source(name, node, points, supply):
    pwl = " ".join(f"{moment:.9e} {level * supply:.9g}" for moment, level in points)
    return f"v{name} {node} 0 PWL({pwl})"


def chain(prefix, driver, pin_node, rails):
    """Source node {prefix}_src, through an INV_X1 with its side loads and then driver, onto pin_node."""
    driver_pin, driver_output, tied = DRIVERS[driver]
    lines = [f"x{prefix}_first {prefix}_src {prefix}_mid {rails} INV_X1"]
    lines += [f"x{prefix}_side{index} {prefix}_mid {prefix}_side{index} {rails} INV_X1" for index in range(SIDE_LOADS)]
    nodes = {driver_pin: f"{prefix}_mid", driver_output: pin_node, "VDD": "vdd", "VNW": "vdd", "VSS": "0"}
    if tied:
        nodes[tied] = "vdd"
    return lines, nodes


def ramp(start, length, before, after):
    return [(start, before), (start + length, after)]


def stimulus(kind, value, offset, phase, length):
    """(clock points, data points) at the sources, in units of the supply. The clock captures the old value at
    the end of the first phase and the case's value at the end of the third; setup moves D to the value offset
    ahead of the second capturing source edge, and hold moves D away from it offset after that edge."""
    edge = 3 * phase
    clock = [(0.0, 0)] + ramp(phase, length, 0, 1) + ramp(2 * phase, length, 1, 0) + ramp(edge, length, 0, 1)
    if kind == "setup":
        data = [(0.0, 1 - value)] + ramp(edge - offset, length, 1 - value, value)
    else:
        data = [(0.0, 1 - value)] + ramp(1.5 * phase, length, 1 - value, value) + ramp(edge + offset, length, value,
                                                                                      1 - value)
    return clock, data


def bench_deck(title, setup, netlists, cell, ports, driver, supply, clock, data, stop, step):
    rails = "vdd vdd 0"
    lines = [f"* erva driven: {title}", f".include {setup.header.resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    lines += [f"vsupply vdd 0 {supply:.9g}", source("clock", "ck_src", clock, supply),
              source("data", "d_src", data, supply)]
    for prefix, chosen, pin in (("ck", CLOCK_DRIVER, cell.clock), ("d", driver, cell.data)):
        stages, nodes = chain(prefix, chosen, f"{prefix}_pin", rails)
        lines += stages + [vmin.instance(f"x{prefix}_drive", spice.subckt_ports(netlists[chosen], chosen), nodes,
                                         chosen)]
    nodes = {"VDD": "vdd", "VNW": "vdd", "VSS": "0", cell.clock: "ck_pin", cell.data: "d_pin", cell.outputs[0]: "q"}
    lines.append(vmin.instance("xdut", ports, nodes, cell.name))
    lines += [f"xload{index} q load{index} {rails} INV_X1" for index in range(vmin.FANOUT)]
    lines += [".nodeset v(q)=0", vmin.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              *vmin.transient(stop, step, "driven.txt", ["ck_pin", "d_pin", "q"]), f"echo {vmin.DONE}", ".endc",
              ".end", ""]
    return "\n".join(lines)


def slew_of(times, wave, start, stop, rising, supply):
    """The 20% to 80% time of the first edge in [start, stop]."""
    marks = []
    for share in ((SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)):
        moment = vmin.crossing(times, wave, share * supply, start, stop)
        if moment is None:
            return None
        marks.append(moment)
    return marks[1] - marks[0]


def judge(data, kind, value, phase, supply):
    """(captured, constraint in s, D slew, CK slew, clock-to-Q) of one run: the constraint is measured pin to pin
    at 50%, a capture passes when Q ends within 10% of the value's rail and crosses mid-rail once after the edge,
    and clock-to-Q runs from CK's 50% point to Q's last mid-rail crossing."""
    times, ck, d, q = data["time"], data["v(ck_pin)"], data["v(d_pin)"], data["v(q)"]
    middle, edge, stop = supply / 2, 3 * phase, 4 * phase
    first_q = vmin.value_at(times, q, edge)
    if abs(first_q - (1 - value) * supply) > SETTLED * supply:
        raise DrivenError(f"Q is at {first_q:.4g} V before the capturing edge, not at the first value's rail")
    clock_edge = vmin.crossing(times, ck, middle, edge, stop)
    d_start = edge - phase if kind == "setup" else edge - phase / 2
    d_edge = vmin.crossing(times, d, middle, d_start, stop)
    if clock_edge is None or d_edge is None:
        raise DrivenError("CK or D never crosses mid-rail in the window of the capture")
    window = [(time, level - middle) for time, level in zip(times, q) if edge <= time <= stop]
    turns = [index for index in range(1, len(window)) if (window[index - 1][1] < 0) != (window[index][1] < 0)]
    crossings = len(turns)
    clock_to_q = math.inf
    if turns:
        (before, low), (after, high) = window[turns[-1] - 1], window[turns[-1]]
        clock_to_q = before + low / (low - high) * (after - before) - clock_edge
    final = vmin.value_at(times, q, stop)
    captured = abs(final - value * supply) <= SETTLED * supply and crossings == 1
    constraint = clock_edge - d_edge if kind == "setup" else d_edge - clock_edge
    d_rising = timed_edge(kind, value) == "rise"
    d_slew = slew_of(times, d, d_edge - phase / 2, stop, d_rising, supply)
    ck_slew = slew_of(times, ck, edge - phase / 2, stop, True, supply)
    return captured, constraint, d_slew, ck_slew, clock_to_q


class Bench:
    def __init__(self, cell, setup, netlists, library, supply, log=print):
        self.cell, self.setup, self.netlists, self.library, self.supply, self.log = (cell, setup, netlists, library,
                                                                                    supply, log)
        self.ports = vmin.subckt_ports(setup.netlist, cell.name)
        vmin.check_ports(setup.netlist, cell.name, self.ports, cell.ports)
        self.netlists = {**netlists, cell.name: setup.netlist}
        reference = vmin.Search(cell, setup, log=lambda line: None).reference(supply)
        if reference is None:
            raise DrivenError(f"INV_X1 does not switch at {supply:g} V")
        self.fo4 = reference.delay
        self.length = reference.delay / 2
        self.phase = PHASE_FO4 * reference.delay

    def run(self, driver, kind, value, offset, name):
        clock, data = stimulus(kind, value, offset, self.phase, self.length)
        stop = 4 * self.phase
        folder = self.setup.work / name
        deck = bench_deck(f"{self.cell.name} {kind} of a {value}, D from {driver}, offset {offset:.4g} s",
                          self.setup, self.netlists, self.cell, self.ports, driver, self.supply, clock, data, stop,
                          self.phase / POINTS)
        vmin.simulate(folder, self.setup.init, deck)
        captured, constraint, d_slew, ck_slew, clock_to_q = judge(vmin.read_columns(folder / "driven.txt"), kind,
                                                                  value, self.phase, self.supply)
        if d_slew is None or ck_slew is None:
            raise DrivenError(f"{folder}: no full D or CK edge to measure its slew")
        return Run(offset, captured, constraint, d_slew, ck_slew, clock_to_q)

    def case(self, driver, kind, value):
        """The least passing constraint found by bisection on the source offset, with the Liberty's figure at the
        slews that STA propagates from the same sources."""
        low, high = (SETUP_WINDOW if kind == "setup" else HOLD_WINDOW)
        tag = f"{driver}_{kind}_{value}"
        passing = self.run(driver, kind, value, high * self.fo4, f"{tag}/high")
        if not passing.captured:
            raise DrivenError(f"{self.cell.name} fails to capture a {value} with D from {driver} even "
                              f"{high:g} FO4 delays from the edge ({kind})")
        settled = passing.clock_to_q
        failing = self.run(driver, kind, value, low * self.fo4, f"{tag}/low")
        bound = 0
        if failing.captured:
            passing, bound = failing, -1
        else:
            for step in range(HALVINGS):
                trial = self.run(driver, kind, value, (passing.offset + failing.offset) / 2, f"{tag}/{step}")
                if trial.captured:
                    passing = trial
                else:
                    failing = trial

        edge = timed_edge(kind, value)
        source_slew = (SLEW_HIGH - SLEW_LOW) * self.length * 1e9
        d_arrival, d_slew = propagated(self.library, driver, self.cell.name, self.cell.data, edge, source_slew)
        ck_arrival, ck_slew = propagated(self.library, CLOCK_DRIVER, self.cell.name, self.cell.clock, "rise",
                                         source_slew)
        table = liberty_constraint(self.library, self.cell, kind, edge, d_slew, ck_slew)
        # STA passes a setup run once the source offset reaches the constraint plus D's arrival less CK's, and a
        # hold run once it reaches the constraint plus CK's arrival less D's
        lead = d_arrival - ck_arrival if kind == "setup" else ck_arrival - d_arrival
        found = Case(driver, kind, value, passing.constraint * 1e9, bound, table, d_slew, ck_slew,
                     passing.d_slew * 1e9, passing.ck_slew * 1e9, passing.offset, (table + lead) * 1e-9)
        self.log(f"driven: {driver} {edge} D, {kind} of a {value}: needs {found.needed:.4g} ns"
                 f"{' or less' if bound else ''}, the Liberty gives {table:.4g} ns at slews of D {d_slew:.4g} ns and CK "
                 f"{ck_slew:.4g} ns (ngspice {found.d_slew_spice:.4g} and {found.ck_slew_spice:.4g} ns); STA passes "
                 f"source offsets from {found.sta_offset * 1e9:.4g} ns, the least passing is {passing.offset * 1e9:.4g} ns; "
                 f"clock-to-Q there {passing.clock_to_q * 1e9:.4g} ns, {settled * 1e9:.4g} ns with D far from the edge")
        return found


def worst(cases, kind, figure="margin"):
    """The case of a kind with the least margin, pin to pin or, with figure="sta_margin", at the sources."""
    chosen = [case for case in cases if case.kind == kind]
    if not chosen:
        raise DrivenError(f"no {kind} case to judge")
    return min(chosen, key=lambda case: getattr(case, figure))


def print_figures(cases):
    for case in cases:
        print(f"{case.kind}_{case.driver.split('_')[0].lower()}_{case.edge}_needed_ns = {case.needed:.6g}")
        print(f"{case.kind}_{case.driver.split('_')[0].lower()}_{case.edge}_liberty_ns = {case.liberty:.6g}")
    for kind in sorted({case.kind for case in cases}, reverse=True):
        chosen = worst(cases, kind)
        print(f"driven: the least {kind} margin is {chosen.margin:.4g} ns, {chosen.driver} driving a {chosen.edge} D")
        print(f"{kind}_margin_ns = {chosen.margin:.6g}")
        chosen = worst(cases, kind, "sta_margin")
        print(f"driven: the least {kind} margin at the sources is {chosen.sta_margin:.4g} ns, {chosen.driver} driving "
              f"a {chosen.edge} D")
        print(f"{kind}_sta_margin_ns = {chosen.sta_margin:.6g}")


def netlist_paths(root):
    found = {}
    for name in DRIVERS:
        path = Path(root) / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise DrivenError(f"{path}: no netlist of {name}")
        found[name] = path
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva driven",
                                     description="Setup and hold with D and CK driven by INV_X1 and NAND2_X1.")
    parser.add_argument("--cell", required=True, help="the flip-flop")
    parser.add_argument("--netlist", help="its extracted netlist (default: signoff's, or build/extracted)")
    parser.add_argument("--corner", help="a corner of corners.toml; without it, signoff's SIGNOFF_* environment")
    parser.add_argument("--liberty", help="the Liberty to hold it to (default lib/erva_CORNER.lib)")
    parser.add_argument("--work", help="folder for the ngspice runs")
    parser.add_argument("--cases", help="comma-separated DRIVER:KIND:VALUE, for example INV_X1:setup:0")
    args = parser.parse_args(argv)

    try:
        try:
            cell, root = cells.for_command(args.cell, args.corner)
        except cells.CellError as error:
            raise DrivenError(f"{args.cell}: {error}")
        if not cell.sequential:
            raise DrivenError(f"{cell.name} is not a flip-flop")
        setup, supply = vmin.command_setup(cell.name, args.corner, args.netlist, None, args.work)
        library = read_library(Path(args.liberty or root / "lib" / f"erva_{setup.corner}.lib"), cell)
        chosen = CASES
        if args.cases:
            chosen = []
            for text in args.cases.split(","):
                parts = text.split(":")
                if len(parts) != 3 or parts[0] not in DRIVERS or parts[1] not in ("setup", "hold") or parts[2] not in "01":
                    raise DrivenError(f"--cases: cannot read {text!r}")
                chosen.append((parts[0], parts[1], int(parts[2])))
        bench = Bench(cell, setup, netlist_paths(root), library, supply)
        print(f"driven: {cell.name} at {setup.corner}, {supply:g} V, FO4 {bench.fo4 * 1e9:.4g} ns, "
              f"phases of {bench.phase * 1e9:.4g} ns")
        print_figures([bench.case(*case) for case in chosen])
        return 0
    except (DrivenError, vmin.VminError, datasheet.DatasheetError, spice.SchematicError) as error:
        print(f"driven: error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
