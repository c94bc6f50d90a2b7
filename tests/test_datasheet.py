import json
import re
import shutil
from pathlib import Path

import pytest

from erva import corners, datasheet, leakage
from erva.char import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
EXTRACTED = ROOT / "build" / "extracted"

# the fixed point of small_ff.lib at 2 fF: rise out = 0.16 + 0.4 fall out, fall out = 0.1 + 0.2 rise out
RISE_OUT = 0.2 / 0.92
FALL_OUT = 0.1 + 0.2 * RISE_OUT


def library(name):
    return datasheet.Library(CASES / name)


def kit_file(folder, kit="small_pf.lib", reference="small_ff.lib", kit_cell="sg13g2_inv_1"):
    """Kit figures as make compare writes them, read from case libraries at every corner."""
    data = {"generated_by": "tests/test_datasheet.py", "commit": "none", "cells": {}}
    for name, case in ((datasheet.REFERENCE, reference), (kit_cell, kit)):
        figures = datasheet.cell_figures(library(case), name, [("A", "Y")], 1.2)
        data["cells"][name] = {corner: {"vdd": 1.2, **figures} for corner in datasheet.CORNERS}
    path = Path(folder) / "compare.json"
    path.write_text(json.dumps(data))
    return path


def sources(folder, ours="small_ff.lib", cell="INV_X1", kit=None):
    return datasheet.Sources(liberties={corner: CASES / ours for corner in datasheet.CORNERS},
                             kit_figures=kit or kit_file(folder), lef=ROOT / "lef" / f"{cell}.lef")


def lib_dir(tmp_path, case="small_ff.lib"):
    """A folder holding one small case under every corner's file name."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in datasheet.CORNERS:
        (folder / f"erva_{corner}.lib").symlink_to(CASES / case)
    return folder


# interpolation

def test_interpolation_matches_hand_value():
    table = library("small_ff.lib").arc("INV_X1", "A", "Y")["cell_rise"]

    # slew 0.25 is a quarter of the way from 0.2 to 0.4, load 2.5 a quarter from 2 to 4:
    # 0.75*0.75*3 + 0.25*0.75*7 + 0.75*0.25*6 + 0.25*0.25*10 = 4.75
    assert datasheet.interpolate(table, 0.25, 2.5) == pytest.approx(4.75)
    assert datasheet.interpolate(table, 0.4, 4) == pytest.approx(10)
    assert datasheet.interpolate(table, 0.1, 1) == pytest.approx(1)


@pytest.mark.parametrize("slew, load", [(0.05, 2), (0.5, 2), (0.2, 0.5), (0.2, 5)])
def test_point_outside_the_index_fails(slew, load):
    table = library("small_ff.lib").arc("INV_X1", "A", "Y")["cell_rise"]
    with pytest.raises(datasheet.DatasheetError, match="outside the index"):
        datasheet.interpolate(table, slew, load)


def test_slew_below_the_index_extrapolates_when_asked():
    table = library("small_ff.lib").arc("INV_X1", "A", "Y")["cell_rise"]
    first = datasheet.interpolate(table, 0.1, 1)
    second = datasheet.interpolate(table, 0.2, 1)
    assert datasheet.interpolate(table, 0.05, 1, below=True) == pytest.approx(first - 0.5 * (second - first))
    for slew, load in ((0.5, 2), (0.05, 0.5), (0.05, 5), (0.0, 2)):
        with pytest.raises(datasheet.DatasheetError, match="outside the index"):
            datasheet.interpolate(table, slew, load, below=True)


# Liberty input

def test_missing_liberty_fails():
    with pytest.raises(datasheet.DatasheetError, match="no such Liberty"):
        library("absent.lib")


def test_garbled_liberty_fails():
    with pytest.raises(datasheet.DatasheetError, match="cannot parse"):
        library("garbled.lib")


def test_liberty_without_a_unit_fails():
    with pytest.raises(datasheet.DatasheetError, match="capacitive_load_unit"):
        library("no_units.lib")


def test_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="0 cells named NAND2_X1"):
        datasheet.render("NAND2_X1", sources(tmp_path, cell="NAND2_X1"), "test")


def test_missing_liberty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such Liberty"):
        datasheet.main(["INV_X1", "--out", str(tmp_path), "--lib-dir", str(tmp_path), "--check",
                        "--kit-figures", str(kit_file(tmp_path))])


# units

def test_units_convert_to_the_same_figures():
    ours, theirs = library("small_ff.lib"), library("small_pf.lib")
    first = datasheet.cell_figures(ours, "INV_X1", [("A", "Y")], 1.2)
    second = datasheet.cell_figures(theirs, "sg13g2_inv_1", [("A", "Y")], 1.2)
    for key, value in first["arcs"]["A to Y"].items():
        assert second["arcs"]["A to Y"][key] == pytest.approx(value, rel=1e-9), key
    assert theirs.capacitance("sg13g2_inv_1", "A") == pytest.approx(0.5)
    mean, states = theirs.leakage("sg13g2_inv_1")
    assert mean == pytest.approx(1.5) and second["leakage"] == pytest.approx(1.5)
    assert [value for _, value in states] == pytest.approx([1.0, 2.0])


def test_units_give_a_ratio_of_one_in_the_datasheet(tmp_path):
    page = datasheet.render("INV_X1", sources(tmp_path), "test")
    rows = [line for line in page.splitlines() if line.startswith("| ") and line.endswith(" |")]
    compared = [row for row in rows if row.count("|") == 5 and row.startswith(("| A ", "| mean leakage"))]
    assert len(compared) == 3 * 9
    for row in compared:
        assert row.rstrip(" |").endswith("| 1.00"), row


# fanout-of-4 point

def test_fixed_point_of_the_chain():
    point = datasheet.fanout_point(library("small_ff.lib"), "INV_X1", "A", "Y")
    assert point.load == pytest.approx(2.0)

    # an output rise is made by a falling input, which has the fall transition of the stage before
    assert point.slews["rise"] == pytest.approx(FALL_OUT, rel=1e-5)
    assert point.slews["fall"] == pytest.approx(RISE_OUT, rel=1e-5)
    found = datasheet.arc_figures(library("small_ff.lib"), "INV_X1", "A", "Y", 1.2)
    assert found["cell_rise"] == pytest.approx(2 + (FALL_OUT - 0.1) / 0.1, rel=1e-5)
    assert found["cell_fall"] == pytest.approx(3.5 + 4 * (RISE_OUT - 0.2) / 0.2, rel=1e-5)
    assert found["rise_transition"] == pytest.approx(RISE_OUT, rel=1e-5)
    assert found["delay"] == pytest.approx((found["cell_rise"] + found["cell_fall"]) / 2)
    assert found["cycle"] == pytest.approx((found["rise_power"] + found["fall_power"] + 2.0 * 1.2 ** 2) / 2)


@pytest.mark.parametrize("case", ["fall_first.lib", "transposed.lib"])
def test_fixed_point_in_any_table_order(case):
    point = datasheet.fanout_point(library(case), "INV_X1", "A", "Y")
    assert point.slews["rise"] == pytest.approx(FALL_OUT, rel=1e-5)
    assert point.slews["fall"] == pytest.approx(RISE_OUT, rel=1e-5)


def test_fixed_point_follows_the_greater_transition_to_either_edge():
    first = datasheet.fanout_point(library("small_ff.lib"), "INV_X1", "A", "Y")
    second = datasheet.fanout_point(library("fall_greater.lib"), "INV_X1", "A", "Y")
    assert second.slews["rise"] == pytest.approx(first.slews["fall"], rel=1e-5)
    assert second.slews["fall"] == pytest.approx(first.slews["rise"], rel=1e-5)
    assert second.slews["rise"] > second.slews["fall"] and first.slews["rise"] < first.slews["fall"]


def test_buffer_reads_each_edge_at_its_own_slew(tmp_path):
    # the fall transition is 0.15 ns whatever the input, so a chain of buffers falls in at 0.15 ns
    text = (CASES / "buffer_slow_rise.lib").read_text()
    settled = tmp_path / "buffer.lib"
    settled.write_text(text.replace('"0.102, 0.102, 0.102", "0.201, 0.201, 0.201", "0.399, 0.399, 0.399"',
                                    '"0.25, 0.25, 0.25", "0.25, 0.25, 0.25", "0.25, 0.25, 0.25"'))
    point = datasheet.fanout_point(datasheet.Library(settled), "INV_X1", "A", "Y")
    assert point.slews == pytest.approx({"rise": 0.25, "fall": 0.15})


def test_runaway_chain_fails():
    with pytest.raises(datasheet.DatasheetError, match="fanout-of-4 chain leaves the table at step 4"):
        datasheet.fanout_point(library("runaway.lib"), "INV_X1", "A", "Y")


def test_slowly_settling_chain_fails():
    with pytest.raises(datasheet.DatasheetError, match="did not settle in 60 steps"):
        datasheet.fanout_point(library("slow_settle.lib"), "INV_X1", "A", "Y")


@pytest.mark.parametrize("swap", [False, True])
def test_either_edge_unsettled_fails(tmp_path, swap):
    text = (CASES / "buffer_slow_rise.lib").read_text()
    if swap:
        text = text.replace("rise_transition", "@").replace("fall_transition", "rise_transition").replace(
            "@", "fall_transition")
    case = tmp_path / "case.lib"
    case.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="did not settle"):
        datasheet.fanout_point(datasheet.Library(case), "INV_X1", "A", "Y")


def test_non_unate_arc_fails(tmp_path):
    case = tmp_path / "case.lib"
    case.write_text((CASES / "small_ff.lib").read_text().replace("negative_unate", "non_unate"))
    with pytest.raises(datasheet.DatasheetError, match="non_unate arc makes no fanout-of-4 chain"):
        datasheet.fanout_point(datasheet.Library(case), "INV_X1", "A", "Y")


def test_negative_transition_fails(tmp_path):
    case = tmp_path / "case.lib"
    case.write_text((CASES / "small_ff.lib").read_text().replace(
        '"0.1, 0.12, 0.16", "0.12, 0.14, 0.18"', '"-0.1, -0.12, -0.16", "-0.12, -0.14, -0.18"'))
    with pytest.raises(datasheet.DatasheetError, match="a transition of -"):
        datasheet.fanout_point(datasheet.Library(case), "INV_X1", "A", "Y")


# kit figures

def test_kit_figures_missing_garbled_or_without_the_cell(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no kit figures; make compare writes them"):
        datasheet.read_kit_figures(tmp_path / "compare.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generated_by": "test", "cells": {')
    with pytest.raises(datasheet.DatasheetError, match="cannot parse"):
        datasheet.read_kit_figures(garbled)
    partial = kit_file(tmp_path)
    data = json.loads(partial.read_text())
    del data["cells"]["sg13g2_inv_1"]["typ_1p20V_25C"]
    partial.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="no figures for sg13g2_inv_1 at typ_1p20V_25C"):
        datasheet.render("INV_X1", sources(tmp_path, kit=partial), "test")


def test_kit_figures_made_apart_from_our_liberty_fail(tmp_path):
    apart = kit_file(tmp_path, reference="fall_greater.lib")
    with pytest.raises(datasheet.DatasheetError, match="characterised apart from our Liberty; run make compare"):
        datasheet.render("INV_X1", sources(tmp_path, kit=apart), "test")


def test_kit_figures_with_a_garbled_reference_fail(tmp_path):
    path = kit_file(tmp_path)
    data = json.loads(path.read_text())
    data["cells"]["INV_X1"]["slow_0p36V_m40C"]["arcs"]["A to Y"]["cell_rise"] = "fast"
    path.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="cell_rise at slow_0p36V_m40C is fast there"):
        datasheet.render("INV_X1", sources(tmp_path, kit=path), "test")
    data["cells"]["INV_X1"] = ["not", "a", "table"]
    path.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="no figures for INV_X1 at typ_0p40V_25C"):
        datasheet.render("INV_X1", sources(tmp_path, kit=path), "test")


def test_kit_at_another_supply_fails(tmp_path):
    path = kit_file(tmp_path)
    data = json.loads(path.read_text())
    data["cells"]["sg13g2_inv_1"]["typ_0p40V_25C"]["vdd"] = 0.4
    path.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="runs at 0.4 V, ours at 1.2 V"):
        datasheet.render("INV_X1", sources(tmp_path, kit=path), "test")


# page and command line

def test_page_is_deterministic(tmp_path):
    assert datasheet.render("INV_X1", sources(tmp_path), "test") == datasheet.render("INV_X1", sources(tmp_path), "test")


def test_page_names_the_command_and_the_point(tmp_path):
    page = datasheet.render("INV_X1", sources(tmp_path), "python -m erva.datasheet INV_X1 --out doc/cells")
    first = page.splitlines()[0]
    assert first.startswith("<!-- generated by python -m erva.datasheet INV_X1 --out doc/cells from ")
    assert "small_ff.lib" in first and "lef/INV_X1.lef" in first and "compare.json" in first
    assert "| typ_0p40V_25C | A to Y | 2.000 | 0.1435 | 0.2174 |" in page
    assert "written by `tests/test_datasheet.py` at commit none" in page


def test_check_flags_a_stale_page(tmp_path, gds):
    libs = lib_dir(tmp_path)
    out = tmp_path / "doc"
    common = ["INV_X1", "--out", str(out), "--lib-dir", str(libs), "--kit-figures", str(kit_file(tmp_path))]
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])

    datasheet.main(common + ["--gds-dir", str(gds["INV_X1"].parent)])
    picture = out / "INV_X1.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 60_000
    assert datasheet.main(common + ["--check"]) == 0

    page = out / "INV_X1.md"
    page.write_text(page.read_text().replace("0.1435", "0.1436"))
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])


def test_missing_gds_fails(tmp_path):
    libs = lib_dir(tmp_path)
    with pytest.raises(SystemExit, match="no such GDS"):
        datasheet.main(["INV_X1", "--out", str(tmp_path / "doc"), "--lib-dir", str(libs),
                        "--kit-figures", str(kit_file(tmp_path)), "--gds-dir", str(tmp_path)])


def test_figures_missing_garbled_or_without_the_cell(tmp_path):
    from erva.datasheet import DatasheetError, bias_and_vmin, read_figures

    with pytest.raises(DatasheetError, match="no cell figures"):
        read_figures(tmp_path / "figures.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(DatasheetError, match="cannot parse"):
        read_figures(garbled)
    data = {"generated_by": "test", "commit": "none", "cells": {"INV_X1": {"leakage": [], "vmin": {}}}}
    with pytest.raises(DatasheetError, match="no figures for NAND2_X1"):
        bias_and_vmin("NAND2_X1", data, tmp_path / "figures.json")
    data["cells"]["INV_X1"] = {"leakage": [{"corner": "typ_0p40V_25C"}], "vmin": {}}
    with pytest.raises(DatasheetError, match="garbled figures for INV_X1"):
        bias_and_vmin("INV_X1", data, tmp_path / "figures.json")


def test_least_cut_in_both_orders(tmp_path):
    from erva.datasheet import bias_and_vmin

    def state(name, nominal, reverse):
        return dict(state=name, corner="typ_0p40V_25C", vnw=1.2, nominal_pw=nominal, reverse_pw=reverse,
                    gate_pa=0.0, vnw_pa=0.01, pull_up_off=True)

    vmin = {"typ_0p40V_25C": {"vmin": 0.1, "bound": 0, "fo4_s": 1e-5}}
    for states in ([state("A=1 B=1", 4.0, 1.0), state("A=1 B=0", 9.0, 1.0)],
                   [state("A=1 B=0", 9.0, 1.0), state("A=1 B=1", 4.0, 1.0)]):
        data = {"generated_by": "test", "commit": "none", "cells": {"X": {"leakage": states, "vmin": vmin}}}
        page = bias_and_vmin("X", data, tmp_path / "figures.json")
        assert "| typ_0p40V_25C | 1.200 | 6.500 | 1.000 | 4.000 |" in page


# against a chain of transistors

CHAIN_STAGES = 5
CHAIN_LIMIT = 0.05
CHAIN_MISS = ("at typ_1p20V_25C the Liberty's slews at the chain's own load are short of the chain's, so the datasheet "
              "gives 0.2209 / 0.1272 ns (rise / fall) against 0.2444 / 0.1435 ns in the chain (-9.6% / -11.4%)")


def chain_deck(corner, netlist, ports, load, delay, slew):
    """Five INV_X1, each driving the next and three more INV_X1 that each carry four input loads."""
    vdd = corner.vdd
    ramp = slew / 0.6
    start = 2 * ramp + 5 * delay
    half = 30 * delay + 4 * ramp
    step = delay / 50

    def inverter(name, input_net, output_net):
        nodes = {"A": input_net, "Y": output_net, "VDD": "VDD", "VNW": "VNW", "VSS": "VSS"}
        return f"X{name} " + " ".join(nodes[port] for port in ports) + " INV_X1"

    lines = [f"* INV_X1 fanout-of-4 chain at {corner.name}", ngspice.models(corner.process), f".include {netlist}",
             f".temp {corner.temp}", ".option reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=1 chgtol=1e-16",
             f"VVDD VDD 0 {vdd}", f"VVNW VNW 0 {vdd}", "VVSS VSS 0 0",
             f"VIN n0 0 PWL(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} {start + half:.6e} {vdd} "
             f"{start + half + ramp:.6e} 0)"]
    for stage in range(1, CHAIN_STAGES + 1):
        lines.append(inverter(f"S{stage}", f"n{stage - 1}", f"n{stage}"))
        for side in range(1, 4):
            lines += [inverter(f"L{stage}_{side}", f"n{stage}", f"m{stage}_{side}"),
                      f"CL{stage}_{side} m{stage}_{side} 0 {4 * load:.6e}"]
    last = CHAIN_STAGES + 1
    lines += [inverter(f"S{last}", f"n{last - 1}", f"n{last}"), f"CL{last} n{last} 0 {4 * load:.6e}"]

    # the middle stage's input rises and falls once each
    middle, half_vdd = CHAIN_STAGES // 2 + 1, vdd / 2
    lines += [f".tran {step:.6e} {start + 2 * half:.6e} 0 {step:.6e}",
              f".meas tran fall trig v(n{middle - 1}) val={half_vdd} rise=1 targ v(n{middle}) val={half_vdd} fall=1",
              f".meas tran rise trig v(n{middle - 1}) val={half_vdd} fall=1 targ v(n{middle}) val={half_vdd} rise=1",
              ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """The datasheet's delay of each edge and the middle stage's delay in the chain, in ns, at each CI corner."""
    netlist = EXTRACTED / "INV_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first", pytrace=False)
    ports = leakage.read_netlist(netlist, "INV_X1", "signoff extract signoff/erva.toml").ports
    found = {}

    def run(corner_name):
        if corner_name not in found:
            corner = corners.get(corner_name)
            ours = datasheet.Library(ROOT / "lib" / f"erva_{corner_name}.lib")
            figures = datasheet.arc_figures(ours, "INV_X1", "A", "Y", ours.voltage("VDD"))
            deck = chain_deck(corner, netlist, ports, ours.capacitance("INV_X1", "A") * 1e-15,
                              figures["delay"] * 1e-9, figures["slew_rise"] * 1e-9)
            simulated = ngspice.run(tmp_path_factory.mktemp("chain"), deck, expect=("rise", "fall"))
            found[corner_name] = {edge: (figures[f"cell_{edge}"], simulated[edge] * 1e9) for edge in datasheet.EDGES}
        return found[corner_name]
    return run


@pytest.mark.parametrize("corner_name", [
    "typ_0p40V_25C", "slow_0p36V_m40C",
    pytest.param("typ_1p20V_25C", marks=pytest.mark.xfail(strict=True, reason=CHAIN_MISS)),
])
@pytest.mark.parametrize("edge", datasheet.EDGES)
def test_fanout_figures_match_a_chain(chain, corner_name, edge):
    table, simulated = chain(corner_name)[edge]
    assert table == pytest.approx(simulated, rel=CHAIN_LIMIT), f"{edge}: datasheet {table:.4g} ns, chain {simulated:.4g} ns"


# flip-flops, on the characteriser's trial flip-flop DFF_TG

FLIPFLOP_LIBS = {corner: CASES / f"dff_tg_{corner}.lib" for corner in datasheet.CORNERS}
KIT_FLIPFLOP = "sg13g2_dfrbpq_1"


def flipflop_root(folder, description=CASES / "DFF_TG.toml"):
    """A repository holding DFF_TG's description, schematic, LEF and a stand-in study page."""
    root = Path(folder) / "root"
    for name in ("cells/DFF_TG", "lef", "doc/study", "doc/cells"):
        (root / name).mkdir(parents=True, exist_ok=True)
    shutil.copy(description, root / "cells" / "DFF_TG" / "DFF_TG.toml")
    shutil.copy(ROOT / "tests" / "cases" / "char" / "dff_tg.spice", root / "cells" / "DFF_TG" / "DFF_TG.spice")
    shutil.copy(CASES / "DFF_TG.lef", root / "lef" / "DFF_TG.lef")
    shutil.copy(ROOT / "template.toml", root / "template.toml")
    (root / "doc" / "study" / "dff_pg.md").write_text("# DFF_PG flip-flop study\n")
    return root


def energy_file(folder, change=None):
    """Kit figures holding only the flip-flop energy, as --energy writes it."""
    entry = {"generated_by": "tests/test_datasheet.py", "commit": "none", "corner": "typ_0p40V_25C", "vdd": 0.4,
             "phase_us": 1.0, "kit": KIT_FLIPFLOP, "held": {"RESET_B": "VDD"},
             "cells": {"DFF_TG": {"netlist": "cells/DFF_TG/DFF_TG.spice", "extracted": False, "toggle": 1.9,
                                  "steady": 0.8},
                       KIT_FLIPFLOP: {"netlist": "build/extracted/sg13g2_dfrbpq_1.spice", "extracted": True,
                                      "toggle": 6.6, "steady": 3.0}}}
    if change:
        change(entry)
    path = Path(folder) / "compare.json"
    path.write_text(json.dumps({"generated_by": "test", "commit": "none", "cells": {}, "flipflops": {"DFF_TG": entry}}))
    return path


def flipflop_sources(folder, libs=None, kit=None, root=None):
    root = root or flipflop_root(folder)
    return datasheet.Sources(liberties=libs or FLIPFLOP_LIBS, kit_figures=kit or energy_file(folder),
                             lef=root / "lef" / "DFF_TG.lef", root=root)


def edited_libs(folder, old, new):
    """The three trial Liberty files with one text replaced, which must occur in each."""
    libs = {}
    for corner, path in FLIPFLOP_LIBS.items():
        content = path.read_text()
        assert old in content
        libs[corner] = Path(folder) / path.name
        libs[corner].write_text(content.replace(old, new))
    return libs


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    """DFF_TG as cells.load reads it, and its figures at typ_0p40V_25C with CK parked high."""
    from erva.char import cells

    cell = cells.load("DFF_TG", flipflop_root(tmp_path_factory.mktemp("trial")))
    typical = library("dff_tg_typ_0p40V_25C.lib")
    return cell, typical, datasheet.flipflop_figures(typical, cell, "high")


def test_grid_reads_the_same_in_either_variable_order():
    variables = [datasheet.CONSTRAINED, datasheet.RELATED]
    axes = [[1.0, 3.0], [10.0, 20.0]]
    data_first = datasheet.Grid("test", variables, axes, [[1.0, 2.0], [5.0, 8.0]])
    clock_first = datasheet.Grid("test", variables[::-1], axes[::-1], [[1.0, 5.0], [2.0, 8.0]])
    point = {datasheet.CONSTRAINED: 2.0, datasheet.RELATED: 15.0}

    # data halfway from 1 to 3, clock halfway from 10 to 20: the mean of the four corners
    for grid in (data_first, clock_first):
        assert datasheet.look_up(grid, point) == pytest.approx(4.0)
    assert datasheet.look_up(data_first, {datasheet.CONSTRAINED: 3.0, datasheet.RELATED: 10.0}) == pytest.approx(5.0)
    with pytest.raises(datasheet.DatasheetError, match="no point given"):
        datasheet.look_up(data_first, {datasheet.CONSTRAINED: 2.0})
    with pytest.raises(datasheet.DatasheetError, match="outside the index"):
        datasheet.look_up(data_first, {datasheet.CONSTRAINED: 2.0, datasheet.RELATED: 25.0})


def test_flipflop_figures_at_the_inverter_point(trial):
    cell, typical, found = trial
    point = datasheet.fanout_point(typical, "INV_X1", "A", "Y")
    inverter = datasheet.arc_figures(typical, "INV_X1", "A", "Y", 0.4)
    assert found["slew_rise"] == pytest.approx(inverter["rise_transition"], rel=1e-5)
    assert found["slew_fall"] == pytest.approx(inverter["fall_transition"], rel=1e-5)
    assert found["load"] == pytest.approx(4 * typical.capacitance("INV_X1", "A")) == pytest.approx(point.load)

    timing, _ = datasheet.timing_group(typical, "DFF_TG", "Q", "CK", "rising_edge")
    table = datasheet.read_table(timing.get_groups("cell_rise")[0], typical.templates, typical.units, 1.0, "test")
    assert found["cell_rise"] == pytest.approx(datasheet.interpolate(table, found["slew_rise"], found["load"]))

    # the setup table of a rising D, interpolated here from its first two rows and columns
    setup, _ = datasheet.timing_group(typical, "DFF_TG", "D", "CK", "setup_rising")
    grid = datasheet.read_grid(setup.get_groups("rise_constraint")[0], typical.templates, typical.units, 1.0, "test")
    across = (found["slew_rise"] - 2.36) / (19.5 - 2.36)
    first, second = 1.52868 + across * (20.643 - 1.52868), -12.8577 + across * (3.10716 + 12.8577)
    assert found["setup_rise"] == pytest.approx(first + across * (second - first), rel=1e-6)
    assert datasheet.look_up(grid, {datasheet.CONSTRAINED: 19.5, datasheet.RELATED: 19.5}) == pytest.approx(3.10716)

    # a high pulse at the rising slew, between 2.36 and 19.5
    assert found["pulse_high"] == pytest.approx(27.1102 + across * (55.1036 - 27.1102), rel=1e-6)


def test_pin_energy_is_the_mean_over_the_chosen_states(trial):
    cell, typical, _ = trial

    # at a slew on the index, CK's rise with Q holding is the mean of its !D&!IQ and D&IQ entries, in fJ
    held = datasheet.pin_energy(typical, cell, "CK", "rise", 19.5, lambda state: state["D"] == state["IQ"])
    assert held == pytest.approx((0.270602 + 0.293438) / 2)
    low = datasheet.pin_energy(typical, cell, "D", "fall", 19.5, lambda state: state["CK"] == 0)
    assert low == pytest.approx(0.317188)


def test_stored_leakage_at_either_clock_level(trial):
    cell, typical, found = trial
    assert found["stored"][0] == pytest.approx((5.24816 + 6.77111) / 2)
    assert found["stored"][1] == pytest.approx((6.95747 + 5.42186) / 2)
    low, _, _ = datasheet.stored_leakage(typical, cell, 0)
    assert low[0] == pytest.approx((5.23594 + 6.75039) / 2)
    assert low[1] == pytest.approx((6.97821 + 5.43401) / 2)


def test_energy_estimate_adds_up(trial):
    _, _, found = trial
    square = 0.4 ** 2
    steady = found["clock_rise_power"] + found["clock_fall_power"] + found["CK_capacitance"] * square
    assert found["steady"] == pytest.approx(steady)
    toggle = ((found["q_rise_power"] + found["q_fall_power"]) / 2 + found["clock_fall_power"]
              + found["CK_capacitance"] * square + (found["data_rise_power"] + found["data_fall_power"]) / 2
              + (found["D_capacitance"] + found["load"]) * square / 2)
    assert found["toggle"] == pytest.approx(toggle)
    assert found["toggle"] > found["steady"] > 0


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "0 hold_rising timing groups"),
    ('when : "!D&!CK&IQ";', 'when : "!D&!CK";', "2 when conditions hold at D=0 CK=0 IQ=0"),
    ('when : "D&CK&IQ";', 'when : "D&CK&IQ&!D";', "0 when conditions hold at D=1 CK=1 IQ=1"),
    ('when : "D&CK&IQ";', 'when : "D&&CK";', "missing operand"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", "0 min_pulse_width timing groups"),
    ("next_state : \"D\";", "next_state : \"CK\";", "needs one ff group clocked on CK with next_state D"),
    ("variable_1 : constrained_pin_transition;", "variable_1 : total_output_net_capacitance;", "not by transitions"),
])
def test_flipflop_liberty_faults_fail(tmp_path, old, new, message):
    libs = edited_libs(tmp_path, old, new)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.render("DFF_TG", flipflop_sources(tmp_path, libs=libs), "test")


def test_flipflop_constraint_of_the_wrong_size_fails(tmp_path):
    libs = {}
    for corner, path in FLIPFLOP_LIBS.items():
        content = path.read_text()
        start = content.index("timing_type : setup_rising;")
        values = content.index("values ( \\", start)
        end = content.index(");", values)
        libs[corner] = tmp_path / path.name
        libs[corner].write_text(content[:values] + 'values ( "1, 2, 3", "4, 5, 6" ' + content[end:])
    with pytest.raises(datasheet.DatasheetError, match="values are 2 by 3, the index is 3 by 3"):
        datasheet.render("DFF_TG", flipflop_sources(tmp_path, libs=libs), "test")


@pytest.mark.parametrize("old, new, message", [
    ('standby_clock = "low"', 'standby_clock = "middle"', "standby_clock must be low or high"),
    ("block_clock_khz = 8.192\n", "", "block_clock_khz is missing"),
    ("standby_leakage_pw = [3.0, 3.1]", "standby_leakage_pw = [3.0]", "must be two numbers"),
    ('study = "doc/study/dff_pg.md"', 'study = "doc/study/absent.md"', "which does not exist"),
    ("[datasheet]", "[sheet]", "needs a [datasheet] table"),
])
def test_flipflop_study_figures_faults_fail(tmp_path, old, new, message):
    description = tmp_path / "DFF_TG.toml"
    content = (CASES / "DFF_TG.toml").read_text()
    assert old in content
    description.write_text(content.replace(old, new))
    root = flipflop_root(tmp_path, description)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.render("DFF_TG", flipflop_sources(tmp_path, root=root), "test")


def test_flipflop_standby_note_joins_the_standby_paragraph(tmp_path):
    description = tmp_path / "DFF_TG.toml"
    content = (CASES / "DFF_TG.toml").read_text()
    description.write_text(content.replace("[datasheet]\n", '[datasheet]\nstandby_mismatch = "Some samples lose a '
                                           'stored value."\n'))
    page = datasheet.render("DFF_TG", flipflop_sources(tmp_path, root=flipflop_root(tmp_path, description)), "test")
    paragraph = next(line for line in page.splitlines() if line.startswith("In standby CK must be parked"))
    assert paragraph.endswith(". Some samples lose a stored value.")


def test_flipflop_standby_note_that_is_no_text_fails(tmp_path):
    description = tmp_path / "DFF_TG.toml"
    content = (CASES / "DFF_TG.toml").read_text()
    description.write_text(content.replace("[datasheet]\n", "[datasheet]\nstandby_mismatch = 5\n"))
    with pytest.raises(datasheet.DatasheetError, match="standby_mismatch must be text"):
        datasheet.render("DFF_TG", flipflop_sources(tmp_path, root=flipflop_root(tmp_path, description)), "test")


def test_flipflop_energy_missing_or_garbled_fails(tmp_path):
    def drop(entry):
        del entry["cells"][KIT_FLIPFLOP]["steady"]

    def negative(entry):
        entry["cells"]["DFF_TG"]["toggle"] = -1.0

    def other_kit(entry):
        entry["kit"] = "sg13g2_nokit_1"
        entry["cells"]["sg13g2_nokit_1"] = entry["cells"].pop(KIT_FLIPFLOP)

    root = flipflop_root(tmp_path)
    path = tmp_path / "empty.json"
    path.write_text(json.dumps({"generated_by": "test", "cells": {}}))
    with pytest.raises(datasheet.DatasheetError, match="no energy figures for DFF_TG"):
        datasheet.render("DFF_TG", flipflop_sources(tmp_path, kit=path, root=root), "test")
    for change, message in ((drop, "garbled energy figures for DFF_TG"),
                            (negative, "garbled energy figures for DFF_TG"),
                            (other_kit, "stands beside sg13g2_nokit_1")):
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.render("DFF_TG", flipflop_sources(tmp_path, kit=energy_file(tmp_path, change), root=root),
                             "test")


def test_flipflop_page(tmp_path, trial):
    _, _, found = trial
    sources = flipflop_sources(tmp_path)
    page = datasheet.render("DFF_TG", sources, "python -m erva.datasheet DFF_TG --out doc/cells")
    assert page == datasheet.render("DFF_TG", sources, "python -m erva.datasheet DFF_TG --out doc/cells")
    first = page.splitlines()[0]
    assert first.startswith("<!-- generated by python -m erva.datasheet DFF_TG --out doc/cells from ")
    assert "dff_tg_typ_0p40V_25C.lib" in first and "doc/study/dff_pg.md" in first and "compare.json" in first
    assert "In standby CK must be parked **low**." in page
    assert "[doc/study/dff_pg.md](../study/dff_pg.md)" in page
    assert "every sample captures up to 10.14 kHz, so a block clocks it at 8.192 kHz" in page
    assert "| D | data input | 1.152 (1.123 / 1.181) |" in page
    assert f"| setup, D rising | {datasheet.fmt(found['setup_rise'])} |" in page
    assert f"| clock-to-Q, Q falling | {datasheet.fmt(found['cell_fall'])} |" in page
    assert "| minimum pulse width, CK low |" in page
    assert "| energy per cycle, data toggling (fJ) | 1.900 | " + datasheet.fmt(found["toggle"]) + " | 6.600 | 0.288 |" \
        in page
    assert "| stored 1, CK low | 6.206 |" in page
    assert "RESET_B tied to VDD" in page
    for section in ("## Pins", "## Size", "## Layout", "## Operating point", "## Timing", "## Energy", "## Leakage"):
        assert section in page
    assert "## Leakage with VNW bias" not in page


def test_flipflop_check_flags_a_stale_page(tmp_path, monkeypatch):
    root = flipflop_root(tmp_path)
    monkeypatch.setattr(datasheet.template, "ROOT", root)
    libs = tmp_path / "lib"
    libs.mkdir()
    for corner, path in FLIPFLOP_LIBS.items():
        (libs / f"erva_{corner}.lib").symlink_to(path)
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps({"generated_by": "test", "commit": "none", "cells": {}}))
    out = root / "doc" / "cells"
    common = ["DFF_TG", "--out", str(out), "--lib-dir", str(libs), "--kit-figures", str(energy_file(tmp_path)),
              "--figures", str(figures), "--gds-dir", str(tmp_path)]
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])

    # the page is written before the picture, which needs a GDS that the trial cell does not have
    with pytest.raises(SystemExit, match="no such GDS"):
        datasheet.main(common)
    assert datasheet.main(common + ["--check"]) == 0
    page = out / "DFF_TG.md"
    page.write_text(page.read_text().replace("parked **low**", "parked **high**"))
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])


def test_committed_study_figures_match_the_study():
    """The [datasheet] table of DFF_PG against the study page it is copied from."""
    import tomllib

    table = tomllib.loads((ROOT / "cells" / "DFF_PG" / "DFF_PG.toml").read_text())["datasheet"]
    study = (ROOT / table["study"]).read_text()
    assert f"Its clock is parked **{table['standby_clock']}** in standby." in study
    assert f"The datasheet names CK **{table['standby_clock']}** in standby." in study
    assert f"capture up to {table['all_sample_clock_khz']:.2f} kHz." in study
    clock = table["block_clock_khz"]
    assert (f"The block's clock is therefore {clock:g} kHz" in study if clock < 8.192 else
            f"the block's clock stays at {clock:g} kHz" in study)
    chosen = re.search(r"The study chose the \*\*(\S+) form\*\*", study).group(1)
    assert table["form"].startswith(chosen)
    row = next(line for line in study.splitlines() if line.startswith(f"| {chosen} | ") and "/" in line
               and line.count("|") == 10)
    assert row.split("|")[-2].strip() == f"{table['standby_leakage_pw'][0]:.1f} / {table['standby_leakage_pw'][1]:.1f}"
    header = next(line for line in study.splitlines() if line.startswith("| form | CK |"))
    assert [name.strip() for name in header.split("|")[3:-1]] == table["retention_corners"]
    commit = re.search(r"at commit (\w+)", table["run"]).group(1)
    assert f"Every figure here comes from one run: {table['run']}" in study and commit in study
