"""Figures of the decimator's OpenROAD run: routing violations and derated slack."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(ValueError):
    pass


def _last_count(pattern, log_text, what):
    counts = re.findall(pattern, log_text, flags=re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} count in the route log")
    return int(counts[-1])


def route_drc_count(report_text, log_text):
    """Detailed-route violations, counted in the report and checked against the log."""
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if re.match(r"\s*violation type: \S", line):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"route DRC report line {number}: {line!r}")
    logged = _last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text,
                         "detailed-route violation")
    if logged != count:
        raise ReportError(f"route DRC report holds {count} violations, the log {logged}")
    return count


def antenna_count(report_text, log_text):
    """Nets that break an antenna rule in the last check of the route log."""
    count = _last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text, "antenna")
    if (count == 0) != (report_text.strip() == ""):
        raise ReportError(f"antenna report does not match the {count} net violations in the log")
    return count


def _path_slacks(timing_text):
    """Least slack of the printed paths, by corner and by max or min."""
    least = {}
    corner = kind = None
    for line in timing_text.splitlines():
        words = line.split()
        if line.startswith("Path Type: "):
            kind = words[2]
        elif line.startswith("Corner: "):
            corner = words[1]
        elif line.rstrip().endswith(("slack (MET)", "slack (VIOLATED)")):
            if corner is None or kind not in ("max", "min"):
                raise ReportError(f"slack without its corner or path type: {line!r}")
            key = (corner, kind)
            least[key] = min(least.get(key, math.inf), float(words[0]))
            corner = kind = None
    return least


def worst_slack(timing_text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    found = {}
    for line in timing_text.splitlines():
        if not line.startswith("corner "):
            continue
        match = re.fullmatch(r"corner (\w+) setup_slack_ns (\S+) hold_slack_ns (\S+)", line.strip())
        if not match:
            raise ReportError(f"timing line {line!r}")
        corner = match.group(1)
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise ReportError(f"timing line {line!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise ReportError(f"timing line {line!r}")
        if corner in found:
            raise ReportError(f"corner {corner} reported twice")
        found[corner] = (setup, hold)
    if set(found) != set(CORNERS):
        raise ReportError(f"timing holds corners {sorted(found)}, not {list(CORNERS)}")

    # the printed paths guard the figures against a unit slip
    paths = _path_slacks(timing_text)
    for corner, (setup, hold) in found.items():
        for kind, slack in (("max", setup), ("min", hold)):
            printed = paths.get((corner, kind))
            if printed is None:
                raise ReportError(f"no {kind} path printed at the {corner} corner")
            if abs(printed - slack) > 0.002:
                raise ReportError(f"{corner} {kind} slack {slack} ns, its worst path {printed} ns")
    return min(s for s, _ in found.values()), min(h for _, h in found.values())


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", required=True)
    args = parser.parse_args(argv)
    try:
        route_log = _read(args.route_log)
        violations = (route_drc_count(_read(args.drc), route_log)
                      + antenna_count(_read(args.antenna), route_log))
        setup, hold = worst_slack(_read(args.timing))
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
