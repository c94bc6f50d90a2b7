"""Finding the kit under PDK_ROOT."""

import os

import pytest

from erva import kit


def test_root_finds_the_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the tests"
    path = kit.root()
    assert path.name == "ihp-sg13g2"
    assert (path / "libs.tech").is_dir()


def test_unknown_kit():
    with pytest.raises(SystemExit, match="nokit is not installed"):
        kit.root("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        kit.root()


def test_kit_without_libs_tech(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="ihp-sg13g2 is not installed"):
        kit.root()
