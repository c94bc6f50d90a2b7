"""Leakage with VNW bias and Vmin of each logic cell, gathered for the datasheets."""

import argparse
import json
import sys
from pathlib import Path

from erva import leakage, template, vmin
from erva.char import cells

VMIN_CORNERS = ("typ_0p40V_25C", "slow_0p36V_m40C")


def leakage_figures(name, work):
    description = leakage.read_description(template.ROOT / "cells", name)
    netlist = leakage.read_netlist(template.ROOT / "build/extracted" / f"{name}.spice", name,
                                   "signoff extract signoff/erva.toml")
    cell = leakage.table_cell(netlist, description["functions"], description["stored"])
    corners = leakage.table_corners(template.ROOT / "corners.toml", leakage.TABLE_CORNERS)
    figures, errors = leakage.run_tables([(cell, netlist, True)], corners, work)
    if errors:
        raise SystemExit(f"cellfigures: {name}: {errors[0]}")
    found = []
    for figure in figures:
        found.append(dict(state=leakage.state_text(cell.inputs, figure.state), corner=figure.corner.name,
                          vnw=figure.vnw, nominal_pw=figure.nominal.cell_power * 1e12,
                          reverse_pw=figure.reverse.cell_power * 1e12,
                          gate_pa=figure.nominal.input_current * 1e12,
                          vnw_pa=figure.reverse.vnw_current * 1e12,
                          pull_up_off=bool(leakage.pull_up_off(cell, figure.state))))
    return found


def vmin_figures(name, work):
    cell = cells.load(name)
    found = {}
    for corner in VMIN_CORNERS:
        try:
            setup = vmin.standalone(name, corner, None, None, Path(work) / corner)
            result = vmin.find(cell, setup, log=lambda *args: None)
        except vmin.VminError as error:
            raise SystemExit(f"cellfigures: {name} at {corner}: {error}")
        found[corner] = dict(vmin=result.vmin, bound=result.bound, fo4_s=result.fo4)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erva.cellfigures")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/cellfigures"))
    args = parser.parse_args(argv)
    command = "python -m erva.cellfigures " + " ".join(args.cells) + f" --out {args.out}"
    data = {"generated_by": command, "commit": leakage.git_commit(), "cells": {}}
    for name in args.cells:
        data["cells"][name] = dict(leakage=leakage_figures(name, args.work / name / "leakage"),
                                   vmin=vmin_figures(name, args.work / name / "vmin"))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
