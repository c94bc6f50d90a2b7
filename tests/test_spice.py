"""Device sizes and ports read from schematics by erva.spice."""

from pathlib import Path

import pytest

from erva import spice
from erva.spice import SchematicError

CASES = Path(__file__).parent / "cases" / "spice"


@pytest.mark.parametrize("text, number", [
    ("0.25u", 0.25e-6), ("250n", 250e-9), ("0.30U", 0.30e-6), ("3e-7", 3e-7), (".5u", 0.5e-6),
    ("1meg", 1e6), ("2k", 2e3), ("10f", 10e-15), (" 130n ", 130e-9), ("0.25um", 0.25e-6), ("4", 4.0),
])
def test_value(text, number):
    assert spice.value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "u0.25", "0.25 u", "1.2.3", "--1"])
def test_value_garbled(text):
    with pytest.raises(SchematicError, match="not a SPICE number"):
        spice.value(text)


def test_sizes_and_continuations():
    ports, devices = spice.subckt(CASES / "sizes.spice", "SIZES")
    assert ports == ["A", "B", "Y", "VDD", "VNW", "VSS"]
    assert sorted(devices) == ["XN0", "XN1", "XP0", "XP1"]
    sizes = {name: (device["w"], device["l"]) for name, device in devices.items()}
    assert sizes == {"XN0": (0.25, 0.13), "XN1": (0.25, 0.13), "XP0": (0.30, 0.30), "XP1": (0.30, 0.50)}
    assert devices["XP0"]["ng"] == 2 and devices["XP1"]["ng"] == 1
    assert devices["XN0"] == dict(model="sg13_lv_nmos", drain="Y", gate="A", source="n1", body="VSS",
                                  w=0.25, l=0.13, ng=1, m=1)
    assert devices["XP1"]["body"] == "VNW"


def test_picks_the_named_subckt():
    ports, devices = spice.subckt(CASES / "sizes.spice", "OTHER")
    assert ports == ["A", "Y", "VDD", "VNW", "VSS"]
    assert (devices["XN0"]["w"], devices["XN0"]["l"]) == (1.0, 1.0)


def test_committed_cells():
    ports, devices = spice.subckt(Path(__file__).parent.parent / "cells" / "INV_X1" / "INV_X1.spice", "INV_X1")
    assert ports == ["A", "Y", "VDD", "VNW", "VSS"]
    assert {device["model"] for device in devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


@pytest.mark.parametrize("name, subcircuit, message", [
    ("no_w.spice", "NO_W", "XN0 has no w"),
    ("wrong_model.spice", "WRONG_MODEL", "XP0 is not a four-terminal sg13_lv_nmos or sg13_lv_pmos"),
    ("three_terminals.spice", "THREE_TERMINALS", "XN0 is not a four-terminal"),
    ("bad_size.spice", "BAD_SIZE", "XN0: not a SPICE number: 'wide'"),
    ("sizes.spice", "MISSING", "no subcircuit MISSING"),
    ("absent.spice", "ABSENT", "no such schematic"),
    ("no_ends.spice", "NO_ENDS", "subcircuit NO_ENDS has no .ends"),
])
def test_schematic_errors(name, subcircuit, message):
    with pytest.raises(SchematicError, match=message) as error:
        spice.subckt(CASES / name, subcircuit)
    assert name in str(error.value)


def test_m_card_is_refused():
    with pytest.raises(spice.SchematicError, match="M0: only X instances"):
        spice.subckt(CASES / "m_card.spice", "MCARD")
