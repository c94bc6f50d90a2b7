"""erva compare on copies of our extracted netlists and the kit's, and on small Liberty cases."""

import contextlib
import io
import json
import os
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from erva import compare, corners, datasheet, leakage
from erva.study import dff_pg
from erva.char import cells
from erva.datasheet import DatasheetError
from erva.leakage import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT_CASES = CASES / "compare"
LEAKAGE_CASES = CASES / "leakage"
TYP_HIGH = "typ_1p20V_25C"


def netlists(folder, **cases):
    """Our good netlists and the kit's, with some replaced by cases (None takes one away)."""
    target = Path(folder) / "netlists"
    shutil.copytree(LEAKAGE_CASES / "netlists", target)
    for path in KIT_CASES.glob("sg13g2_*.spice"):
        shutil.copy(path, target)
    for cell, case in cases.items():
        if case is None:
            (target / f"{cell}.spice").unlink()
        else:
            shutil.copy(case, target / f"{cell}.spice")
    return target


def liberty_folder(folder, prefix, case=KIT_CASES / "kit_small.lib"):
    """The case under every CI corner's file name, at that corner's supply."""
    folder.mkdir(parents=True, exist_ok=True)
    text = case.read_text()
    for corner in datasheet.CORNERS:
        vdd = corners.get(corner).vdd
        (folder / f"{prefix}_{corner}.lib").write_text(text.replace("VDD, 1.2", f"VDD, {vdd}")
                                                       .replace("VNW, 1.2", f"VNW, {vdd}"))
    return folder


@pytest.fixture(scope="module")
def fanout(tmp_path_factory):
    """Our Liberty folder and the kit figures that --kit-libs writes from the cases."""
    folder = tmp_path_factory.mktemp("fanout")
    ours = liberty_folder(folder / "lib", "erva")
    kits = liberty_folder(folder / "kit", "kit")
    path = folder / "compare.json"
    assert compare.main(["--cells", "INV_X1", "--kit-libs", str(kits), "--kit-figures", str(path)]) == 0
    return ours, path


def arguments(tmp_path, cells, fanout, folder=None, corners=(TYP_HIGH,), cell_dir=ROOT / "cells", out=None):
    ours, kit_figures = fanout
    argv = ["--cells", *cells, "--corners", *corners, "--corners-file", str(ROOT / "corners.toml"), "--cell-dir",
            str(cell_dir), "--netlists", str(folder or netlists(tmp_path)), "--work", str(tmp_path / "work"),
            "--lib-dir", str(ours), "--kit-figures", str(kit_figures), "--jobs", "3"]
    return argv + (["--out", str(out)] if out else [])


def run(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = compare.main(argv)
    return code, output.getvalue().splitlines()


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, fanout):
    """INV_X1 beside sg13g2_inv_1 at typ_1p20V_25C, with its page."""
    folder = tmp_path_factory.mktemp("compare")
    argv = arguments(folder, ["INV_X1", "TAP_VNW"], fanout, out=folder / "compare.md")
    args = compare.argument_parser().parse_args(argv)
    figures, _, notes, errors, _ = compare.compare(args, "python -m erva compare")
    code, lines = run(argv)
    return figures, notes, errors, code, lines, (folder / "compare.md").read_text()


def kit_liberty(cell, corner=TYP_HIGH):
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{corner}.lib")
    group = parse_liberty(path.read_text()).get_group("cell", cell)
    return {str(entry["when"].value).replace(" ", ""): float(entry["value"])
            for entry in group.get_groups("leakage_power")}


def test_kit_cell_against_its_liberty(inverter):
    figures, _, errors, *_ = inverter
    assert not errors
    kit = {figure.state: figure.nominal.power * 1e12 for figure in figures if figure.cell.name == "sg13g2_inv_1"}
    liberty = kit_liberty("sg13g2_inv_1")

    # the kit's own definition differs a little, but a swapped state would not pass
    assert kit[(True,)] == pytest.approx(liberty["A&!Y"], rel=0.25, abs=0)
    assert kit[(False,)] == pytest.approx(liberty["!A&Y"], rel=0.25, abs=0)
    assert kit[(True,)] != pytest.approx(liberty["!A&Y"], rel=0.25, abs=0)
    assert kit[(False,)] != pytest.approx(liberty["A&!Y"], rel=0.25, abs=0)


def test_kit_cell_has_no_reverse_bias(inverter):
    figures, *_ = inverter
    kit = [figure for figure in figures if figure.cell.name == "sg13g2_inv_1"]
    assert len(kit) == 2 and all(figure.reverse is None for figure in kit)


def test_printed_beside_ours(inverter):
    figures, notes, _, code, lines, _ = inverter
    assert code == 0, "\n".join(lines)
    assert notes == ["TAP_VNW: the kit has no counterpart"]
    ours = {figure.state: figure for figure in figures if figure.cell.name == "INV_X1"}
    kit = {figure.state: figure for figure in figures if figure.cell.name == "sg13g2_inv_1"}
    [row] = [line.split() for line in lines if line.startswith("INV_X1 ") and " A=1 " in line]
    assert row[5] == "sg13g2_inv_1" and " ".join(row[7:11]) == "n/a (body on VDD)"
    assert float(row[11]) == pytest.approx(ours[(True,)].nominal.cell_power / kit[(True,)].nominal.cell_power, rel=0.01)
    assert float(row[12]) == pytest.approx(ours[(True,)].reverse.cell_power / kit[(True,)].nominal.cell_power, rel=0.01)
    assert "compare: note: TAP_VNW: the kit has no counterpart" in lines


def test_page_names_its_run(inverter):
    *_, page = inverter
    assert page.splitlines()[0].startswith("<!-- generated by python -m erva compare --cells INV_X1 TAP_VNW ")
    assert re.search(r" at commit [0-9a-f]{7,}", page.splitlines()[0])
    assert "| INV_X1 | typ_1p20V_25C |" in page


# the goal, reported only

def figure(cell, corner, nominal, reverse=None):
    result = leakage.Result(nominal, 0.0, 0.0, {})
    biased = leakage.Result(reverse, 0.0, 0.0, {}) if reverse is not None else None
    return leakage.Figure(cell, (), corner, result, biased, 1.2 if biased else None)


@pytest.mark.parametrize("ratio, met", [(0.099, "yes"), (0.101, "no")])
def test_goal_just_either_side(ratio, met):
    corner = leakage.Corner(compare.GOAL_CORNER, "tt", 0.40, 25)
    ours, theirs = leakage.Cell("INV_X1", [], {}), leakage.Cell("sg13g2_inv_1", [], {})
    figures = [figure(ours, corner, 2e-12, ratio * 1e-11), figure(theirs, corner, 1e-11)]
    assert compare.goal_ratio(figures, "INV_X1", "sg13g2_inv_1") == pytest.approx(ratio)
    page = compare.page("python -m erva compare", "0000000", [corner], [(ours, theirs, {})], figures)
    assert f"| INV_X1 | sg13g2_inv_1 | {leakage.shown(ratio * 10)} | 10.0 | {leakage.shown(ratio)} | {met} |" in page


def test_never_gated(tmp_path, fanout):
    folder = netlists(tmp_path, INV_X1=LEAKAGE_CASES / "INV_X1_body_on_vdd.spice")
    code, lines = run(arguments(tmp_path, ["INV_X1"], fanout, folder, corners=("typ_0p40V_25C",)))
    assert code == 0, "\n".join(lines)
    assert re.fullmatch(r"compare: INV_X1: mean leakage at typ_0p40V_25C with reverse bias is \S+ of sg13g2_inv_1's "
                        r"\(goal at most 0\.1, reported only\)", lines[-1])


# kit pins

def test_kit_pins_are_renamed(tmp_path):
    cell_dir = tmp_path / "cells"
    (cell_dir / "BUF_X2").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "BUF_X2" / "BUF_X2.toml", cell_dir / "BUF_X2")
    folder = netlists(tmp_path, BUF_X2=LEAKAGE_CASES / "BUF_X2.spice")
    (folder / "sg13g2_buf_2.spice").write_text(".subckt sg13g2_buf_2 A X VDD VSS\n.ends sg13g2_buf_2\n")
    ours, _, theirs, _, pins = compare.pair("BUF_X2", cell_dir, folder)
    assert list(theirs.outputs) == ["X"] and theirs.outputs["X"][0] == "A"
    assert compare.kit_state(ours, theirs, pins, (True,)) == (True,)

    (folder / "sg13g2_buf_2.spice").write_text(".subckt sg13g2_buf_2 A B X VDD VSS\n.ends sg13g2_buf_2\n")
    with pytest.raises(CheckError, match=r"the inputs of sg13g2_buf_2 \(A B\) are not those of BUF_X2 \(A\)"):
        compare.pair("BUF_X2", cell_dir, folder)


# inputs and runs that fail

def test_missing_kit_netlist(tmp_path, fanout):
    code, lines = run(arguments(tmp_path, ["INV_X1"], fanout, netlists(tmp_path, sg13g2_inv_1=None)))
    assert code == 2
    assert lines[0].endswith("sg13g2_inv_1.spice: no extracted netlist; signoff extract signoff/kit.toml sg13g2_inv_1 "
                             "writes it")


def test_garbled_kit_netlist(tmp_path, fanout):
    folder = netlists(tmp_path)
    text = (folder / "sg13g2_inv_1.spice").read_text()
    (folder / "sg13g2_inv_1.spice").write_text(text.replace("Cw1 A VSS 1.7806e-16", "Cw1 A VSS"))
    code, lines = run(arguments(tmp_path, ["INV_X1"], fanout, folder))
    assert code == 2
    assert lines[0].endswith("cannot read 'Cw1 A VSS' in .subckt sg13g2_inv_1 (too few fields)")


def test_failed_run(tmp_path, fanout):
    folder = netlists(tmp_path, INV_X1=LEAKAGE_CASES / "INV_X1_source_loop.spice")
    code, lines = run(arguments(tmp_path, ["INV_X1"], fanout, folder, out=tmp_path / "compare.md"))
    assert code == 2
    assert sum(1 for line in lines if line.startswith("compare: error:") and "timestep too small" in line.lower()) == 4
    assert not (tmp_path / "compare.md").exists()


def test_only_cells_without_counterpart(tmp_path, fanout):
    code, lines = run(arguments(tmp_path, ["TAP_VNW"], fanout))
    assert code == 2
    assert lines == ["compare: note: TAP_VNW: the kit has no counterpart",
                     "compare: error: no cell with a kit counterpart to run"]


# fanout of 4, from Liberty

def test_kit_figures_of_every_corner(fanout):
    _, path = fanout
    data = json.loads(path.read_text())
    assert data["generated_by"].startswith("python -m erva compare --cells INV_X1 --kit-libs ")
    assert sorted(data["cells"]) == ["INV_X1", "sg13g2_inv_1"]
    for corner in datasheet.CORNERS:
        ours, theirs = data["cells"]["INV_X1"][corner]["arcs"]["A to Y"], data["cells"]["sg13g2_inv_1"][corner]["arcs"]["A to Y"]
        assert data["cells"]["sg13g2_inv_1"][corner]["vdd"] == corners.get(corner).vdd
        assert theirs["cell_rise"] == pytest.approx(2 * ours["cell_rise"])
        assert theirs["slew_rise"] == pytest.approx(ours["slew_rise"])

    # the kit's own Liberty is read for its own cell, at the kit cell's own load
    shipped = data["kit_liberty"]["cells"]["sg13g2_inv_1"]
    assert shipped["arcs"]["A to Y"]["load"] == pytest.approx(4 * shipped["capacitance"]["A"])
    assert 0.03 < shipped["arcs"]["A to Y"]["cell_rise"] < 0.2


def test_fanout_rows_and_page(tmp_path, fanout):
    ours, path = fanout
    data, rows = compare.fanout_rows(["INV_X1", "TAP_VNW"], ours, path)
    assert [(row.corner, row.ours, row.kit, row.arc) for row in rows] == [
        (corner, "INV_X1", "sg13g2_inv_1", "A to Y") for corner in datasheet.CORNERS]
    text = "\n".join(compare.fanout_lines(data, path, rows))

    # the kit's delays are doubled, its energy and leakage the same: delay and product ratios 0.5, the others 1
    assert "| ratio | | 0.500 | 0.500 | 0.500 | 1.00 | 1.00 | 0.500 |" in text
    mine = compare.fanout_figures(rows[0].mine, rows[0].my_leakage)
    assert mine[5] == pytest.approx(1.5 * (rows[0].mine["cell_rise"] + rows[0].mine["cell_fall"]) / 2)


@pytest.mark.parametrize("rise, fall", [(3.0, 1.0), (1.0, 3.0)])
def test_mean_delay_and_product_in_either_order(rise, fall):
    figures = {"cell_rise": rise, "cell_fall": fall, "delay": (rise + fall) / 2, "cycle": 0.5}
    assert compare.fanout_figures(figures, 2.0) == pytest.approx([rise, fall, 2.0, 0.5, 2.0, 4.0])


def test_kit_figures_made_apart_fail(tmp_path, fanout):
    _, path = fanout
    apart = liberty_folder(tmp_path / "lib", "erva", CASES / "datasheet" / "fall_greater.lib")
    with pytest.raises(DatasheetError, match="characterised apart from our Liberty"):
        compare.fanout_rows(["INV_X1"], apart, path)
    folder = netlists(tmp_path)
    code, lines = run(arguments(tmp_path, ["INV_X1"], (apart, path), folder))
    assert code == 2 and any("characterised apart" in line for line in lines)


def test_kit_libs_missing_garbled_or_at_another_supply(tmp_path):
    out = tmp_path / "compare.json"
    argv = ["--cells", "INV_X1", "--kit-figures", str(out), "--kit-libs"]
    code, lines = run(argv + [str(tmp_path / "none")])
    assert code == 2 and "no such Liberty" in lines[0] and not out.exists()

    garbled = liberty_folder(tmp_path / "garbled", "kit")
    (garbled / "kit_typ_1p20V_25C.lib").write_text((CASES / "datasheet" / "garbled.lib").read_text())
    code, lines = run(argv + [str(garbled)])
    assert code == 2 and "cannot parse" in lines[0]

    flat = liberty_folder(tmp_path / "flat", "kit")
    (flat / "kit_typ_0p40V_25C.lib").write_text((KIT_CASES / "kit_small.lib").read_text())
    code, lines = run(argv + [str(flat)])
    assert code == 2 and lines[0].endswith("VDD is 1.2 V, and typ_0p40V_25C runs at 0.4 V")


def test_kit_figures_without_the_kit_cell(tmp_path, fanout):
    ours, path = fanout
    data = json.loads(path.read_text())
    del data["cells"]["sg13g2_inv_1"]
    broken = tmp_path / "compare.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="no figures for sg13g2_inv_1 at typ_0p40V_25C"):
        compare.fanout_rows(["INV_X1"], ours, broken)


# kit cells for the characteriser

def test_kit_cell_loads_with_the_kit_ports_and_our_function():
    cell = cells.load("sg13g2_buf_2")
    assert cell.ports == ["X", "A", "VDD", "VSS"] and cell.functions == {"X": "A"} and cell.inputs == ["A"]
    assert cell.area == pytest.approx(9.072)
    assert [(pin, output, sense) for pin, output, sense, _ in cell.arcs()] == [("A", "X", "positive_unate")]
    with pytest.raises(cells.CellError, match="sg13g2_nokit_1: 0 cell descriptions name it"):
        cells.load("sg13g2_nokit_1")


def test_kit_cell_that_signoff_does_not_extract(tmp_path):
    for path in ("cells/INV_X1/INV_X1.toml", "cells/INV_X1/INV_X1.spice", "lef/INV_X1.lef", "signoff/kit.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    cells.load("sg13g2_inv_1", root=tmp_path)
    kit_config = tmp_path / "signoff" / "kit.toml"
    kit_config.write_text(kit_config.read_text().replace('"sg13g2_inv_1", ', ""))
    with pytest.raises(cells.CellError, match="sg13g2_inv_1 is not among the kit cells that signoff extracts"):
        cells.load("sg13g2_inv_1", root=tmp_path)


# flip-flops: the study's energy bench on the trial flip-flop DFF_TG and the kit's sg13g2_dfrbpq_1

TRIAL = CASES / "char" / "dff_tg.spice"
KIT_FLIPFLOP = "sg13g2_dfrbpq_1"

# the energy per cycle against the Liberty estimate, a band that a factor of 2 leaves either way
ESTIMATE_FACTOR = 1.5


def flipflop_folders(folder):
    """A cell folder holding DFF_TG's description, and netlists of DFF_TG and the kit flip-flop."""
    cell_dir = Path(folder) / "cells"
    (cell_dir / "DFF_TG").mkdir(parents=True)
    shutil.copy(CASES / "datasheet" / "DFF_TG.toml", cell_dir / "DFF_TG" / "DFF_TG.toml")
    target = Path(folder) / "netlists"
    target.mkdir()
    shutil.copy(TRIAL, target / "DFF_TG.spice")
    shutil.copy(KIT_CASES / f"{KIT_FLIPFLOP}.spice", target)
    return cell_dir, target


def trial_cell():
    return cells.Cell(name="DFF_TG", ports=["D", "CK", "Q", "VDD", "VNW", "VSS"], kind="flipflop",
                      functions={"Q": "IQ"}, kit=KIT_FLIPFLOP, kit_pins={"CK": "CLK"}, clock="CK", data="D")


@pytest.fixture(scope="module")
def energy(tmp_path_factory, fanout):
    """compare --energy on DFF_TG beside the kit flip-flop, into a copy of the fanout fixture's kit figures."""
    folder = tmp_path_factory.mktemp("energy")
    cell_dir, target = flipflop_folders(folder)
    path = folder / "compare.json"
    shutil.copy(fanout[1], path)
    code, lines = run(["--cells", "DFF_TG", "--energy", "--cell-dir", str(cell_dir), "--netlists", str(target),
                       "--work", str(folder / "work"), "--kit-figures", str(path)])
    return code, lines, path, json.loads(path.read_text())


def test_flipflops_are_told_by_their_description(tmp_path):
    assert compare.flipflops(["INV_X1", "DFF_PG", "NAND2_X1"], ROOT / "cells") == ["DFF_PG"]
    with pytest.raises(CheckError, match="no such cell description"):
        compare.flipflops(["NOCELL"], ROOT / "cells")
    (tmp_path / "BAD").mkdir()
    (tmp_path / "BAD" / "BAD.toml").write_text("kind = \n")
    with pytest.raises(CheckError, match="cannot parse"):
        compare.flipflops(["BAD"], tmp_path)


def test_wrapper_places_every_port():
    ours = leakage.read_netlist(TRIAL, "DFF_TG", "test")
    assert compare.wrapper(ours, {"D": "D", "CK": "CK", "Q": "Q"})[1:] == [
        ".subckt DUT D CK Q VDD VNW VSS", "XCELL D CK Q VDD VNW VSS DFF_TG", ".ends DUT"]
    kit_cell = leakage.read_netlist(KIT_CASES / f"{KIT_FLIPFLOP}.spice", KIT_FLIPFLOP, "test")
    roles = {"D": "D", "CLK": "CK", "Q": "Q"}
    assert compare.wrapper(kit_cell, roles, compare.HELD)[2] == f"XCELL Q CK D VDD VDD VSS {KIT_FLIPFLOP}"
    with pytest.raises(CheckError, match="port RESET_B of sg13g2_dfrbpq_1 is neither"):
        compare.wrapper(kit_cell, roles)
    with pytest.raises(CheckError, match="port CLK of sg13g2_dfrbpq_1 is neither"):
        compare.wrapper(kit_cell, {"D": "D", "CK": "CK", "Q": "Q"}, compare.HELD)
    with pytest.raises(CheckError, match="has no pin for the bench's Q"):
        compare.wrapper(ours, {"D": "D", "CK": "CK", "Z": "Q"}, {"Q": "VSS"})


def test_energy_run_judges_capture_at_its_limit(tmp_path, monkeypatch):
    """The bench's verdict and arithmetic, with the run itself replaced by fixed figures."""
    from erva.study import dff_pg

    ours = leakage.read_netlist(TRIAL, "DFF_TG", "test")
    _, windows = dff_pg.energy_deck(dff_pg.Form("DFF_TG", "DFF_TG", ()))
    values = {f"e_{name}": 2e-15 for name in windows}
    values.update({f"q_{name}_ck1": 1e-15 for name in windows})
    monkeypatch.setattr(dff_pg, "simulate", lambda folder, deck, expect: values)
    monkeypatch.setattr(dff_pg, "wave", lambda folder, vectors: (None, None, None, None))
    roles = {"D": "D", "CK": "CK", "Q": "Q"}

    monkeypatch.setattr(dff_pg, "judge", lambda *args: dff_pg.LEVEL)
    record = compare.energy_run(tmp_path, ours, roles)

    # (2 fJ from the cell and 0.4 V times 1 fC into the pins) over two cycles
    assert record["toggle"] == pytest.approx(1.2) and record["steady"] == pytest.approx(1.2)
    assert not record["extracted"] and record["first_line"].startswith("* DFF_TG")

    monkeypatch.setattr(dff_pg, "judge", lambda *args: dff_pg.LEVEL * 1.0001)
    with pytest.raises(CheckError, match="DFF_TG does not capture in the energy bench"):
        compare.energy_run(tmp_path, ours, roles)


def test_energy_mode_writes_both_cells(energy):
    code, lines, _, data = energy
    assert code == 0, lines
    assert lines[-1].endswith("compare.json")
    entry = data["flipflops"]["DFF_TG"]
    assert entry["kit"] == KIT_FLIPFLOP and entry["held"] == {"RESET_B": "VDD"}
    assert entry["corner"] == "typ_0p40V_25C" and entry["phase_us"] == pytest.approx(1.0)
    ours, theirs = entry["cells"]["DFF_TG"], entry["cells"][KIT_FLIPFLOP]
    assert not ours["extracted"] and theirs["extracted"]
    for record in (ours, theirs):
        assert record["toggle"] > record["steady"] > 0
        assert record["worst"] <= 0.1
    assert "INV_X1" in data["cells"], "the kit figures besides the flip-flops must stay"


def test_energy_matches_the_liberty_estimate(energy):
    """The bench against C V^2 of the pins and the load plus the Liberty's internal energy, at the same corner."""
    *_, data = energy
    record = data["flipflops"]["DFF_TG"]["cells"]["DFF_TG"]
    library = datasheet.Library(CASES / "datasheet" / "dff_tg_typ_0p40V_25C.lib")
    estimate = datasheet.flipflop_figures(library, trial_cell(), "high")
    for key in ("toggle", "steady"):
        assert 1 / ESTIMATE_FACTOR < record[key] / estimate[key] < ESTIMATE_FACTOR, \
            f"{key}: bench {record[key]:.3g} fJ, Liberty estimate {estimate[key]:.3g} fJ"


def test_kit_run_keeps_the_flipflop_figures(tmp_path, energy, fanout):
    *_, path, data = energy
    kept = tmp_path / "compare.json"
    shutil.copy(path, kept)
    kits = liberty_folder(tmp_path / "kit", "kit")
    assert compare.main(["--cells", "INV_X1", "--kit-libs", str(kits), "--kit-figures", str(kept)]) == 0
    assert json.loads(kept.read_text())["flipflops"] == data["flipflops"]

    kept.write_text("{ not json")
    code, lines = run(["--cells", "INV_X1", "--kit-libs", str(kits), "--kit-figures", str(kept)])
    assert code == 2 and "cannot keep its flip-flop figures" in lines[-1]


def test_energy_mode_faults(tmp_path, fanout):
    cell_dir, target = flipflop_folders(tmp_path)
    path = tmp_path / "compare.json"
    shutil.copy(fanout[1], path)
    common = ["--cell-dir", str(cell_dir), "--netlists", str(target), "--work", str(tmp_path / "work"),
              "--kit-figures", str(path)]
    shutil.copytree(ROOT / "cells" / "INV_X1", cell_dir / "INV_X1")

    code, lines = run(["--cells", "INV_X1", "--energy"] + common)
    assert code == 2 and "none of INV_X1 is one" in lines[-1]
    code, lines = run(["--cells", "DFF_TG", "--energy", "--kit-libs", str(tmp_path)] + common)
    assert code == 2 and "separate runs" in lines[-1]
    (target / f"{KIT_FLIPFLOP}.spice").unlink()
    code, lines = run(["--cells", "DFF_TG", "--energy"] + common)
    assert code == 2 and f"{KIT_FLIPFLOP}.spice: no extracted netlist" in lines[-1]
    code, lines = run(["--cells", "DFF_TG", "--energy"] + common[:-1] + [str(tmp_path / "absent.json")])
    assert code == 2 and "no kit figures" in lines[-1]
    shutil.copy(CASES / "char" / "dff_garbled.spice", target / "DFF_TG.spice")
    code, lines = run(["--cells", "DFF_TG", "--energy"] + common)
    assert code == 2 and "DFF_TG.spice" in lines[-1]


def test_flipflop_section(energy):
    *_, path, data = energy
    text = "\n".join(compare.flipflop_lines(data, path, ["DFF_TG"]))
    ours, theirs = (data["flipflops"]["DFF_TG"]["cells"][name] for name in ("DFF_TG", KIT_FLIPFLOP))
    assert text.startswith("## Flip-flop energy per cycle")
    assert "### DFF_TG beside sg13g2_dfrbpq_1" in text
    assert "(schematic, for want of an extracted netlist)" in text and "with RESET_B tied to VDD" in text
    assert (f"| energy per cycle, data toggling (fJ) | {leakage.shown(ours['toggle'])} | "
            f"{leakage.shown(theirs['toggle'])} | {leakage.shown(ours['toggle'] / theirs['toggle'])} |") in text
    with pytest.raises(DatasheetError, match="no energy figures for DFF_PG"):
        compare.flipflop_lines(data, path, ["DFF_PG"])


def test_committed_flipflop_energy_matches_the_liberty():
    data = datasheet.read_kit_figures(ROOT / datasheet.KIT_FIGURES)
    entry = datasheet.flipflop_entry(data, datasheet.KIT_FIGURES, "DFF_PG")
    library = datasheet.Library(ROOT / "lib" / f"erva_{entry['corner']}.lib")
    estimate = datasheet.flipflop_figures(library, datasheet.describe("DFF_PG"), "high")
    for key in ("toggle", "steady"):
        simulated = entry["cells"]["DFF_PG"][key]
        assert 1 / ESTIMATE_FACTOR < simulated / estimate[key] < ESTIMATE_FACTOR, \
            f"{key}: bench {simulated:.3g} fJ, Liberty estimate {estimate[key]:.3g} fJ"


# Vmin of the kit cells

VMIN_ENTRY = {"generated_by": "python -m erva compare --vmin", "commit": "0000000",
              "cells": {"sg13g2_inv_1": {"typ_0p40V_25C": {"vmin": 0.098, "bound": 0, "fo4_s": 2.7e-5}}}}


def test_kit_run_keeps_the_vmin_figures(tmp_path, fanout):
    kept = tmp_path / "compare.json"
    data = json.loads(fanout[1].read_text())
    data["vmin"] = VMIN_ENTRY
    kept.write_text(json.dumps(data))
    kits = liberty_folder(tmp_path / "kit", "kit")
    assert compare.main(["--cells", "INV_X1", "--kit-libs", str(kits), "--kit-figures", str(kept)]) == 0
    assert json.loads(kept.read_text())["vmin"] == VMIN_ENTRY


def test_vmin_section_sets_ours_beside_the_kit_cell(tmp_path):
    from types import SimpleNamespace
    pairs = [(SimpleNamespace(name="INV_X1"), SimpleNamespace(name="sg13g2_inv_1"), {})]
    ours = tmp_path / "figures.json"
    ours.write_text(json.dumps({"generated_by": "python -m erva.cellfigures", "commit": "1111111", "cells": {
        "INV_X1": {"vmin": {"typ_0p40V_25C": {"vmin": 0.0653, "bound": 0}}}}}))
    lines = compare.vmin_lines({"vmin": VMIN_ENTRY}, "compare.json", ours, pairs)
    assert lines[0] == "## Vmin"
    assert "| INV_X1 | sg13g2_inv_1 | typ_0p40V_25C | 0.065 | 0.098 |" in lines
    assert compare.vmin_lines({}, "compare.json", ours, pairs) == []

    ours.write_text(json.dumps({"generated_by": "python -m erva.cellfigures", "commit": "1111111",
                                "cells": {"INV_X1": {"vmin": {}}}}))
    with pytest.raises(DatasheetError, match="no Vmin of INV_X1 at typ_0p40V_25C"):
        compare.vmin_lines({"vmin": VMIN_ENTRY}, "compare.json", ours, pairs)


def test_vmin_mode_is_a_run_of_its_own(tmp_path, fanout):
    code, lines = run(["--cells", "INV_X1", "--vmin", "--energy", "--kit-figures", str(fanout[1])])
    assert code == 2 and "separate runs" in lines[-1]
    code, lines = run(["--cells", "INV_X1", "--vmin", "--kit-figures", str(tmp_path / "absent.json")])
    assert code == 2 and "no kit figures" in lines[-1]


# flip-flops in standby beside the kit's

def test_standby_form_renames_the_kit_ports_and_names_the_inner_nodes():
    netlist = leakage.read_netlist(ROOT / "build" / "extracted" / "sg13g2_dfrbpq_1.spice", "sg13g2_dfrbpq_1",
                                   compare.KIT_WRITER)
    form = compare.standby_form(netlist, {"CLK": "CK", "D": "D", "Q": "Q"}, compare.HELD)
    words = {word for line in form.netlist for word in line.split()[1:] if "=" not in word}
    assert "CLK" not in words and "RESET_B" not in words and "CK" in words
    assert form.nodes and not set(form.nodes) & {"CLK", "RESET_B", "D", "CK", "Q", "VDD", "VSS"}


def test_standby_form_of_an_empty_cell_fails(tmp_path):
    path = tmp_path / "EMPTY.spice"
    path.write_text(".subckt EMPTY D CK Q VDD VNW VSS\n.ends EMPTY\n")
    netlist = leakage.read_netlist(path, "EMPTY", "a test")
    with pytest.raises(CheckError):
        compare.standby_form(netlist, {"D": "D", "CK": "CK", "Q": "Q"})


def test_standby_section_marks_each_state(tmp_path):
    def record(leak, kept):
        return {"leakage_pw": {"0": leak, "1": 2.0}, "retention": {"slow_0p36V_m40C": {
            "0": dict(written=True, holds=kept, worst=0.0 if kept else 0.9),
            "1": dict(written=False, holds=False, worst=1.0)}}}
    data = {"standby": {"DFF_TG": {"generated_by": "python -m erva compare --standby", "commit": "0000000",
                                   "kit": "sg13g2_dfrbpq_1", "level": "high", "vnw": 1.2, "corner": "typ_0p40V_25C",
                                   "cells": {"DFF_TG": record(1.5, True), "sg13g2_dfrbpq_1": record(None, False)}}}}
    text = "\n".join(compare.standby_lines(data, "compare.json", ["DFF_TG"]))
    assert "| leakage, stored 0 (pW) | 1.5 | lost |" in text
    assert "| keeps a stored 0 at slow_0p36V_m40C | yes | **no** |" in text
    assert "| keeps a stored 1 at slow_0p36V_m40C | not written | not written |" in text
    assert compare.standby_lines({}, "compare.json", ["DFF_TG"]) == []


def test_standby_mode_takes_flipflops_only(tmp_path, fanout):
    code, lines = run(["--cells", "INV_X1", "--standby", "--kit-figures", str(fanout[1])])
    assert code == 2 and "none of INV_X1 is one" in lines[-1]
    code, lines = run(["--cells", "DFF_PG", "--standby", "--vmin", "--kit-figures", str(fanout[1])])
    assert code == 2 and "separate runs" in lines[-1]


def test_standby_leakage_against_the_study_operating_points(tmp_path):
    """The standby bench's power after a write and a 10 ms hold, against the study's operating points started
    from each held state (separate code), DFF_PG extracted, CK high."""
    form = dff_pg.extracted(dff_pg.EXTRACTED, dff_pg.FORMS[dff_pg.held_form()])
    corner = dff_pg.TYPICAL
    deck, names, nodes = dff_pg.leakage_deck(form, corner, dff_pg.VNW_STANDBY, "high")
    dff_pg.simulate(tmp_path / "settle", deck)
    columns = dff_pg.wave(tmp_path / "settle", len(nodes))
    final = {node: float(column[-1]) for node, column in zip(nodes, columns[1:])}
    deck, names, nodes = dff_pg.leakage_deck(form, corner, dff_pg.VNW_STANDBY, "high", final)
    values = dff_pg.simulate(tmp_path / "op", deck, [f"leak_{name}" for name in names])
    netlist = leakage.read_netlist(dff_pg.EXTRACTED, "DFF_PG", "signoff extract signoff/erva.toml")
    ours = compare.standby_form(netlist, {"D": "D", "CK": "CK", "Q": "Q"})
    for value in (0, 1):
        found = compare.standby_leakage(tmp_path / f"ours_{value}", ours, value, "high")
        assert found == pytest.approx(values[f"leak_q{value}d{1 - value}"] * 1e12, rel=0.05), value
