"""Liberty corners read from corners.toml."""

import tomllib
from pathlib import Path

import pytest

from erva import corners

ROOT = Path(__file__).resolve().parent.parent

GOOD = """
[[corner]]
name = "typ_0p40V_25C"
process = "tt"
vdd = 0.40
temp = 25
ci = true
"""


def test_ci_corners_equal_the_specification():
    with open(ROOT / "signoff" / "erva.limits.toml", "rb") as handle:
        specified = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    found = {name: corner for name, (corner, ci) in corners.load().items() if ci}
    assert sorted(found) == sorted(specified)
    for name, corner in found.items():
        entry = specified[name]
        assert corner.process == entry["process"], name
        assert corner.vdd == pytest.approx(entry["vdd"]), name
        assert corner.temp == pytest.approx(entry["temp"]), name


def test_every_ci_corner_has_a_liberty():
    for name, (_, ci) in corners.load().items():
        if ci:
            assert (ROOT / "lib" / f"erva_{name}.lib").is_file(), name


def test_get(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(GOOD)
    corner = corners.get("typ_0p40V_25C", path)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("typ_0p40V_25C", "tt", 0.40, 25.0)
    with pytest.raises(SystemExit, match="no corner typ_0p45V_25C; known: typ_0p40V_25C"):
        corners.get("typ_0p45V_25C", path)


@pytest.mark.parametrize("content, message", [
    (None, "not found"),
    ("[[corner]\nname = ", "not valid TOML"),
    (GOOD.replace("temp = 25\n", ""), "has no temp"),
    (GOOD.replace('"tt"', '"xx"'), "unknown process xx"),
    ("# nothing yet\n", "lists no corner"),
])
def test_load_errors(tmp_path, content, message):
    path = tmp_path / "corners.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SystemExit, match=message):
        corners.load(path)


def test_load_vdd_not_a_number(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(GOOD.replace("vdd = 0.40", 'vdd = "low"'))
    with pytest.raises(SystemExit, match="vdd"):
        corners.load(path)
