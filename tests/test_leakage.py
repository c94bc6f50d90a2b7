"""The Liberty leakage check of erva.leakage, on hand-written Liberty cases and copies of extracted netlists."""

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
        rows, misses, errors = leakage.check([CASES / name], NETLISTS, tmp_path_factory.mktemp("dc"), LIMITS)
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

def lone_device(folder, model, size, voltages):
    """Power that one device draws from ideal sources on its four terminals."""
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
        "let lone = " + " + ".join(f"{voltage} * -i(v{terminal})" for terminal, voltage in voltages.items()),
        "print lone",
        ".endc", ".end", ""])
    (folder / "lone.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, capture_output=True, text=True, timeout=60).stdout
    assert not re.search(r"error|warning|singular|failed", log, re.IGNORECASE), log
    [power] = re.findall(r"^lone = (\S+)$", log, re.MULTILINE)
    return float(power)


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
    assert high == pytest.approx(pull_up_off + pull_down_gate, rel=0.2)
    assert low == pytest.approx(pull_down_off + pull_up_gate, rel=0.2)

    # swapped states would fail
    assert high != pytest.approx(pull_down_off + pull_up_gate, rel=0.2)
    assert low != pytest.approx(pull_up_off + pull_down_gate, rel=0.2)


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
