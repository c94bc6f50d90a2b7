"""ngspice benches of the characteriser: one input edge pair, one DC state, one pin charge."""

from dataclasses import dataclass
from pathlib import Path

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
