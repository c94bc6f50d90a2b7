"""Slack of a routed block at every Liberty corner, gated at one, and its antenna check."""

import argparse
import re
import sys
from pathlib import Path

WORST = re.compile(r"^worst path (\S+): arrival (\S+) ns, required (\S+) ns, slack (\S+) ns$")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")


class ReportError(Exception):
    """A missing or garbled report, which keeps the gate from deciding."""


def worst_path(path, corner):
    """(arrival, required, slack) in ns from the sta.tcl log of one corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{corner}: {error}") from error
    found = [match for match in map(WORST.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ReportError(f"{corner}: {path} has {len(found)} worst-path lines, expected one")
    match = found[0]
    if match.group(1) != corner:
        raise ReportError(f"{corner}: {path} reports corner {match.group(1)}")
    try:
        return tuple(float(match.group(index)) for index in (2, 3, 4))
    except ValueError as error:
        raise ReportError(f"{corner}: {path}: {error}") from error


def antenna_violations(path):
    """(nets, pins) that OpenROAD's check_antennas found, from its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"antennas: {error}") from error
    counts = {}
    for number, kind in ANTENNA.findall(text):
        if kind in counts:
            raise ReportError(f"antennas: {path} reports {kind} violations twice")
        counts[kind] = int(number)
    if set(counts) != {"net", "pin"}:
        raise ReportError(f"antennas: {path} has no net and pin violation counts")
    return counts["net"], counts["pin"]


def pending_rows(path):
    """{key: reason} of a pending list: one row a line, the key first, # for comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"pending: {error}") from error
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ReportError(f"pending: {path}: the row {key} gives no reason")
        rows[key] = reason.strip()
    return rows


def parse_corner(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erva blocksta", description=__doc__)
    parser.add_argument("--sta", type=parse_corner, action="append", default=[], metavar="CORNER=LOG",
                        help="log of platform/erva/sta.tcl at one corner")
    parser.add_argument("--gate", required=True, help="corner whose slack must not be negative")
    parser.add_argument("--antennas", help="log of platform/erva/antenna.tcl")
    parser.add_argument("--design", help="the design's name, which keys its rows in --pending")
    parser.add_argument("--pending", help="pending list; a negative slack listed there as DESIGN:slack:CORNER is open, "
                        "not failed, and a listed slack that is met fails")
    args = parser.parse_args(argv)

    corners = dict(args.sta)
    if len(corners) != len(args.sta):
        print("blocksta: error: a corner is given twice", file=sys.stderr)
        return 2
    if args.gate not in corners:
        print(f"blocksta: error: no sta log for the gated corner {args.gate}", file=sys.stderr)
        return 2

    if args.pending and not args.design:
        print("blocksta: error: --pending needs --design", file=sys.stderr)
        return 2

    failed = False
    try:
        figures = {corner: worst_path(path, corner) for corner, path in corners.items()}
        antennas = antenna_violations(args.antennas) if args.antennas else None
        pending = pending_rows(args.pending) if args.pending else {}
    except ReportError as error:
        print(f"blocksta: error: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':<18} {'arrival (ns)':>14} {'required (ns)':>14} {'slack (ns)':>12}")
    for corner, (arrival, required, slack) in figures.items():
        gated = " (gated)" if corner == args.gate else ""
        print(f"{corner:<18} {arrival:>14.3f} {required:>14.3f} {slack:>12.3f}{gated}")
    slack = figures[args.gate][2]
    key = f"{args.design}:slack:{args.gate}"
    opened = slack < 0 and key in pending
    if opened:
        print(f"blocksta: OPEN: the worst path at {args.gate} misses the clock by {-slack:.3f} ns [pending: {pending[key]}]")
    elif slack < 0:
        print(f"blocksta: FAIL: the worst path at {args.gate} misses the clock by {-slack:.3f} ns")
        failed = True
    elif key in pending:
        print(f"blocksta: FAIL: {key} stands in the pending list, but the slack at {args.gate} is met; remove the row")
        failed = True
    if antennas is not None:
        nets, pins = antennas
        print(f"antennas: {nets} net and {pins} pin violations")
        if nets or pins:
            print("blocksta: FAIL: antenna violations in the routed block")
            failed = True
    print(f"blocksta: {'FAIL' if failed else 'open' if opened else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
