# ----------------------------------------------------------------------------
# flow.py  March C- controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Route the controller with the kit's stock flow and read its own reports.

Every file the flow writes goes under the run folder. The slack figures are
the worst paths of the final report, which the flow times at its slow and
fast corners together, so each is the worse of the two.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONFIG = "flow/config.mk"
DESIGN = "march_cminus"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow", "fast"}
DERATES = {"early": 0.95, "late": 1.05}
THREADS = 2


class FlowError(RuntimeError):
    """The flow failed, or a report it should have written is missing or unread."""


# ============================================================================
# Reports
# ============================================================================

SECTION = re.compile(r"^=+\n(?P<title>[^\n]+)\n-+\n(?P<body>.*?)(?=^=+\n|\Z)", re.M | re.S)
CORNER = re.compile(r"^Corner: (\S+)$", re.M)
SLACK = re.compile(r"^\s*([-+]?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type:", re.M)
DERATE = re.compile(r"^set_timing_derate -(early|late) ([\d.]+)$", re.M)


def sections(report: str) -> dict:
    return {match["title"].strip(): match["body"] for match in SECTION.finditer(report)}


def worst_slack(report: str, title: str) -> float:
    """Least slack of the worst paths in one section, each at a slow or fast corner."""
    body = sections(report).get(title)
    if body is None:
        raise FlowError(f"final report has no section '{title}'")
    slacks = [float(value) for value, _ in SLACK.findall(body)]
    corners = set(CORNER.findall(body))
    if not slacks:
        raise FlowError(f"section '{title}' gives no slack")
    if len(corners) == 0 or not corners <= CORNERS:
        raise FlowError(f"section '{title}' is timed at corners {sorted(corners)}, not slow and fast")
    return min(slacks)


def route_violations(log: str, drc_report: str) -> int:
    """Violations left after the last detailed-routing pass, checked against its DRC report."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("detailed-routing log gives no violation count")
    count = int(counts[-1])
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != count:
        raise FlowError(f"detailed routing counts {count} violations, its DRC report lists {entries}")
    return count


def check_derates(sdc: str):
    found = {side: float(value) for side, value in DERATE.findall(sdc)}
    if found != DERATES:
        raise FlowError(f"final SDC carries derates {found}, not {DERATES}")


# ============================================================================
# Run
# ============================================================================

def run_flow(work: pathlib.Path):
    """Run the flow to its final report; wall and CPU seconds."""
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={ROOT / CONFIG}", f"WORK_HOME={work}",
        f"PROJECT_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish",
    ]
    work.mkdir(parents=True, exist_ok=True)
    start_wall, start_cpu = time.monotonic(), os.times()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    end_cpu = os.times()
    wall = time.monotonic() - start_wall
    cpu = (end_cpu.children_user - start_cpu.children_user) + (end_cpu.children_system - start_cpu.children_system)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit {result.returncode}, see {work / 'make.log'}")
    return wall, cpu


def figures(work: pathlib.Path) -> dict:
    tail = pathlib.Path(PLATFORM) / DESIGN / "base"
    reports, logs, results = work / "reports" / tail, work / "logs" / tail, work / "results" / tail
    final = (reports / "6_finish.rpt").read_text()
    check_derates((results / "6_final.sdc").read_text())
    return {
        "route_violations": route_violations((logs / "5_2_route.log").read_text(),
                                             (reports / "5_route_drc.rpt").read_text()),
        "setup_slack_ns": worst_slack(final, "finish report_checks -path_delay max"),
        "hold_slack_ns": worst_slack(final, "finish report_checks -path_delay min"),
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder or "FLOW_HOME" not in os.environ:
        print("flow bench: needs a run folder (--folder or SIGNOFF_DIR) and FLOW_HOME", file=sys.stderr)
        return 1

    work = pathlib.Path(folder).resolve() / "orfs"
    try:
        wall, cpu = run_flow(work)
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"flow run time: {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
