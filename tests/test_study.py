"""Sizing study: curve reading, extraction and search on synthetic data, and one real run of each kind."""

import numpy
import pytest

from erva.char import ngspice
from erva.study import sizing
from erva.study.sizing import Size, StudyError

VDD = 0.40


def write_curve(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# reading ngspice output

def test_read_curve(tmp_path):
    path = write_curve(tmp_path / "curve.txt", ["v-sweep", "v(Y)"], [[0.0, 0.4], [0.2, 0.2], [0.4, 0.0]])
    vin, vout = sizing.read_curve(path, 2)
    assert list(vin) == [0.0, 0.2, 0.4]
    assert list(vout) == [0.4, 0.2, 0.0]


@pytest.mark.parametrize("rows", [
    [[0.0, 0.4], [0.2, "garbled"], [0.4, 0.0]],
    [[0.0, 0.4], [0.2], [0.4, 0.0]],
    [[0.0, 0.4], [0.2, "nan"], [0.4, 0.0]],
    [[0.0, 0.4]],
])
def test_read_curve_garbled(tmp_path, rows):
    path = write_curve(tmp_path / "curve.txt", ["v-sweep", "v(Y)"], rows)
    with pytest.raises(StudyError):
        sizing.read_curve(path, 2)


def test_read_curve_missing_or_wrong_columns(tmp_path):
    with pytest.raises(StudyError):
        sizing.read_curve(tmp_path / "none.txt", 2)
    path = write_curve(tmp_path / "curve.txt", ["v-sweep", "v(Y)", "v(Z)"], [[0, 1, 2], [1, 2, 3], [2, 3, 4]])
    with pytest.raises(StudyError):
        sizing.read_curve(path, 2)


# extraction

def test_switching_threshold_of_a_straight_transfer_curve():
    vin = numpy.linspace(0, VDD, 201)
    vout = numpy.clip(0.6 - 2 * vin, 0, VDD)
    vm, gain = sizing.switching_threshold(vin, vout)
    assert vm == pytest.approx(0.2, abs=1e-9)
    assert gain == pytest.approx(2.0, rel=1e-6)


def test_switching_threshold_of_a_skewed_inverter():
    vin = numpy.linspace(0, VDD, 401)
    vout = VDD / (1 + numpy.exp((vin - 0.25) / 0.01))
    vm, gain = sizing.switching_threshold(vin, vout)
    fine = numpy.linspace(0, VDD, 400001)
    expected = fine[numpy.argmin(numpy.abs(VDD / (1 + numpy.exp((fine - 0.25) / 0.01)) - fine))]
    assert vm == pytest.approx(expected, abs=2e-4)
    assert gain > 1


@pytest.mark.parametrize("vin, vout", [
    (numpy.linspace(0, VDD, 11), numpy.full(11, VDD)),
    (numpy.linspace(0, VDD, 11), numpy.zeros(11)),
    (numpy.linspace(VDD, 0, 11), numpy.linspace(0, VDD, 11)),
    (numpy.linspace(0, VDD, 11), numpy.linspace(VDD, 0, 10)),
    (numpy.linspace(0, VDD, 11), numpy.array([0.4, 0.3, 0.1, 0.3, 0.1, 0.3, 0.0, 0.0, 0.0, 0.0, 0.0])),
])
def test_switching_threshold_refuses_a_bad_curve(vin, vout):
    with pytest.raises(StudyError):
        sizing.switching_threshold(vin, vout)


def test_on_off():
    overdrive = numpy.linspace(0, VDD, 21)
    current = 1e-12 * numpy.exp(overdrive / 0.03)
    on, off = sizing.on_off(overdrive, current, VDD)
    assert on == pytest.approx(1e-12 * numpy.exp(VDD / 0.03))
    assert off == pytest.approx(1e-12)


def test_on_off_refuses_a_bad_sweep():
    overdrive = numpy.linspace(0, 0.3, 16)
    with pytest.raises(StudyError):
        sizing.on_off(overdrive, numpy.exp(overdrive), VDD)
    overdrive = numpy.linspace(0, VDD, 21)
    with pytest.raises(StudyError):
        sizing.on_off(overdrive, -numpy.exp(overdrive), VDD)
    with pytest.raises(StudyError):
        sizing.on_off(overdrive, numpy.exp(-overdrive), VDD)


# search

def test_bisect_finds_the_edge_in_fixed_steps():
    tried = []

    def passes(vdd):
        tried.append(vdd)
        return vdd >= 0.137

    found, bound = sizing.bisect(passes, 0.02, 0.40, 8)
    assert bound == "measured"
    assert len(tried) == 10
    assert 0.137 <= found <= 0.137 + 0.38 / 2 ** 8


def test_bisect_reports_bounds():
    assert sizing.bisect(lambda vdd: True, 0.02, 0.40, 8) == (0.02, "below")
    assert sizing.bisect(lambda vdd: False, 0.02, 0.40, 8) == (0.40, "above")


def test_chain_restores_a_steep_gate_and_not_a_weak_one():
    vin = numpy.linspace(0, VDD, 201)
    steep = VDD / (1 + numpy.exp((vin - 0.2) / 0.01))
    assert sizing.restores(*sizing.chain_levels(vin, steep, VDD), VDD)
    weak = VDD - 0.8 * vin - 0.04
    assert not sizing.restores(*sizing.chain_levels(vin, weak, VDD), VDD)


def test_a_pseudo_transient_operating_point_is_an_error(tmp_path, monkeypatch):
    def fake_run(folder, deck, expect=()):
        (folder / "ngspice.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
        return {}

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(StudyError, match="transient op"):
        sizing.simulate(tmp_path, "* deck\n.end\n")


# real runs

def test_first_inverter_at_tt(tmp_path):
    record = sizing.transfer_job(tmp_path, "INV_X1", "A", sizing.FIRST, "tt", 25, VDD)
    assert 0.18 < record["vm"] < 0.24
    assert record["gain"] > 5
    nmos = sizing.device_job(tmp_path, "nmos", 0.25, 0.13, "tt", 25, VDD, 0.0)
    assert nmos["on"] > 1e3 * nmos["off"]


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        sizing.transfer_job(tmp_path, "INV_X1", "A", Size(0.25, 0.30, 0.30), "no_such_corner", 25, VDD)
