"""Running ngspice decks for the characteriser: one folder and one thread a run."""

import math
import re
import subprocess
from pathlib import Path

from erva import kit

ERROR = re.compile(r"^\s*(error\b|fatal\b)|singular matrix|timestep too small|no convergence|"
                   r"dc solution failed|doanalyses: .*failed|simulation\(s\) aborted|unable to open|"
                   r"could not find a valid modelname|unknown subckt|too (few|many) parameters",
                   re.IGNORECASE)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.IGNORECASE)
FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=?\s*failed", re.IGNORECASE)
HANG_GUARD = 600


class SimulationError(RuntimeError):
    pass


class MeasureFailed(SimulationError):
    pass


def models(process):
    folder = kit.root() / "libs.tech/ngspice/models"
    return f".lib {folder}/cornerMOSlv.lib mos_{process}"


def spiceinit():
    osdi = sorted((kit.root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no OSDI models in the kit's libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]) + "\n"


def run(folder, deck, expect=()):
    """Run one deck in its own folder; return {measure: value}. Any error in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=HANG_GUARD)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice hung in {folder}")
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    measures = [match.group(1).lower() for match in map(MEASURE_ERROR.search, log.splitlines()) if match]
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not MEASURE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {(errors or ['exit code %d' % done.returncode])[0]}")
    failed = measures + [match.group(1).lower() for match in map(FAILED.match, log.splitlines()) if match]
    if failed:
        raise MeasureFailed(f"ngspice measure {failed[0]} failed in {folder}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            number = float(match.group(2))
            if not math.isfinite(number):
                raise SimulationError(f"ngspice measure {match.group(1)} is not finite in {folder}")
            values[match.group(1).lower()] = number
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {missing[0]} in {folder}")
    return values
