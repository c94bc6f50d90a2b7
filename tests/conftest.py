"""Session fixtures: a fresh GDS of every cell and the committed LEF views."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("INV_X1", "NAND2_X1", "BUF_X2", "DFF_PG", "TAP_VNW", "FILL")


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", CELLS)


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    path = os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))
    env = dict(os.environ, PYTHONPATH=path)

    # build them all at once
    runs = {}
    for cell in CELLS:
        command = [sys.executable, str(ROOT / "cells" / cell / f"{cell}.py"), str(folder / f"{cell}.gds")]
        runs[cell] = subprocess.Popen(command, cwd=ROOT, env=env, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE)

    # KLayout reports an exception inside a PCell on stderr and still exits 0 with an empty
    # instance, so any ERROR line fails the build.
    failures = []
    for cell, run in runs.items():
        try:
            out, err = run.communicate(timeout=120)
        except subprocess.TimeoutExpired:
            run.kill()
            out, err = run.communicate()
            failures.append(f"{cell}: build took over 120 s")
            continue
        if run.returncode != 0 or "ERROR" in err or not (folder / f"{cell}.gds").is_file():
            failures.append(f"{cell}: build exited {run.returncode}\n{out}{err}")
    if failures:
        pytest.fail("cell build failed:\n" + "\n".join(failures), pytrace=False)
    return {cell: folder / f"{cell}.gds" for cell in CELLS}


@pytest.fixture(scope="session")
def lef():
    """The committed LEF views, which are what users get."""
    views = {cell: ROOT / "lef" / f"{cell}.lef" for cell in CELLS}
    views["site"] = ROOT / "lef" / "erva_site.lef"
    return views
