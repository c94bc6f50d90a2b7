"""Our cells beside the nearest kit cell: fanout-of-4 delay and energy, and leakage; reported and never gated."""

import argparse
import itertools
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from erva import corners as corner_table
from erva import datasheet, kit, leakage, spice, template
from erva.char import cells, ngspice
from erva.study import dff_pg
from erva.study.sizing import StudyError
from erva.datasheet import DatasheetError, arc_name
from erva.leakage import CheckError, shown, state_text

GOAL = 0.1
GOAL_CORNER = "typ_0p40V_25C"
KIT_WRITER = "signoff extract signoff/kit.toml"
NOT_BIASED = "n/a (body on VDD)"
KIT_LIBERTY = "kit_{corner}.lib"
SHIPPED_CORNER = "typ_1p20V_25C"
SHIPPED_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
UNITS = {"time": "ns", "capacitance": "fF", "energy": "fJ", "leakage": "pW", "voltage": "V", "area": "um2"}


def renamed(text, pins):
    return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: pins.get(match.group(0), match.group(0)), text)


def pair(name, cell_dir, netlists):
    """Our cell and its kit counterpart as table cells, with their netlists; None if the kit has no counterpart."""
    description = leakage.read_description(cell_dir, name)
    kit = description["kit"]
    if not kit:
        return None
    netlist = leakage.read_netlist(Path(netlists) / f"{name}.spice", name, "signoff extract signoff/erva.toml")
    if "VNW" not in netlist.ports:
        raise CheckError(f"{netlist.path}: {name} has no VNW port")
    ours = leakage.table_cell(netlist, description["functions"])

    pins = description["kit_pins"]
    kit_netlist = leakage.read_netlist(Path(netlists) / f"{kit}.spice", kit, KIT_WRITER)
    functions = {pins.get(output, output): renamed(text, pins) for output, text in description["functions"].items()}
    theirs = leakage.table_cell(kit_netlist, functions)
    if sorted(pins.get(pin, pin) for pin in ours.inputs) != sorted(theirs.inputs):
        raise CheckError(f"{kit_netlist.path}: the inputs of {kit} ({' '.join(theirs.inputs)}) are not those of "
                         f"{name} ({' '.join(ours.inputs)}) under its kit_pins")
    return ours, netlist, theirs, kit_netlist, pins


def kit_state(ours, theirs, pins, state):
    levels = {pins.get(pin, pin): level for pin, level in zip(ours.inputs, state)}
    return tuple(levels[pin] for pin in theirs.inputs)


def ratio(ours, theirs):
    return ours / theirs if theirs > 0 else float("nan")


def rows(pairs, figures):
    """One row per state and corner: our figure and the kit's figure in the same state."""
    found = {(figure.cell.name, figure.corner.name, figure.state): figure for figure in figures}
    table = []
    for ours, theirs, pins in pairs:
        for figure in figures:
            if figure.cell is not ours:
                continue
            kit = found.get((theirs.name, figure.corner.name, kit_state(ours, theirs, pins, figure.state)))
            if kit is not None:
                table.append((figure, kit))
    return table


def goal_ratio(figures, ours, theirs):
    """Our mean leakage at reverse bias over the kit cell's mean, at the goal corner."""
    mine = leakage.mean_power(figures, ours, GOAL_CORNER, reverse=True)
    kit = leakage.mean_power(figures, theirs, GOAL_CORNER)
    if mine is None or kit is None:
        return None
    return ratio(mine, kit)


def state_lines(table):
    lines = [("cell", "state", "corner", "ours nominal pW", "ours reverse pW", "kit cell", "kit nominal pW",
              "kit reverse", "nominal/kit", "reverse/kit")]
    for figure, kit in table:
        lines.append((figure.cell.name, state_text(figure.cell.inputs, figure.state), figure.corner.name,
                      shown(figure.nominal.cell_power * 1e12), shown(figure.reverse.cell_power * 1e12), kit.cell.name,
                      shown(kit.nominal.cell_power * 1e12), NOT_BIASED,
                      shown(ratio(figure.nominal.cell_power, kit.nominal.cell_power)),
                      shown(ratio(figure.reverse.cell_power, kit.nominal.cell_power))))
    return leakage.columns(lines)


# fanout of 4, from the Liberty of both

def kit_pairs(names):
    """Our cells that name a kit cell, each with that kit cell as the characteriser loads it."""
    pairs = []
    for name in names:
        try:
            ours = cells.load(name)
            if ours.kit:
                pairs.append((ours, cells.load(ours.kit)))
        except cells.CellError as error:
            raise DatasheetError(str(error))
    if not pairs:
        raise DatasheetError("no cell with a kit counterpart")
    return pairs


def cell_arcs(cell):
    return [(pin, output) for pin, output, _, _ in cell.arcs()]


def kit_figures(names, kit_libs, command):
    """The kit cells' fanout-of-4 figures from our characterisation of them, with the reference cell of the same run."""
    pairs = kit_pairs(names)
    data = {"generated_by": command, "commit": leakage.git_commit(), "units": UNITS, "liberties": {}, "cells": {}}
    for corner in datasheet.CORNERS:
        path = Path(kit_libs) / KIT_LIBERTY.format(corner=corner)
        library = datasheet.Library(path)
        vdd = library.voltage("VDD")
        expected = corner_table.get(corner).vdd
        if abs(vdd - expected) > 1e-6:
            raise DatasheetError(f"{path}: VDD is {vdd:g} V, and {corner} runs at {expected:g} V")
        data["liberties"][corner] = {"path": datasheet.shown(path), "header": library.first_line}
        arcs = {datasheet.REFERENCE: datasheet.reference_arcs(library)}
        arcs.update((theirs.name, cell_arcs(theirs)) for _, theirs in pairs)
        for name, found in arcs.items():
            data["cells"].setdefault(name, {})[corner] = {"vdd": vdd, **datasheet.cell_figures(library, name, found, vdd)}

    # the kit's own Liberty, read by the same method, shows how far our characterisation of its cells lies from IHP's
    shipped = datasheet.Library(kit.root() / SHIPPED_LIBERTY)
    vdd = datasheet.number(shipped.group.get("nom_voltage"), f"{shipped.path} nom_voltage")
    data["kit_liberty"] = {"path": datasheet.shown(shipped.path), "corner": SHIPPED_CORNER,
                           "cells": {theirs.name: {"vdd": vdd, **datasheet.cell_figures(shipped, theirs.name,
                                                                                        cell_arcs(theirs), vdd)}
                                     for _, theirs in pairs}}
    return data


@dataclass
class FanoutRow:
    corner: str
    ours: str
    kit: str
    arc: str
    kit_arc: str
    mine: dict
    theirs: dict
    my_leakage: float
    kit_leakage: float


def fanout_rows(names, lib_dir, kit_path):
    """Our cells from lib/ and the kit cells from the kit figures, arc by arc at every CI corner."""
    data = datasheet.read_kit_figures(kit_path)
    libraries = {corner: datasheet.Library(Path(lib_dir) / f"erva_{corner}.lib") for corner in datasheet.CORNERS}
    datasheet.check_reference(data, kit_path, libraries)
    rows = []
    for corner, library in libraries.items():
        vdd = library.voltage("VDD")
        for ours, theirs in kit_pairs(names):
            mine = datasheet.cell_figures(library, ours.name, cell_arcs(ours), vdd)
            kept = datasheet.kit_entry(data, kit_path, theirs.name, corner)
            if abs(kept["vdd"] - vdd) > 1e-6:
                raise DatasheetError(f"{kit_path}: {theirs.name} at {corner} runs at {kept['vdd']:g} V, "
                                     f"ours at {vdd:g} V")
            for pin, output in cell_arcs(ours):
                name = arc_name(ours.kit_pins.get(pin, pin), ours.kit_pins.get(output, output))
                if name not in kept["arcs"]:
                    raise DatasheetError(f"{kit_path}: {theirs.name} has no arc {name} at {corner}")
                rows.append(FanoutRow(corner, ours.name, theirs.name, arc_name(pin, output), name,
                                      mine["arcs"][arc_name(pin, output)], kept["arcs"][name],
                                      mine["leakage"], kept["leakage"]))
    return data, rows


def fanout_figures(figures, leakage_pw):
    """Delay rise, fall and mean, energy per transition, mean leakage and leakage-delay product."""
    return [figures["cell_rise"], figures["cell_fall"], figures["delay"], figures["cycle"], leakage_pw,
            leakage_pw * figures["delay"]]


FANOUT_HEADER = ("delay rise (ns)", "delay fall (ns)", "delay mean (ns)", "energy per transition (fJ)",
                 "mean leakage (pW)", "leakage x delay (pW ns)")


def fanout_lines(data, kit_path, rows):
    lines = ["## Fanout-of-4 delay and energy", "",
             "Each arc is read from the Liberty at its own cell's fanout-of-4 point, as the datasheets in doc/cells "
             "describe: the load is four of the arc's input pins and each edge has the slew that the cell gives "
             "itself in a chain. Our cells are read from lib/. The kit cells are characterised by the same "
             "characteriser (python -m erva.char) from their netlists of `signoff extract signoff/kit.toml`, "
             f"with the PMOS bodies on VDD as the kit draws them, and their figures are kept in "
             f"{datasheet.shown(kit_path)}, written by `{data['generated_by']}` at commit "
             f"{data.get('commit', 'unknown')}.",
             "",
             "The mean delay is that of the rise and the fall. The energy per transition is the internal energy of "
             "both edges plus the load's C VDD^2, halved. The leakage is the Liberty's cell_leakage_power, the mean "
             "over the input states with VNW at VDD, and the leakage-delay product is that leakage times the mean "
             "delay. The ratio is ours over the kit's.", ""]
    for corner in datasheet.CORNERS:
        lines += [f"### {corner}", "", "| cell | arc | " + " | ".join(FANOUT_HEADER) + " |",
                  "|---|---|" + "---|" * len(FANOUT_HEADER)]
        for row in rows:
            if row.corner != corner:
                continue
            mine = fanout_figures(row.mine, row.my_leakage)
            theirs = fanout_figures(row.theirs, row.kit_leakage)
            lines.append(f"| {row.ours} | {row.arc} | " + " | ".join(shown(value) for value in mine) + " |")
            lines.append(f"| {row.kit} | {row.kit_arc} | " + " | ".join(shown(value) for value in theirs) + " |")
            lines.append("| ratio | | " + " | ".join(shown(ratio(a, b)) for a, b in zip(mine, theirs)) + " |")
        lines.append("")

    shipped = data.get("kit_liberty")
    if shipped:
        lines += ["### The kit cells against the kit's own Liberty", "",
                  f"At {shipped['corner']} the kit ships its own Liberty ({shipped['path']}). Read by the same method "
                  "at its own fanout-of-4 point, it sets our characterisation of each kit cell against IHP's. "
                  "The ratio is ours over IHP's.", "",
                  "| kit cell | arc | figure | python -m erva.char | kit Liberty | ratio |", "|---|---|---|---|---|---|"]
        for kit_cell, entry in shipped["cells"].items():
            ours = datasheet.kit_entry(data, kit_path, kit_cell, shipped["corner"])
            for name, arc in entry["arcs"].items():
                mine = ours["arcs"].get(name)
                if mine is None:
                    raise DatasheetError(f"{kit_path}: {kit_cell} has no arc {name} at {shipped['corner']}")
                for key, label in (("load", "load (fF)"), ("cell_rise", "delay rise (ns)"),
                                   ("cell_fall", "delay fall (ns)"), ("cycle", "energy per transition (fJ)")):
                    lines.append(f"| {kit_cell} | {name} | {label} | {shown(mine[key])} | {shown(arc[key])} | "
                                 f"{shown(ratio(mine[key], arc[key]))} |")
        lines.append("")
    return lines


def fanout_table(rows):
    lines = [("cell", "arc", "corner") + FANOUT_HEADER]
    for row in rows:
        for name, arc, figures, leakage_pw in ((row.ours, row.arc, row.mine, row.my_leakage),
                                               (row.kit, row.kit_arc, row.theirs, row.kit_leakage)):
            lines.append((name, arc, row.corner) + tuple(shown(value) for value in fanout_figures(figures, leakage_pw)))
    return leakage.columns(lines)


# flip-flops: energy per cycle through the study's bench

# the kit flip-flop's reset is held inactive, on the cell's own supply
HELD = {"RESET_B": "VDD"}
ENERGY_CORNER = dff_pg.TYPICAL


def flipflops(names, cell_dir):
    """The flip-flops among names, by the kind of their cell description."""
    return [name for name in names if leakage.read_cell_table(cell_dir, name)[0].get("kind") == "flipflop"]


def flipflop_pins(cell_dir, name):
    """Our flip-flop's data, clock and output pins, and its kit cell with the kit's names for them."""
    table, path = leakage.read_cell_table(cell_dir, name)
    description = leakage.read_description(cell_dir, name)
    storage = table.get("ff", {})
    data, clock = storage.get("next_state"), storage.get("clocked_on")
    outputs = list(description["functions"])
    if not data or not clock or len(outputs) != 1:
        raise CheckError(f"{path}: a flip-flop needs [ff] next_state and clocked_on and one output in [function]")
    if not description["kit"]:
        raise CheckError(f"{path}: {name} names no kit cell")
    roles = {data: "D", clock: "CK", outputs[0]: "Q"}
    kit_roles = {description["kit_pins"].get(pin, pin): role for pin, role in roles.items()}
    return roles, description["kit"], kit_roles


def wrapper(netlist, roles, held=None):
    """The bench's DUT (D CK Q VDD VNW VSS) around a netlist's cell, every port of which must be placed."""
    held = held or {}
    nodes = []
    for port in netlist.ports:
        if port in roles:
            nodes.append(roles[port])
        elif port in leakage.SUPPLIES:
            nodes.append(port)
        elif port in held:
            nodes.append(held[port])
        else:
            raise CheckError(f"{netlist.path}: port {port} of {netlist.name} is neither a pin of the bench, "
                             f"a supply nor held")
    missing = sorted(set(roles.values()) - set(nodes))
    if missing:
        raise CheckError(f"{netlist.path}: {netlist.name} has no pin for the bench's {', '.join(missing)}")
    return [f".include {Path(netlist.path).resolve()}", f".subckt DUT {' '.join(dff_pg.PORTS)}",
            f"XCELL {' '.join(nodes)} {netlist.name}", ".ends DUT"]


def energy_run(folder, netlist, roles, held=None, corner=ENERGY_CORNER):
    """The study's energy bench on one netlist: energy per cycle with data toggling and steady, in fJ."""
    form = dff_pg.Form(netlist.name, netlist.name, ())
    deck, windows = dff_pg.energy_deck(form, corner)
    empty = "\n".join(dff_pg.subckt(form, "DUT")) + "\n"
    if deck.count(empty) != 1:
        raise CheckError(f"the study's energy deck no longer holds its cell as {empty!r}")
    deck = deck.replace(empty, "\n".join(wrapper(netlist, roles, held)) + "\n")
    measures = re.findall(r"^meas tran (\S+) ", deck, re.M)
    try:
        values = dff_pg.simulate(folder, deck, measures)
        times, _, _, q = dff_pg.wave(folder, 3)
        worst = dff_pg.judge(times, q, dff_pg.probes(dff_pg.ENERGY_CYCLES, dff_pg.ENERGY_PHASE), corner.vdd)
    except (ngspice.SimulationError, StudyError, OSError, ValueError) as error:
        raise CheckError(f"{netlist.name}: the energy bench failed: {error}")
    if worst > dff_pg.LEVEL:
        raise CheckError(f"{netlist.name} does not capture in the energy bench (Q {worst * 100:.0f}% of VDD off its "
                         f"rail), so its energy is not that of a working cycle")

    # each window spans two cycles
    energy = {}
    for name in windows:
        charge = sum(value for key, value in values.items() if key.startswith(f"q_{name}_"))
        energy[name] = (values[f"e_{name}"] + corner.vdd * charge) / 2 * 1e15
    text = Path(netlist.path).read_text().splitlines()
    heading = list(itertools.takewhile(lambda line: line.startswith("*"), text))
    return {"netlist": datasheet.shown(netlist.path), "first_line": text[0] if text else "",
            "extracted": any("extracted by" in line for line in heading),
            "toggle": energy["toggle"], "steady": (energy["high"] + energy["low"]) / 2, "high": energy["high"],
            "low": energy["low"], "worst": worst}


def flipflop_energy(names, cell_dir, netlists, work, command):
    """Each flip-flop and its kit cell through the same bench, as the kit figures file keeps them."""
    found = {}
    for name in names:
        roles, kit_cell, kit_roles = flipflop_pins(cell_dir, name)
        ours = leakage.read_netlist(Path(netlists) / f"{name}.spice", name, "signoff extract signoff/erva.toml")
        theirs = leakage.read_netlist(Path(netlists) / f"{kit_cell}.spice", kit_cell, KIT_WRITER)
        folder = Path(work) / "energy"
        found[name] = {"generated_by": command, "commit": leakage.git_commit(), "corner": ENERGY_CORNER.name,
                       "vdd": ENERGY_CORNER.vdd, "phase_us": dff_pg.ENERGY_PHASE * 1e6, "kit": kit_cell,
                       "held": {port: node for port, node in HELD.items() if port in theirs.ports},
                       "cells": {name: energy_run(folder / name, ours, roles),
                                 kit_cell: energy_run(folder / kit_cell, theirs, kit_roles, HELD)}}
    return found


STANDBY_HOLD = 10e-3
STANDBY_AVERAGE = 1e-3


def standby_form(netlist, roles, held=None):
    """A flip-flop study form that holds a netlist's cell under the bench's port names (D CK Q VDD VNW VSS), so
    that the study's benches run a kit cell as they run ours."""
    names = {**roles, **(held or {})}
    body, inside = [], False
    for line in spice.continued_lines(Path(netlist.path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == netlist.name:
            inside = True
        elif inside and head == ".ends":
            break
        elif inside:
            body.append(" ".join([words[0]] + [word if "=" in word else names.get(word, word) for word in words[1:]]))
    if not body:
        raise CheckError(f"{netlist.path}: no body of {netlist.name}")
    # the devices name the cell's inner nodes, which the study's operating points start from
    devices = []
    for line in body:
        nodes = [word for word in line.split()[1:] if "=" not in word]
        kinds = [kind for kind in ("nmos", "pmos") if len(nodes) == 5 and nodes[4].endswith(f"_{kind}")]
        if kinds:
            devices.append(dff_pg.Device(kinds[0], nodes[0], nodes[1], nodes[2], 0.0, 0.0, line.split()[0]))
    if not devices:
        raise CheckError(f"{netlist.path}: {netlist.name} holds no MOS device")
    return dff_pg.Form(netlist.name, netlist.name, tuple(devices), source=datasheet.shown(netlist.path),
                       netlist=tuple(body))


def standby_leakage(folder, form, value, level, corner=ENERGY_CORNER):
    """Power that the cell draws from its own supplies and through its D and CK pins over the last millisecond of a
    10 ms standby after the study's write of value, with CK parked at level and D at the opposite value; None where
    the write or the hold failed."""
    deck = dff_pg.retention_deck(form, corner, value, level, hold=STANDBY_HOLD)
    stop = 4 * dff_pg.PHASE + STANDBY_HOLD
    measure = ["let cell = -(v(vdd_cell) * i(VCELL) + v(VNW) * i(VCELLW)) + v(d) * i(VDPIN) + v(ck) * i(VCKPIN)",
               f"meas tran leak avg cell from={stop - STANDBY_AVERAGE:.9g} to={stop:.9g}", ".endc"]
    if deck.count(".endc") != 1:
        raise CheckError("the study's retention deck no longer ends its control block once")
    deck = deck.replace(".endc", "\n".join(measure))
    try:
        values = dff_pg.simulate(folder, deck, ["leak"])
        columns = dff_pg.wave(folder, len(dff_pg.bench_nodes(form)))
    except (ngspice.SimulationError, StudyError, OSError, ValueError) as error:
        raise CheckError(f"{form.key}: the standby bench failed: {error}")
    q = columns[1 + dff_pg.bench_nodes(form).index("q")]
    held = abs(float(q[-1]) - value * corner.vdd) <= dff_pg.LEVEL * corner.vdd
    return values["leak"] * 1e12 if held else None


def standby_figures(names, cell_dir, netlists, work, command, jobs=1):
    """Each flip-flop and its kit cell in standby: leakage per stored state and retention at the study's corners,
    with the clock parked at the level that our cell's datasheet names."""
    found = {}
    for name in names:
        roles, kit_cell, kit_roles = flipflop_pins(cell_dir, name)
        table, path = leakage.read_cell_table(cell_dir, name)
        level = table.get("datasheet", {}).get("standby_clock")
        if level not in dff_pg.LEVELS:
            raise CheckError(f"{path}: [datasheet] standby_clock must be low or high")
        cells_found = {}
        for cell, cell_roles, held in ((name, roles, None), (kit_cell, kit_roles, HELD)):
            writer = KIT_WRITER if cell == kit_cell else "signoff extract signoff/erva.toml"
            form = standby_form(leakage.read_netlist(Path(netlists) / f"{cell}.spice", cell, writer), cell_roles, held)
            folder = Path(work) / "standby" / cell
            record = {"netlist": form.source, "leakage_pw": {}, "retention": {}}

            def retention(task):
                corner, value = task
                try:
                    return dff_pg.retention_job(folder, form, corner, value, level)
                except (ngspice.SimulationError, StudyError, OSError, ValueError) as error:
                    raise CheckError(f"{cell}: the retention bench failed at {corner.name}: {error}")

            tasks = [(corner, value) for corner in dff_pg.RETENTION_CORNERS for value in (0, 1)]
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                leaks = list(pool.map(lambda value: standby_leakage(folder / f"leakage_{value}", form, value, level),
                                      (0, 1)))
                results = list(pool.map(retention, tasks))
            record["leakage_pw"] = {str(value): leak for value, leak in zip((0, 1), leaks)}
            for (corner, value), result in zip(tasks, results):
                record["retention"].setdefault(corner.name, {})[str(value)] = dict(
                    written=result["written"], holds=result["holds"], worst=result["worst"])
            cells_found[cell] = record
        found[name] = {"generated_by": command, "commit": leakage.git_commit(), "kit": kit_cell, "level": level,
                       "vnw": dff_pg.VNW_STANDBY, "corner": ENERGY_CORNER.name, "cells": cells_found}
    return found


def standby_lines(data, path, names):
    sections = data.get("standby") or {}
    lines = []
    for name in names:
        entry = sections.get(name)
        if not entry:
            continue
        kit_cell, level = entry["kit"], entry["level"]
        ours, theirs = entry["cells"][name], entry["cells"][kit_cell]

        def power(record, value):
            found = record["leakage_pw"][value]
            return "lost" if found is None else f"{found:.1f}"

        def kept(record, corner, value):
            found = record["retention"][corner][value]
            return "yes" if found["holds"] else ("not written" if not found["written"] else "**no**")

        lines += [f"### {name} beside {kit_cell} in standby", "",
                  f"Both cells run the flip-flop study's retention bench with CK parked {level}, as {name}'s "
                  f"datasheet names, and D at the opposite value. VNW is raised to {entry['vnw']:.2f} V, which "
                  f"reaches only {name}, since {kit_cell} has its PMOS bodies on VDD. Leakage is the power that the "
                  f"cell draws from its own supplies and through its D and CK pins over the last millisecond of a "
                  f"10 ms hold at {entry['corner']}, and "
                  f"retention is the study's 1 s hold. The figures were written by `{entry['generated_by']}` at "
                  f"commit {entry['commit']}.", "",
                  f"| figure | {name} | {kit_cell} |", "|---|---|---|"]
        for value in ("0", "1"):
            lines.append(f"| leakage, stored {value} (pW) | {power(ours, value)} | {power(theirs, value)} |")
        for corner in ours["retention"]:
            for value in ("0", "1"):
                lines.append(f"| keeps a stored {value} at {corner} | {kept(ours, corner, value)} | "
                             f"{kept(theirs, corner, value)} |")
        lines.append("")
    return lines


def write_flipflop_run(args, option, key, run, shown):
    """One run over the flip-flops among --cells into section key of the kit figures file, whose other figures
    stay as they are; run(flips) gives the figures and shown(data, path, flips) the text printed."""
    path = Path(args.kit_figures)
    try:
        flips = flipflops(args.cells, args.cell_dir)
        if not flips:
            raise CheckError(f"{option} runs flip-flops, and none of {' '.join(args.cells)} is one")
        data = datasheet.read_kit_figures(path)
        kept = kept_flipflops(path, key)
        kept.update(run(flips))
    except (DatasheetError, CheckError) as error:
        print(f"compare: error: {error}")
        return 2
    data[key] = kept
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(shown(data, path, flips))
    print(f"compare: wrote {path}")
    return 0


def netlist_text(record):
    kind = "extracted netlist" if record["extracted"] else "schematic, for want of an extracted netlist"
    return f"{record['netlist']} ({kind})"


def flipflop_lines(data, path, names):
    lines = ["## Flip-flop energy per cycle", "",
             "Each flip-flop and its kit cell run through the energy bench of the flip-flop study "
             "(doc/study/dff_pg.md). Two INV_X1 in series drive CK and D, four INV_X1 load Q, and the cell has its "
             "own VDD and VNW sources. The energy of a cycle is that drawn through the cell's VDD and VNW, plus VDD "
             "times the charge that the drivers put into CK and D on their rising edges. D changes at every falling "
             "edge of CK for two cycles (toggling), then holds at 1 and at 0 for two cycles each (steady, the mean "
             "of the two). The kit cell's PMOS bodies are on VDD as the kit draws them. The ratio is ours over the "
             "kit's.", ""]
    for name in names:
        entry = datasheet.flipflop_entry(data, path, name)
        kit_cell = entry["kit"]
        ours, theirs = entry["cells"][name], entry["cells"][kit_cell]
        held = ", ".join(f"{port} tied to {node}" for port, node in entry.get("held", {}).items())
        lines += [f"### {name} beside {kit_cell}", "",
                  f"The bench runs at {entry['corner']} with {entry['phase_us']:g} us phases, {name} from "
                  f"{netlist_text(ours)} and {kit_cell} from {netlist_text(theirs)}"
                  + (f" with {held}" if held else "") + f". The figures were written by `{entry['generated_by']}` "
                  f"at commit {entry['commit']}.", "",
                  f"| figure | {name} | {kit_cell} | ratio |", "|---|---|---|---|"]
        for key, label in (("toggle", "energy per cycle, data toggling (fJ)"),
                           ("steady", "energy per cycle, data steady (fJ)")):
            lines.append(f"| {label} | {shown(ours[key])} | {shown(theirs[key])} | "
                         f"{shown(ratio(ours[key], theirs[key]))} |")
        lines.append("")
    return lines


# leakage, simulated

def page(command, commit, corners, pairs, figures, fanout=()):
    lines = [
        f"<!-- generated by {command} at commit {commit}; do not edit -->",
        "",
        "# Our cells beside the kit's",
        "",
        "Each of our logic cells is set beside the nearest sg13g2_stdcell cell, which signoff extracts from the "
        "kit's layout as it extracts ours. Delay and energy are compared at a fanout of 4 at the CI corners, and "
        "leakage at those corners and at slow_1p08V_125C. Nothing here is gated.",
        "",
        *fanout,
        "## Leakage",
        "",
        "Each cell is run through the leakage bench of `erva leakage --tables` next to its kit cell. "
        "The kit's PMOS bodies are on VDD, so reverse bias does not apply "
        "to them, and both of our figures are set against the kit cell's nominal leakage. The figures are means over "
        "the input states, in pW.",
        "",
        f"The goal is our mean leakage at {GOAL_CORNER} with reverse bias at most {GOAL:g} of the kit cell's at the "
        f"same supply. It is reported and does not gate anything.",
        "",
        "| cell | kit cell | ours, reverse (pW) | kit (pW) | ratio | goal met |",
        "|---|---|---|---|---|---|",
    ]
    for ours, theirs, _ in pairs:
        value = goal_ratio(figures, ours.name, theirs.name)
        if value is None:
            continue
        mine = leakage.mean_power(figures, ours.name, GOAL_CORNER, reverse=True)
        kit = leakage.mean_power(figures, theirs.name, GOAL_CORNER)
        lines.append(f"| {ours.name} | {theirs.name} | {shown(mine * 1e12)} | {shown(kit * 1e12)} | {shown(value)} | "
                     f"{'yes' if value <= GOAL else 'no'} |")

    lines += ["", "### Every corner", "",
              "| cell | corner | ours, nominal (pW) | ours, reverse (pW) | kit (pW) | nominal/kit | reverse/kit |",
              "|---|---|---|---|---|---|---|"]
    for ours, theirs, _ in pairs:
        for corner in corners:
            nominal = leakage.mean_power(figures, ours.name, corner.name)
            reverse = leakage.mean_power(figures, ours.name, corner.name, reverse=True)
            kit = leakage.mean_power(figures, theirs.name, corner.name)
            if None in (nominal, reverse, kit):
                continue
            lines.append(f"| {ours.name} | {corner.name} | {shown(nominal * 1e12)} | {shown(reverse * 1e12)} | "
                         f"{shown(kit * 1e12)} | {shown(ratio(nominal, kit))} | {shown(ratio(reverse, kit))} |")
    return "\n".join(lines) + "\n"


def compare(args, command):
    """Figures, the cell pairs, notes and tool errors."""
    notes, errors = [], []
    names = list(args.corners or leakage.TABLE_CORNERS + (leakage.FAST_CORNERS if args.fast else ()))
    try:
        corners = leakage.table_corners(args.corners_file, names)
        for corner in corners:
            leakage.reverse_vnw(corner)
    except CheckError as error:
        return [], [], notes, [str(error)], []

    try:
        flips = flipflops(args.cells, args.cell_dir)
    except CheckError as error:
        return [], [], notes, [str(error)], []
    pairs, entries = [], []
    for name in args.cells:
        if name in flips:
            continue
        try:
            found = pair(name, args.cell_dir, args.netlists)
        except CheckError as error:
            errors.append(str(error))
            continue
        if found is None:
            notes.append(f"{name}: the kit has no counterpart")
            continue
        ours, netlist, theirs, kit_netlist, pins = found
        pairs.append((ours, theirs, pins))
        entries += [(ours, netlist, True), (theirs, kit_netlist, False)]
    if not entries:
        return [], pairs, notes, errors or ["no cell with a kit counterpart to run"], []

    fanout, section = [], []
    try:
        data, fanout = fanout_rows([ours.name for ours, _, _ in pairs], args.lib_dir, args.kit_figures)
        section = fanout_lines(data, args.kit_figures, fanout)
        if flips:
            section += flipflop_lines(data, args.kit_figures, flips)
            section += standby_lines(data, args.kit_figures, flips)
        section += vmin_lines(data, args.kit_figures, args.cell_figures, pairs)
    except DatasheetError as error:
        errors.append(str(error))

    try:
        figures, run_errors = leakage.run_tables(entries, corners, args.work, args.jobs)
    except CheckError as error:
        return [], pairs, notes, errors + [str(error)], fanout
    errors += run_errors

    if args.out and not errors:
        try:
            text = page(command, leakage.git_commit(), corners, pairs, figures, section)
        except CheckError as error:
            return figures, pairs, notes, errors + [str(error)], fanout
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    return figures, pairs, notes, errors, fanout


def argument_parser():
    parser = argparse.ArgumentParser(prog="erva compare",
                                     description="Each cell beside the nearest kit cell; never gated.")
    parser.add_argument("--cells", nargs="+", required=True, help="our cells; each CELL.toml names its kit cell")
    parser.add_argument("--corners", nargs="+", help=f"corners (default: {' '.join(leakage.TABLE_CORNERS)})")
    parser.add_argument("--fast", action="store_true", help=f"add {' and '.join(leakage.FAST_CORNERS)}")
    parser.add_argument("--corners-file", default="corners.toml", help="corner table")
    parser.add_argument("--cell-dir", default="cells", help="folder of the cells' NAME/NAME.toml")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists, kit cells too")
    parser.add_argument("--work", default="build/compare", help="folder for the ngspice runs")
    parser.add_argument("--out", help="Markdown page of the comparison")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--lib-dir", default=str(template.ROOT / "lib"), help="folder of our erva_CORNER.lib")
    parser.add_argument("--kit-figures", default=str(template.ROOT / datasheet.KIT_FIGURES),
                        help="the kit cells' fanout-of-4 figures, which --kit-libs writes")
    parser.add_argument("--cell-figures", default="doc/cells/figures.json",
                        help="our cells' Vmin and leakage, which make docs writes")
    parser.add_argument("--kit-libs", help="folder of kit_CORNER.lib from python -m erva.char; write --kit-figures "
                                           "from it and run nothing else")
    parser.add_argument("--standby", action="store_true",
                        help="run the flip-flops among --cells and their kit cells through the study's retention "
                             "bench for leakage per stored state and retention, keep the figures in --kit-figures and "
                             "run nothing else")
    parser.add_argument("--vmin", action="store_true",
                        help="run erva vmin on the kit counterparts of the logic cells among --cells, keep the figures "
                             "in --kit-figures and run nothing else")
    parser.add_argument("--energy", action="store_true",
                        help="run the flip-flops among --cells and their kit cells through the study's energy bench, "
                             "keep the figures in --kit-figures and run nothing else")
    return parser


def kept_flipflops(path, key="flipflops"):
    """The flip-flop figures (or another run's section) of an existing kit figures file, which a new kit run must
    not lose."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
        found = data.get(key, {})
        if not isinstance(found, dict):
            raise ValueError(f"{key} is not an object")
    except (json.JSONDecodeError, AttributeError, ValueError) as error:
        what = {"flipflops": "flip-flop"}.get(key, key)
        raise CheckError(f"{path}: cannot keep its {what} figures ({error}); remove the file to start afresh")
    return found


def write_kit_figures(args, command):
    try:
        flips = flipflops(args.cells, args.cell_dir)
        data = kit_figures([name for name in args.cells if name not in flips], args.kit_libs, command)
        kept = kept_flipflops(args.kit_figures)
        kept_vmin = kept_flipflops(args.kit_figures, "vmin")
        kept_standby = kept_flipflops(args.kit_figures, "standby")
    except (DatasheetError, CheckError) as error:
        print(f"compare: error: {error}")
        return 2
    if kept:
        data["flipflops"] = kept
    if kept_vmin:
        data["vmin"] = kept_vmin
    if kept_standby:
        data["standby"] = kept_standby
    out = Path(args.kit_figures)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"compare: wrote {out}")
    return 0


def flipflop_table(data, names):
    lines = [("cell", "kit cell", "ours toggling fJ", "ours steady fJ", "kit toggling fJ", "kit steady fJ")]
    for name in names:
        entry = data["flipflops"][name]
        ours, theirs = entry["cells"][name], entry["cells"][entry["kit"]]
        lines.append((name, entry["kit"], shown(ours["toggle"]), shown(ours["steady"]), shown(theirs["toggle"]),
                      shown(theirs["steady"])))
    return leakage.columns(lines)


def kit_vmin(names, cell_dir, netlists, work):
    """Vmin of each cell's kit counterpart at the low-supply corners, by erva vmin's own search."""
    from erva import cellfigures
    found = {}
    for name in names:
        paired = pair(name, cell_dir, netlists)
        if paired is None:
            continue
        theirs = paired[2]
        try:
            found[theirs.name] = cellfigures.vmin_figures(theirs.name, Path(work) / "vmin" / theirs.name)
        except SystemExit as error:
            raise CheckError(str(error))
    if not found:
        raise CheckError(f"none of {' '.join(names)} has a kit counterpart")
    return found


def write_vmin(args, command):
    """The kit cells' Vmin into the kit figures file, whose other figures stay as they are."""
    path = Path(args.kit_figures)
    try:
        flips = flipflops(args.cells, args.cell_dir)
        data = datasheet.read_kit_figures(path)
        data["vmin"] = dict(generated_by=command, commit=leakage.git_commit(),
                            cells=kit_vmin([name for name in args.cells if name not in flips], args.cell_dir,
                                           args.netlists, args.work))
    except (DatasheetError, CheckError) as error:
        print(f"compare: error: {error}")
        return 2
    path.write_text(json.dumps(data, indent=1) + "\n")
    for kit_name, corners in data["vmin"]["cells"].items():
        for corner, entry in corners.items():
            print(f"compare: {kit_name} at {corner}: Vmin {entry['vmin']:.4f} V (bound {entry['bound']})")
    print(f"compare: wrote {path}")
    return 0


def vmin_lines(kit_data, kit_path, figures_path, pairs):
    """The Vmin section: ours from the datasheets' figures file beside the kit cells' from the kit figures."""
    kit_vmins = kit_data.get("vmin")
    if not kit_vmins:
        return []
    ours_data = datasheet.read_generated(figures_path, "cell figures", "make docs")
    lines = ["## Vmin", "",
             "Vmin is the lowest supply at which every output ends within 10% of its rail for every input vector, "
             "driving four INV_X1, found by `python -m erva vmin` for our cells and the kit cells alike. Ours are "
             f"from {datasheet.shown(figures_path)}, written by `{ours_data['generated_by']}` at commit "
             f"{ours_data['commit']}, and the kit's from {datasheet.shown(kit_path)}, written by "
             f"`{kit_vmins['generated_by']}` at commit {kit_vmins['commit']}.",
             "", "| cell | kit cell | corner | ours (V) | kit (V) |", "|---|---|---|---|---|"]
    for ours, theirs, _ in pairs:
        mine = ours_data["cells"].get(ours.name, {}).get("vmin", {})
        kit_entry = kit_vmins["cells"].get(theirs.name)
        if not kit_entry:
            continue
        for corner, entry in kit_entry.items():
            if corner not in mine:
                raise DatasheetError(f"{figures_path}: no Vmin of {ours.name} at {corner}")
            lines.append(f"| {ours.name} | {theirs.name} | {corner} | {mine[corner]['vmin']:.3f} | "
                         f"{entry['vmin']:.3f} |")
    return lines + [""]


def main(argv=None):
    command = "python -m erva compare" if argv is not None else "python -m erva.compare"
    argv = sys.argv[1:] if argv is None else list(argv)
    args = argument_parser().parse_args(argv)
    if sum(map(bool, (args.kit_libs, args.energy, args.vmin, args.standby))) > 1:
        print("compare: error: --kit-libs, --energy, --vmin and --standby are separate runs")
        return 2
    run = " ".join([command, *argv])
    if args.standby:
        return write_flipflop_run(
            args, "--standby", "standby",
            lambda flips: standby_figures(flips, args.cell_dir, args.netlists, args.work, run, args.jobs),
            lambda data, path, flips: "\n".join(standby_lines(data, path, flips)))
    if args.vmin:
        return write_vmin(args, run)
    if args.kit_libs:
        return write_kit_figures(args, run)
    if args.energy:
        return write_flipflop_run(
            args, "--energy", "flipflops",
            lambda flips: flipflop_energy(flips, args.cell_dir, args.netlists, args.work, run),
            lambda data, path, flips: flipflop_table(data, flips))
    figures, pairs, notes, errors, fanout = compare(args, run)
    if fanout:
        print(fanout_table(fanout))
    flips = flipflops(args.cells, args.cell_dir) if not errors else []
    if flips:
        print(flipflop_table(datasheet.read_kit_figures(args.kit_figures), flips))
    table = rows(pairs, figures)
    if table:
        print(state_lines(table))
    for ours, theirs, _ in pairs:
        value = goal_ratio(figures, ours.name, theirs.name)
        if value is not None:
            print(f"compare: {ours.name}: mean leakage at {GOAL_CORNER} with reverse bias is {shown(value)} of "
                  f"{theirs.name}'s (goal at most {GOAL:g}, reported only)")
    for note in notes:
        print(f"compare: note: {note}")
    for error in errors:
        print(f"compare: error: {error}")
    if args.out and not errors:
        print(f"compare: wrote {args.out}")
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
