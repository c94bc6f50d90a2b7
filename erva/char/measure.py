"""ngspice benches of the characteriser: one input edge pair, one DC state, one pin charge, and the flip-flop's runs."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from erva.char import ngspice

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP = SLEW_HIGH - SLEW_LOW
SENSE = 1000.0
PROBE_TRIES = 14


class NotSettled(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def preamble(title, corner, netlist):
    return "\n".join([
        f"* {title} at {corner.name}",
        ngspice.models(corner.process),
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp}",
        # a buffer's output edge can be far faster than its input edge and the step cap; a tight
        # truncation-error and charge tolerance lets ngspice resolve it without a fine step everywhere
        ".option reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=1 chgtol=1e-16",
    ])


def header(cell, corner, netlist):
    return preamble(cell.name, corner, netlist) + f"\nXDUT {' '.join(cell.ports)} {cell.name}"


def supplies(vdd, sense=False):
    if sense:
        return "\n".join([f"VVDD vdd_source 0 {vdd}", f"RVDD vdd_source VDD {SENSE}",
                          f"VVNW vnw_source 0 {vdd}", f"RVNW vnw_source VNW {SENSE}",
                          "VVSS vss_source 0 0", f"RVSS VSS vss_source {SENSE}"])
    return "\n".join([f"VVDD VDD 0 {vdd}", f"VVNW VNW 0 {vdd}", "VVSS VSS 0 0"])


def source(name, node, points):
    pairs = "\n".join(f"+ {time:.9e} {volts:.9g}" for time, volts in points)
    return f"{name} {node} 0 PWL(\n{pairs} )"


def edge_pair(cell, corner, netlist, folder, pin, output, sense, side, slew, load, half, shape):
    """Input rises at t1 and falls at t2; delays, output slews, supply energy and pin charge of both edges.

    sense is the side state's own: positive_unate where the output follows the input, else negative_unate.
    Each input edge is shape's own, stretched so that its 20% to 80% time is the slew.
    """
    vdd = corner.vdd
    length = shape.duration * slew
    if length >= half:
        raise NotSettled(f"{cell.name} {pin}->{output}: the input edge outlasts the half period in {folder}")
    lead = max(length, half / 20)
    t1, t2 = lead, lead + half
    end = t2 + half
    step = max(slew / RAMP, half / 200) / 50
    rises_out = sense == "positive_unate"
    out_first, out_second = ("rise", "fall") if rises_out else ("fall", "rise")
    points = [(0.0, 0.0), *shape.pwl("rise", t1, slew, vdd), *shape.pwl("fall", t2, slew, vdd)]
    lines = [header(cell, corner, netlist), supplies(vdd), source("VIN", pin, points), f"CLOAD {output} 0 {load:.6e}"]
    lines += [f"V{name} {name} 0 {vdd if value else 0}" for name, value in side.items()]
    low, mid, high = SLEW_LOW * vdd, 0.5 * vdd, SLEW_HIGH * vdd
    supply = "(-v(VDD)*i(VVDD)-v(VNW)*i(VVNW))"
    lines += [
        f".tran {step:.6e} {end:.6e} 0 {step:.6e}",
        f".meas tran delay_first trig v({pin}) val={mid} rise=1 targ v({output}) val={mid} {out_first}=1",
        f".meas tran delay_second trig v({pin}) val={mid} fall=1 targ v({output}) val={mid} {out_second}=1",
        transition("slew_first", output, out_first, low, high),
        transition("slew_second", output, out_second, low, high),
        f".meas tran energy_first integ par('{supply}') from={t1:.6e} to={t2:.6e}",
        f".meas tran energy_second integ par('{supply}') from={t2:.6e} to={end:.6e}",
        f".meas tran charge_first integ par('-i(VIN)') from={t1:.6e} to={t2:.6e}",
        f".meas tran charge_second integ par('-i(VIN)') from={t2:.6e} to={end:.6e}",
        f".meas tran half_first integ par('-i(VIN)') from={t1:.6e} to={t1 + shape.midpoint('rise') * slew:.6e}",
        f".meas tran half_second integ par('-i(VIN)') from={t2:.6e} to={t2 + shape.midpoint('fall') * slew:.6e}",
        f".meas tran settle_first find v({output}) at={t2 - (t2 - t1) * 0.02:.6e}",
        f".meas tran settle_second find v({output}) at={end - half * 0.02:.6e}",
        ".end",
    ]
    names = ["delay_first", "delay_second", "slew_first", "slew_second", "energy_first", "energy_second",
             "charge_first", "charge_second", "half_first", "half_second", "settle_first", "settle_second"]
    values = ngspice.run(folder, "\n".join(lines) + "\n", expect=names)
    final_first, final_second = (vdd, 0.0) if rises_out else (0.0, vdd)
    for key, final in (("settle_first", final_first), ("settle_second", final_second)):
        if abs(values[key] - final) > 0.1 * vdd:
            raise NotSettled(f"{cell.name} {pin}->{output}: output not settled within 10% in {folder}")
    # leakage is taken off later from the DC states, since a sampled transient current rings
    energy_first = values["energy_first"]
    energy_second = values["energy_second"]
    switched = load * vdd * vdd
    if rises_out:
        energy_first -= switched
    else:
        energy_second -= switched
    result = {
        "window": half,
        "input_rise": dict(delay=values["delay_first"], slew=values["slew_first"], energy=energy_first,
                           output=out_first, charge=values["charge_first"], half_charge=values["half_first"]),
        "input_fall": dict(delay=values["delay_second"], slew=values["slew_second"], energy=energy_second,
                           output=out_second, charge=-values["charge_second"], half_charge=-values["half_second"]),
    }
    return result


def transition(name, node, direction, low, high):
    if direction == "rise":
        return f".meas tran {name} trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1"
    return f".meas tran {name} trig v({node}) val={high} fall=1 targ v({node}) val={low} fall=1"


def probe(cell, corner, netlist, folder, pin, output, sense, side, slew, load, start, shape):
    """edge_pair with the half period grown fourfold until both edges settle; returns (half, result)."""
    half = start
    last = None
    for attempt in range(PROBE_TRIES):
        try:
            return half, edge_pair(cell, corner, netlist, Path(folder) / f"try{attempt}", pin, output, sense,
                                   side, slew, load, half, shape)
        except (NotSettled, ngspice.MeasureFailed) as error:
            last = error
            half *= 4
    raise ngspice.SimulationError(f"{cell.name} {pin}->{output} never settled at {corner.name}: {last}")


def leakage(cell, corner, netlist, folder, state):
    """Power of one input state at DC from every source, the input drivers' gate current included.

    Every supply is fed through its sense resistor, so a short gives a current and not a singular matrix.
    """
    vdd = corner.vdd
    lines = [header(cell, corner, netlist), supplies(vdd, sense=True)]
    lines += [f"V{name} {name} 0 {vdd if value else 0}" for name, value in state.items()]
    outputs = [f"let out_{output.lower()} = v({output})" for output in cell.outputs]
    lines += [
        ".control",
        "op",
        "let power = " + " + ".join([f"{vdd}*(-i(VVDD))", f"{vdd}*(-i(VVNW))"]
                                    + [f"{vdd}*(-i(V{name}))" for name, value in state.items() if value]),
        *outputs,
        "print power " + " ".join(f"out_{output.lower()}" for output in cell.outputs),
        ".endc",
        ".end",
    ]
    names = ["power"] + [f"out_{output.lower()}" for output in cell.outputs]
    values = ngspice.run(folder, "\n".join(lines) + "\n", expect=names)
    for output in cell.outputs:
        want = cell.evaluate(output, state) * vdd
        if abs(values[f"out_{output.lower()}"] - want) > 0.1 * vdd:
            raise ngspice.SimulationError(f"{cell.name}: {output} is not {cell.evaluate(output, state)} in state {state}")
    return values["power"]


# flip-flops: copies of the cell side by side in one deck, each with its own sources, supplies and load

PUSH_OUT = 0.10
SETTLE_SHARE = 0.1
AGREE = 0.01


class NotAFlipFlop(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class Trial:
    """One copy of the cell: each input's level at the start, its edges as (pin, edge, time of the 50% point, slew), and the load."""
    start: tuple
    edges: tuple
    load: float


@dataclass
class Waves:
    """One trial's output voltage, power from VDD and VNW, and current into each input, over ngspice's time points."""
    time: object
    output: object
    power: object
    current: dict

    def at(self, when, values=None):
        return float(numpy.interp(when, self.time, self.output if values is None else values))

    def integral(self, values, start, stop):
        """Trapezoidal, as ngspice's integ, with both ends interpolated."""
        inside = (self.time > start) & (self.time < stop)
        times = numpy.concatenate(([start], self.time[inside], [stop]))
        samples = numpy.concatenate(([self.at(start, values)], values[inside], [self.at(stop, values)]))
        return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(times)))

    def crossings(self, level, after=0.0):
        """(time, +1 rising or -1 falling) of every crossing of the output through level after a time."""
        above = self.output >= level
        found = numpy.nonzero(above[1:] != above[:-1])[0]
        found = found[self.time[found + 1] > after]
        low, high = self.output[found], self.output[found + 1]
        times = self.time[found] + (level - low) / (high - low) * (self.time[found + 1] - self.time[found])
        return [(float(time), 1 if rising else -1) for time, rising in zip(times, above[found + 1])]


def drive(level, edges, vdd, shape):
    """PWL points of one input from its start level and its edges, each placed by its 50% point.

    Edges add, so two that overlap make the truncated pulse that a real driver would.
    """
    edges = sorted(edges, key=lambda edge: edge[1])
    for edge, _, _ in edges:
        if edge != ("fall" if level else "rise"):
            raise ValueError(f"a {edge} edge where the input is already {'high' if level else 'low'}")
        level = 1 - level
    parts = []
    for edge, middle, slew in edges:
        start = middle - shape.midpoint(edge) * slew
        if start < 0:
            raise ValueError(f"an edge at {middle:.4g} s starts before time 0")
        parts.append((numpy.array(shape.times(edge, slew)) + start, numpy.array(shape.shares) * (1 if edge == "rise" else -1)))
    first = 1 - level if len(edges) % 2 else level
    times = numpy.unique(numpy.concatenate([[0.0]] + [times for times, _ in parts]))
    volts = numpy.full(len(times), float(first))
    for edge_times, shares in parts:
        volts += numpy.interp(times, edge_times, shares, left=0.0, right=shares[-1])
    return [(float(time), float(value) * vdd) for time, value in zip(times, volts)]


def trial_nodes(cell, index):
    nodes = {port: f"{port}_{index}" for port in cell.ports}
    nodes["VSS"] = "0"
    return nodes


def stepped(folder, lines):
    """Runs a deck, and once more under Gear integration where the trapezoidal rule stalls ("timestep too small").

    A flip-flop's quiet edges at typ_1p20V_25C stall the trapezoidal step control on a data source's edge
    in some layouts, and Gear gets past it. The second run's files are copied up, so callers find them in folder.
    """
    try:
        ngspice.run(folder, "\n".join(lines) + "\n")
        return
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    second = Path(folder) / "gear"
    control = lines.index(".control")
    ngspice.run(second, "\n".join(lines[:control] + [".option method=gear"] + lines[control:]) + "\n")
    for path in second.glob("*.txt"):
        shutil.copyfile(path, Path(folder) / path.name)


def side_by_side(cell, corner, netlist, folder, trials, end, most, shape, nodes=False):
    """Run every trial in one deck, ngspice's time step at most most; returns a Waves for each.

    With nodes, the node voltages at the end are written to nodes.txt as .ic lines.
    """
    vdd = corner.vdd
    (output,) = cell.outputs
    lines = [preamble(cell.name, corner, netlist)]
    vectors = []
    for index, trial in enumerate(trials):
        named = trial_nodes(cell, index)
        lines += [f"XDUT{index} {' '.join(named[port] for port in cell.ports)} {cell.name}",
                  f"VVDD{index} {named['VDD']} 0 {vdd}", f"VVNW{index} {named['VNW']} 0 {vdd}",
                  f"CLOAD{index} {named[output]} 0 {trial.load:.6e}"]
        for pin, level in zip(cell.inputs, trial.start):
            points = drive(level, [edge[1:] for edge in trial.edges if edge[0] == pin], vdd, shape)
            lines.append(source(f"V{pin}{index}", named[pin], points))
        vectors += [f"v({named[output]})", f"i(VVDD{index})", f"i(VVNW{index})"] + [f"i(V{pin}{index})" for pin in cell.inputs]
    lines += [".control", "set wr_singlescale", f"tran {most:.6e} {end:.6e} 0 {most:.6e}",
              f"wrdata waves.txt {' '.join(vectors)}", *["wrnodev nodes.txt"] * nodes, ".endc", ".end"]
    stepped(folder, lines)
    try:
        table = numpy.loadtxt(Path(folder) / "waves.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"no readable waves in {folder}: {error}")
    width = 3 + len(cell.inputs)
    if table.shape[1] != 1 + width * len(trials) or len(table) < 2 or table[-1, 0] < 0.999 * end:
        raise ngspice.SimulationError(f"the waves in {folder} are cut short or hold the wrong columns")
    found = []
    for index in range(len(trials)):
        columns = table[:, 1 + width * index:1 + width * (index + 1)]
        found.append(Waves(table[:, 0], columns[:, 0], -vdd * (columns[:, 1] + columns[:, 2]),
                           {pin: -columns[:, 3 + at] for at, pin in enumerate(cell.inputs)}))
    return found


def check_levels(cell, waves, checks, vdd, where):
    """checks: (time, stored value, whether the edge before may change the output, what happened).

    An output that moves to the other rail where it must not, after it was right just before, marks a cell
    that is no edge-triggered flip-flop; anything else that is off is taken as not settled yet.
    """
    (output,) = cell.outputs
    right = True
    for when, stored, may_move, what in checks:
        wanted = cell.evaluate(output, {"IQ": stored}) * vdd
        volts = waves.at(when)
        if abs(volts - wanted) <= SETTLE_SHARE * vdd:
            right = True
            continue
        if right and not may_move and abs(volts - (vdd - wanted)) <= SETTLE_SHARE * vdd:
            raise NotAFlipFlop(f"{cell.name}: {output} moved to {volts:.3g} V after {what}, where it must hold, in {where}")
        raise NotSettled(f"{cell.name}: {output} is {volts:.3g} V after {what}, not within 10% of {wanted:.3g} V, in {where}")


def span(shape, low=0.02, high=0.98):
    """Slews from the low to the high share of the longer edge; an edge's far ends crawl, so a run need not wait for them."""
    return max(numpy.interp(high, shape.shares, getattr(shape, edge)) - numpy.interp(low, shape.shares, getattr(shape, edge))
               for edge in ("rise", "fall"))


def onset(edge, middle, slew, shape):
    """When an edge placed by its 50% point reaches 2% of its swing."""
    return middle - (shape.midpoint(edge) - float(numpy.interp(0.02, shape.shares, getattr(shape, edge)))) * slew


def windows(plan, times, slew, shape, end, longest=numpy.inf):
    """(start, stop) of each edge's energy window, from its 2% point to the next edge's, or longest after it.

    An edge draws charge before its 50% point too, often the other way, so a window cut there would hand that to
    the edge before, and an edge's energy would hang on what comes after it.
    """
    starts = [onset(edge, when, slew, shape) for (_, edge), when in zip(plan, times)]
    return [(start, min(stop, start + longest)) for start, stop in zip(starts, starts[1:] + [end])]


def leads(slews, half, shape):
    """Time of the first 50% point, late enough for the longest edge to start after time 0."""
    return max(shape.midpoint(edge) for edge in ("rise", "fall")) * max(slews) + half / 20


def cycle(cell, corner, netlist, folder, slew, loads, half, shape, window=numpy.inf):
    """Clock-to-output of a captured 1 and a captured 0, one trial for each load.

    The clock captures 0, data rises while the clock is high, the clock falls and captures 1 as it rises; then
    data falls while the clock is high, and the clock falls and captures 0. Every edge has the slew. A capture's
    energy is taken over at most window.
    """
    vdd, clock, data = corner.vdd, cell.clock, cell.data
    start = leads([slew], half, shape)
    times = [start + step * half for step in range(8)]
    plan = [(clock, "rise"), (data, "rise"), (clock, "fall"), (clock, "rise"), (data, "fall"), (clock, "fall"), (clock, "rise")]
    edges = tuple((pin, edge, when, slew) for (pin, edge), when in zip(plan, times))
    trials = [Trial(tuple(0 for _ in cell.inputs), edges, load) for load in loads]
    waves = side_by_side(cell, corner, netlist, folder, trials, times[-1], half / 100, shape)
    spans = windows(plan, times, slew, shape, times[-1])
    energy_spans = windows(plan, times, slew, shape, times[-1], window)
    judged = [(0, True, "the first capture"), (0, False, f"{data} rose while {clock} was high"), (0, False, f"{clock} fell"),
              (1, True, f"{clock} rose to capture 1"), (1, False, f"{data} fell while {clock} was high"), (1, False, f"{clock} fell"),
              (0, True, f"{clock} rose to capture 0")]
    # each level is judged as the next edge begins
    checks = [(stop, *found) for (_, stop), found in zip(spans, judged)]
    results = []
    for trial, wave in zip(trials, waves):
        check_levels(cell, wave, checks, vdd, folder)
        found = {}
        for stored, step in ((1, 3), (0, 6)):
            edge = "rise" if cell.evaluate(cell.outputs[0], {"IQ": stored}) else "fall"
            timing = output_edge(wave, spans[step][0], times[step], edge, vdd)
            start, stop = energy_spans[step]
            energy = wave.integral(wave.power, start, stop) - (trial.load * vdd * vdd if edge == "rise" else 0.0)
            found[stored] = dict(timing, output=edge, energy=energy, window=stop - start, state={clock: 1, data: stored, "IQ": stored})
        results.append(found)
    return results


def settle_cycle(cell, corner, netlist, folder, slew, loads, start, shape):
    """The half periods after which the cycle is settled; returns (half, first, result of cycle).

    The half period grows fourfold until the output is within 10% of its rail at every check (first) and
    each delay is within AGREE of that with a half period sixteen times as long (half). A pass gate of one
    device leaves its node creeping towards the rail for tens of microseconds at 0.4 V, and the
    clock-to-output follows that node, at first so slowly that two runs four times apart can still agree.
    """
    half, first, settled, last = start, None, [], None
    for attempt in range(PROBE_TRIES):
        try:
            found = cycle(cell, corner, netlist, Path(folder) / f"try{attempt}", slew, loads, half, shape)
        except NotSettled as error:
            half, settled, last = 4 * half, [], error
            continue
        first = first or half
        delays = [trial[stored]["delay"] for trial in found for stored in (0, 1)]
        if len(settled) >= 2 and all(abs(now - then) <= AGREE * then for now, then in zip(delays, settled[-2][1])):
            return settled[-2][0], first, found
        settled.append((half, delays))
        last = f"the clock-to-output moved by more than {AGREE:.0%} as the half period grew sixteenfold to {half:.4g} s"
        half *= 4
    raise ngspice.SimulationError(f"{cell.name} never settled at {corner.name}: {last}")


def output_edge(waves, after, middle, edge, vdd):
    """Delay from the clock's 50% point and 20-80% slew, by the output's last crossings after the clock's edge began.

    With a slow clock edge a pass gate on the clock itself can start the output before the clock's 50% point.
    """
    sign = 1 if edge == "rise" else -1
    marks = {}
    for name, share in (("low", SLEW_LOW), ("middle", 0.5), ("high", SLEW_HIGH)):
        found = [time for time, direction in waves.crossings(share * vdd, after) if direction == sign]
        if not found:
            raise NotSettled(f"the output never {edge}s through {share:.0%} after {after:.4g} s")
        marks[name] = found[-1]
    return dict(delay=marks["middle"] - middle, slew=abs(marks["high"] - marks["low"]))


@dataclass(frozen=True)
class Race:
    """A capture of value against one timing limit: setup, hold, or a high or low clock pulse of width offset.

    For setup the data edge leads the clock's rising 50% point by offset; for hold the data leaves value offset
    after it. It passes if the output takes value with its delay at most PUSH_OUT beyond nominal, and keeps it.
    """
    kind: str
    value: int
    offset: float
    data_slew: float
    clock_slew: float
    nominal: float


def races(cell, corner, netlist, folder, entries, load, half, shape):
    """Each race in a trial of its own, the captures side by side; returns whether each passed.

    Every trial first captures the opposite value, then data takes value (for setup, offset ahead of the
    capturing edge; else while the clock is high), and the capturing edge comes at the same time in all.
    """
    vdd, clock, data = corner.vdd, cell.clock, cell.data
    kinds = {"setup", "hold", "high", "low"}
    if not entries or {entry.kind for entry in entries} - kinds:
        raise ValueError(f"races take {', '.join(sorted(kinds))}")
    if any(entry.offset <= 0 for entry in entries if entry.kind in ("high", "low")):
        raise ValueError("a clock pulse must be longer than zero")
    ahead = max([0.0] + [entry.offset for entry in entries if entry.kind in ("setup", "low")])
    behind = max([0.0] + [entry.offset for entry in entries if entry.kind in ("hold", "high")])
    first = leads([slew for entry in entries for slew in (entry.data_slew, entry.clock_slew)], half, shape)
    capture = first + 2 * half + ahead
    end = capture + half + behind
    trials = []
    for entry in entries:
        old, new = ("fall", "rise") if entry.value else ("rise", "fall")
        edges = [(clock, "rise", first, entry.clock_slew)]
        if entry.kind == "setup":
            edges += [(clock, "fall", first + half, entry.clock_slew), (data, new, capture - entry.offset, entry.data_slew)]
        elif entry.kind == "low":
            edges += [(data, new, first + half / 2, entry.data_slew), (clock, "fall", capture - entry.offset, entry.clock_slew)]
        else:
            edges += [(data, new, first + half / 2, entry.data_slew), (clock, "fall", first + half, entry.clock_slew)]
        if entry.kind == "hold":
            if capture + entry.offset < first + half:
                raise ValueError(f"a hold of {entry.offset:.4g} s reaches back past the clock's fall")
            edges.append((data, old, capture + entry.offset, entry.data_slew))
        edges.append((clock, "rise", capture, entry.clock_slew))
        if entry.kind == "high":
            edges.append((clock, "fall", capture + entry.offset, entry.clock_slew))
        start = tuple(1 - entry.value if pin == data else 0 for pin in cell.inputs)
        trials.append(Trial(start, tuple(edges), load))
    waves = side_by_side(cell, corner, netlist, folder, trials, end, half / 50, shape)
    (output,) = cell.outputs
    passed = []
    for entry, wave in zip(entries, waves):
        begins = onset("rise", capture, entry.clock_slew, shape)
        check_levels(cell, wave, [(first + half - 0.02 * half, 1 - entry.value, True, "the first capture"),
                                  (begins, 1 - entry.value, False, f"{data} took {entry.value} ahead of the capturing edge")],
                     vdd, folder)
        wanted = cell.evaluate(output, {"IQ": entry.value})
        kept = abs(wave.at(end) - wanted * vdd) <= SETTLE_SHARE * vdd
        crossed = [time for time, direction in wave.crossings(0.5 * vdd, begins) if direction == (1 if wanted else -1)]
        passed.append(kept and bool(crossed) and crossed[-1] - capture <= (1 + PUSH_OUT) * entry.nominal)
    return passed


def quiet(cell, corner, netlist, folder, slews, load, half, shape, window=numpy.inf):
    """The energy of every input edge that leaves the output alone, over at most window, one trial for each slew,
    and the pins' charge.

    Returns for each slew {(pin, when, edge): energy from the supplies, the state after and the window's length}
    under "energy", and {(pin, edge): charge into the pin up to its 50% point} under "half_charge".
    """
    vdd, clock, data = corner.vdd, cell.clock, cell.data
    first = leads(slews, half, shape)
    times = [first + step * half for step in range(13)]
    plan = [(clock, "rise"), (clock, "fall"), (clock, "rise"), (data, "rise"), (data, "fall"), (clock, "fall"),
            (data, "rise"), (clock, "rise"), (clock, "fall"), (clock, "rise"), (clock, "fall"), (data, "fall")]
    wanted = {1: (clock, f"!{data}&!IQ"), 2: (clock, f"!{data}&!IQ"), 3: (data, clock), 4: (data, clock),
              6: (data, f"!{clock}"), 8: (clock, f"{data}&IQ"), 9: (clock, f"{data}&IQ"), 11: (data, f"!{clock}")}
    charged = {(clock, "fall"): 1, (clock, "rise"): 2, (data, "rise"): 6, (data, "fall"): 11}
    trials = [Trial(tuple(0 for _ in cell.inputs), tuple((pin, edge, when, slew) for (pin, edge), when in zip(plan, times)), load)
              for slew in slews]
    waves = side_by_side(cell, corner, netlist, folder, trials, times[-1], half / 50, shape)
    states, state = [], {clock: 0, data: 0, "IQ": 0}
    for pin, edge in plan:
        state[pin] = int(edge == "rise")
        if pin == clock and edge == "rise":
            state["IQ"] = state[data]
        states.append(dict(state))
    results = []
    for slew, wave in zip(slews, waves):
        spans = windows(plan, times, slew, shape, times[-1])
        # each level is judged as the next edge begins
        check_levels(cell, wave, [(stop, after["IQ"], step in (0, 7), f"{pin} {edge} ({step + 1} of {len(plan)})")
                                  for step, ((pin, edge), after, (_, stop)) in enumerate(zip(plan, states, spans))], vdd, folder)
        energy_spans = windows(plan, times, slew, shape, times[-1], window)
        energy = {(pin, when, plan[step][1]): dict(energy=wave.integral(wave.power, *energy_spans[step]), state=states[step],
                                                   window=energy_spans[step][1] - energy_spans[step][0])
                  for step, (pin, when) in wanted.items()}
        charge = {}
        for (pin, edge), step in charged.items():
            # the edge's crawl from 0 to 2% may reach back into the edge before it
            start = max(times[step] - shape.midpoint(edge) * slew, times[step - 1])
            charge[pin, edge] = abs(wave.integral(wave.current[pin], start, times[step]))
        results.append(dict(energy=energy, half_charge=charge))
    return results


NODE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def stored_leakage(cell, corner, netlist, folder, states, half, shape):
    """Power of each input state with each stored value at DC, from every source, input drivers included.

    A transient run captures each trial's value and sets its inputs; its last node voltages then start a DC
    operating point of every trial, whose power is taken. A transient alone settles too slowly: some states
    still drift by 10% after eight half periods at 1.2 V.
    """
    vdd, clock, data = corner.vdd, cell.clock, cell.data
    first = leads([half / 100], half, shape)
    end = first + 4 * half
    slew = half / 100
    trials = []
    for state in states:
        edges = [(clock, "rise", first, slew)]
        if not state[clock]:
            edges.append((clock, "fall", first + half, slew))
        if state[data] != state["IQ"]:
            edges.append((data, "rise" if state[data] else "fall", first + 2 * half, slew))
        trials.append(Trial(tuple(state["IQ"] if pin == data else 0 for pin in cell.inputs), tuple(edges), 0.0))
    waves = side_by_side(cell, corner, netlist, Path(folder) / "settle", trials, end, half / 20, shape, nodes=True)
    for state, wave in zip(states, waves):
        check_levels(cell, wave, [(first + 2 * half - 0.02 * half, state["IQ"], True, "the capture"),
                                  (end, state["IQ"], False, f"the inputs were set to {state}")], vdd, folder)
    found = NODE.findall((Path(folder) / "settle" / "nodes.txt").read_text())
    (output,) = cell.outputs
    lines = [preamble(f"{cell.name} held states", corner, netlist)]
    prints = []
    for index, state in enumerate(states):
        nodes = trial_nodes(cell, index)
        lines += [f"XDUT{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
                  f"VVDD{index} {nodes['VDD']} 0 {vdd}", f"VVNW{index} {nodes['VNW']} 0 {vdd}"]
        lines += [f"V{pin}{index} {nodes[pin]} 0 {vdd * state[pin]}" for pin in cell.inputs]
        inputs = "".join(f" + {vdd}*(-i(V{pin}{index}))" for pin in cell.inputs if state[pin])
        prints += [f"let power{index} = {vdd}*(-i(VVDD{index})-i(VVNW{index})){inputs}", f"let level{index} = v({nodes[output]})",
                   f"print power{index} level{index}"]
    lines += [f".nodeset v({node})={volts}" for node, volts in found if "." in node or node.lower().startswith(output.lower() + "_")]
    lines += [".control", "op", *prints, ".endc", ".end"]
    names = [f"{kind}{index}" for index in range(len(states)) for kind in ("power", "level")]
    values = ngspice.run(Path(folder) / "hold", "\n".join(lines) + "\n", expect=names)
    for index, state in enumerate(states):
        wanted = cell.evaluate(output, {"IQ": state["IQ"]}) * vdd
        if abs(values[f"level{index}"] - wanted) > SETTLE_SHARE * vdd:
            raise ngspice.SimulationError(f"{cell.name}: the operating point lost the stored {state['IQ']} in state {state}, in {folder}")
    return [values[f"power{index}"] for index in range(len(states))]
