"""The Liberty leakage check and the VNW bias tables of erva.leakage, on written cases and extracted netlists."""

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from erva import leakage
from erva.leakage import CheckError, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "leakage"
NETLISTS = CASES / "netlists"
LIMITS = ROOT / "signoff" / "erva.limits.toml"
LOW = "erva_typ_0p40V_25C.lib"
HIGH = "erva_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    """DC leakage of every case entry, by (library file, cell, entry)."""
    values = {}
    for name in (LOW, HIGH):
        rows, misses, errors, _ = leakage.check([CASES / name], NETLISTS, tmp_path_factory.mktemp("dc"), LIMITS)
        assert not errors and not misses, errors + misses
        values.update({(name, row.cell, row.entry): row.reference for row in rows if row.against == "DC run"})
    return values


# case Liberty with values set from the DC run

def case_library(dc, name=LOW):
    library = parse_liberty((CASES / name).read_text())
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("leakage_power"):
            group["value"] = dc[(name, cell.args[0], f'when "{group["when"].value}"')]
        set_mean(cell)
    return library


def cell_of(library, name):
    return library.get_group("cell", name)


def group_of(library, cell, when):
    [group] = [group for group in cell_of(library, cell).get_groups("leakage_power") if group["when"].value == when]
    return group


def set_mean(cell):
    values = [group["value"] for group in cell.get_groups("leakage_power")]
    if values:
        cell["cell_leakage_power"] = sum(values) / len(values)


def only(library, *cells):
    library.groups = [group for group in library.groups if group.group_name != "cell" or group.args[0] in cells]
    return library


def save(folder, library, name=LOW):
    path = Path(folder) / name
    path.write_text(str(library) + "\n")
    return path


def netlists_with(folder, inverter):
    """A netlist folder with the good netlists and the given INV_X1."""
    target = Path(folder) / "netlists"
    shutil.copytree(NETLISTS, target)
    shutil.copy(CASES / inverter, target / "INV_X1.spice")
    return target


def run(capsys, tmp_path, paths, netlists=NETLISTS):
    code = leakage.main(["--liberty", *map(str, paths), "--netlists", str(netlists),
                         "--work", str(tmp_path / "work"), "--limits", str(LIMITS)])
    return code, capsys.readouterr().out.splitlines()


# expressions

@pytest.mark.parametrize("text, values, result", [
    ("!A", {"A": False}, True),
    ("A'", {"A": True}, False),
    ("!(A & B)", {"A": True, "B": True}, False),
    ("!A&B", {"A": False, "B": True}, True),
    ("A B", {"A": True, "B": False}, False),
    ("A * B + C", {"A": False, "B": True, "C": True}, True),
    ("A | B & C", {"A": True, "B": False, "C": False}, True),
    ("A ^ B & C", {"A": True, "B": False, "C": False}, False),
    ("(A ^ B) | !C", {"A": True, "B": True, "C": True}, False),
    ("!!A", {"A": True}, True),
    ("1", {}, True),
])
def test_expression(text, values, result):
    assert leakage.evaluate(leakage.parse_expression(text), values) is result


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B)", "A % B", "!"])
def test_expression_garbled(text):
    with pytest.raises(ValueError):
        leakage.parse_expression(text)


# the limit

def test_clean_case_passes(dc, capsys, tmp_path):
    code, lines = run(capsys, tmp_path, [save(tmp_path, case_library(dc))])
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "leakage: 9 entries checked, 0 disagree"
    assert any(line.split()[:3] == ["typ_0p40V_25C", "NAND2_X1", "when"] for line in lines)


@pytest.mark.parametrize("factor, code", [(1.019, 0), (0.981, 0), (1.021, 1), (0.979, 1)])
def test_limit(dc, capsys, tmp_path, factor, code):
    library = case_library(dc)
    group_of(library, "INV_X1", "A")["value"] *= factor
    set_mean(cell_of(library, "INV_X1"))
    result, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert result == code, "\n".join(lines)
    misses = [line for line in lines if "disagrees with the DC run" in line]
    if code:
        assert misses == [line for line in lines if line.startswith('leakage: typ_0p40V_25C INV_X1 when "A"')]
        assert len(misses) == 1
        assert lines[-1] == "leakage: 9 entries checked, 1 disagree"
    else:
        assert not misses


@pytest.mark.parametrize("larger", ["INV_X1", "NAND2_X1"])
def test_largest_difference_either_order(dc, capsys, tmp_path, larger):
    library = case_library(dc)
    for cell, when in (("INV_X1", "A"), ("NAND2_X1", "A&B")):
        group_of(library, cell, when)["value"] *= 1.015 if cell == larger else 1.010
        set_mean(cell_of(library, cell))
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 0
    [report] = [line for line in lines if line.startswith("largest difference")]
    when = "A" if larger == "INV_X1" else "A&B"
    assert report == f'largest difference: typ_0p40V_25C {larger} when "{when}", +1.50% against the DC run'


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_worst_row_in_any_order(order):
    rows = [Row("c", "X", "a", 1.03, 1.0, "DC run", "pW"), Row("c", "X", "b", 0.95, 1.0, "DC run", "pW"),
            Row("c", "X", "c", 1.01, 1.0, "DC run", "pW")]
    assert leakage.worst([rows[index] for index in order]).entry == "b"


def test_states_in_reversed_order(dc, capsys, tmp_path):
    library = case_library(dc)
    cell = cell_of(library, "NAND2_X1")
    groups = cell.get_groups("leakage_power")
    cell.groups = [group for group in cell.groups if group.group_name != "leakage_power"] + groups[::-1]
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 0, "\n".join(lines)


# cell_leakage_power as the mean

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
@pytest.mark.parametrize("cell_leakage, passes", [(2.0, True), (2.039, True), (2.041, False), (1.0, False),
                                                  (3.0, False)])
def test_mean_either_order(values, cell_leakage, passes):
    row, miss = leakage.mean_miss("typ_0p40V_25C", "NAND2_X1", "pW", cell_leakage, values)
    assert row.reference == 2.0
    assert (miss is None) is passes
    if not passes:
        assert "is not the mean 2 pW of its states" in miss


def test_mean_miss_reported(dc, capsys, tmp_path):
    library = case_library(dc)
    cell = cell_of(library, "NAND2_X1")
    cell["cell_leakage_power"] = max(group["value"] for group in cell.get_groups("leakage_power"))
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 1
    assert any(line.startswith("leakage: typ_0p40V_25C NAND2_X1: cell_leakage_power") and "is not the mean" in line
               for line in lines)


# states named by when

def read(tmp_path, library):
    return leakage.read_liberty(save(tmp_path, library), leakage.read_corners(LIMITS))[1]


def test_when_names_a_missing_pin(dc, tmp_path):
    library = case_library(dc)
    group_of(library, "NAND2_X1", "!A&B")["when"] = parse_liberty('library (x) { when : "!A&C"; }')["when"]
    misses = read(tmp_path, library)
    assert 'typ_0p40V_25C NAND2_X1 when "!A&C": names C, which is not an input pin of NAND2_X1' in misses
    assert "typ_0p40V_25C NAND2_X1: no leakage_power for the state A=0 B=1" in misses


def test_state_left_out(dc, tmp_path):
    library = case_library(dc)
    cell = cell_of(library, "NAND2_X1")
    cell.groups.remove(group_of(library, "NAND2_X1", "A&!B"))
    assert read(tmp_path, library) == ["typ_0p40V_25C NAND2_X1: no leakage_power for the state A=1 B=0"]


def test_state_twice(dc, tmp_path):
    library = case_library(dc)
    group_of(library, "NAND2_X1", "A&!B")["when"] = parse_liberty('library (x) { when : "!B & A"; }')["when"]
    group_of(library, "NAND2_X1", "A&B")["when"] = parse_liberty('library (x) { when : "B&A"; }')["when"]
    cell = cell_of(library, "NAND2_X1")
    cell.groups.append(parse_liberty('leakage_power () { when : "A&!B"; value : 1.0; }'))
    misses = read(tmp_path, library)
    assert misses == ['typ_0p40V_25C NAND2_X1 when "A&!B": the same state (A=1 B=0) as when "!B & A"']


def test_when_covers_two_states(dc, tmp_path):
    library = case_library(dc)
    group_of(library, "NAND2_X1", "A&B")["when"] = parse_liberty('library (x) { when : "A"; }')["when"]
    misses = read(tmp_path, library)
    assert 'typ_0p40V_25C NAND2_X1 when "A": covers 2 input states, not one' in misses
    assert "typ_0p40V_25C NAND2_X1: no leakage_power for the state A=1 B=1" in misses


def test_no_leakage_groups(dc, tmp_path):
    library = case_library(dc)
    cell = cell_of(library, "INV_X1")
    cell.groups = [group for group in cell.groups if group.group_name != "leakage_power"]
    assert read(tmp_path, library) == ["typ_0p40V_25C INV_X1: no leakage_power group, although the cell has inputs"]


def test_output_must_settle_to_the_function(dc, capsys, tmp_path):
    library = case_library(dc)
    pin = cell_of(library, "INV_X1").get_group("pin", "Y")
    pin["function"] = parse_liberty('library (x) { function : "A"; }')["function"]
    code, lines = run(capsys, tmp_path, [save(tmp_path, only(library, "INV_X1"))])
    assert code == 1
    settled = [line for line in lines if "settles" in line]
    assert len(settled) == 2
    assert re.fullmatch(r'leakage: typ_0p40V_25C INV_X1 A=0: Y settles at 0\.4 V, not near 0 as its function "A" says',
                        settled[0])
    assert re.fullmatch(r'leakage: typ_0p40V_25C INV_X1 A=1: Y settles at \S+e-0[5-9] V, not near 1 as its function '
                        r'"A" says', settled[1])


@pytest.mark.parametrize("voltage, level, passes", [(0.039, 0, True), (0.041, 0, False), (0.361, 1, True),
                                                     (0.359, 1, False)])
def test_settling_limit(voltage, level, passes):
    corner = leakage.Corner("typ_0p40V_25C", "tt", 0.4, 25)
    cell = leakage.Cell("INV_X1", ["A"], {"Y": ("!A", leakage.parse_expression("!A"))})
    misses = leakage.settled_miss("typ_0p40V_25C INV_X1 A=x", corner, cell, (not level,), {"Y": voltage})
    assert (misses == []) is passes


def test_output_without_function(dc, tmp_path):
    library = case_library(dc)
    pin = cell_of(library, "INV_X1").get_group("pin", "Y")
    pin.attributes = [attribute for attribute in pin.attributes if attribute.name != "function"]
    assert read(tmp_path, library) == [
        "typ_0p40V_25C INV_X1: output Y has no function, so the settled states cannot be checked"]


def test_cell_without_inputs(dc, capsys, tmp_path):
    library = case_library(dc)
    cell_of(library, "TAP_VNW")["cell_leakage_power"] = 1.0
    code, lines = run(capsys, tmp_path, [save(tmp_path, only(library, "TAP_VNW"))])
    assert code == 1
    assert lines[-2] == ("leakage: typ_0p40V_25C TAP_VNW cell_leakage_power: Liberty 1 pW disagrees with the DC run 0 pW "
                         "(inf, limit 2%)")


def test_unit_is_read(dc, capsys, tmp_path):
    library = case_library(dc)
    library["leakage_power_unit"] = parse_liberty('library (x) { u : "1nW"; }')["u"]
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("leakage_power"):
            group["value"] /= 1000
        set_mean(cell)
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 0, "\n".join(lines)
    assert len(lines) == 12 and all(" nW " in line for line in lines[1:10])


# inputs that are missing or garbled

def test_missing_liberty(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, [tmp_path / LOW])
    assert code == 2
    assert lines == [f"leakage: error: {tmp_path / LOW}: no such Liberty file",
                     "leakage: 0 entries checked, 0 disagree, 1 tool error"]


def test_garbled_liberty(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, [CASES / "garbled.lib"])
    assert code == 2
    assert lines[0].startswith(f"leakage: error: {CASES / 'garbled.lib'}: cannot parse the Liberty")


def test_no_known_corner(dc, capsys, tmp_path):
    library = case_library(dc)
    library.args = ["erva_nokit_0p40V_25C"]
    code, lines = run(capsys, tmp_path, [save(tmp_path, library, "erva_nokit.lib")])
    assert code == 2
    assert "names no known corner (typ_0p40V_25C, slow_0p36V_m40C, typ_1p20V_25C)" in lines[0]


def test_header_disagrees_with_corner(dc, capsys, tmp_path):
    library = case_library(dc)
    library["nom_voltage"] = 0.5
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 2
    assert "nom_voltage 0.5 disagrees with corner typ_0p40V_25C (0.4)" in lines[0]


def test_nwell_not_at_vdd(dc, capsys, tmp_path):
    library = case_library(dc)
    library.attributes = [attribute for attribute in library.attributes
                          if not (attribute.name == "voltage_map" and attribute.value[0] == "VNW")]
    library.attributes.append(parse_liberty("library (x) { voltage_map (VNW, 1.2); }").attributes[0])
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 2
    assert "voltage_map of VNW is 1.2 V, but the leakage definition holds VDD and VNW at 0.4 V" in lines[0]


def test_no_power_unit(dc, capsys, tmp_path):
    library = case_library(dc)
    library.attributes = [attribute for attribute in library.attributes if attribute.name != "leakage_power_unit"]
    code, lines = run(capsys, tmp_path, [save(tmp_path, library)])
    assert code == 2
    assert lines[0].endswith(": no leakage_power_unit")


def test_missing_netlist(dc, capsys, tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    code, lines = run(capsys, tmp_path, [save(tmp_path, only(case_library(dc), "INV_X1"))], netlists)
    assert code == 2
    assert lines[-2:] == [f"leakage: error: {netlists / 'INV_X1.spice'}: no extracted netlist; "
                          "signoff extract signoff/erva.toml INV_X1 writes it",
                          "leakage: 1 entry checked, 0 disagree, 1 tool error"]


def test_truncated_netlist(dc, capsys, tmp_path):
    netlists = netlists_with(tmp_path, "INV_X1_truncated.spice")
    code, lines = run(capsys, tmp_path, [save(tmp_path, only(case_library(dc), "INV_X1"))], netlists)
    assert code == 2
    assert lines[-2] == f"leakage: error: {netlists / 'INV_X1.spice'}: .subckt INV_X1 has no .ends"


@pytest.mark.parametrize("inverter, says", [
    ("INV_X1_device.spice", "unknown subckt"),
    ("INV_X1_source_loop.spice", "Timestep too small"),
    ("INV_X1_floating.spice", "singular matrix"),
])
def test_failed_runs_are_tool_errors(dc, capsys, tmp_path, inverter, says):
    netlists = netlists_with(tmp_path, inverter)
    code, lines = run(capsys, tmp_path, [save(tmp_path, only(case_library(dc), "INV_X1"))], netlists)
    assert code == 2
    errors = [line for line in lines if line.startswith("leakage: error:")]
    assert len(errors) == 2
    for state, line in zip(("A=0", "A=1"), errors):
        assert line.startswith(f"leakage: error: typ_0p40V_25C INV_X1 {state}: ngspice reports")
        assert says.lower() in line.lower()
        assert f"(log: {tmp_path / 'work' / 'typ_0p40V_25C' / 'INV_X1' / state.replace('=', '')}" in line
    assert not any("disagrees" in line for line in lines)
    assert lines[-1] == "leakage: 1 entry checked, 0 disagree, 2 tool errors"


# a second, separate simulation

def lone_currents(folder, model, size, voltages):
    """Currents that one device draws from ideal sources on its four terminals, by terminal."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{path}'\n" for path in sorted((kit / "osdi").glob("*.osdi"))))
    deck = "\n".join([
        f"* lone {model}",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        *(f"v{terminal} {terminal} 0 {voltage}" for terminal, voltage in voltages.items()),
        f"xdevice d g s b {model} {size}",
        ".control", "op",
        *(f"let lone_{terminal} = -i(v{terminal})" for terminal in voltages),
        *(f"print lone_{terminal}" for terminal in voltages),
        ".endc", ".end", ""])
    (folder / "lone.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, capture_output=True, text=True, timeout=60).stdout
    assert not re.search(r"error|warning|singular|failed", log, re.IGNORECASE), log
    return {terminal: float(re.search(rf"^lone_{terminal} = (\S+)$", log, re.MULTILINE).group(1))
            for terminal in voltages}


def lone_device(folder, model, size, voltages):
    """Power that one device draws from ideal sources on its four terminals."""
    currents = lone_currents(folder, model, size, voltages)
    return sum(voltage * currents[terminal] for terminal, voltage in voltages.items())


def test_inverter_against_lone_devices(dc, tmp_path):
    netlist = (NETLISTS / "INV_X1.spice").read_text()
    pmos, nmos = (re.search(rf"{model} .*?(w=\S+ l=\S+)", netlist).group(1) for model in ("sg13_lv_pmos", "sg13_lv_nmos"))
    vdd = 1.2

    # A = 1: the PMOS is off, and the NMOS, fully on, draws gate current from the input at VDD
    pull_up_off = lone_device(tmp_path / "p_off", "sg13_lv_pmos", pmos, dict(d=0, g=vdd, s=vdd, b=vdd))
    pull_down_gate = lone_device(tmp_path / "n_on", "sg13_lv_nmos", nmos, dict(d=0, g=vdd, s=0, b=0))

    # A = 0: the NMOS is off, and the PMOS, fully on, leaks through its gate to the input at 0
    pull_down_off = lone_device(tmp_path / "n_off", "sg13_lv_nmos", nmos, dict(d=vdd, g=0, s=0, b=0))
    pull_up_gate = lone_device(tmp_path / "p_on", "sg13_lv_pmos", pmos, dict(d=vdd, g=0, s=vdd, b=vdd))

    high = dc[(HIGH, "INV_X1", 'when "A"')] * 1e-12
    low = dc[(HIGH, "INV_X1", 'when "!A"')] * 1e-12
    assert high == pytest.approx(pull_up_off + pull_down_gate, rel=0.2, abs=0)
    assert low == pytest.approx(pull_down_off + pull_up_gate, rel=0.2, abs=0)

    # swapped states would fail
    assert high != pytest.approx(pull_down_off + pull_up_gate, rel=0.2, abs=0)
    assert low != pytest.approx(pull_up_off + pull_down_gate, rel=0.2, abs=0)


# the command line

def test_command_line(dc, tmp_path):
    save(tmp_path, case_library(dc))
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH")))))

    # the pattern goes in unexpanded, as from a caller without a shell
    result = subprocess.run([sys.executable, "-m", "erva", "leakage", "--liberty", str(tmp_path / "*.lib"), "--netlists",
                             str(NETLISTS), "--work", str(tmp_path / "work")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "leakage: 9 entries checked, 0 disagree"


def test_kit_must_be_there(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="no such model file; is ihp-sg13g2 installed under"):
        leakage.kit_paths()


# tables with VNW bias

CELLS = ROOT / "cells"
CORNERS = ROOT / "corners.toml"
TYP = leakage.Corner("typ_0p40V_25C", "tt", 0.40, 25)
TYP_HIGH = leakage.Corner("typ_1p20V_25C", "tt", 1.20, 25)
SLOW = leakage.Corner("slow_0p36V_m40C", "ss", 0.36, -40)
INVERTER = leakage.Cell("INV_X1", ["A"], {"Y": ("!A", leakage.parse_expression("!A"))})
CUT_MISS = "INV_X1: reverse bias does not cut the leakage of state"


def tables(tmp_path, cells, netlists=NETLISTS, corners=("typ_0p40V_25C",), cell_dir=CELLS, out=None):
    argv = ["--tables", "--cells", *cells, "--corners", *corners, "--netlists", str(netlists), "--cell-dir",
            str(cell_dir), "--corners-file", str(CORNERS), "--work", str(tmp_path / "work")]
    if out:
        argv += ["--out", str(out)]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = leakage.main(argv)
    return code, output.getvalue().splitlines()


def tables_netlists(folder, **cases):
    """The good netlists, with some cells replaced by cases."""
    target = Path(folder) / "netlists"
    shutil.copytree(NETLISTS, target)
    for cell, case in cases.items():
        shutil.copy(CASES / case, target / f"{cell}.spice")
    return target


def synthetic(cell, state, corner, nominal, reverse, vnw_current=0.0):
    """A figure with given powers in W, its outputs settled as the function says."""
    values = dict(zip(cell.inputs, state))
    voltages = {output: corner.vdd * leakage.evaluate(function[1], values) for output, function in cell.outputs.items()}
    return leakage.Figure(cell, state, corner, leakage.Result(nominal, 0.0, 0.0, voltages),
                          leakage.Result(reverse, 0.0, vnw_current, voltages), leakage.reverse_vnw(corner))


@pytest.fixture(scope="module")
def low_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    page = folder / "leakage.md"
    code, lines = tables(folder, ["INV_X1", "NAND2_X1", "TAP_VNW"], out=page)
    return code, lines, page.read_text() if page.exists() else ""


def test_tables_pass_at_low_supply(low_tables):
    code, lines, page = low_tables
    assert code == 0, "\n".join(lines)
    assert lines[0].split() == ["cell", "state", "corner", "nominal", "pW", "VNW", "V", "reverse", "pW", "cut", "VNW",
                                "pA"]
    assert len([line for line in lines if "typ_0p40V_25C" in line.split()]) == 7
    assert "leakage: note: TAP_VNW: no cut check, since it has no output" in lines
    assert re.fullmatch(r"least cut of a checked state: (INV_X1 A=1|NAND2_X1 A=1 B=1) at typ_0p40V_25C, \S+ times",
                        lines[-5])
    assert lines[-2] == "leakage: 7 states of 3 cells tabled, 0 misses"


def test_page_names_its_run(low_tables):
    _, _, page = low_tables
    first = page.splitlines()[0]
    assert first.startswith("<!-- generated by python -m erva leakage --tables --cells INV_X1 NAND2_X1 TAP_VNW ")
    assert re.search(r" at commit [0-9a-f]{7,}", first)
    assert "## NAND2_X1" in page and "| A=1 B=1 | typ_0p40V_25C |" in page
    assert "(checked)" in page and "## Misses" not in page


@pytest.mark.parametrize("corner", [TYP, TYP_HIGH])
@pytest.mark.parametrize("cut, passes", [(2.9, False), (3.1, True)])
def test_cut_limit(corner, cut, passes):
    misses, _ = leakage.judge([synthetic(INVERTER, (True,), corner, 1e-12, 1e-12 / cut)])
    if passes:
        assert misses == []
    else:
        assert misses == [f"{CUT_MISS} A=1 at {corner.name} by 3 times (2.90 times, 1 pW with VNW at VDD, 0.3448 pW "
                          f"with VNW at {leakage.reverse_vnw(corner):g} V)"]


def test_cut_only_where_it_applies():
    # the pull-up is on for A = 0, and only the typical corners are judged
    figures = [synthetic(INVERTER, (False,), TYP, 1e-12, 1e-12), synthetic(INVERTER, (True,), SLOW, 1e-12, 1e-12)]
    assert leakage.judge(figures) == ([], [])


def test_cut_of_a_cell_without_output():
    tap = leakage.Cell("TAP_VNW", [], {})
    assert leakage.judge([synthetic(tap, (), TYP, 0.0, 0.0)]) == ([], ["TAP_VNW: no cut check, since it has no output"])


def test_two_outputs_are_not_guessed():
    cell = leakage.Cell("HA_X1", ["A", "B"], {"S": ("A^B", leakage.parse_expression("A^B")),
                                             "C": ("A&B", leakage.parse_expression("A&B"))})
    with pytest.raises(CheckError, match="HA_X1 has 2 outputs"):
        leakage.judge([synthetic(cell, (True, False), TYP, 1e-12, 1e-13)])


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("current, passes", [(0.99e-6, True), (1.01e-6, False), (-1.01e-6, False)])
def test_vnw_current_limit(corner, current, passes):
    misses, _ = leakage.judge([synthetic(INVERTER, (False,), corner, 1e-12, 1e-12, current)])
    if passes:
        assert misses == []
    else:
        assert misses == [f"INV_X1 A=0 at {corner.name}: VNW draws {current * 1e6:.4g} uA with VNW at 1.2 V, "
                          f"above 1 uA"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_cut_either_order(order):
    nand = leakage.Cell("NAND2_X1", ["A", "B"], {"Y": ("!(A&B)", leakage.parse_expression("!(A&B)"))})
    figures = [synthetic(INVERTER, (True,), TYP, 1e-12, 1e-13), synthetic(nand, (True, True), TYP, 1e-12, 2e-13),
               synthetic(INVERTER, (False,), TYP, 1e-12, 1e-12), synthetic(INVERTER, (True,), SLOW, 1e-12, 1e-12)]
    least = leakage.least_cut(figures[::order])
    assert (least.cell.name, least.cut) == ("NAND2_X1", pytest.approx(5.0))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_vnw_current_either_order(order):
    figures = [synthetic(INVERTER, (False,), TYP, 1e-12, 1e-12, 2e-12),
               synthetic(INVERTER, (True,), SLOW, 1e-12, 1e-12, -3e-12),
               synthetic(INVERTER, (True,), TYP, 1e-12, 1e-12, 1e-12)]
    largest = leakage.largest_vnw_current(figures[::order])
    assert (largest.corner.name, largest.reverse.vnw_current) == ("slow_0p36V_m40C", -3e-12)


# VNW in the extracted netlist

def netlist_of(case, name="INV_X1"):
    return leakage.read_netlist(CASES / case, name, "signoff extract signoff/erva.toml")


def test_well_of_a_clean_netlist():
    assert leakage.well_misses(leakage.read_netlist(NETLISTS / "INV_X1.spice", "INV_X1", "")) == []
    assert leakage.well_misses(leakage.read_netlist(NETLISTS / "TAP_VNW.spice", "TAP_VNW", "")) == []


def test_vnw_merged_into_vdd():
    assert leakage.well_misses(netlist_of("INV_X1_vnw_merged.spice")) == [
        f"INV_X1: VNW and VDD are one node in {CASES / 'INV_X1_vnw_merged.spice'} (joined through Rwire0 Rwire1)"]


def test_body_on_vdd():
    assert leakage.well_misses(netlist_of("INV_X1_body_on_vdd.spice")) == [
        f"INV_X1: VNW is not the PMOS body in {CASES / 'INV_X1_body_on_vdd.spice'} "
        f"(X1 has its body on VDD, VNW touches no device body)"]


@pytest.mark.parametrize("body, ohms, passes", [("VNW", None, True), ("VNW__1", 8.0, True), ("VNW__1", 1e15, False),
                                                ("nwell", None, False)])
def test_body_through_wire(body, ohms, passes):
    elements = [leakage.Element("X0", ["VSS", "A", "Y", "VSS"], "sg13_lv_nmos"),
                leakage.Element("X1", ["VDD", "A", "Y", body], "sg13_lv_pmos")]
    if ohms:
        elements.append(leakage.Element("R0", ["VNW", "VNW__1"], value=ohms))
    netlist = leakage.Netlist(Path("INV_X1.spice"), "INV_X1", ["A", "Y", "VDD", "VNW", "VSS"], elements)
    misses = leakage.well_misses(netlist)
    assert (misses == []) is passes
    if not passes:
        assert misses == [f"INV_X1: VNW is not the PMOS body in INV_X1.spice (X1 has its body on {body}, "
                          f"VNW touches no device body)"]


def test_merged_run_fails(tmp_path):
    code, lines = tables(tmp_path, ["INV_X1"], tables_netlists(tmp_path, INV_X1="INV_X1_vnw_merged.spice"))
    assert code == 1
    assert any(line.startswith("leakage: INV_X1: VNW and VDD are one node in") for line in lines)

    # the wire carries 1.2 V - 0.4 V over the two sense resistors and itself
    [short] = [line for line in lines if "VNW draws" in line and "A=1" in line]
    match = re.fullmatch(r"leakage: INV_X1 A=1 at typ_0p40V_25C: VNW draws (\S+) uA with VNW at 1\.2 V, above 1 uA",
                         short)
    assert float(match.group(1)) == pytest.approx(0.8 / (2 * leakage.SENSE_OHMS + 12.5 + 3.2) * 1e6, rel=1e-3)


def test_body_on_vdd_run_fails(tmp_path):
    code, lines = tables(tmp_path, ["INV_X1"], tables_netlists(tmp_path, INV_X1="INV_X1_body_on_vdd.spice"))
    assert code == 1
    misses = [line for line in lines if line.startswith("leakage: INV_X1:")]
    assert misses[0].startswith("leakage: INV_X1: VNW is not the PMOS body in")
    assert misses[1].startswith(f"leakage: {CUT_MISS} A=1 at typ_0p40V_25C by 3 times (1.00 times, ")
    assert len(misses) == 2


# runs and inputs that fail

def test_failed_operating_point(tmp_path):
    out = tmp_path / "leakage.md"
    code, lines = tables(tmp_path, ["INV_X1"], tables_netlists(tmp_path, INV_X1="INV_X1_source_loop.spice"), out=out)
    assert code == 2
    errors = [line for line in lines if line.startswith("leakage: error:")]
    assert len(errors) == 4
    assert all("timestep too small" in line.lower() for line in errors)
    assert [line.split(": ngspice reports")[0] for line in errors] == [
        "leakage: error: typ_0p40V_25C INV_X1 A=0", "leakage: error: typ_0p40V_25C INV_X1 A=1",
        "leakage: error: typ_0p40V_25C INV_X1 A=0 VNW 1.2 V", "leakage: error: typ_0p40V_25C INV_X1 A=1 VNW 1.2 V"]
    assert lines[-1] == "leakage: 0 states of 0 cells tabled, 0 misses, 4 tool errors"
    assert not out.exists()


@pytest.mark.parametrize("case, says", [
    (None, "no extracted netlist; signoff extract signoff/erva.toml INV_X1 writes it"),
    ("INV_X1_garbled.spice", ":9: cannot read 'Cw3 A VSS 2.19.4e-16' in .subckt INV_X1 (not a SPICE number"),
    ("INV_X1_truncated.spice", ".subckt INV_X1 has no .ends"),
    ("NAND2_X1.spice", "no .subckt INV_X1"),
])
def test_netlist_missing_or_garbled(tmp_path, case, says):
    netlists = tables_netlists(tmp_path)
    (netlists / "INV_X1.spice").unlink()
    if case:
        shutil.copy(CASES / case if (CASES / case).exists() else NETLISTS / case, netlists / "INV_X1.spice")
    code, lines = tables(tmp_path, ["INV_X1", "TAP_VNW"], netlists)
    assert code == 2
    assert any(line.startswith("leakage: error: ") and says in line for line in lines), "\n".join(lines)


def test_netlist_without_vnw(tmp_path):
    netlists = tables_netlists(tmp_path)
    text = (ROOT / "tests" / "cases" / "compare" / "sg13g2_inv_1.spice").read_text()
    (netlists / "INV_X1.spice").write_text(text.replace("sg13g2_inv_1", "INV_X1"))
    code, lines = tables(tmp_path, ["INV_X1"], netlists)
    assert code == 2
    assert lines[-2] == f"leakage: error: {netlists / 'INV_X1.spice'}: INV_X1 has no VNW port"


def test_cell_without_description(tmp_path):
    code, lines = tables(tmp_path, ["NOR2_X1"])
    assert code == 2
    assert lines[0] == f"leakage: error: {CELLS / 'NOR2_X1' / 'NOR2_X1.toml'}: no such cell description"


def test_unknown_corner(tmp_path):
    code, lines = tables(tmp_path, ["INV_X1"], corners=("typ_0p40V_25C", "nokit_0p40V_25C"))
    assert code == 2
    assert lines[0] == f"leakage: error: {CORNERS}: no corner nokit_0p40V_25C"


@pytest.mark.parametrize("vdd, vnw", [(0.36, 1.2), (0.44, 1.2), (1.08, 1.5), (1.32, 1.5)])
def test_reverse_bias_of_each_supply(vdd, vnw):
    assert leakage.reverse_vnw(leakage.Corner("x", "tt", vdd, 25)) == vnw


def test_no_reverse_bias_between_supplies():
    with pytest.raises(CheckError, match="VDD 0.8 V is neither the low supply nor 1.2 V"):
        leakage.reverse_vnw(leakage.Corner("mid_0p80V_25C", "tt", 0.80, 25))


# stored state read back

@pytest.mark.parametrize("stored, passes", [("!A", True), ("A", False)])
def test_stored_node_read_back(tmp_path, stored, passes):
    cell_dir = tmp_path / "cells"
    (cell_dir / "BUF_X2").mkdir(parents=True)
    (cell_dir / "BUF_X2" / "BUF_X2.toml").write_text(f'[function]\nY = "A"\n\n[stored]\nn1 = "{stored}"\n')
    netlists = tables_netlists(tmp_path, BUF_X2="BUF_X2.spice")
    code, lines = tables(tmp_path, ["BUF_X2"], netlists, cell_dir=cell_dir)
    misses = [line for line in lines if "stored node" in line]
    if passes:
        assert misses == []
    else:
        assert len(misses) == 4
        assert re.fullmatch(r"leakage: BUF_X2 A=0 at typ_0p40V_25C nominal: stored node n1 reads 0\.4\d* V after the "
                            r"operating point, not the 0 that was set", misses[0])


# one inverter against its devices alone

def test_inverter_with_bias_against_lone_devices(tmp_path):
    netlist = leakage.read_netlist(NETLISTS / "INV_X1.spice", "INV_X1", "")
    cell = leakage.table_cell(netlist, {"Y": "!A"})
    figures, errors = leakage.run_tables([(cell, netlist, True)], [TYP], tmp_path / "work")
    assert not errors
    low, high = figures
    assert (low.state, high.state) == ((False,), (True,))

    # sizes with the junction areas and the layout flag, as extracted
    text = (NETLISTS / "INV_X1.spice").read_text()
    pmos, nmos = (re.search(rf"{model} (.*)$", text, re.MULTILINE).group(1)
                  for model in ("sg13_lv_pmos", "sg13_lv_nmos"))
    vdd, vnw = TYP.vdd, leakage.reverse_vnw(TYP)

    # A = 1: the PMOS (drain on VDD, source on Y) is off and the NMOS draws gate current from the input
    gate = lone_device(tmp_path / "n_on", "sg13_lv_nmos", nmos, dict(d=0, g=vdd, s=0, b=0))
    nominal = lone_device(tmp_path / "p_off", "sg13_lv_pmos", pmos, dict(d=vdd, g=vdd, s=0, b=vdd)) + gate
    biased = lone_currents(tmp_path / "p_off_biased", "sg13_lv_pmos", pmos, dict(d=vdd, g=vdd, s=0, b=vnw))
    reverse = vdd * (biased["d"] + biased["g"]) + vnw * biased["b"] + gate

    assert high.nominal.power == pytest.approx(nominal, rel=0.05, abs=0)
    assert high.reverse.power == pytest.approx(reverse, rel=0.05, abs=0)
    assert high.reverse.vnw_current == pytest.approx(biased["b"], rel=0.05, abs=0)

    # the cell's own pins: the PMOS drain and body, without either gate's current from the input
    plain = lone_currents(tmp_path / "p_off_plain", "sg13_lv_pmos", pmos, dict(d=vdd, g=vdd, s=0, b=vdd))
    own_nominal = vdd * (plain["d"] + plain["b"])
    own_reverse = vdd * biased["d"] + vnw * biased["b"]
    assert high.nominal.cell_power == pytest.approx(own_nominal, rel=0.05, abs=0)
    assert high.reverse.cell_power == pytest.approx(own_reverse, rel=0.05, abs=0)
    assert high.cut == pytest.approx(own_nominal / own_reverse, rel=0.1, abs=0)

    # the other state would not pass for this one
    assert low.reverse.power != pytest.approx(reverse, rel=0.05, abs=0)
    assert low.cut != pytest.approx(own_nominal / own_reverse, rel=0.1, abs=0)


# the central set at both typical corners

def test_central_set_cut_at_high_supply(tmp_path):
    """The cut counts the cell's own VDD and VNW pins; at 1.2 V the inputs' gate current is larger than the off
    PMOS leakage, and it would hide the cut if it were counted."""
    code, lines = tables(tmp_path, ["INV_X1", "NAND2_X1"], corners=("typ_1p20V_25C",))
    assert code == 0, "\n".join(lines)


@pytest.mark.xfail(strict=True, reason="with A = 0 the first stage's off NMOS leaks beside the output PMOS, and "
                                       "reverse bias does not cut it, so the cut is 2.92 times at 0.40 V "
                                       "(listed as erva:spec:leak_cut_BUF_X2 in signoff/pending)")
def test_buffer_cut_at_low_supply(tmp_path):
    code, lines = tables(tmp_path, ["BUF_X2"], tables_netlists(tmp_path, BUF_X2="BUF_X2.spice"))
    assert code == 0, "\n".join(lines)


# the bench that signoff runs for the leakage rows

def bench(monkeypatch, tmp_path, netlist, vdd="0.4"):
    environment = dict(SIGNOFF_CORNER="typ_0p40V_25C", SIGNOFF_PROCESS="tt", SIGNOFF_VDD=vdd, SIGNOFF_TEMP="25",
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = leakage.main(["--bench", "INV_X1"])
    return code, dict(re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.M)), output.getvalue()


def test_bench_prints_the_row_figures(monkeypatch, tmp_path):
    code, figures, text = bench(monkeypatch, tmp_path, NETLISTS / "INV_X1.spice")
    assert code == 0, text
    assert float(figures["cut_min"]) > 3
    assert 0 < float(figures["vnw_current_pa"]) < 1e6
    assert float(figures["leakage_reverse_pw"]) < float(figures["leakage_pw"])
    assert figures["state_misses"] == "0" and figures["vnw_body_misses"] == "0"


def test_bench_sees_the_body_on_vdd(monkeypatch, tmp_path):
    code, figures, text = bench(monkeypatch, tmp_path, CASES / "INV_X1_body_on_vdd.spice")
    assert code == 0, text
    assert float(figures["cut_min"]) < 3
    assert figures["vnw_body_misses"] == "1"


def test_bench_without_signoff_or_with_a_garbled_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert leakage.main(["--bench", "INV_X1"]) == 2
    code, _, text = bench(monkeypatch, tmp_path, CASES / "INV_X1_garbled.spice")
    assert code == 2 and "error" in text


# sequential cells

def sequential_case(tmp_path):
    """The low-supply case with an ff group planted in NAND2_X1, so that it reads as a sequential cell."""
    text = (CASES / LOW).read_text()
    head = "cell (NAND2_X1) {"
    assert head in text
    path = tmp_path / LOW
    path.write_text(text.replace(head, head + '\n    ff (IQ, IQN) { clocked_on : "A"; next_state : "A"; }', 1))
    return path


def test_sequential_cell_is_refused(tmp_path):
    _, _, errors, _ = leakage.check([sequential_case(tmp_path)], NETLISTS, tmp_path / "work", LIMITS)
    assert any("NAND2_X1 has a ff group" in error for error in errors), errors


def test_sequential_cell_checked_elsewhere_is_noted(tmp_path):
    rows, _, errors, notes = leakage.check([sequential_case(tmp_path)], NETLISTS, tmp_path / "work", LIMITS,
                                           elsewhere=("NAND2_X1",))
    assert not errors
    assert any("NAND2_X1 is sequential and checked elsewhere" in note for note in notes)
    assert rows and all(row.cell != "NAND2_X1" for row in rows)


def test_combinational_cell_named_elsewhere_is_an_error(tmp_path):
    _, _, errors, _ = leakage.check([CASES / LOW], NETLISTS, tmp_path / "work", LIMITS, elsewhere=("INV_X1",))
    assert any("INV_X1 is named as checked elsewhere, but is no sequential cell" in error for error in errors)
