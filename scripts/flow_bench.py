#!/usr/bin/env python3
# =============================================================================
# flow_bench.py  Slack and routing figures of the routed logic
# =============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
WORK    = ROOT / "build" / "flow"
STAGES  = Path("ihp-sg13g2") / "raglo_trim" / "raglo"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# Both worst slacks are printed twice, once in the paths and once by
# report_worst_slack, to three decimals.
AGREEMENT_NS = 0.0015

SLACK_LINE   = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE   = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)\s*$")
DERATE_LINE  = re.compile(r"^derate set_timing_derate -(early|late) (\d+\.\d+)\s*$")
SECTION_LINE = re.compile(r"^=== (.+) ===\s*$")
COUNT_LINE   = re.compile(r"Number of violations = (\d+)\.?\s*$")


class ReportError(Exception):
    """A report is missing, incomplete or not in the expected form."""


# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------

def split_sections(text):
    sections, name = {}, None
    for line in text.splitlines():
        match = SECTION_LINE.match(line)
        if match:
            name = match.group(1)
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def worst_path_slack(lines, section):
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise ReportError(f"no paths in the {section} report")
        if "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed slack line in the {section} report: {line.strip()}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError(f"no slack in the {section} report")
    return min(slacks)


def check_derates(lines):
    found = {}
    for line in lines:
        match = DERATE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
        elif line.startswith("derate"):
            raise ReportError(f"unparsed derate line: {line.strip()}")
    for edge, value in DERATES.items():
        if edge not in found:
            raise ReportError(f"no {edge} derate in the session")
        if abs(found[edge] - value) > 1e-6:
            raise ReportError(f"{edge} derate is {found[edge]}, not {value}")


def timing_figures(text, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    sections = split_sections(text)
    for name in (f"corner {corner}", "setup", "hold", "summary", "checks", "end"):
        if name not in sections:
            raise ReportError(f"section '{name}' missing from the {corner} report")
    check_derates(sections[f"corner {corner}"])

    setup = worst_path_slack(sections["setup"], "setup")
    hold  = worst_path_slack(sections["hold"], "hold")

    worst = {}
    for line in sections["summary"]:
        match = WORST_LINE.match(line)
        if match:
            worst[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise ReportError(f"unparsed summary line: {line.strip()}")
    for kind, value in (("max", setup), ("min", hold)):
        if kind not in worst:
            raise ReportError(f"no worst {kind} slack in the {corner} summary")
        if abs(worst[kind] - value) > AGREEMENT_NS:
            raise ReportError(f"worst {kind} slack {worst[kind]} disagrees with the paths' {value}")

    # Slack means little while some endpoint is unconstrained, so any
    # complaint of check_setup fails the corner.
    complaints = [line.strip() for line in sections["checks"] if line.strip()]
    if complaints:
        raise ReportError(f"check_setup at {corner}: " + "; ".join(complaints[:3]))
    return setup, hold


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations left by the last detailed-routing iteration, which the DRC
    report must list as many times."""
    if "Complete detail routing" not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = [int(match.group(1)) for match in
              (COUNT_LINE.search(line) for line in log_text.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the detailed-routing log")
    for line in log_text.splitlines():
        if "Number of violations" in line and not COUNT_LINE.search(line):
            raise ReportError(f"unparsed violation count: {line.strip()}")
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != counts[-1]:
        raise ReportError(f"the log ends on {counts[-1]} violations, the DRC report lists {listed}")
    return counts[-1]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def collect(work):
    figures = {}
    for corner in CORNERS:
        setup, hold = timing_figures(read(work / "timing" / f"{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["route_violations"] = route_violations(
        read(work / "logs" / STAGES / "5_2_route.log"),
        read(work / "reports" / STAGES / "5_route_drc.rpt"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the flow and print its slack and routing figures.")
    parser.add_argument("--work", type=Path, default=WORK,
                        help="flow folder to read (default build/flow)")
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    # The flow's own output goes to stderr, so that only the figures below
    # reach stdout.
    if not args.no_run:
        result = subprocess.run(["bash", str(ROOT / "scripts" / "flow.sh")], cwd=ROOT,
                                stdout=sys.stderr, stderr=sys.stderr)
        if result.returncode != 0:
            print(f"flow_bench: flow.sh failed with status {result.returncode}", file=sys.stderr)
            return 1

    try:
        figures = collect(args.work)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
