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
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# design: flow folder, stage folder below logs/ and reports/, and whether
# the slack of each clock, the area and the CPU time are printed too
DESIGNS = {
    "raglo_trim":        (ROOT / "build" / "flow", Path("ihp-sg13g2") / "raglo_trim_production" / "raglo", False),
    "raglo_synth_logic": (ROOT / "build" / "flow_synth_logic", Path("ihp-sg13g2") / "raglo_synth_logic" / "raglo",
                          True),
}
WORK, STAGES, _ = DESIGNS["raglo_trim"]

# Both worst slacks are printed twice, once in the paths and once by
# report_worst_slack, to three decimals.
AGREEMENT_NS = 0.0015

SLACK_LINE   = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")

GROUP_LINE   = re.compile(r"^Path Group: (\S+)\s*$")
AREA_LINE    = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
TIME_LINE    = re.compile(r"^flow time: (\d+\.\d+) s wall, (\d+\.\d+) s user, (\d+\.\d+) s system\s*$")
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


def group_slacks(lines, section):
    """Worst slack of each path group in a section, from the group line
    that precedes each path's slack."""
    worst, group = {}, None
    for line in lines:
        match = GROUP_LINE.match(line)
        if match:
            group = match.group(1)
        elif "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed slack line in the {section} report: {line.strip()}")
            if group is None:
                raise ReportError(f"a slack without its path group in the {section} report")
            slack = float(match.group(1))
            worst[group] = min(slack, worst.get(group, slack))
            group = None
    if not worst:
        raise ReportError(f"no path group in the {section} report")
    return worst


def design_area(text):
    """Standard-cell area (um2) from a report's area section."""
    sections = split_sections(text)
    if "area" not in sections:
        raise ReportError("section 'area' missing")
    areas = [float(match.group(1)) for match in (AREA_LINE.match(line) for line in sections["area"]) if match]
    if len(areas) != 1:
        raise ReportError(f"{len(areas)} area lines, need exactly one")
    return areas[0]


def cpu_seconds(text):
    """User and system time of the stock flow, from flow.sh's time line."""
    matches = [TIME_LINE.match(line) for line in text.splitlines() if line.strip()]
    if len(matches) != 1 or matches[0] is None:
        raise ReportError("flow_time.txt does not hold exactly one time line")
    return float(matches[0].group(2)) + float(matches[0].group(3))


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


def collect(work, stages=STAGES, extra=False):
    figures = {}
    for corner in CORNERS:
        text = read(work / "timing" / f"{corner}.rpt")
        setup, hold = timing_figures(text, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        if extra:
            sections = split_sections(text)
            for kind, section in (("setup", "setup"), ("hold", "hold")):
                for group, slack in group_slacks(sections[section], section).items():
                    figures[f"{kind}_slack_{corner}_{group}_ns"] = slack
            if corner == CORNERS[0]:
                figures["area_um2"] = design_area(text)
    figures["route_violations"] = route_violations(
        read(work / "logs" / stages / "5_2_route.log"),
        read(work / "reports" / stages / "5_route_drc.rpt"))
    if extra:
        figures["flow_cpu_s"] = cpu_seconds(read(work / "flow_time.txt"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the flow and print its slack and routing figures.")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="raglo_trim",
                        help="design to run (default raglo_trim)")
    parser.add_argument("--work", type=Path, help="flow folder to read (default the design's under build/)")
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    # The flow's own output goes to stderr, so that only the figures below
    # reach stdout.
    work, stages, extra = DESIGNS[args.design]
    work = args.work or work
    if not args.no_run:
        result = subprocess.run(["bash", str(ROOT / "scripts" / "flow.sh"), args.design], cwd=ROOT,
                                stdout=sys.stderr, stderr=sys.stderr)
        if result.returncode != 0:
            print(f"flow_bench: flow.sh failed with status {result.returncode}", file=sys.stderr)
            return 1

    try:
        figures = collect(work, stages, extra)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for name in WORST:
        print(f"{name} = {figures[name]:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    if extra:
        for name in sorted(figures):
            if re.fullmatch(r"(setup|hold)_slack_(slow|fast)_\w+_ns", name) and name not in WORST:
                print(f"{name} = {figures[name]:.3f}")
        print(f"area_um2 = {figures['area_um2']:.1f}")
        print(f"flow_cpu_s = {figures['flow_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
