"""Slack and routing violations of the test decoder through the stock OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kahshelf import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/test_decoder/base"
ROUTE_KEY = "detailedroute__route__drc_errors"
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")

# OpenSTA reports a slack of about 1e30 where no path is constrained.
UNCONSTRAINED = 1e6


def read_slack(text, corner="?"):
    """(setup, hold) in ns from the lines that flow/sta_corner.tcl prints."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise MeasurementError(f"{corner}: {len(values)} '{name}' lines, one expected")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{corner}: {name} '{values[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise MeasurementError(f"{corner}: {name} is {values[0]}, so no path is timed")
        found[name] = value
    return found["setup_slack_ns"], found["hold_slack_ns"]


def route_from_json(text):
    """Violation count after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise MeasurementError(f"route metrics have no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"{ROUTE_KEY} is {value!r}, not a count")
    return value


def route_from_log(text):
    """Violation count on the last DRT-0199 line of the route log."""
    values = [match.group(1) for match in map(ROUTE_LINE.search, text.splitlines()) if match]
    if not values:
        raise MeasurementError("route log has no DRT-0199 line")
    if not values[-1].isdigit():
        raise MeasurementError(f"last DRT-0199 line gives '{values[-1]}', not a count")
    return int(values[-1])


def route_violations(logs):
    """Violations from 5_2_route.json, checked against 5_2_route.log where both exist."""
    metrics = logs / "5_2_route.json"
    log = logs / "5_2_route.log"
    counts = []
    if metrics.is_file():
        counts.append(route_from_json(metrics.read_text()))
    if log.is_file():
        counts.append(route_from_log(log.read_text()))
    if not counts:
        raise MeasurementError(f"neither 5_2_route.json nor 5_2_route.log in {logs}")
    if len(set(counts)) > 1:
        raise MeasurementError(f"route metrics give {counts[0]} violations and the log {counts[1]}")
    return counts[0]


def worst(values):
    """Least slack of {corner: slack}, with its corner."""
    if not values:
        raise MeasurementError("no corner timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def read_run(work):
    """Figures of one finished run in the work folder."""
    figures = {}
    setup = {}
    hold = {}
    for corner in CORNERS:
        path = work / f"sta_{corner}.log"
        if not path.is_file():
            raise MeasurementError(f"no timing report {path}")
        setup[corner], hold[corner] = read_slack(path.read_text(), corner)
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["setup_slack_ns"] = worst(setup)[0]
    figures["hold_slack_ns"] = worst(hold)[0]
    figures["route_violations"] = route_violations(work / "logs" / RUN)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.flow", description=__doc__)
    parser.add_argument("--work", type=Path, help="build folder of the flow, by default "
                        "$SIGNOFF_DIR/flow or else build/flow")
    parser.add_argument("--no-run", action="store_true", help="read a finished run only")
    args = parser.parse_args(argv)
    work = args.work
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "flow" if base else ROOT / "build" / "flow"
    work = work.resolve()

    if not args.no_run:
        run = subprocess.run(["bash", str(ROOT / "scripts" / "flow_decoder.sh"), str(work)])
        if run.returncode:
            print(f"kahshelf.flow: error: the flow script failed (exit {run.returncode})",
                  file=sys.stderr)
            return 1
    try:
        figures = read_run(work)
    except (MeasurementError, OSError) as error:
        print(f"kahshelf.flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
