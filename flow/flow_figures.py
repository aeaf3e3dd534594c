import argparse
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# timing

def path_slacks(text):
    """(path type, slack) of every path in an OpenSTA report_checks -format full report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    paths = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if block.strip():
                raise FigureError(f"text before the first path: {block.strip()[:60]!r}")
            continue
        kinds = re.findall(r"^Path Type: (\S+)\s*$", block, flags=re.M)
        if len(kinds) != 1 or kinds[0] not in ("max", "min"):
            raise FigureError(f"path without one max or min type: {block[:80]!r}")
        slack_lines = [line for line in block.splitlines() if "slack" in line]
        if len(slack_lines) != 1:
            raise FigureError(f"path without exactly one slack line: {block[:80]!r}")
        found = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", slack_lines[0])
        if not found:
            raise FigureError(f"unreadable slack line: {slack_lines[0]!r}")
        slack = float(found.group(1))
        if (slack < 0) != (found.group(2) == "VIOLATED"):
            raise FigureError(f"slack sign disagrees with its verdict: {slack_lines[0]!r}")
        paths.append((kinds[0], slack))
    if not paths:
        raise FigureError("no timing paths in the report")
    return paths


def worst_slacks(text):
    """Worst setup (max paths, recovery included) and hold (min paths, removal included) slack."""
    paths = path_slacks(text)
    worst = {}
    for name, kind in (("setup", "max"), ("hold", "min")):
        slacks = [slack for path_kind, slack in paths if path_kind == kind]
        if not slacks:
            raise FigureError(f"no {kind} paths in the report")
        worst[name] = min(slacks)
    return worst


def worst_slack(text):
    return min(worst_slacks(text).values())


# routing drc

def drc_count(report, route_log):
    """Markers in the detailed router's DRC report, checked against the count in its log."""
    count = 0
    expect = "type"
    for line in report.splitlines():
        if not line.strip():
            continue
        if expect == "type" and re.fullmatch(r"\s*violation type: \S.*", line):
            count += 1
            expect = "srcs"
        elif expect == "srcs" and re.fullmatch(r"\s*srcs:.*", line):
            expect = "bbox"
        elif expect == "bbox" and re.fullmatch(
                rf"\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*",
                line):
            expect = "type"
        else:
            raise FigureError(f"unreadable DRC report line: {line!r}")
    if expect != "type":
        raise FigureError("DRC report ends inside a violation")

    # the report is empty for a clean route, so the log must say so too
    logged = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", route_log, flags=re.M)
    if not logged:
        raise FigureError("no violation count in the detailed route log")
    if not re.fullmatch(r"\d+\.?", logged[-1].strip()):
        raise FigureError(f"unreadable violation count: {logged[-1]!r}")
    if int(logged[-1].strip().rstrip(".")) != count:
        raise FigureError(f"DRC report has {count} violations, the route log {logged[-1].strip()}")
    return count


# antennas

def antenna_count(log):
    """Nets that break an antenna rule, from the log of check_antennas."""
    counts = {}
    for line in log.splitlines():
        for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
            if f"[INFO {code}]" not in line:
                continue
            found = re.fullmatch(rf"\[INFO {code}\] Found (\d+) {kind} violations\.\s*", line)
            if not found:
                raise FigureError(f"unreadable antenna line: {line!r}")
            if kind in counts:
                raise FigureError(f"second {kind} count in the antenna log")
            counts[kind] = int(found.group(1))
    if set(counts) != {"net", "pin"}:
        raise FigureError("antenna log lacks the net or pin count")
    if counts["pin"] < counts["net"]:
        raise FigureError("fewer violating pins than nets")
    return counts["net"]


# power

def total_power_uw(report):
    """Total power in uW from OpenSTA's report_power."""
    if not re.search(r"Power \(Watts\)", report):
        raise FigureError("power report without its unit line")
    rows = [line for line in report.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise FigureError("power report without exactly one Total row")
    found = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*", rows[0])
    if not found:
        raise FigureError(f"unreadable Total row: {rows[0]!r}")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FigureError(f"Total row does not add up: {rows[0]!r}")
    return total * 1e6


# command line

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the routed sequencer")
    parser.add_argument("--slow", required=True, help="report_checks at the slow corner")
    parser.add_argument("--fast", required=True, help="report_checks at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router DRC report")
    parser.add_argument("--route-log", required=True, help="detailed route log")
    parser.add_argument("--antennas", required=True, help="check_antennas log")
    parser.add_argument("--power", required=True, help="report_power")
    args = parser.parse_args(argv)
    try:
        slow = worst_slack(read(args.slow))
        fast = worst_slack(read(args.fast))
        violations = drc_count(read(args.drc), read(args.route_log)) + antenna_count(read(args.antennas))
        power = total_power_uw(read(args.power))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {violations}")
    print(f"power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
