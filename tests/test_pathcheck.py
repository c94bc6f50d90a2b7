"""erva pathcheck: the limit, broken inputs, an RC line against its closed form, one NAND2 and the bench mode."""

import math
import re
import shutil
from pathlib import Path

import pytest

from erva import pathcheck
from erva.char.measure import Corner

CASES = Path(__file__).parent / "cases" / "pathcheck"
FIXTURES = Path(__file__).parent / "fixtures" / "pathcheck"
CORNER = Corner("typ_0p40V_25C", "tt", 0.40, 25.0)
SLOW = Corner("slow_0p36V_m40C", "ss", 0.36, -40.0)
RC = 1.0  # ns, 1 kohm into 1 pF once the coupling is grounded
NAND2 = CASES / "nand2"


def results(tmp_path, spef=None):
    """A results folder with the wake4 fixtures, and the SPEF text given (None keeps it, "" leaves it out)."""
    folder = tmp_path / "results"
    folder.mkdir()
    for name in ("6_final.v", "6_final.sdc"):
        shutil.copy(FIXTURES / name, folder / name)
    text = (FIXTURES / "6_final.spef").read_text() if spef is None else spef
    if text:
        (folder / "6_final.spef").write_text(text)
    return folder


def run(tmp_path, folder, *extra):
    return pathcheck.main(["--results", str(folder), "--design", "wake4", "--corner", "typ_0p40V_25C",
                           "--work", str(tmp_path / "work"), *extra])


def rc_path(edge="rise"):
    text = (CASES / "rc_report.txt").read_text()
    if edge == "fall":
        text = text.replace(" ^ ", " v ")
    return pathcheck.parse_report(text)


def inverted(text):
    return re.sub(r" ([v^]) ", lambda match: " v " if match.group(1) == "^" else " ^ ", text)


# the limit, both ways

@pytest.mark.parametrize("ratio, passes", [(0.949, False), (1.051, False), (0.951, True), (1.049, True)])
def test_limit(ratio, passes):
    difference, passed = pathcheck.compare(100.0 * ratio, 100.0)
    assert difference == pytest.approx((ratio - 1) * 100)
    assert passed is passes


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_miss_fails_in_either_order(order):
    rows = [dict(passed=passed) for passed in order]
    assert pathcheck.verdict(rows, []) == 1
    assert pathcheck.verdict([dict(passed=True)] * 2, []) == 0
    assert pathcheck.verdict(rows, ["slow_0p36V_m40C: ngspice failed"]) == 2


# missing and garbled inputs

def test_missing_spef(tmp_path, capsys):
    assert run(tmp_path, results(tmp_path, spef="")) == 2
    assert "6_final.spef: no such file" in capsys.readouterr().err


def garble(kind):
    text = (FIXTURES / "6_final.spef").read_text()
    if kind == "truncated":
        return text[:text.index("*D_NET *14")] + "*D_NET *14 0.00147424\n*CONN\n"
    if kind == "number":
        return text.replace("*30:Y *31:A 41.6016", "*30:Y *31:A 41.6O16")
    if kind == "total":
        return text.replace("*D_NET *1 0.000337686", "*D_NET *1 0.000675372")
    return text.replace("1 *30:Y *31:A 41.6016", "1 *30:Y *44:A 41.6016")


@pytest.mark.parametrize("kind, message", [("truncated", "has no *END"), ("number", "is not a number"),
                                           ("total", "add up to"), ("foreign", "is not a node of _00_")])
def test_garbled_spef(tmp_path, capsys, kind, message):
    assert run(tmp_path, results(tmp_path, spef=garble(kind))) == 2
    assert message in capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    assert run(tmp_path, results(tmp_path), "--netlists", str(netlists)) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_report_of_wake4():
    path = pathcheck.parse_report((FIXTURES / "sta_typ_0p40V_25C.txt").read_text())
    assert (path.start, path.start_edge, path.end, path.end_edge) == ("code[0]", "fall", "wake", "fall")
    assert path.arrival == pytest.approx(261.915314)
    assert [stage.cell for stage in path.stages] == ["INV_X1"] + ["NAND2_X1"] * 9 + ["BUF_X2"]
    assert len(path.nets) == 12


def test_report_cut_short():
    text = (FIXTURES / "sta_typ_0p40V_25C.txt").read_text()
    with pytest.raises(pathcheck.PathCheckError, match="no data arrival time"):
        pathcheck.parse_report(text.replace("data arrival time", "data arrival"))


def test_side_input_at_the_non_controlling_value():
    stage = pathcheck.Stage("_25_", "NAND2_X1", "A", "Y", "rise", "fall")
    assert pathcheck.choose_sides(stage) == {"B": 1}
    with pytest.raises(pathcheck.PathCheckError, match="no side state"):
        pathcheck.choose_sides(pathcheck.Stage("_24_", "INV_X1", "A", "Y", "rise", "rise"))


def test_load_that_sta_did_not_time():
    spef = pathcheck.read_spef(CASES / "rc.spef")
    path = rc_path()
    pathcheck.check_loads(path, spef, {}, {})
    path.loads["line"] *= 1.02
    with pytest.raises(pathcheck.PathCheckError, match="carries 1.2 pF in the deck"):
        pathcheck.check_loads(path, spef, {}, {})


# an RC line through the same deck builder

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_into_rc(tmp_path, edge):
    spef = pathcheck.read_spef(CASES / "rc.spef")
    arrival, _ = pathcheck.simulate(tmp_path, rc_path(edge), spef, CORNER, {}, {}, {})
    assert arrival == pytest.approx(math.log(2) * RC, rel=0.01)


def test_slow_ramp_into_rc(tmp_path):
    spef = pathcheck.read_spef(CASES / "rc.spef")
    arrival, _ = pathcheck.simulate(tmp_path, rc_path(), spef, CORNER, {}, {}, {}, edge=100 * RC * 1e-9)
    assert arrival == pytest.approx(RC, rel=0.01)


def test_rc_line_in_kohm_and_ff():
    line = pathcheck.read_spef(CASES / "rc.spef").nets["line"]
    assert sum(ohms for *_, ohms in line.resistors) == pytest.approx(1000)
    assert line.total == pytest.approx(1.2e-12)
    assert sum(line.caps.values()) + sum(farads for *_, farads in line.bridges) == pytest.approx(1.2e-12)


def test_unit_slip_misses_the_closed_form(tmp_path):
    slipped = tmp_path / "ohm.spef"
    slipped.write_text((CASES / "rc.spef").read_text().replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM"))
    arrival, _ = pathcheck.simulate(tmp_path / "run", rc_path(), pathcheck.read_spef(slipped), CORNER, {}, {}, {})
    assert arrival < 0.1 * math.log(2) * RC
    slipped.write_text((CASES / "rc.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    with pytest.raises(pathcheck.PathCheckError, match="carries 1200 pF in the deck"):
        pathcheck.check_loads(rc_path(), pathcheck.read_spef(slipped), {}, {})


# one NAND2_X1 at slow_0p36V_m40C, whose rise and fall differ by a factor of 8

def nand2(text, tmp_path):
    path = pathcheck.parse_report(text)
    for stage in path.stages:
        stage.side = pathcheck.choose_sides(stage)
    spef = pathcheck.read_spef(NAND2 / "6_final.spef")
    loads = pathcheck.port_loads_from_sdc(NAND2 / "6_final.sdc")
    pin_caps = {("NAND2_X1", pin): {"rise": 1.6e-15, "fall": 1.5e-15} for pin in "AB"}
    arrival, _ = pathcheck.simulate(tmp_path, path, spef, SLOW, {"NAND2_X1": FIXTURES / "NAND2_X1.spice"},
                                    pin_caps, loads)
    return path, spef, pathcheck.compare(path.arrival, arrival)


def test_nand2_as_timed(tmp_path):
    path, _, (difference, passed) = nand2((FIXTURES / "nand2_slow_0p36V_m40C.txt").read_text(), tmp_path)
    assert (path.start_edge, path.end_edge) == ("rise", "fall")
    assert passed, difference


def test_nand2_with_its_edges_inverted(tmp_path):
    text = inverted((FIXTURES / "nand2_slow_0p36V_m40C.txt").read_text())
    path, spef, (difference, passed) = nand2(text, tmp_path)
    assert (path.start_edge, path.end_edge) == ("fall", "rise")
    assert not passed and difference > 100

    # the pin capacitances of the two edges differ too, so the load check refuses it first
    with pytest.raises(pathcheck.PathCheckError, match="in the deck but"):
        pathcheck.check_loads(path, spef, {("NAND2_X1", "A"): {"rise": 1.575e-15 - 0.3e-15, "fall": 1.2e-15},
                                           ("NAND2_X1", "B"): {"rise": 1.2e-15, "fall": 1.2e-15}}, {})


# under signoff

def signoff_environment(tmp_path, netlist=FIXTURES / "NAND2_X1.spice", **changes):
    header = tmp_path / "header.spice"
    kit = Path(pathcheck.ngspice.models("ss").split()[1])
    header.write_text(f"* slow_0p36V_m40C\n.lib {kit} mos_ss\n.option seed=1\n.temp -40\n.param vdd=0.36\n")
    cells = tmp_path / "cells.spice"
    shutil.copy(netlist, cells)
    environment = dict(SIGNOFF_CORNER="slow_0p36V_m40C", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="0.36",
                       SIGNOFF_TEMP="-40", SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(cells), SIGNOFF_SEED="")
    environment.update(changes)
    return environment


def bench(tmp_path, environment, cell="NAND2_X1", results=NAND2):
    empty = tmp_path / "extracted"
    empty.mkdir(exist_ok=True)
    return pathcheck.main(["--bench", cell, "--results", str(results), "--design", "nand2", "--netlists", str(empty)],
                          environment)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_bench_prints_the_row_figures(tmp_path, capsys):
    assert bench(tmp_path, signoff_environment(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert sorted(found) == ["path_error_pct", "path_spice_ns", "path_sta_ns"]
    assert found["path_error_pct"] == pytest.approx((found["path_sta_ns"] / found["path_spice_ns"] - 1) * 100,
                                                    abs=1e-3)
    deck = (tmp_path / "run" / "ngspice" / "deck.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck and f".include {tmp_path / 'cells.spice'}" in deck
    assert ".lib" not in deck and ".temp" not in deck


@pytest.mark.parametrize("changes, message", [
    (dict(SIGNOFF_HEADER=""), "SIGNOFF_HEADER is not set"),
    (dict(SIGNOFF_VDD="0.36V"), "is not a number"),
    (dict(SIGNOFF_VDD="1.08", SIGNOFF_TEMP="125"), "but its Liberty is of ss, 0.36 V and -40 C"),
    (dict(SIGNOFF_CORNER="nokit_0p40V_25C"), "no corner nokit_0p40V_25C"),
])
def test_bench_refuses_what_signoff_did_not_give(tmp_path, capsys, changes, message):
    assert bench(tmp_path, signoff_environment(tmp_path, **changes)) == 2
    assert message in capsys.readouterr().out


def test_bench_without_any_signoff_setting(tmp_path, capsys):
    assert pathcheck.main(["--bench", "BUF_X2"], {}) == 2
    assert "SIGNOFF_CORNER, SIGNOFF_PROCESS" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        pathcheck.main(["--bench", "BUF_X2", "--corner", "typ_0p40V_25C"], {})


def test_bench_with_a_cell_off_the_path(tmp_path, capsys):
    environment = signoff_environment(tmp_path, netlist=CASES / "NAND2_X1_stuck.spice")
    assert bench(tmp_path, environment, cell="INV_X1") == 2
    assert "the worst path has no INV_X1" in capsys.readouterr().out


def test_bench_fails_on_a_failed_measure(tmp_path, capsys):
    assert bench(tmp_path, signoff_environment(tmp_path, netlist=CASES / "NAND2_X1_stuck.spice")) == 2
    assert "measure end_cross failed" in capsys.readouterr().out


def test_bench_fails_on_an_ngspice_error(tmp_path, capsys):
    environment = signoff_environment(tmp_path)
    Path(environment["SIGNOFF_HEADER"]).write_text("* nokit\n.lib /nokit/models.lib mos_ss\n.temp -40\n")
    assert bench(tmp_path, environment) == 2
    assert "ngspice failed" in capsys.readouterr().out


def test_bench_fails_on_an_sta_error(tmp_path, capsys):
    folder = tmp_path / "nand2"
    shutil.copytree(NAND2, folder)
    (folder / "6_final.v").write_text((NAND2 / "6_final.v").read_text().replace(".Y(y)", ".Z(y)"))
    assert bench(tmp_path, signoff_environment(tmp_path), results=folder) == 2
    assert "sta failed" in capsys.readouterr().out
