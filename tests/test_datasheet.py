from pathlib import Path

import pytest

from erva import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"


def library(name):
    return datasheet.Library(CASES / name)


def sources(ours="small_ff.lib", kit="small_pf.lib", cell="INV_X1"):
    return datasheet.Sources(liberties={corner: CASES / ours for corner in datasheet.CORNERS},
                             kit_liberty=CASES / kit, lef=ROOT / "lef" / f"{cell}.lef")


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


def test_liberty_without_the_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="0 cells named NAND2_X1"):
        datasheet.render("NAND2_X1", sources(cell="NAND2_X1"), "test")


def test_missing_kit_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="0 cells named sg13g2_inv_1"):
        datasheet.render("INV_X1", sources(kit="small_ff.lib"), "test")


def test_missing_liberty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such Liberty"):
        datasheet.main(["INV_X1", "--out", str(tmp_path), "--lib-dir", str(tmp_path), "--check",
                        "--kit-lib", str(CASES / "small_pf.lib")])


# units

def test_units_convert_to_the_same_figures():
    ours, theirs = library("small_ff.lib"), library("small_pf.lib")
    point = datasheet.fanout_point(ours)
    first = datasheet.arc_figures(ours, "INV_X1", "A", "Y", point, 1.2)
    second = datasheet.arc_figures(theirs, "sg13g2_inv_1", "A", "Y", point, 1.2)
    assert first.keys() == second.keys()
    for key in first:
        assert second[key] == pytest.approx(first[key], rel=1e-9), key
    assert theirs.capacitance("sg13g2_inv_1", "A") == pytest.approx(0.5)
    mean, states = theirs.leakage("sg13g2_inv_1")
    assert mean == pytest.approx(1.5)
    assert [value for _, value in states] == pytest.approx([1.0, 2.0])


def test_units_give_a_ratio_of_one_in_the_datasheet():
    page = datasheet.render("INV_X1", sources(), "test")
    rows = [line for line in page.splitlines() if line.startswith("| ") and line.endswith(" |")]
    compared = [row for row in rows if "sg13g2_inv_1" not in row and row.count("|") == 5]
    assert compared
    for row in compared:
        assert row.rstrip(" |").endswith("| 1.00"), row


# operating point

def test_fanout_point_iterates_from_the_middle():
    point = datasheet.fanout_point(library("small_ff.lib"))
    assert point.load == pytest.approx(2.0)

    # the rise transition at 2 fF is 0.16 + 0.4 s: 0.2, 0.24, 0.256, 0.2624
    assert point.slew == pytest.approx(0.2624)


@pytest.mark.parametrize("case", ["fall_first.lib", "fall_greater.lib", "transposed.lib"])
def test_fanout_point_takes_the_slower_edge_in_any_order(case):
    reference = datasheet.fanout_point(library("small_ff.lib"))
    point = datasheet.fanout_point(library(case))
    assert point.load == pytest.approx(reference.load)
    assert point.slew == pytest.approx(reference.slew)


def test_transposed_tables_give_the_same_figures():
    point = datasheet.fanout_point(library("small_ff.lib"))
    first = datasheet.arc_figures(library("small_ff.lib"), "INV_X1", "A", "Y", point, 1.2)
    second = datasheet.arc_figures(library("transposed.lib"), "INV_X1", "A", "Y", point, 1.2)
    for key in first:
        assert second[key] == pytest.approx(first[key]), key


# page and command line

def test_page_is_deterministic():
    assert datasheet.render("INV_X1", sources(), "test") == datasheet.render("INV_X1", sources(), "test")


def test_page_names_the_command_and_the_point():
    page = datasheet.render("INV_X1", sources(), "python -m erva.datasheet INV_X1 --out doc/cells")
    first = page.splitlines()[0]
    assert first.startswith("<!-- generated by python -m erva.datasheet INV_X1 --out doc/cells from ")
    assert "small_ff.lib" in first and "lef/INV_X1.lef" in first and "small_pf.lib" in first
    assert "| typ_0p40V_25C | 1.2 | 1.2 | 25 | 2.000 | 0.2624 |" in page


def test_check_flags_a_stale_page(tmp_path, gds):
    libs = lib_dir(tmp_path)
    out = tmp_path / "doc"
    common = ["INV_X1", "--out", str(out), "--lib-dir", str(libs), "--kit-lib", str(CASES / "small_pf.lib")]
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])

    datasheet.main(common + ["--gds-dir", str(gds["INV_X1"].parent)])
    picture = out / "INV_X1.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 60_000
    assert datasheet.main(common + ["--check"]) == 0

    page = out / "INV_X1.md"
    page.write_text(page.read_text().replace("0.2624", "0.2625"))
    with pytest.raises(SystemExit, match="stale"):
        datasheet.main(common + ["--check"])


def test_missing_gds_fails(tmp_path):
    libs = lib_dir(tmp_path)
    with pytest.raises(SystemExit, match="no such GDS"):
        datasheet.main(["INV_X1", "--out", str(tmp_path / "doc"), "--lib-dir", str(libs),
                        "--kit-lib", str(CASES / "small_pf.lib"), "--gds-dir", str(tmp_path)])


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
