"""Flip-flop study for DFF_PG: pass-gate forms against a transmission-gate form, and the chosen form as drawn."""

import argparse
import hashlib
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from erva import spice
from erva.char import ngspice
from erva.study import sizing
from erva.study.sizing import StudyError, read_curve, simulate

COMMAND = "python -m erva.study.dff_pg"
ROOT = Path(__file__).resolve().parent.parent.parent
INVERTER = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
SCHEMATIC = ROOT / "cells" / "DFF_PG" / "DFF_PG.spice"
EXTRACTED = ROOT / "build" / "extracted" / "DFF_PG.spice"
EXTRACT_COMMAND = "signoff extract signoff/erva.toml DFF_PG"
PORTS = ("D", "CK", "Q", "VDD", "VNW", "VSS")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# the block's clock, 32.768 kHz divided by 4, and its phase
CLOCK = 8192.0
PHASE = 0.5 / CLOCK
LEVEL = 0.10
LOADS = 4
CYCLES = (0, 1, 0, 1)

VNW_STANDBY = 1.20
HOLD = 1.0
HOLD_STEP = 1e-3

# the age of D at the clock edge: one phase against a phase long enough for an NMOS-passed 1 to settle
SETTLED_PHASE = 16e-3
PUSH_OUT = 0.10

PAIR_CYCLES = (0, 1, 0, 1, 1, 0, 0, 1)

SAMPLES = 30
SEED = 1101
SAMPLE_PHASE = 1e-3
SHORTEST_PHASE = 4e-6
SEARCH_STEPS = 7

ENERGY_PHASE = 1e-6
ENERGY_CYCLES = (0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0)

SITE = 0.48
ROW = 4.20
GATE_LENGTH = 0.30

# Leakage runs in picoamperes, below ngspice's default abstol of 1 pA, and a stored node in standby moves
# on currents of that size, so every run uses the sizing study's tolerances. With them, mismatch samples
# stopped now and then on a timestep too small at a driver node, under the trapezoidal rule and under Gear
# alike; Gear with trtol=1 (truncation error held 7 times tighter) ran every sample, at about twice the time.
OPTIONS = sizing.OPTIONS + " method=gear trtol=1"


class FormError(ValueError):
    pass


# forms

@dataclass(frozen=True)
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    name: str = ""


@dataclass(frozen=True)
class Form:
    key: str
    title: str
    devices: tuple
    source: str = ""
    netlist: tuple = ()

    @property
    def named(self):
        """(name, device) in the order written, NMOS named XN0.. and PMOS XP0.. unless a netlist named them."""
        counts, found = {"nmos": 0, "pmos": 0}, []
        for device in self.devices:
            found.append((device.name or f"X{device.kind[0].upper()}{counts[device.kind]}", device))
            counts[device.kind] += 1
        return found

    @property
    def nodes(self):
        inside = {node for device in self.devices for node in (device.drain, device.gate, device.source)}
        return sorted(inside - set(PORTS))

    def resized(self, name, width=None, length=None):
        """A copy with one device, named as in the schematic, drawn at another size."""
        names = [found for found, _ in self.named]
        if name not in names:
            raise FormError(f"{self.key} has no device {name}")
        devices = list(self.devices)
        index = names.index(name)
        device = devices[index]
        devices[index] = replace(device, width=width or device.width, length=length or device.length)
        return replace(self, key=f"{self.key}_{name.lower()}", devices=tuple(devices))


INV_N, INV_P = (0.25, 0.13), (0.20, 0.30)
FEEDBACK_N, FEEDBACK_P = (0.15, 0.13), (0.15, 0.30)
PASS = (0.25, 0.50)
READER = ((0.20, 0.50), (0.40, 0.30))


def inverter(source, output, nmos=INV_N, pmos=INV_P):
    return [Device("nmos", output, source, "VSS", *nmos), Device("pmos", output, source, "VDD", *pmos)]


def latch_loop(storage, output, feedback, forward=(INV_N, INV_P)):
    """The latch's forward inverter, INV_X1 unless given, and its weaker feedback inverter."""
    return inverter(storage, output, *forward) + inverter(output, feedback, FEEDBACK_N, FEEDBACK_P)


def thesis():
    return Form("thesis", "thesis form: PMOS pass gate into the master, NMOS into the slave, one clock phase", tuple(
        [Device("pmos", "D", "CK", "m1", 0.30, 0.13)] + latch_loop("m1", "m2", "mf")
        + [Device("nmos", "mf", "CK", "m1", 0.15, 0.13), Device("nmos", "m2", "CK", "s1", 0.30, 0.13)]
        + latch_loop("s1", "Q", "sf") + [Device("pmos", "sf", "CK", "s1", 0.15, 0.13)]))


def all_nmos(reader=READER, master=PASS, slave=PASS, feedback_gate=(0.25, 0.13)):
    return Form("nmos", "all-NMOS pass gates, long pass devices, local clock inverter", tuple(
        inverter("CK", "cn") + [Device("nmos", "D", "cn", "m1", *master)] + latch_loop("m1", "m2", "mf", reader)
        + [Device("nmos", "mf", "CK", "m1", *feedback_gate), Device("nmos", "m2", "CK", "s1", *slave)]
        + latch_loop("s1", "Q", "sf", reader) + [Device("nmos", "sf", "cn", "s1", *feedback_gate)]))


def complementary(reader=READER, master=PASS, slave=PASS, feedback_gate=(0.25, 0.30)):
    return Form("complementary", "complementary form: long NMOS pass gates, PMOS feedback gates, local clock inverter",
                tuple(inverter("CK", "cn") + [Device("nmos", "D", "cn", "m1", *master)]
                      + latch_loop("m1", "m2", "mf", reader)
                      + [Device("pmos", "mf", "cn", "m1", *feedback_gate), Device("nmos", "m2", "CK", "s1", *slave)]
                      + latch_loop("s1", "Q", "sf", reader) + [Device("pmos", "sf", "CK", "s1", *feedback_gate)]))


def transmission():
    def gate(a, b, nmos_gate, pmos_gate, nmos, pmos):
        return [Device("nmos", a, nmos_gate, b, *nmos), Device("pmos", a, pmos_gate, b, *pmos)]

    return Form("tgate", "transmission gates, local clock inverters", tuple(
        inverter("CK", "cn") + inverter("cn", "cp") + gate("D", "m1", "cn", "cp", INV_N, INV_P)
        + latch_loop("m1", "m2", "mf") + gate("mf", "m1", "cp", "cn", FEEDBACK_N, FEEDBACK_P)
        + gate("m2", "s1", "cp", "cn", INV_N, INV_P) + latch_loop("s1", "Q", "sf")
        + gate("sf", "s1", "cn", "cp", FEEDBACK_N, FEEDBACK_P)))


def differential(reader=READER, master=PASS, slave=(0.75, 0.50), feedback_gate=(0.25, 0.13), feedback_p=(0.30, 0.30),
                 clock_n=(0.25, 0.20), feedback_pmos=(0.15, 0.30), buffer=((0.20, 0.20), (0.40, 0.30))):
    """The all-NMOS form with D also inverted and written into the master's second node, and a PMOS beside
    each feedback gate.

    Each master node then takes its 0 through a fully-on NMOS, and each closed latch restores its 1 through
    the PMOS, so no node is left at the creeping level that an NMOS passes. The wider feedback-inverter PMOS
    carry the off current of the long pass gates at fs, 125 C with VNW raised. The clock inverter's NMOS is
    0.20 um long because at 0.13 um cn lags CK by about 2.6 us at ss, -40 C, longer than the clock-to-Q of a
    1, so a flip-flop driving another one directly overruns its open master. At 0.50 um the master shuts
    before it has settled. The slave pass gate is wide because the slave still takes its 1 through it.

    D drives gates only. Each master pass gate takes its level from a local inverter path, because a pass gate
    fed from the pin sends the master's charge back into the driving cell, which then needs far more setup
    than a Liberty capacitor on D suggests. The two buffer NMOS are 0.20 um long, since in every D state one of
    them is off and a 0.50 um one leaks about five times as much.
    """
    feedback = (FEEDBACK_N, feedback_p)
    return Form("differential", "differential NMOS pass gates into the master, transmission-gate feedback, local "
                "clock and data inverters", tuple(
                    inverter("CK", "cn", clock_n) + [Device("nmos", "dd", "cn", "m1", *master)]
                    + inverter("m1", "m2", *reader) + inverter("m2", "mf", *feedback)
                    + [Device("nmos", "mf", "CK", "m1", *feedback_gate), Device("nmos", "m2", "CK", "s1", *slave)]
                    + inverter("s1", "Q", *reader) + inverter("Q", "sf", *feedback)
                    + [Device("nmos", "sf", "cn", "s1", *feedback_gate)]
                    + inverter("D", "db", *reader) + [Device("nmos", "db", "cn", "m2", *master)]
                    + [Device("pmos", "mf", "cn", "m1", *feedback_pmos), Device("pmos", "sf", "CK", "s1", *feedback_pmos)]
                    + inverter("D", "dx", *buffer) + inverter("dx", "dd", *buffer)))


FORMS = {form.key: form for form in (thesis(), all_nmos(), complementary(), differential(), transmission())}


def subckt(form, name=None):
    name = name or f"DFF_{form.key.upper()}"
    if form.netlist:
        return [f"* DFF_PG as extracted in {form.source}", f".subckt {name} {' '.join(PORTS)}", *form.netlist,
                f".ends {name}"]
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for instance, device in form.named:
        body = "VNW" if device.kind == "pmos" else "VSS"
        lines.append(f"{instance} {device.drain} {device.gate} {device.source} {body} {MODELS[device.kind]} "
                     f"w={device.width:.2f}u l={device.length:.2f}u ng=1 m=1")
    return lines + [f".ends {name}"]


def schematic(form):
    """The cell's schematic as cells/DFF_PG/DFF_PG.spice holds it."""
    title = f"* DFF_PG: Q = D at the rising CK, the flip-flop study's {form.key} form, PMOS bodies on VNW"
    return "\n".join([title] + subckt(form, "DFF_PG")) + "\n"


def matches(path, form):
    """Whether a schematic holds exactly the form's devices, connections and sizes."""
    ports, devices = spice.subckt(path, "DFF_PG")
    if ports != list(PORTS):
        return False
    wanted = {name: dict(model=MODELS[device.kind], drain=device.drain, gate=device.gate, source=device.source,
                         body="VNW" if device.kind == "pmos" else "VSS", w=device.width, l=device.length, ng=1, m=1)
              for name, device in form.named}
    return devices == wanted


def held_form():
    """The study's form that the committed schematic holds."""
    found = [key for key, form in FORMS.items() if matches(SCHEMATIC, form)]
    if not found:
        raise FormError(f"{SCHEMATIC.relative_to(ROOT)} holds none of the study's forms")
    return found[0]


EXTRACTED_KEY = "extracted"


def signature(device):
    return device.kind, device.gate, tuple(sorted((device.drain, device.source))), device.width, device.length


def extracted(path, base):
    """The drawn DFF_PG as Magic extracted it, which must hold the base form's devices on its node names.

    The benches start every latch from .ic values on the schematic's node names, so an extraction that
    renamed a node, or a layout drawn from an older schematic, is refused here rather than simulated.
    """
    path = Path(path)
    if not path.is_file():
        raise FormError(f"{path}: no extracted DFF_PG; {EXTRACT_COMMAND} writes it")
    ports, body, ended = None, [], False
    for line in spice.continued_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == "DFF_PG":
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and head == ".ends":
            ended = True
            break
        elif ports is not None:
            body.append(line.strip())
    if ports is None:
        raise FormError(f"{path}: no .subckt DFF_PG")
    if not ended:
        raise FormError(f"{path}: .subckt DFF_PG has no .ends")
    if ports != list(PORTS):
        raise FormError(f"{path}: DFF_PG has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    kinds = {model: kind for kind, model in MODELS.items()}
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() in "cr" and len(words) == 4:
            try:
                spice.value(words[3])
            except spice.SchematicError as error:
                raise FormError(f"{path}: {words[0]}: {error}") from None
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0].lower() != "x" or len(nodes) != 5 or nodes[4] not in kinds:
            raise FormError(f"{path}: {words[0]} is neither a kit MOS nor a capacitor or resistor: {line}")
        kind = kinds[nodes[4]]
        if nodes[3] != ("VNW" if kind == "pmos" else "VSS"):
            raise FormError(f"{path}: {words[0]} has its body on {nodes[3]}")
        try:
            width, length = (round(spice.value(params[key]) * 1e6, 4) for key in ("w", "l"))
            fingers = [int(spice.value(params.get(key, "1"))) for key in ("ng", "m")]
        except (KeyError, spice.SchematicError) as error:
            raise FormError(f"{path}: {words[0]}: no readable size ({error})") from None
        if fingers != [1, 1]:
            raise FormError(f"{path}: {words[0]} has ng or m other than 1")
        devices.append(Device(kind, nodes[0], nodes[1], nodes[2], width, length, words[0]))
    if sorted(map(signature, devices)) != sorted(map(signature, base.devices)):
        raise FormError(f"{path}: the extracted DFF_PG does not hold the {base.key} form's devices on its nodes; "
                        f"draw the cell from cells/DFF_PG/DFF_PG.spice and run {EXTRACT_COMMAND} again")
    try:
        source = str(path.resolve().relative_to(ROOT))
    except ValueError:
        source = str(path)
    return Form(EXTRACTED_KEY, f"{base.title}, extracted from the layout", tuple(devices), source, tuple(body))


def parasitics(form):
    """Count and total of the extracted capacitors (F) and the count of resistors."""
    capacitors = [spice.value(line.split()[3]) for line in form.netlist if line[0].lower() == "c"]
    resistors = [line for line in form.netlist if line[0].lower() == "r"]
    return dict(capacitors=len(capacitors), capacitance=sum(capacitors), resistors=len(resistors))


def area(form):
    """Sites on the 4.20 um row, counted as in INV_X1 (3), NAND2_X1 (4) and BUF_X2 (5).

    Each NMOS stands under a PMOS in one gate column, two sites go to the ends, and a gate longer than
    0.30 um widens its column by the extra length.
    """
    nmos = sorted((device.length for device in form.devices if device.kind == "nmos"), reverse=True)
    pmos = sorted((device.length for device in form.devices if device.kind == "pmos"), reverse=True)
    columns = max(len(nmos), len(pmos))
    nmos += [0.0] * (columns - len(nmos))
    pmos += [0.0] * (columns - len(pmos))
    width = 2 * SITE + sum(SITE + max(0.0, max(pair) - GATE_LENGTH) for pair in zip(nmos, pmos))
    sites = math.ceil(round(width / SITE, 6))
    return sites, round(sites * SITE, 2), round(sites * SITE * ROW, 3)


# corners and stored states

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    ramp: float


def corner(process, temp, vdd, ramp, name=None):
    label = f"{process}_{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")
    return Corner(name or label, process, temp, vdd, ramp)


# The ideal source's ramp is about one INV_X1 fanout-of-4 delay at the corner; two INV_X1 reshape it.
TYPICAL = corner("tt", 25, 0.40, 20e-9, "typ_0p40V_25C")
SLOW = corner("ss", -40, 0.36, 2e-6, "slow_0p36V_m40C")
HIGH = corner("tt", 25, 1.20, 50e-12, "typ_1p20V_25C")
CI_CORNERS = (TYPICAL, SLOW, HIGH)
CAPTURE_CORNERS = CI_CORNERS + tuple(corner(process, temp, 0.36, ramp) for temp, ramp in ((-40, 2e-6), (125, 50e-9))
                                     for process in ("sf", "fs"))
RETENTION_CORNERS = (SLOW, corner("tt", 85, 0.40, 10e-9)) + tuple(corner(process, 125, 0.36, 50e-9)
                                                                  for process in ("sf", "fs"))
SAMPLE_CORNER = corner("ss_mismatch", -40, 0.36, 2e-6, "slow_0p36V_m40C mismatch")
LEVELS = ("low", "high")


def stored(master, output, clock):
    """Node voltages, as fractions of VDD, of a flip-flop whose master holds master and whose Q is output."""
    return dict(m1=master, m2=1 - master, mf=master, s1=1 - output, Q=output, sf=1 - output, cn=1 - clock, cp=clock)


# benches

def pwl(points):
    """A PWL source, four points a line; times must not fall."""
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StudyError("a PWL source's times fall")
    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    return ["PWL("] + ["+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)] + ["+ )"]


def clock_points(phase, cycles, vdd, ramp, tail=None):
    """Low for a phase, then one rising edge each period; the last cycle stays high if tail is 'high'."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = (2 * cycle + 1) * phase
        points += [(rise, 0.0), (rise + ramp, vdd)]
        if cycle < cycles - 1 or tail != "high":
            fall = rise + phase
            points += [(fall, vdd), (fall + ramp, 0.0)]
    return points


def data_points(values, phase, vdd, ramp):
    """values[k] is set up for rising edge k; it changes at the falling edge before it."""
    points = [(0.0, values[0] * vdd)]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            change = 2 * cycle * phase
            points += [(change, values[cycle - 1] * vdd), (change + ramp, values[cycle] * vdd)]
    return points


def header(title, corner, seed=None):
    lines = [f"* {title}", ngspice.models(corner.process), f".temp {corner.temp}", OPTIONS]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".include {INVERTER}"]


def circuit(form, corner, clock, data, well=None, initial=None, nodeset=None):
    """Drivers of two INV_X1 on CK and D, the flip-flop on its own supplies, four INV_X1 on Q.

    clock, data and well are PWL point lists or a DC level; initial and nodeset map node names to volts.
    """
    def source(name, node, value):
        if isinstance(value, list):
            first, *rest = pwl(value)
            return [f"{name} {node} 0 {first}"] + rest
        return [f"{name} {node} 0 {value:.6g}"]

    vdd = corner.vdd
    well = vdd if well is None else well
    lines = subckt(form, "DUT") + [f"VSUP VDD 0 {vdd}", "VGND VSS 0 0", f"VCELL vdd_cell 0 {vdd}"]
    lines += source("VWELL", "VNW", well) + ["VCELLW vnw_cell VNW 0"]
    lines += source("VCK", "ck0", clock) + source("VD", "d0", data)
    lines += ["XCK1 ck0 ck1 VDD VNW VSS INV_X1", "XCK2 ck1 ck2 VDD VNW VSS INV_X1", "VCKPIN ck2 ck 0",
              "XD1 d0 d1 VDD VNW VSS INV_X1", "XD2 d1 d2 VDD VNW VSS INV_X1", "VDPIN d2 d 0",
              "XFF d ck q vdd_cell vnw_cell VSS DUT"]
    lines += [f"XL{index} q z{index} VDD VNW VSS INV_X1" for index in range(LOADS)]
    for card, values in ((".ic", initial), (".nodeset", nodeset)):
        if values:
            lines.append(card + " " + " ".join(f"v({node})={volts:.6g}" for node, volts in sorted(values.items())))
    return lines


def bench_nodes(form):
    return ["ck0", "ck1", "ck", "d0", "d1", "d", "q"] + [f"z{index}" for index in range(LOADS)] + [
        f"xff.{node}" for node in form.nodes]


def cell_nodes(form, values, vdd):
    """A stored() table as volts on the flip-flop's nodes in the bench."""
    found = {}
    for node, fraction in values.items():
        if node == "Q":
            found["q"] = fraction * vdd
        elif node in form.nodes:
            found[f"xff.{node}"] = fraction * vdd
    return found


def transient(lines, stop, step, vectors):
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
               f"tran {step / 10:.6g} {stop:.9g} 0 {step:.6g}", "wrdata curve.txt " + " ".join(
                   f"v({vector})" for vector in vectors), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def clocked_bench(form, corner, phase, values, title, seed=None):
    """(lines, stop) of a bench that writes values, D changing at each falling edge and Q starting opposite the
    first value."""
    vdd, ramp = corner.vdd, min(corner.ramp, phase / 20)
    clock = clock_points(phase, len(values), vdd, ramp)
    data = data_points(values, phase, vdd, ramp)
    initial = cell_nodes(form, stored(values[0], 1 - values[0], 0), vdd)
    lines = header(f"{form.key} {title} at {corner.name}, {phase * 1e6:.6g} us phases", corner, seed)
    lines += circuit(form, corner, clock, data, initial=initial)
    return lines, (2 * len(values) + 1.05) * phase


def capture_deck(form, corner, phase, values=CYCLES, seed=None, title="capture", steps=20):
    """The thesis's functional test: D changes at each falling edge, Q starts opposite the first value."""
    lines, stop = clocked_bench(form, corner, phase, values, title, seed)
    return transient(lines, stop, phase / steps, ["ck", "d", "q", "xff.m1", "xff.s1"])


def probes(values, phase):
    """(time, expected Q): the end of every high phase and of the low phase after it."""
    found = []
    for cycle, value in enumerate(values):
        rise = (2 * cycle + 1) * phase
        found += [(rise + phase, value), (rise + 2 * phase, value)]
    return found


def judge(times, q, checks, vdd):
    """Worst distance of Q from its expected rail over the probes, as a fraction of VDD."""
    times, q = numpy.asarray(times, float), numpy.asarray(q, float)
    if not checks:
        raise StudyError("no probes to judge")
    if times.size < 2 or times[0] > checks[0][0] or times[-1] < checks[-1][0] - 1e-12:
        raise StudyError("the waveform does not cover every probe")
    worst = 0.0
    for when, value in checks:
        level = float(numpy.interp(when, times, q))
        worst = max(worst, abs(level - value * vdd) / vdd)
    return worst


def crossing(times, wave, level, start, rising):
    """First time after start at which wave crosses level in the given direction; None if it never does
    or is already past level at start."""
    times, wave = numpy.asarray(times, float), numpy.asarray(wave, float)
    index = int(numpy.searchsorted(times, start))
    beyond = wave >= level if rising else wave <= level
    if index >= times.size or beyond[index]:
        return None
    later = numpy.nonzero(beyond[index:])[0]
    if not later.size:
        return None
    after = index + int(later[0])
    t0, t1, v0, v1 = times[after - 1], times[after], wave[after - 1], wave[after]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def clock_to_q(times, ck, q, values, phase, vdd):
    """Clock-to-Q of every edge at which Q changes, from CK at the pin to Q, both at half the swing."""
    rises, falls = [], []
    for cycle in range(1, len(values)):
        if values[cycle] == values[cycle - 1]:
            continue
        start = (2 * cycle + 1) * phase
        clock = crossing(times, ck, vdd / 2, start, True)
        output = crossing(times, q, vdd / 2, clock, values[cycle] == 1) if clock is not None else None
        if output is None or output > start + phase:
            return None
        (rises if values[cycle] else falls).append(output - clock)
    if not rises or not falls:
        raise StudyError("the pattern has no rising and falling Q")
    return max(rises), max(falls)


def wave(folder, vectors):
    return read_curve(Path(folder) / "curve.txt", vectors + 1)


def capture_job(work, form, corner, phase=PHASE, values=CYCLES, seed=None, name=None):
    folder = Path(work) / "capture" / (name or f"{form.key}_{corner.name}_{phase * 1e6:.6g}us")
    runs = 1
    try:
        simulate(folder, capture_deck(form, corner, phase, values, seed))
    except ngspice.SimulationError as error:
        # a mismatch sample can stall the step control on a driver's edge; a step a third as long gets past it
        if "timestep too small" not in str(error).lower():
            raise
        folder, runs = folder / "finer", 2
        simulate(folder, capture_deck(form, corner, phase, values, seed, steps=3 * 20))
    times, ck, _, q, _, _ = wave(folder, 5)
    worst = judge(times, q, probes(values, phase), corner.vdd)
    delay = clock_to_q(times, ck, q, values, phase, corner.vdd) if worst <= LEVEL else None
    return dict(bench="capture", form=form.key, corner=corner.name, phase=phase, seed=seed, worst=worst,
                captures=worst <= LEVEL, rise=delay[0] if delay else None, fall=delay[1] if delay else None,
                runs=runs)


def pair_deck(form, corner, phase=PHASE, values=PAIR_CYCLES, options=()):
    """The capture bench with a second flip-flop on the first one's Q, sharing its clock pin."""
    lines, stop = clocked_bench(form, corner, phase, values, "pair")
    lines += ["XFF2 q ck q2 vdd_cell vnw_cell VSS DUT"] + [f"XM{index} q2 y{index} VDD VNW VSS INV_X1"
                                                         for index in range(LOADS)]
    return transient(lines + list(options), stop, phase / 20, ["ck", "d", "q", "q2"])


def pair_probes(values, phase):
    """The second flip-flop's Q, which takes each value one rising edge after the first one."""
    return [(when + 2 * phase, value) for when, value in probes(values[:-1], phase)]


def pair_job(work, form, corner, phase=PHASE, values=PAIR_CYCLES):
    folder = Path(work) / "pair" / f"{form.key}_{corner.name}"
    runs = 1
    try:
        simulate(folder, pair_deck(form, corner, phase, values))
    except ngspice.SimulationError as error:
        # the pair of the differential form stalls Gear's step control on a clock driver's edge at
        # slow_0p36V_m40C, even with a third of the step; the trapezoidal rule gets past it
        if "timestep too small" not in str(error).lower():
            raise
        folder, runs = folder / "trapezoidal", 2
        simulate(folder, pair_deck(form, corner, phase, values, [".option method=trap"]))
    times, _, _, _, second = wave(folder, 4)
    worst = judge(times, second, pair_probes(values, phase), corner.vdd)
    return dict(bench="pair", form=form.key, corner=corner.name, worst=worst, captures=worst <= LEVEL, runs=runs)


def settle_job(work, form, corner=SLOW, phase=SETTLED_PHASE):
    """The capture bench with D set up a long phase ahead of each edge, the reference of the push-out row."""
    return dict(capture_job(work, form, corner, phase), bench="settle")


def push_out(capture, settled):
    """The larger growth of the two clock-to-Q edges with D set up one phase ahead against a settled phase;
    None where either run does not capture."""
    edges = [(capture[edge], settled[edge]) for edge in ("rise", "fall")]
    if any(short is None or long is None for short, long in edges):
        return None
    if any(long <= 0 for _, long in edges):
        raise StudyError("a settled clock-to-Q must be positive")
    return max(short / long - 1 for short, long in edges)


# retention

def retention_deck(form, corner, value, level, hold=HOLD):
    """Write value with 61 us phases, park CK, hold D opposite, raise VNW, and wait."""
    vdd, ramp, phase = corner.vdd, corner.ramp, PHASE
    clock = clock_points(phase, 1, vdd, ramp, tail=level)
    change = 2.5 * phase
    data = [(0.0, value * vdd), (change, value * vdd), (change + ramp, (1 - value) * vdd)]
    well = [(0.0, vdd), (3 * phase, vdd), (4 * phase, VNW_STANDBY)]
    initial = cell_nodes(form, stored(value, 1 - value, 0), vdd)
    lines = header(f"{form.key} retention of {value} at {corner.name}, CK parked {level}", corner)
    lines += circuit(form, corner, clock, data, well, initial=initial)
    stop = 4 * phase + hold
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
               f"tran {phase / 200:.6g} {stop:.9g} 0 {min(HOLD_STEP, hold / 20):.6g}",
               "wrdata curve.txt " + " ".join(f"v({node})" for node in bench_nodes(form)), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def judge_deck(form, corner, value, level, final):
    """The standby circuit at DC, started from the transient's final node voltages."""
    vdd = corner.vdd
    lines = header(f"{form.key} standby operating point from the final state, {value} at {corner.name}, "
                   f"CK parked {level}", corner)
    lines += circuit(form, corner, vdd if level == "high" else 0.0, (1 - value) * vdd, VNW_STANDBY, nodeset=final)
    lines += [".control", "op", "let q_op = v(q)", "print q_op", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def retention_job(work, form, corner, value, level, hold=HOLD):
    folder = Path(work) / "retention" / f"{form.key}_{corner.name}_{level}_{value}"
    nodes = bench_nodes(form)
    simulate(folder / "hold", retention_deck(form, corner, value, level, hold))
    columns = wave(folder / "hold", len(nodes))
    times, q = columns[0], columns[1 + nodes.index("q")]
    vdd = corner.vdd
    written = judge(times, q, [(3 * PHASE, value)], vdd)
    final = {node: float(column[-1]) for node, column in zip(nodes, columns[1:])}
    if abs(times[-1] - (4 * PHASE + hold)) > 1e-9:
        raise StudyError(f"{folder}: the hold ends at {times[-1]} s")
    if written > LEVEL:
        return dict(bench="retention", form=form.key, corner=corner.name, value=value, level=level, hold=hold,
                    written=False, q_end=final["q"], q_op=None, worst=1.0, holds=False, runs=1)
    settled = simulate(folder / "op", judge_deck(form, corner, value, level, final), ["q_op"])["q_op"]
    worst = max(abs(final["q"] - value * vdd), abs(settled - value * vdd)) / vdd
    return dict(bench="retention", form=form.key, corner=corner.name, value=value, level=level, hold=hold,
                written=True, q_end=final["q"], q_op=settled, worst=worst, holds=worst <= LEVEL, runs=2)


# energy and leakage

def energy_deck(form, corner=TYPICAL, phase=ENERGY_PHASE, values=ENERGY_CYCLES):
    lines, stop = clocked_bench(form, corner, phase, values, "energy per cycle")

    def rise(cycle):
        return (2 * cycle + 1) * phase

    windows = dict(toggle=(rise(1) - phase / 2, rise(3) - phase / 2), high=(rise(4) - phase / 2, rise(6) - phase / 2),
                   low=(rise(8) - phase / 2, rise(10) - phase / 2))
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
               f"tran {phase / 200:.6g} {stop:.9g} 0 {phase / 20:.6g}",
               "wrdata curve.txt v(ck) v(d) v(q)",
               "let cell = -(v(vdd_cell) * i(VCELL) + v(VNW) * i(VCELLW))"]
    for name, (start, end) in windows.items():
        control.append(f"meas tran e_{name} integ cell from={start:.9g} to={end:.9g}")
        for cycle in range(len(values)):
            if start < rise(cycle) < end:
                control.append(f"meas tran q_{name}_ck{cycle} integ i(VCKPIN) from={rise(cycle) - phase / 2:.9g} "
                               f"to={rise(cycle) + phase / 2:.9g}")
            change = 2 * cycle * phase
            if cycle and values[cycle] > values[cycle - 1] and start < change < end:
                control.append(f"meas tran q_{name}_d{cycle} integ i(VDPIN) from={change - phase / 2:.9g} "
                               f"to={change + phase / 2:.9g}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", windows


def energy_job(work, form, corner=TYPICAL, phase=ENERGY_PHASE):
    folder = Path(work) / "energy" / form.key
    deck, windows = energy_deck(form, corner, phase)
    values = simulate(folder, deck, [f"e_{name}" for name in windows])
    times, _, _, q = wave(folder, 3)
    worst = judge(times, q, probes(ENERGY_CYCLES, phase), corner.vdd)
    energy = {}
    for name in windows:
        pins = sum(value for key, value in values.items() if key.startswith(f"q_{name}_"))
        energy[name] = (values[f"e_{name}"] + corner.vdd * pins) / 2
    return dict(bench="energy", form=form.key, corner=corner.name, phase=phase, captures=worst <= LEVEL,
                toggle=energy["toggle"], steady=(energy["high"] + energy["low"]) / 2, runs=1)


LEAKAGE_SETTLE = 10e-3


def leakage_deck(form, corner, vnw, level, final=None):
    """One copy of the cell for each stored Q and D, pins at DC and Q open.

    Without final, a transient from every node at its state lets weak nodes settle; with final, an
    operating point started from those settled voltages gives the leakage.
    """
    vdd = corner.vdd
    clock = vdd if level == "high" else 0.0
    stage = "settling" if final is None else "operating point"
    lines = header(f"{form.key} leakage at {corner.name}, VNW {vnw} V, CK {level}, {stage}", corner)
    lines += subckt(form, "DUT") + ["VGND VSS 0 0"]
    names, start = [], {}
    for output in (0, 1):
        for data in (0, 1):
            name = f"q{output}d{data}"
            names.append(name)
            lines += [f"V{name}_VDD {name}_vdd 0 {vdd}", f"V{name}_VNW {name}_vnw 0 {vnw}",
                      f"V{name}_D {name}_d 0 {data * vdd}", f"V{name}_CK {name}_ck 0 {clock}",
                      f"X{name} {name}_d {name}_ck {name}_q {name}_vdd {name}_vnw VSS DUT"]
            values = stored(output if level == "high" else data, output, 1 if level == "high" else 0)
            start[f"{name}_q"] = output * vdd
            start.update({f"x{name}.{node}": fraction * vdd for node, fraction in values.items() if node in form.nodes})
    nodes = sorted(start)
    if final is None:
        lines.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in sorted(start.items())))
        control = ["set wr_singlescale", "set wr_vecnames", "option noinit",
                   f"tran {LEAKAGE_SETTLE / 1000:.6g} {LEAKAGE_SETTLE:.6g} 0 {LEAKAGE_SETTLE / 50:.6g}",
                   "wrdata curve.txt " + " ".join(f"v({node})" for node in nodes)]
    else:
        lines.append(".nodeset " + " ".join(f"v({node})={final[node]:.9g}" for node in nodes))
        control = ["op"]
        for name in names:
            sources = [f"v({name}_{pin.lower()})*i(V{name}_{pin})" for pin in ("VDD", "VNW", "D", "CK")]
            control += [f"let leak_{name} = -({' + '.join(sources)})", f"let out_{name} = v({name}_q)",
                        f"print leak_{name} out_{name}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n", names, nodes


def leakage_job(work, form, corner, vnw, level):
    folder = Path(work) / "leakage" / f"{form.key}_{corner.name}_vnw{vnw:.2f}_{level}"
    deck, names, nodes = leakage_deck(form, corner, vnw, level)
    simulate(folder / "settle", deck)
    columns = wave(folder / "settle", len(nodes))
    final = {node: float(column[-1]) for node, column in zip(nodes, columns[1:])}
    deck, names, nodes = leakage_deck(form, corner, vnw, level, final)
    values = simulate(folder / "op", deck, [f"{kind}_{name}" for kind in ("leak", "out") for name in names])
    # a state that the cell can't hold at DC has no leakage of its own, and is listed as lost
    states, lost = {}, []
    for output in (0, 1):
        power = []
        for data in (0, 1):
            name = f"q{output}d{data}"
            if values[f"leak_{name}"] <= 0:
                raise StudyError(f"{folder}: {name} draws no power")
            if abs(values[f"out_{name}"] - output * corner.vdd) > LEVEL * corner.vdd:
                lost.append(name)
            power.append(values[f"leak_{name}"])
        states[str(output)] = None if any(name.startswith(f"q{output}") for name in lost) else sum(power) / 2
    return dict(bench="leakage", form=form.key, corner=corner.name, vnw=vnw, level=level, states=states, lost=lost,
                runs=2)


# mismatch on the extracted devices

OFFSETS = ("delvto", "factuo")
NOMINAL = dict(delvto=0.0, factuo=1.0)


def offsets_deck(form, seed):
    """The cell alone at DC on the mismatch models; prints every device's threshold offset and mobility factor."""
    vdd = SAMPLE_CORNER.vdd
    lines = header(f"{form.key} mismatch offsets at {SAMPLE_CORNER.name}, seed {seed}", SAMPLE_CORNER, seed)
    lines += subckt(form, "DUT") + [f"VSUP VDD 0 {vdd}", f"VWELL VNW 0 {vdd}", "VGND VSS 0 0", "VCK ck 0 0",
                                    "VD d 0 0", "XFF d ck q VDD VNW VSS DUT"]
    control = ["op"]
    for name, device in form.named:
        for parameter in OFFSETS:
            control += [f"let {parameter}_{name.lower()} = @n.xff.{name.lower()}.n{MODELS[device.kind]}[{parameter}]",
                        f"print {parameter}_{name.lower()}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def offsets_job(work, form, seed):
    names = [f"{parameter}_{name.lower()}" for name, _ in form.named for parameter in OFFSETS]
    values = simulate(Path(work) / "offsets" / f"{form.key}_{seed}", offsets_deck(form, seed), names)
    return {name: {parameter: values[f"{parameter}_{name.lower()}"] for parameter in OFFSETS}
            for name, _ in form.named}


def judge_offsets(first, second):
    """Every device draws its own offsets at each seed, and every drawn value changes with the seed.

    A device that the kit's mismatch block misses keeps the nominal value exactly, so the test is exact.
    """
    if not first or set(first) != set(second):
        raise StudyError("the two seeds' offsets name different devices")
    for name in sorted(first):
        for parameter in OFFSETS:
            drawn = [values[name][parameter] for values in (first, second)]
            if NOMINAL[parameter] in drawn:
                raise StudyError(f"{name} keeps the nominal {parameter} under mos_ss_mismatch")
            if drawn[0] == drawn[1]:
                raise StudyError(f"{name} draws the same {parameter} at both seeds")


def mismatch_check(work, form, seeds=(SEED, SEED + 1)):
    found = {seed: offsets_job(work, form, seed) for seed in seeds}
    judge_offsets(*found.values())
    return {str(seed): values for seed, values in found.items()}


JOBS = dict(capture=capture_job, settle=settle_job, pair=pair_job, retention=retention_job, energy=energy_job, leakage=leakage_job)


def execute(job):
    kind, arguments = job
    return JOBS[kind](*arguments)


# the run

CANDIDATES = ("thesis", "nmos", "complementary", "differential")
COMPARISON = "tgate"


def sample_jobs(work, form, phase):
    return [("capture", (work, form, SAMPLE_CORNER, phase, CYCLES, SEED + index,
                         f"{form.key}_samples_{phase * 1e6:.4f}us/{index:02d}")) for index in range(SAMPLES)]


def sample_round(pool, work, phases, forms):
    """Every sample of every form at its own phase; returns {form: samples that capture}."""
    jobs = [job for key, phase in phases.items() for job in sample_jobs(work, forms[key], phase)]
    records = list(pool.map(execute, jobs))
    counts = {key: 0 for key in phases}
    for record in records:
        counts[record["form"]] += record["captures"]
    return counts, records


def search(pool, work, forms):
    """Shortest phase at which all samples capture, by bisection on a log scale in SEARCH_STEPS halvings.

    Every form starts from the 61 us and 1 ms points; the search runs between them, or below 61 us down
    to SHORTEST_PHASE when 61 us already passes. A form that fails at 1 ms has no all-sample clock.
    """
    keys = list(forms)
    tried = {key: {} for key in keys}
    records = []
    counts, done = sample_round(pool, work, {key: SAMPLE_PHASE for key in keys}, forms)
    records += done
    for key in keys:
        tried[key][SAMPLE_PHASE] = counts[key]
    counts, done = sample_round(pool, work, {key: PHASE for key in keys}, forms)
    records += done
    for key in keys:
        tried[key][PHASE] = counts[key]

    bounds = {}
    for key in keys:
        if tried[key][SAMPLE_PHASE] < SAMPLES:
            continue
        bounds[key] = [SHORTEST_PHASE, PHASE] if tried[key][PHASE] == SAMPLES else [PHASE, SAMPLE_PHASE]
    lowest = {key: low for key, (low, high) in bounds.items() if high == PHASE}
    if lowest:
        counts, done = sample_round(pool, work, lowest, forms)
        records += done
        for key, low in lowest.items():
            tried[key][low] = counts[key]
            if counts[key] == SAMPLES:
                bounds[key] = [low, low]
    for _ in range(SEARCH_STEPS):
        middles = {key: round(math.sqrt(low * high), 12) for key, (low, high) in bounds.items() if low < high}
        if not middles:
            break
        counts, done = sample_round(pool, work, middles, forms)
        records += done
        for key, middle in middles.items():
            tried[key][middle] = counts[key]
            bounds[key][1 if counts[key] == SAMPLES else 0] = middle
    found = {}
    for key in keys:
        if key not in bounds:
            found[key] = dict(phase=None, bound="none")
        else:
            low, high = bounds[key]
            found[key] = dict(phase=high, bound="below" if low == high else "measured")
        found[key]["tried"] = {f"{phase:.12g}": count for phase, count in sorted(tried[key].items())}
    return found, records


def plan(work, forms):
    jobs = []
    for form in forms.values():
        jobs += [("capture", (work, form, corner)) for corner in CAPTURE_CORNERS]
        jobs.append(("settle", (work, form)))
        jobs += [("pair", (work, form, corner)) for corner in CI_CORNERS]
        jobs += [("retention", (work, form, corner, value, level)) for corner in RETENTION_CORNERS
                 for level in LEVELS for value in (0, 1)]
        jobs.append(("energy", (work, form)))
        jobs += [("leakage", (work, form, TYPICAL, vnw, level)) for vnw in (TYPICAL.vdd, VNW_STANDBY)
                 for level in LEVELS]
    return jobs


def revision():
    meta = sizing.revision()
    done = subprocess.run(["git", "status", "--porcelain", "--", "erva/study/dff_pg.py", "cells/DFF_PG"],
                          cwd=ROOT, capture_output=True, text=True)
    meta["dirty"] = bool(done.stdout.strip()) if done.returncode == 0 else True
    return meta


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def study_forms(netlist=EXTRACTED):
    """The study's forms and the extracted cell, read before any run so that a bad netlist stops the study."""
    base = held_form()
    found = dict(FORMS)
    found[EXTRACTED_KEY] = extracted(netlist, FORMS[base])
    return found, base


def study(work, workers=3, netlist=EXTRACTED):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    forms, base = study_forms(netlist)
    cell = forms[EXTRACTED_KEY]
    meta = revision()
    meta["extracted"] = dict(path=cell.source, sha256=digest(netlist), base=base, devices=len(cell.devices),
                             **parasitics(cell))
    start = time.time()
    offsets = mismatch_check(work, cell)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        try:
            # the retention runs are the longest, so they go first
            jobs = sorted(plan(work, forms), key=lambda job: job[0] != "retention")
            records = list(pool.map(execute, jobs))
            found, samples = search(pool, work, forms)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    meta.update(seconds=time.time() - start, workers=workers, cores=os.cpu_count(),
                runs=sum(record["runs"] for record in records + samples) + len(offsets))
    meta["extracted"]["offsets"] = offsets
    results = dict(meta=meta, records=records, samples=[dict(form=record["form"], phase=record["phase"],
                                                             seed=record["seed"], worst=record["worst"],
                                                             captures=record["captures"]) for record in samples],
                   search=found)
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


# verdicts

def index(results):
    found = dict(capture={}, settle={}, pair={}, retention={}, energy={}, leakage={})
    for record in results["records"]:
        bench = record["bench"]
        if bench == "capture":
            found["capture"][(record["form"], record["corner"])] = record
        elif bench == "settle":
            found["settle"][record["form"]] = record
        elif bench == "pair":
            found["pair"][(record["form"], record["corner"])] = record
        elif bench == "retention":
            found["retention"][(record["form"], record["corner"], record["level"], record["value"])] = record
        elif bench == "energy":
            found["energy"][record["form"]] = record
        elif bench == "leakage":
            found["leakage"][(record["form"], round(record["vnw"], 3), record["level"])] = record
        else:
            raise StudyError(f"results hold an unknown bench {bench!r}")
    return found


def mean_leakage(record):
    values = list(record["states"].values())
    return math.inf if None in values else sum(values) / len(values)


def retention_text(record, vdd):
    if not record["written"]:
        return "not written"
    return (f"Q {record['q_end']:.3f} V after {record['hold']:g} s and {record['q_op']:.3f} V at DC, "
            f"rail {vdd * record['value']:.2f} V")


def row_keys(results):
    """The forms and the extracted cell, whose base form the results must name."""
    extracted = results["meta"].get("extracted") or {}
    if extracted.get("base") not in FORMS:
        raise StudyError("results hold no extracted row; run the study again")
    return list(FORMS) + [EXTRACTED_KEY]


def complete(data, searched, keys):
    wanted = [("capture", (key, corner.name)) for key in keys for corner in CAPTURE_CORNERS]
    wanted += [("settle", key) for key in keys]
    wanted += [("pair", (key, corner.name)) for key in keys for corner in CI_CORNERS]
    wanted += [("retention", (key, corner.name, level, value)) for key in keys for corner in RETENTION_CORNERS
               for level in LEVELS for value in (0, 1)]
    wanted += [("energy", key) for key in keys]
    wanted += [("leakage", (key, round(vnw, 3), level)) for key in keys for vnw in (TYPICAL.vdd, VNW_STANDBY)
               for level in LEVELS]
    missing = [f"{bench} record {entry}" for bench, entry in wanted if entry not in data[bench]]
    missing += [f"mismatch search of {key}" for key in keys if key not in searched]
    if missing:
        raise StudyError(f"results hold no {missing[0]}")


def verdicts(results):
    """Each row's standby level, its misses with their figures, and whether it is accepted.

    The extracted cell is judged in standby at the level named for the form it holds, the datasheet's level.
    """
    data = index(results)
    search_found = results["search"]
    keys = row_keys(results)
    complete(data, search_found, keys)
    base = results["meta"]["extracted"]["base"]
    found = {}
    for key in keys:
        form = FORMS[base if key == EXTRACTED_KEY else key]

        def lost(level):
            return [(corner, value) for corner in RETENTION_CORNERS for value in (0, 1)
                    if not data["retention"][(key, corner.name, level, value)]["holds"]]

        standby = found[base]["standby"] if key == EXTRACTED_KEY else min(LEVELS, key=lambda level: (
            len(lost(level)), mean_leakage(data["leakage"][(key, VNW_STANDBY, level)]), level != "high"))
        misses = []
        for corner in CAPTURE_CORNERS:
            record = data["capture"][(key, corner.name)]
            if not record["captures"]:
                misses.append((f"capture at {corner.name}", f"Q {record['worst'] * 100:.0f}% of VDD off its rail"))
        for corner, value in lost(standby):
            record = data["retention"][(key, corner.name, standby, value)]
            misses.append((f"retention of {value} at {corner.name}, CK {standby}", retention_text(record, corner.vdd)))
        for corner in CI_CORNERS:
            record = data["pair"][(key, corner.name)]
            if not record["captures"]:
                misses.append((f"a pair at {corner.name}", f"second Q {record['worst'] * 100:.0f}% of VDD off its rail"))
        growth = push_out(data["capture"][(key, SLOW.name)], data["settle"][key])
        if growth is None or growth > PUSH_OUT:
            misses.append((f"clock-to-Q at {SLOW.name}, D set up 61 us against {SETTLED_PHASE * 1e3:g} ms ahead",
                           "no capture" if growth is None else f"{growth * 100:+.1f}%"))
        passing = search_found[key]["tried"][f"{SAMPLE_PHASE:.12g}"]
        if passing < SAMPLES:
            misses.append(("mismatch capture with 1 ms phases", f"{passing} of {SAMPLES} samples capture"))
        sites, width, _ = area(form)
        found[key] = dict(standby=standby, misses=misses, accepted=not misses, sites=sites, width=width,
                          devices=len(form.devices), lost={level: len(lost(level)) for level in LEVELS})
    return found


def choose(found):
    """The smallest accepted pass-gate form, else the one that misses least; the TG form is only compared."""
    accepted = [key for key in CANDIDATES if found[key]["accepted"]]
    if accepted:
        return min(accepted, key=lambda key: (found[key]["sites"], found[key]["devices"])), True
    return min(CANDIDATES, key=lambda key: (len(found[key]["misses"]), found[key]["sites"])), False


def clock_of(phase):
    return 0.5 / phase


def corner_of(record):
    return next(corner for corner in CAPTURE_CORNERS + RETENTION_CORNERS if corner.name == record["corner"])


def block_clock(found):
    """The block's clock from an all-sample search: 8.192 kHz where it holds, else 4.096 kHz, else none."""
    if found["phase"] is None:
        return None
    return next((clock for clock in (CLOCK, CLOCK / 2) if clock_of(found["phase"]) >= clock), None)


def extracted_verdict(results, found, block):
    """Whether the extracted cell keeps the schematic's choice: its form is the chosen one, it meets every
    acceptance row, and all its samples capture at the block's clock. short says where it falls short."""
    choice, _ = choose(found)
    data = index(results)
    base = results["meta"]["extracted"]["base"]
    key, level = EXTRACTED_KEY, found[EXTRACTED_KEY]["standby"]
    searched = results["search"][key]
    clock = searched["phase"] is not None and block is not None and clock_of(searched["phase"]) >= block
    short = [] if base == choice else [f"it holds the {NAMES[base]} form, not the chosen one"]
    failing = [corner.name for corner in CAPTURE_CORNERS if not data["capture"][(key, corner.name)]["captures"]]
    if failing:
        short.append(f"it fails to capture at {', '.join(failing)}")
    short += [f"it loses a stored {value} at {corner.name} with CK {level}" for corner in RETENTION_CORNERS
              for value in (0, 1) if not data["retention"][(key, corner.name, level, value)]["holds"]]
    paired = [corner.name for corner in CI_CORNERS if not data["pair"][(key, corner.name)]["captures"]]
    if paired:
        short.append(f"a pair of it fails at {', '.join(paired)}")
    growth = push_out(data["capture"][(key, SLOW.name)], data["settle"][key])
    if growth is None or growth > PUSH_OUT:
        short.append(f"its clock-to-Q at {SLOW.name} with D set up 61 us ahead is "
                     + ("not measured" if growth is None else f"{growth * 100:+.1f}%")
                     + f" against {SETTLED_PHASE * 1e3:g} ms")
    passing = searched["tried"][f"{SAMPLE_PHASE:.12g}"]
    if passing < SAMPLES:
        short.append(f"only {passing} of {SAMPLES} mismatch samples capture with 1 ms phases")
    if not clock:
        short.append(f"all samples capture only up to {clock_text(searched)}")
    return dict(same=base == choice, accepted=found[key]["accepted"], clock=clock, short=short,
                keeps=base == choice and found[key]["accepted"] and clock)



# the document

UNITS = {TYPICAL.name: (1e-9, "ns"), SLOW.name: (1e-6, "us"), HIGH.name: (1e-12, "ps")}
NAMES = dict(thesis="thesis", nmos="all-NMOS", complementary="complementary", differential="differential",
             tgate="transmission gate")


def run_name(meta):
    text = f"`{COMMAND} --work build/study_dff --out doc/study` at commit {meta['commit']}"
    return text + " (study files not yet committed)" if meta["dirty"] else text


def run_line(meta):
    cell = meta["extracted"]
    return (f"{run_name(meta)}, with `{cell['path']}` (SHA-256 {cell['sha256']}...) as the extracted cell, "
            f"{meta['runs']:,} ngspice runs in {meta['seconds'] / 60:.1f} minutes "
            f"on {meta['workers']} workers of a machine with {meta['cores']} cores")


def markdown(header, rows):
    return sizing.markdown(header, rows)


def significant(value):
    """Three significant digits, without an exponent."""
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def mark(passed):
    return "yes" if passed else "**no**"


def picowatts(value):
    return "lost" if value is None else f"{value * 1e12:.1f}"


def clock_text(found):
    if found["phase"] is None:
        return "none"
    text = f"{clock_of(found['phase']) / 1e3:.2f} kHz"
    return f"above {text}" if found["bound"] == "below" else text


def device_rows(form):
    rows = []
    for name, device in form.named:
        rows.append([name, device.kind.upper(), device.drain, device.gate, device.source,
                     f"{device.width:.2f} / {device.length:.2f}"])
    return rows


def drawn_cell(results, data, found, kept, block, names):
    """The Choice section's paragraph on the extracted cell against its form at schematic level."""
    meta, searched = results["meta"], results["search"]
    base = meta["extracted"]["base"]
    choice, _ = choose(found)
    key, level = EXTRACTED_KEY, found[EXTRACTED_KEY]["standby"]
    lines = ["### The drawn cell", ""]
    if not kept["same"]:
        lines += [f"The drawn cell holds the {NAMES[base]} form, not the chosen {NAMES[choice]} form, so it does "
                  "not keep the choice and must be drawn again.", ""]
    captured = sum(data["capture"][(key, corner.name)]["captures"] for corner in CAPTURE_CORNERS)
    lost = found[key]["lost"][level]
    tried = searched[key]["tried"]
    facts = [f"captures at {captured} of the {len(CAPTURE_CORNERS)} capture corners",
             f"keeps {2 * len(RETENTION_CORNERS) - lost} of the {2 * len(RETENTION_CORNERS)} stored states with "
             f"CK {level}",
             f"captures in {tried[f'{SAMPLE_PHASE:.12g}']} of {SAMPLES} mismatch samples with 1 ms phases and "
             f"{tried[f'{PHASE:.12g}']} of {SAMPLES} with 61 us phases"]
    verdict = "keeps the choice" if kept["keeps"] else "does not keep the choice"
    lines.append(f"On its extracted netlist the {NAMES[base]} form {verdict}. It " + ", ".join(facts[:-1])
                 + f" and {facts[-1]}.")
    records = [data["retention"][(key, corner.name, level, value)] for corner in RETENTION_CORNERS
               for value in (0, 1)]
    worst = max(records, key=lambda record: record["worst"])
    if worst["holds"]:
        lines.append(f"Its closest retention case is a stored {worst['value']} at {worst['corner']}, where Q ends "
                     f"{worst['worst'] * 100:.1f}% of VDD off its rail.")
    else:
        lines.append("It loses " + ", and ".join(
            f"a stored {record['value']} at {record['corner']} ({retention_text(record, corner_of(record).vdd)})"
            for record in records if not record["holds"]) + ".")
    other = "low" if level == "high" else "high"
    lines.append(f"With CK {other} it loses {found[key]['lost'][other]} of the {2 * len(RETENTION_CORNERS)} states"
                 + (", so neither level keeps every state." if found[key]["lost"][other] and lost else "."))
    ours, theirs = searched[key], searched[base]
    if block is None:
        clock = "and no block clock holds at schematic level either."
    else:
        clock = (f"so the block's clock of {block / 1e3:.3f} kHz " + ("stands." if kept["clock"] else
                                                                     "does not hold for the drawn cell."))
    if ours["phase"] is None:
        lines.append(f"Not every sample captures even with 1 ms phases, against all up to {clock_text(theirs)} at "
                     "schematic level.")
    else:
        lines.append(f"All samples capture up to {clock_text(ours)}, against {clock_text(theirs)} at schematic "
                     "level, " + clock)
    lines.append("")

    rows = []
    for corner in CI_CORNERS:
        scale, unit = UNITS[corner.name]
        cells = [data["capture"][(name, corner.name)] for name in (base, key)]
        for edge in ("rise", "fall"):
            if any(record[edge] is None for record in cells):
                continue
            before, after = (record[edge] / scale for record in cells)
            rows.append([f"clock-to-Q, Q {'rising' if edge == 'rise' else 'falling'}, {corner.name} ({unit})",
                         significant(before), significant(after), f"{after / before:.2f}"])
    for kind in ("toggle", "steady"):
        before, after = (data["energy"][name][kind] * 1e15 for name in (base, key))
        rows.append([f"energy per cycle, data {'toggling' if kind == 'toggle' else 'steady'} (fJ)",
                     f"{before:.2f}", f"{after:.2f}", f"{after / before:.2f}"])
    for value in ("0", "1"):
        before, after = (data["leakage"][(name, VNW_STANDBY, level)]["states"][value] for name in (base, key))
        if before is None or after is None:
            continue
        rows.append([f"leakage, stored {value}, VNW = 1.20 V (pW)", f"{before * 1e12:.1f}", f"{after * 1e12:.1f}",
                     f"{after / before:.2f}"])
    lines += [f"The drawn cell's figures against its schematic's, with CK {level} for leakage:",
              "", markdown(["figure", names[base], names[key], "ratio"], rows), ""]
    return lines


def document(results, schematic_path=SCHEMATIC):
    meta = results["meta"]
    data = index(results)
    found = verdicts(results)
    choice, accepted = choose(found)
    chosen = FORMS[choice]
    searched = results["search"]
    level = found[choice]["standby"]
    all_sample = searched[choice]
    cell = meta["extracted"]
    base = cell["base"]
    keys = row_keys(results)
    names = dict(NAMES, **{EXTRACTED_KEY: f"{NAMES[base]}, extracted"})
    block = block_clock(all_sample)
    kept = extracted_verdict(results, found, block)
    lines = [f"<!-- made by {run_name(meta)}; edit the study, not this file -->", "# DFF_PG flip-flop study", ""]

    lines += [
        "DFF_PG is the library's positive-edge flip-flop, in which Q takes D at the rising edge of CK. It is a "
        "master-slave pair of static latches, the master open while CK is low and the slave open while CK is "
        "high, and each latch is entered through a single-transistor pass gate, as in the pass-gate flip-flop "
        "(cell 9) of the low-voltage thesis (Even Låte, doctoral thesis, Article A, sections 2.1 and 2.2). The "
        "thesis's own form uses one clock phase, a PMOS pass gate into the master and an NMOS pass gate into the "
        "slave. On SG13G2 at 0.36 V and -40 C a single transistor passes one of the two levels only weakly, so "
        "this study tries the thesis's form against forms that suit this process, and records what each costs "
        "beside a transmission-gate flip-flop.",
        "",
        f"The study chose the **{NAMES[choice]} form** for DFF_PG"
        + ((", the smallest pass-gate form that met every acceptance row." if sum(
            found[key]["accepted"] for key in CANDIDATES) > 1 else ", the only pass-gate form that met every "
            "acceptance row.") if accepted else ". No pass-gate form met every acceptance row, and this one misses "
           "least.")
        + f" Its clock is parked **{level}** in standby. With mismatch, all {SAMPLES} samples at "
        f"slow_0p36V_m40C capture up to {clock_text(all_sample)}. "
        + (f"On the extracted netlist of the drawn cell it **keeps the choice** in capture, retention and the "
           f"all-sample clock ({clock_text(searched[EXTRACTED_KEY])})." if kept["keeps"] else
           f"On the extracted netlist of the drawn cell it **does not keep the choice**, because "
           f"{', and '.join(kept['short'])} (see the drawn cell under Choice)."),
        "",
    ]

    # forms
    lines += ["## Forms", "",
              "Every form has the ports D, CK, Q, VDD, VNW and VSS, and every PMOS body is on VNW. The inverters "
              "that read a latch node are called readers, and each latch closes through a weaker feedback inverter "
              "and a feedback gate. Sizes are W / L in um.", ""]
    rows = []
    for key, form in FORMS.items():
        sites, width, _ = area(form)
        rows.append([NAMES[key], form.title.split(": ", 1)[-1], len(form.devices), f"{sites} ({width:.2f} um)"])
    lines += [markdown(["form", "pass and feedback gates", "devices", "sites (width)"], rows), ""]
    lines += [
        "The feedback inverters are 0.15 / 0.13 (NMOS) and 0.15 / 0.30 (PMOS), except in the differential form. "
        "The thesis's form "
        "is drawn with INV_X1 readers, 0.30 / 0.13 pass gates and 0.15 / 0.13 feedback gates. The all-NMOS and "
        "complementary forms pass through NMOS of 0.25 / 0.50. At ss and -40 C a 0.50 um NMOS drives about "
        "120 times more than a 0.13 um one (the reverse short-channel effect), so the long NMOS is the "
        "strongest pass device this process has. An NMOS still passes a 1 only up to a level that rises with "
        "the logarithm of time, so the readers behind these gates carry a long NMOS (0.20 / 0.50) and a "
        "0.40 / 0.30 PMOS, which sets their switching threshold below the weak 1. The feedback gates are "
        "0.25 / 0.13 NMOS in the all-NMOS form and 0.25 / 0.30 PMOS in the complementary form. The "
        "transmission-gate form uses INV_X1 sizes for its pass gates and readers.",
        "",
        "The all-NMOS form's weak 1 also sets its timing. The master node keeps rising for milliseconds after D "
        "has changed, so the clock-to-Q of a captured 1 depends on how long D was steady, and a setup time "
        "taken by a 10% clock-to-Q push-out grows to milliseconds at the slow corner. The differential form "
        "removes the weak levels. A second master pass gate (0.25 / 0.50, on cn) writes the inverse of D, from "
        "a local data inverter sized as a reader, into the reader's output m2, so each master node takes its 0 "
        "through a fully-on NMOS. D drives gates only. The first master pass gate takes D from two inverters in "
        "series (NMOS 0.20 / 0.20, PMOS 0.40 / 0.30), because a pass gate fed from the pin sends the master's "
        "charge back into the driving cell, which then needs far more setup than the Liberty's capacitor on D "
        "suggests. A 0.15 / 0.30 PMOS beside each feedback gate (on cn in the master, on CK in "
        "the slave) restores the 1 of a closed latch. Its feedback-inverter PMOS are 0.30 / 0.30, wide enough "
        "to carry the off current of the long pass gates at fs and 125 C while VNW reverse-biases them, and "
        "its clock inverter's NMOS is 0.25 / 0.20, so that cn follows CK closely enough for one flip-flop to "
        "drive another directly. The slave still takes a 1 through its NMOS pass gate, which is 0.75 / 0.50.",
        "",
        "Trial runs at slow_0p36V_m40C led to this form. A PMOS half-keeper on each latch node fails to capture "
        "at sf and -40 C, where a 0.15 / 0.13 PMOS drives about 14 times the current of the driving INV_X1's "
        "NMOS. Without the PMOS feedback gates the clock-to-Q of a 1 behind a 100 us clock ramp is 8.0 us with "
        "D set up 61 us ahead and 4.4 us with D set up 16 ms ahead, and with them 8.8 us in both cases. With a "
        "0.13 um clock-inverter NMOS cn lags CK by about 2.6 us, longer than the clock-to-Q, so the second "
        "flip-flop of a pair sees its D change while its master is still open and ends the high phase 17% of "
        "VDD off its rail. With a 0.50 um one the master shuts before it has settled. With a 0.55 um slave pass "
        "gate one of the 30 mismatch samples of the drawn cell fails to capture with 61 us phases, and with "
        "0.75 um all 30 do.",
        "",
        "These sizes were picked in trial runs over the reader, pass-gate and feedback-gate sizes, which are "
        "not part of the study's run. The slow corners want a low reader threshold and the hot fs corner in "
        "standby wants a strong reader PMOS and a strong feedback gate, and the margin between them is narrow "
        "(see the closest retention case under Choice).",
        "",
        "The area is an estimate in the manner of the drawn cells (INV_X1 has 3 sites, NAND2_X1 4 and BUF_X2 5): "
        "every NMOS stands under a PMOS in one gate column of one site, two sites go to the cell's ends, and a "
        "gate longer than 0.30 um widens its column by the extra length. A form with more NMOS than PMOS pays "
        "for the empty PMOS places.",
        "",
        f"The chosen form's devices, as `cells/DFF_PG/DFF_PG.spice` holds them:",
        "",
        markdown(["device", "type", "drain", "gate", "source", "W / L (um)"], device_rows(chosen)),
        "",
    ]
    if not schematic_path.is_file():
        lines += [f"`{schematic_path.relative_to(ROOT)}` does not exist yet.", ""]
    elif not matches(schematic_path, chosen):
        lines += [f"**`{schematic_path.relative_to(ROOT)}` differs from the chosen form.**", ""]
    offsets = cell["offsets"][str(SEED)]
    shifts = [values["delvto"] * 1e3 for values in offsets.values()]
    lines += [
        f"The extracted row runs the {NAMES[base]} form as drawn. Its netlist `{cell['path']}` is Magic's "
        f"extraction of the DFF_PG layout (`{EXTRACT_COMMAND}`), and the benches instantiate it in place of the "
        f"form's own lines. It holds the form's {cell['devices']} devices on the same nodes, with the drain and "
        f"source areas and perimeters of the layout, and {cell['capacitors']} capacitors of "
        f"{cell['capacitance'] * 1e15:.2f} fF in all"
        + (", with no resistors." if not cell["resistors"] else f" and {cell['resistors']} resistors.")
        + " The devices carry `pre_layout=0`, with which the kit's model shortens its overlap length (`lov`) "
        "by 9 nm and its charge length offset (`dlq`) by 20 nm.",
        "",
        "The extracted devices are the kit's own sg13_lv_nmos and sg13_lv_pmos instances, so the mismatch "
        "models reach them as they reach the schematic's. We check this before the run, because an extracted "
        "device with its junction areas given takes another branch of the kit's model than a schematic device. "
        f"The cell alone is taken to an operating point on `mos_ss_mismatch` at seeds {SEED} and {SEED + 1}, and "
        "each device's threshold shift (`delvto`) and mobility factor (`factuo`) is read back. The run stops "
        "unless every device has both off their nominal values and changed between the seeds. At seed "
        f"{SEED} the {len(shifts)} shifts lie between {min(shifts):.1f} mV and {max(shifts):.1f} mV.",
        "",
    ]

    # benches
    lines += ["## Benches", "",
              "The benches follow the thesis's test methods (Even Låte, doctoral thesis, Article A, section 2.3). "
              "Two INV_X1 in series drive CK and D from ideal sources, four INV_X1 load Q, and D changes at every "
              "falling edge of CK, so that each rising edge writes the value opposite the stored one. The cell has "
              "its own VDD and VNW sources. Q is judged at the end of every high phase and of the low phase after "
              "it, and it must lie within 10% of VDD of the right rail, a stricter level than the thesis's 25% "
              "and 75%. Every form runs at schematic level and the extracted row on its extracted subcircuit, both "
              "on `cornerMOSlv.lib`, with one ngspice thread per run, "
              "Gear integration and an absolute current tolerance of 1 fA. A run whose log holds an error, or "
              "whose operating point needed ngspice's pseudo-transient fallback, stops the study. The "
              "exceptions are runs that stall in ngspice's step control (timestep too small), as a mismatch "
              "sample can on a driver's edge. A capture run is run once more with a step a third as long, and a "
              "pair run once more with the trapezoidal rule.",
              "",
              markdown(["bench", "what runs", "judged by"], [
                  ["capture", "Q starts opposite the first value, then four rising edges write 0, 1, 0, 1 with "
                   "61 us phases (8.192 kHz)", "Q at every probe"],
                  ["retention", "a 1 or a 0 written with 61 us phases, CK parked low or high, D set to the "
                   "opposite value, VNW raised from VDD to 1.20 V over 61 us, then 1 s of standby with steps of "
                   "at most 1 ms", "Q at the end of the transient, and Q of an operating point started from the "
                   "final node voltages"],
                  ["mismatch", f"the capture bench on `mos_ss_mismatch` at -40 C and 0.36 V, {SAMPLES} samples "
                   f"with seeds {SEED} to {SEED + SAMPLES - 1}, every device of the bench drawn anew",
                   "every sample captures"],
                  ["clock-to-Q", "the capture bench at the CI corners", "CK at the pin to Q, both at half VDD, "
                   "the slower of the two edges of each direction"],
                  ["pair", "the capture bench with eight edges writing 0, 1, 0, 1, 1, 0, 0, 1 and a second "
                   "flip-flop on the same clock pin whose D is the first one's Q, four INV_X1 on its Q",
                   "the second Q at every probe, one cycle behind"],
                  ["push-out", f"the capture bench at {SLOW.name} with {SETTLED_PHASE * 1e3:g} ms phases, so D is "
                   f"steady {SETTLED_PHASE * 1e3:g} ms before each edge instead of 61 us",
                   "the clock-to-Q of each direction against the capture bench's"],
                  ["energy", "at typ_0p40V_25C with 1 us phases, D toggling for two cycles, then steady at 1 and at "
                   "0 for two cycles each", "energy from the cell's VDD and VNW, plus VDD times the charge the "
                   "drivers put into CK and D on their rising edges, per cycle"],
                  ["leakage", "four copies (stored Q at 0 and 1, D at 0 and 1) at DC, CK at the standby level, "
                   "every node started at its state and settled by a 10 ms transient, then an operating point",
                   "power from every source, the mean over D for each stored state"],
              ]), "",
              "The retention judgement has two parts because a weak node can drift for hundreds of milliseconds. "
              "The operating point started from the final state finds the equilibrium that the drift is heading "
              "to, and a state that has none near it ends on the other rail.",
              ""]

    # acceptance
    header = ["form"] + [corner.name for corner in CAPTURE_CORNERS]
    rows = []
    for key in keys:
        rows.append([names[key]] + [mark(data["capture"][(key, corner.name)]["captures"])
                                    for corner in CAPTURE_CORNERS])
    lines += ["## Acceptance", "",
              "A form is accepted when it captures both values at every corner below, keeps both states for 1 s "
              "at every retention corner with CK at the level its datasheet names, and captures in all "
              f"{SAMPLES} mismatch samples with 1 ms phases, so that function and not speed is judged. It must "
              f"also settle within one phase at {SLOW.name}. Its clock-to-Q with D set up 61 us ahead of the "
              f"edge may exceed that with D set up {SETTLED_PHASE * 1e3:g} ms ahead by at most "
              f"{PUSH_OUT * 100:.0f}%. This is the study's own form of the characteriser's 10% push-out rule, with "
              "a reference taken at one fixed age of D, so a form that passes should have a setup time shorter "
              "than one phase of the 8.192 kHz clock. The cross-checks compare it with the characterised setup. "
              "And a flip-flop driving another one's D directly "
              "must pass the new value only at the next edge, at every CI corner, so that its hold time is "
              "shorter than its own clock-to-Q.",
              "", "### Capture with 61 us phases, driving four INV_X1", "", markdown(header, rows), ""]
    rows = [[names[key]] + [mark(data["pair"][(key, corner.name)]["captures"]) for corner in CI_CORNERS]
            for key in keys]
    lines += ["### A pair with 61 us phases", "", markdown(["form"] + [corner.name for corner in CI_CORNERS], rows),
              ""]
    rows = []
    scale = UNITS[SLOW.name][0]
    for key in keys:
        short, settled = data["capture"][(key, SLOW.name)], data["settle"][key]
        growth = push_out(short, settled)
        row = [names[key]]
        for record in (short, settled):
            row.append("-" if record["rise"] is None else
                       f"{significant(record['rise'] / scale)} / {significant(record['fall'] / scale)}")
        row += ["-" if growth is None else f"{growth * 100:+.1f}%", mark(growth is not None and growth <= PUSH_OUT)]
        rows.append(row)
    lines += [f"### Clock-to-Q at {SLOW.name} against the age of D", "",
              "Clock-to-Q is given as Q rising / Q falling in us, and the push-out is the larger growth of the two.",
              "", markdown(["form", "D 61 us ahead", f"D {SETTLED_PHASE * 1e3:g} ms ahead", "push-out", "settles"],
                           rows), ""]
    header = ["form", "CK"] + [corner.name for corner in RETENTION_CORNERS]
    rows = []
    for key in keys:
        for level in LEVELS:
            row = [names[key], level + (" (named)" if level == found[key]["standby"] else "")]
            for corner in RETENTION_CORNERS:
                held = [data["retention"][(key, corner.name, level, value)]["holds"] for value in (0, 1)]
                row.append(" / ".join(mark(value) for value in held))
            rows.append(row)
    lines += ["### Retention for 1 s in standby, stored 0 / stored 1", "",
              "VNW is 1.20 V, VDD is the corner's supply and D is held at the opposite value. The named level "
              "is the one with fewer losses, and between equals the one with the lower standby leakage. The "
              "extracted row is named at the level of the form it holds, which its datasheet gives.",
              "", markdown(header, rows), ""]

    rows = []
    for key in keys:
        tried = searched[key]["tried"]
        rows.append([names[key], f"{tried[f'{SAMPLE_PHASE:.12g}']} of {SAMPLES}",
                     f"{tried[f'{PHASE:.12g}']} of {SAMPLES}", clock_text(searched[key])])
    lines += ["### Mismatch at slow_0p36V_m40C", "",
              "The highest all-sample clock is found by bisection of the phase on a log scale, in "
              f"{SEARCH_STEPS} halvings between 61 us and 1 ms, or between {SHORTEST_PHASE * 1e6:g} us and 61 us when "
              "61 us already passes. It is the clock of the shortest phase at which every sample captured.", "",
              markdown(["form", "capture, 1 ms phases", "capture, 61 us phases", "highest all-sample clock"], rows),
              ""]

    # figures
    rows = []
    for key in keys:
        row = [names[key], found[key]["devices"], f"{found[key]['sites']} ({found[key]['width']:.2f})"]
        for corner in CI_CORNERS:
            record = data["capture"][(key, corner.name)]
            scale = UNITS[corner.name][0]
            row.append("-" if record["rise"] is None else
                       f"{significant(record['rise'] / scale)} / {significant(record['fall'] / scale)}")
        energy = data["energy"][key]
        row.append(f"{energy['toggle'] * 1e15:.2f} / {energy['steady'] * 1e15:.2f}"
                   + ("" if energy["captures"] else " (fails)"))
        standby = found[key]["standby"]
        for vnw in (TYPICAL.vdd, VNW_STANDBY):
            states = data["leakage"][(key, round(vnw, 3), standby)]["states"]
            row.append(f"{picowatts(states['0'])} / {picowatts(states['1'])}")
        rows.append(row)
    lines += ["## Figures", "",
              "Clock-to-Q is given as Q rising / Q falling, energy per cycle as data toggling / data steady, and "
              "leakage as stored 0 / stored 1 at typ_0p40V_25C with CK at the form's named level. A dash marks a "
              "corner where the form does not capture, and a lost state is one the cell can't hold at DC. An "
              "energy marked (fails) comes from a form that does not capture in the energy bench, so it is not "
              "the energy of a working cycle. The extracted row repeats its form's area estimate.", "",
              markdown(["form", "devices", "sites (um)"] + [f"clock-to-Q {corner.name} ({UNITS[corner.name][1]})"
                                                          for corner in CI_CORNERS]
                       + ["energy (fJ)", "leakage, VNW = VDD (pW)", "leakage, VNW = 1.20 V (pW)"], rows), ""]
    lines += ["![Q and the slave's latch node at slow_0p36V_m40C](dff_pg_capture.png)", "",
              f"*Q (solid) and the slave's latch node (dotted) of each form and of the extracted cell in the "
              f"capture bench at slow_0p36V_m40C. Run: {run_name(meta)}.*", ""]

    # choice
    lines += ["## Choice", ""]
    accepted_keys = [key for key in CANDIDATES if found[key]["accepted"]]
    size = f"{found[choice]['sites']} sites ({found[choice]['width']:.2f} um) and {found[choice]['devices']} devices"
    if accepted:
        others = [NAMES[key] for key in accepted_keys if key != choice]
        if others:
            lines.append(f"The {NAMES[choice]} form is the smallest of the accepted pass-gate forms "
                         f"({', '.join([NAMES[choice]] + others)}), at {size}, so DFF_PG takes it.")
        else:
            lines.append(f"The {NAMES[choice]} form is the only pass-gate form that is accepted, so DFF_PG takes "
                         f"it, at {size}.")
    else:
        lines.append(f"No pass-gate form is accepted. DFF_PG takes the {NAMES[choice]} form, which misses "
                     f"{len(found[choice]['misses'])} rows, and each miss below stays a row of `signoff/pending` "
                     f"with its figure.")
    if found[COMPARISON]["accepted"]:
        lines.append(f"The transmission-gate form is accepted too, at {found[COMPARISON]['sites']} sites and "
                     f"{found[COMPARISON]['devices']} devices, and stays the comparison row.")
        ours = mean_leakage(data["leakage"][(choice, VNW_STANDBY, level)])
        theirs = mean_leakage(data["leakage"][(COMPARISON, VNW_STANDBY, found[COMPARISON]["standby"])])
        narrower = found[choice]["sites"] - found[COMPARISON]["sites"]
        notes = []
        if narrower >= 0:
            notes.append(f"by the area estimate it is {narrower} site{'' if narrower == 1 else 's'} narrower than "
                         "DFF_PG" if narrower else "by the area estimate it is as wide as DFF_PG")
        if theirs < ours:
            notes.append(f"DFF_PG leaks {ours / theirs:.1f} times as much in standby (VNW at 1.20 V, mean of the "
                         "stored states)")
        if notes:
            lines.append("Note that " + ", and that ".join(notes) + ", so on this process the single-transistor "
                         "gates save devices but " + ("neither area nor leakage." if len(notes) == 2 else
                                                      "not " + ("area." if narrower >= 0 else "leakage.")))
    worst = max((data["retention"][(choice, corner.name, level, value)] for corner in RETENTION_CORNERS
                 for value in (0, 1)), key=lambda record: record["worst"])
    lines += ["", f"The closest retention case of DFF_PG with CK {level} is a stored {worst['value']} at "
              f"{worst['corner']}, where Q ends {worst['worst'] * 100:.1f}% of VDD off its rail against the "
              f"{LEVEL * 100:.0f}% allowed.", ""]
    lines += [f"The datasheet names CK **{level}** in standby. "
              + ("Both levels keep every state at every retention corner, and this one leaks less."
                 if found[choice]["lost"]["low"] == found[choice]["lost"]["high"] == 0 else
                 f"With CK {level} the form loses {found[choice]['lost'][level]} of the "
                 f"{2 * len(RETENTION_CORNERS)} states, against "
                 f"{found[choice]['lost']['low' if level == 'high' else 'high']} the other way."), ""]
    if all_sample["phase"] is not None and clock_of(all_sample["phase"]) >= CLOCK:
        lines += [f"Every sample captures at 8.192 kHz, so the block's clock stays at 8.192 kHz.", ""]
    elif all_sample["phase"] is not None and clock_of(all_sample["phase"]) >= CLOCK / 2:
        lines += [f"Not every sample captures at 8.192 kHz ({searched[choice]['tried'][f'{PHASE:.12g}']} of "
                  f"{SAMPLES} with 61 us phases), while all do up to {clock_text(all_sample)}. The block's clock "
                  "is therefore 4.096 kHz, because a slow sample needs more than one 61 us phase to pass a weak "
                  "level through its pass gate.", ""]
    else:
        lines += [f"The all-sample clock is {clock_text(all_sample)}, below even 4.096 kHz.", ""]
    lines += drawn_cell(results, data, found, kept, block, names)
    rows = [[names[key], row, figure] for key in CANDIDATES + (COMPARISON, EXTRACTED_KEY)
            for row, figure in found[key]["misses"]]
    lines += ["### Misses", "", markdown(["form", "row", "figure"], rows) if rows else "No form misses a row.", ""]

    lines += ["## Cross-checks", "",
              "Each figure kind is checked once against a second estimate in `tests/test_study_dff.py`. The "
              "chosen form's clock-to-Q at typ_0p40V_25C, the mean of its rising and falling Q, must lie within "
              "a factor of two of two INV_X1 fanout-of-4 stages (its pass gate and its reader). Its retention "
              "bench at tt, 85 C, shortened to 20 ms, must end within 1% of VDD of the same standby circuit "
              "started at the ideal stored state. And the chosen form with its pass gates made 0.15 / 0.13, "
              "like the thesis's form, must fail to capture at slow_0p36V_m40C. The push-out row is compared with the "
              "characteriser, whose setup times for the chosen form at slow_0p36V_m40C must all be shorter than "
              "one 61 us phase where the row passes.", "",
              "## Not studied", "",
              *(["- Wire resistance, which the extraction does not hold."] if not cell["resistors"] else []),
              "- The other forms as drawn, because only the chosen form has a layout.",
              "- Setup and hold times, which the characteriser measures. The push-out row bounds the setup time at "
              "the slow corner only.",
              "- Mismatch at the retention corners, and at any corner other than slow_0p36V_m40C.",
              "- The kit's sg13g2_dfrbpq_1, which `doc/compare.md` runs through the same energy bench.", "",
              "## Run", "", f"Every figure here comes from one run: {run_line(meta)}. The work folder "
              "`build/study_dff/` holds every deck and log and `results.json`, and "
              f"`{COMMAND} --reuse` writes this page again from it.", ""]
    return "\n".join(lines)


def plot(results, work, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    meta = results["meta"]
    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    keys = row_keys(results)
    names = dict(NAMES, **{EXTRACTED_KEY: f"{NAMES[meta['extracted']['base']]}, extracted"})
    fig, axes = pyplot.subplots(1, len(keys), figsize=(2.0 * len(keys), 2.2), sharey=True)
    for axis, key in zip(axes, keys):
        folder = Path(work) / "capture" / f"{key}_{SLOW.name}_{PHASE * 1e6:.6g}us"
        times, _, _, q, _, slave = wave(folder, 5)
        axis.plot(times * 1e6, q, "-", color="black", linewidth=0.8, label="Q")
        axis.plot(times * 1e6, slave, ":", color="tab:blue", linewidth=0.8, label="slave node")
        axis.set_title(names[key])
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("V")
    axes[0].legend()
    fig.text(0.01, 0.01, run_name(meta).replace("`", ""), fontsize=5, color="dimgray")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(Path(out) / "dff_pg_capture.png", dpi=100, metadata={"Software": run_name(meta).replace("`", "")})
    pyplot.close(fig)


def write(results, work, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "dff_pg.md").write_text(document(results))
    plot(results, work, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--work", type=Path, default=Path("build/study_dff"))
    parser.add_argument("--out", type=Path, default=Path("doc/study"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, metavar="PATH",
                        help="the drawn DFF_PG's extracted netlist, run as a row of its own")
    parser.add_argument("--reuse", action="store_true", help="write the document from the last results.json again")
    args = parser.parse_args(argv)
    if args.reuse:
        path = args.work / "results.json"
        if not path.is_file():
            print(f"{COMMAND}: no {path}; run without --reuse first", file=sys.stderr)
            return 2
        results = json.loads(path.read_text())
    else:
        try:
            results = study(args.work, args.workers, args.extracted)
        except (FormError, spice.SchematicError) as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 2
    meta = results["meta"]
    write(results, args.work, args.out)
    print(f"study: {meta['runs']} ngspice runs on {meta['workers']} workers in {meta['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
