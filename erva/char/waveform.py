"""Input edge of the characteriser: the output edge of a fanout-of-4 INV_X1 chain, normalised."""

import math
from dataclasses import dataclass
from pathlib import Path

from erva.char import measure, ngspice

SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0)
# the edge's own ends never arrive, so shares 0 and 1 stand for these
ENDS = (0.005, 0.995)
DRIVER = "INV_X1"
FANOUT = 4
STAGES = 6
SAMPLED = 4
STEPS = 4000
TRIES = 14
SETTLED = 1e-3
TOLERANCE = 1e-4


class WaveformError(ValueError):
    pass


def check(shares, times, name="shape"):
    """Refuse a shape that could not be scaled to a slew: it must run from share 0 to 1 through 20% and 80%."""
    shares, times = list(shares), list(times)
    if len(shares) < 3 or len(shares) != len(times):
        raise WaveformError(f"{name}: {len(shares)} shares against {len(times)} times")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in shares + times):
        raise WaveformError(f"{name}: a share or time is not a finite number")
    if shares[0] != 0 or shares[-1] != 1:
        raise WaveformError(f"{name}: shares run from {shares[0]} to {shares[-1]}, not from 0 to 1")
    if any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise WaveformError(f"{name}: shares are not rising")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{name}: times are not rising")
    if abs(times[0]) > TOLERANCE:
        raise WaveformError(f"{name}: starts at {times[0]}, not at 0")
    width = span(shares, times, name)
    if abs(width - 1) > TOLERANCE:
        raise WaveformError(f"{name}: the 20-80% span is {width:.6g}, not 1")


def span(shares, times, name="shape"):
    found = []
    for mark in (measure.SLEW_LOW, measure.SLEW_HIGH):
        at = [time for share, time in zip(shares, times) if abs(share - mark) < 1e-9]
        if not at:
            raise WaveformError(f"{name}: no point at share {mark}")
        found.append(at[0])
    return found[1] - found[0]


def normalise(shares, times, name="edge"):
    """Times from share 0 on, in units of the edge's own 20-80% span."""
    times = [float(time) for time in times]
    if len(times) != len(shares):
        raise WaveformError(f"{name}: {len(shares)} shares against {len(times)} times")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{name}: times are not rising")
    width = span(shares, times, name)
    return tuple((time - times[0]) / width for time in times)


@dataclass(frozen=True)
class Shape:
    """Share of the swing made against time in slews; a falling edge's share is 1 - v/vdd."""
    shares: tuple
    rise: tuple
    fall: tuple

    def __post_init__(self):
        check(self.shares, self.rise, "rise shape")
        check(self.shares, self.fall, "fall shape")

    @property
    def duration(self):
        """The longer edge's length, in slews."""
        return max(self.rise[-1], self.fall[-1])

    def times(self, edge, slew):
        return [time * slew for time in getattr(self, edge)]

    def midpoint(self, edge):
        """When the edge crosses half the swing, in slews from its start."""
        times = getattr(self, edge)
        for index in range(1, len(self.shares)):
            if self.shares[index] >= 0.5:
                low, high = self.shares[index - 1], self.shares[index]
                return times[index - 1] + (0.5 - low) / (high - low) * (times[index] - times[index - 1])
        raise WaveformError(f"{edge} shape never reaches half the swing")

    def pwl(self, edge, start, slew, vdd):
        levels = [share if edge == "rise" else 1 - share for share in self.shares]
        return [(start + time, level * vdd) for time, level in zip(self.times(edge, slew), levels)]


def ramp():
    """A straight ramp whose 20-80% time is one slew."""
    times = (0.0, 1 / 3, 4 / 3, 5 / 3)
    return Shape((0.0, 0.2, 0.8, 1.0), times, times)


def chain(corner, netlist, folder, half):
    """A chain of INV_X1, each stage loaded by the next and FANOUT - 1 more, the last by FANOUT, every side
    stage by FANOUT of its own.

    The input is a straight ramp of half / 100 that rises at t1 and falls half a period later. Returns per stage
    and output edge the 50% delay and 20-80% slew, and the times at which the SAMPLED stage's output makes each share.
    """
    vdd = corner.vdd
    t1 = half / 20
    t2, end = t1 + half, t1 + 2 * half
    quick = half / 100
    points = [(0.0, 0.0), (t1, 0.0), (t1 + quick, vdd), (t2, vdd), (t2 + quick, 0.0)]
    lines = [measure.preamble(f"fanout-of-{FANOUT} chain of {STAGES} {DRIVER}", corner, netlist),
             measure.supplies(vdd), measure.source("VIN", "n0", points)]
    for stage in range(1, STAGES + 1):
        lines.append(f"X{stage} n{stage - 1} n{stage} VDD VNW VSS {DRIVER}")
        for load in range(FANOUT - 1 if stage < STAGES else FANOUT):
            lines.append(f"XL{stage}_{load} n{stage} side{stage}_{load} VDD VNW VSS {DRIVER}")
            # a side stage switches as slowly as the chain's own, so it carries a fanout of its own
            lines += [f"XF{stage}_{load}_{far} side{stage}_{load} far{stage}_{load}_{far} VDD VNW VSS {DRIVER}"
                      for far in range(FANOUT)]

    step = end / STEPS
    low, mid, high = measure.SLEW_LOW * vdd, 0.5 * vdd, measure.SLEW_HIGH * vdd
    lines.append(f".tran {step:.6e} {end:.6e} 0 {step:.6e}")
    names = []
    for stage in range(1, STAGES + 1):
        for output, before in (("rise", "fall"), ("fall", "rise")):
            lines.append(f".meas tran delay_{stage}_{output} trig v(n{stage - 1}) val={mid} {before}=1 "
                         f"targ v(n{stage}) val={mid} {output}=1")
            lines.append(measure.transition(f"slew_{stage}_{output}", f"n{stage}", output, low, high))
            names += [f"delay_{stage}_{output}", f"slew_{stage}_{output}"]
        lines.append(f".meas tran settle_{stage}_first find v(n{stage}) at={t2:.6e}")
        lines.append(f".meas tran settle_{stage}_second find v(n{stage}) at={end - step:.6e}")
        names += [f"settle_{stage}_first", f"settle_{stage}_second"]
    for index, share in enumerate(SHARES):
        level = ENDS[0] if index == 0 else ENDS[1] if index == len(SHARES) - 1 else share
        lines.append(f".meas tran rise_{index} when v(n{SAMPLED})={level * vdd:.9g} rise=1")
        lines.append(f".meas tran fall_{index} when v(n{SAMPLED})={(1 - level) * vdd:.9g} fall=1")
        names += [f"rise_{index}", f"fall_{index}"]
    lines.append(".end")
    values = ngspice.run(folder, "\n".join(lines) + "\n", expect=names)

    for stage in range(1, STAGES + 1):
        first = vdd if stage % 2 == 0 else 0.0
        for key, final in (("first", first), ("second", vdd - first)):
            if abs(values[f"settle_{stage}_{key}"] - final) > SETTLED * vdd:
                raise measure.NotSettled(f"chain in {folder}: stage {stage} not settled within {SETTLED:.1%}")
    edges = ("rise", "fall")
    return dict(
        half=half,
        delay={stage: {edge: values[f"delay_{stage}_{edge}"] for edge in edges} for stage in range(1, STAGES + 1)},
        slew={stage: {edge: values[f"slew_{stage}_{edge}"] for edge in edges} for stage in range(1, STAGES + 1)},
        samples={edge: [values[f"{edge}_{index}"] for index in range(len(SHARES))] for edge in edges})


def settled_chain(corner, netlist, folder, start):
    """chain with the half period grown fourfold until every stage settles."""
    half = start
    last = None
    for attempt in range(TRIES):
        try:
            return chain(corner, netlist, Path(folder) / f"try{attempt}", half)
        except (measure.NotSettled, ngspice.MeasureFailed) as error:
            last = error
            half *= 4
    raise ngspice.SimulationError(f"{DRIVER} chain never settled at {corner.name}: {last}")


def driver_edge(corner, netlist, folder, start=1e-10):
    """The rise and fall shape at the output of the chain's fourth stage, started by a straight ramp."""
    samples = settled_chain(corner, netlist, folder, start)["samples"]
    return Shape(SHARES, normalise(SHARES, samples["rise"], "rising edge"), normalise(SHARES, samples["fall"], "falling edge"))


def from_liberty(library, name):
    """(shares, times in slews) of a normalized_driver_waveform group; every row must hold a good shape."""
    for group in library.get_groups("normalized_driver_waveform"):
        if str(group["driver_waveform_name"]).strip('"') != name:
            continue
        try:
            shares = [float(value) for value in group.get_array("index_2")[0]]
            rows = [[float(value) for value in row] for row in group.get_array("values")]
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise WaveformError(f"{name}: unreadable index_2 or values ({error})")
        if not rows:
            raise WaveformError(f"{name}: no values")
        shapes = []
        for row in rows:
            times = normalise(shares, row, name)
            check(shares, times, name)
            shapes.append(times)
        return shares, shapes[0]
    raise WaveformError(f"no normalized_driver_waveform named {name}")
