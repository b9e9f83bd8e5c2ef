"""Command bench: the sequencer through the kit's stock OpenROAD flow (flow/run.sh)."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
               "max_fanout_violations")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins")
DESIGN_PATH = "ihp-sg13g2/bessel_ctrl/base"
CHIP_LEVEL = re.compile(r"\bglobal\b|chip area", re.IGNORECASE)
FLOW_MINUTES = 20


class FlowError(RuntimeError):
    pass


def read_corner(path, corner):
    """Figures that flow/sta.tcl wrote for one corner."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"{path}: cannot read the line {line!r}")
        values[fields[0]] = fields[1]
    if values.get("corner") != corner:
        raise FlowError(f"{path}: not a report of the {corner} corner")
    figures = {}
    for key in CORNER_KEYS:
        if key not in values:
            raise FlowError(f"{path}: no {key}")
        try:
            number = float(values[key])
        except ValueError:
            raise FlowError(f"{path}: {key} is {values[key]!r}") from None
        if key.endswith("_ns"):
            # OpenSTA gives an infinite slack where no path was timed.
            if not math.isfinite(number) or abs(number) >= 1e6:
                raise FlowError(f"{path}: {key} is {values[key]}, so no path was timed")
        elif number < 0 or number != int(number):
            raise FlowError(f"{path}: {key} is {values[key]}")
        figures[key] = number
    return figures


def worst_slacks(corners):
    """The least setup and hold slack over both corners."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing at {', '.join(missing)}")
    setup = min(corners[corner]["setup_slack_ns"] for corner in CORNERS)
    hold = min(corners[corner]["hold_slack_ns"] for corner in CORNERS)
    return setup, hold


def read_route_metrics(path):
    """The detailed router's DRC count and the antenna check's violating pins."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise FlowError(f"{path}: not JSON") from None
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}")
        counts[key] = value
    return counts


def read_layout_rules(path):
    """Items of the kit's KLayout deck, split into block rules and chip-level density rules."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    except ElementTree.ParseError:
        raise FlowError(f"{path}: not a KLayout report") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError(f"{path}: not a KLayout report")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in categories.iter("category")}
    if not descriptions:
        raise FlowError(f"{path}: no rules")
    block = {}
    chip = {}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{path}: item of an unknown rule {name!r}")
        counts = chip if CHIP_LEVEL.search(descriptions[name]) else block
        counts[name] = counts.get(name, 0) + 1
    return block, chip


def read_work(work):
    """Figures of a finished run, from its reports."""
    corners = {corner: read_corner(os.path.join(work, "timing", f"{corner}.rpt"), corner) for corner in CORNERS}
    setup, hold = worst_slacks(corners)
    route = read_route_metrics(os.path.join(work, "logs", DESIGN_PATH, "5_2_route.json"))
    block, chip = read_layout_rules(os.path.join(work, "reports", DESIGN_PATH, "6_drc.lyrdb"))

    # Counted: the router's DRC, antenna pins, every block rule of the kit's KLayout deck, and each
    # corner's slew, capacitance and fanout violators. The deck's global density windows are left
    # out because they judge a whole chip after its fill, which this block alone cannot meet.
    electrical = sum(int(figures[key]) for figures in corners.values() for key in CORNER_KEYS[2:])
    violations = sum(route.values()) + sum(block.values()) + electrical
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "route": route,
        "block_rules": block,
        "chip_rules": chip,
        "electrical": electrical,
    }


def describe(counts):
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"


def run_flow(root, work, log_path):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["bash", os.path.join(root, "flow", "run.sh"), work], cwd=root,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes, see {log_path}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log_path}")


def keep_reports(work, folder):
    for name in ("logs", "reports", "timing"):
        source = os.path.join(work, name)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(folder, name), dirs_exist_ok=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    # The flow runs outside the repository, and its logs and reports are kept in the run folder.
    work = tempfile.mkdtemp(prefix="olegd-flow-", dir="/tmp")
    start = time.monotonic()
    try:
        run_flow(root, work, os.path.join(folder, "flow.log"))
        figures = read_work(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        keep_reports(work, os.path.join(folder, "orfs"))
        shutil.rmtree(work, ignore_errors=True)

    route = figures["route"]
    print(f"flow: {time.monotonic() - start:.0f} s; router DRC {route[ROUTE_KEYS[0]]}, "
          f"antenna pins {route[ROUTE_KEYS[1]]}, block rules {describe(figures['block_rules'])}, "
          f"slew, capacitance and fanout {figures['electrical']}")
    print(f"flow: chip-level density windows, not counted: {describe(figures['chip_rules'])}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
