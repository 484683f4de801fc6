"""Flow bench: the sequencer through the stock OpenROAD flow, with its violations and its slack at each corner."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
STAGES = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# The flow writes the worst slack over both corners as a metric with four decimals
METRIC_TOLERANCE_NS = 1e-3
# Layer density over the whole die or an 800 um window is met by the chip's fill, never by a
# 60 um block on its own, so those markers are counted apart from the violations.
DENSITY_RULE = re.compile(r"(?i)\bdensity\b|coverage ratio")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def clear(folder):
    """Remove what an earlier run of the flow left in folder, so that make runs every step again."""
    for name in ("logs", "objects", "reports", "results", "make.log"):
        path = Path(folder) / name
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)


def make(folder, *targets):
    """Run the flow's make in folder on one core; CPU and wall seconds of every process it ran."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=1", "-j1", *targets]
    # Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb
    environment = os.environ | {"TMPDIR": "/tmp"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(folder / "make.log", "a") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasureError(f"make {' '.join(targets)} failed in {folder} (see make.log there)")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, wall


def synthesize(folder):
    """The flow's synthesis alone in folder; the path of its gate netlist."""
    clear(folder)
    make(folder, "synth")
    netlist = Path(folder) / "results" / STAGES / "1_2_yosys.v"
    if not netlist.is_file():
        raise MeasureError(f"synthesis left no netlist at {netlist}")
    return netlist


# Reports

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text()


def read_metrics(path, names):
    """Named values of one of the flow's stage metrics (JSON)."""
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    missing = [name for name in names if not isinstance(found.get(name), (int, float))]
    if missing:
        raise MeasureError(f"{path}: no number for {', '.join(missing)}")
    return {name: found[name] for name in names}


def route_violations(path):
    """Violations in the detailed router's DRC report, each a type line and a bbox line."""
    text = read_text(path)
    types = re.findall(r"(?m)^\s*violation type:", text)
    boxes = re.findall(r"(?m)^\s*bbox = \(.*\) - \(.*\) on Layer", text)
    if len(types) != len(boxes) or (text.strip() and not types):
        raise MeasureError(f"{path}: {len(types)} violation types against {len(boxes)} boxes")
    return len(types)


def klayout_items(path):
    """Markers in KLayout's DRC database, as (rules, density rules)."""
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"{path}: not a DRC database ({error})") from None
    categories, items = database.find("categories"), database.find("items")
    if categories is None or items is None:
        raise MeasureError(f"{path}: no categories or items")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in categories.iter("category")}
    rules = density = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise MeasureError(f"{path}: marker under unknown rule {name!r}")
        if DENSITY_RULE.search(descriptions[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def corner_slacks(path):
    """Worst slack of each corner and check from the corner report, over every path group."""
    sections = re.split(r"(?m)^corner (\S+) (\S+)\s*$", read_text(path))
    slacks = {}
    for corner, check, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        values = []
        for line in body.splitlines():
            if not line.strip() or re.match(r"\s*(Group\s+Slack|-+)\s*$", line):
                continue
            found = re.fullmatch(r"\s*\S+\s+(-?\d+(?:\.\d+)?)\s*", line)
            if not found:
                raise MeasureError(f"{path}: {corner} {check}: not a path group and its slack: {line.strip()!r}")
            values.append(float(found[1]))
        if not values:
            raise MeasureError(f"{path}: no slack for {corner} {check}")
        slacks[corner, check] = min(values)
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slacks) != wanted:
        raise MeasureError(f"{path}: sections {sorted(slacks)} where {sorted(wanted)} were expected")
    return slacks


def worst(slacks, check):
    """The corner with the least slack for check, and that slack."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return corner, slacks[corner, check]


def figures(work):
    """Every figure of the bench from the flow's reports and metrics in work."""
    reports, logs = Path(work) / "reports" / STAGES, Path(work) / "logs" / STAGES
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    drv_names = [f"finish__timing__drv__{name}" for name in ("max_slew", "max_cap", "max_fanout")]
    slack_names = [f"finish__timing__{check}__ws" for check in CHECKS]
    finish = read_metrics(logs / "6_report.json", drv_names + slack_names)

    route_drc = route_violations(reports / "5_route_drc.rpt")
    if route_drc != route["detailedroute__route__drc_errors"]:
        raise MeasureError(f"the router's report lists {route_drc} violations and its metric {route['detailedroute__route__drc_errors']}")
    antenna = route["detailedroute__antenna__violating__nets"]
    if antenna == 0 and read_text(reports / "drt_antennas.log").strip():
        raise MeasureError("the antenna report is not empty where the metric counts no violating net")
    layout_drc, density = klayout_items(reports / "6_drc.lyrdb")
    drv = sum(finish[name] for name in drv_names)

    found = {"violations": route_drc + antenna + layout_drc + drv, "route_drc": route_drc, "antenna_nets": antenna,
             "klayout_drc": layout_drc, "electrical_drv": drv, "density_markers": density}
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    for check in CHECKS:
        _, value = worst(slacks, check)
        if abs(value - finish[f"finish__timing__{check}__ws"]) > METRIC_TOLERANCE_NS:
            raise MeasureError(f"worst {check} slack {value} ns differs from the flow's metric {finish[f'finish__timing__{check}__ws']} ns")
        found[f"{check}_slack_ns"] = value
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    clear(folder)
    cpu, wall = make(folder, "finish", "drc")
    measure.print_figures(figures(folder) | {"cpu_s": cpu, "wall_s": wall})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
