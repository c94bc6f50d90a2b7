"""erva pathcheck: the limit, broken inputs, an RC line against its closed form, one NAND2, a flip-flop's two paths
and the bench mode."""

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


# a flip-flop: the capture path from d_in to u_ff/D, and the launch path from u_ff/CK to q_out

FLIPFLOP = CASES / "flipflop"
FF_LIBERTY = FLIPFLOP / "erva_typ_0p40V_25C.lib"
FF_INVERTER = FIXTURES / "flipflop" / "INV_X1.spice"


def ff_netlists(tmp_path):
    """Our DFF_TG case beside the extracted INV_X1 fixture, as one netlist folder."""
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    shutil.copy(FLIPFLOP / "DFF_TG.spice", folder)
    shutil.copy(FF_INVERTER, folder)
    return folder


def ff_results(tmp_path, kind, *extra_sdc):
    folder = tmp_path / f"results_{kind}"
    folder.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        shutil.copy(FLIPFLOP / name, folder / name)
    lines = [(FLIPFLOP / f"{kind}.sdc").read_text()] + [f"{line}\n" for line in extra_sdc]
    (folder / "6_final.sdc").write_text("".join(lines))
    return folder


def ff_run(tmp_path, folder, netlists=None):
    netlists = netlists or ff_netlists(tmp_path)
    return pathcheck.main(["--results", str(folder), "--design", "ffpath", "--corner", "typ_0p40V_25C",
                           "--liberty-dir", str(FLIPFLOP), "--netlists", str(netlists), "--work",
                           str(tmp_path / "work")])


def ff_path(tmp_path, kind, *extra_sdc):
    folder = ff_results(tmp_path, kind, *extra_sdc)
    return pathcheck.parse_report(pathcheck.run_sta(tmp_path / f"sta_{kind}", folder, "ffpath", FF_LIBERTY))


def ff_row(text):
    match = re.search(r"^typ_0p40V_25C\s+(\S+ \w+ -> \S+ \w+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)%(.*)$", text, re.M)
    assert match, text
    return match.group(1), float(match.group(3)), float(match.group(5)), match.group(6).strip()


def test_capture_path(tmp_path, capsys):
    assert ff_run(tmp_path, ff_results(tmp_path, "capture")) == 0
    route, sta, difference, miss = ff_row(capsys.readouterr().out)
    assert route == "d_in rise -> u_ff/D fall" and not miss
    assert sta == pytest.approx(8.1788, abs=1e-3)

    # u_ff/D is its Liberty fall capacitance, and the flip-flop itself is not in the deck
    deck = (tmp_path / "work" / "typ_0p40V_25C" / "ngspice" / "deck.sp").read_text()
    assert re.search(r"^C\d+ n_u_ff_d 0 1\.18084\d*e-15$", deck, re.M)
    assert "DFF_TG" not in deck


def test_launch_path(tmp_path, capsys):
    assert ff_run(tmp_path, ff_results(tmp_path, "launch")) == 0
    out = capsys.readouterr().out
    route, sta, difference, miss = ff_row(out)
    assert route == "u_ff/CK rise -> q_out fall" and not miss
    assert "u_ff is held with D at 1" in out and "a 1 ps step for STA's slew of 0 ns" in out
    stages = (tmp_path / "work" / "typ_0p40V_25C" / "stages.txt").read_text()
    clock_to_q = re.search(r"^u_ff/Q\s+rise\s+DFF_TG\s+(\S+)\s+(\S+)$", stages, re.M)
    assert float(clock_to_q.group(1)) == pytest.approx(float(clock_to_q.group(2)), rel=0.02)


def ff_environment(tmp_path, netlist):
    environment = signoff_environment(tmp_path, netlist=netlist, SIGNOFF_CORNER="typ_0p40V_25C",
                                      SIGNOFF_PROCESS="tt", SIGNOFF_VDD="0.40", SIGNOFF_TEMP="25")
    Path(environment["SIGNOFF_HEADER"]).write_text(
        f"* typ_0p40V_25C\n{pathcheck.ngspice.models('tt')}\n.option seed=1\n.temp 25\n.param vdd=0.40\n")
    return environment


def ff_bench(tmp_path, cell, folder, environment, netlists):
    return pathcheck.main(["--bench", cell, "--results", str(folder), "--design", "ffpath", "--liberty-dir",
                           str(FLIPFLOP), "--netlists", str(netlists)], environment)


def test_bench_on_a_slow_clock_edge(tmp_path, capsys):
    """A clock transition of 20 ns at CK, which the deck draws with the Liberty's own rising edge."""
    folder = ff_results(tmp_path, "launch", "set_clock_transition 20.0000 [get_clocks {clock}]")
    code = ff_bench(tmp_path, "DFF_TG", folder, ff_environment(tmp_path, FLIPFLOP / "DFF_TG.spice"),
                    ff_netlists(tmp_path))
    out = capsys.readouterr().out
    assert code == 0, out
    assert "erva_rise at 20 ns for STA's slew of 20 ns there on the ideal clock" in out
    assert abs(figures(out)["path_error_pct"]) <= 5
    deck = (tmp_path / "run" / "ngspice" / "deck.sp").read_text()
    assert f".include {tmp_path / 'cells.spice'}" in deck and str(FLIPFLOP / "DFF_TG.spice") not in deck
    clock_to_q = re.search(r"^u_ff/Q\s+rise\s+DFF_TG\s+(\S+)\s+(\S+)$", out, re.M)
    assert float(clock_to_q.group(1)) == pytest.approx(float(clock_to_q.group(2)), rel=0.02)


def test_launch_on_a_propagated_clock(tmp_path):
    ideal = ff_path(tmp_path, "launch")
    folder = tmp_path / "propagated"
    folder.mkdir()
    path = ff_path(folder, "launch", "set_propagated_clock [get_clocks {clock}]")
    assert (ideal.clock, path.clock) == ("ideal", "propagated")
    assert ideal.start_slew == 0 and path.start_slew == pytest.approx(0.000439)
    # the clock wire's delay reaches CK and Q alike, so the arrival from CK stays
    assert path.arrival == pytest.approx(ideal.arrival, abs=1e-3)
    assert path.stages[0].time == pytest.approx(47.857, abs=2e-3)


@pytest.mark.parametrize("fault, message", [
    ("preset", "so the flip-flop did not start in the state opposite to the one it launches"),
    ("data", "so the flip-flop did not take the launched level (D at 0) at the timed clock edge"),
])
def test_launch_from_the_wrong_state(tmp_path, fault, message):
    path = ff_path(tmp_path, "launch")
    stage = path.stages[0]
    stage.side, stage.preset = pathcheck.launch_levels(stage, pathcheck.flip_flops(FF_LIBERTY))
    assert (stage.side, stage.preset) == ({"D": 1}, {"D": 0})
    if fault == "preset":
        stage.preset = {"D": 1}
    else:
        stage.side = {"D": 0}
    for other in path.stages[1:]:
        other.side = pathcheck.choose_sides(other)
    spef = pathcheck.read_spef(FLIPFLOP / "6_final.spef")
    netlists = {"DFF_TG": FLIPFLOP / "DFF_TG.spice", "INV_X1": FF_INVERTER}
    with pytest.raises(pathcheck.PathCheckError, match=re.escape(message)):
        pathcheck.simulate(tmp_path / "run", path, spef, CORNER, netlists,
                           pathcheck.pin_capacitances(FF_LIBERTY), {"q_out": 4e-15})


def test_missing_flip_flop_netlist(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(FF_INVERTER, netlists)
    assert ff_run(tmp_path, ff_results(tmp_path, "launch"), netlists) == 2
    assert "DFF_TG.spice: no extracted netlist" in capsys.readouterr().err


def test_bench_on_the_launch_path_without_its_flip_flop(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    environment = ff_environment(tmp_path, FF_INVERTER)
    assert ff_bench(tmp_path, "INV_X1", ff_results(tmp_path, "launch"), environment, empty) == 2
    assert "DFF_TG.spice: no extracted netlist" in capsys.readouterr().out


def test_bench_on_the_capture_path(tmp_path, capsys):
    environment = ff_environment(tmp_path, FF_INVERTER)
    code = ff_bench(tmp_path, "INV_X1", ff_results(tmp_path, "capture"), environment, tmp_path)
    out = capsys.readouterr().out
    assert code == 0, out
    found = figures(out)
    assert found["path_sta_ns"] == pytest.approx(8.1788, abs=1e-3)
    assert abs(found["path_error_pct"]) <= 5
    assert "u_ff/D is loaded with its Liberty pin capacitance" in out


# which path, and which flip-flop pins

@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_several_path_groups(tmp_path, worst_first):
    launch = pathcheck.run_sta(tmp_path / "launch", ff_results(tmp_path, "launch"), "ffpath", FF_LIBERTY)
    capture = pathcheck.run_sta(tmp_path / "capture", ff_results(tmp_path, "capture"), "ffpath", FF_LIBERTY)
    head, _, tail = launch.partition("Startpoint:")
    worst = "Startpoint:" + tail.partition(pathcheck.DONE)[0]
    other = "Startpoint:" + capture.partition("Startpoint:")[2].partition(pathcheck.DONE)[0]
    blocks = [worst, other] if worst_first else [other, worst]
    path = pathcheck.parse_report(head + "".join(blocks) + pathcheck.DONE + "\n")
    assert path.start == "u_ff/CK" and path.slack == pytest.approx(244065.09375)


def test_report_without_slew_at_the_clock(tmp_path):
    text = pathcheck.run_sta(tmp_path, ff_results(tmp_path, "launch"), "ffpath", FF_LIBERTY)
    text = re.sub(r"^(\s*Cap)\s+Slew", r"\1", text, flags=re.M)
    text = "\n".join(re.sub(r"^(\s*(?:-?\d+\.\d+\s+)?)-?\d+\.\d+\s+(-?\d+\.\d+\s+-?\d+\.\d+\s+[v^] )", r"\1\2", line)
                     for line in text.splitlines())
    with pytest.raises(pathcheck.PathCheckError, match="gives no slew at u_ff/CK"):
        pathcheck.parse_report(text)


@pytest.mark.parametrize("change, message", [
    (("Endpoint: q_out (output port", "Endpoint: u_out (rising edge-triggered flip-flop"),
     "a path between two flip-flops is not rebuilt"),
    (("(rising edge-triggered flip-flop", "(positive level-sensitive latch"), "only paths from an input port"),
])
def test_path_kinds_that_are_not_rebuilt(tmp_path, change, message):
    text = pathcheck.run_sta(tmp_path, ff_results(tmp_path, "launch"), "ffpath", FF_LIBERTY)
    with pytest.raises(pathcheck.PathCheckError, match=message):
        pathcheck.parse_report(text.replace(*change))


def test_flip_flop_of_the_liberty(tmp_path):
    storage = pathcheck.flip_flops(FF_LIBERTY)
    assert storage["DFF_TG"] == pathcheck.FlipFlop("CK", "D", "rise", {"Q": True})
    assert "INV_X1" not in storage
    scan = tmp_path / "scan.lib"
    scan.write_text(FF_LIBERTY.read_text().replace('next_state : "D";', 'next_state : "(SE&SI)|(!SE&D)";'))
    assert "do not each name one pin" in pathcheck.flip_flops(scan)["DFF_TG"].problem


@pytest.mark.parametrize("edge, outputs, levels", [
    ("rise", {"Q": True}, ({"D": 1}, {"D": 0})),
    ("fall", {"Q": True}, ({"D": 0}, {"D": 1})),
    ("rise", {"Q": False}, ({"D": 0}, {"D": 1})),
    ("fall", {"Q": False}, ({"D": 1}, {"D": 0})),
])
def test_launch_levels(edge, outputs, levels):
    stage = pathcheck.Stage("u_ff", "DFF", "CK", "Q", "rise", edge)
    assert pathcheck.launch_levels(stage, {"DFF": pathcheck.FlipFlop("CK", "D", "rise", outputs)}) == levels


@pytest.mark.parametrize("stage, message", [
    (pathcheck.Stage("u_ff", "DFF", "CK", "Q", "fall", "rise"), "clocked on CK rise"),
    (pathcheck.Stage("u_ff", "DFF", "CK", "QN", "rise", "rise"), "QN does not show the stored state"),
    (pathcheck.Stage("u_ff", "LATCH", "G", "Q", "rise", "rise"), "the Liberty has no ff group"),
    (pathcheck.Stage("u_ff", "SDFF", "CK", "Q", "rise", "rise"), "do not each name one pin"),
])
def test_launch_from_what_is_not_a_flip_flop_clock(stage, message):
    storage = {"DFF": pathcheck.FlipFlop("CK", "D", "rise", {"Q": True}),
               "SDFF": pathcheck.FlipFlop("", "", "", {}, "its ff group's clocked_on and next_state do not each name "
                                                          "one pin")}
    with pytest.raises(pathcheck.PathCheckError, match=message):
        pathcheck.launch_levels(stage, storage)


def test_capture_at_a_pin_other_than_data(tmp_path):
    path = ff_path(tmp_path, "capture")
    pathcheck.check_capture(path, pathcheck.flip_flops(FF_LIBERTY))
    path.end = "u_ff/CK"
    with pytest.raises(pathcheck.PathCheckError, match="other than the data pin D"):
        pathcheck.check_capture(path, pathcheck.flip_flops(FF_LIBERTY))


def test_clock_edge_from_the_liberty():
    shape, name = pathcheck.driver_waveform(FF_LIBERTY, "DFF_TG", "rise", 19.5)
    assert name == "erva_rise" and shape[0] == (0.0, 0.0) and shape[-1][1] == 1.0
    times = dict((part, time) for time, part in shape)
    assert times[0.8] - times[0.2] == pytest.approx(19.5, rel=1e-3)
    # between two slews of the table, and past its last
    for slew in (12.0, 300.0):
        times = dict((part, time) for time, part in pathcheck.driver_waveform(FF_LIBERTY, "DFF_TG", "rise", slew)[0])
        assert times[0.8] - times[0.2] == pytest.approx(slew, rel=0.01)


def test_clock_edge_without_a_driver_waveform(tmp_path):
    text = FF_LIBERTY.read_text()
    plain = tmp_path / "plain.lib"
    plain.write_text(re.sub(r"\s*driver_waveform_(rise|fall) : \"erva_\w+\";", "", text))
    plain.write_text(re.sub(r"normalized_driver_waveform \(driver_waveform_template\) \{.*?\n  \}\n", "",
                            plain.read_text(), flags=re.S))
    assert pathcheck.driver_waveform(plain, "DFF_TG", "rise", 6.0) == ([(0.0, 0.0), (10.0, 1.0)], "a linear ramp")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('"0, 0.144084, 0.366149,', '"0, 0.366149, 0.144084,'))
    with pytest.raises(pathcheck.PathCheckError, match="not a table of rising times"):
        pathcheck.driver_waveform(garbled, "DFF_TG", "rise", 6.0)
    missing = tmp_path / "missing.lib"
    missing.write_text(text.replace('driver_waveform_name : "erva_rise";', 'driver_waveform_name : "other";'))
    with pytest.raises(pathcheck.PathCheckError, match="names the driver waveform erva_rise, which the Liberty lacks"):
        pathcheck.driver_waveform(missing, "DFF_TG", "rise", 6.0)
