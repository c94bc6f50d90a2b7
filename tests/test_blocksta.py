"""erva blocksta on the logs of sta.tcl and antenna.tcl from a wake4 run, and on edited copies."""

from pathlib import Path

import pytest

from erva import blocksta

CASES = Path(__file__).parent / "fixtures" / "blocksta"
CORNERS = ("slow_0p36V_m40C", "typ_0p40V_25C", "typ_1p20V_25C")
GATE = "slow_0p36V_m40C"


def sta_log(tmp_path, corner, slack=None, text=None):
    """A copy of the committed log of one corner, with its slack line replaced where asked."""
    source = (CASES / f"sta_{corner}.txt").read_text()
    if slack is not None:
        lines = []
        for line in source.splitlines():
            if line.startswith("worst path "):
                head = line.rsplit(", slack ", 1)[0]
                line = f"{head}, slack {slack:.3f} ns"
            lines.append(line)
        source = "\n".join(lines) + "\n"
    if text is not None:
        source = text
    path = tmp_path / f"sta_{corner}.txt"
    path.write_text(source)
    return path


def antenna_log(tmp_path, nets=0, pins=0, text=None):
    source = (CASES / "antennas.txt").read_text()
    source = source.replace("Found 0 net violations", f"Found {nets} net violations")
    source = source.replace("Found 0 pin violations", f"Found {pins} pin violations")
    if text is not None:
        source = text
    path = tmp_path / "antennas.txt"
    path.write_text(source)
    return path


def run(capsys, logs, antennas=None, gate=GATE):
    argv = ["--gate", gate]
    for corner, path in logs.items():
        argv += ["--sta", f"{corner}={path}"]
    if antennas is not None:
        argv += ["--antennas", str(antennas)]
    code = blocksta.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def committed(tmp_path):
    return {corner: sta_log(tmp_path, corner) for corner in CORNERS}


def test_committed_run_passes(capsys, tmp_path):
    code, out, err = run(capsys, committed(tmp_path), antenna_log(tmp_path))
    assert code == 0, out + err
    for corner in CORNERS:
        assert corner in out
    assert "(gated)" in out
    assert "antennas: 0 net and 0 pin violations" in out


def test_worst_path_figures_add_up():
    for corner in CORNERS:
        arrival, required, slack = blocksta.worst_path(CASES / f"sta_{corner}.txt", corner)
        assert required - arrival == pytest.approx(slack, abs=0.01)


# the gate just past zero, both ways

def test_slack_just_negative_fails(capsys, tmp_path):
    logs = committed(tmp_path)
    logs[GATE] = sta_log(tmp_path, GATE, slack=-0.001)
    code, out, _ = run(capsys, logs)
    assert code == 1
    assert f"misses the clock by 0.001 ns" in out


def test_slack_just_positive_passes(capsys, tmp_path):
    logs = committed(tmp_path)
    logs[GATE] = sta_log(tmp_path, GATE, slack=0.001)
    code, out, _ = run(capsys, logs)
    assert code == 0, out


def test_only_the_gated_corner_gates(capsys, tmp_path):
    logs = committed(tmp_path)
    logs["typ_1p20V_25C"] = sta_log(tmp_path, "typ_1p20V_25C", slack=-5.0)
    code, out, _ = run(capsys, logs)
    assert code == 0, out
    code, out, _ = run(capsys, logs, gate="typ_1p20V_25C")
    assert code == 1


@pytest.mark.parametrize("nets, pins", [(1, 0), (0, 1)])
def test_one_antenna_violation_fails(capsys, tmp_path, nets, pins):
    code, out, _ = run(capsys, committed(tmp_path), antenna_log(tmp_path, nets, pins))
    assert code == 1
    assert "antenna violations" in out


# missing or garbled reports

def test_missing_gated_log_is_an_error(capsys, tmp_path):
    logs = committed(tmp_path)
    del logs[GATE]
    code, _, err = run(capsys, logs)
    assert code == 2
    assert "no sta log for the gated corner" in err


def test_absent_file_is_an_error(capsys, tmp_path):
    logs = committed(tmp_path)
    logs["typ_0p40V_25C"] = tmp_path / "absent.txt"
    code, _, err = run(capsys, logs)
    assert code == 2


@pytest.mark.parametrize("text", [
    "",
    "worst path slow_0p36V_m40C: arrival 1.0 ns, required 2.0 ns, slack none ns\n",
    "worst path slow_0p36V_m40C: no constrained path\n",
    "worst path typ_0p40V_25C: arrival 1.000 ns, required 2.000 ns, slack 1.000 ns\n",
    "worst path slow_0p36V_m40C: arrival 1.000 ns, required 2.000 ns, slack 1.000 ns\n" * 2,
])
def test_garbled_sta_log_is_an_error(capsys, tmp_path, text):
    logs = committed(tmp_path)
    logs[GATE] = sta_log(tmp_path, GATE, text=text)
    code, _, err = run(capsys, logs)
    assert code == 2, err


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                  "Found 0 net violations.\nFound 0 pin violations.\nFound 0 pin violations.\n"])
def test_garbled_antenna_log_is_an_error(capsys, tmp_path, text):
    code, _, err = run(capsys, committed(tmp_path), antenna_log(tmp_path, text=text))
    assert code == 2, err


def test_bad_corner_argument_is_refused(capsys):
    with pytest.raises(SystemExit):
        blocksta.main(["--gate", GATE, "--sta", "slow_0p36V_m40C"])


# a negative slack listed in the pending list

def pending_list(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def run_pending(capsys, logs, pending, design="wake4"):
    argv = ["--gate", GATE, "--design", design, "--pending", str(pending)]
    for corner, path in logs.items():
        argv += ["--sta", f"{corner}={path}"]
    code = blocksta.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_listed_miss_is_open(capsys, tmp_path):
    logs = committed(tmp_path)
    logs[GATE] = sta_log(tmp_path, GATE, slack=-0.001)
    pending = pending_list(tmp_path, f"# open items\nwake4:slack:{GATE}  setup of the flip-flop\n")
    code, out, _ = run_pending(capsys, logs, pending)
    assert code == 0, out
    assert "blocksta: OPEN" in out and "setup of the flip-flop" in out


def test_listed_row_of_another_design_does_not_open_a_miss(capsys, tmp_path):
    logs = committed(tmp_path)
    logs[GATE] = sta_log(tmp_path, GATE, slack=-0.001)
    pending = pending_list(tmp_path, f"other:slack:{GATE}  not this block\n")
    code, out, _ = run_pending(capsys, logs, pending)
    assert code == 1


def test_listed_row_that_is_met_fails(capsys, tmp_path):
    pending = pending_list(tmp_path, f"wake4:slack:{GATE}  setup of the flip-flop\n")
    code, out, _ = run_pending(capsys, committed(tmp_path), pending)
    assert code == 1
    assert "remove the row" in out


@pytest.mark.parametrize("text", [f"wake4:slack:{GATE}\n", None])
def test_garbled_or_missing_pending_list_is_an_error(capsys, tmp_path, text):
    pending = pending_list(tmp_path, text) if text is not None else tmp_path / "absent"
    code, _, err = run_pending(capsys, committed(tmp_path), pending)
    assert code == 2, err


def test_pending_needs_the_design(capsys, tmp_path):
    code = blocksta.main(["--gate", GATE, "--pending", str(pending_list(tmp_path, "")),
                          "--sta", f"{GATE}={sta_log(tmp_path, GATE)}"])
    assert code == 2
