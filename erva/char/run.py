"""Characterise the library at one corner: index grids, arcs, flip-flop timing, pin capacitance, energy and leakage."""

import itertools
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from erva.char import measure, ngspice, waveform

LOAD_STEPS = (0.5, 2.0, 6.0, 16.0, 40.0)
GRID = 5
REFERENCE = "INV_X1"
# constraint and pulse tables take the first, middle and last slew of the grid
CONSTRAINT_POINTS = (0, GRID // 2, GRID - 1)
STEPS = 6
# outward steps double, so ten reach a thousand windows out
WIDEN = 10


def significant(value, digits=3):
    if value == 0:
        return 0.0
    return round(value, digits - 1 - int(math.floor(math.log10(abs(value)))))


def geometric(low, high, count):
    ratio = (high / low) ** (1 / (count - 1))
    return [significant(low * ratio ** index) for index in range(count)]


def slowest(candidates):
    """The side state with the longest delay, which the sign-off takes for an arc with no when."""
    if not candidates:
        raise ValueError("no side state to choose from")
    return max(candidates, key=lambda found: found["delay"])


def side_sense(cell, pin, output, side):
    """positive_unate where the output follows the input in this side state, else negative_unate."""
    return "positive_unate" if cell.evaluate(output, {**side, pin: 1}) else "negative_unate"


def pin_capacitance(edge, vdd):
    """Charge into the pin up to the input's 50% point, over half the swing.

    A receiver's Miller charge comes mostly after its input has passed the trip point, so the charge
    over the whole swing overstates the load that the driver sees up to its own 50% delay.
    """
    return edge["half_charge"] / (0.5 * vdd)


def _probe(job):
    return measure.probe(*job)


def _edge(job):
    return measure.edge_pair(*job)


def _leak(job):
    return measure.leakage(*job)


def _settle(job):
    return measure.settle_cycle(*job)


def _cycle(job):
    return measure.cycle(*job)


def _quiet(job):
    return measure.quiet(*job)


def _stored(job):
    return measure.stored_leakage(*job)


def _limits(job):
    return limits(*job)


def longest(values):
    """The worst of a limit over the stored values: the longest."""
    if not values:
        raise ValueError("no limit to choose from")
    return max(values)


def bisect(trial, windows, steps=STEPS, widen=WIDEN):
    """Bisect several searches side by side; trial([(search, offset)]) tells whether each passes.

    Each search bisects its window. One whose steps all passed, or all failed, then tries that end of the
    window, and if the end agrees the limit lies beyond it: the search steps outward, each step twice as
    far as the one before and at most widen times, and bisects again between its last failing and first
    passing offset. Returns, for each search, the least offset that passed.
    """
    lows, highs = [low for low, _ in windows], [high for _, high in windows]
    known = [{"low": False, "high": False} for _ in windows]

    def halve(searches):
        for _ in range(steps):
            middles = [(index, 0.5 * (lows[index] + highs[index])) for index in searches]
            for (index, middle), passed in zip(middles, trial(middles)):
                if passed:
                    highs[index], known[index]["high"] = middle, True
                else:
                    lows[index], known[index]["low"] = middle, True

    halve(range(len(windows)))
    ends = [(index, highs[index] if not known[index]["high"] else lows[index])
            for index in range(len(windows)) if not (known[index]["high"] and known[index]["low"])]
    # {search: (+1 upward or -1 downward, the farthest offset on the side it has seen so far)}
    outward = {}
    for (index, end), passed in zip(ends, trial(ends) if ends else []):
        if passed != (end == highs[index]):
            outward[index] = (-1 if passed else 1, end)
    reach = {index: windows[index][1] - windows[index][0] for index in outward}
    bracketed = list(outward)
    for _ in range(widen):
        if not outward:
            break
        asked = [(index, farthest + way * reach[index]) for index, (way, farthest) in outward.items()]
        for (index, offset), passed in zip(asked, trial(asked)):
            way, farthest = outward[index]
            if passed == (way > 0):
                lows[index], highs[index] = sorted((farthest, offset))
                del outward[index]
            else:
                outward[index], reach[index] = (way, offset), 2 * reach[index]
    if outward:
        index, (way, farthest) = next(iter(outward.items()))
        raise ngspice.SimulationError(f"search {index} found no limit {'up' if way > 0 else 'down'} to {farthest:.4g} s")
    if bracketed:
        halve(bracketed)
    return highs


def limits(cell, corner, netlist, folder, kinds, data_slew, clock_slew, nominal, load, half, shape):
    """{(kind, stored value): limit} of setup and hold, or of high and low clock pulses, at one pair of slews.

    Every window is set by the clock-to-output delay and the two slews: from minus to plus that reach for setup
    and hold, and from a 32nd of it to twice it for a pulse.
    """
    reach = max(nominal.values()) + data_slew + clock_slew
    searches = [(kind, value) for kind in kinds for value in (0, 1)]
    windows = [(reach / 32, 2 * reach) if kind in ("high", "low") else (-reach, reach) for kind, _ in searches]
    rounds = itertools.count()

    def trial(asked):
        entries = [measure.Race(*searches[index], offset, data_slew, clock_slew, nominal[searches[index][1]])
                   for index, offset in asked]
        return measure.races(cell, corner, netlist, Path(folder) / f"round{next(rounds)}", entries, load, half, shape)

    return dict(zip(searches, bisect(trial, windows)))


def timescale(corner, reference, netlist, work):
    """Half period in which the reference inverter settles with a light load and a sharp edge, and its result."""
    return measure.probe(reference, corner, netlist, Path(work) / "grid" / "scale", "A", "Y", "negative_unate", {},
                         1e-12, 1e-15, 1e-10, waveform.ramp())


def grid(corner, reference, netlist, work, shape, scale):
    """Loads from the reference inverter's input capacitance, slews from its own output slews."""
    folder = Path(work) / "grid"
    half, first = scale
    slew = max(first["input_rise"]["slew"], first["input_fall"]["slew"])
    _, second = measure.probe(reference, corner, netlist, folder / "cap", "A", "Y", "negative_unate", {},
                              slew, 1e-15, half, shape)
    capacitance = 0.5 * (pin_capacitance(second["input_rise"], corner.vdd)
                         + pin_capacitance(second["input_fall"], corner.vdd))
    loads = [significant(capacitance / 1e-15 * step) for step in LOAD_STEPS]
    ends = []
    for name, load in (("light", loads[0]), ("heavy", loads[-1])):
        _, result = measure.probe(reference, corner, netlist, folder / name, "A", "Y", "negative_unate", {},
                                  slew, load * 1e-15, half * max(1.0, load), shape)
        ends.append(max(result["input_rise"]["slew"], result["input_fall"]["slew"]))
    slews = geometric(ends[0] / 2, ends[1] * 1.5, GRID)
    return dict(loads=loads, slews=slews, reference_capacitance=capacitance)


def flipflop(pool, cell, corner, netlist, work, slews, loads, shape):
    """Clock-to-output, setup, hold, pulse widths, energies, pin capacitance and leakage of one flip-flop."""
    # captures at the slowest slew, lightest and heaviest load set the half period of every run, and the energy
    # window: the half period in which the output settles, which a creeping node can leave far shorter
    half, window, _ = pool.submit(_settle, (cell, corner, netlist, work / "probe", slews[-1], [loads[0] * 1e-15, loads[-1] * 1e-15],
                                            4 * slews[-1] * measure.span(shape), shape)).result()
    half, window = 1.5 * half, 1.5 * window
    states = list(cell.states())
    jobs = [(cell, corner, netlist, work / f"cycle_s{i}", slew, [load * 1e-15 for load in loads], half, shape, window)
            for i, slew in enumerate(slews)]
    cycles = pool.map(_cycle, jobs)
    quiet = pool.submit(_quiet, (cell, corner, netlist, work / "quiet", slews, loads[0] * 1e-15, half, shape, window))
    stored = pool.submit(_stored, (cell, corner, netlist, work / "leakage", states, half, shape))
    cycles, quiet, powers = list(cycles), quiet.result(), stored.result()
    static = {tuple(sorted(state.items())): power for state, power in zip(states, powers)}

    # each window leaks as the state after its edge
    def less_leakage(found):
        return found["energy"] - static[tuple(sorted(found["state"].items()))] * found["window"]

    clock_to_output = {}
    for stored_value in (1, 0):
        edge = cycles[0][0][stored_value]["output"]
        rows = {key: [[cycles[i][j][stored_value][key] for j in range(GRID)] for i in range(GRID)] for key in ("delay", "slew")}
        rows["energy"] = [[less_leakage(found[stored_value]) for found in cycles[i]] for i in range(GRID)]
        clock_to_output[edge] = rows

    energies = {}
    for pin, when, edge in quiet[0]["energy"]:
        energies.setdefault((pin, when), {})[edge] = [less_leakage(found["energy"][pin, when, edge]) for found in quiet]
    middle = quiet[GRID // 2]["half_charge"]
    pins = {pin: {edge: pin_capacitance(dict(half_charge=middle[pin, edge]), corner.vdd) for edge in ("rise", "fall")}
            for pin in cell.inputs}

    # constraint searches start from the clock-to-output delay at the lightest load
    points = [slews[i] for i in CONSTRAINT_POINTS]
    nominal = {i: {value: cycles[i][0][value]["delay"] for value in (0, 1)} for i in CONSTRAINT_POINTS}
    jobs = [(cell, corner, netlist, work / f"limits_d{i}_c{j}", ("setup", "hold"), slews[i], slews[j], nominal[j],
             loads[0] * 1e-15, half, shape) for i in CONSTRAINT_POINTS for j in CONSTRAINT_POINTS]
    jobs += [(cell, corner, netlist, work / f"pulse_c{j}", ("high", "low"), slews[j], slews[j], nominal[j],
              loads[0] * 1e-15, half, shape) for j in CONSTRAINT_POINTS]
    found = list(pool.map(_limits, jobs))
    pairs, pulses = found[:len(points) ** 2], found[len(points) ** 2:]
    # a rising data edge is the setup of a 1 and the end of the hold of a 0
    constraints = {}
    for kind, rise, fall in (("setup", 1, 0), ("hold", 0, 1)):
        constraints[kind] = {edge: [[pairs[i * len(points) + j][kind, value] for j in range(len(points))] for i in range(len(points))]
                             for edge, value in (("rise", rise), ("fall", fall))}
    pulse = {kind: [longest([widths[kind, value] for value in (0, 1)]) for widths in pulses] for kind in ("high", "low")}
    return dict(cell=cell, arcs=[], pins=pins, leakage=list(zip(states, powers)), half=half, clock_to_output=clock_to_output,
                energies=energies, constraint_slews=points, constraints=constraints, pulse=pulse)


def characterise(corner, cells, netlists, work, workers=None):
    workers = workers or os.cpu_count() or 1
    work = Path(work)
    reference = next((cell for cell in cells if cell.name == REFERENCE), None)
    if reference is None:
        raise SystemExit(f"char: {REFERENCE} sets the index grids and must be characterised too")
    netlist = {cell.name: Path(netlists) / f"{cell.name}.spice" for cell in cells}
    for cell in cells:
        if cell.kind in ("logic", "flipflop") and not netlist[cell.name].is_file():
            raise SystemExit(f"char: no extracted netlist {netlist[cell.name]}; run signoff extract first")
    scale = timescale(corner, reference, netlist[REFERENCE], work)
    # a chain of six stages, each loaded fourfold, settles in roughly 16 times the light-load half period
    shape = waveform.driver_edge(corner, netlist[REFERENCE], work / "waveform", start=16 * scale[0])
    table = grid(corner, reference, netlist[REFERENCE], work, shape, scale)
    slews, loads = table["slews"], table["loads"]

    # one probe per arc and side state at the slowest grid point sets its half period
    arcs = [(cell, pin, output, sense, index, side)
            for cell in cells if cell.kind == "logic"
            for pin, output, sense, sides in cell.arcs()
            for index, side in enumerate(sides)]
    probes = [(cell, corner, netlist[cell.name], work / cell.name / f"{pin}_{output}_{index}" / "probe", pin, output,
               side_sense(cell, pin, output, side), side, slews[-1], loads[-1] * 1e-15, 4 * slews[-1] * shape.duration, shape)
              for cell, pin, output, sense, index, side in arcs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        halves = [half * 1.5 for half, _ in pool.map(_probe, probes)]
        jobs, keys = [], []
        for (cell, pin, output, sense, index, side), half in zip(arcs, halves):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    folder = work / cell.name / f"{pin}_{output}_{index}" / f"s{i}_l{j}"
                    jobs.append((cell, corner, netlist[cell.name], folder, pin, output, side_sense(cell, pin, output, side),
                                 side, slew, load * 1e-15, half, shape))
                    keys.append((cell.name, pin, output, index, i, j))
        edges = dict(zip(keys, pool.map(_edge, jobs)))
        states = [(cell, state) for cell in cells if cell.kind == "logic" for state in cell.states()]
        leak_jobs = [(cell, corner, netlist[cell.name],
                      work / cell.name / ("leak_" + "".join(f"{k}{v}" for k, v in state.items())), state)
                     for cell, state in states]
        powers = list(pool.map(_leak, leak_jobs))
        flops = {cell.name: flipflop(pool, cell, corner, netlist[cell.name], work / cell.name, slews, loads, shape)
                 for cell in cells if cell.sequential}

    static = {(cell.name, tuple(sorted(state.items()))): power for (cell, state), power in zip(states, powers)}
    results = dict(flops)
    for cell in cells:
        if cell.sequential:
            continue
        entry = dict(cell=cell, arcs=[], pins={}, leakage=[])
        for pin, output, sense, sides in (cell.arcs() if cell.kind == "logic" else []):
            arc = dict(pin=pin, output=output, sense=sense)
            # each output edge takes the slowest side state and input edge that make it
            for output_edge in ("rise", "fall"):
                worst = {}
                for i in range(GRID):
                    for j in range(GRID):
                        candidates = []
                        for index, side in enumerate(sides):
                            run_result = edges[(cell.name, pin, output, index, i, j)]
                            low = static[(cell.name, tuple(sorted({**side, pin: 0}.items())))]
                            high = static[(cell.name, tuple(sorted({**side, pin: 1}.items())))]
                            for edge in ("input_rise", "input_fall"):
                                if run_result[edge]["output"] != output_edge:
                                    continue
                                found = dict(run_result[edge])
                                found["energy"] -= 0.5 * (low + high) * run_result["window"]
                                candidates.append(found)
                        worst[(i, j)] = slowest(candidates)
                arc[output_edge] = dict(
                    delay=[[worst[(i, j)]["delay"] for j in range(GRID)] for i in range(GRID)],
                    slew=[[worst[(i, j)]["slew"] for j in range(GRID)] for i in range(GRID)],
                    energy=[[worst[(i, j)]["energy"] for j in range(GRID)] for i in range(GRID)])
            entry["arcs"].append(arc)
            if pin not in entry["pins"]:
                middle = edges[(cell.name, pin, output, 0, GRID // 2, GRID // 2)]
                entry["pins"][pin] = dict(rise=pin_capacitance(middle["input_rise"], corner.vdd),
                                          fall=pin_capacitance(middle["input_fall"], corner.vdd))
        for (owner, state), power in zip(states, powers):
            if owner is cell:
                entry["leakage"].append((state, power))
        results[cell.name] = entry
    return dict(corner=corner, slews=slews, loads=loads, shape=shape, cells=results)
