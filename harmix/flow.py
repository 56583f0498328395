# ----------------------------------------------------------------------------
# flow.py    slack and violations of the routed trim logic
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

from .measure import MeasurementError

CORNERS = ("slow", "fast")

# a slack this large means that the corner timed no path
NO_PATH_NS = 1e6

# the corner report and the flow's own worst slack print different digits
AGREE_NS = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners, from the lines
    'CORNER setup SLACK' and 'CORNER hold SLACK' of corner_slack.tcl."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+(setup|hold)\s+({NUMBER})\s*", line)
        if not match:
            raise MeasurementError(f"line {number} of the corner slack report is not 'CORNER setup|hold SLACK': {line!r}")
        corner, check, value = match[1], match[2], float(match[3])
        if corner not in corners:
            raise MeasurementError(f"the corner slack report names corner {corner}, not one of {', '.join(corners)}")
        if (corner, check) in found:
            raise MeasurementError(f"the corner slack report gives {corner} {check} twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise MeasurementError(f"{corner} timed no {check} path (slack {value:g} ns)")
        found[corner, check] = value

    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise MeasurementError(f"the corner slack report lacks {', '.join(missing)}")
    return (min(found[corner, "setup"] for corner in corners),
            min(found[corner, "hold"] for corner in corners))


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise MeasurementError(f"the flow's metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"the flow's metric {key} is {value!r}, not a number")
    if kind is int and (value != int(value) or value < 0):
        raise MeasurementError(f"the flow's metric {key} is {value!r}, not a count")
    return kind(value)


def route_violations(metrics):
    """Detailed routing's DRC violations left after its last iteration, plus
    the nets that break the antenna rule in the check after routing."""
    return (metric(metrics, "detailedroute__route__drc_errors", int)
            + metric(metrics, "detailedroute__antenna__violating__nets", int))


def cell_count(metrics):
    """Standard cells of the routed block, tap cells left out (fill is never counted)."""
    return (metric(metrics, "finish__design__instance__count__stdcell", int)
            - metric(metrics, "finish__design__instance__count__class:tap_cell", int))


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    except json.JSONDecodeError as problem:
        raise MeasurementError(f"{path} is not JSON ({problem})") from None


def figures(reports, logs):
    """Figures of one flow run from its reports and logs folders."""
    slack_report = Path(reports) / "6_corner_slack.rpt"
    if not slack_report.is_file():
        raise MeasurementError(f"{slack_report} is missing")
    setup, hold = worst_slacks(slack_report.read_text())

    # the corners' worst must be the flow's own worst, with the same derate
    final = read_json(Path(logs) / "6_report.json")
    for name, value in (("setup", setup), ("hold", hold)):
        own = metric(final, f"finish__timing__{name}__ws")
        if abs(own - value) > AGREE_NS:
            raise MeasurementError(f"worst {name} slack of the corners is {value:g} ns, the flow's own {own:g} ns")

    route = read_json(Path(logs) / "5_2_route.json")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(route),
        "cell_count": cell_count(final),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m harmix.flow REPORTS LOGS", file=sys.stderr)
        return 2
    try:
        found = figures(*arguments)
    except MeasurementError as problem:
        print(f"flow: {problem}".replace("=", ":"), file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
