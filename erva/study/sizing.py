"""Sizing study of INV_X1 and NAND2_X1 on the kit's models, at schematic level with ideal wires."""

import argparse
import itertools
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from erva import kit
from erva.char import ngspice

COMMAND = "python -m erva.study.sizing"
ROOT = Path(__file__).resolve().parent.parent.parent

PROCESSES = ("tt", "ss", "sf", "fs")
TEMPERATURES = (-40, 25, 125)
VDD = 0.40
VDD_SLOW = 0.36
VNW_REVERSE = 1.20
NMOS_LENGTH = 0.13
PMOS_LENGTHS = (0.13, 0.20, 0.30, 0.35, 0.40, 0.50)
PMOS_WIDTHS = (0.20, 0.30, 0.40)
NMOS_WIDTHS = (0.15, 0.20, 0.25)
UNIT_WIDTH = 1.0
LEAKAGE_CORNERS = (("tt", 25), ("tt", 125))

DEVICE_POINTS = 20
TRANSFER_POINTS = 200
LEVEL = 0.10
CHAIN = 4
VMIN_LOW, VMIN_HIGH, VMIN_STEPS = 0.02, 0.40, 8

DELAY_CORNERS = (("tt", 25, VDD), ("ss", -40, VDD_SLOW), ("tt", 25, 1.20))
FANOUT = 4
WINDOW_FIRST, WINDOW_TRIES = 1e-9, 8
CROSSCHECK_CORNERS = (("tt", 25), ("sf", 125))
CROSSCHECK_STEP = 0.003

KIT_CELLS = {"INV_X1": "sg13g2_inv_1", "NAND2_X1": "sg13g2_nand2_1"}
INPUTS = {"INV_X1": ("A",), "NAND2_X1": ("A", "B")}
MODES = (("INV_X1", "A"), ("NAND2_X1", "A"), ("NAND2_X1", "AB"))

# Leakage currents are picoamperes, below ngspice's default abstol of 1 pA. A tighter abstol than 1 fA
# gives the same leakage but makes Newton fail at ss, -40 C and a low supply.
OPTIONS = ".option abstol=1e-15 reltol=1e-5 vntol=1e-9"

# When Newton, gmin stepping and source stepping all fail, ngspice falls back to a pseudo-transient that
# reports success while far from the solution (a chain of gates at ss, -40 C and 0.15 V ends with every
# node near 0.7 VDD), so a log that mentions it makes the run an error.
FALLBACK = ("transient op",)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Size:
    nmos_width: float
    pmos_width: float
    pmos_length: float

    @property
    def label(self):
        return f"wn{self.nmos_width:.2f}_wp{self.pmos_width:.2f}_lp{self.pmos_length:.2f}"


FIRST = Size(0.25, 0.30, 0.30)
SIZES = [Size(wn, wp, lp) for lp, wp, wn in itertools.product(PMOS_LENGTHS, PMOS_WIDTHS, NMOS_WIDTHS)]
SHORT_LIST = ([Size(0.25, 0.30, lp) for lp in PMOS_LENGTHS]
              + [Size(0.25, wp, 0.30) for wp in PMOS_WIDTHS if wp != 0.30]
              + [Size(wn, 0.30, 0.30) for wn in NMOS_WIDTHS if wn != 0.25]
              + [Size(0.25, 0.20, 0.35), Size(0.25, 0.20, 0.50)])


# reading ngspice output

def read_curve(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, as numpy rows."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise StudyError(f"{path} holds {max(len(lines) - 1, 0)} points")
    if len(lines[0]) != columns:
        raise StudyError(f"{path} has {len(lines[0])} columns, expected {columns}")
    try:
        data = numpy.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise StudyError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != columns:
        raise StudyError(f"{path} has ragged rows")
    if not numpy.all(numpy.isfinite(data)):
        raise StudyError(f"{path} holds a value that is not finite")
    return data.T


def point(sweep, value):
    """Index of the sweep point at value; the sweep must hold it."""
    index = int(numpy.argmin(numpy.abs(sweep - value)))
    if abs(sweep[index] - value) > 1e-6:
        raise StudyError(f"the sweep has no point at {value} V")
    return index


def on_off(overdrive, current, vdd):
    """On-current at |Vgs| = VDD and off-current at Vgs = 0, both at |Vds| = VDD."""
    on = float(current[point(overdrive, vdd)])
    off = float(current[point(overdrive, 0.0)])
    if not 0 < off < on:
        raise StudyError(f"drain current {off:.3e} A off and {on:.3e} A on is not a working device")
    return on, off


def switching_threshold(vin, vout):
    """VM, where Vout = Vin, and the gain |dVout/dVin| there, from one inverting DC transfer curve."""
    vin, vout = numpy.asarray(vin, float), numpy.asarray(vout, float)
    if vin.shape != vout.shape or vin.size < 3:
        raise StudyError("a transfer curve needs equal input and output columns of three points or more")
    if not numpy.all(numpy.diff(vin) > 0):
        raise StudyError("the input of a transfer curve must rise point by point")
    difference = vout - vin
    if difference[0] <= 0 or difference[-1] >= 0:
        raise StudyError("the output does not cross the input, so the gate is not inverting over the sweep")
    changes = numpy.nonzero(numpy.diff(numpy.sign(difference)))[0]
    if len(changes) != 1 and not (len(changes) == 2 and difference[changes[0] + 1] == 0):
        raise StudyError(f"the output crosses the input {len(changes)} times")
    index = changes[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    vm = vin[index] + fraction * (vin[index + 1] - vin[index])
    gain = abs(numpy.interp(vm, vin, numpy.gradient(vout, vin)))
    return float(vm), float(gain)


def bisect(passes, low, high, steps):
    """Lowest passing supply in a fixed number of halvings; both ends are tried first and returned as bounds."""
    if not passes(high):
        return high, "above"
    if passes(low):
        return low, "below"
    for _ in range(steps):
        middle = round(0.5 * (low + high), 6)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, "measured"


# benches

def header(title, process, temp, gates=None, options=OPTIONS):
    lines = [f"* {title}", ngspice.models(process), f".temp {temp}", options]
    if gates == "kit":
        lines.append(f".include {kit.root() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
    elif gates is not None:
        lines += schematic("INV_X1", gates) + schematic("NAND2_X1", gates)
    return lines


def schematic(cell, size):
    """The cell as cells/ draws it, with the sizes under study."""
    nmos = f"sg13_lv_nmos w={size.nmos_width:.3f}u l={NMOS_LENGTH:.3f}u ng=1 m=1"
    pmos = f"sg13_lv_pmos w={size.pmos_width:.3f}u l={size.pmos_length:.3f}u ng=1 m=1"
    if cell == "INV_X1":
        return [".subckt INV_X1 A Y VDD VNW VSS", f"XN0 Y A VSS VSS {nmos}", f"XP0 Y A VDD VNW {pmos}",
                ".ends INV_X1"]
    return [".subckt NAND2_X1 A B Y VDD VNW VSS", f"XN0 Y A n1 VSS {nmos}", f"XN1 n1 B VSS VSS {nmos}",
            f"XP0 Y A VDD VNW {pmos}", f"XP1 Y B VDD VNW {pmos}", ".ends NAND2_X1"]


def gate(name, cell, inputs, output, size):
    """One instance; size None places the kit's nearest cell, whose PMOS bodies are on VDD."""
    inputs = list(inputs)[:len(INPUTS[cell])]
    if size is None:
        return f"X{name} {output} {' '.join(inputs)} VDD VSS {KIT_CELLS[cell]}"
    return f"X{name} {' '.join(inputs)} {output} VDD VNW VSS {cell}"


def supplies(vdd, vnw):
    return [f"VSUP VDD 0 {vdd}", f"VWELL VNW 0 {vnw}", "VGND VSS 0 0"]


def curve_control(vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "run", *vectors, ".endc", ".end"]


def device_deck(device, width, length, process, temp, vdd, body):
    """One transistor, |Vds| = VDD, |Vgs| swept from 0 to VDD; the PMOS gate source sits between source and gate."""
    title = f"{device} W={width} L={length} at {process} {temp} C, VDD {vdd} V, body {body} V"
    if device == "nmos":
        circuit = [f"VD d 0 {vdd}", "VG g 0 0", f"XM d g 0 0 sg13_lv_nmos w={width:.3f}u l={length:.3f}u ng=1 m=1"]
        drain = "-i(VD)"
    else:
        circuit = [f"VS s 0 {vdd}", "VG s g 0", f"VB b 0 {body}", "VD d 0 0",
                   f"XM d g s b sg13_lv_pmos w={width:.3f}u l={length:.3f}u ng=1 m=1"]
        drain = "i(VD)"
    sweep = f".dc VG 0 {vdd} {vdd / DEVICE_POINTS:.10g}"
    return "\n".join(header(title, process, temp) + circuit + [sweep]
                     + curve_control([f"let drain = {drain}", "wrdata curve.txt drain"])) + "\n"


def transfer_deck(cell, mode, size, process, temp, vdd):
    """DC transfer curve, output open; mode A holds B at VDD, mode AB drives both inputs together."""
    title = f"{cell} input {mode} transfer, {size.label}, at {process} {temp} C, VDD {vdd} V"
    inputs = ["IN", "VDD" if mode == "A" else "IN"]
    lines = header(title, process, temp, size) + supplies(vdd, vdd) + [
        "VIN IN 0 0", gate("DUT", cell, inputs, "Y", size), f".dc VIN 0 {vdd} {vdd / TRANSFER_POINTS:.10g}"]
    return "\n".join(lines + curve_control(["wrdata curve.txt v(Y)"])) + "\n"


def states(cell):
    names = INPUTS[cell]
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def state_name(state):
    return "".join(f"{pin.lower()}{bit}" for pin, bit in state.items())


def leakage_deck(cell, size, process, temp, vdd, vnw):
    """Every input state in turn; an input at 1 sits at VDD, so the gate current it draws counts."""
    who = "kit" if size is None else size.label
    title = f"{cell} leakage, {who}, at {process} {temp} C, VDD {vdd} V, VNW {vnw} V"
    pins = INPUTS[cell]
    lines = header(title, process, temp, "kit" if size is None else size) + supplies(vdd, vnw)
    lines += [f"V{pin} {pin} 0 0" for pin in pins] + [gate("DUT", cell, pins, "Y", size), ".control"]
    delivered = " + ".join(["v(VDD)*i(VSUP)", "v(VNW)*i(VWELL)"] + [f"v({pin})*i(V{pin})" for pin in pins])
    for state in states(cell):
        name = state_name(state)
        lines += [f"alter V{pin} dc = {vdd if bit else 0}" for pin, bit in state.items()]
        lines += ["op", f"let leak_{name} = -({delivered})", f"let well_{name} = -v(VNW)*i(VWELL)",
                  f"print leak_{name} well_{name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def chain_deck(cell, mode, size, process, temp, vdd):
    """Two chains of identical gates, fed LEVEL off each rail, solved as one operating point."""
    title = f"{cell} input {mode} chains of {CHAIN}, {size.label}, at {process} {temp} C, VDD {vdd:.6f} V"
    # eight gates from a cold start need more Newton steps than the default 100
    lines = header(title, process, temp, size, OPTIONS + " itl1=1000") + supplies(vdd, vdd)
    lines += [f"VLOW l0 0 {LEVEL * vdd:.6g}", f"VHIGH h0 0 {(1 - LEVEL) * vdd:.6g}"]
    for chain in "lh":
        for stage in range(1, CHAIN + 1):
            source = f"{chain}{stage - 1}"
            inputs = [source, "VDD" if mode == "A" else source]
            lines.append(gate(f"{chain.upper()}{stage}", cell, inputs, f"{chain}{stage}", size))
    lines += [".control", "op", f"let out_low = v(l{CHAIN})", f"let out_high = v(h{CHAIN})",
              "print out_low out_high", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(cell, size, process, temp, vdd, window):
    """A ramp, a shaping gate, the gate under test and its fanout, all of one cell and size."""
    title = f"{cell} fanout of {FANOUT} delay, {size.label}, at {process} {temp} C, VDD {vdd} V"
    ramp = window / 1000
    rise, fall = window / 10, window / 10 + window / 2
    half = vdd / 2
    lines = header(title, process, temp, size) + supplies(vdd, vdd) + [
        f"VIN IN 0 PWL(0 0 {rise:.4g} 0 {rise + ramp:.4g} {vdd} {fall:.4g} {vdd} {fall + ramp:.4g} 0)",
        gate("SHAPE", cell, ["IN", "VDD"], "A", size), gate("DUT", cell, ["A", "VDD"], "Y", size)]
    lines += [gate(f"LOAD{index}", cell, ["Y", "VDD"], f"Z{index}", size) for index in range(FANOUT)]
    lines += [f".tran {window / 2000:.4g} {window:.4g}",
              f".meas tran rise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1",
              f".meas tran fall trig v(A) val={half} rise=1 targ v(Y) val={half} fall=1", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, expect=()):
    folder = Path(folder)
    (folder / "curve.txt").unlink(missing_ok=True)
    values = ngspice.run(folder, deck, expect)
    log = (folder / "ngspice.log").read_text().lower()
    found = [word for word in FALLBACK if word in log]
    if found:
        raise StudyError(f"ngspice needed {found[0]} in {folder}, so its operating point is not trusted")
    return values


def transfer_curve(folder, vdd):
    vin, vout = read_curve(Path(folder) / "curve.txt", 2)
    if abs(vin[-1] - vdd) > 1e-6 or len(vin) < TRANSFER_POINTS:
        raise StudyError(f"{folder}: the sweep ends at {vin[-1]} V after {len(vin)} points")
    return vin, vout


def chain_levels(vin, vout, vdd, stages=CHAIN):
    """Last output of a DC chain of identical gates fed LEVEL off the low and the high rail."""
    low, high = LEVEL * vdd, (1 - LEVEL) * vdd
    for _ in range(stages):
        low, high = numpy.interp(low, vin, vout), numpy.interp(high, vin, vout)
    return float(low), float(high)


def restores(low, high, vdd, stages=CHAIN):
    """An even chain must bring both levels back within LEVEL of their own rail."""
    if stages % 2:
        low, high = high, low
    return low <= LEVEL * vdd and high >= (1 - LEVEL) * vdd


# jobs, one per worker call

def device_job(work, device, width, length, process, temp, vdd, body):
    name = f"{device}_w{width:.2f}_l{length:.2f}_{process}_{temp}C_{vdd:.2f}V_b{body:.2f}"
    folder = Path(work) / "device" / name
    simulate(folder, device_deck(device, width, length, process, temp, vdd, body))
    overdrive, current = read_curve(folder / "curve.txt", 2)
    on, off = on_off(overdrive, current, vdd)
    return dict(bench="device", device=device, width=width, length=length, process=process, temp=temp, vdd=vdd,
                body=body, on=on, off=off, runs=1)


def transfer_job(work, cell, mode, size, process, temp, vdd):
    folder = Path(work) / "transfer" / f"{cell}_{mode}_{size.label}_{process}_{temp}C"
    simulate(folder, transfer_deck(cell, mode, size, process, temp, vdd))
    vin, vout = transfer_curve(folder, vdd)
    if numpy.any(numpy.diff(vout) > 1e-6 * vdd):
        raise StudyError(f"{folder}: the output of an inverting gate rises along the sweep")
    vm, gain = switching_threshold(vin, vout)
    return dict(bench="transfer", cell=cell, mode=mode, size=asdict(size), process=process, temp=temp, vdd=vdd,
                vm=vm, gain=gain, runs=1)


def leakage_job(work, cell, size, process, temp, vdd, vnw):
    who = "kit" if size is None else size.label
    folder = Path(work) / "leakage" / f"{cell}_{who}_{process}_{temp}C_vnw{vnw:.2f}"
    names = [state_name(state) for state in states(cell)]
    values = simulate(folder, leakage_deck(cell, size, process, temp, vdd, vnw),
                      [f"{kind}_{name}" for kind in ("leak", "well") for name in names])
    leak = {name: values[f"leak_{name}"] for name in names}
    if min(leak.values()) <= 0:
        raise StudyError(f"{folder}: a state delivers no power from the supplies")
    return dict(bench="leakage", cell=cell, size=None if size is None else asdict(size), process=process,
                temp=temp, vdd=vdd, vnw=vnw, states=leak, well={name: values[f"well_{name}"] for name in names},
                mean=sum(leak.values()) / len(leak), runs=1)


def vmin_job(work, cell, mode, size, process, temp):
    folder = Path(work) / "vmin" / f"{cell}_{mode}_{size.label}_{process}_{temp}C"
    runs = []

    def passes(vdd):
        step = folder / f"step{len(runs)}"
        simulate(step, transfer_deck(cell, mode, size, process, temp, vdd))
        runs.append(vdd)
        return restores(*chain_levels(*transfer_curve(step, vdd), vdd), vdd)

    vmin, bound = bisect(passes, VMIN_LOW, VMIN_HIGH, VMIN_STEPS)
    return dict(bench="vmin", cell=cell, mode=mode, size=asdict(size), process=process, temp=temp, vmin=vmin,
                bound=bound, runs=len(runs))


def delay_job(work, cell, size, process, temp, vdd):
    """The window grows tenfold until both edges are measured and settle well inside it."""
    folder = Path(work) / "delay" / f"{cell}_{size.label}_{process}_{temp}C_{vdd:.2f}V"
    window = WINDOW_FIRST
    for attempt in range(WINDOW_TRIES):
        try:
            values = simulate(folder / f"window{attempt}", delay_deck(cell, size, process, temp, vdd, window),
                              ["rise", "fall"])
        except ngspice.MeasureFailed:
            values = None
        edges = (values["rise"], values["fall"]) if values else (0, 0)
        if 0 < min(edges) and max(edges) < window / 20:
            return dict(bench="delay", cell=cell, size=asdict(size), process=process, temp=temp, vdd=vdd,
                        rise=values["rise"], fall=values["fall"], runs=attempt + 1)
        window *= 10
    raise StudyError(f"{folder}: no settled delay within {WINDOW_TRIES} windows")


def crosscheck_job(work, cell, mode, size, process, temp, vmin):
    """The whole chain as one circuit, just above and just below the Vmin found from the composed curve."""
    found = {}
    for name, vdd in (("above", vmin + CROSSCHECK_STEP), ("below", vmin - CROSSCHECK_STEP)):
        folder = Path(work) / "crosscheck" / f"{cell}_{mode}_{size.label}_{process}_{temp}C_{name}"
        values = simulate(folder, chain_deck(cell, mode, size, process, temp, vdd), ["out_low", "out_high"])
        found[name] = restores(values["out_low"], values["out_high"], vdd)
    return dict(bench="crosscheck", cell=cell, mode=mode, size=asdict(size), process=process, temp=temp, vmin=vmin,
                above=found["above"], below=found["below"], runs=2)


JOBS = dict(device=device_job, transfer=transfer_job, leakage=leakage_job, vmin=vmin_job, delay=delay_job,
            crosscheck=crosscheck_job)


def execute(job):
    kind, arguments = job
    return JOBS[kind](*arguments)


def plan(work):
    jobs = []
    supplies_at = [(process, temp, VDD) for process in PROCESSES for temp in TEMPERATURES]
    supplies_at += [("ss", temp, VDD_SLOW) for temp in TEMPERATURES]

    # lone devices
    for process, temp, vdd in supplies_at:
        for width in NMOS_WIDTHS + (UNIT_WIDTH,):
            jobs.append(("device", (work, "nmos", width, NMOS_LENGTH, process, temp, vdd, 0.0)))
        for width, length in itertools.product(PMOS_WIDTHS + (UNIT_WIDTH,), PMOS_LENGTHS):
            jobs.append(("device", (work, "pmos", width, length, process, temp, vdd, vdd)))
            if width in (FIRST.pmos_width, UNIT_WIDTH) and vdd == VDD:
                jobs.append(("device", (work, "pmos", width, length, process, temp, vdd, VNW_REVERSE)))

    # gates
    for (cell, mode), size, process, temp in itertools.product(MODES, SIZES, PROCESSES, TEMPERATURES):
        jobs.append(("transfer", (work, cell, mode, size, process, temp, VDD)))
    for cell, (process, temp) in itertools.product(INPUTS, LEAKAGE_CORNERS):
        jobs.append(("leakage", (work, cell, None, process, temp, VDD, VDD)))
        for size, vnw in itertools.product(SIZES, (VDD, VNW_REVERSE)):
            jobs.append(("leakage", (work, cell, size, process, temp, VDD, vnw)))
    for (cell, mode), size, process, temp in itertools.product(MODES, SHORT_LIST, PROCESSES, TEMPERATURES):
        jobs.append(("vmin", (work, cell, mode, size, process, temp)))
    for cell, size, (process, temp, vdd) in itertools.product(INPUTS, SHORT_LIST, DELAY_CORNERS):
        jobs.append(("delay", (work, cell, size, process, temp, vdd)))
    return jobs


def revision():
    """Short commit and whether the study's own files differ from it."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = bool(git("status", "--porcelain", "--", "erva/study", "tests/test_study.py"))
    return dict(commit=commit, dirty=dirty)


def run_name(meta):
    text = f"{COMMAND} at commit {meta['commit']}"
    return text + " (uncommitted study scripts)" if meta["dirty"] else text


def study(work, workers=None):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    meta = revision()
    jobs = plan(work)
    start = time.time()
    # the slow bisections and delays go first so that the pool does not end on them
    order = sorted(range(len(jobs)), key=lambda index: jobs[index][0] not in ("vmin", "delay"))
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        done = list(pool.map(execute, [jobs[index] for index in order]))
        records = [None] * len(jobs)
        for index, record in zip(order, done):
            records[index] = record
        checks = [("crosscheck", (work, record["cell"], record["mode"], Size(**record["size"]), record["process"],
                                  record["temp"], record["vmin"]))
                  for record in records if record["bench"] == "vmin" and Size(**record["size"]) == FIRST
                  and (record["process"], record["temp"]) in CROSSCHECK_CORNERS and record["bound"] == "measured"]
        records += list(pool.map(execute, checks))
    meta.update(seconds=time.time() - start, runs=sum(record["runs"] for record in records),
                workers=workers or os.cpu_count() or 1)
    results = dict(meta=meta, records=records)
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


# tables and plots

class Results:
    """Look-ups into the records of one study run."""

    def __init__(self, results):
        self.meta = results["meta"]
        self.records = results["records"]
        self.device, self.transfer, self.leakage, self.vmin, self.delay, self.checks = {}, {}, {}, {}, {}, []
        for record in self.records:
            bench = record["bench"]
            size = Size(**record["size"]) if record.get("size") else None
            if bench == "device":
                key = (record["device"], round(record["width"], 3), round(record["length"], 3), record["process"],
                       record["temp"], round(record["vdd"], 3), round(record["body"], 3))
                self.device[key] = record
            elif bench == "transfer":
                self.transfer[(record["cell"], record["mode"], size, record["process"], record["temp"])] = record
            elif bench == "leakage":
                key = (record["cell"], size, record["process"], record["temp"], round(record["vnw"], 3))
                self.leakage[key] = record
            elif bench == "vmin":
                self.vmin[(record["cell"], record["mode"], size, record["process"], record["temp"])] = record
            elif bench == "delay":
                self.delay[(record["cell"], size, record["process"], record["temp"], round(record["vdd"], 3))] = record
            elif bench == "crosscheck":
                self.checks.append(record)

    def on(self, device, width, length, process, temp, vdd):
        body = vdd if device == "pmos" else 0.0
        return self.device[(device, width, length, process, temp, round(vdd, 3), round(body, 3))]["on"]

    def off(self, device, width, length, process, temp, body=None):
        body = (VDD if device == "pmos" else 0.0) if body is None else body
        return self.device[(device, width, length, process, temp, VDD, round(body, 3))]["off"]

    def ratio(self, length, process, temp, vdd=VDD, drawn=True):
        pmos_width, nmos_width = (FIRST.pmos_width, FIRST.nmos_width) if drawn else (UNIT_WIDTH, UNIT_WIDTH)
        return (self.on("pmos", pmos_width, length, process, temp, vdd)
                / self.on("nmos", nmos_width, NMOS_LENGTH, process, temp, vdd))

    def vm(self, cell, mode, size, process, temp):
        return self.transfer[(cell, mode, size, process, temp)]["vm"] / VDD

    def balance(self, cell, mode, size):
        """Largest |VM/VDD - 0.5| over tt, sf and fs at the three temperatures."""
        return max(abs(self.vm(cell, mode, size, process, temp) - 0.5)
                   for process in ("tt", "sf", "fs") for temp in TEMPERATURES)

    def worst_vmin(self, cell, mode, size):
        record = max((self.vmin[(cell, mode, size, process, temp)] for process in PROCESSES for temp in TEMPERATURES),
                     key=lambda found: found["vmin"])
        return record

    def slowdown(self, cell, size, process, temp, vdd):
        """Mean of rise and fall delay relative to the first sizes'."""
        record, first = (self.delay[(cell, which, process, temp, round(vdd, 3))] for which in (size, FIRST))
        return (record["rise"] + record["fall"]) / (first["rise"] + first["fall"])

    def mean_leakage(self, cell, size, temp, vnw):
        return self.leakage[(cell, size, "tt", temp, round(vnw, 3))]["mean"]

    def kit_leakage(self, cell, temp):
        return self.leakage[(cell, None, "tt", temp, VDD)]["mean"]


def millivolts(value):
    return f"{value * 1000:.0f}"


def describe(size):
    return f"{size.nmos_width:.2f} / {size.pmos_width:.2f} / {size.pmos_length:.2f}"


def vmin_text(record):
    text = millivolts(record["vmin"])
    return {"below": f"< {text}", "above": f"> {text}"}.get(record["bound"], text)


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def tables(results):
    data = Results(results)
    sections = [f"<!-- made by {run_name(data.meta)} -->"]

    rows = []
    for length in PMOS_LENGTHS:
        row = [f"{length:.2f}"]
        for process in PROCESSES:
            row.append(f"{data.ratio(length, process, 25, drawn=False):.2f} / {data.ratio(length, process, 25):.2f}")
        row.append(f"{data.ratio(length, 'ss', -40, VDD_SLOW, drawn=False):.2f} / "
                   f"{data.ratio(length, 'ss', -40, VDD_SLOW):.2f}")
        rows.append(row)
    sections.append("## On-current ratio, per um / drawn, 25 C\n\n" + markdown(
        ["PMOS L (um)", "tt 0.40 V", "ss 0.40 V", "sf 0.40 V", "fs 0.40 V", "ss 0.36 V, -40 C"], rows))

    rows = []
    for length in PMOS_LENGTHS:
        rows.append([f"{length:.2f}"] + [f"{data.ratio(length, process, temp):.2f}"
                                         for process in PROCESSES for temp in TEMPERATURES])
    sections.append("## On-current ratio at the drawn widths, 0.40 V, by temperature\n\n" + markdown(
        ["PMOS L (um)"] + [f"{process} {temp} C" for process in PROCESSES for temp in TEMPERATURES], rows))

    rows = []
    for width in NMOS_WIDTHS + (UNIT_WIDTH,):
        rows.append([f"NMOS {width:.2f} / 0.13", "-"] + [
            f"{data.off('nmos', width, NMOS_LENGTH, 'tt', temp) / width * 1e12:.2f}" for temp in (25, 125)
            for _ in (0, 1)])
    for length in PMOS_LENGTHS:
        for width in (FIRST.pmos_width, UNIT_WIDTH):
            on = data.on("pmos", width, length, "tt", 25, VDD)
            row = [f"PMOS {width:.2f} / {length:.2f}", f"{on / width * 1e6:.3f}"]
            for temp in (25, 125):
                for body in (VDD, VNW_REVERSE):
                    row.append(f"{data.off('pmos', width, length, 'tt', temp, body) / width * 1e12:.2f}")
            rows.append(row)
    sections.append("## Off-current per um at 0.40 V, tt (pA/um)\n\n" + markdown(
        ["device W / L (um)", "PMOS on, 25 C (uA/um)", "25 C, VNW = VDD", "25 C, VNW = 1.20 V",
         "125 C, VNW = VDD", "125 C, VNW = 1.20 V"], rows))

    for cell, mode in MODES:
        rows = []
        for length in PMOS_LENGTHS:
            size = Size(FIRST.nmos_width, FIRST.pmos_width, length)
            row = [f"{length:.2f}"]
            for process in PROCESSES:
                values = [data.vm(cell, mode, size, process, temp) for temp in TEMPERATURES]
                row.append(" / ".join(f"{value:.2f}" for value in values))
            row.append(f"{data.balance(cell, mode, size):.3f}")
            rows.append(row)
        sections.append(f"## {cell} input {mode}: VM / VDD at 0.40 V (-40 / 25 / 125 C), W 0.25 / 0.30\n\n"
                        + markdown(["PMOS L (um)", "tt", "ss", "sf", "fs", "worst |VM/VDD - 0.5|, tt sf fs"], rows))

    rows = []
    for nmos_width, pmos_width in itertools.product(NMOS_WIDTHS, PMOS_WIDTHS):
        row = [f"{nmos_width:.2f} / {pmos_width:.2f}"]
        for length in PMOS_LENGTHS:
            size = Size(nmos_width, pmos_width, length)
            row.append(f"{data.vm('INV_X1', 'A', size, 'tt', 25):.2f} ({data.balance('INV_X1', 'A', size):.3f})")
        rows.append(row)
    sections.append("## INV_X1: VM / VDD at tt 25 C (worst |VM/VDD - 0.5| over tt sf fs and temperature)\n\n"
                    + markdown(["Wn / Wp (um)"] + [f"L {length:.2f}" for length in PMOS_LENGTHS], rows))

    rows = []
    for cell in INPUTS:
        kit_names = [state_name(state) for state in states(cell)]
        for size in [None] + SHORT_LIST:
            row = [cell if size is None else "", KIT_CELLS[cell] if size is None else describe(size)]
            for temp in (25, 125):
                for vnw in ((VDD,) if size is None else (VDD, VNW_REVERSE)):
                    record = data.leakage[(cell, size, "tt", temp, round(vnw, 3))]
                    row.append(" / ".join(f"{record['states'][name] * 1e12:.2f}" for name in kit_names))
                    row.append(f"{record['mean'] * 1e12:.2f}")
                    row.append(f"{record['mean'] / data.kit_leakage(cell, temp):.3f}")
                if size is None:
                    row += ["", "", ""]
            rows.append(row)
    sections.append("## Leakage at 0.40 V, tt, per state / mean (pW) / ratio to the kit cell\n\n" + markdown(
        ["cell", "Wn / Wp / Lp (um)", "25 C VNW = VDD", "mean", "ratio", "25 C VNW = 1.20 V", "mean", "ratio",
         "125 C VNW = VDD", "mean", "ratio", "125 C VNW = 1.20 V", "mean", "ratio"], rows))

    rows = []
    for size in SHORT_LIST:
        row = [describe(size)]
        for cell, mode in MODES:
            worst = data.worst_vmin(cell, mode, size)
            row.append(f"{vmin_text(worst)} ({worst['process']} {worst['temp']} C)")
            row.append(" / ".join(vmin_text(data.vmin[(cell, mode, size, process, temp)])
                                  for process, temp in (("tt", 25), ("ss", -40))))
        rows.append(row)
    sections.append("## DC Vmin (mV): worst of 12 corners, and tt 25 C / ss -40 C\n\n" + markdown(
        ["Wn / Wp / Lp (um)", "INV_X1 worst", "INV_X1 tt / ss", "NAND2_X1 A worst", "NAND2_X1 A tt / ss",
         "NAND2_X1 AB worst", "NAND2_X1 AB tt / ss"], rows))

    rows = []
    units = {VDD: (1e-9, "ns"), VDD_SLOW: (1e-6, "us"), 1.20: (1e-12, "ps")}
    for size in SHORT_LIST:
        row = [describe(size)]
        for cell in INPUTS:
            for process, temp, vdd in DELAY_CORNERS:
                record, first = (data.delay[(cell, which, process, temp, round(vdd, 3))] for which in (size, FIRST))
                unit = units[vdd][0]
                row.append(f"{record['rise'] / unit:.3g} / {record['fall'] / unit:.3g} "
                           f"({data.slowdown(cell, size, process, temp, vdd):.2f})")
        rows.append(row)
    sections.append(f"## Fanout-of-{FANOUT} delay, rise / fall (mean relative to the first sizes)\n\n" + markdown(
        ["Wn / Wp / Lp (um)"] + [f"{cell} {process} {temp} C {vdd:.2f} V ({units[vdd][1]})"
                                 for cell in INPUTS for process, temp, vdd in DELAY_CORNERS], rows))

    rows = []
    for size in SHORT_LIST:
        row = [describe(size)]
        row += [f"{data.balance(cell, 'A', size):.3f}" for cell in INPUTS]
        row += [vmin_text(data.worst_vmin(cell, "A", size)) for cell in INPUTS]
        row += [f"{data.mean_leakage(cell, size, 25, VNW_REVERSE) / data.kit_leakage(cell, 25):.3f}" for cell in INPUTS]
        row += [f"{data.slowdown(cell, size, process, temp, vdd):.2f}" for cell in INPUTS
                for process, temp, vdd in DELAY_CORNERS[:2]]
        rows.append(row)
    sections.append("## Short list\n\n" + markdown(
        ["Wn / Wp / Lp (um)", "INV VM off", "NAND2 A VM off", "INV Vmin", "NAND2 Vmin", "INV standby / kit",
         "NAND2 standby / kit", "INV delay tt", "INV delay ss", "NAND2 delay tt", "NAND2 delay ss"], rows))

    rows = [[check["cell"], check["mode"], f"{check['process']} {check['temp']} C", millivolts(check["vmin"]),
             "passes" if check["above"] else "fails", "passes" if check["below"] else "fails"]
            for check in data.checks]
    sections.append(f"## Vmin cross-check: the whole chain as one operating point, +/- {millivolts(CROSSCHECK_STEP)} mV"
                    + "\n\n" + markdown(["cell", "input", "corner", "Vmin (mV)", "above", "below"], rows))
    return "\n\n".join(sections) + "\n"


COLOURS = {"tt": "black", "ss": "tab:blue", "sf": "tab:red", "fs": "tab:green"}


def figure(columns, meta, title=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    fig, axes = pyplot.subplots(1, columns, figsize=(2.2 * columns, 2.4), squeeze=False)
    fig.text(0.01, 0.01, run_name(meta), fontsize=5, color="dimgray")
    if title:
        fig.suptitle(title, fontsize=7)
    return fig, axes[0]


def save(fig, path, meta):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": run_name(meta)})
    import matplotlib.pyplot
    matplotlib.pyplot.close(fig)


def plots(results, out):
    data = Results(results)
    meta = data.meta
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    fig, axes = figure(3, meta, "Ion,p / Ion,n at the drawn widths, PMOS 0.30 um, NMOS 0.25 / 0.13 um")
    for axis, temp in zip(axes, TEMPERATURES):
        for process in PROCESSES:
            axis.semilogy(PMOS_LENGTHS, [data.ratio(length, process, temp) for length in PMOS_LENGTHS], "o-",
                          color=COLOURS[process], label=f"{process} 0.40 V", markersize=3)
        axis.semilogy(PMOS_LENGTHS, [data.ratio(length, "ss", temp, VDD_SLOW) for length in PMOS_LENGTHS], "o--",
                      color=COLOURS["ss"], label="ss 0.36 V", markersize=3)
        axis.axhline(1.0, color="gray", linewidth=0.5)
        axis.set_ylim(0.05, 30)
        axis.set_title(f"{temp} C")
        axis.set_xlabel("PMOS L (um)")
    axes[0].set_ylabel("Ion,p / Ion,n")
    axes[0].legend()
    save(fig, out / "ion_ratio.png", meta)

    fig, axes = figure(3, meta, "VM / VDD at 0.40 V, W 0.25 / 0.30 um: 25 C solid, -40 C dotted, 125 C dashed")
    for axis, (cell, mode) in zip(axes, MODES):
        for process in PROCESSES:
            for temp, style in zip(TEMPERATURES, (":", "-", "--")):
                values = [data.vm(cell, mode, Size(FIRST.nmos_width, FIRST.pmos_width, length), process, temp)
                          for length in PMOS_LENGTHS]
                axis.plot(PMOS_LENGTHS, values, style, color=COLOURS[process], linewidth=1,
                          label=f"{process}" if temp == 25 else None)
        axis.axhline(0.5, color="gray", linewidth=0.5)
        axis.set_ylim(0.35, 0.8)
        axis.set_title(f"{cell} input {mode}")
        axis.set_xlabel("PMOS L (um)")
    axes[0].set_ylabel("VM / VDD")
    axes[0].legend()
    save(fig, out / "switching_threshold.png", meta)

    fig, axes = figure(2, meta, "mean leakage at 0.40 V over the kit cell's, W 0.25 / 0.30 um")
    for axis, temp in zip(axes, (25, 125)):
        for cell, marker in zip(INPUTS, ("o", "s")):
            for vnw, style in ((VDD, "--"), (VNW_REVERSE, "-")):
                values = [data.mean_leakage(cell, Size(FIRST.nmos_width, FIRST.pmos_width, length), temp, vnw)
                          / data.kit_leakage(cell, temp) for length in PMOS_LENGTHS]
                axis.plot(PMOS_LENGTHS, values, style, marker=marker, markersize=3, linewidth=1,
                          label=f"{cell}, VNW {'= VDD' if vnw == VDD else f'{vnw:.2f} V'}")
        axis.axhline(0.1, color="gray", linewidth=0.5)
        axis.set_ylim(0, 0.4)
        axis.set_title(f"tt {temp} C")
        axis.set_xlabel("PMOS L (um)")
    axes[0].set_ylabel("ratio")
    axes[0].legend()
    save(fig, out / "leakage.png", meta)

    fig, axes = figure(3, meta, "DC Vmin, W 0.25 / 0.30 um: 25 C solid, -40 C dotted, 125 C dashed")
    lengths = list(PMOS_LENGTHS)
    for axis, (cell, mode) in zip(axes, MODES):
        for process in PROCESSES:
            for temp, style in zip(TEMPERATURES, (":", "-", "--")):
                values = [data.vmin[(cell, mode, Size(FIRST.nmos_width, FIRST.pmos_width, length), process, temp)]
                          ["vmin"] * 1000 for length in lengths]
                axis.plot(lengths, values, style, color=COLOURS[process], linewidth=1,
                          label=f"{process}" if temp == 25 else None)
        axis.set_ylim(0, 280)
        axis.set_title(f"{cell} input {mode}")
        axis.set_xlabel("PMOS L (um)")
    axes[0].set_ylabel("Vmin (mV)")
    axes[0].legend()
    save(fig, out / "vmin.png", meta)

    fig, axes = figure(2, meta, "short list: worst DC Vmin of 12 corners against delay at ss, -40 C, 0.36 V")
    for axis, cell in zip(axes, INPUTS):
        for size in SHORT_LIST:
            delay = data.slowdown(cell, size, "ss", -40, VDD_SLOW)
            vmin = data.worst_vmin(cell, "A", size)["vmin"] * 1000
            axis.plot(delay, vmin, "o", markersize=3, color="tab:red" if size == FIRST else "black")
            axis.annotate(describe(size).replace(" ", ""), (delay, vmin), fontsize=4.5, xytext=(2, 2),
                          textcoords="offset points")
        axis.set_title(cell)
        axis.set_xlabel("FO4 delay / first sizes'")
    axes[0].set_ylabel("worst Vmin (mV), Wn/Wp/Lp in um")
    save(fig, out / "short_list.png", meta)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--work", type=Path, default=Path("build/study"))
    parser.add_argument("--out", type=Path, default=Path("doc/study"))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--reuse", action="store_true", help="plot and tabulate the last results.json again")
    args = parser.parse_args(argv)
    if args.reuse:
        results = json.loads((args.work / "results.json").read_text())
    else:
        results = study(args.work, args.workers)
    meta = results["meta"]
    (args.work / "tables.md").write_text(tables(results))
    plots(results, args.out)
    print(f"study: {meta['runs']} ngspice runs on {meta['workers']} workers in {meta['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
