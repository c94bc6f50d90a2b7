"""Whether a flip-flop keeps every stored state while VNW moves to reverse bias and back."""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from erva import vmin
from erva.char import cells

STANDBY_VNW = 1.20
RAMP = 61e-6
HOLD = 1.0
HOLD_STEP = 1e-3
AFTER = 1e-3
LIMIT = 0.10
LEVELS = ("low", "high")


class RetentionError(Exception):
    """The check could not run: a missing or garbled input, or a failed ngspice run."""


@dataclass(frozen=True)
class Case:
    value: int
    level: str
    data: int

    @property
    def name(self):
        return f"stored{self.value}_ck{self.level}_d{self.data}"


@dataclass
class Outcome:
    case: Case
    written: bool
    transient: float
    settled: float

    @property
    def worst(self):
        return max(self.transient, self.settled) if self.written else 1.0


def every_case():
    return [Case(value, level, data) for level in LEVELS for value in (0, 1) for data in (0, 1)]


def standby_level(cell_name, root):
    """The clock level that the cell's datasheet names for standby."""
    path = Path(root) / "cells" / cell_name / f"{cell_name}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RetentionError(f"{path}: {error}")
    level = table.get("datasheet", {}).get("standby_clock")
    if level not in LEVELS:
        raise RetentionError(f"{path}: [datasheet] standby_clock must be low or high, not {level!r}")
    return level


# the judgement

def drift(values, stored, supply):
    """Largest move of Q from its stored rail towards the other one, as a share of the supply.

    A stored 1 pushed above VDD by the well's coupling moves away from the other rail, so it counts as 0.
    """
    if not values:
        raise RetentionError("no samples of Q to judge")
    if stored:
        return max(0.0, max(supply - value for value in values) / supply)
    return max(0.0, max(values) / supply)


def worst_of(outcomes, level):
    chosen = [outcome for outcome in outcomes if outcome.case.level == level]
    if not chosen:
        raise RetentionError(f"no case with the clock parked {level}")
    return max(chosen, key=lambda outcome: outcome.worst)


# ngspice

def raw_state(path):
    """Node voltages at the last point of an ASCII raw file, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RetentionError(f"{path}: ngspice wrote no raw file")
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RetentionError(f"{path}: not an ASCII raw file")
    if points < 1:
        raise RetentionError(f"{path}: no points")
    body = " ".join(lines[values_at:]).split()
    if len(body) != points * (count + 1):
        raise RetentionError(f"{path}: {len(body)} numbers for {points} points of {count} variables")
    last = body[-(count + 1):]
    try:
        numbers = [float(word) for word in last[1:]]
    except ValueError:
        raise RetentionError(f"{path}: cannot read the last point")
    if not all(map(math.isfinite, numbers)):
        raise RetentionError(f"{path}: the last point is not finite")
    return dict(zip(names, numbers))


def node_voltages(state):
    """Nodeset entries from a raw file's last point.

    Currents, the time axis and the device models' own internal nodes (n.INSTANCE.nMODEL#NODE), which
    .nodeset can't name, are left out.
    """
    found = {}
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if name == "time" or "#branch" in name or name.startswith("i(") or re.match(r"n\..*#", node):
            continue
        found[node] = value
    if not found:
        raise RetentionError("the raw file holds no node voltages")
    return found


class Bench:
    def __init__(self, cell, setup, supply, hold=HOLD, log=print):
        if not cell.sequential:
            raise RetentionError(f"{cell.name} is not a flip-flop")
        self.cell, self.supply, self.hold, self.log = cell, supply, hold, log
        self.search = vmin.Search(cell, setup, log)
        self.setup, self.ports = self.search.setup, self.search.ports

    def phase(self):
        """(phase, ramp) of the write: 100 INV_X1 fanout-of-4 delays and never under 1 ms, as erva vmin."""
        return vmin.vector_length(self.search.reference(self.supply))

    def circuit(self, case, clock, data, well):
        """The cell on its own supply and VNW, ideal sources on CK and D, four INV_X1 on Q."""
        names = {"VDD": "vdd", "VNW": "vnw", "VSS": "0", self.cell.clock: "in_clock", self.cell.data: "in_data",
                 self.cell.outputs[0]: "out_q"}
        lines = [f".include {Path(self.setup.netlist).resolve()}", f"vsupply vdd 0 {self.supply:.9g}"]
        for name, node, value in (("well", "vnw", well), ("clock", "in_clock", clock), ("data", "in_data", data)):
            if isinstance(value, list):
                points = " ".join(f"{moment:.9e} {level:.9g}" for moment, level in value)
                lines.append(f"v{name} {node} 0 PWL({points})")
            else:
                lines.append(f"v{name} {node} 0 {value:.9g}")
        lines.append(vmin.instance("xcell", self.ports, names, self.cell.name))
        for index in range(1, vmin.FANOUT + 1):
            lines.append(vmin.instance(f"xload{index}", ["A", "Y", *vmin.SUPPLIES],
                                       dict(A="out_q", Y=f"load{index}", VDD="vdd", VNW="vdd", VSS="0"), vmin.LOAD))
        return lines

    def run(self, case, phase, ramp):
        folder = self.setup.work / case.name
        supply, high = self.supply, case.level == "high"
        rise, middle, fall = phase, 1.5 * phase, 2 * phase
        start = 3 * phase
        clock = [(0.0, 0.0), (rise, 0.0), (rise + ramp, supply)]
        if not high:
            clock += [(fall, supply), (fall + ramp, 0.0)]
        data = [(0.0, case.value * supply)]
        if case.data != case.value:
            data += [(middle, case.value * supply), (middle + ramp, case.data * supply)]
        top = start + RAMP + self.hold
        well = [(0.0, supply), (start, supply), (start + RAMP, STANDBY_VNW)]

        # the write, the ramp up and the hold, ending with every node voltage; Q starts opposite the value
        lines = self.circuit(case, clock, data, well) + [f".nodeset v(out_q)={(1 - case.value) * supply:.9g}"]
        analyses = [f"tran {ramp / 10:.6e} {top:.12e} 0 {min(HOLD_STEP, phase / vmin.VECTOR_POINTS):.6e}",
                    "wrdata hold.txt v(out_q)", "set filetype=ascii", "write hold.raw"]
        vmin.simulate(folder / "hold", self.setup.init, vmin.deck(f"{self.cell.name} {case.name}, write and hold",
                                                                 self.setup, lines, analyses))
        wave = vmin.read_columns(folder / "hold" / "hold.txt")
        times, q = wave["time"], wave["v(out_q)"]
        if times[-1] < top * (1 - 1e-7):
            raise RetentionError(f"{folder / 'hold'}: the hold ends at {times[-1]:.6g} s, not {top:.6g} s")
        written = drift([vmin.value_at(times, q, start)], case.value, supply) <= LIMIT
        judged = [value for moment, value in zip(times, q) if moment >= start]
        state = node_voltages(raw_state(folder / "hold" / "hold.raw"))

        # the settled state at reverse bias, and the way back to VDD, both from the end of the hold
        level = supply if high else 0.0
        nodeset = ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(state.items()))
        lines = self.circuit(case, level, case.data * supply, STANDBY_VNW) + [nodeset]
        vmin.simulate(folder / "settled", self.setup.init, vmin.deck(
            f"{self.cell.name} {case.name}, operating point at reverse bias", self.setup, lines,
            ["op", "print v(out_q)"]))
        settled = read_printed(folder / "settled" / "ngspice.log", "v(out_q)")

        back = [(0.0, STANDBY_VNW), (RAMP, supply)]
        initial = ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(state.items())
                                    if node not in ("vdd", "vnw", "in_clock", "in_data"))
        lines = self.circuit(case, level, case.data * supply, back) + [initial]
        stop = RAMP + AFTER
        vmin.simulate(folder / "back", self.setup.init, vmin.deck(
            f"{self.cell.name} {case.name}, VNW back to VDD", self.setup, lines,
            [f"tran {RAMP / 1000:.6e} {stop:.12e} 0 {RAMP / 20:.6e}", "wrdata back.txt v(out_q)"]))
        wave = vmin.read_columns(folder / "back" / "back.txt")
        judged += wave["v(out_q)"]
        outcome = Outcome(case, written, drift(judged, case.value, supply), drift([settled], case.value, supply))
        self.log(f"  {case.name}: " + (f"Q moves {outcome.transient:.2%} of VDD, settles {outcome.settled:.2%} off"
                                      if written else "the write did not set Q"))
        return outcome

    def every(self, cases=None, workers=2):
        phase, ramp = self.phase()
        cases = cases or every_case()
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda case: self.run(case, phase, ramp), cases))


def read_printed(log, name):
    text = Path(log).read_text(errors="replace")
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RetentionError(f"{log}: ngspice printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise RetentionError(f"{log}: cannot read {name} = {match.group(1)}")
    if not math.isfinite(value):
        raise RetentionError(f"{log}: {name} is not finite")
    return value


# command line

def print_outcomes(cell_name, corner, level, outcomes):
    for outcome in outcomes:
        verdict = "holds" if outcome.worst <= LIMIT else "lost"
        print(f"retention: {cell_name} at {corner}, {outcome.case.name}: {verdict}, worst {outcome.worst:.4f} of VDD")
    named = worst_of(outcomes, level)
    other = worst_of(outcomes, "low" if level == "high" else "high")
    print(f"retention: {cell_name} in standby with CK {level}, the level its datasheet names; worst case "
          f"{named.case.name}")
    print(f"retention_worst = {named.worst:.6f}")
    print(f"retention_other = {other.worst:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva retention",
                                     description="Stored states of a flip-flop through standby with VNW raised.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="the cell's extracted netlist")
    parser.add_argument("--loads", help="the extracted INV_X1 netlist for the loads and the write's timing")
    parser.add_argument("--corner", help="a corner of corners.toml; without it, signoff's SIGNOFF_* environment")
    parser.add_argument("--work", help="folder for the ngspice runs")
    parser.add_argument("--hold", type=float, default=HOLD, help="time at reverse bias in s")
    args = parser.parse_args(argv)
    try:
        try:
            cell, root = cells.for_command(args.cell, args.corner)
        except cells.CellError as error:
            raise RetentionError(f"{args.cell}: {error}")
        level = standby_level(cell.name, root)
        setup, supply = vmin.command_setup(cell.name, args.corner, args.netlist, args.loads, args.work)
        outcomes = Bench(cell, setup, supply, args.hold).every()
        print_outcomes(cell.name, setup.corner, level, outcomes)
        return 0
    except (RetentionError, vmin.VminError) as error:
        print(f"retention: error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
