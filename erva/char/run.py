"""Characterise the library at one corner: index grids, arcs, pin capacitance, energy and leakage."""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from erva.char import measure, waveform

LOAD_STEPS = (0.5, 2.0, 6.0, 16.0, 40.0)
GRID = 5
REFERENCE = "INV_X1"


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


def characterise(corner, cells, netlists, work, workers=None):
    workers = workers or os.cpu_count() or 1
    work = Path(work)
    reference = next((cell for cell in cells if cell.name == REFERENCE), None)
    if reference is None:
        raise SystemExit(f"char: {REFERENCE} sets the index grids and must be characterised too")
    netlist = {cell.name: Path(netlists) / f"{cell.name}.spice" for cell in cells}
    for cell in cells:
        if cell.kind == "logic" and not netlist[cell.name].is_file():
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

    static = {(cell.name, tuple(sorted(state.items()))): power for (cell, state), power in zip(states, powers)}
    results = {}
    for cell in cells:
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
