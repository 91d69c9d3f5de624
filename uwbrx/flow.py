# Controller flow figures

import json
import math
import re
import sys
from pathlib import Path

FLOW = Path("build/flow")
DESIGN = Path("ihp-sg13g2/acq/base")
CORNERS = ["slow", "fast"]
OUTPUT_CORNERS = ["slow", "tt", "fast"]
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# Slack this large means that OpenSTA found no constrained path
UNCONSTRAINED_NS = 1e6


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no report {path}")
    return path.read_text()


def drc_violations(text, name="DRC report"):
    """Violations in a detailed router's DRC report, one block each."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace()):
            raise ValueError(f"{name}:{number}: {line.strip()!r} is no part of a violation")
    return count


def route_metrics(text, name="route metrics"):
    """DRC errors and antenna-violating nets from the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{name}: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"{name}: {key} is {value!r}, not a count")
        counts.append(value)
    return tuple(counts)


def time_scale(text, name):
    """Nanoseconds in one time unit of an OpenSTA report_units listing."""
    found = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*(\w+)\s*$", text, re.M)
    if len(found) != 1 or found[0][1] not in TIME_UNITS:
        raise ValueError(f"{name}: no single time unit of {sorted(TIME_UNITS)}")
    factor, unit = found[0]
    return float(factor or 1) * TIME_UNITS[unit]


def worst_slacks(text, name="timing report"):
    """Setup and hold worst slack in ns from report_units and report_worst_slack lines."""
    scale = time_scale(text, name)
    slacks = {}
    for check, min_max in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {min_max} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} lines of worst {min_max} slack")
        try:
            value = float(found[0]) * scale
        except ValueError:
            raise ValueError(f"{name}: {check} slack {found[0]!r} is no number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ValueError(f"{name}: {check} slack {found[0]} has no constrained path")
        slacks[check] = value
    return slacks


def named_values(text, names, name):
    """Numbers of 'name = value' lines, each of the given names exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{name}:{number}: {line.strip()!r} is not 'name = value'")
        key, value = match.groups()
        if key in values:
            raise ValueError(f"{name}: {key} given twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise ValueError(f"{name}: {key} = {value!r} is no number") from None
        if not math.isfinite(values[key]):
            raise ValueError(f"{name}: {key} is {value}")
    missing = [key for key in names if key not in values]
    if missing:
        raise ValueError(f"{name}: no value for {', '.join(missing)}")
    return values


def worst(by_corner):
    """The corner with the least value, and that value."""
    if not by_corner:
        raise ValueError("no corner to compare")
    corner = min(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


def figures(folder=FLOW):
    """Every figure of the bench from one flow folder."""
    folder = Path(folder)
    report = folder / "reports" / DESIGN / "5_route_drc.rpt"
    metrics = folder / "logs" / DESIGN / "5_2_route.json"

    # Count routing violations
    drc = drc_violations(read_text(report), str(report))
    drc_metric, antenna = route_metrics(read_text(metrics), str(metrics))
    if drc != drc_metric:
        raise ValueError(f"{report} lists {drc} violations where the router counted {drc_metric}")
    result = {"route_violations": drc + antenna, "drc_violations": drc, "antenna_nets": antenna}

    # Take the worst slack over the corners
    slacks = {corner: worst_slacks(read_text(folder / "sta" / f"{corner}.rpt"), f"{corner}.rpt") for corner in CORNERS}
    for check in ("setup", "hold"):
        corner, value = worst({corner: slacks[corner][check] for corner in CORNERS})
        result[f"{check}_slack_ns"] = value
        result[f"{check}_corner"] = corner
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]

    # Read clock to output and run time
    path = folder / "clock_to_output.txt"
    outputs = named_values(read_text(path), OUTPUT_CORNERS, str(path))
    for corner in OUTPUT_CORNERS:
        if outputs[corner] <= 0:
            raise ValueError(f"{path}: clock to output at {corner} is {outputs[corner]}")
        result[f"clock_to_output_{corner}_ns"] = outputs[corner]
    path = folder / "run_time.txt"
    run_time = named_values(read_text(path), ["wall_s", "cpu_s"], str(path))
    result["flow_wall_s"] = run_time["wall_s"]
    result["flow_cpu_s"] = run_time["cpu_s"]
    return result


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else FLOW
    print(f"reading the flow reports in {folder}")
    try:
        result = figures(folder)
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {result.pop('setup_corner')}, worst hold at {result.pop('hold_corner')}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
