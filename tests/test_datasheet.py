import json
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
